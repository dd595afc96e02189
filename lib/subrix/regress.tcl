# Regression tools

namespace eval ::subrix::regress {
    variable search_grid 24
    variable search_iterations 200
}

# Check that a vector holds only finite numbers
proc ::subrix::regress::check_vector {name values {least 1}} {
    if {[llength $values] < $least} {
        error "subrix: $name holds [llength $values] values, at least $least are needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: $name holds '$value', which is not a finite number"
        }
    }
}

# Solve a linear least-squares problem
#
# Each column is scaled to a largest magnitude of one before the SVD solve,
# so that femtofarad and picosecond coefficients keep their full precision.
proc ::subrix::regress::linear {columns target} {
    check_vector target $target 2
    set count [llength $target]
    foreach column $columns {
        check_vector column $column $count
        if {[llength $column] != $count} {
            error "subrix: least-squares column has [llength $column] values for $count points"
        }
    }

    # Refuse a single column
    #
    # tcllib reads a matrix of one column as a vector, so its SVD fails.
    if {[llength $columns] < 2 || [llength $columns] > $count} {
        error "subrix: least squares with [llength $columns] columns needs 2 columns or more and at least as many points, got $count"
    }

    # Scale each column
    set scales {}
    foreach column $columns {
        set scale 0.0
        foreach value $column {
            set scale [expr {max($scale, abs($value))}]
        }
        if {$scale == 0.0} {
            error "subrix: least-squares column is all zero"
        }
        lappend scales $scale
    }
    set target_scale 0.0
    foreach value $target {
        set target_scale [expr {max($target_scale, abs($value))}]
    }
    if {$target_scale == 0.0} {
        set target_scale 1.0
    }

    # Solve the scaled problem
    set design {}
    set scaled_target {}
    for {set row 0} {$row < $count} {incr row} {
        set entries {}
        foreach column $columns scale $scales {
            lappend entries [expr {[lindex $column $row] / $scale}]
        }
        lappend design $entries
        lappend scaled_target [expr {[lindex $target $row] / $target_scale}]
    }
    set solution [math::linearalgebra::leastSquaresSVD $design $scaled_target]

    # Undo the scaling and collect residuals
    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value * $target_scale / $scale}]
    }
    set residuals {}
    set worst 0.0
    for {set row 0} {$row < $count} {incr row} {
        set model 0.0
        foreach column $columns coefficient $coefficients {
            set model [expr {$model + $coefficient * [lindex $column $row]}]
        }
        set residual [expr {[lindex $target $row] - $model}]
        lappend residuals $residual
        set worst [expr {max($worst, abs($residual))}]
    }
    return [dict create coefficients $coefficients residuals $residuals worst $worst]
}

# Fit a straight line y = intercept + slope * x
#
# The x axis is centred first, because a line through distant points loses
# its intercept to cancellation otherwise.
proc ::subrix::regress::line {x y} {
    check_vector x $x 2
    check_vector y $y 2
    if {[llength $x] != [llength $y]} {
        error "subrix: line fit got [llength $x] x values and [llength $y] y values"
    }

    # Centre the x axis
    set mean [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
    set ones {}
    set centred {}
    set spread 0
    foreach value $x {
        lappend ones 1.0
        lappend centred [expr {$value - $mean}]
        if {$value != $mean} {
            set spread 1
        }
    }
    if {!$spread} {
        error "subrix: line fit has no spread in x (all [llength $x] values equal $mean)"
    }

    # Fit and shift back
    set fit [linear [list $ones $centred] $y]
    lassign [dict get $fit coefficients] level slope
    set intercept [expr {$level - $slope * $mean}]
    return [dict create intercept $intercept slope $slope \
        residuals [dict get $fit residuals] worst [dict get $fit worst]]
}

# Find the minimum of a function of one variable on a closed interval
#
# A fixed grid finds the best cell first, because Brent's method alone only
# finds a local minimum. The end points are candidates too, so a minimum on
# the edge of the interval is returned as the edge. A function may refuse a
# point by raising an error with the code {SUBRIX INFEASIBLE}. Such a point
# scores above every feasible grid point during the refinement.
proc ::subrix::regress::minimum {function low high args} {
    variable search_grid
    variable search_iterations
    set options [dict create -grid $search_grid -iterations $search_iterations -relerror 1e-11]
    if {[llength $args] % 2} {
        error "subrix: minimum option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "subrix: minimum got unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    if {!($low < $high)} {
        error "subrix: minimum needs low < high, got $low and $high"
    }
    set grid [dict get $options -grid]
    if {![string is integer -strict $grid] || $grid < 2} {
        error "subrix: minimum needs a grid of at least 2 points, got '$grid'"
    }

    # Scan the grid
    set values {}
    set highest {}
    for {set index 0} {$index <= $grid} {incr index} {
        set point [expr {$low + ($high - $low) * $index / double($grid)}]
        set value [score $function $point]
        lappend values $value
        if {$value ne "infeasible" && ($highest eq {} || $value > $highest)} {
            set highest $value
        }
    }
    if {$highest eq {}} {
        error "subrix: no point of the search between $low and $high is feasible"
    }
    set penalty [expr {10.0 * abs($highest) + 1.0}]

    # Refine around every local minimum of the grid
    #
    # A narrow deep well can fall between grid points while a shallow one
    # sits on a point, so each grid minimum gets its own refinement and the
    # lowest result wins.
    set best_point {}
    set best_value {}
    set scale [expr {$high - $low}]
    for {set index 0} {$index <= $grid} {incr index} {
        set value [lindex $values $index]
        if {$value eq "infeasible"} {
            continue
        }
        set left_value [expr {$index > 0 ? [lindex $values $index-1] : "infeasible"}]
        set right_value [expr {$index < $grid ? [lindex $values $index+1] : "infeasible"}]
        if {($left_value ne "infeasible" && $left_value < $value)
                || ($right_value ne "infeasible" && $right_value < $value)} {
            continue
        }
        set grid_point [expr {$low + $scale * $index / double($grid)}]
        set left [expr {$low + $scale * max(0, $index - 1) / double($grid)}]
        set right [expr {$low + $scale * min($grid, $index + 1) / double($grid)}]
        set guess $grid_point
        if {$index == 0 || $index == $grid} {
            set guess [expr {0.5 * ($left + $right)}]
        }
        lassign [math::optimize::min_bound_1d \
            [list ::subrix::regress::penalised $function $penalty] $left $right \
            -guess $guess \
            -relerror [dict get $options -relerror] \
            -abserror [expr {1e-13 * $scale}] \
            -maxiter [dict get $options -iterations]] point refined

        # Keep the grid point when Brent's method ends higher
        if {$value <= $refined} {
            set point $grid_point
            set refined $value
        }
        if {$best_value eq {} || $refined < $best_value} {
            set best_point $point
            set best_value $refined
        }
    }
    return [list $best_point $best_value]
}

# Evaluate a search function once
proc ::subrix::regress::score {function point} {
    if {[catch {{*}$function $point} value options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {SUBRIX INFEASIBLE}} {
            return infeasible
        }
        return -options $options $value
    }
    check_vector "objective at $point" [list $value]
    return $value
}

# Score a point with infeasible ones raised to a penalty
proc ::subrix::regress::penalised {function penalty point} {
    set value [score $function $point]
    if {$value eq "infeasible"} {
        return $penalty
    }
    return $value
}

# Fit the junction law C(V) = cjs / (1 - V/vds)^zs
#
# The search over vds spans 0.01 V to 20 V, well beyond the physical range,
# so that a law that wants an unphysical vds shows it instead of sticking to
# a bound.
proc ::subrix::regress::junction_law {voltages capacitances args} {
    set options [dict create -vds_low 0.01 -vds_high 20.0]
    if {[llength $args] % 2} {
        error "subrix: junction_law option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "subrix: junction_law got unknown option '$key' (known: [dict keys $options])"
        }
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "subrix: junction_law option $key '$value' is not a positive number"
        }
        dict set options $key $value
    }
    if {!([dict get $options -vds_low] < [dict get $options -vds_high])} {
        error "subrix: junction_law needs -vds_low below -vds_high"
    }
    check_vector voltages $voltages 3
    check_vector capacitances $capacitances 3
    if {[llength $voltages] != [llength $capacitances]} {
        error "subrix: junction_law got [llength $voltages] voltages and [llength $capacitances] capacitances"
    }
    foreach voltage $voltages capacitance $capacitances {
        if {$capacitance <= 0} {
            error "subrix: junction capacitance $capacitance F at $voltage V is not positive"
        }
        if {$voltage > 0} {
            error "subrix: junction law is fitted on reverse bias only, got $voltage V"
        }
    }

    # Search vds on a logarithmic axis
    set log_low [expr {log([dict get $options -vds_low])}]
    set log_high [expr {log([dict get $options -vds_high])}]
    lassign [minimum [list ::subrix::regress::junction_residual $voltages $capacitances] \
        $log_low $log_high] log_vds
    set vds [expr {exp($log_vds)}]
    set fit [junction_fit $voltages $capacitances $vds]
    return [dict create cjs [dict get $fit cjs] vds $vds zs [dict get $fit zs] \
        rms [dict get $fit rms]]
}

# Fit log C against log(1 - V/vds) at one vds
proc ::subrix::regress::junction_fit {voltages capacitances vds} {
    set x {}
    set y {}
    foreach voltage $voltages capacitance $capacitances {
        lappend x [expr {log(1.0 - $voltage / $vds)}]
        lappend y [expr {log($capacitance)}]
    }
    set fit [line $x $y]
    set sum 0.0
    foreach r [dict get $fit residuals] {
        set sum [expr {$sum + $r * $r}]
    }
    return [dict create cjs [expr {exp([dict get $fit intercept])}] \
        zs [expr {-[dict get $fit slope]}] \
        squares $sum rms [expr {sqrt($sum / [llength $x])}]]
}

# Score one vds for the junction search
#
# Return the sum of squares rather than the rms, because its minimum is
# smooth and Brent's parabolic steps converge on it.
proc ::subrix::regress::junction_residual {voltages capacitances log_vds} {
    return [dict get [junction_fit $voltages $capacitances [expr {exp($log_vds)}]] squares]
}
