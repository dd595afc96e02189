# Extraction method

namespace eval ::subrix::substrate {

    # Method settings, each stated in the user guide
    variable settings [dict create \
        -cycles_least 2 \
        -cycles_most 6 \
        -tolerance 1e-3 \
        -branch_fraction 2e-3 \
        -branch_least 6 \
        -secant_most 40 \
        -settle_most 8 \
        -settle_halvings 6 \
        -simulate {}]

    # Step each settling unknown by 1e-4 for its Jacobian column
    #
    # Re(Y) of a cold run scatters by up to 1e-17 S from one trial card to
    # the next, which is up to 4e-4 of Re(Y) at 1 MHz and Nx 1, so below
    # about 3 MHz this step takes scatter for slope and the Gauss-Newton
    # steps come out short. A step of 1e-2 cures that, but its trial cards
    # met an operating point whose gmin stepping failed at bcs and Nx 1 from
    # 0.1 GHz. define_bench holds the band above the scatter instead.
    dict set settings -settle_step 1e-4

    # Stop the secant at a relative step of 1e-9
    #
    # The cycles and the settling stop when no parameter moves by 0.1 %, and
    # exact data must return to 1e-6, so 1e-9 in Rsu Csu lies a millionth
    # below the one and a thousandth below the other. The secant converges
    # faster than linearly, so the error after its last step is far smaller.
    dict set settings -secant_tolerance 1e-9

    # Stop the Cscp search at 1e-9 of its bracket
    #
    # The bracket ends at the least Ctot, within a factor of two of Ctot at
    # 0 V, against which the stop rule measures Cscp. Where Cscp is 1/190 of
    # Ctot, a search a hundred times looser leaves it 4e-6 off and misses
    # the 1e-6 of exact data (test substrate-13.4).
    dict set settings -search_tolerance 1e-9

    # Stop the junction search at 1e-9 in ln vds
    #
    # This holds vds a millionth below the stop rule. A looser 1e-6 leaves
    # the settled Cscp of exact data 5e-7 off, half its bound.
    dict set settings -junction_tolerance 1e-9

    # Search Cscp near the last cycle's once the cycles move by less than 1 %
    #
    # A change ten times the stop rule no longer moves the cost's wells, so
    # the search scans 4 cells of the two full-grid cells around the last
    # Cscp instead of all 24, and falls back to all 24 when its minimum lies
    # on an inner end of that window.
    dict set settings -local_change 1e-2
    dict set settings -local_grid 4

    # Product Rsu Csu and vds of the last candidate of the Cscp search
    variable warm {}

    # Worker that extracts one model from its job file
    variable worker_program [file join $::subrix::home bin extract_model]

    # Keys of a model job
    variable job_keys {token model device nx bench vars devices benches data card options
        kit_folder kit_simulated memories result}

    # Run times that a model's result carries
    variable time_keys {method_cpu_s process_cpu_s ngspice_s decks simulated wall_s}

    # Cache folders of the trial runs of a worker's model
    variable trial_folders {}

    # Physical range of each parameter
    variable vds_low 0.1
    variable vds_high 2.0
}

# Check the extraction data
proc ::subrix::substrate::check_data {data} {
    foreach key {freq biases basis Rcx} {
        if {![dict exists $data $key]} {
            error "subrix: extraction data lacks '$key'"
        }
    }
    set count [llength [dict get $data freq]]
    if {[llength [dict get $data biases]] < 3} {
        error "subrix: the extraction needs at least 3 fitted biases, got [llength [dict get $data biases]]"
    }
    foreach bias [dict get $data biases] {
        if {![dict exists $data basis $bias]} {
            error "subrix: extraction data has no basis at Vsc = $bias V"
        }
        set points [dict get $data basis $bias]
        if {[llength $points] != $count} {
            error "subrix: basis at Vsc = $bias V has [llength $points] points for $count frequencies"
        }
        ::subrix::ydata::check_complex "basis at Vsc = $bias V" $points
    }
    set Rcx [dict get $data Rcx]
    if {![string is double -strict $Rcx] || !($Rcx >= 0) || $Rcx == Inf} {
        error "subrix: Rcx = '$Rcx' is not a resistance"
    }
    set previous 0.0
    foreach frequency [dict get $data freq] {
        if {![string is double -strict $frequency] || !($frequency > $previous) || $frequency == Inf} {
            error "subrix: fitted frequency '$frequency' is not a positive number above the one before"
        }
        set previous $frequency
    }
}

# Check the options of an extraction
proc ::subrix::substrate::check_options {options} {
    foreach key {-cycles_least -cycles_most -branch_least -secant_most -settle_most -settle_halvings
            -local_grid} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "subrix: extract option $key '$value' is not a count"
        }
    }
    foreach key {-tolerance -branch_fraction -secant_tolerance -search_tolerance
            -junction_tolerance -settle_step -local_change} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "subrix: extract option $key '$value' is not a positive number"
        }
    }
    if {[dict get $options -cycles_least] < 1
            || [dict get $options -cycles_most] < [dict get $options -cycles_least]} {
        error "subrix: extract needs 1 <= -cycles_least <= -cycles_most, got\
            [dict get $options -cycles_least] and [dict get $options -cycles_most]"
    }
    if {[dict get $options -branch_least] < 3} {
        error "subrix: extract option -branch_least must be 3 or more"
    }
    if {[dict get $options -local_grid] < 2} {
        error "subrix: extract option -local_grid must be 2 or more"
    }
}

# Decide whether a parameter set is physical
#
# Returns an empty list for a physical set, else the name and value of the
# first parameter out of range.
proc ::subrix::substrate::nonphysical {parameters} {
    variable vds_low
    variable vds_high
    dict with parameters {}
    set fault [substrate_fault $parameters]
    if {$fault ne {}} {
        return $fault
    }
    if {!($zs > 0) || !($zs < 1)} {
        return [list zs $zs "zs outside 0 to 1"]
    }
    if {!($vds >= $vds_low) || !($vds <= $vds_high)} {
        return [list vds $vds "vds outside $vds_low V to $vds_high V"]
    }
    return {}
}

# Check the substrate branch of a split
#
# Gives the first of Rsux, Rsu and Csu that is not positive, with its value
# and reason, or an empty list. A later key is read only when the earlier
# ones pass, as a stopped cycle gives Rsux alone.
proc ::subrix::substrate::substrate_fault {parameters} {
    foreach key {Rsux Rsu Csu} {
        set value [dict get $parameters $key]
        if {!($value > 0)} {
            return [list $key $value "$key <= 0"]
        }
    }
    return {}
}

# Fit one bias line with the correction term
#
# With k = Rcx * Rsu * Csu and c the trench capacitance, the correction
# capacitance is k (Ctot - c) w^2 (y - c), so the exact relation
# y - k (Ctot - c) u = Ctot - tau_js x with u = w^2 (y - c) is linear in Ctot
# and tau_js. k = 0 gives the plain compliance line.
proc ::subrix::substrate::bias_fit {frequencies points k c count} {
    set ones {}
    set slopes {}
    set target {}
    foreach frequency [lrange $frequencies 0 $count-1] point [lrange $points 0 $count-1] {
        set omega [::subrix::ydata::omega $frequency]
        set capacitance [expr {[lindex $point 1] / $omega}]
        set u [expr {$omega * $omega * ($capacitance - $c)}]
        lappend ones [expr {1.0 + $k * $u}]
        lappend slopes [expr {-[lindex $point 0]}]
        lappend target [expr {$capacitance + $k * $c * $u}]
    }
    set fit [::subrix::regress::linear [list $ones $slopes] $target]
    lassign [dict get $fit coefficients] Ctot tau_js
    return [dict create Ctot $Ctot tau_js $tau_js branch $count \
        worst [expr {[dict get $fit worst] / abs($Ctot)}]]
}

# Give the point values of one bias line
#
# Gives three lists over the points, p = w^2, x = Re(Y) and y = Im(Y)/w.
proc ::subrix::substrate::line_points {frequencies points} {
    set squares {}
    set reals {}
    set capacitances {}
    foreach frequency $frequencies point $points {
        set omega [::subrix::ydata::omega $frequency]
        lappend squares [expr {$omega * $omega}]
        lappend reals [lindex $point 0]
        lappend capacitances [expr {[lindex $point 1] / $omega}]
    }
    return [list $squares $reals $capacitances]
}

# Sum the products of one bias line over every branch length
#
# Gives a dict from each count of points, from least up to all of them, to
# the sums over the first count points of 1, p, q, p p, p q, q q, x, x p,
# x q, x x, y, y p, y q and x y, in that order, followed by the reference y0.
# Every corrected fit of the line is a polynomial in k and c over these
# fixed sums. The sums take y - y0 for y, with y0 the first point's y, and
# q = p (y - y0), so that the sums hold the line's slope and not its level.
proc ::subrix::substrate::prefix_sums {values least} {
    lassign $values squares reals capacitances
    set reference [lindex $capacitances 0]
    set sums [lrepeat 14 0.0]
    set prefix {}
    set count 0
    foreach p $squares x $reals y $capacitances {
        set y [expr {$y - $reference}]
        set q [expr {$p * $y}]
        lassign $sums n sp sq spp spq sqq sx sxp sxq sxx sy syp syq sxy
        set sums [list [expr {$n + 1.0}] [expr {$sp + $p}] [expr {$sq + $q}] \
            [expr {$spp + $p * $p}] [expr {$spq + $p * $q}] [expr {$sqq + $q * $q}] \
            [expr {$sx + $x}] [expr {$sxp + $x * $p}] [expr {$sxq + $x * $q}] [expr {$sxx + $x * $x}] \
            [expr {$sy + $y}] [expr {$syp + $y * $p}] [expr {$syq + $y * $q}] [expr {$sxy + $x * $y}]]
        incr count
        if {$count >= $least} {
            dict set prefix $count [linsert $sums end $reference]
        }
    }
    return $prefix
}

# Give the sums of one bias line at a trench capacitance
#
# With u = p (y - c), gives n, the sums of u, u u, x, u x, x x, y, u y and
# x y over the branch, each a polynomial in c over the fixed sums, then
# c - y0 and y0. The y of the sums is y - y0.
proc ::subrix::substrate::trench_sums {sums c} {
    lassign $sums n sp sq spp spq sqq sx sxp sxq sxx sy syp syq sxy reference
    set c [expr {$c - $reference}]
    return [list $n [expr {$sq - $c * $sp}] [expr {$sqq - $c * (2.0 * $spq - $c * $spp)}] \
        $sx [expr {$sxq - $c * $sxp}] $sxx $sy [expr {$syq - $c * $syp}] $sxy $c $reference]
}

# Fit one corrected bias line from its sums
#
# Solves the normal equations of y + k c u = Ctot (1 + k u) - tau_js x,
# whose sums are polynomials in k over the trench sums, and gives Ctot and
# tau_js. With y and c taken against y0 the relation keeps its form for
# Ctot - y0, which is small, so the normal equations lose no more than a
# digit against an SVD solve.
proc ::subrix::substrate::sums_fit {trench k} {
    lassign $trench n su suu sx sux sxx sy suy sxy c reference
    set aa [expr {$n + $k * (2.0 * $su + $k * $suu)}]
    set ab [expr {-($sx + $k * $sux)}]
    set at [expr {$sy + $k * ($c * $su + $suy + $k * $c * $suu)}]
    set bt [expr {-($sxy + $k * $c * $sux)}]
    set determinant [expr {$aa * $sxx - $ab * $ab}]
    if {!($determinant > 0)} {
        return -code error -errorcode {SUBRIX INFEASIBLE} \
            "subrix: the corrected bias line at k = $k and c = [expr {$c + $reference}] F is singular"
    }
    return [list [expr {$reference + ($sxx * $at - $ab * $bt) / $determinant}] \
        [expr {($aa * $bt - $ab * $at) / $determinant}]]
}

# Give the worst residual of a corrected line against Ctot
proc ::subrix::substrate::line_worst {values count k c Ctot tau_js} {
    lassign $values squares reals capacitances
    set residuals [lmap p [lrange $squares 0 $count-1] x [lrange $reals 0 $count-1] \
        y [lrange $capacitances 0 $count-1] {
        expr {$y + $k * ($c - $Ctot) * $p * ($y - $c) - $Ctot + $tau_js * $x}
    }]
    return [expr {[::subrix::regress::largest $residuals] / abs($Ctot)}]
}

# Choose the lumped branch of one bias
#
# The branch is the longest run of points from the lowest frequency whose
# residuals all stay within the fraction of Ctot.
proc ::subrix::substrate::branch {frequencies points k c fraction least} {
    set values [line_points $frequencies $points]
    set prefix [prefix_sums $values $least]
    for {set count [llength $frequencies]} {$count >= $least} {incr count -1} {
        lassign [sums_fit [trench_sums [dict get $prefix $count] $c] $k] Ctot tau_js
        if {$Ctot > 0 && [line_worst $values $count $k $c $Ctot $tau_js] <= $fraction} {
            return $count
        }
    }
    error "subrix: no lumped branch of $least points or more stays within [expr {100.0 * $fraction}] % of Ctot"
}

# Regress every bias line and then Ctot against tau_js
proc ::subrix::substrate::regressions {frequencies biases data branches k c} {
    set lines {}
    set totals {}
    set taus {}
    foreach bias $biases {
        set line [bias_fit $frequencies [dict get $data $bias] $k $c [dict get $branches $bias]]
        dict set lines $bias $line
        lappend totals [dict get $line Ctot]
        lappend taus [dict get $line tau_js]
    }
    set fit [::subrix::regress::line $taus $totals]
    set slope [dict get $fit slope]
    set Rsux [expr {$slope != 0 ? 1.0 / $slope : Inf}]
    return [dict create lines $lines Rsux $Rsux Cz [dict get $fit intercept] \
        least_total [tcl::mathfunc::min {*}$totals]]
}

# Regress every bias line from its sums and then Ctot against tau_js
#
# Trench holds the trench sums of each bias at c. A call costs a few
# operations a bias, whatever the number of points.
proc ::subrix::substrate::sums_regressions {trench biases k c} {
    set totals {}
    set taus {}
    foreach bias $biases {
        lassign [sums_fit [dict get $trench $bias] $k] Ctot tau_js
        lappend totals $Ctot
        lappend taus $tau_js
    }

    # Fit Ctot against tau_js about their means
    set fit [::subrix::regress::centred_line $taus $totals]
    if {$fit eq {} || [dict get $fit slope] != [dict get $fit slope]} {
        return -code error -errorcode {SUBRIX INFEASIBLE} \
            "subrix: tau_js takes one value at every bias at c = $c F"
    }
    set slope [dict get $fit slope]
    set Rsux [expr {$slope != 0 ? 1.0 / $slope : Inf}]
    return [dict create totals $totals taus $taus Rsux $Rsux Cz [dict get $fit intercept] \
        least_total [tcl::mathfunc::min {*}$totals]]
}

# Make the correction term consistent with one trench capacitance
#
# Rsu Csu = Rsux (c - Cz) follows from the regressions, which in turn depend
# on Rsu Csu through the correction term. A secant iteration on that product
# settles in a few steps, where plain substitution converges slowly. Starts
# is a list of products to start from, a warm start first. A start that
# fails in any way hands over to the next one, and the last one's failure
# refuses the trench capacitance.
proc ::subrix::substrate::consistent {sums biases Rcx c starts options} {
    set most [dict get $options -secant_most]
    set tolerance [dict get $options -secant_tolerance]
    set trench {}
    dict for {bias fixed} $sums {
        dict set trench $bias [trench_sums $fixed $c]
    }
    set last [expr {[llength $starts] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set start [lindex $starts $index]
        if {$index < $last} {
            if {[catch {secant $trench $biases $Rcx $c $start $most $tolerance} solution]
                    || $solution eq {}} {
                continue
            }
        } else {
            set solution [secant $trench $biases $Rcx $c $start $most $tolerance]
            if {$solution eq {}} {
                break
            }
        }
        dict set solution restarts $index
        return $solution
    }
    return -code error -errorcode {SUBRIX INFEASIBLE} \
        "subrix: the correction term did not settle in $most secant steps at Cscp = $c F"
}

# Give the starts of the secant, a warm one first
proc ::subrix::substrate::starts {warm start} {
    if {$warm == $start} {
        return [list $start]
    }
    return [list $warm $start]
}

# Run the secant iteration of the correction term from one start
#
# Gives the regressions with tau_su, the count of iterations and the last
# relative step, or an empty result when the product does not settle within
# the allowed steps.
proc ::subrix::substrate::secant {trench biases Rcx c start most tolerance} {
    set previous_tau $start
    set solution [sums_regressions $trench $biases [expr {$Rcx * $start}] $c]
    set previous_step [expr {[dict get $solution Rsux] * ($c - [dict get $solution Cz]) - $start}]
    set tau [expr {$start + $previous_step}]
    for {set iteration 1} {$iteration <= $most} {incr iteration} {
        set solution [sums_regressions $trench $biases [expr {$Rcx * $tau}] $c]
        set step [expr {[dict get $solution Rsux] * ($c - [dict get $solution Cz]) - $tau}]
        if {abs($step) <= $tolerance * abs($tau)} {
            dict set solution tau_su $tau
            dict set solution iterations $iteration
            dict set solution step [expr {abs($step / $tau)}]
            return $solution
        }

        # Take a secant step
        set denominator [expr {$step - $previous_step}]
        if {$denominator == 0} {
            set next [expr {$tau + $step}]
        } else {
            set next [expr {$tau - $step * ($tau - $previous_tau) / $denominator}]
        }
        set previous_tau $tau
        set previous_step $step
        set tau $next
    }
    return {}
}

# Build the network for one trench capacitance
#
# Guess is the vds of a nearby candidate, which lets the junction law search
# only near it, or empty for a search of the whole range.
proc ::subrix::substrate::candidate {solution biases Rcx Cscp options {guess {}}} {
    set Rsux [dict get $solution Rsux]
    set Cz [dict get $solution Cz]
    set Rsu [expr {$Rsux - $Rcx}]
    set Csu [expr {($Cscp - $Cz) * $Rsux / $Rsu}]
    set junction {}
    foreach bias $biases total [dict get $solution totals] {
        set capacitance [expr {$total - $Cscp}]
        if {!($capacitance > 0)} {
            return -code error -errorcode {SUBRIX INFEASIBLE} \
                "subrix: Cscp = $Cscp F leaves no junction capacitance at Vsc = $bias V"
        }
        lappend junction $capacitance
    }
    set search [list -tolerance [dict get $options -junction_tolerance]]
    if {$guess ne {}} {
        lappend search -guess $guess
    }
    set law [::subrix::regress::junction_law $biases $junction {*}$search]
    return [dict create cjs [dict get $law cjs] vds [dict get $law vds] zs [dict get $law zs] \
        Rsu $Rsu Csu $Csu Cscp $Cscp Rcx $Rcx Rsux $Rsux Cz $Cz \
        junction_rms [dict get $law rms]]
}

# Sum the squared relative errors of a network at the fitted points
#
# Constants holds the point constants of each bias from
# ::subrix::network::point_constants.
proc ::subrix::substrate::network_cost {constants biases parameters} {
    set sum 0.0
    foreach bias $biases {
        set capacitance [::subrix::network::junction $parameters $bias]
        set sum [expr {$sum + [::subrix::network::squared_errors $parameters $capacitance \
            [dict get $constants $bias]]}]
    }
    return $sum
}

# Solve one trench capacitance and score it
#
# A candidate whose junction law or Csu is out of the physical range is
# refused, so that the search never prefers an unphysical split that happens
# to fit a cycle's data more closely. The product Rsu Csu and vds of the last
# solved candidate start the next one, because the search moves in small
# steps once its grid is done.
proc ::subrix::substrate::candidate_cost {context Cscp} {
    variable warm
    dict with context {}
    if {$corrected} {
        set solution [consistent $sums $biases $Rcx $Cscp [starts [dict get $warm tau_su] $start] $options]
        dict set warm tau_su [dict get $solution tau_su]
    }

    # Refuse a split without a positive substrate before the junction law
    #
    # Rsux, Rsu and Csu follow from the regressions alone, and nonphysical
    # checks them first, so the refusal is the one it would give.
    set Rsux [dict get $solution Rsux]
    set Rsu [expr {$Rsux - $Rcx}]
    set Csu 0.0
    if {$Rsux > 0 && $Rsu > 0} {
        set Csu [expr {($Cscp - [dict get $solution Cz]) * $Rsux / $Rsu}]
    }
    set fault [substrate_fault [dict create Rsux $Rsux Rsu $Rsu Csu $Csu]]
    if {$fault ne {}} {
        return -code error -errorcode {SUBRIX INFEASIBLE} \
            "subrix: Cscp = $Cscp F gives [lindex $fault 2]"
    }
    set parameters [candidate $solution $biases $Rcx $Cscp $options [dict get $warm vds]]
    dict set warm vds [dict get $parameters vds]
    set fault [nonphysical $parameters]
    if {$fault ne {}} {
        return -code error -errorcode {SUBRIX INFEASIBLE} \
            "subrix: Cscp = $Cscp F gives [lindex $fault 2]"
    }
    return [network_cost $constants $biases $parameters]
}

# Record the bias lines of a solution
#
# Gives each bias its Ctot, tau_js, branch length and worst residual against
# Ctot at the solution's k and c.
proc ::subrix::substrate::line_records {values branches biases solution k c} {
    set lines {}
    foreach bias $biases Ctot [dict get $solution totals] tau_js [dict get $solution taus] {
        set count [dict get $branches $bias]
        dict set lines $bias [dict create Ctot $Ctot tau_js $tau_js branch $count \
            worst [line_worst [dict get $values $bias] $count $k $c $Ctot $tau_js]]
    }
    return $lines
}

# Solve the regressions and the trench search of one cycle
#
# The first cycle fits plain lines. Later cycles hold the correction term
# consistent with each trench capacitance that the search tries, so no
# iteration of the correction is left between cycles.
proc ::subrix::substrate::solve_cycle {frequencies biases data Rcx previous options} {
    variable warm
    set corrected [expr {$previous ne {}}]
    set k 0.0
    set c 0.0
    set start 0.0
    if {$corrected} {
        set start [expr {[dict get $previous parameters Rsu] * [dict get $previous parameters Csu]}]
        set c [dict get $previous parameters Cscp]
        set k [expr {$Rcx * $start}]
    }

    # Choose each lumped branch once
    set branches {}
    foreach bias $biases {
        dict set branches $bias [branch $frequencies [dict get $data $bias] $k $c \
            [dict get $options -branch_fraction] [dict get $options -branch_least]]
    }

    # Form the sums and point constants of each bias once
    set values {}
    set sums {}
    set constants {}
    foreach bias $biases {
        set points [dict get $data $bias]
        dict set values $bias [line_points $frequencies $points]
        set count [dict get $branches $bias]
        dict set sums $bias [dict get [prefix_sums [dict get $values $bias] $count] $count]
        dict set constants $bias [::subrix::network::point_constants $frequencies $points]
    }

    # Regress at the starting point
    if {$corrected} {
        set solution [consistent $sums $biases $Rcx $c [list $start] $options]
        set k [expr {$Rcx * [dict get $solution tau_su]}]
    } else {
        set trench {}
        dict for {bias fixed} $sums {
            dict set trench $bias [trench_sums $fixed 0.0]
        }
        set solution [sums_regressions $trench $biases 0.0 0.0]
    }
    set Rsux [dict get $solution Rsux]
    if {!($Rsux > $Rcx)} {
        return [dict create lines [line_records $values $branches $biases $solution $k $c] \
            branches $branches least_rsux $Rsux \
            parameters [dict create Rsux $Rsux Rsu [expr {$Rsux - $Rcx}] \
                Cz [dict get $solution Cz] Rcx $Rcx]]
    }

    # Search the trench capacitance between 0 and the least Ctot
    #
    # Stop the bracket 0.1 % short of the least Ctot, because the junction
    # law has no logarithm for a junction capacitance of zero.
    set least_total [dict get $solution least_total]
    if {!($least_total > 0)} {
        error "subrix: least Ctot is $least_total F, not positive"
    }
    set context [dict create biases $biases Rcx $Rcx corrected $corrected solution $solution \
        sums $sums constants $constants start 0.0 options $options]
    set warm [dict create tau_su 0.0 vds {}]
    if {$corrected} {
        dict set context start [dict get $solution tau_su]
        dict set warm tau_su [dict get $solution tau_su]
    }
    set high [expr {0.999 * $least_total}]
    lassign [search_trench $context $previous $high $options] Cscp cost search

    # Rebuild the winner
    if {$corrected} {
        set solution [consistent $sums $biases $Rcx $Cscp \
            [starts [dict get $warm tau_su] [dict get $context start]] $options]
        set k [expr {$Rcx * [dict get $solution tau_su]}]
        set c $Cscp
    }
    set parameters [candidate $solution $biases $Rcx $Cscp $options [dict get $warm vds]]
    dict set parameters cost $cost
    set iterations [expr {$corrected ? [dict get $solution iterations] : 0}]
    return [dict create lines [line_records $values $branches $biases $solution $k $c] \
        branches $branches least_rsux [expr {min($Rsux, [dict get $solution Rsux])}] \
        parameters $parameters iterations $iterations search $search]
}

# Search the trench capacitance of one cycle
#
# Scans the whole bracket from 0 to high, unless the last cycle moved every
# parameter by less than -local_change. The search then scans the grid
# cells on either side of the last cycle's Cscp only, and goes back to the
# whole bracket when its minimum lies on an end of that window that is not
# an end of the bracket, or when the window holds no feasible point. Gives
# Cscp, its cost and the search taken, local or full.
proc ::subrix::substrate::search_trench {context previous high options} {
    set cost_function [list ::subrix::substrate::candidate_cost $context]
    set tolerance [dict get $options -search_tolerance]
    if {$previous ne {} && [dict exists $previous change]
            && [dict get $previous change] < [dict get $options -local_change]} {

        # Place a window of one cell on either side of the last Cscp
        set cell [expr {$high / double($::subrix::regress::search_grid)}]
        set last [dict get $previous parameters Cscp]
        set low_end [expr {max(0.0, $last - $cell)}]
        set high_end [expr {min($high, $last + $cell)}]

        # Hold the full search's step in farads
        set width [expr {$high_end - $low_end}]
        if {$width > 0 && ![catch {::subrix::regress::minimum $cost_function $low_end $high_end \
                -grid [dict get $options -local_grid] -relerror 0.0 \
                -abserror [expr {$tolerance * $high / $width}]} found]} {
            lassign $found Cscp cost
            set step [expr {$tolerance * $high}]
            set on_low [expr {$low_end > 0 && $Cscp - $low_end <= $step}]
            set on_high [expr {$high_end < $high && $high_end - $Cscp <= $step}]
            if {!$on_low && !$on_high} {
                return [list $Cscp $cost local]
            }
        }
    }
    lassign [::subrix::regress::minimum $cost_function 0.0 $high -relerror 0.0 \
        -abserror $tolerance] Cscp cost
    return [list $Cscp $cost full]
}

# Measure the largest relative change between two parameter sets
#
# Cscp is measured against Ctot at the first bias, because its value near 0
# makes a change relative to itself meaningless.
proc ::subrix::substrate::change {previous current reference} {
    set worst 0.0
    set name {}
    foreach key {cjs vds zs Rsu Csu} {
        set old [dict get $previous $key]
        set new [dict get $current $key]
        set step [expr {abs($new - $old) / abs($old)}]
        if {$step > $worst || $name eq {}} {
            set worst $step
            set name $key
        }
    }
    set step [expr {abs([dict get $current Cscp] - [dict get $previous Cscp]) / $reference}]
    if {$step > $worst} {
        set worst $step
        set name Cscp
    }
    return [list $worst $name]
}

# Decide whether the cycles stop
#
# Returns converged once a cycle after the least count moves every parameter
# by less than the tolerance, exhausted at the last allowed cycle, and
# continue otherwise.
proc ::subrix::substrate::stop_rule {cycle change options} {
    set least [dict get $options -cycles_least]
    set most [dict get $options -cycles_most]
    if {![string is integer -strict $cycle] || $cycle < 1} {
        error "subrix: cycle number '$cycle' is not a positive integer"
    }
    if {$change ne {} && (![string is double -strict $change] || !($change >= 0))} {
        error "subrix: cycle change '$change' is not a non-negative number"
    }
    set tolerance [dict get $options -tolerance]
    if {![string is double -strict $tolerance] || !($tolerance > 0)} {
        error "subrix: stop rule option -tolerance '$tolerance' is not a positive number"
    }
    if {![string is integer -strict $least] || ![string is integer -strict $most]} {
        error "subrix: stop rule cycle counts '$least' and '$most' are not integers"
    }
    if {$cycle >= $least && $change ne {} && $change < [dict get $options -tolerance]} {
        return converged
    }
    if {$cycle >= $most} {
        return exhausted
    }
    return continue
}

# Simulate the full model for a list of parameter sets
#
# Every failure here carries the error code {SUBRIX MODEL}, so that a failed
# simulation always stops the flow instead of counting as a failed model.
proc ::subrix::substrate::run_model {options biases count sets} {
    if {[catch {{*}[dict get $options -simulate] $sets} results]} {
        return -code error -errorcode {SUBRIX MODEL} $results
    }
    if {[catch {check_model_results $results $biases $count [llength $sets]} problem]} {
        return -code error -errorcode {SUBRIX MODEL} $problem
    }
    return $results
}

# Check the results of the full model
proc ::subrix::substrate::check_model_results {results biases count expected} {
    if {[llength $results] != $expected} {
        error "subrix: the full model returned [llength $results] results for $expected parameter sets"
    }
    foreach result $results {
        foreach bias $biases {
            if {![dict exists $result $bias]} {
                error "subrix: the full model returned no basis at Vsc = $bias V"
            }
            set points [dict get $result $bias]
            if {[llength $points] != $count} {
                error "subrix: the full model returned [llength $points] points at Vsc = $bias V for $count frequencies"
            }
            ::subrix::ydata::check_complex "full-model basis at Vsc = $bias V" $points
        }
    }
}

# Collect the relative errors of a full-model run against the data
proc ::subrix::substrate::misfit {biases measured simulated} {
    set errors {}
    foreach bias $biases {
        foreach data [dict get $measured $bias] model [dict get $simulated $bias] {
            lassign $data data_real data_imaginary
            lassign $model model_real model_imaginary
            lappend errors [expr {($model_real - $data_real) / $data_real}] \
                [expr {($model_imaginary - $data_imaginary) / $data_imaginary}]
        }
    }
    return $errors
}

# Sum the squares of a list
proc ::subrix::substrate::squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Build a settled parameter set from Rsu, Csu and Cscp
#
# The junction law is fitted again to Ctot(V) - Cscp, with Ctot(V) kept from
# the last cycle's regressions. Laws names a dict of the laws fitted so far,
# keyed by Cscp. A set that shares its Cscp with an earlier one takes that
# law unchanged, so a step in Rsu or Csu alone moves no junction parameter.
# A new Cscp starts its search from the vds of the last law.
proc ::subrix::substrate::settled_set {lines biases Rcx coordinates reference options lawsVar} {
    upvar 1 $lawsVar laws
    lassign $coordinates log_rsu log_csu share
    set Cscp [expr {max(0.0, $share) * $reference}]
    if {[dict exists $laws $Cscp]} {
        set law [dict get $laws $Cscp]
    } else {
        set junction {}
        foreach bias $biases {
            set capacitance [expr {[dict get $lines $bias Ctot] - $Cscp}]
            if {!($capacitance > 0)} {
                error "subrix: Cscp = $Cscp F leaves no junction capacitance at Vsc = $bias V"
            }
            lappend junction $capacitance
        }
        set search [list -tolerance [dict get $options -junction_tolerance]]
        if {[dict size $laws] > 0} {
            lappend search -guess [dict get [lindex [dict values $laws] end] vds]
        }
        set law [::subrix::regress::junction_law $biases $junction {*}$search]
        dict set laws $Cscp $law
    }
    set Rsu [expr {exp($log_rsu)}]
    return [dict create cjs [dict get $law cjs] vds [dict get $law vds] zs [dict get $law zs] \
        Rsu $Rsu Csu [expr {exp($log_csu)}] Cscp $Cscp Rcx $Rcx Rsux [expr {$Rsu + $Rcx}] \
        junction_rms [dict get $law rms]]
}

# Settle Rsu, Csu and Cscp on the full model
#
# The substitution cycles can stop at a parameter set that the regressions
# cannot tell from the right one, because the branch at node bp couples the
# network to the rest of the card. Gauss-Newton steps on the full model's
# own runs remove that, with one extra run for each of the three unknowns.
proc ::subrix::substrate::settle {frequencies biases measured lines Rcx start options} {
    set reference [dict get $lines [lindex $biases 0] Ctot]
    set coordinates [list [expr {log([dict get $start Rsu])}] [expr {log([dict get $start Csu])}] \
        [expr {max(0.0, [dict get $start Cscp]) / $reference}]]
    set step_size [dict get $options -settle_step]
    set count [llength $frequencies]

    set laws {}
    set parameters [settled_set $lines $biases $Rcx $coordinates $reference $options laws]
    set errors [misfit $biases $measured [lindex [run_model $options $biases $count [list $parameters]] 0]]
    set sum [squares $errors]
    set steps [list [dict create step 0 parameters $parameters \
        rms [expr {sqrt($sum / [llength $errors])}]]]
    set status unsettled
    for {set step 1} {$step <= [dict get $options -settle_most]} {incr step} {

        # Run the full model at a small step of each unknown
        set sets {}
        for {set index 0} {$index < 3} {incr index} {
            set shifted $coordinates
            lset shifted $index [expr {[lindex $coordinates $index] + $step_size}]
            lappend sets [settled_set $lines $biases $Rcx $shifted $reference $options laws]
        }
        set columns {}
        foreach result [run_model $options $biases $count $sets] {
            set column {}
            foreach shifted [misfit $biases $measured $result] error $errors {
                lappend column [expr {($shifted - $error) / $step_size}]
            }
            lappend columns $column
        }

        # Solve for the Gauss-Newton step
        set target {}
        foreach error $errors {
            lappend target [expr {-$error}]
        }
        set delta [dict get [::subrix::regress::linear $columns $target householder] coefficients]
        set largest [tcl::mathfunc::max {*}[lmap value $delta {expr {abs($value)}}]]
        if {$largest > 1.0} {
            set delta [lmap value $delta {expr {$value / $largest}}]
        }

        # Halve the step until the misfit falls
        set accepted 0
        for {set halving 0} {$halving <= [dict get $options -settle_halvings]} {incr halving} {
            set trial [lmap value $coordinates change $delta {expr {$value + $change}}]
            if {[lindex $trial 2] < 0} {
                lset trial 2 0.0
            }
            set candidate [settled_set $lines $biases $Rcx $trial $reference $options laws]
            set trial_errors [misfit $biases $measured \
                [lindex [run_model $options $biases $count [list $candidate]] 0]]
            set trial_sum [squares $trial_errors]
            if {$trial_sum <= $sum} {
                set accepted 1
                break
            }
            set delta [lmap value $delta {expr {0.5 * $value}}]
        }
        if {!$accepted} {
            set status stalled
            break
        }

        # Record the step and test the stop rule
        lassign [change $parameters $candidate $reference] moved name
        set coordinates $trial
        set parameters $candidate
        set errors $trial_errors
        set sum $trial_sum
        lappend steps [dict create step $step parameters $parameters \
            rms [expr {sqrt($sum / [llength $errors])}] change $moved change_parameter $name \
            halvings $halving]
        if {[nonphysical $parameters] ne {}} {
            set status nonphysical
            break
        }
        if {$moved < [dict get $options -tolerance]} {
            set status settled
            break
        }
    }
    return [dict create status $status parameters $parameters steps $steps]
}

# Extract the substrate network from basis B
#
# Data is a dict with freq (fitted frequencies), biases (fitted Vsc), basis
# (Vsc to a list of complex points) and Rcx. The -simulate command takes a
# list of parameter dicts and returns, for each, the full model's basis at
# the same biases and frequencies.
proc ::subrix::substrate::extract {data args} {
    variable settings
    set options $settings
    if {[llength $args] % 2} {
        error "subrix: extract option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "subrix: extract got unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    check_options $options
    check_data $data
    set frequencies [dict get $data freq]
    set biases [dict get $data biases]
    set Rcx [dict get $data Rcx]
    set measured [dict get $data basis]
    set count [llength $frequencies]
    set omegas [lmap frequency $frequencies {::subrix::ydata::omega $frequency}]

    set cycles {}
    set least_rsux Inf
    set residual {}
    set previous {}
    set status ok
    set reason {}
    set converged 0
    for {set cycle 1} {$cycle <= [dict get $options -cycles_most]} {incr cycle} {

        # Remove the residual of the last cycle
        set data_cycle {}
        foreach bias $biases {
            if {$residual eq {}} {
                dict set data_cycle $bias [dict get $measured $bias]
            } else {
                dict set data_cycle $bias [::subrix::ydata::subtract \
                    [dict get $measured $bias] [dict get $residual $bias]]
            }
        }

        # Solve the cycle
        if {[catch {solve_cycle $frequencies $biases $data_cycle $Rcx $previous $options} solution]} {
            set status failed
            regsub {^subrix: } $solution {} solution
            set reason "cycle $cycle: $solution"
            lappend cycles [dict create cycle $cycle status failed reason $solution]
            break
        }
        set parameters [dict get $solution parameters]
        set least_rsux [expr {min($least_rsux, [dict get $solution least_rsux])}]
        set record [dict create cycle $cycle parameters $parameters \
            lines [dict get $solution lines] branches [dict get $solution branches] \
            corrected [expr {$previous ne {}}] residual [expr {$residual ne {}}]]
        if {[dict exists $solution iterations]} {
            dict set record iterations [dict get $solution iterations]
        }

        # Stop at the first non-physical value
        set fault [nonphysical $parameters]
        if {$fault ne {}} {
            set status nonphysical
            lassign $fault name value rule
            set reason "cycle $cycle: $name = $value ($rule)"
            dict set record status nonphysical
            lappend cycles $record
            break
        }

        # Compare with the last cycle
        if {$previous ne {}} {
            set reference [dict get $solution lines [lindex $biases 0] Ctot]
            lassign [change [dict get $previous parameters] $parameters $reference] step name
            dict set record change $step
            dict set record change_parameter $name
            dict set solution change $step
        }
        dict set record status ok
        dict set record search [dict get $solution search]
        set previous $solution
        set decision [stop_rule $cycle [expr {[dict exists $record change] ? [dict get $record change] : {}}] $options]
        dict set record decision $decision
        if {$decision ne "continue"} {
            set converged [expr {$decision eq "converged"}]
            lappend cycles $record
            break
        }

        # Take the residual of the full model
        if {[dict get $options -simulate] ne {}} {
            set simulated [lindex [run_model $options $biases $count [list $parameters]] 0]
            set residual {}
            set errors [misfit $biases $measured $simulated]
            dict set record model_rms [expr {sqrt([squares $errors] / [llength $errors])}]
            foreach bias $biases {
                dict set residual $bias [::subrix::ydata::subtract [dict get $simulated $bias] \
                    [::subrix::network::fast_sweep $parameters \
                        [::subrix::network::junction $parameters $bias] $omegas]]
            }
        }
        lappend cycles $record
    }

    set exhausted [expr {$status eq "ok" && !$converged}]
    set result [dict create status $status reason $reason cycles $cycles \
        least_rsux $least_rsux converged $converged cycles_exhausted $exhausted]
    if {$status ne "ok"} {
        return $result
    }
    dict set result method_parameters [dict get $previous parameters]
    dict set result lines [dict get $previous lines]
    dict set result parameters [dict get $previous parameters]

    # Settle the substrate branch on the full model
    if {[dict get $options -simulate] ne {}} {
        if {[catch {settle $frequencies $biases $measured [dict get $previous lines] $Rcx \
                [dict get $previous parameters] $options} settled details]} {
            if {[lrange [dict get $details -errorcode] 0 1] eq {SUBRIX MODEL}} {
                return -options $details $settled
            }
            dict set result status failed
            regsub {^subrix: } $settled {} settled
            dict set result reason "settling: $settled"
            return $result
        }
        dict set result settle $settled
        dict set result parameters [dict get $settled parameters]
        foreach step [dict get $settled steps] {
            set least_rsux [expr {min($least_rsux, [dict get $step parameters Rsux])}]
        }
        dict set result least_rsux $least_rsux
        set fault [nonphysical [dict get $settled parameters]]
        if {$fault ne {}} {
            lassign $fault name value rule
            dict set result status nonphysical
            dict set result reason "settling step [expr {[llength [dict get $settled steps]] - 1}]: $name = $value ($rule)"
        }
    }
    return $result
}

# Format a relative change as a percentage
proc ::subrix::substrate::percent {change} {
    return "[format %.3g [expr {100.0 * $change}]] %"
}

# Say how the correction cycles ended
#
# Gives one line such as "cycles exhausted at 6, last change 2.8 % (Csu)",
# so that an exhausted run is never read as a converged one.
proc ::subrix::substrate::cycle_summary {result} {
    if {[catch {dict get $result cycles} cycles] || [llength $cycles] == 0} {
        error "subrix: the extraction result holds no cycle log"
    }
    set last [lindex $cycles end]
    set number [dict get $last cycle]
    set status [dict get $last status]
    if {$status ne "ok"} {
        if {$status eq "nonphysical"} {
            return "cycles stopped at $number on a non-physical value: [dict get $result reason]"
        }
        return "cycles stopped at $number: [dict get $last reason]"
    }
    set decision [dict get $last decision]
    if {$decision ni {converged exhausted}} {
        error "subrix: the last cycle of the log ended with '$decision', not with a stop"
    }
    if {![dict exists $last change]} {
        return "cycles $decision at $number, no change measured"
    }
    return "cycles $decision at $number, last change [percent [dict get $last change]]\
        ([dict get $last change_parameter])"
}

# Say how the settling stage ended
#
# Gives an empty string when the extraction ran no settling stage.
proc ::subrix::substrate::settle_summary {result} {
    if {![dict exists $result settle]} {
        return {}
    }
    set steps [dict get $result settle steps]
    set last [lindex $steps end]
    set count [dict get $last step]
    set rms "rms [format %.3g [dict get $last rms]]"
    set change {}
    if {[dict exists $last change]} {
        set change ", last change [percent [dict get $last change]] ([dict get $last change_parameter])"
    }
    switch -- [dict get $result settle status] {
        settled {
            return "settling settled at step $count$change, $rms"
        }
        unsettled {
            return "settling unsettled after $count steps$change, $rms"
        }
        stalled {
            return "settling stalled after step $count, no step lowered the misfit, $rms"
        }
        nonphysical {
            return "settling stopped at step $count on a non-physical value$change, $rms"
        }
        default {
            error "subrix: settling status '[dict get $result settle status]' is unknown"
        }
    }
}

# Give the misfit of the last simulated parameter set that was kept
#
# Gives a dict with rms (the full model's rms relative error at the fitted
# points) and source, or an empty dict when no full-model run was made. The
# set is the last settled one, else the last cycle that was simulated.
proc ::subrix::substrate::last_misfit {result} {
    if {[dict exists $result settle]} {
        set last [lindex [dict get $result settle steps] end]
        return [dict create rms [dict get $last rms] source "settling step [dict get $last step]"]
    }
    if {[catch {dict get $result cycles} cycles]} {
        error "subrix: the extraction result holds no cycle log"
    }
    foreach record [lreverse $cycles] {
        if {[dict exists $record model_rms]} {
            return [dict create rms [dict get $record model_rms] source "cycle [dict get $record cycle]"]
        }
    }
    return {}
}

# Give the lines that say how one extraction went
proc ::subrix::substrate::extraction_lines {name extraction} {
    set lines {}
    foreach cycle [dict get $extraction cycles] {
        if {[dict exists $cycle parameters Rsux]} {
            lappend lines "$name: cycle [dict get $cycle cycle]: Rsux [format %.6g [dict get $cycle parameters Rsux]] ohm,\
                [dict get $cycle status][expr {[dict exists $cycle change] ? ", change [format %.3g [dict get $cycle change]]" : {}}]"
        }
    }
    lappend lines "$name: [cycle_summary $extraction]"
    if {[dict exists $extraction settle]} {
        lappend lines "$name: [settle_summary $extraction]"
    }
    if {[dict get $extraction status] ne "ok"} {
        lappend lines "$name: extraction stopped: [dict get $extraction reason]"
    } else {
        set parameters [dict get $extraction parameters]
        lappend lines "$name: cjs [format %.6g [expr {1e15 * [dict get $parameters cjs]}]] fF,\
            vds [format %.6g [dict get $parameters vds]] V, zs [format %.6g [dict get $parameters zs]],\
            Rsu [format %.6g [dict get $parameters Rsu]] ohm, Csu [format %.6g [expr {1e15 * [dict get $parameters Csu]}]] fF,\
            Cscp [format %.4g [expr {1e15 * [dict get $parameters Cscp]}]] fF"
    }
    return $lines
}

# Prepare one model for its worker
#
# Flags the kit's bases, checks Ctot against the card and picks the fitted
# points. Gives the model's entry of the results, its lines and the data of
# its extraction.
proc ::subrix::substrate::prepare_model {device subckt nx bench biases fitted run multipliers temperature library} {
    set name [::subrix::text::model_name $device $nx]
    set lines {}
    set frequencies [dict get $run freq]
    set basis_a [::subrix::ydata::bases $run $biases y11_plus_y12]
    set basis_b [::subrix::ydata::bases $run $biases y11_jimy12]

    # Flag the non-positive-real points
    set flags {}
    set flags_b {}
    foreach bias $biases {
        dict set flags $bias [::subrix::ydata::pr_flags $frequencies [dict get $basis_a $bias]]
        dict set flags_b $bias [::subrix::ydata::pr_flags $frequencies [dict get $basis_b $bias]]
    }

    # Flag distributed points on the raw basis B
    #
    # A basis with a non-positive point has no compliance curve in
    # logarithms, so the report says why instead of stopping the model.
    set compliance [dict create flags {} problem {}]
    if {[catch {
        foreach bias $biases {
            dict set compliance flags $bias [::subrix::compliance::flag $frequencies [dict get $basis_b $bias]]
        }
    } message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {SUBRIX UNJUDGED}} {
            return -options $options $message
        }
        dict set compliance problem [regsub {^subrix: } $message {}]
        lappend lines "$name: compliance flag not judged: [dict get $compliance problem]"
    } else {
        set count 0
        dict for {bias flagged} [dict get $compliance flags] {
            incr count [llength $flagged]
        }
        lappend lines "$name: compliance flag on basis B: $count of\
            [expr {[llength $biases] * [llength $frequencies]}] points flagged"
    }

    # Compare Ctot at the lowest frequency with the card
    set card [::subrix::kit::element_table $subckt $nx $multipliers $temperature]
    set zero [lsearch -inline -exact $biases 0]
    if {$zero eq {}} {
        error "subrix: bench $bench has no bias at 0 V for the Ctot check"
    }
    set total_zero [lindex [::subrix::ydata::capacitance [lrange $frequencies 0 0] \
        [lrange [dict get $basis_b $zero] 0 0]] 0]
    set ctot_error {}
    if {$temperature == 27} {
        set ctot_error [expr {100.0 * abs($total_zero / [dict get $card cjs] - 1.0)}]
    }
    lappend lines "$name: Ctot at [format %.4g [lindex $frequencies 0]] Hz and 0 V is\
        [format %.6g [expr {1e15 * $total_zero}]] fF, card cjcp [format %.6g [expr {1e15 * [dict get $card cjs]}]] fF"

    # Pick basis B at the fitted points
    set fitted_frequencies [::subrix::ydata::pick $frequencies 0]
    set data [dict create freq $fitted_frequencies biases $fitted]
    foreach bias $fitted {
        dict set data basis $bias [::subrix::ydata::pick [dict get $basis_b $bias] 0]
    }
    set model [dict create nx $nx card $card flags $flags flags_b $flags_b compliance $compliance \
        total_zero $total_zero ctot_error $ctot_error kit_run $run library $library \
        frequencies $frequencies]
    return [list $model $lines $data]
}

# Write down the job of one model worker
#
# Takes the run variables, the device's and the bench's definitions as
# define_device and define_bench keep them, and the worker's share of the
# ngspice runs. The job holds them with the model's data and card, its kit
# run and what this process keeps of the kit's files (their digests and
# include lists, the simulator's version line and the parsed subcircuits),
# so that the worker need not read them again.
proc ::subrix::substrate::model_job {token vars device definition nx bench settings data card kit_folder share} {
    set name [::subrix::text::model_name $device $nx]
    return [dict create token $token model $name device $device nx $nx bench $bench \
        vars [dict replace $vars jobs $share] devices [dict create $device $definition] \
        benches [dict create $bench $settings] data $data card $card options {} \
        kit_folder $kit_folder kit_simulated [dict exists $::subrix::pool::simulated $kit_folder] \
        memories [dict create digests $::subrix::deck::digest_memory \
            includes $::subrix::deck::include_memory versions $::subrix::deck::version_memory \
            parses $::subrix::kit::parse_memory] \
        result [file join [::subrix::pool::worker_folder $name] \
            [dict get $::subrix::pool::worker_files result]]]
}

# Check a model job
proc ::subrix::substrate::check_job {job} {
    variable job_keys
    if {[catch {dict size $job}]} {
        error "subrix: the model job is not a dict"
    }
    foreach key $job_keys {
        if {![dict exists $job $key]} {
            error "subrix: the model job lacks '$key'"
        }
    }
    set extra [lsearch -all -inline -not -regexp [dict keys $job] "^([join $job_keys |])\$"]
    if {[llength $extra] > 0} {
        error "subrix: the model job holds unknown keys: [join $extra {, }]"
    }
    if {[dict get $job model] ne [::subrix::text::model_name [dict get $job device] [dict get $job nx]]} {
        error "subrix: the model job names [dict get $job model], not a model of\
            [dict get $job device] at Nx [dict get $job nx]"
    }
    foreach key {vars devices benches data card options memories} {
        if {[catch {dict size [dict get $job $key]}]} {
            error "subrix: the model job's $key is not a dict"
        }
    }
    if {![dict exists $job devices [dict get $job device]] || ![dict exists $job benches [dict get $job bench]]} {
        error "subrix: the model job lacks the definition of its device or its bench"
    }
    if {[dict get $job kit_simulated] ni {0 1}} {
        error "subrix: the model job's kit_simulated '[dict get $job kit_simulated]' is not 0 or 1"
    }

    # Check what the job keeps of the kit's files
    foreach key {digests includes versions parses} {
        if {![dict exists $job memories $key]} {
            error "subrix: the model job's memories lack '$key'"
        }
        if {[catch {dict size [dict get $job memories $key]}]} {
            error "subrix: the model job's memory of $key is not a dict"
        }
    }
}

# Check the text of a model's result
proc ::subrix::substrate::check_result {text token name} {
    variable time_keys
    if {[catch {dict size $text}]} {
        error "subrix: the result is not a dict"
    }
    foreach key {token model extraction lines times} {
        if {![dict exists $text $key]} {
            error "subrix: the result lacks '$key'"
        }
    }
    if {[dict get $text token] ne $token} {
        error "subrix: the result carries token '[dict get $text token]' of another run, not '$token'"
    }
    if {[dict get $text model] ne $name} {
        error "subrix: the result is for model '[dict get $text model]'"
    }
    if {[catch {llength [dict get $text lines]}]} {
        error "subrix: the result's lines are not a list"
    }

    # Check the extraction
    set extraction [dict get $text extraction]
    if {[catch {dict get $extraction status} status] || $status ni {ok failed nonphysical}} {
        error "subrix: the extraction has no status of ok, failed or nonphysical"
    }
    if {[catch {dict get $extraction least_rsux} least]
            || ![string is double -strict $least] || $least != $least} {
        error "subrix: the extraction's least Rsux is not a number"
    }
    cycle_summary $extraction
    if {$status eq "ok"} {
        foreach key {cjs vds zs Rsu Csu Cscp Rsux} {
            if {[catch {dict get $extraction parameters $key} value]
                    || ![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "subrix: the extracted $key is not a finite number"
            }
        }
    } elseif {[catch {dict get $extraction reason}]} {
        error "subrix: the stopped extraction gives no reason"
    }

    # Check the run times
    set times [dict get $text times]
    foreach key $time_keys {
        if {[catch {dict get $times $key} value]
                || ![string is double -strict $value] || !($value >= 0) || $value == Inf} {
            error "subrix: the run time $key is not a number of 0 or more"
        }
    }
    foreach key {decks simulated} {
        if {![string is integer -strict [dict get $times $key]]} {
            error "subrix: the run time $key is not a whole number"
        }
    }
    if {[dict get $times decks] < 1 || [dict get $times simulated] > [dict get $times decks]} {
        error "subrix: the result counts [dict get $times simulated] simulated of\
            [dict get $times decks] decks"
    }
}

# Simulate trial parameter sets of one model on the full card
#
# Takes the model's setting, a dict of the run variables, the device's
# definition, the bench's settings, the model's name and Nx and the fitted
# biases. Gives basis B at the fitted points of each set.
proc ::subrix::substrate::simulate_sets {setting sets} {
    variable trial_folders
    dict with setting {}
    set subckt [dict get $definition definition]
    set folder [::subrix::text::model_folder [dict get $vars build] [dict get $vars corner] $name]
    set header [::subrix::deck::header_file $vars]

    # Write one trial card for each set
    set jobs {}
    set index 0
    foreach parameters $sets {
        set text [::subrix::kit::patch_device $subckt $nx $parameters ${name}_trial \
            -corner [dict get $vars corner] -temperature [dict get $vars temperature] \
            -multipliers [dict get $definition multipliers]]
        set path [file join $folder trial_[string range [::subrix::deck::text_key $text] 0 15].sp]
        if {![file isfile $path]} {
            ::subrix::text::text_file $path $text
        }
        lappend jobs [list "$name trial $index" [::subrix::deck::bench_deck $settings $header \
            [list $path] ${name}_trial $biases "Subrix cold bench, $name trial card"]]
        incr index
    }

    # Run them and keep basis B at the fitted points
    set folders [::subrix::pool::run_decks $jobs [dict get $vars build] [dict get $vars jobs]]
    dict for {job folder} $folders {
        dict set trial_folders $folder 1
    }
    set results {}
    set index 0
    foreach parameters $sets {
        set run [::subrix::deck::read_cold [dict get $folders "$name trial $index"] $biases]
        if {[dict get $run stopped]} {
            error "subrix: trial card $index of $name leaks [dict get $run leak_max_A] A, so it is not cold"
        }
        lappend results [::subrix::ydata::bases $run $biases y11_jimy12 0]
        incr index
    }
    return $results
}

# Extract one model from its job file
#
# This is the body of the worker bin/extract_model. It takes the run's
# state from the job, extracts the model with its own trial runs and writes
# the result file, which carries the extraction, the lines to print and the
# run times.
proc ::subrix::substrate::extract_job {path} {
    variable trial_folders
    set started [clock milliseconds]

    # Read the job
    if {![file isfile $path]} {
        error "subrix: model job $path does not exist"
    }
    set job [::subrix::text::read_text $path]
    if {[catch {check_job $job} problem]} {
        error "subrix: model job $path does not parse: [regsub {^subrix: } $problem {}]"
    }

    # Take the run's state from the job
    set vars [dict get $job vars]
    set device [dict get $job device]
    set bench [dict get $job bench]
    set nx [dict get $job nx]
    set name [dict get $job model]
    set ::subrix::text::capture 1
    set ::subrix::text::captured {}
    set trial_folders {}
    set ::subrix::text::build_dir [dict get $vars build]
    set memories [dict get $job memories]
    set ::subrix::deck::digest_memory [dict get $memories digests]
    set ::subrix::deck::include_memory [dict get $memories includes]
    set ::subrix::deck::version_memory [dict get $memories versions]
    set ::subrix::kit::parse_memory [dict get $memories parses]

    # Extract with the model's own trial runs
    set data [dict get $job data]
    dict set data Rcx [dict get $job card Rcx]
    set frequencies [dict get $data freq]
    ::subrix::text::say "$name: extracting from [llength [dict get $data biases]] biases and [llength $frequencies] frequencies"
    set setting [dict create vars $vars definition [dict get $job devices $device] \
        settings [dict get $job benches $bench] name $name nx $nx biases [dict get $data biases]]
    set before [::subrix::pool::process_cpu_seconds]
    set extraction [extract $data -simulate [list ::subrix::substrate::simulate_sets $setting] \
        {*}[dict get $job options]]
    set method_cpu [expr {[::subrix::pool::process_cpu_seconds] - $before}]
    foreach line [extraction_lines $name $extraction] {
        ::subrix::text::say $line
    }

    # Add up the ngspice time of every deck the model used
    set ngspice [::subrix::deck::run_time [dict get $job kit_folder]]
    set decks 1
    set simulated [dict get $job kit_simulated]
    foreach folder [dict keys $trial_folders] {
        set ngspice [expr {$ngspice + [::subrix::deck::run_time $folder]}]
        incr decks
        if {[dict exists $::subrix::pool::simulated $folder]} {
            incr simulated
        }
    }
    set times [dict create method_cpu_s $method_cpu \
        process_cpu_s [::subrix::pool::process_cpu_seconds] ngspice_s $ngspice \
        decks $decks simulated $simulated wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::subrix::text::text_file [dict get $job result] "[dict create token [dict get $job token] \
        model $name extraction $extraction lines $::subrix::text::captured times $times]\n"
    return
}

# Extract models in workers of their own
#
# Takes a list of {name job} pairs and the count of workers that run at
# once. Gives a dict from each name to its checked result.
proc ::subrix::substrate::extract_models {jobs workers} {
    variable worker_program
    return [::subrix::pool::run_models $jobs $workers $worker_program \
        ::subrix::substrate::check_job ::subrix::substrate::check_result]
}
