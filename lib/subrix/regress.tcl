# Regression tools

namespace eval ::subrix::regress {
    variable search_grid 24
    variable search_iterations 200

    # First step and most steps of the junction refinement in ln vds
    #
    # A warm start from the last candidate settles in 4 to 6 steps. Slower
    # starts go to the full search, which costs about ten refinements.
    variable refine_step 1e-3
    variable refine_most 20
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

# Give the largest magnitude of a list of numbers
proc ::subrix::regress::largest {values} {
    return [expr {max([tcl::mathfunc::max {*}$values], -[tcl::mathfunc::min {*}$values])}]
}

# Solve a linear least-squares problem
#
# Each column is scaled to a largest magnitude of one before the solve, so
# that femtofarad and picosecond coefficients keep their full precision. The
# method is svd, tcllib's SVD, or householder, a QR factorisation by
# Householder reflections that runs about ten times faster on a tall problem
# and refuses columns that depend on each other.
proc ::subrix::regress::linear {columns target {method svd}} {
    if {$method ni {svd householder}} {
        error "subrix: least-squares method '$method' is unknown (known: svd, householder)"
    }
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
        set scale [largest $column]
        if {$scale == 0.0} {
            error "subrix: least-squares column is all zero"
        }
        lappend scales $scale
    }
    set target_scale [largest $target]
    if {$target_scale == 0.0} {
        set target_scale 1.0
    }

    # Solve the scaled problem
    if {$method eq "householder"} {
        set scaled_columns {}
        foreach column $columns scale $scales {
            lappend scaled_columns [lmap value $column {expr {$value / $scale}}]
        }
        set solution [householder $scaled_columns \
            [lmap value $target {expr {$value / $target_scale}}]]
    } else {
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
    }

    # Undo the scaling and collect residuals
    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value * $target_scale / $scale}]
    }
    set model [lrepeat $count 0.0]
    foreach column $columns coefficient $coefficients {
        set model [lmap sum $model value $column {expr {$sum + $coefficient * $value}}]
    }
    set residuals [lmap value $target sum $model {expr {$value - $sum}}]
    return [dict create coefficients $coefficients residuals $residuals worst [largest $residuals]]
}

# Solve a least-squares problem by Householder reflections
#
# Columns and target are lists of equal length, already scaled. Each
# reflection clears one column below its diagonal and is applied to the
# later columns and the target, then back substitution gives the solution.
proc ::subrix::regress::householder {columns target} {
    set count [llength $target]
    set width [llength $columns]
    set diagonal {}
    for {set index 0} {$index < $width} {incr index} {

        # Form the reflection of this column
        #
        # A column whose part below the diagonal is rounding against the
        # whole column lies in the span of the earlier ones.
        set whole 0.0
        foreach value [lindex $columns $index] {
            set whole [expr {$whole + $value * $value}]
        }
        set column [lrange [lindex $columns $index] $index end]
        set norm 0.0
        foreach value $column {
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {!($norm > 1e-13 * sqrt($whole))} {
            error "subrix: least-squares columns depend on each other"
        }
        set lead [lindex $column 0]
        set alpha [expr {$lead > 0 ? -$norm : $norm}]
        set vector [lreplace $column 0 0 [expr {$lead - $alpha}]]
        set length [expr {$norm * ($norm + abs($lead))}]
        lappend diagonal $alpha

        # Apply it to the later columns and the target
        for {set later [expr {$index + 1}]} {$later <= $width} {incr later} {
            set values [expr {$later < $width ? [lindex $columns $later] : $target}]
            set head [lrange $values 0 $index-1]
            set tail [lrange $values $index end]
            set product 0.0
            foreach v $vector t $tail {
                set product [expr {$product + $v * $t}]
            }
            set factor [expr {$product / $length}]
            set tail [lmap v $vector t $tail {expr {$t - $factor * $v}}]
            if {$later < $width} {
                lset columns $later [concat $head $tail]
            } else {
                set target [concat $head $tail]
            }
        }
    }

    # Substitute back through the triangle
    set solution [lrepeat $width 0.0]
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        set sum [lindex $target $index]
        for {set later [expr {$index + 1}]} {$later < $width} {incr later} {
            set sum [expr {$sum - [lindex $columns $later $index] * [lindex $solution $later]}]
        }
        lset solution $index [expr {$sum / [lindex $diagonal $index]}]
    }
    return $solution
}

# Fit a straight line y = intercept + slope * x
#
# The x axis is centred first, because a line through distant points loses
# its intercept to cancellation otherwise. The centred sums give the line in
# closed form, which agrees with a least-squares solve to rounding.
proc ::subrix::regress::line {x y} {
    check_vector x $x 2
    check_vector y $y 2
    if {[llength $x] != [llength $y]} {
        error "subrix: line fit got [llength $x] x values and [llength $y] y values"
    }
    set fit [centred_line $x $y]
    if {$fit eq {}} {
        set mean [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
        error "subrix: line fit has no spread in x (all [llength $x] values equal $mean)"
    }
    return $fit
}

# Fit a straight line through checked values
#
# Gives an empty result when x has no spread. The residuals are taken about
# the centred line, so that they keep their precision when the line sits far
# from the origin.
proc ::subrix::regress::centred_line {x y} {
    set count [llength $x]
    if {[tcl::mathfunc::min {*}$x] == [tcl::mathfunc::max {*}$x]} {
        return {}
    }

    # Centre both axes
    set mean_x [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach u $x v $y {
        set u [expr {$u - $mean_x}]
        set spread [expr {$spread + $u * $u}]
        set product [expr {$product + $u * ($v - $mean_y)}]
    }
    if {$spread == 0.0} {
        return {}
    }

    # Solve and collect residuals
    set slope [expr {$product / $spread}]
    set residuals {}
    set worst 0.0
    set squares 0.0
    foreach u $x v $y {
        set residual [expr {($v - $mean_y) - $slope * ($u - $mean_x)}]
        lappend residuals $residual
        set worst [expr {max($worst, abs($residual))}]
        set squares [expr {$squares + $residual * $residual}]
    }
    return [dict create intercept [expr {$mean_y - $slope * $mean_x}] slope $slope \
        residuals $residuals worst $worst squares $squares]
}

# Find the minimum of a function of one variable on a closed interval
#
# A fixed grid finds the best cell first, because Brent's method alone only
# finds a local minimum. The end points are candidates too, so a minimum on
# the edge of the interval is returned as the edge. A function may refuse a
# point by raising an error with the code {SUBRIX INFEASIBLE}. Such a point
# scores above every feasible grid point during the refinement. Brent's
# method stops within -relerror times the point plus -abserror times the
# interval.
proc ::subrix::regress::minimum {function low high args} {
    variable search_grid
    variable search_iterations
    set options [dict create -grid $search_grid -iterations $search_iterations \
        -relerror 1e-11 -abserror 1e-13]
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
    foreach key {-relerror -abserror} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || !($value >= 0) || $value == Inf} {
            error "subrix: minimum option $key '$value' is not a number of 0 or more"
        }
    }
    set relerror [dict get $options -relerror]
    set scale [expr {$high - $low}]
    set abserror [expr {[dict get $options -abserror] * $scale}]
    if {!($abserror > 0)} {
        error "subrix: minimum needs a positive -abserror"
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
        set refine 1
        if {$index == 0 || $index == $grid} {
            set guess [expr {0.5 * ($left + $right)}]

            # Probe one tolerance inside an edge
            #
            # Keep the edge when the probe is no lower. Brent's method would
            # creep to the edge by golden sections, some 50 steps, and end
            # there all the same.
            set step [expr {$relerror * abs($grid_point) + $abserror}]
            set probe [expr {$index == 0 ? $grid_point + $step : $grid_point - $step}]
            set probe_value [score $function $probe]
            if {$probe_value eq "infeasible" || $probe_value >= $value} {
                set refine 0
                set point $grid_point
                set refined $value
            }
        }
        if {$refine} {
            lassign [math::optimize::min_bound_1d \
                [list ::subrix::regress::penalised $function $penalty] $left $right \
                -guess $guess -relerror $relerror -abserror $abserror \
                -maxiter [dict get $options -iterations]] point refined

            # Keep the grid point when Brent's method ends higher
            if {$value <= $refined} {
                set point $grid_point
                set refined $value
            }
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
# a bound. With -guess, a secant search starts from that vds instead, and
# any failure of it falls back to the full search. -tolerance is the stop of
# either search in ln vds.
proc ::subrix::regress::junction_law {voltages capacitances args} {
    set options [dict create -vds_low 0.01 -vds_high 20.0 -tolerance 1e-11 -guess {}]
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
    if {[tcl::mathfunc::min {*}$voltages] == [tcl::mathfunc::max {*}$voltages]} {
        error "subrix: junction law needs two different voltages or more, got [llength $voltages] at [lindex $voltages 0] V"
    }
    foreach voltage $voltages capacitance $capacitances {
        if {$capacitance <= 0} {
            error "subrix: junction capacitance $capacitance F at $voltage V is not positive"
        }
        if {$voltage > 0} {
            error "subrix: junction law is fitted on reverse bias only, got $voltage V"
        }
    }

    # Take the logarithms against the first capacitance
    #
    # Divide by the first capacitance before the logarithm, so that the
    # residuals of the line are not rounded against ln of a femtofarad.
    set reference [lindex $capacitances 0]
    set logs [lmap capacitance $capacitances {expr {log($capacitance / $reference)}}]
    set mean [expr {[tcl::mathop::+ {*}$logs] / double([llength $logs])}]
    set centred [lmap value $logs {expr {$value - $mean}}]
    set log_low [expr {log([dict get $options -vds_low])}]
    set log_high [expr {log([dict get $options -vds_high])}]
    set tolerance [dict get $options -tolerance]

    # Refine from the guess
    set search full
    if {[dict get $options -guess] ne {}} {
        set log_vds [junction_refine $voltages $centred \
            [expr {log([dict get $options -guess])}] $log_low $log_high $tolerance]
        if {$log_vds ne {}} {
            set search warm
        }
    }

    # Search the whole range
    if {$search eq "full"} {
        lassign [minimum [list ::subrix::regress::junction_squares $voltages $centred] \
            $log_low $log_high -relerror 0.0 \
            -abserror [expr {$tolerance / ($log_high - $log_low)}]] log_vds
    }
    set vds [expr {exp($log_vds)}]
    set fit [junction_fit $voltages $logs $vds]
    return [dict create cjs [expr {$reference * [dict get $fit cjs]}] vds $vds zs [dict get $fit zs] \
        rms [dict get $fit rms] search $search]
}

# Refine the junction minimum from a guess
#
# Runs the secant method on the slope of the sum of squares in ln vds, which
# settles in a few steps from a nearby guess. Gives ln vds, or an empty
# result when a step leaves the range, the curvature between two steps is
# not positive, or the steps do not settle.
proc ::subrix::regress::junction_refine {voltages centred guess low high tolerance} {
    variable refine_step
    variable refine_most
    if {!($guess > $low && $guess < $high)} {
        return {}
    }
    set previous $guess
    set previous_slope [junction_slope $voltages $centred $guess]
    set point [expr {$guess + $refine_step < $high ? $guess + $refine_step : $guess - $refine_step}]
    for {set count 0} {$count < $refine_most} {incr count} {
        if {!($point > $low && $point < $high)} {
            return {}
        }
        set slope [junction_slope $voltages $centred $point]
        set curvature [expr {($slope - $previous_slope) / ($point - $previous)}]
        if {!($curvature > 0)} {
            return {}
        }
        set step [expr {-$slope / $curvature}]
        set previous $point
        set previous_slope $slope
        set point [expr {$point + $step}]
        if {abs($step) <= $tolerance && $point > $low && $point < $high} {
            return $point
        }
    }
    return {}
}

# Fit the best line through the centred logarithms at one ln vds
#
# Gives the ratios V/vds, x = ln(1 - V/vds), the mean of x and the slope
# of the line through the centred points.
proc ::subrix::regress::junction_line {voltages centred log_vds} {
    set vds [expr {exp($log_vds)}]
    set ratios [lmap voltage $voltages {expr {$voltage / $vds}}]
    set x [lmap ratio $ratios {expr {log(1.0 - $ratio)}}]
    set mean [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
    set spread 0.0
    set product 0.0
    foreach u $x v $centred {
        set u [expr {$u - $mean}]
        set spread [expr {$spread + $u * $u}]
        set product [expr {$product + $u * $v}]
    }
    return [list $ratios $x $mean [expr {$product / $spread}]]
}

# Give the slope of the junction sum of squares in ln vds
#
# At the best line through ln C against x = ln(1 - V/vds), the slope is
# -2 zs' sum r dx/d(ln vds) with dx/d(ln vds) = (V/vds) / (1 - V/vds), where
# zs' is the line's slope and r its residuals. The factor 2 is left out.
proc ::subrix::regress::junction_slope {voltages centred log_vds} {
    lassign [junction_line $voltages $centred $log_vds] ratios x mean line_slope
    set sum 0.0
    foreach u $x v $centred ratio $ratios {
        set sum [expr {$sum + ($v - $line_slope * ($u - $mean)) * $ratio / (1.0 - $ratio)}]
    }
    return [expr {-$line_slope * $sum}]
}

# Fit ln C against ln(1 - V/vds) at one vds
#
# Logs are the logarithms of the capacitances against a reference, so cjs
# comes out in units of that reference.
proc ::subrix::regress::junction_fit {voltages logs vds} {
    set x {}
    foreach voltage $voltages {
        lappend x [expr {log(1.0 - $voltage / $vds)}]
    }
    set fit [centred_line $x $logs]
    return [dict create cjs [expr {exp([dict get $fit intercept])}] \
        zs [expr {-[dict get $fit slope]}] \
        squares [dict get $fit squares] rms [expr {sqrt([dict get $fit squares] / [llength $x])}]]
}

# Score one ln vds for the junction search
#
# Return the sum of squares rather than the rms, because its minimum is
# smooth and Brent's parabolic steps converge on it. Centred holds the
# logarithms of the capacitances less their mean, which the fitted line
# passes through.
proc ::subrix::regress::junction_squares {voltages centred log_vds} {
    lassign [junction_line $voltages $centred $log_vds] ratios x mean slope
    set squares 0.0
    foreach u $x v $centred {
        set squares [expr {$squares + ($v - $slope * ($u - $mean)) ** 2}]
    }
    return $squares
}
