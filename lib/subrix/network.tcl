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
