# Network admittance

namespace eval ::subrix::network {
    namespace import ::math::complexnumbers::complex
}

# Check one network parameter set
proc ::subrix::network::check_parameters {parameters names} {
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "subrix: network parameter '$name' is missing (given: [dict keys $parameters])"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: network parameter $name = '$value' is not a number"
        }
    }
}

# Junction capacitance at one bias
proc ::subrix::network::junction {parameters voltage} {
    check_parameters $parameters {cjs vds zs}
    dict with parameters {}
    if {!($vds > 0)} {
        error "subrix: junction potential vds = $vds V is not positive"
    }
    if {![string is double -strict $voltage]} {
        error "subrix: bias '$voltage' is not a number"
    }
    if {$voltage > 0} {
        error "subrix: the network covers reverse bias only, got Vsc = $voltage V"
    }
    return [expr {$cjs / pow(1.0 - $voltage / $vds, $zs)}]
}

# Admittance of the substrate network
#
# Y = s Cscp + s Cjs (1 + s tau_su) / (1 + s tau_js + s^2 tau_xs^2), with the
# series branch Rcx, Cjs and Rsu parallel to Csu between c and s.
proc ::subrix::network::admittance_at {parameters capacitance frequency} {
    check_parameters $parameters {Rcx Rsu Csu Cscp}
    if {![string is double -strict $frequency] || !($frequency > 0) || $frequency == Inf} {
        error "subrix: frequency '$frequency' is not a positive number of Hz"
    }
    if {![string is double -strict $capacitance] || $capacitance != $capacitance || abs($capacitance) == Inf} {
        error "subrix: junction capacitance '$capacitance' is not a finite number"
    }
    dict with parameters {}

    # Form the time constants
    set s [complex 0.0 [::subrix::ydata::omega $frequency]]
    set tau_su [expr {$Rsu * $Csu}]
    set tau_js [expr {($Rsu + $Rcx) * $capacitance + $Rsu * $Csu}]
    set tau_xs2 [expr {$Rcx * $capacitance * $Rsu * $Csu}]

    # Evaluate the two branches
    set one [complex 1.0 0.0]
    set numerator [::math::complexnumbers::* $s \
        [::math::complexnumbers::* [complex $capacitance 0.0] \
            [::math::complexnumbers::+ $one [::math::complexnumbers::* $s [complex $tau_su 0.0]]]]]
    set denominator [::math::complexnumbers::+ $one \
        [::math::complexnumbers::+ [::math::complexnumbers::* $s [complex $tau_js 0.0]] \
            [::math::complexnumbers::* [::math::complexnumbers::* $s $s] [complex $tau_xs2 0.0]]]]
    set series [::math::complexnumbers::/ $numerator $denominator]
    set shunt [::math::complexnumbers::* $s [complex $Cscp 0.0]]
    return [::math::complexnumbers::+ $shunt $series]
}

# Admittance at one bias through the junction law
proc ::subrix::network::admittance {parameters frequency voltage} {
    return [admittance_at $parameters [junction $parameters $voltage] $frequency]
}

# Admittance over a frequency list at one bias
proc ::subrix::network::sweep {parameters frequencies voltage} {
    set capacitance [junction $parameters $voltage]
    set values {}
    foreach frequency $frequencies {
        lappend values [admittance_at $parameters $capacitance $frequency]
    }
    return $values
}

# Give the per-point constants of a bias for the fast cost
#
# Gives the angular frequencies, their squares, w^2 over the data's real
# part and w over its imaginary part, as four lists. The cost of every
# candidate network of a cycle uses them, so they are formed once per cycle.
proc ::subrix::network::point_constants {frequencies points} {
    set omegas {}
    set squares {}
    set real_weights {}
    set imaginary_weights {}
    if {[llength $frequencies] != [llength $points]} {
        error "subrix: point constants got [llength $frequencies] frequencies and [llength $points] points"
    }
    set index 0
    foreach frequency $frequencies point $points {
        lassign $point real imaginary
        if {!($real != 0) || !($imaginary != 0)} {
            error "subrix: point $index of the data is '$point', whose relative error has no meaning"
        }
        incr index
        set omega [::subrix::ydata::omega $frequency]
        set square [expr {$omega * $omega}]
        lappend omegas $omega
        lappend squares $square
        lappend real_weights [expr {$square / $real}]
        lappend imaginary_weights [expr {$omega / $imaginary}]
    }
    return [list $omegas $squares $real_weights $imaginary_weights]
}

# Give the branch constants of the fast admittance
#
# With tau_su = Rsu Csu, the branch is
# s C (1 + s tau_su) / (1 + s tau_js + s^2 tau_xs^2), whose real part is
# w^2 C (Rsux C + w^2 tau_su tau_xs^2) / |D|^2 and whose imaginary part is
# w C (1 + w^2 tau_su Rsu (C + Csu)) / |D|^2, with
# |D|^2 = (1 - w^2 tau_xs^2)^2 + w^2 tau_js^2. For positive elements both
# numerators are sums of positive terms, so no digits cancel in them.
proc ::subrix::network::branch_constants {parameters capacitance} {
    check_parameters $parameters {Rcx Rsu Csu Cscp}
    dict with parameters {}
    set tau_su [expr {$Rsu * $Csu}]
    set tau_js [expr {($Rsu + $Rcx) * $capacitance + $tau_su}]
    set tau_xs2 [expr {$Rcx * $capacitance * $tau_su}]
    return [list $tau_xs2 [expr {$tau_js * $tau_js}] [expr {($Rsu + $Rcx) * $capacitance}] \
        [expr {$tau_su * $tau_xs2}] [expr {$tau_su * $Rsu * ($capacitance + $Csu)}]]
}

# Admittance of the network over angular frequencies in real arithmetic
#
# Gives the values of admittance_at at each frequency without complex
# numbers. Only the parameters are checked, not the angular frequencies or
# the capacitance.
proc ::subrix::network::fast_sweep {parameters capacitance omegas} {
    lassign [branch_constants $parameters $capacitance] tau_xs2 tau_js2 rsux_c real_term imaginary_term
    set Cscp [dict get $parameters Cscp]
    set values {}
    foreach omega $omegas {
        set square [expr {$omega * $omega}]
        set real_d [expr {1.0 - $square * $tau_xs2}]
        set scale [expr {$capacitance / ($real_d * $real_d + $square * $tau_js2)}]
        lappend values [list [expr {$square * $scale * ($rsux_c + $square * $real_term)}] \
            [expr {$omega * ($scale * (1.0 + $square * $imaginary_term) + $Cscp)}]]
    }
    return $values
}

# Sum the squared relative errors of the network at one bias
#
# Constants come from point_constants. The terms are those of the cost of
# the Cscp search, the relative errors of Re(Y) and Im(Y).
proc ::subrix::network::squared_errors {parameters capacitance constants} {
    lassign [branch_constants $parameters $capacitance] tau_xs2 tau_js2 rsux_c real_term imaginary_term
    set Cscp [dict get $parameters Cscp]
    lassign $constants omegas squares real_weights imaginary_weights
    set sum 0.0
    foreach square $squares real_weight $real_weights imaginary_weight $imaginary_weights {
        set scale [expr {$capacitance / ((1.0 - $square * $tau_xs2) ** 2 + $square * $tau_js2)}]
        set sum [expr {$sum + ($real_weight * $scale * ($rsux_c + $square * $real_term) - 1.0) ** 2
            + ($imaginary_weight * ($scale * (1.0 + $square * $imaginary_term) + $Cscp) - 1.0) ** 2}]
    }
    return $sum
}
