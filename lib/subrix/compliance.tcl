# Distributed-substrate flag

namespace eval ::subrix::compliance {

    # Flag thresholds, chosen from measured curves in the user guide
    #
    # A point is flagged where the log-log slope of Im(Y)/omega against
    # Re(Y) lies below slope_limit while d ln Re(Y) / d ln f lies above
    # rise_limit.
    variable slope_limit -0.9
    variable rise_limit 0.33

    # Ladder bands judged by the ladder row, as multiples of the breakpoint
    variable distributed_above 3.0
    variable lumped_below [expr {1.0 / 3.0}]

    # Band of the thresholds in Hz
    #
    # The thresholds were chosen from curves between 0.1 GHz and 100 GHz
    # only. Past 100 GHz the card's own network turns toward 1/Rcx and is
    # flagged, so no point outside this band is judged.
    variable band {1e8 1e11}

    # Admit round-off at the band ends
    #
    # Allow a relative 1e-9 at each end, because ngspice writes the points of
    # a dec sweep with round-off (100 GHz has come back as
    # 9.999999999999948e+10) and another run may land just above. A sweep
    # that truly leaves the band lies orders of magnitude farther out.
    variable band_slack 1e-9
}

# Name the band of the thresholds
proc ::subrix::compliance::band_text {} {
    variable band
    lassign $band low high
    return "the compliance flag's thresholds were chosen on [format %.4g [expr {$low / 1e9}]] GHz\
        to [format %.4g [expr {$high / 1e9}]] GHz"
}

# Tell whether a frequency lies within the band of the thresholds
proc ::subrix::compliance::within_band {frequency} {
    variable band
    variable band_slack
    lassign $band low high
    return [expr {$frequency >= $low * (1.0 - $band_slack) && $frequency <= $high * (1.0 + $band_slack)}]
}

# Check that a bench's sweep lies within the band of the thresholds
#
# The bounds are the bench's -fstart and -fstop. A bench that reaches
# outside the band is refused before any run, because its flag could not
# be judged.
proc ::subrix::compliance::check_band {fstart fstop} {
    # Check the bounds
    foreach {name value} [list start $fstart stop $fstop] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || !($value > 0)} {
            error "subrix: the bench's sweep $name '$value' is not a positive frequency in Hz"
        }
    }
    if {!($fstop > $fstart)} {
        error "subrix: the bench's sweep stop $fstop Hz is not above its start $fstart Hz"
    }

    # Compare both ends with the band
    if {![within_band $fstart] || ![within_band $fstop]} {
        error "subrix: [band_text], and the bench sweeps $fstart Hz to $fstop Hz"
    }
}

# Check a compliance curve
#
# Both axes are taken in logarithms, so every conductance and capacitance
# must be positive. A point that is not carries the error code
# {SUBRIX UNJUDGED}, so that a report can say why a basis was not judged.
proc ::subrix::compliance::check_curve {frequencies values} {
    ::subrix::ydata::check_complex "compliance curve" $values
    if {[llength $frequencies] != [llength $values]} {
        error "subrix: compliance curve has [llength $frequencies] frequencies for [llength $values] points"
    }
    if {[llength $frequencies] < 3} {
        error "subrix: compliance curve needs 3 points or more, got [llength $frequencies]"
    }
    set previous 0.0
    foreach frequency $frequencies value $values {
        if {![string is double -strict $frequency] || !($frequency > $previous) || $frequency == Inf} {
            error "subrix: compliance frequency '$frequency' is not a positive number above the one before"
        }
        set previous $frequency
        lassign $value real imaginary
        if {!($real > 0) || !($imaginary > 0)} {
            return -code error -errorcode {SUBRIX UNJUDGED} "subrix: compliance curve at\
                [format %.6g $frequency] Hz has Re(Y) = $real S and Im(Y) = $imaginary S,\
                and both must be positive"
        }
    }
}

# Take the local slopes of a compliance curve
#
# Gives one {rise slope} pair a point, where rise is d ln Re(Y) / d ln f and
# slope is d ln C / d ln Re(Y) with C = Im(Y)/omega. Inner points take
# centred differences over their two neighbours and the end points take
# one-sided ones.
proc ::subrix::compliance::local_slopes {frequencies values} {
    check_curve $frequencies $values

    # Take logarithms
    set log_f {}
    set log_g {}
    set log_c {}
    foreach frequency $frequencies value $values {
        lappend log_f [expr {log($frequency)}]
        lappend log_g [expr {log([lindex $value 0])}]
        lappend log_c [expr {log([lindex $value 1] / [::subrix::ydata::omega $frequency])}]
    }

    # Difference each point
    set last [expr {[llength $frequencies] - 1}]
    set result {}
    for {set index 0} {$index <= $last} {incr index} {
        set low [expr {max(0, $index - 1)}]
        set high [expr {min($last, $index + 1)}]
        set span [expr {[lindex $log_f $high] - [lindex $log_f $low]}]
        set rise [expr {([lindex $log_g $high] - [lindex $log_g $low]) / $span}]
        set fall [expr {([lindex $log_c $high] - [lindex $log_c $low]) / $span}]
        set slope [expr {$rise != 0 ? $fall / $rise : ($fall < 0 ? -Inf : Inf)}]
        lappend result [list $rise $slope]
    }
    return $result
}

# Read the flag options
proc ::subrix::compliance::limits {words} {
    variable slope_limit
    variable rise_limit
    set limits [dict create -slope $slope_limit -rise $rise_limit]
    if {[llength $words] % 2} {
        error "subrix: compliance option '[lindex $words end]' has no value"
    }
    foreach {key value} $words {
        if {![dict exists $limits $key]} {
            error "subrix: unknown compliance option '$key' (known: -slope, -rise)"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: compliance option $key '$value' is not a finite number"
        }
        dict set limits $key $value
    }
    if {!([dict get $limits -slope] < 0)} {
        error "subrix: compliance option -slope must be negative, got [dict get $limits -slope]"
    }
    if {!([dict get $limits -rise] > 0)} {
        error "subrix: compliance option -rise must be positive, got [dict get $limits -rise]"
    }
    return $limits
}

# Flag the distributed points of a compliance curve
#
# Gives the frequencies where the curve falls more steeply than the slope
# limit while Re(Y) still rises faster than the rise limit. The second
# condition keeps the steep end of a lumped network, where Re(Y)
# saturates, out of the flag. A curve that reaches outside the band of the
# thresholds is not judged and carries the error code {SUBRIX UNJUDGED}.
proc ::subrix::compliance::flag {frequencies values args} {
    set limits [limits $args]
    set slope_limit [dict get $limits -slope]
    set rise_limit [dict get $limits -rise]
    set slopes [local_slopes $frequencies $values]

    # Refuse a curve that leaves the band
    #
    # The frequencies rise, so the first and last points are the ends.
    if {![within_band [lindex $frequencies 0]] || ![within_band [lindex $frequencies end]]} {
        return -code error -errorcode {SUBRIX UNJUDGED} "subrix: [band_text], and the curve runs\
            from [format %.6g [lindex $frequencies 0]] Hz to [format %.6g [lindex $frequencies end]] Hz"
    }

    # Mark the points past both thresholds
    set flagged {}
    foreach frequency $frequencies pair $slopes {
        lassign $pair rise slope
        if {$slope < $slope_limit && $rise > $rise_limit} {
            lappend flagged $frequency
        }
    }
    return $flagged
}

# Judge the flag on a distributed line
#
# Gives a dict of the frequencies above the distributed band's edge that were
# not flagged (missed), those below the lumped band's edge that were
# (false), and the count of each band. A sweep with no point in either band
# cannot judge the flag, so it is an error.
proc ::subrix::compliance::judge_line {frequencies flagged breakpoint} {
    variable distributed_above
    variable lumped_below
    if {![string is double -strict $breakpoint] || !($breakpoint > 0) || $breakpoint == Inf} {
        error "subrix: ladder breakpoint '$breakpoint' is not a positive frequency"
    }
    set high [expr {$distributed_above * $breakpoint}]
    set low [expr {$lumped_below * $breakpoint}]
    foreach frequency $flagged {
        if {$frequency ni $frequencies} {
            error "subrix: flagged frequency $frequency is not a point of the sweep"
        }
    }
    set missed {}
    set false {}
    set distributed 0
    set lumped 0
    foreach frequency $frequencies {
        set marked [expr {$frequency in $flagged}]
        if {$frequency > $high} {
            incr distributed
            if {!$marked} {
                lappend missed $frequency
            }
        } elseif {$frequency < $low} {
            incr lumped
            if {$marked} {
                lappend false $frequency
            }
        }
    }
    if {$distributed == 0 || $lumped == 0} {
        error "subrix: the sweep has $lumped points below [format %.4g $low] Hz and $distributed\
            above [format %.4g $high] Hz, and the ladder needs points in both bands"
    }
    return [dict create missed $missed false $false distributed $distributed lumped $lumped]
}

# Find the extremes of a curve's local slopes within a band
#
# Gives a dict of the steepest point (steepest, its rise and frequency), the
# shallowest point (shallowest and its frequency), the least rise (and its
# frequency) and the greatest rise among points steeper than the slope
# limit (steep_rise, empty when there is none), over the points strictly
# between low and high Hz. These are the margins of the flag's thresholds
# on a measured curve.
proc ::subrix::compliance::extremes {frequencies values low high} {
    variable slope_limit
    set result {}
    foreach frequency $frequencies pair [local_slopes $frequencies $values] {
        if {!($frequency > $low && $frequency < $high)} {
            continue
        }
        lassign $pair rise slope
        if {$result eq {}} {
            set result [dict create steepest $slope steepest_rise $rise steepest_at $frequency \
                shallowest $slope shallowest_at $frequency least_rise $rise least_rise_at $frequency \
                steep_rise {} steep_rise_at {}]
        }
        if {$slope < $slope_limit && ([dict get $result steep_rise] eq {}
                || $rise > [dict get $result steep_rise])} {
            dict set result steep_rise $rise
            dict set result steep_rise_at $frequency
        }
        if {$slope < [dict get $result steepest]} {
            dict set result steepest $slope
            dict set result steepest_rise $rise
            dict set result steepest_at $frequency
        }
        if {$slope > [dict get $result shallowest]} {
            dict set result shallowest $slope
            dict set result shallowest_at $frequency
        }
        if {$rise < [dict get $result least_rise]} {
            dict set result least_rise $rise
            dict set result least_rise_at $frequency
        }
    }
    if {$result eq {}} {
        error "subrix: no point of the curve lies between [format %.4g $low] Hz and [format %.4g $high] Hz"
    }
    return $result
}
