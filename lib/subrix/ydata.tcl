# Bases and PR flags

namespace eval ::subrix::ydata {
    variable pi 3.14159265358979323846
}

# Convert a frequency in Hz to an angular frequency
proc ::subrix::ydata::omega {frequency} {
    variable pi
    return [expr {2.0 * $pi * $frequency}]
}

# Check a list of complex values
proc ::subrix::ydata::check_complex {name values} {
    if {[llength $values] == 0} {
        error "subrix: $name is empty"
    }
    set index 0
    foreach value $values {
        if {[llength $value] != 2} {
            error "subrix: $name point $index is '$value', not a pair of real and imaginary parts"
        }
        foreach part $value {
            if {![string is double -strict $part] || $part != $part || abs($part) == Inf} {
                error "subrix: $name point $index holds '$part', which is not a finite number"
            }
        }
        incr index
    }
}

# Check a pair of admittance lists
proc ::subrix::ydata::check_pair {y11 y12} {
    check_complex y11 $y11
    check_complex y12 $y12
    if {[llength $y11] != [llength $y12]} {
        error "subrix: y11 has [llength $y11] points and y12 has [llength $y12]"
    }
}

# Form basis A = y11 + y12
proc ::subrix::ydata::basis_a {y11 y12} {
    check_pair $y11 $y12
    set basis {}
    foreach a $y11 b $y12 {
        lappend basis [list [expr {[lindex $a 0] + [lindex $b 0]}] \
            [expr {[lindex $a 1] + [lindex $b 1]}]]
    }
    return $basis
}

# Form basis B = y11 + j Im(y12)
#
# Only the imaginary part of y12 is added, because its real part carries the
# non-positive-real transfer conductance of the cold transistor.
proc ::subrix::ydata::basis_b {y11 y12} {
    check_pair $y11 $y12
    set basis {}
    foreach a $y11 b $y12 {
        lappend basis [list [lindex $a 0] [expr {[lindex $a 1] + [lindex $b 1]}]]
    }
    return $basis
}

# Form a named basis
proc ::subrix::ydata::basis {name y11 y12} {
    switch -- $name {
        y11_plus_y12 { return [basis_a $y11 $y12] }
        y11_jimy12 { return [basis_b $y11 $y12] }
        default {
            error "subrix: unknown basis '$name' (known: y11_plus_y12, y11_jimy12)"
        }
    }
}

# Find the points whose real part is negative
#
# A positive-real admittance never has a negative real part, so each such
# point marks a basis that the substrate network cannot describe.
proc ::subrix::ydata::pr_flags {frequencies basis} {
    check_complex basis $basis
    if {[llength $frequencies] != [llength $basis]} {
        error "subrix: [llength $frequencies] frequencies for [llength $basis] basis points"
    }
    set flagged {}
    foreach frequency $frequencies value $basis {
        if {[lindex $value 0] < 0.0} {
            lappend flagged $frequency
        }
    }
    return $flagged
}

# Take the capacitance Im(Y)/omega
proc ::subrix::ydata::capacitance {frequencies values} {
    set result {}
    foreach frequency $frequencies value $values {
        lappend result [expr {[lindex $value 1] / [omega $frequency]}]
    }
    return $result
}

# Take the conductance Re(Y)
proc ::subrix::ydata::conductance {values} {
    set result {}
    foreach value $values {
        lappend result [lindex $value 0]
    }
    return $result
}

# Pick every other point of a list
proc ::subrix::ydata::pick {values parity} {
    set result {}
    set index 0
    foreach value $values {
        if {$index % 2 == $parity} {
            lappend result $value
        }
        incr index
    }
    return $result
}

# Subtract two lists of complex values
proc ::subrix::ydata::subtract {left right} {
    if {[llength $left] != [llength $right]} {
        error "subrix: cannot subtract [llength $right] points from [llength $left]"
    }
    set result {}
    foreach a $left b $right {
        lappend result [list [expr {[lindex $a 0] - [lindex $b 0]}] \
            [expr {[lindex $a 1] - [lindex $b 1]}]]
    }
    return $result
}

# Form a basis at every bias of a cold run
proc ::subrix::ydata::bases {run biases name {parity {}}} {
    if {$parity ni {{} 0 1}} {
        error "subrix: bases takes a parity of 0 or 1, or none, not '$parity'"
    }
    set result {}
    foreach bias $biases {
        set key [lsearch -inline -exact [dict keys [dict get $run y]] $bias]
        if {$key eq {}} {
            error "subrix: cold run has no results at Vsc = $bias V"
        }
        set y11 [dict get $run y $key y11]
        set y12 [dict get $run y $key y12]

        # Pick the fitted points before the basis
        if {$parity ne {}} {
            set y11 [pick $y11 $parity]
            set y12 [pick $y12 $parity]
        }
        dict set result $bias [basis $name $y11 $y12]
    }
    return $result
}

# Split a bench's biases into fitted and unseen ones
proc ::subrix::ydata::bias_sets {biases} {
    set fitted {}
    set unseen {}
    set index 0
    foreach bias $biases {
        if {$index % 2 == 0} {
            lappend fitted $bias
        } else {
            lappend unseen $bias
        }
        incr index
    }
    return [list $fitted $unseen]
}