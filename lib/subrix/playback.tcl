# Device playback against the kit

package require cmdline

namespace eval ::subrix::playback {

    # Set the bound of each quantity
    #
    # Each bound is a fraction of the reference's value or a floor, whichever
    # is larger. The floor of Im(Y)/omega is 0.1 fF and that of Re(Y) is 1 uS.
    variable bounds {
        im {fraction 0.05 floor 1e-16}
        re {fraction 0.05 floor 1e-6}
    }

    # Admit grid points just above the band top
    #
    # ngspice writes the decade points of a dec sweep with round-off (1 GHz
    # comes out as 9.999999999999982e+08), so the band top is widened by this
    # relative amount before the frequencies are compared with it.
    variable band_slack 1e-9

    variable empty_library "subrix: the configured library is empty, so playback has no model to judge"
}

# Tell whether a value is a finite number
proc ::subrix::playback::finite {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return 0
    }
    return [expr {abs($value) < Inf}]
}

# Check the frequency grid
proc ::subrix::playback::check_frequencies {frequencies} {
    if {[llength $frequencies] == 0} {
        error "subrix: playback frequency list is empty"
    }
    set previous 0.0
    set index 0
    foreach frequency $frequencies {
        if {![finite $frequency] || !($frequency > 0.0)} {
            error "subrix: playback frequency $index is '$frequency', not a positive finite number"
        }
        if {!($frequency > $previous)} {
            error "subrix: playback frequency $index ($frequency Hz) does not rise above\
                the one before it ($previous Hz)"
        }
        set previous $frequency
        incr index
    }
}

# Check that a side holds every bias
proc ::subrix::playback::check_side {side data biases count} {
    if {[catch {dict size $data}]} {
        error "subrix: playback $side data is not a dict of Vsc to basis B points"
    }
    foreach bias $biases {
        if {![dict exists $data $bias]} {
            error "subrix: playback $side has no data at Vsc = $bias V (it holds\
                Vsc = [join [dict keys $data] {, }])"
        }
        set points [dict get $data $bias]
        if {[catch {llength $points} length]} {
            error "subrix: playback $side at Vsc = $bias V is not a list of points ($length)"
        }
        if {$length != $count} {
            error "subrix: playback $side at Vsc = $bias V has $length points\
                for $count frequencies"
        }
        ::subrix::ydata::check_complex "playback $side at Vsc = $bias V" $points
    }
}

# Judge one value against its reference
#
# Gives the ratio, the error and the bound. The bound comes from the
# reference's value alone.
proc ::subrix::playback::judge {quantity value modelled where} {
    variable bounds
    set fraction [dict get $bounds $quantity fraction]
    set floor [dict get $bounds $quantity floor]
    set bound [expr {max($fraction * abs($value), $floor)}]
    if {!($bound > 0.0)} {
        error "subrix: playback $quantity bound at $where is zero, because the reference\
            value is $value and the floor is $floor"
    }
    set difference [expr {abs($modelled - $value)}]
    set ratio [expr {$difference / $bound}]
    if {!($ratio < Inf)} {
        error "subrix: playback $quantity ratio at $where is not finite\
            (error $difference, bound $bound)"
    }
    return [list $ratio $difference $bound]
}

# Compare the written device with the kit device
#
# Reference and model are dicts of Vsc to basis B points ({re im} pairs) over
# every frequency. A point is gated when its index has the given parity and its
# frequency lies at or below the band top. The report covers every point. For
# each of im (Im(Y)/omega) and re (Re(Y)) the result holds gated and report
# (each a dict of ratio, vsc, frequency, error, value and bound at the worst
# point, where value is the reference's), points (the gated count) and over
# (each gated {vsc frequency ratio} with a ratio above 1). On equal ratios the
# first point wins, in the order of the biases given and then of rising
# frequency.
proc ::subrix::playback::compare {frequencies reference model biases args} {
    variable band_slack

    # Read the options
    set options [dict create band_top 50e9 parity 1]
    while {[set status [cmdline::getopt args {band_top.arg parity.arg} name value]] != 0} {
        if {$status < 0} {
            error "subrix: playback compare: $value (known options: -band_top, -parity)"
        }
        dict set options $name $value
    }
    if {[llength $args] > 0} {
        error "subrix: playback compare has stray arguments '$args'"
    }
    set band_top [dict get $options band_top]
    set parity [dict get $options parity]
    if {![finite $band_top] || !($band_top > 0.0)} {
        error "subrix: playback -band_top '$band_top' is not a positive finite frequency"
    }
    if {$parity ni {0 1}} {
        error "subrix: playback -parity '$parity' is neither 0 nor 1"
    }

    # Check the inputs
    check_frequencies $frequencies
    if {[llength $biases] == 0} {
        error "subrix: playback bias list is empty"
    }
    set seen {}
    foreach bias $biases {
        if {![finite $bias]} {
            error "subrix: playback bias '$bias' is not a finite number"
        }
        foreach earlier $seen {
            if {$earlier == $bias} {
                error "subrix: playback bias Vsc = $bias V appears twice"
            }
        }
        lappend seen $bias
    }
    set count [llength $frequencies]
    check_side reference $reference $biases $count
    check_side model $model $biases $count

    # Mark the gated points
    set top [expr {$band_top * (1.0 + $band_slack)}]
    set gate {}
    set index 0
    foreach frequency $frequencies {
        lappend gate [expr {$index % 2 == $parity && $frequency <= $top}]
        incr index
    }
    if {[lsearch -exact $gate 1] < 0} {
        error "subrix: playback band holds no point (parity $parity, band top\
            $band_top Hz, lowest frequency [lindex $frequencies 0] Hz)"
    }

    # Start the figures
    foreach quantity {im re} {
        set gated($quantity) {}
        set report($quantity) {}
        set over($quantity) {}
        set points($quantity) 0
    }

    # Walk the biases and frequencies
    foreach bias $biases {
        set reference_points [dict get $reference $bias]
        set model_points [dict get $model $bias]
        set values(im) [::subrix::ydata::capacitance $frequencies $reference_points]
        set modelled(im) [::subrix::ydata::capacitance $frequencies $model_points]
        set values(re) [::subrix::ydata::conductance $reference_points]
        set modelled(re) [::subrix::ydata::conductance $model_points]
        foreach quantity {im re} {
            foreach frequency $frequencies value $values($quantity) \
                    modelled_value $modelled($quantity) gated_point $gate {
                set where "Vsc = $bias V, $frequency Hz"
                lassign [judge $quantity $value $modelled_value $where] ratio difference bound
                set figure [dict create ratio $ratio vsc $bias frequency $frequency \
                    error $difference value $value bound $bound]

                # Keep the first of equal ratios
                if {$report($quantity) eq {} || $ratio > [dict get $report($quantity) ratio]} {
                    set report($quantity) $figure
                }
                if {!$gated_point} {
                    continue
                }
                incr points($quantity)
                if {$gated($quantity) eq {} || $ratio > [dict get $gated($quantity) ratio]} {
                    set gated($quantity) $figure
                }
                if {$ratio > 1.0} {
                    lappend over($quantity) [list $bias $frequency $ratio]
                }
            }
        }
    }

    # Collect the result
    set result {}
    foreach quantity {im re} {
        dict set result $quantity [dict create gated $gated($quantity) \
            points $points($quantity) report $report($quantity) over $over($quantity)]
    }
    return $result
}

# Find the worst gated figure over a library
#
# Results is a dict of model names to compare results. Each of im and re gives
# the model, ratio, vsc, frequency, error, value and bound at the worst gated
# point. On equal ratios the model that comes first in the dict wins.
proc ::subrix::playback::worst {results} {
    variable empty_library

    # Refuse an empty library
    if {[catch {dict size $results} size]} {
        error "subrix: playback results are not a dict of model names to comparisons"
    }
    if {$size == 0} {
        error $empty_library
    }

    # Pick the worst model of each quantity
    set keys {ratio vsc frequency error value bound}
    set result {}
    foreach quantity {im re} {
        set chosen {}
        dict for {name comparison} $results {
            if {[catch {dict get $comparison $quantity gated} gated] || [catch {dict size $gated}]} {
                error "subrix: playback result of model '$name' has no gated $quantity figure"
            }
            foreach key $keys {
                if {![dict exists $gated $key]} {
                    error "subrix: playback $quantity figure of model '$name' lacks '$key'"
                }
            }
            set ratio [dict get $gated ratio]
            if {![finite $ratio] || $ratio < 0.0} {
                error "subrix: playback $quantity ratio of model '$name' is '$ratio',\
                    not a finite ratio"
            }
            if {$chosen eq {} || $ratio > [dict get $chosen ratio]} {
                set chosen [dict create model $name]
                foreach key $keys {
                    dict set chosen $key [dict get $gated $key]
                }
            }
        }
        dict set result $quantity $chosen
    }
    return $result
}

# Count ratios into report bins
#
# Each bin holds the ratios above its low edge up to and including its high
# edge, and the first bin also holds its low edge, so a ratio of exactly 1
# counts with the passing bins. The lowest edge must be 0 so that every ratio
# lands in a bin or in the overflow row, which runs from the top edge to Inf.
proc ::subrix::playback::histogram {ratios args} {

    # Read the options
    set edges {0 0.1 0.2 0.5 1 2 5}
    while {[set status [cmdline::getopt args {edges.arg} name value]] != 0} {
        if {$status < 0} {
            error "subrix: playback histogram: $value (known option: -edges)"
        }
        set edges $value
    }
    if {[llength $args] > 0} {
        error "subrix: playback histogram has stray arguments '$args'"
    }

    # Check the edges
    if {[llength $edges] < 2} {
        error "subrix: playback histogram edges '$edges' make no bin"
    }
    set previous {}
    foreach edge $edges {
        if {![finite $edge]} {
            error "subrix: playback histogram edge '$edge' is not a finite number"
        }
        if {$previous ne {} && !($edge > $previous)} {
            error "subrix: playback histogram edges '$edges' do not rise"
        }
        set previous $edge
    }
    if {[lindex $edges 0] != 0} {
        error "subrix: playback histogram edges '$edges' start at [lindex $edges 0], not at 0"
    }

    # Check the ratios
    if {[llength $ratios] == 0} {
        error "subrix: playback histogram has no ratio to count"
    }
    foreach ratio $ratios {
        if {![finite $ratio] || $ratio < 0.0} {
            error "subrix: playback histogram ratio '$ratio' is not a finite ratio"
        }
    }

    # Count each bin
    set bins [expr {[llength $edges] - 1}]
    set counts [lrepeat [expr {$bins + 1}] 0]
    foreach ratio $ratios {
        set bin $bins
        for {set index 0} {$index < $bins} {incr index} {
            if {$ratio <= [lindex $edges $index+1]} {
                set bin $index
                break
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }

    # Build the rows
    set rows {}
    for {set index 0} {$index < $bins} {incr index} {
        lappend rows [list [lindex $edges $index] [lindex $edges $index+1] [lindex $counts $index]]
    }
    lappend rows [list [lindex $edges end] Inf [lindex $counts end]]
    return $rows
}
