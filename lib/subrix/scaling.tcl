# Area and perimeter split of the substrate capacitance

namespace eval ::subrix::scaling {
    # Refuse a geometry matrix above this condition number
    variable condition_limit 1e8

    # Bound a held-out Ctot by 5 % or 0.1 fF, whichever is larger
    variable heldout_fraction 0.05
    variable heldout_floor 0.1e-15
}

# Check a list of finite numbers of a given length
proc ::subrix::scaling::check_numbers {what values count {noun geometries}} {
    if {[llength $values] != $count} {
        error "subrix: $what holds [llength $values] values for $count $noun"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: $what holds '$value', which is not a finite number"
        }
    }
}

# Check a geometry list
#
# Every Nx must be drawable, and none may be listed twice.
proc ::subrix::scaling::check_geometries {what geometries} {
    if {[llength $geometries] == 0} {
        error "subrix: the $what geometries are empty"
    }
    set seen {}
    foreach nx $geometries {
        ::subrix::geometry::area $nx
        if {[dict exists $seen $nx]} {
            error "subrix: Nx $nx is listed twice among the $what geometries"
        }
        dict set seen $nx 1
    }
}

# Give the condition number of a matrix
#
# The ratio of the largest to the least singular value, with rows as the
# matrix's rows. A least singular value of zero gives Inf.
proc ::subrix::scaling::condition {rows} {
    lassign [decompose $rows] left values right
    return [singular_ratio $values]
}

# Give the ratio of the largest to the least singular value
proc ::subrix::scaling::singular_ratio {values} {
    set least [tcl::mathfunc::min {*}$values]
    if {$least <= 0.0} {
        return Inf
    }
    return [expr {[tcl::mathfunc::max {*}$values] / $least}]
}

# Decompose a matrix by its singular values
proc ::subrix::scaling::decompose {rows} {
    if {[llength $rows] == 0} {
        error "subrix: the geometry matrix has no rows"
    }
    set width [llength [lindex $rows 0]]
    if {$width < 2} {
        error "subrix: the geometry matrix needs two columns, got $width"
    }
    foreach row $rows {
        check_numbers "a row of the geometry matrix" $row $width
    }
    if {[llength $rows] < $width} {
        error "subrix: the geometry matrix has [llength $rows] rows for $width columns,\
            so the split needs [expr {$width - [llength $rows]}] more geometries"
    }
    return [math::linearalgebra::determineSVD $rows]
}

# Split capacitances into an area and a perimeter coefficient
#
# Totals maps each bias to the capacitances of the geometries, in the order
# of the areas and perimeters. Gives the condition number of the geometry
# matrix, the two coefficients at each bias and the residuals.
proc ::subrix::scaling::split {areas perimeters totals} {
    variable condition_limit
    set count [llength $areas]
    check_numbers areas $areas $count
    check_numbers perimeters $perimeters $count
    if {[dict size $totals] == 0} {
        error "subrix: the split has no bias to fit"
    }

    # Form the geometry matrix
    set rows {}
    foreach area $areas perimeter $perimeters {
        lappend rows [list $area $perimeter]
    }

    # Refuse a near-singular matrix
    lassign [decompose $rows] left values right
    set condition [singular_ratio $values]
    if {!($condition <= $condition_limit)} {
        error "subrix: the geometry matrix has condition number [format %.10g $condition],\
            above the limit [format %g $condition_limit], so the split has no result"
    }

    # Form the pseudo-inverse from the decomposition
    set inverse {}
    foreach right_row $right {
        set inverse_row {}
        for {set geometry 0} {$geometry < $count} {incr geometry} {
            set sum 0.0
            foreach weight $right_row value $values left_value [lindex $left $geometry] {
                set sum [expr {$sum + $weight * $left_value / $value}]
            }
            lappend inverse_row $sum
        }
        lappend inverse $inverse_row
    }

    # Solve at every bias
    set coefficients {}
    set residuals {}
    dict for {bias capacitances} $totals {
        check_numbers "Ctot at $bias V" $capacitances $count
        set solution {}
        foreach inverse_row $inverse {
            set sum 0.0
            foreach weight $inverse_row capacitance $capacitances {
                set sum [expr {$sum + $weight * $capacitance}]
            }
            lappend solution $sum
        }
        lassign $solution area_coefficient perimeter_coefficient
        dict set coefficients $bias [dict create area $area_coefficient perimeter $perimeter_coefficient]
        dict set residuals $bias [lmap capacitance $capacitances area $areas perimeter $perimeters {
            expr {$capacitance - $area_coefficient * $area - $perimeter_coefficient * $perimeter}
        }]
    }
    return [dict create condition $condition coefficients $coefficients residuals $residuals]
}

# Predict a capacitance from the two coefficients
proc ::subrix::scaling::predict {coefficients area perimeter} {
    return [expr {[dict get $coefficients area] * $area + [dict get $coefficients perimeter] * $perimeter}]
}

# Judge a held-out prediction against its reference
#
# Gives the error over the bound, 5 % of the reference or 0.1 fF,
# whichever is larger.
proc ::subrix::scaling::judge {predicted reference} {
    variable heldout_fraction
    variable heldout_floor
    foreach {name value} [list prediction $predicted reference $reference] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: held-out $name '$value' is not a finite number"
        }
    }
    if {!($reference > 0.0)} {
        error "subrix: held-out reference Ctot $reference F is not positive"
    }
    set bound [expr {max($heldout_fraction * $reference, $heldout_floor)}]
    return [expr {abs($predicted - $reference) / $bound}]
}

# Pick the worst held-out record
#
# Each record is a dict with its ratio. The first of equal ratios wins.
proc ::subrix::scaling::worst {records} {
    if {[llength $records] == 0} {
        error "subrix: no held-out prediction to judge"
    }
    set worst {}
    foreach record $records {
        if {![dict exists $record ratio]} {
            error "subrix: held-out record has no ratio: $record"
        }
        set ratio [dict get $record ratio]
        if {![string is double -strict $ratio] || $ratio != $ratio || abs($ratio) == Inf} {
            error "subrix: held-out ratio '$ratio' is not a finite number"
        }
        if {$worst eq {} || $ratio > [dict get $worst ratio]} {
            set worst $record
        }
    }
    return $worst
}

# Fit a junction law to a coefficient over bias
#
# A law is fitted only where the coefficient is positive at every bias.
# Gives the law, or the reason that there is none.
proc ::subrix::scaling::coefficient_law {biases values} {
    if {[llength $biases] == 0} {
        error "subrix: a coefficient law needs biases, and none was given"
    }
    check_numbers "coefficient over bias" $values [llength $biases] biases
    set negative {}
    set not_positive {}
    foreach bias $biases value $values {
        if {$value < 0.0} {
            lappend negative $bias
        }
        if {!($value > 0.0)} {
            lappend not_positive $bias
        }
    }
    if {[llength $negative] == [llength $biases]} {
        return [dict create law {} reason "negative at every bias, no law"]
    }
    if {[llength $not_positive] > 0} {
        return [dict create law {} reason "not positive at [join $not_positive {, }] V, no law"]
    }
    set law [::subrix::regress::junction_law $biases $values]
    return [dict create law $law reason {}]
}
