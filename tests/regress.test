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

puts "regress tests: the Householder solve and the largest magnitude"

# Give a tall problem of three columns
#
# The columns are smooth functions of the row, one of them in femtounits, so
# the problem is well posed and the same on every run. The target adds a
# small wave that no column holds, so the residuals are not zero.
proc regress_tall {} {
    set columns {{} {} {}}
    set target {}
    for {set row 0} {$row < 372} {incr row} {
        set x [expr {$row / 371.0}]
        set a 1.0
        set b [expr {$x * $x}]
        set c [expr {exp(-3.0 * $x)}]
        lset columns 0 end+1 $a
        lset columns 1 end+1 [expr {1e-15 * $b}]
        lset columns 2 end+1 $c
        lappend target [expr {2.0 * $a - 3.0 * $b + 0.5 * $c + 1e-3 * sin(40.0 * $x)}]
    }
    return [list $columns $target]
}

test regress-5.1 {householder solves the two-column problem known by hand} -body {
    set fit [::subrix::regress::linear {{1e-15 0.0 1e-15 2e-15} {0.0 1.0 1.0 1.0}} {1.0 2.0 4.0 3.0} householder]
    lassign [dict get $fit coefficients] p q
    list [regress_near $p [expr {2.0 / 3.0 * 1e15}] 1e-12] [regress_near $q [expr {7.0 / 3.0}] 1e-12] \
        [regress_near [dict get $fit worst] 1.0 1e-12]
} -result {1 1 1}

test regress-5.2 {householder agrees with the SVD on a tall problem to 1e-12} -body {
    lassign [regress_tall] columns target
    set svd [::subrix::regress::linear $columns $target]
    set householder [::subrix::regress::linear $columns $target householder]
    set result {}
    foreach a [dict get $svd coefficients] b [dict get $householder coefficients] {
        lappend result [regress_near $b $a 1e-12]
    }
    lappend result [regress_near [dict get $householder worst] [dict get $svd worst] 1e-9]
} -result {1 1 1 1}

test regress-5.3 {householder refuses a column that is a multiple of another} -body {
    ::subrix::regress::linear {{1.0 2.0 3.0} {2.0 4.0 6.0}} {1.0 2.0 4.0} householder
} -returnCodes error -result {subrix: least-squares columns depend on each other}

test regress-5.4 {linear fails on an unknown method} -body {
    ::subrix::regress::linear {{1.0 2.0 3.0} {0.0 1.0 1.0}} {1.0 2.0 4.0} normal
} -returnCodes error -result {subrix: least-squares method 'normal' is unknown (known: svd, householder)}

test regress-5.5 {largest picks a negative value of larger magnitude, in both orders} -body {
    list [::subrix::regress::largest {2.0 -3.0 1.0}] [::subrix::regress::largest {1.0 -3.0 2.0}]
} -result {3.0 3.0}

test regress-5.6 {largest picks a positive value of larger magnitude, in both orders} -body {
    list [::subrix::regress::largest {-2.0 3.0 -1.0}] [::subrix::regress::largest {-1.0 3.0 -2.0}]
} -result {3.0 3.0}

puts "regress tests: the edge probe of the search"

# Place a parabola's minimum just either side of an edge
#
# Over 0 to 1 with -relerror 0 and -abserror 1e-9, the probe sits 1e-9 inside
# the edge. A minimum 1e-8 inside the edge is found by Brent's method, and
# one 1e-8 outside leaves the edge itself.

test regress-6.1 {minimum keeps the low edge when the minimum lies just outside it} -body {
    ::subrix::regress::minimum {apply {{x} {expr {($x + 1e-8) ** 2}}}} 0.0 1.0 -relerror 0.0 -abserror 1e-9
} -match glob -result {0.0 1.0000000*e-16}

test regress-6.2 {minimum refines a minimum just inside the low edge} -body {
    lassign [::subrix::regress::minimum {apply {{x} {expr {($x - 1e-8) ** 2}}}} 0.0 1.0 \
        -relerror 0.0 -abserror 1e-9] point value
    list [expr {abs($point - 1e-8) < 2e-9}] [expr {$point > 0.0}]
} -result {1 1}

test regress-6.3 {minimum keeps the high edge when the minimum lies just outside it} -body {
    ::subrix::regress::minimum {apply {{x} {expr {($x - 1.0 - 1e-8) ** 2}}}} 0.0 1.0 -relerror 0.0 -abserror 1e-9
} -match glob -result {1.0 1.0000000*e-16}

test regress-6.4 {minimum refines a minimum just inside the high edge} -body {
    lassign [::subrix::regress::minimum {apply {{x} {expr {($x - 1.0 + 1e-8) ** 2}}}} 0.0 1.0 \
        -relerror 0.0 -abserror 1e-9] point value
    list [expr {abs($point - 1.0 + 1e-8) < 2e-9}] [expr {$point < 1.0}]
} -result {1 1}

test regress-6.5 {minimum fails on a garbled -abserror and names it} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -abserror small
} -returnCodes error -result {subrix: minimum option -abserror 'small' is not a number of 0 or more}

test regress-6.6 {minimum fails on a negative -relerror} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -relerror -1e-9
} -returnCodes error -result {subrix: minimum option -relerror '-1e-9' is not a number of 0 or more}

test regress-6.7 {minimum fails on an -abserror of 0} -body {
    ::subrix::regress::minimum {apply {{x} {expr {$x * $x}}}} 0.0 1.0 -abserror 0.0
} -returnCodes error -result {subrix: minimum needs a positive -abserror}

puts "regress tests: the warm start of the junction law"

# Give a junction law with a bend that no law fits
#
# The first set's law at the fitted biases, with the capacitances moved by
# up to 0.2 %, so that the sum of squares has a true minimum above zero.
proc regress_bent_law {} {
    set capacitances {}
    foreach capacitance [regress_law 9.49e-15 0.46 0.23 $::regress_biases] factor {1.0 1.001 0.999 1.002 0.998 1.0005} {
        lappend capacitances [expr {$capacitance * $factor}]
    }
    return $capacitances
}

# Count the secant steps that a warm start from a guess needs
#
# Gives the least step limit at which the refinement keeps the warm result,
# or 0 when none up to 20 does.
proc regress_refine_steps {guess} {
    set saved $::subrix::regress::refine_most
    set steps 0
    try {
        for {set most 1} {$most <= 20} {incr most} {
            set ::subrix::regress::refine_most $most
            set law [::subrix::regress::junction_law $::regress_biases [regress_bent_law] -guess $guess]
            if {[dict get $law search] eq "warm"} {
                set steps $most
                break
            }
        }
    } finally {
        set ::subrix::regress::refine_most $saved
    }
    return $steps
}

test regress-7.1 {a warm start near the minimum gives the law of the full search} -body {
    set full [::subrix::regress::junction_law $regress_biases [regress_bent_law]]
    set warm [::subrix::regress::junction_law $regress_biases [regress_bent_law] -guess 0.47]
    list [dict get $full search] [dict get $warm search] \
        [regress_near [dict get $warm vds] [dict get $full vds] 1e-7] \
        [regress_near [dict get $warm zs] [dict get $full zs] 1e-7] \
        [regress_near [dict get $warm cjs] [dict get $full cjs] 1e-7]
} -result {full warm 1 1 1}

test regress-7.2 {a warm start returns an exact law to 1e-9} -body {
    set law [::subrix::regress::junction_law $regress_biases [regress_law 1.3e-15 0.55 0.31 $regress_biases] \
        -guess 0.8 -tolerance 1e-9]
    list [dict get $law search] [regress_near [dict get $law vds] 0.55 1e-9] \
        [regress_near [dict get $law zs] 0.31 1e-9] [regress_near [dict get $law cjs] 1.3e-15 1e-9]
} -result {warm 1 1 1}

test regress-7.3 {a warm start far from the minimum falls back to the full search} -body {
    set full [::subrix::regress::junction_law $regress_biases [regress_bent_law]]
    set far [::subrix::regress::junction_law $regress_biases [regress_bent_law] -guess 5.0]
    list [dict get $far search] [expr {[dict get $far vds] == [dict get $full vds]}]
} -result {full 1}

test regress-7.4 {a guess outside the range falls back to the full search} -body {
    set full [::subrix::regress::junction_law $regress_biases [regress_bent_law]]
    set outside [::subrix::regress::junction_law $regress_biases [regress_bent_law] -guess 25.0]
    list [dict get $outside search] [expr {[dict get $outside vds] == [dict get $full vds]}]
} -result {full 1}

test regress-7.5 {a warm start whose minimum lies beyond the range falls back to the edge} -body {
    set law [::subrix::regress::junction_law $regress_biases [regress_bent_law] -guess 0.29 -vds_high 0.3]
    list [dict get $law search] [regress_near [dict get $law vds] 0.3 1e-9]
} -result {full 1}

test regress-7.6 {a refinement one step short of its need falls back, and one with it stays warm} -body {
    set steps [regress_refine_steps 0.6]
    set ::subrix::regress::refine_most [expr {$steps - 1}]
    try {
        set short [::subrix::regress::junction_law $regress_biases [regress_bent_law] -guess 0.6]
    } finally {
        set ::subrix::regress::refine_most 20
    }
    puts "regress tests: the warm start from 0.6 V takes $steps secant steps"
    list [expr {$steps > 2}] [dict get $short search]
} -result {1 full}

test regress-7.7 {junction_law fails on a guess of 0 and names it} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 1.5e-15 1.2e-15} -guess 0.0
} -returnCodes error -result {subrix: junction_law option -guess '0.0' is not a positive number}

test regress-7.8 {junction_law fails on a garbled tolerance and names it} -body {
    ::subrix::regress::junction_law {0.0 -1.0 -2.0} {2e-15 1.5e-15 1.2e-15} -tolerance tight
} -returnCodes error -result {subrix: junction_law option -tolerance 'tight' is not a positive number}

test regress-7.9 {junction_law fails on three equal voltages} -body {
    ::subrix::regress::junction_law {-1.0 -1.0 -1.0} {2e-15 1.5e-15 1.2e-15}
} -returnCodes error -result {subrix: junction law needs two different voltages or more, got 3 at -1.0 V}

cleanupTests
