# Tests of the regression tools

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Tell whether a value is within a relative distance of another
proc regress_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Give a junction law at the fitted biases
proc regress_law {cjs vds zs voltages} {
    set capacitances {}
    foreach voltage $voltages {
        lappend capacitances [expr {$cjs / pow(1.0 - $voltage / $vds, $zs)}]
    }
    return $capacitances
}

# Score a point with a function of two unequal minima
#
# Each well is a parabola of unit curvature. Neither minimum sits on a point
# of the default grid over -2 to 2.
proc regress_two_wells {left_depth right_depth x} {
    return [expr {min(($x + 0.93) ** 2 + $left_depth, ($x - 1.07) ** 2 + $right_depth)}]
}

# Refuse the points left of 0.5 and rise to the right
proc regress_refusing {x} {
    if {$x < 0.5} {
        return -code error -errorcode {SUBRIX INFEASIBLE} "refused $x"
    }
    return [expr {($x - 0.3) ** 2}]
}

# Refuse every point
proc regress_refuse_all {x} {
    return -code error -errorcode {SUBRIX INFEASIBLE} "refused $x"
}

# Return a word instead of a number
proc regress_word {x} {
    return level
}

# Fail with an ordinary error
proc regress_broken {x} {
    error "broken at $x"
}

set regress_biases {0 -0.5 -1.0 -1.5 -2.0 -2.5}

# Solve the two-column problem by hand
#
# With a = (1, 0, 1, 2), b = (0, 1, 1, 1) and t = (1, 2, 4, 3), the normal
# equations are 6 p + 3 q = 11 and 3 p + 3 q = 9, so p = 2/3 and q = 7/3. The
# residuals are 1/3, -1/3, 1, -2/3 and the worst is 1. Column a is given in
# femtofarads so that the column scaling is exercised.

test regress-1.1 {linear solves a two-column problem known by hand} -body {
    set fit [::subrix::regress::linear {{1e-15 0.0 1e-15 2e-15} {0.0 1.0 1.0 1.0}} {1.0 2.0 4.0 3.0}]
    lassign [dict get $fit coefficients] p q
    set result [list [regress_near $p [expr {2.0 / 3.0 * 1e15}] 1e-12] [regress_near $q [expr {7.0 / 3.0}] 1e-12]]
    foreach residual [dict get $fit residuals] expected {0.333333333333333 -0.333333333333333 1.0 -0.666666666666667} {
        lappend result [expr {abs($residual - $expected) < 1e-12}]
    }
    lappend result [regress_near [dict get $fit worst] 1.0 1e-12]
} -result {1 1 1 1 1 1 1}

test regress-1.2 {linear finds the same worst residual with the rows reversed} -body {
    set fit [::subrix::regress::linear {{2e-15 1e-15 0.0 1e-15} {1.0 1.0 1.0 0.0}} {3.0 4.0 2.0 1.0}]
    regress_near [dict get $fit worst] 1.0 1e-12
} -result 1

test regress-1.3 {linear fails with as many columns as points} -body {
    ::subrix::regress::linear {{1.0 2.0} {0.0 1.0}} {1.0 2.0}
} -returnCodes error -result {subrix: least squares with 2 columns needs more than that many points, got 2}

test regress-1.4 {linear fails on a column of zeros} -body {
    ::subrix::regress::linear {{1.0 2.0 3.0} {0.0 0.0 0.0}} {1.0 2.0 4.0}
} -returnCodes error -result {subrix: least-squares column is all zero}

test regress-1.5 {linear fails on a column longer than the target} -body {
    ::subrix::regress::linear {{1.0 2.0 3.0 4.0}} {1.0 2.0 4.0}
} -returnCodes error -result {subrix: least-squares column has 4 values for 3 points}

test regress-1.6 {linear fails on a column shorter than the target} -body {
    ::subrix::regress::linear {{1.0 2.0}} {1.0 2.0 4.0}
} -returnCodes error -result {subrix: column holds 2 values, at least 3 are needed}

test regress-1.7 {linear fails on a NaN in the target} -body {
    ::subrix::regress::linear {{1.0 2.0 3.0}} {1.0 NaN 4.0}
} -returnCodes error -result {subrix: target holds 'NaN', which is not a finite number}

# Fit three points by hand
#
# Through (0, 1), (1, 2) and (2, 4) the slope is 3/2 and the intercept 5/6.
# The residuals are 1/6, -1/3 and 1/6.

test regress-2.1 {line fits three points known by hand} -body {
    set fit [::subrix::regress::line {0.0 1.0 2.0} {1.0 2.0 4.0}]
    set result [list [regress_near [dict get $fit slope] 1.5 1e-14] \
        [regress_near [dict get $fit intercept] [expr {5.0 / 6.0}] 1e-14]]
    foreach residual [dict get $fit residuals] expected {0.166666666666667 -0.333333333333333 0.166666666666667} {
        lappend result [expr {abs($residual - $expected) < 1e-14}]
    }
    lappend result [regress_near [dict get $fit worst] [expr {1.0 / 3.0}] 1e-14]
} -result {1 1 1 1 1 1}

test regress-2.2 {line keeps its intercept far from the origin} -body {
    set x {1000.0 1001.0 1002.0}
    set fit [::subrix::regress::line $x {1001.0 1002.0 1004.0}]
    list [regress_near [dict get $fit slope] 1.5 1e-12] \
        [regress_near [dict get $fit intercept] [expr {5.0 / 6.0 - 500.0}] 1e-12]
} -result {1 1}

test regress-2.3 {line fits two points exactly} -body {
    set fit [::subrix::regress::line {0.0 1.0} {1.0 3.0}]
    list [regress_near [dict get $fit intercept] 1.0 1e-14] [regress_near [dict get $fit slope] 2.0 1e-14]
} -result {1 1}

test regress-2.4 {line fails on one point} -body {
    ::subrix::regress::line {1.0} {2.0}
} -returnCodes error -result {subrix: x holds 1 values, at least 2 are needed}

test regress-2.5 {line fails when x has no spread} -body {
    ::subrix::regress::line {2.0 2.0 2.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {subrix: line fit has no spread in x*}

test regress-2.6 {line fails on unequal lengths} -body {
    ::subrix::regress::line {0.0 1.0 2.0} {1.0 2.0}
} -returnCodes error -result {subrix: line fit got 3 x values and 2 y values}

test regress-2.7 {line fails on a non-numeric y} -body {
    ::subrix::regress::line {0.0 1.0 2.0} {1.0 two 3.0}
} -returnCodes error -result {subrix: y holds 'two', which is not a finite number}

test regress-3.1 {minimum finds the deeper well on the left} -body {
    lassign [::subrix::regress::minimum {regress_two_wells 0.0 0.05} -2.0 2.0] point value
    list [expr {abs($point + 0.93) < 1e-6}] [expr {$value < 1e-12}]
} -result {1 1}

test regress-3.2 {minimum finds the deeper well on the right} -body {
    lassign [::subrix::regress::minimum {regress_two_wells 0.05 0.0} -2.0 2.0] point value
    list [expr {abs($point - 1.07) < 1e-6}] [expr {$value < 1e-12}]
} -result {1 1}

# Probe the grid with a shallow well on a grid point
#
# Over 0 to 24 the default grid lands on every integer. The shallow well sits
# on a grid point at 0.1 above the deep one, whose grid neighbours score 0.25.
# Both wells are several cells wide, so refining every local minimum of the
# grid would find the deep one.

test regress-3.3 {minimum finds the deeper well when the shallower one sits on a grid point, deep well right} -body {
    set well [list apply {{x} {expr {min(($x - 6.0) ** 2 + 0.1, ($x - 17.5) ** 2)}}}]
    lassign [::subrix::regress::minimum $well 0.0 24.0] point value
    list [expr {abs($point - 17.5) < 1e-6}] [expr {$value < 1e-12}]
} -result {1 1}

test regress-3.4 {minimum finds the deeper well when the shallower one sits on a grid point, deep well left} -body {
    set well [list apply {{x} {expr {min(($x - 18.0) ** 2 + 0.1, ($x - 6.5) ** 2)}}}]
    lassign [::subrix::regress::minimum $well 0.0 24.0] point value
    list [expr {abs($point - 6.5) < 1e-6}] [expr {$value < 1e-12}]
} -result {1 1}

test regress-3.5 {minimum returns the low edge for a rising function} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x + $x}}}} 0.0 1.0
} -result {0.0 0.0}

test regress-3.6 {minimum returns the high edge for a falling function} -body {
    ::subrix::regress::minimum {apply {{x} {expr {-$x}}}} 0.0 1.0
} -result {1.0 -1.0}

test regress-3.7 {minimum skips refused points} -body {
    lassign [::subrix::regress::minimum regress_refusing 0.0 1.0] point value
    list [expr {abs($point - 0.5) < 1e-9}] [expr {abs($value - 0.04) < 1e-9}]
} -result {1 1}

test regress-3.8 {minimum fails when every point is refused} -body {
    ::subrix::regress::minimum regress_refuse_all 0.0 1.0
} -returnCodes error -result {subrix: no point of the search between 0.0 and 1.0 is feasible}

test regress-3.9 {minimum fails when low equals high} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 1.0 1.0
} -returnCodes error -result {subrix: minimum needs low < high, got 1.0 and 1.0}

test regress-3.10 {minimum fails when low is above high} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 1.0 0.999
} -returnCodes error -result {subrix: minimum needs low < high, got 1.0 and 0.999}

test regress-3.11 {minimum fails on an unknown option} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -tolerance 1e-9
} -returnCodes error -match glob -result {subrix: minimum got unknown option '-tolerance'*}

test regress-3.12 {minimum fails on an option without a value} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -grid
} -returnCodes error -result {subrix: minimum option '-grid' has no value}

test regress-3.13 {minimum fails on a grid of one point} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -grid 1
} -returnCodes error -result {subrix: minimum needs a grid of at least 2 points, got '1'}

test regress-3.14 {minimum fails on a function that returns a word} -body {
    ::subrix::regress::minimum regress_word 0.0 1.0
} -returnCodes error -result {subrix: objective at 0.0 holds 'level', which is not a finite number}

test regress-3.15 {minimum passes an ordinary error on} -body {
    ::subrix::regress::minimum regress_broken 0.0 1.0
} -returnCodes error -result {broken at 0.0}

test regress-4.1 {junction_law recovers its own law, first set} -body {
    set law [::subrix::regress::junction_law $regress_biases [regress_law 1.3e-15 0.55 0.31 $regress_biases]]
    list [regress_near [dict get $law cjs] 1.3e-15 1e-8] [regress_near [dict get $law vds] 0.55 1e-8] \
        [regress_near [dict get $law zs] 0.31 1e-8]
} -result {1 1 1}

test regress-4.2 {junction_law recovers its own law, second set} -body {
    set law [::subrix::regress::junction_law $regress_biases [regress_law 9.49e-15 0.46 0.23 $regress_biases]]
    list [regress_near [dict get $law cjs] 9.49e-15 1e-8] [regress_near [dict get $law vds] 0.46 1e-8] \
        [regress_near [dict get $law zs] 0.23 1e-8]
} -result {1 1 1}

test regress-4.3 {junction_law accepts a bias of 0 V} -body {
    set law [::subrix::regress::junction_law {0.0 -1.0 -2.0} [regress_law 2e-15 0.7 0.4 {0.0 -1.0 -2.0}]]
    regress_near [dict get $law vds] 0.7 1e-8
} -result 1

test regress-4.4 {junction_law fails on a forward bias just past 0 V} -body {
    ::subrix::regress::junction_law {1e-9 -1.0 -2.0} {2e-15 1.5e-15 1.2e-15}
} -returnCodes error -result {subrix: junction law is fitted on reverse bias only, got 1e-9 V}

test regress-4.5 {junction_law fails on a zero capacitance} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 0.0 1.2e-15}
} -returnCodes error -result {subrix: junction capacitance 0.0 F at -1.0 V is not positive}

test regress-4.6 {junction_law fails on a negative capacitance} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 1.5e-15 -1e-30}
} -returnCodes error -result {subrix: junction capacitance -1e-30 F at -2.0 V is not positive}

test regress-4.7 {junction_law fails on two points} -body {
    ::subrix::regress::junction_law {0.0 -1.0} {2e-15 1.5e-15}
} -returnCodes error -result {subrix: voltages holds 2 values, at least 3 are needed}

test regress-4.8 {junction_law fails on unequal lengths} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0 -2.5} {2e-15 1.5e-15 1.2e-15}
} -returnCodes error -result {subrix: junction_law got 4 voltages and 3 capacitances}

test regress-4.9 {junction_law fails on an unknown option} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 1.5e-15 1.2e-15} -vds_top 5.0
} -returnCodes error -match glob -result {subrix: junction_law got unknown option '-vds_top'*}

test regress-4.10 {junction_law fails on an option without a value and names it} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 1.5e-15 1.2e-15} -vds_low
} -returnCodes error -match glob -result {subrix: junction_law option '-vds_low'*}

cleanupTests
