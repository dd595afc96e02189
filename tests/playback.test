# Tests of the device playback

source [file join [file dirname [info script]] setup.tcl]

set playback_biases {-0.25 -0.75 -1.25 -1.75 -2.25}

# Build the frequency grid as ngspice's dec sweep does
#
# Each point is the one before it times 10^(1/20), which gives the same
# round-off as ngspice 45 (1 GHz comes out as 9.999999999999982e+08).
proc playback_grid {} {
    set step [expr {pow(10.0, 1.0 / 20.0)}]
    set frequency 1e8
    set grid {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend grid $frequency
        set frequency [expr {$frequency * $step}]
    }
    return $grid
}

# Give the angular frequency by hand
proc playback_omega {frequency} {
    return [expr {2.0 * acos(-1.0) * $frequency}]
}

# Build basis B of a flat device
proc playback_device {grid biases capacitance conductance} {
    set data {}
    foreach bias $biases {
        set points {}
        foreach frequency $grid {
            lappend points [list $conductance [expr {[playback_omega $frequency] * $capacitance}]]
        }
        dict set data $bias $points
    }
    return $data
}

# Move one point by a multiple of its bound
proc playback_shift {data grid bias index quantity ratio} {
    set points [dict get $data $bias]
    lassign [lindex $points $index] real imaginary
    if {$quantity eq "im"} {
        set omega [playback_omega [lindex $grid $index]]
        set value [expr {$imaginary / $omega}]
        set bound [expr {max(0.05 * abs($value), 1e-16)}]
        set imaginary [expr {($value + $ratio * $bound) * $omega}]
    } else {
        set bound [expr {max(0.05 * abs($real), 1e-6)}]
        set real [expr {$real + $ratio * $bound}]
    }
    lset points $index [list $real $imaginary]
    dict set data $bias $points
    return $data
}

# Set one raw point
proc playback_set {data bias index point} {
    set points [dict get $data $bias]
    lset points $index $point
    dict set data $bias $points
    return $data
}

# Check two numbers within a tolerance
proc playback_close {left right tolerance} {
    return [expr {abs($left - $right) <= $tolerance}]
}

# Give the message of a failing script
proc playback_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Give the grid index of a frequency
proc playback_index {grid frequency} {
    return [lsearch -exact $grid $frequency]
}

set grid [playback_grid]
set reference [playback_device $grid $playback_biases 10e-15 100e-6]
puts "playback tests: grid of [llength $grid] points, [llength $playback_biases] biases"

puts "playback tests: grid and hand calculations"

test playback-1.1 {the grid carries ngspice's round-off and its band edges} -body {
    list [llength $grid] [expr {[lindex $grid 20] == 9.999999999999982e+08}] \
        [expr {[lindex $grid 53] <= 50e9}] \
        [expr {[lindex $grid 54] > 50e9}] [expr {[lindex $grid 60] < 1e11}]
} -result {61 1 1 1 1}

test playback-1.2 {hand calculation of Im at 1 fF, where the 0.1 fF floor governs} -body {
    # 5 % of 1 fF is 0.05 fF, under the 0.1 fF floor, so the bound is 0.1 fF
    # and an error of 0.03 fF gives a ratio of 0.3.
    set frequencies {1e9}
    set one [dict create -0.25 [list [list 1e-4 [expr {2.0 * acos(-1.0) * 1e9 * 1e-15}]]]]
    set other [dict create -0.25 [list [list 1e-4 [expr {2.0 * acos(-1.0) * 1e9 * 1.03e-15}]]]]
    set result [::subrix::playback::compare $frequencies $one $other {-0.25} -parity 0]
    set figure [dict get $result im gated]
    list [playback_close [dict get $figure ratio] 0.3 1e-12] \
        [playback_close [dict get $figure bound] 1e-16 1e-28] \
        [playback_close [dict get $figure error] 0.03e-15 1e-27] \
        [playback_close [dict get $figure value] 1e-15 1e-27] \
        [dict get $result im points]
} -result {1 1 1 1 1}

test playback-1.3 {hand calculation of Im at 10 fF, where 5 % governs} -body {
    # 5 % of 10 fF is 0.5 fF, so an error of 0.3 fF gives 0.3/0.5 = 0.6.
    set frequencies {1e9}
    set one [dict create -0.25 [list [list 1e-4 [expr {2.0 * acos(-1.0) * 1e9 * 10e-15}]]]]
    set other [dict create -0.25 [list [list 1e-4 [expr {2.0 * acos(-1.0) * 1e9 * 10.3e-15}]]]]
    set result [::subrix::playback::compare $frequencies $one $other {-0.25} -parity 0]
    set figure [dict get $result im gated]
    list [playback_close [dict get $figure ratio] 0.6 1e-12] \
        [playback_close [dict get $figure bound] 0.5e-15 1e-27]
} -result {1 1}

test playback-1.4 {hand calculation of Re at 100 uS} -body {
    # 5 % of 100 uS is 5 uS, so an error of 10 uS gives a ratio of 2.
    set frequencies {1e9}
    set imaginary [expr {2.0 * acos(-1.0) * 1e9 * 1e-15}]
    set one [dict create -0.25 [list [list 1e-4 $imaginary]]]
    set other [dict create -0.25 [list [list 1.1e-4 $imaginary]]]
    set result [::subrix::playback::compare $frequencies $one $other {-0.25} -parity 0]
    set figure [dict get $result re gated]
    list [playback_close [dict get $figure ratio] 2.0 1e-12] \
        [playback_close [dict get $figure bound] 5e-6 1e-18] \
        [llength [dict get $result re over]] [dict get $result im over]
} -result {1 1 1 {}}

test playback-1.5 {the result has the documented shape and 135 gated points} -body {
    set result [::subrix::playback::compare $grid $reference $reference $playback_biases]
    list [dict keys $result] [dict keys [dict get $result im]] \
        [dict keys [dict get $result im gated]] [dict keys [dict get $result re report]] \
        [dict get $result im points] [dict get $result re points] \
        [dict get $result im gated ratio] [dict get $result im over]
} -result {{im re} {gated points report over} {ratio vsc frequency error value bound} {ratio vsc frequency error value bound} 135 135 0.0 {}}

puts "playback tests: ratios at 1 and the floors"

test playback-2.1 {an Im ratio of 1 - 1e-6 passes} -body {
    set model [playback_shift $reference $grid -1.25 21 im [expr {1.0 - 1e-6}]]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    set ratio [dict get $result im gated ratio]
    list [playback_close $ratio [expr {1.0 - 1e-6}] 1e-9] [expr {$ratio <= 1.0}] \
        [dict get $result im over]
} -result {1 1 {}}

test playback-2.2 {an Im ratio of 1 + 1e-6 is over} -body {
    set model [playback_shift $reference $grid -1.25 21 im [expr {1.0 + 1e-6}]]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    set ratio [dict get $result im gated ratio]
    set over [dict get $result im over]
    list [playback_close $ratio [expr {1.0 + 1e-6}] 1e-9] [expr {$ratio > 1.0}] \
        [llength $over] [lindex $over 0 0] [expr {[lindex $over 0 1] == [lindex $grid 21]}]
} -result {1 1 1 -1.25 1}

test playback-2.3 {an Re ratio of 1 - 1e-6 passes and 1 + 1e-6 is over} -body {
    set below [playback_shift $reference $grid -0.75 33 re [expr {-(1.0 - 1e-6)}]]
    set above [playback_shift $reference $grid -0.75 33 re [expr {-(1.0 + 1e-6)}]]
    set result_below [::subrix::playback::compare $grid $reference $below $playback_biases]
    set result_above [::subrix::playback::compare $grid $reference $above $playback_biases]
    list [playback_close [dict get $result_below re gated ratio] [expr {1.0 - 1e-6}] 1e-9] \
        [dict get $result_below re over] \
        [playback_close [dict get $result_above re gated ratio] [expr {1.0 + 1e-6}] 1e-9] \
        [llength [dict get $result_above re over]]
} -result {1 {} 1 1}

test playback-2.4 {the 0.1 fF floor governs Im at 1 fF on both sides of a ratio of 1} -body {
    set small [playback_device $grid $playback_biases 1e-15 100e-6]
    set below [playback_shift $small $grid -1.75 9 im [expr {1.0 - 1e-6}]]
    set above [playback_shift $small $grid -1.75 9 im [expr {1.0 + 1e-6}]]
    set result_below [::subrix::playback::compare $grid $small $below $playback_biases]
    set result_above [::subrix::playback::compare $grid $small $above $playback_biases]
    list [playback_close [dict get $result_below im gated bound] 1e-16 1e-30] \
        [playback_close [dict get $result_below im gated ratio] [expr {1.0 - 1e-6}] 1e-9] \
        [dict get $result_below im over] \
        [playback_close [dict get $result_above im gated ratio] [expr {1.0 + 1e-6}] 1e-9] \
        [llength [dict get $result_above im over]]
} -result {1 1 {} 1 1}

test playback-2.5 {the 1 uS floor governs Re at 10 uS on both sides of a ratio of 1} -body {
    set small [playback_device $grid $playback_biases 10e-15 10e-6]
    set below [playback_shift $small $grid -0.25 3 re [expr {1.0 - 1e-6}]]
    set above [playback_shift $small $grid -0.25 3 re [expr {1.0 + 1e-6}]]
    set result_below [::subrix::playback::compare $grid $small $below $playback_biases]
    set result_above [::subrix::playback::compare $grid $small $above $playback_biases]
    list [playback_close [dict get $result_below re gated bound] 1e-6 1e-20] \
        [playback_close [dict get $result_below re gated ratio] [expr {1.0 - 1e-6}] 1e-9] \
        [dict get $result_below re over] \
        [playback_close [dict get $result_above re gated ratio] [expr {1.0 + 1e-6}] 1e-9] \
        [llength [dict get $result_above re over]]
} -result {1 1 {} 1 1}

test playback-2.6 {just past the Im floor at 2 fF the bound changes over} -body {
    # At 2 fF the 5 % bound and the 0.1 fF floor meet.
    set above [playback_device $grid $playback_biases [expr {2e-15 * (1.0 + 1e-6)}] 100e-6]
    set below [playback_device $grid $playback_biases [expr {2e-15 * (1.0 - 1e-6)}] 100e-6]
    set model_above [playback_shift $above $grid -0.25 1 im 0.5]
    set model_below [playback_shift $below $grid -0.25 1 im 0.5]
    set bound_above [dict get [::subrix::playback::compare $grid $above $model_above $playback_biases] im gated bound]
    set bound_below [dict get [::subrix::playback::compare $grid $below $model_below $playback_biases] im gated bound]
    list [playback_close $bound_above [expr {1e-16 * (1.0 + 1e-6)}] 1e-28] \
        [expr {$bound_above > 1e-16}] [expr {$bound_below == 1e-16}]
} -result {1 1 1}

test playback-2.7 {just past the Re floor at 20 uS the bound changes over} -body {
    set above [playback_device $grid $playback_biases 10e-15 [expr {20e-6 * (1.0 + 1e-6)}]]
    set below [playback_device $grid $playback_biases 10e-15 [expr {20e-6 * (1.0 - 1e-6)}]]
    set model_above [playback_shift $above $grid -2.25 53 re 0.5]
    set model_below [playback_shift $below $grid -2.25 53 re 0.5]
    set bound_above [dict get [::subrix::playback::compare $grid $above $model_above $playback_biases] re gated bound]
    set bound_below [dict get [::subrix::playback::compare $grid $below $model_below $playback_biases] re gated bound]
    list [playback_close $bound_above [expr {1e-6 * (1.0 + 1e-6)}] 1e-18] \
        [expr {$bound_above > 1e-6}] [expr {$bound_below == 1e-6}]
} -result {1 1 1}

test playback-2.8 {a zero reference takes the floors} -body {
    set zero [playback_device $grid $playback_biases 0.0 0.0]
    set model [playback_set $zero -0.75 5 [list 0.5e-6 [expr {[playback_omega [lindex $grid 5]] * 0.05e-15}]]]
    set result [::subrix::playback::compare $grid $zero $model $playback_biases]
    list [playback_close [dict get $result im gated ratio] 0.5 1e-9] \
        [dict get $result im gated bound] \
        [playback_close [dict get $result re gated ratio] 0.5 1e-12] \
        [dict get $result re gated bound]
} -result {1 1e-16 1 1e-6}

test playback-2.9 {a zero reference with no floor is an error} -setup {
    set saved_bounds $::subrix::playback::bounds
    dict set ::subrix::playback::bounds re floor 0.0
} -body {
    set zero [playback_device $grid $playback_biases 10e-15 0.0]
    playback_failure {::subrix::playback::compare $grid $zero $zero $playback_biases}
} -cleanup {
    set ::subrix::playback::bounds $saved_bounds
} -match glob -result {subrix: playback re bound at Vsc = -0.25 V, 1e8 Hz is zero*}

test playback-2.10 {a ratio of exactly 1 passes and is not over} -body {
    # A zero reference with a model of 1 uS gives 1e-6/1e-6, exactly 1.
    set zero [playback_device $grid $playback_biases 10e-15 0.0]
    set model [playback_set $zero -1.25 27 [lreplace [lindex [dict get $zero -1.25] 27] 0 0 1e-6]]
    set result [::subrix::playback::compare $grid $zero $model $playback_biases]
    list [dict get $result re gated ratio] [dict get $result re over]
} -result {1.0 {}}

puts "playback tests: worst point in both orders"

test playback-3.1 {the worst point at a low frequency and the first bias} -body {
    set model [playback_shift $reference $grid -0.25 1 im 3.0]
    set model [playback_shift $model $grid -2.25 53 im 2.0]
    set model [playback_shift $model $grid -0.25 1 re 0.5]
    set model [playback_shift $model $grid -2.25 53 re 0.8]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result im gated vsc] [playback_index $grid [dict get $result im gated frequency]] \
        [playback_close [dict get $result im gated ratio] 3.0 1e-9] \
        [dict get $result re gated vsc] [playback_index $grid [dict get $result re gated frequency]] \
        [playback_close [dict get $result re gated ratio] 0.8 1e-9] \
        [llength [dict get $result im over]] [dict get $result re over]
} -result {-0.25 1 1 -2.25 53 1 2 {}}

test playback-3.2 {the worst point at a high frequency and the last bias} -body {
    set model [playback_shift $reference $grid -0.25 1 im 2.0]
    set model [playback_shift $model $grid -2.25 53 im 3.0]
    set model [playback_shift $model $grid -0.25 1 re 0.8]
    set model [playback_shift $model $grid -2.25 53 re 0.5]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result im gated vsc] [playback_index $grid [dict get $result im gated frequency]] \
        [playback_close [dict get $result im gated ratio] 3.0 1e-9] \
        [dict get $result re gated vsc] [playback_index $grid [dict get $result re gated frequency]] \
        [playback_close [dict get $result re gated ratio] 0.8 1e-9]
} -result {-2.25 53 1 -0.25 1 1}

test playback-3.3 {equal ratios pick the first bias} -body {
    set model [playback_shift $reference $grid -1.75 5 re 0.5]
    set model [playback_shift $model $grid -0.75 41 re 0.5]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result re gated vsc] [playback_index $grid [dict get $result re gated frequency]]
} -result {-0.75 41}

test playback-3.4 {equal ratios at one bias pick the lower frequency} -body {
    set model [playback_shift $reference $grid -1.25 45 re 0.5]
    set model [playback_shift $model $grid -1.25 7 re 0.5]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result re gated vsc] [playback_index $grid [dict get $result re gated frequency]]
} -result {-1.25 7}

test playback-3.5 {the bias order given decides a tie} -body {
    set model [playback_shift $reference $grid -1.75 5 re 0.5]
    set model [playback_shift $model $grid -0.75 41 re 0.5]
    set result [::subrix::playback::compare $grid $reference $model [lreverse $playback_biases]]
    dict get $result re gated vsc
} -result {-1.75}

# Give a compare result of given gated ratios
proc playback_figures {im_ratio re_ratio} {
    set result {}
    foreach quantity {im re} ratio [list $im_ratio $re_ratio] {
        set figure [dict create ratio $ratio vsc -0.25 frequency 1e9 error 1e-16 value 1e-15 bound 1e-16]
        dict set result $quantity [dict create gated $figure points 135 report $figure over {}]
    }
    return $result
}

test playback-3.6 {the worst model first in the library} -body {
    set results [dict create npn_a [playback_figures 2.0 0.3] npn_b [playback_figures 0.5 0.4] \
        npn_c [playback_figures 1.5 0.9]]
    set worst [::subrix::playback::worst $results]
    list [dict get $worst im model] [dict get $worst im ratio] \
        [dict get $worst re model] [dict get $worst re ratio] [dict keys [dict get $worst im]]
} -result {npn_a 2.0 npn_c 0.9 {model ratio vsc frequency error value bound}}

test playback-3.7 {the worst model last in the library} -body {
    set results [dict create npn_a [playback_figures 0.5 0.9] npn_b [playback_figures 1.5 0.4] \
        npn_c [playback_figures 2.0 0.3]]
    set worst [::subrix::playback::worst $results]
    list [dict get $worst im model] [dict get $worst im ratio] \
        [dict get $worst re model] [dict get $worst re ratio]
} -result {npn_c 2.0 npn_a 0.9}

test playback-3.8 {equal model ratios pick the first model} -body {
    set results [dict create npn_a [playback_figures 0.7 0.2] npn_b [playback_figures 0.7 0.2]]
    set worst [::subrix::playback::worst $results]
    list [dict get $worst im model] [dict get $worst re model]
} -result {npn_a npn_a}

test playback-3.9 {worst over real comparisons keeps the point of the worst model} -body {
    set good [playback_shift $reference $grid -0.75 11 im 0.4]
    set bad [playback_shift $reference $grid -1.75 47 im 1.2]
    set results [dict create npn13G2_nx1 \
        [::subrix::playback::compare $grid $reference $good $playback_biases] \
        npn13G2_nx2 [::subrix::playback::compare $grid $reference $bad $playback_biases]]
    set worst [dict get [::subrix::playback::worst $results] im]
    list [dict get $worst model] [dict get $worst vsc] \
        [playback_index $grid [dict get $worst frequency]] \
        [playback_close [dict get $worst ratio] 1.2 1e-9]
} -result {npn13G2_nx2 -1.75 47 1}

puts "playback tests: band edges"

test playback-4.1 {an error at an even index is reported and not gated} -body {
    set model [playback_shift $reference $grid -1.25 20 im 50.0]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result im gated ratio] [dict get $result im over] \
        [playback_close [dict get $result im report ratio] 50.0 1e-9] \
        [dict get $result im report vsc] \
        [expr {[dict get $result im report frequency] == 9.999999999999982e+08}]
} -result {0.0 {} 1 -1.25 1}

test playback-4.2 {an error at the first odd index above 50 GHz is reported and not gated} -body {
    set model [playback_shift $reference $grid -0.25 55 re 50.0]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result re gated ratio] [dict get $result re over] \
        [playback_close [dict get $result re report ratio] 50.0 1e-9] \
        [playback_index $grid [dict get $result re report frequency]]
} -result {0.0 {} 1 55}

test playback-4.3 {an error at the last odd index at or below 50 GHz is gated} -body {
    set model [playback_shift $reference $grid -2.25 53 im 50.0]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [playback_close [dict get $result im gated ratio] 50.0 1e-9] \
        [playback_index $grid [dict get $result im gated frequency]] \
        [llength [dict get $result im over]]
} -result {1 53 1}

test playback-4.4 {an error at the top of the grid is reported and not gated} -body {
    set model [playback_shift $reference $grid -0.75 60 re 7.0]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases]
    list [dict get $result re gated ratio] \
        [playback_index $grid [dict get $result re report frequency]]
} -result {0.0 60}

test playback-4.5 {a band top on a grid point admits that point written with round-off} -body {
    # The grid point sits 1e-12 above the band top as ngspice's round-off
    # might put it, and 1e-6 above it in the second case, past the slack.
    set top [lindex $grid 53]
    set near [lreplace $grid 53 53 [expr {$top * (1.0 + 1e-12)}]]
    set far [lreplace $grid 53 53 [expr {$top * (1.0 + 1e-6)}]]
    set model [playback_shift $reference $grid -0.25 53 im 4.0]
    set result_near [::subrix::playback::compare $near $reference $model $playback_biases -band_top $top]
    set result_far [::subrix::playback::compare $far $reference $model $playback_biases -band_top $top]
    list [dict get $result_near im points] [expr {[dict get $result_near im gated ratio] > 3.9}] \
        [dict get $result_far im points] [dict get $result_far im gated ratio]
} -result {135 1 130 0.0}

test playback-4.6 {parity 0 gates the even indices} -body {
    set model [playback_shift $reference $grid -1.25 20 im 2.0]
    set result [::subrix::playback::compare $grid $reference $model $playback_biases -parity 0]
    list [dict get $result im points] [playback_close [dict get $result im gated ratio] 2.0 1e-9]
} -result {135 1}

test playback-4.7 {a band with no point is an error} -body {
    playback_failure {::subrix::playback::compare $grid $reference $reference $playback_biases -band_top 1.1e8}
} -match glob -result {subrix: playback band holds no point*}

puts "playback tests: missing and garbled inputs"

test playback-5.1 {a bias missing from the reference fails} -body {
    set short [dict remove $reference -1.75]
    playback_failure {::subrix::playback::compare $grid $short $reference $playback_biases}
} -match glob -result {subrix: playback reference has no data at Vsc = -1.75 V*}

test playback-5.2 {a bias missing from the model fails} -body {
    set short [dict remove $reference -2.25]
    playback_failure {::subrix::playback::compare $grid $reference $short $playback_biases}
} -match glob -result {subrix: playback model has no data at Vsc = -2.25 V*}

test playback-5.3 {a model with one point too few fails} -body {
    set short $reference
    dict set short -0.75 [lrange [dict get $reference -0.75] 0 end-1]
    playback_failure {::subrix::playback::compare $grid $reference $short $playback_biases}
} -result {subrix: playback model at Vsc = -0.75 V has 60 points for 61 frequencies}

test playback-5.4 {a reference with one point too many fails} -body {
    set long $reference
    dict lappend long -1.25 {1e-4 1e-6}
    playback_failure {::subrix::playback::compare $grid $long $reference $playback_biases}
} -result {subrix: playback reference at Vsc = -1.25 V has 62 points for 61 frequencies}

test playback-5.5 {a NaN in the model fails} -body {
    set model [playback_set $reference -0.25 21 {nan 1e-6}]
    playback_failure {::subrix::playback::compare $grid $reference $model $playback_biases}
} -match glob -result {subrix: playback model at Vsc = -0.25 V point 21 holds 'nan'*}

test playback-5.6 {a NaN in the reference fails} -body {
    set broken [playback_set $reference -1.75 60 {1e-4 NaN}]
    playback_failure {::subrix::playback::compare $grid $broken $reference $playback_biases}
} -match glob -result {subrix: playback reference at Vsc = -1.75 V point 60 holds 'NaN'*}

test playback-5.7 {a garbled value fails} -body {
    set model [playback_set $reference -0.75 3 {1e-4 1.2e-6x}]
    playback_failure {::subrix::playback::compare $grid $reference $model $playback_biases}
} -match glob -result {subrix: playback model at Vsc = -0.75 V point 3 holds '1.2e-6x'*}

test playback-5.8 {a point with three parts fails} -body {
    set model [playback_set $reference -0.75 3 {1e-4 1e-6 0}]
    playback_failure {::subrix::playback::compare $grid $reference $model $playback_biases}
} -match glob -result {subrix: playback model at Vsc = -0.75 V point 3 is '1e-4 1e-6 0'*}

test playback-5.9 {a garbled list of points fails} -body {
    set model [dict replace $reference -1.25 "\{1e-4 1e-6"]
    playback_failure {::subrix::playback::compare $grid $reference $model $playback_biases}
} -match glob -result {subrix: playback model at Vsc = -1.25 V is not a list of points*}

test playback-5.10 {a garbled frequency fails} -body {
    set broken [lreplace $grid 7 7 1.9e9GHz]
    playback_failure {::subrix::playback::compare $broken $reference $reference $playback_biases}
} -match glob -result {subrix: playback frequency 7 is '1.9e9GHz'*}

test playback-5.11 {a falling frequency fails} -body {
    set broken [lreplace $grid 7 7 1e8]
    playback_failure {::subrix::playback::compare $broken $reference $reference $playback_biases}
} -match glob -result {subrix: playback frequency 7 (1e8 Hz) does not rise*}

test playback-5.12 {an empty or repeated bias list fails} -body {
    list [playback_failure {::subrix::playback::compare $grid $reference $reference {}}] \
        [playback_failure {::subrix::playback::compare $grid $reference $reference {-0.25 -0.750 -0.75}}]
} -result {{subrix: playback bias list is empty} {subrix: playback bias Vsc = -0.75 V appears twice}}

test playback-5.13 {an unknown option or a bad option value fails} -body {
    list [playback_failure {::subrix::playback::compare $grid $reference $reference $playback_biases -band 50e9}] \
        [playback_failure {::subrix::playback::compare $grid $reference $reference $playback_biases -parity 2}] \
        [playback_failure {::subrix::playback::compare $grid $reference $reference $playback_biases -band_top nan}]
} -match glob -result {{subrix: playback compare: Illegal option "-band"*} {subrix: playback -parity '2' is neither 0 nor 1} {subrix: playback -band_top 'nan' is not*}}

test playback-5.14 {an empty library fails} -body {
    playback_failure {::subrix::playback::worst {}}
} -result {subrix: the configured library is empty, so playback has no model to judge}

test playback-5.15 {a model result with no gated figure fails} -body {
    set results [dict create npn_a [playback_figures 0.5 0.5] npn_b {im {points 135} re {}}]
    playback_failure {::subrix::playback::worst $results}
} -result {subrix: playback result of model 'npn_b' has no gated im figure}

test playback-5.16 {a model result with a garbled ratio fails} -body {
    set garbled [playback_figures 0.5 0.5]
    dict set garbled re gated ratio NaN
    set results [dict create npn_a [playback_figures 0.5 0.5] npn_b $garbled]
    playback_failure {::subrix::playback::worst $results}
} -match glob -result {subrix: playback re ratio of model 'npn_b' is 'NaN'*}

puts "playback tests: histogram"

test playback-6.1 {ratios fall into the default bins and the overflow row} -body {
    ::subrix::playback::histogram {0 0.05 0.1 0.1000001 0.3 1 1.0000001 4.9 5 5.0000001 80}
} -result {{0 0.1 3} {0.1 0.2 1} {0.2 0.5 1} {0.5 1 1} {1 2 1} {2 5 2} {5 Inf 2}}

test playback-6.2 {custom edges} -body {
    ::subrix::playback::histogram {0.2 0.7 1.5} -edges {0 1}
} -result {{0 1 2} {1 Inf 1}}

test playback-6.3 {bad edges or ratios fail} -body {
    list [playback_failure {::subrix::playback::histogram {0.5} -edges {0.1 1}}] \
        [playback_failure {::subrix::playback::histogram {0.5} -edges {0 1 1}}] \
        [playback_failure {::subrix::playback::histogram {0.5} -edges {0}}] \
        [playback_failure {::subrix::playback::histogram {}}] \
        [playback_failure {::subrix::playback::histogram {0.5 -0.1}}] \
        [playback_failure {::subrix::playback::histogram {0.5 nan}}]
} -result {{subrix: playback histogram edges '0.1 1' start at 0.1, not at 0} {subrix: playback histogram edges '0 1 1' do not rise} {subrix: playback histogram edges '0' make no bin} {subrix: playback histogram has no ratio to count} {subrix: playback histogram ratio '-0.1' is not a finite ratio} {subrix: playback histogram ratio 'nan' is not a finite ratio}}

cleanupTests
