# Tests of the distributed-substrate flag

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Make a scratch folder with its own build folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set compliance_scratch_root $::env(TMPDIR)
} else {
    set compliance_scratch_root /tmp
}
set compliance_scratch [file join $compliance_scratch_root subrix-compliance-test-[pid]]
file delete -force $compliance_scratch
file mkdir $compliance_scratch
puts "compliance tests: scratch folder $compliance_scratch"

# Give the message of a failing script
proc compliance_failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return "no error"
}

# Give the bench's frequencies, 0.1 to 100 GHz at 20 points a decade
proc compliance_sweep {} {
    set frequencies {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend frequencies [expr {1e8 * pow(10.0, $index / 20.0)}]
    }
    return $frequencies
}

# Build a power-law curve
#
# With Re(Y) = g f^rise and Im(Y)/omega = c f^(slope rise), every local
# rise is the exponent and every local slope the ratio, to round-off.
proc compliance_power {frequencies rise slope} {
    set values {}
    foreach frequency $frequencies {
        set conductance [expr {1e-6 * pow($frequency / 1e9, $rise)}]
        set capacitance [expr {1e-15 * pow($frequency / 1e9, $slope * $rise)}]
        lappend values [list $conductance [expr {[::subrix::ydata::omega $frequency] * $capacitance}]]
    }
    return $values
}

set compliance_frequencies [compliance_sweep]
set compliance_slope $::subrix::compliance::slope_limit
set compliance_rise $::subrix::compliance::rise_limit

puts "compliance tests: local slopes"

test compliance-1.1 {local slopes of a power law give its exponents at every point} -body {
    set worst 0.0
    foreach pair [::subrix::compliance::local_slopes $compliance_frequencies \
            [compliance_power $compliance_frequencies 0.5 -1.0]] {
        lassign $pair rise slope
        set worst [expr {max($worst, abs($rise - 0.5), abs($slope + 1.0))}]
    }
    expr {$worst < 1e-9}
} -result 1

test compliance-1.2 {local slopes take one-sided differences at the ends} -body {
    # Hand values on three points: ln G = 0, 1, 3 and ln C = 0, -1, -4 at ln f = 0, 1, 2.
    set frequencies [list 1.0 [expr {exp(1.0)}] [expr {exp(2.0)}]]
    set values {}
    foreach frequency $frequencies g {0.0 1.0 3.0} c {0.0 -1.0 -4.0} {
        lappend values [list [expr {exp($g)}] [expr {exp($c) * [::subrix::ydata::omega $frequency]}]]
    }
    set result {}
    foreach pair [::subrix::compliance::local_slopes $frequencies $values] {
        lappend result [format %.6f [lindex $pair 0]] [format %.6f [lindex $pair 1]]
    }
    set result
} -result {1.000000 -1.000000 1.500000 -1.333333 2.000000 -1.500000}

puts "compliance tests: thresholds"

test compliance-2.1 {a curve just past both thresholds is flagged everywhere} -body {
    set values [compliance_power $compliance_frequencies \
        [expr {$compliance_rise + 0.01}] [expr {$compliance_slope - 0.01}]]
    llength [::subrix::compliance::flag $compliance_frequencies $values]
} -result 61

test compliance-2.2 {a curve just short of the rise threshold is not flagged} -body {
    set values [compliance_power $compliance_frequencies \
        [expr {$compliance_rise - 0.01}] [expr {$compliance_slope - 0.01}]]
    llength [::subrix::compliance::flag $compliance_frequencies $values]
} -result 0

test compliance-2.3 {a curve just short of the slope threshold is not flagged} -body {
    set values [compliance_power $compliance_frequencies \
        [expr {$compliance_rise + 0.01}] [expr {$compliance_slope + 0.01}]]
    llength [::subrix::compliance::flag $compliance_frequencies $values]
} -result 0

test compliance-2.4 {a curve far past the slope threshold with Re(Y) flat is not flagged} -body {
    set values [compliance_power $compliance_frequencies 0.01 -50.0]
    llength [::subrix::compliance::flag $compliance_frequencies $values]
} -result 0

test compliance-2.5 {the flag takes its thresholds from options} -body {
    set values [compliance_power $compliance_frequencies 0.5 -0.7]
    list [llength [::subrix::compliance::flag $compliance_frequencies $values]] \
        [llength [::subrix::compliance::flag $compliance_frequencies $values -slope -0.6]] \
        [llength [::subrix::compliance::flag $compliance_frequencies $values -slope -0.6 -rise 0.6]]
} -result {0 61 0}

test compliance-2.6 {the flag marks only the points past both thresholds} -body {
    # Join a lumped line below 1 GHz to a hyperbola above it.
    set values {}
    foreach frequency $compliance_frequencies {
        if {$frequency < 0.99e9} {
            lappend values [lindex [compliance_power [list $frequency] 2.0 -0.01] 0]
        } else {
            lappend values [lindex [compliance_power [list $frequency] 0.5 -1.0] 0]
        }
    }
    set flagged [::subrix::compliance::flag $compliance_frequencies $values]
    list [llength $flagged] [format %.4g [lindex $flagged 0]]
} -result {40 1.122e+09}

puts "compliance tests: lumped network and distributed line"

# Read the kit card at wcs once
set compliance_corner_lib [::subrix::kit::corner_lib ihp-sg13g2]
set compliance_wcs [::subrix::kit::read_section $compliance_corner_lib hbt_wcs]
set compliance_npn [::subrix::kit::read_subckt \
    [file join [file dirname $compliance_corner_lib] sg13g2_hbt_mod.lib] npn13G2]

# Give the card's lumped network at one geometry and corner
proc compliance_card_network {nx section} {
    set card [::subrix::kit::element_table $::compliance_npn $nx [dict get $section params] 27]
    set parameters [dict create Cscp 0.0]
    foreach key {cjs vds zs Rsu Csu Rcx} {
        dict set parameters $key [dict get $card $key]
    }
    return $parameters
}

test compliance-3.1 {the card network at wcs and Nx 10 steepens while Re(Y) saturates and is not flagged} -body {
    # The slope alone passes the threshold near 20 GHz, so only the rise keeps it out.
    set network [compliance_card_network 10 $compliance_wcs]
    set values [::subrix::network::sweep $network $compliance_frequencies 0]
    set steepest 0.0
    set rise_there {}
    foreach pair [::subrix::compliance::local_slopes $compliance_frequencies $values] {
        lassign $pair rise slope
        if {$slope < $steepest} {
            set steepest $slope
            set rise_there $rise
        }
    }
    list [expr {$steepest < $compliance_slope}] [expr {$rise_there < $compliance_rise}] \
        [::subrix::compliance::flag $compliance_frequencies $values]
} -result {1 1 {}}

test compliance-3.2 {the card network is not flagged at any geometry and bias at wcs} -body {
    set count 0
    foreach nx {1 2 3 4 5 6 7 8 9 10} {
        set network [compliance_card_network $nx $compliance_wcs]
        foreach bias {0 -0.5 -1.0 -1.5 -2.0 -2.5} {
            incr count [llength [::subrix::compliance::flag $compliance_frequencies \
                [::subrix::network::sweep $network $compliance_frequencies $bias]]]
        }
    }
    set count
} -result 0

# Give frequencies over whole decades from low Hz, 20 points a decade
proc compliance_decades {low decades} {
    set frequencies {}
    for {set index 0} {$index <= 20 * $decades} {incr index} {
        lappend frequencies [expr {$low * pow(10.0, $index / 20.0)}]
    }
    return $frequencies
}

test compliance-3.4 {beyond the band of the thresholds the card network at typ and Nx 1 passes both where it turns toward 1/Rcx} -body {
    # Apply the thresholds by hand, because the flag refuses a sweep past 100 GHz.
    set typ [::subrix::kit::read_section $compliance_corner_lib hbt_typ]
    set network [compliance_card_network 1 $typ]
    set frequencies [compliance_decades 1e9 5]
    set values [::subrix::network::sweep $network $frequencies 0]
    set flagged {}
    foreach frequency $frequencies pair [::subrix::compliance::local_slopes $frequencies $values] {
        lassign $pair rise slope
        if {$slope < $compliance_slope && $rise > $compliance_rise} {
            lappend flagged $frequency
        }
    }
    list [expr {[lindex $flagged 0] > 1e11}] [format %.3g [lindex $flagged 0]] [format %.3g [lindex $flagged end]]
} -result {1 1.58e+12 3.16e+12}

test compliance-3.3 {the closed-form line of the ladder of record is flagged above 3 fb and not below fb/3} -body {
    set values [lmap frequency $compliance_frequencies {::subrix::ladder::closed_form 2e3 20e-15 $frequency}]
    set flagged [::subrix::compliance::flag $compliance_frequencies $values]
    set verdict [::subrix::compliance::judge_line $compliance_frequencies $flagged \
        [::subrix::ladder::breakpoint 2e3 20e-15]]
    list [dict get $verdict missed] [dict get $verdict false] \
        [dict get $verdict distributed] [dict get $verdict lumped]
} -result {{} {} 9 32}

puts "compliance tests: judging a line"

test compliance-4.1 {judge_line counts missed and false points by hand} -body {
    # With fb = 3 Hz the distributed band is above 9 Hz and the lumped band below 1 Hz.
    set frequencies {0.5 0.8 2 5 9.5 10 12}
    set verdict [::subrix::compliance::judge_line $frequencies {0.8 5 10} 3.0]
    list [dict get $verdict missed] [dict get $verdict false] \
        [dict get $verdict distributed] [dict get $verdict lumped]
} -result {{9.5 12} 0.8 3 2}

test compliance-4.2 {judge_line leaves the band between fb/3 and 3 fb free} -body {
    set verdict [::subrix::compliance::judge_line {0.5 2 5 8 10} {10 2 5 8} 3.0]
    list [dict get $verdict missed] [dict get $verdict false]
} -result {{} {}}

test compliance-4.3 {judge_line fails on a sweep with no point above 3 fb} -body {
    compliance_failure {::subrix::compliance::judge_line {0.5 2 5 8} {} 3.0}
} -match glob -result {* {subrix: the sweep has 1 points below 1 Hz and 0 above 9 Hz, and the ladder needs points in both bands}}

test compliance-4.4 {judge_line fails on a sweep with no point below fb/3} -body {
    compliance_failure {::subrix::compliance::judge_line {2 5 10} {10} 3.0}
} -match glob -result {* {subrix: the sweep has 0 points below 1 Hz*}}

test compliance-4.5 {judge_line fails on a flagged frequency that is not in the sweep} -body {
    compliance_failure {::subrix::compliance::judge_line {0.5 2 10} {11} 3.0}
} -match glob -result {* {subrix: flagged frequency 11 is not a point of the sweep}}

test compliance-4.6 {judge_line fails on a breakpoint that is not a frequency} -body {
    list [compliance_failure {::subrix::compliance::judge_line {0.5 2 10} {} 0}] \
        [compliance_failure {::subrix::compliance::judge_line {0.5 2 10} {} fast}]
} -match glob -result {{* {subrix: ladder breakpoint '0' is not a positive frequency}} {* {subrix: ladder breakpoint 'fast'*}}}

puts "compliance tests: refusals"

test compliance-5.1 {a curve of two points fails} -body {
    compliance_failure {::subrix::compliance::flag {1e9 2e9} {{1e-6 1e-6} {2e-6 2e-6}}}
} -result {NONE {subrix: compliance curve needs 3 points or more, got 2}}

test compliance-5.2 {a curve with more frequencies than points fails} -body {
    compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9 4e9} {{1e-6 1e-6} {2e-6 2e-6} {3e-6 3e-6}}}
} -result {NONE {subrix: compliance curve has 4 frequencies for 3 points}}

test compliance-5.3 {a frequency that does not rise fails} -body {
    compliance_failure {::subrix::compliance::flag {1e9 3e9 2e9} {{1e-6 1e-6} {2e-6 2e-6} {3e-6 3e-6}}}
} -result {NONE {subrix: compliance frequency '2e9' is not a positive number above the one before}}

test compliance-5.4 {a non-positive conductance is not judged and says so by its error code} -body {
    compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} {{1e-6 1e-6} {-2e-6 2e-6} {3e-6 3e-6}}}
} -result {{SUBRIX UNJUDGED} {subrix: compliance curve at 2e+09 Hz has Re(Y) = -2e-6 S and Im(Y) = 2e-6 S, and both must be positive}}

test compliance-5.5 {a zero susceptance is not judged} -body {
    lindex [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} {{1e-6 1e-6} {2e-6 0.0} {3e-6 3e-6}}}] 0
} -result {SUBRIX UNJUDGED}

test compliance-5.6 {a garbled point fails} -body {
    list [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} {{1e-6 1e-6} {abc 2e-6} {3e-6 3e-6}}}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} {{1e-6 1e-6} {NaN 2e-6} {3e-6 3e-6}}}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} {{1e-6 1e-6} {2e-6} {3e-6 3e-6}}}]
} -match glob -result {{* {subrix: compliance curve point 1 holds 'abc'*}} {* {subrix: compliance curve point 1 holds 'NaN'*}} {* {subrix: compliance curve point 1 is '2e-6'*}}}

test compliance-5.7 {flag options are checked} -body {
    set values {{1e-6 1e-6} {2e-6 2e-6} {3e-6 3e-6}}
    list [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} $values -slope}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} $values -steep -1}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} $values -slope 0.5}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} $values -rise 0}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9} $values -rise high}]
} -result {{NONE {subrix: compliance option '-slope' has no value}} {NONE {subrix: unknown compliance option '-steep' (known: -slope, -rise)}} {NONE {subrix: compliance option -slope must be negative, got 0.5}} {NONE {subrix: compliance option -rise must be positive, got 0}} {NONE {subrix: compliance option -rise 'high' is not a finite number}}}

test compliance-5.8 {a garbled ladder result fails before any point is judged} -body {
    # Reverse the sign of one conductance, as a damaged result file would.
    set values [lmap frequency $compliance_frequencies {::subrix::ladder::closed_form 2e3 20e-15 $frequency}]
    lset values 45 0 [expr {-[lindex $values 45 0]}]
    lindex [compliance_failure {::subrix::compliance::flag $compliance_frequencies $values}] 0
} -result {SUBRIX UNJUDGED}

test compliance-5.9 {two equal frequencies fail with their message, at the start, inside and at the end} -body {
    set values {{1e-6 1e-6} {2e-6 2e-6} {3e-6 3e-6} {4e-6 4e-6}}
    list [compliance_failure {::subrix::compliance::local_slopes {1e9 1e9 2e9 3e9} $values}] \
        [compliance_failure {::subrix::compliance::local_slopes {1e9 2e9 2e9 3e9} $values}] \
        [compliance_failure {::subrix::compliance::flag {1e9 2e9 3e9 3e9} $values}]
} -result {{NONE {subrix: compliance frequency '1e9' is not a positive number above the one before}} {NONE {subrix: compliance frequency '2e9' is not a positive number above the one before}} {NONE {subrix: compliance frequency '3e9' is not a positive number above the one before}}}

test compliance-5.10 {a zero or negative first frequency fails with its message} -body {
    set values {{1e-6 1e-6} {2e-6 2e-6} {3e-6 3e-6}}
    list [compliance_failure {::subrix::compliance::local_slopes {0 1e9 2e9} $values}] \
        [compliance_failure {::subrix::compliance::local_slopes {-1e9 1e9 2e9} $values}]
} -result {{NONE {subrix: compliance frequency '0' is not a positive number above the one before}} {NONE {subrix: compliance frequency '-1e9' is not a positive number above the one before}}}

puts "compliance tests: margins"

# Build a curve from chosen rises and slopes between its points
#
# Each step from one point to the next takes one {rise slope} pair, so an
# inner point's local pair is the mean of its two steps and an end point's
# is that of its one step.
proc compliance_steps {frequencies steps} {
    set log_g 0.0
    set log_c 0.0
    set values [list [list 1e-6 [expr {1e-15 * [::subrix::ydata::omega [lindex $frequencies 0]]}]]]
    foreach previous [lrange $frequencies 0 end-1] frequency [lrange $frequencies 1 end] pair $steps {
        set step [expr {log($frequency / $previous)}]
        lassign $pair rise slope
        set log_g [expr {$log_g + $rise * $step}]
        set log_c [expr {$log_c + $slope * $rise * $step}]
        lappend values [list [expr {1e-6 * exp($log_g)}] \
            [expr {1e-15 * exp($log_c) * [::subrix::ydata::omega $frequency]}]]
    }
    return $values
}

test compliance-6.1 {extremes of a power law are its exponents} -body {
    set values [compliance_power $compliance_frequencies 0.5 -1.0]
    set margin [::subrix::compliance::extremes $compliance_frequencies $values 1e9 2e9]
    list [format %.6f [dict get $margin steepest]] [format %.6f [dict get $margin shallowest]] \
        [format %.6f [dict get $margin least_rise]] [format %.6f [dict get $margin steep_rise]]
} -result {-1.000000 -1.000000 0.500000 0.500000}

test compliance-6.2 {extremes pick unequal points by hand, in either order} -body {
    # Inner points take the mean of their two steps. Forward, the points are
    # (1.0, -0.2), (0.95, -0.247), (0.7, -0.621), (0.475, -1.295),
    # (0.425, -1.494) and (0.4, -1.6), and backward the same list reversed.
    set frequencies {1e9 2e9 4e9 8e9 16e9 32e9}
    set forward {{1.0 -0.2} {0.9 -0.3} {0.5 -1.2} {0.45 -1.4} {0.4 -1.6}}
    set result {}
    foreach steps [list $forward [lreverse $forward]] {
        set margin [::subrix::compliance::extremes $frequencies [compliance_steps $frequencies $steps] 0 Inf]
        lappend result [format %.3f [dict get $margin steepest]] [format %.3g [dict get $margin steepest_at]] \
            [format %.3f [dict get $margin shallowest]] [format %.3g [dict get $margin shallowest_at]] \
            [format %.3f [dict get $margin least_rise]] [format %.3g [dict get $margin least_rise_at]] \
            [format %.3f [dict get $margin steep_rise]] [format %.3g [dict get $margin steep_rise_at]]
    }
    set result
} -result {-1.600 3.2e+10 -0.200 1e+09 0.400 3.2e+10 0.475 8e+09 -1.600 1e+09 -0.200 3.2e+10 0.400 1e+09 0.475 4e+09}

test compliance-6.3 {extremes leave the steep rise empty when no point passes the slope limit} -body {
    set values [compliance_power $compliance_frequencies 1.0 -0.5]
    dict get [::subrix::compliance::extremes $compliance_frequencies $values 0 Inf] steep_rise
} -result {}

test compliance-6.4 {extremes take only the points strictly inside the band} -body {
    set frequencies {1e9 2e9 4e9 8e9 16e9 32e9}
    set values [compliance_steps $frequencies {{1.0 -0.2} {0.9 -0.3} {0.5 -1.2} {0.45 -1.4} {0.4 -1.6}}]
    set margin [::subrix::compliance::extremes $frequencies $values 1e9 16e9]
    list [format %.3f [dict get $margin steepest]] [format %.3f [dict get $margin shallowest]]
} -result {-1.295 -0.247}

test compliance-6.5 {extremes fail on a band with no point} -body {
    compliance_failure {::subrix::compliance::extremes $compliance_frequencies \
        [compliance_power $compliance_frequencies 0.5 -1.0] 2e11 3e11}
} -result {NONE {subrix: no point of the curve lies between 2e+11 Hz and 3e+11 Hz}}

puts "compliance tests: band of the thresholds"

set compliance_band_text "subrix: the compliance flag's thresholds were chosen on 0.1 GHz to 100 GHz"

test compliance-7.1 {check_band accepts the band itself and a span inside it} -body {
    list [compliance_failure {::subrix::compliance::check_band 1e8 1e11}] \
        [compliance_failure {::subrix::compliance::check_band 0.1e9 100e9}] \
        [compliance_failure {::subrix::compliance::check_band 1e9 5e10}] \
        $::subrix::compliance::band
} -result {{no error} {no error} {no error} {1e8 1e11}}

test compliance-7.2 {check_band refuses a span just past the low end} -body {
    list [compliance_failure {::subrix::compliance::check_band 0.99e8 1e11}] \
        [compliance_failure {::subrix::compliance::check_band 1e7 1e9}]
} -result [list [list NONE "$compliance_band_text, and the bench sweeps 0.99e8 Hz to 1e11 Hz"] \
    [list NONE "$compliance_band_text, and the bench sweeps 1e7 Hz to 1e9 Hz"]]

test compliance-7.3 {check_band refuses a span just past the high end and the bench to 1e13 Hz} -body {
    list [compliance_failure {::subrix::compliance::check_band 1e8 1.01e11}] \
        [compliance_failure {::subrix::compliance::check_band 1e8 1e13}]
} -result [list [list NONE "$compliance_band_text, and the bench sweeps 1e8 Hz to 1.01e11 Hz"] \
    [list NONE "$compliance_band_text, and the bench sweeps 1e8 Hz to 1e13 Hz"]]

test compliance-7.4 {the band ends take a relative slack of 1e-9, and twice that is refused} -body {
    set result {}
    foreach {fstart fstop} [list [expr {1e8 * (1 - 5e-10)}] 1e11 1e8 [expr {1e11 * (1 + 5e-10)}] \
            [expr {1e8 * (1 - 2e-9)}] 1e11 1e8 [expr {1e11 * (1 + 2e-9)}]] {
        lappend result [expr {[catch {::subrix::compliance::check_band $fstart $fstop}] ? "refused" : "accepted"}]
    }
    set result
} -result {accepted accepted refused refused}

test compliance-7.5 {check_band refuses a missing, garbled or reversed bound} -body {
    list [compliance_failure {::subrix::compliance::check_band {} 1e11}] \
        [compliance_failure {::subrix::compliance::check_band 1e8 {}}] \
        [compliance_failure {::subrix::compliance::check_band 1e8 100GHz}] \
        [compliance_failure {::subrix::compliance::check_band NaN 1e11}] \
        [compliance_failure {::subrix::compliance::check_band 1e8 Inf}] \
        [compliance_failure {::subrix::compliance::check_band 0 1e11}] \
        [compliance_failure {::subrix::compliance::check_band 1e11 1e8}] \
        [compliance_failure {::subrix::compliance::check_band 1e9 1e9}] \
        [lindex [compliance_failure {::subrix::compliance::check_band 1e8}] 1]
} -result {{NONE {subrix: the bench's sweep start '' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep stop '' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep stop '100GHz' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep start 'NaN' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep stop 'Inf' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep start '0' is not a positive frequency in Hz}} {NONE {subrix: the bench's sweep stop 1e8 Hz is not above its start 1e11 Hz}} {NONE {subrix: the bench's sweep stop 1e9 Hz is not above its start 1e9 Hz}} {wrong # args: should be "::subrix::compliance::check_band fstart fstop"}}

test compliance-7.6 {the flag does not judge the card network on a curve to 1e13 Hz} -body {
    set typ [::subrix::kit::read_section $compliance_corner_lib hbt_typ]
    set frequencies [compliance_decades 1e9 4]
    set values [::subrix::network::sweep [compliance_card_network 1 $typ] $frequencies 0]
    compliance_failure {::subrix::compliance::flag $frequencies $values}
} -result [list {SUBRIX UNJUDGED} "$compliance_band_text, and the curve runs from 1e+09 Hz to 1e+13 Hz"]

test compliance-7.7 {the flag does not judge a curve that starts just below the band or ends just above it} -body {
    set low [compliance_decades 0.99e8 1]
    set high [compliance_decades 1.01e10 1]
    list [compliance_failure {::subrix::compliance::flag $low [compliance_power $low 0.5 -1.0]}] \
        [compliance_failure {::subrix::compliance::flag $high [compliance_power $high 0.5 -1.0]}]
} -result [list [list {SUBRIX UNJUDGED} "$compliance_band_text, and the curve runs from 9.9e+07 Hz to 9.9e+08 Hz"] \
    [list {SUBRIX UNJUDGED} "$compliance_band_text, and the curve runs from 1.01e+10 Hz to 1.01e+11 Hz"]]

test compliance-7.8 {the flag judges a sweep whose ends carry the round-off of ngspice} -body {
    # Take the ends as ngspice wrote them in a ladder run and one step above each.
    set frequencies [lreplace $compliance_frequencies end end 9.999999999999948e+10]
    set above [lreplace $compliance_frequencies end end 1.0000000000000002e+11]
    set below [lreplace $compliance_frequencies 0 0 9.999999999999999e+07]
    list [llength [::subrix::compliance::flag $frequencies [compliance_power $frequencies 0.5 -1.0]]] \
        [llength [::subrix::compliance::flag $above [compliance_power $above 0.5 -1.0]]] \
        [llength [::subrix::compliance::flag $below [compliance_power $below 0.5 -1.0]]]
} -result {61 61 61}

file delete -force $compliance_scratch
cleanupTests
