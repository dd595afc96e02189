# Tests of the uniform RC ladder

source [file join [file dirname [info script]] setup.tcl]

# Find the committed cases
set case_dir [file join $::test_dir cases ladder]
set committed [file join $case_dir ladder_n64.sp]
set generator [file join $case_dir generate.tcl]

# Set the case of record
set sections 64
set resistance 2000
set capacitance 20e-15
set pi [expr {acos(-1)}]

# Make a scratch folder with its own build folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scratch_root $::env(TMPDIR)
} else {
    set scratch_root /tmp
}
set scratch [file join $scratch_root subrix-ladder-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set saved_build_dir $::subrix::text::build_dir
set ::subrix::text::build_dir [file join $scratch build]
puts "ladder tests: scratch folder $scratch"

# Write a scratch file
proc ladder_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a file as bytes
proc ladder_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Give the message of a failing script
proc ladder_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# List the resistors and capacitors of a deck
#
# Gives a list of {name node node value}, one an element line.
proc ladder_elements {text letter} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^($letter\\S*)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s*\$" $line -> \
                name first second value]} {
            lappend found [list $name $first $second $value]
        }
    }
    return $found
}

# Sum the values of a list of elements
proc ladder_sum {elements} {
    set total 0.0
    foreach element $elements {
        set total [expr {$total + [lindex $element 3]}]
    }
    return $total
}

# Put a resistor in series with an admittance
#
# Gives y/(1 + r y) as {re im}, which is 0 for an open end without a
# division by zero.
proc ladder_series {real imaginary r} {
    set denominator_real [expr {1 + $r * $real}]
    set denominator_imaginary [expr {$r * $imaginary}]
    set size [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
    return [list \
        [expr {($real * $denominator_real + $imaginary * $denominator_imaginary) / $size}] \
        [expr {($imaginary * $denominator_real - $real * $denominator_imaginary) / $size}]]
}

# Give the exact input admittance of a discrete T ladder
#
# Works from the open far end towards the input. Each step puts the
# section's far half resistor in series with what lies beyond it, then its
# capacitor in parallel, then its near half resistor in series. Gives
# {re im} in siemens.
proc ladder_exact {count r c frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set half_r [expr {double($r) / (2 * $count)}]
    set section_c [expr {double($c) / $count}]
    set real 0.0
    set imaginary 0.0
    for {set index 0} {$index < $count} {incr index} {

        # Add the far half resistor
        lassign [ladder_series $real $imaginary $half_r] real imaginary

        # Add the shunt capacitor
        set imaginary [expr {$imaginary + $omega * $section_c}]

        # Add the near half resistor
        lassign [ladder_series $real $imaginary $half_r] real imaginary
    }
    return [list $real $imaginary]
}

# Evaluate the distributed line with complex numbers
#
# tanh z is taken as (exp(2z) - 1)/(exp(2z) + 1), a route independent of
# closed_form's.
proc ladder_complex_form {r c frequency} {
    set s [::math::complexnumbers::complex 0 [expr {2 * acos(-1) * $frequency}]]
    set theta [::math::complexnumbers::sqrt [::math::complexnumbers::* $s \
        [::math::complexnumbers::complex [expr {double($r) * $c}] 0]]]
    set twice [::math::complexnumbers::exp [::math::complexnumbers::* \
        [::math::complexnumbers::complex 2 0] $theta]]
    set one [::math::complexnumbers::complex 1 0]
    set tanh [::math::complexnumbers::/ [::math::complexnumbers::- $twice $one] \
        [::math::complexnumbers::+ $twice $one]]
    set root [::math::complexnumbers::sqrt [::math::complexnumbers::* $s \
        [::math::complexnumbers::complex [expr {double($c) / $r}] 0]]]
    set y [::math::complexnumbers::* $root $tanh]
    return [list [::math::complexnumbers::real $y] [::math::complexnumbers::imag $y]]
}

# Give the relative difference of two numbers
proc ladder_relative {value reference} {
    return [expr {abs(double($value) / $reference - 1)}]
}

# Read the rows of a result file as field lists
proc ladder_rows {path} {
    set rows {}
    foreach line [split [string trimright [::subrix::text::read_text $path] \n] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# Write a scratch result folder from edited rows
proc ladder_case {name rows {deck ""}} {
    set folder [file join $::scratch cases $name]
    if {$deck eq ""} {
        set deck [::subrix::text::read_text [file join $::case_dir good deck.sp]]
    }
    ladder_write [file join $folder deck.sp] $deck
    set lines {}
    foreach row $rows {
        lappend lines " [join $row {  }] "
    }
    ladder_write [file join $folder ladder_y.txt] "[join $lines \n]\n"
    return $folder
}

# Set y12 of one row to a multiple of |y11|
proc ladder_coupled {rows line ratio} {
    set index [expr {$line - 1}]
    set row [lindex $rows $index]
    set size [expr {hypot([lindex $row 1], [lindex $row 2])}]
    lset row 4 [format %.15e [expr {$ratio * $size}]]
    lset rows $index $row
    return $rows
}

# Read the committed good run
set good_rows [ladder_rows [file join $case_dir good ladder_y.txt]]

# ----------------------------------------------------------------------
puts "ladder tests: the generator and the committed deck"

test ladder-1.1 {the committed deck equals the generator's output byte for byte} -body {
    set fresh [file join $scratch generated ladder_n64.sp]
    file mkdir [file dirname $fresh]
    set printed [exec [info nameofexecutable] $generator $fresh]
    puts "ladder tests: generator printed: $printed"
    list [expr {[ladder_bytes $fresh] eq [ladder_bytes $committed]}] \
        [string match "subrix: wrote $fresh, *" $printed]
} -result {1 1}

test ladder-1.2 {the library gives the committed deck for the generator's arguments} -body {
    set text [::subrix::ladder::netlist $sections $resistance $capacitance \
        tests/cases/ladder/generate.tcl]
    expr {[encoding convertto utf-8 $text] eq [ladder_bytes $committed]}
} -result 1

test ladder-1.3 {the generator refuses a second argument} -body {
    set status [catch {exec [info nameofexecutable] $generator \
        [file join $scratch generated one.sp] [file join $scratch generated two.sp]} message]
    list $status [string match "*usage: tclsh tests/cases/ladder/generate.tcl ?OUTPUT?*" $message] \
        [file exists [file join $scratch generated one.sp]]
} -result {1 1 0}

test ladder-1.4 {the title line says the deck is generated and names its generators and the ladder} -body {
    set title [lindex [split [::subrix::text::read_text $committed] \n] 0]
} -result {Uniform RC ladder, N = 64, r = 2000 ohm, c = 2e-14 F, generated by tests/cases/ladder/generate.tcl with lib/subrix/ladder.tcl. This file is generated.}

# ----------------------------------------------------------------------
puts "ladder tests: the deck's elements and bench lines"

set committed_text [::subrix::text::read_text $committed]

# Allow the round-off of summing 64 values
#
# Each addition may round by half an ulp, 1.1e-16 relative, so a sum of 64
# shares may drift by 64 times that from the total.
set sum_round_off 1e-14

test ladder-2.1 {the deck has 2N ladder resistors and N capacitors that sum to r and c} -body {
    set resistors [ladder_elements $committed_text R]
    set capacitors [ladder_elements $committed_text C]
    set ladder_resistors [lsearch -all -inline -not -glob $resistors {* dummy *}]
    set dummy_resistors [lsearch -all -inline -glob $resistors {* dummy *}]
    puts "ladder tests: [llength $ladder_resistors] ladder resistors summing to\
        [ladder_sum $ladder_resistors] ohm, [llength $capacitors] capacitors summing to\
        [ladder_sum $capacitors] F"
    list [llength $ladder_resistors] [llength $capacitors] \
        [expr {[ladder_sum $ladder_resistors] == 2000}] \
        [expr {[ladder_relative [ladder_sum $capacitors] 20e-15] <= $sum_round_off}] \
        $dummy_resistors
} -result {128 64 1 1 {{Rdummy dummy 0 50}}}

test ladder-2.2 {each section is a T from the previous node to the next and the far end is open} -body {
    set elements {}
    foreach line [split $committed_text \n] {
        if {[regexp {^[RC]\S*\s} $line] && ![string match *dummy* $line]} {
            lappend elements [regexp -all -inline {\S+} $line]
        }
    }
    set problems {}
    for {set index 1} {$index <= $sections} {incr index} {
        set offset [expr {3 * ($index - 1)}]
        set wanted [list \
            [list Ra$index n[expr {$index - 1}] m$index 15.625] \
            [list C$index m$index 0 3.125e-16] \
            [list Rb$index m$index n$index 15.625]]
        if {[lrange $elements $offset [expr {$offset + 2}]] ne $wanted} {
            lappend problems [lrange $elements $offset [expr {$offset + 2}]]
        }
    }
    set far [regexp -all -line {^\S+\s+(\S+\s+)?n64(\s+\S+)?\s+\S+\s*$} $committed_text]
    list [llength $elements] $problems $far
} -result {192 {} 1}

test ladder-2.3 {the deck carries the bench lines} -body {
    set lines [split $committed_text \n]
    list [expr {".option gmin=1e-20" in $lines}] \
        [expr {"Vin n0 0 dc 0 ac 1 portnum 1 z0 50" in $lines}] \
        [expr {"Vdummy dummy 0 dc 0 ac 1 portnum 2 z0 50" in $lines}] \
        [regexp {Only one RF Port is found} $committed_text] \
        [expr {"set numdgt=15" in $lines}] \
        [expr {"sp dec 20 1e8 1e11" in $lines}] \
        [expr {"wrdata ladder_y.txt Y_1_1 Y_1_2" in $lines}] \
        [::subrix::deck::expectations $committed_text $committed]
} -result {1 1 1 1 1 1 1 {leak {} expect {{ladder_y.txt 61 6}}}}

test ladder-2.4 {a ladder of three sections splits unequal shares and names the library alone} -body {
    set text [::subrix::ladder::netlist 3 1000 1e-13]
    set resistors [lsearch -all -inline -not -glob [ladder_elements $text R] {* dummy *}]
    set capacitors [ladder_elements $text C]
    list [lindex [split $text \n] 0] [llength $resistors] [llength $capacitors] \
        [expr {[ladder_relative [ladder_sum $resistors] 1000] <= $sum_round_off}] \
        [expr {[ladder_relative [ladder_sum $capacitors] 1e-13] <= $sum_round_off}] \
        [lindex $resistors 0] [lindex $capacitors 0] [lindex $resistors end]
} -result {{Uniform RC ladder, N = 3, r = 1000 ohm, c = 1e-13 F, generated by lib/subrix/ladder.tcl. This file is generated.} 6 3 1 1 {Ra1 n0 m1 166.66666666666666} {C1 m1 0 3.3333333333333334e-14} {Rb3 m3 n3 166.66666666666666}}

test ladder-2.5 {one section and the limit of 10000 sections are accepted} -body {
    set one [::subrix::ladder::netlist 1 2000 20e-15]
    set most [::subrix::ladder::netlist 10000 2000 20e-15]
    list [lsearch -all -inline -not -glob [ladder_elements $one R] {* dummy *}] \
        [ladder_elements $one C] [llength [ladder_elements $most C]]
} -result {{{Ra1 n0 m1 1000} {Rb1 m1 n1 1000}} {{C1 m1 0 2e-14}} 10000}

test ladder-2.6 {a section count with a leading zero is read as a decimal} -body {
    llength [ladder_elements [::subrix::ladder::netlist 08 2000 20e-15] C]
} -result 8

# ----------------------------------------------------------------------
puts "ladder tests: refusals"

test ladder-3.1 {netlist refuses a section count of 0, -1 or 2.5} -body {
    list [ladder_failure {::subrix::ladder::netlist 0 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist -1 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 2.5 2000 20e-15}]
} -result {{subrix: netlist: section count '0' is not a positive integer} {subrix: netlist: section count '-1' is not a positive integer} {subrix: netlist: section count '2.5' is not a positive integer}}

test ladder-3.2 {netlist refuses a word, an empty count and a count past the limit} -body {
    list [ladder_failure {::subrix::ladder::netlist abc 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist {} 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 1e3 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 10001 2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 123456789012345678901 2000 20e-15}]
} -result {{subrix: netlist: section count 'abc' is not a positive integer} {subrix: netlist: section count '' is not a positive integer} {subrix: netlist: section count '1e3' is not a positive integer} {subrix: netlist: section count '10001' is above the limit of 10000} {subrix: netlist: section count '123456789012345678901' is above the limit of 10000}}

test ladder-3.3 {netlist refuses r = 0, a negative r and r that is not finite} -body {
    list [ladder_failure {::subrix::ladder::netlist 64 0 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 64 -2000 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 64 Inf 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 64 NaN 20e-15}]
} -result {{subrix: netlist: r '0' is not a positive finite number} {subrix: netlist: r '-2000' is not a positive finite number} {subrix: netlist: r 'Inf' is not a positive finite number} {subrix: netlist: r 'NaN' is not a positive finite number}}

test ladder-3.4 {netlist refuses c = -1, c = abc and c = 0} -body {
    list [ladder_failure {::subrix::ladder::netlist 64 2000 -1}] \
        [ladder_failure {::subrix::ladder::netlist 64 2000 abc}] \
        [ladder_failure {::subrix::ladder::netlist 64 2000 0}]
} -result {{subrix: netlist: c '-1' is not a positive finite number} {subrix: netlist: c 'abc' is not a positive finite number} {subrix: netlist: c '0' is not a positive finite number}}

test ladder-3.5 {netlist takes the least r that halves to a positive value as one section and refuses it split in two or halved} -body {
    set one [::subrix::ladder::netlist 1 1e-323 20e-15]
    list [lsearch -all -inline -not -glob [ladder_elements $one R] {* dummy *}] \
        [ladder_failure {::subrix::ladder::netlist 2 1e-323 20e-15}] \
        [ladder_failure {::subrix::ladder::netlist 1 5e-324 20e-15}]
} -match glob -result {{{Ra1 n0 m1 5e-324} {Rb1 m1 n1 5e-324}} {subrix: netlist: r/(2N) or c/N rounds to zero for r = * ohm, c = 2e-14 F and N = 2} {subrix: netlist: r/(2N) or c/N rounds to zero for r = * ohm, c = 2e-14 F and N = 1}}

test ladder-3.6 {netlist refuses a script name with a line break} -body {
    ladder_failure {::subrix::ladder::netlist 64 2000 20e-15 "one\ntwo"}
} -result "subrix: netlist: script 'one\ntwo' must be one line"

test ladder-3.7 {netlist takes the least c as one section and refuses it split in two} -body {
    set one [::subrix::ladder::netlist 1 2000 5e-324]
    list [ladder_elements $one C] \
        [ladder_failure {::subrix::ladder::netlist 2 2000 5e-324}]
} -match glob -result {{{C1 m1 0 5e-324}} {subrix: netlist: r/(2N) or c/N rounds to zero for r = 2000.0 ohm, c = * F and N = 2}}

# ----------------------------------------------------------------------
puts "ladder tests: breakpoint and closed form"

test ladder-4.1 {breakpoint gives 3/(2 pi r c), 11.9 GHz for the case of record} -body {
    set breakpoint [::subrix::ladder::breakpoint $resistance $capacitance]
    puts "ladder tests: fb = $breakpoint Hz"
    list [expr {[ladder_relative $breakpoint 11.93662073189215e9] <= 1e-12}] \
        [format %.3g $breakpoint]
} -result {1 1.19e+10}

test ladder-4.2 {closed_form at 1 MHz gives Im/omega = c and Re = omega^2 r c^2/3} -body {
    set frequency 1e6
    set omega [expr {2 * $pi * $frequency}]
    lassign [::subrix::ladder::closed_form $resistance $capacitance $frequency] real imaginary
    set c_error [ladder_relative [expr {$imaginary / $omega}] $capacitance]
    set g_error [ladder_relative $real [expr {$omega ** 2 * $resistance * $capacitance ** 2 / 3}]]
    puts "ladder tests: closed form at 1 MHz, Im/omega off c by $c_error, Re off omega^2 r c^2/3 by $g_error"
    list [expr {$c_error <= 1e-7}] [expr {$g_error <= 1e-7}]
} -result {1 1}

test ladder-4.3 {closed_form at 0.1 GHz follows the series to the second term} -body {
    set frequency 1e8
    set omega [expr {2 * $pi * $frequency}]
    set w [expr {$omega * $resistance * $capacitance}]
    lassign [::subrix::ladder::closed_form $resistance $capacitance $frequency] real imaginary
    set c_hand [expr {$capacitance * (1 - 2 * $w ** 2 / 15)}]
    set g_hand [expr {$omega ** 2 * $resistance * $capacitance ** 2 / 3 * (1 - 17 * $w ** 2 / 105)}]
    list [expr {[ladder_relative [expr {$imaginary / $omega}] $c_hand] <= 1e-7}] \
        [expr {[ladder_relative $real $g_hand] <= 1e-7}]
} -result {1 1}

test ladder-4.4 {closed_form at 1 THz and above tends to sqrt(omega c/(2 r)) on both parts} -body {
    set results {}
    foreach frequency {1e12 1e14 1e20} {
        set limit [expr {sqrt(2 * $pi * $frequency * $capacitance / (2 * $resistance))}]
        lassign [::subrix::ladder::closed_form $resistance $capacitance $frequency] real imaginary
        lappend results [expr {[ladder_relative $real $limit] <= 1e-8
            && [ladder_relative $imaginary $limit] <= 1e-8}]
    }
    set results
} -result {1 1 1}

test ladder-4.5 {closed_form agrees with complex arithmetic on both sides of its series limit} -body {
    set switch [expr {1 / (4 * $pi * $resistance * $capacitance)}]
    set worst 0
    foreach frequency [list 1e8 1e9 [expr {$switch * (1 - 1e-9)}] [expr {$switch * (1 + 1e-9)}] \
            1.2589254117941673e10 1e11] {
        lassign [::subrix::ladder::closed_form $resistance $capacitance $frequency] real imaginary
        lassign [ladder_complex_form $resistance $capacitance $frequency] complex_real complex_imaginary
        set worst [expr {max($worst, [ladder_relative $real $complex_real],
            [ladder_relative $imaginary $complex_imaginary])}]
    }
    puts "ladder tests: closed form against complex arithmetic, worst relative difference $worst"
    expr {$worst <= 1e-11}
} -result 1

test ladder-4.6 {closed_form and breakpoint refuse a frequency, r or c that is not positive and finite} -body {
    list [ladder_failure {::subrix::ladder::closed_form 2000 20e-15 0}] \
        [ladder_failure {::subrix::ladder::closed_form 2000 20e-15 -1e9}] \
        [ladder_failure {::subrix::ladder::closed_form 2000 20e-15 high}] \
        [ladder_failure {::subrix::ladder::closed_form 2000 20e-15 Inf}] \
        [ladder_failure {::subrix::ladder::closed_form 0 20e-15 1e9}] \
        [ladder_failure {::subrix::ladder::closed_form 2000 NaN 1e9}] \
        [ladder_failure {::subrix::ladder::breakpoint 0 20e-15}] \
        [ladder_failure {::subrix::ladder::breakpoint 2000 abc}]
} -result {{subrix: closed_form: frequency '0' is not a positive finite number} {subrix: closed_form: frequency '-1e9' is not a positive finite number} {subrix: closed_form: frequency 'high' is not a positive finite number} {subrix: closed_form: frequency 'Inf' is not a positive finite number} {subrix: closed_form: r '0' is not a positive finite number} {subrix: closed_form: c 'NaN' is not a positive finite number} {subrix: breakpoint: r '0' is not a positive finite number} {subrix: breakpoint: c 'abc' is not a positive finite number}}

test ladder-4.7 {closed_form and breakpoint refuse a product out of range and take one just inside} -body {
    list [llength [::subrix::ladder::closed_form 1e100 1e100 1e100]] \
        [ladder_failure {::subrix::ladder::closed_form 1e200 1e200 1e9}] \
        [ladder_failure {::subrix::ladder::closed_form 1e-200 1e-200 1e-9}] \
        [expr {[::subrix::ladder::breakpoint 1e150 1e150] > 0}] \
        [ladder_failure {::subrix::ladder::breakpoint 1e200 1e200}] \
        [ladder_failure {::subrix::ladder::breakpoint 1e-200 1e-200}]
} -result {2 {subrix: closed_form: r 1e+200 ohm times c 1e+200 F at 1000000000.0 Hz is out of the range of a double} {subrix: closed_form: r 1e-200 ohm times c 1e-200 F at 1e-9 Hz is out of the range of a double} 1 {subrix: breakpoint: r 1e+200 ohm times c 1e+200 F is out of the range of a double} {subrix: breakpoint: r 1e-200 ohm times c 1e-200 F is out of the range of a double}}

# ----------------------------------------------------------------------
puts "ladder tests: an ngspice run of the committed deck"

# Run the committed deck once
#
# The cases below read the run. A run that fails leaves run empty, and
# each of them then fails on the missing data.
set run {}
set started [clock milliseconds]
if {[catch {::subrix::ladder::simulate $committed_text} run_message]} {
    puts "ladder tests: the run of $committed failed: $run_message"
} else {
    set run $run_message
    puts "ladder tests: ran $committed in [expr {[clock milliseconds] - $started}] ms\
        from an empty cache"
}

# Pick the grid point nearest fb on a log scale
set near_fb_row ""
if {$run ne ""} {
    set breakpoint [::subrix::ladder::breakpoint $resistance $capacitance]
    set distance Inf
    set row 0
    foreach frequency [dict get $run freq] {
        set here [expr {abs(log10($frequency / $breakpoint))}]
        if {$here < $distance} {
            set distance $here
            set near_fb_row $row
        }
        incr row
    }
}

# Give y11 and the closed form at the point nearest fb
proc ladder_near_fb {} {
    set frequency [lindex [dict get $::run freq] $::near_fb_row]
    set measured [lindex [dict get $::run y11] $::near_fb_row]
    set formula [::subrix::ladder::closed_form $::resistance $::capacitance $frequency]
    return [list $frequency $measured $formula]
}

test ladder-5.1 {the run gives c = 20 fF within 0.1 % as Im(y11)/omega at 0.1 GHz} -body {
    set frequency [lindex [dict get $run freq] 0]
    set measured [expr {[lindex [dict get $run y11] 0 1] / (2 * $pi * $frequency)}]
    set error [expr {$measured / $capacitance - 1}]
    puts "ladder tests: Im(y11)/omega at $frequency Hz is $measured F, [format %+.4f [expr {100 * $error}]] %"
    list [llength [dict get $run freq]] [expr {abs($error) <= 1e-3}]
} -result {61 1}

test ladder-5.2 {y11 at the grid point nearest fb, 12.59 GHz, matches the closed form within 1 % in magnitude} -body {
    lassign [ladder_near_fb] frequency measured formula
    set error [expr {hypot([lindex $measured 0], [lindex $measured 1])
        / hypot([lindex $formula 0], [lindex $formula 1]) - 1}]
    puts "ladder tests: |y11| at $frequency Hz off the closed form by [format %+.3f [expr {100 * $error}]] %"
    list [format %.4g $frequency] [expr {abs($error) <= 0.01}]
} -result {1.259e+10 1}

test ladder-5.3 {y11 at the grid point nearest fb matches the closed form within 1 % in Re} -body {
    lassign [ladder_near_fb] frequency measured formula
    set error [expr {[lindex $measured 0] / [lindex $formula 0] - 1}]
    puts "ladder tests: Re(y11) at $frequency Hz off the closed form by [format %+.3f [expr {100 * $error}]] %"
    expr {abs($error) <= 0.01}
} -result 1

test ladder-5.4 {y11 at the grid point nearest fb matches the closed form within 1 % in Im} -body {
    lassign [ladder_near_fb] frequency measured formula
    set error [expr {[lindex $measured 1] / [lindex $formula 1] - 1}]
    puts "ladder tests: Im(y11) at $frequency Hz off the closed form by [format %+.3f [expr {100 * $error}]] %"
    expr {abs($error) <= 0.01}
} -result 1

test ladder-5.5 {the run equals the exact admittance of the 64-section ladder at every point} -body {
    set worst 0
    foreach frequency [dict get $run freq] measured [dict get $run y11] {
        set exact [ladder_exact $sections $resistance $capacitance $frequency]
        set difference [expr {hypot([lindex $measured 0] - [lindex $exact 0],
            [lindex $measured 1] - [lindex $exact 1]) / hypot([lindex $exact 0], [lindex $exact 1])}]
        set worst [expr {max($worst, $difference)}]
    }
    puts "ladder tests: run against the exact 64-section ladder, worst relative difference $worst"
    expr {$worst <= 1e-9}
} -result 1

# Give the low-frequency series resistance of the T ladder
#
# Below fb each capacitor charges through the resistance from the input to
# its middle node, R(k) = r/(2N) + (k - 1) r/N, and two capacitors j and k
# share the part up to the nearer one. Re(y11) is then omega^2 (c/N)^2 times
# the sum of R(min(j, k)) over all pairs, which is omega^2 c^2 R_e with
# R_e = r/(2N) + r (N - 1) N (2N - 1)/(6 N^3) = (r/3)(1 + 1/(2 N^2)), to the
# order of (omega r c)^2.
set series_resistance [expr {$resistance / (2.0 * $sections) + $resistance * ($sections - 1)
    * $sections * (2 * $sections - 1) / (6.0 * $sections ** 3)}]

test ladder-5.6 {Re(y11) at 0.1 GHz equals the hand value of the discrete ladder} -body {
    set frequency [lindex [dict get $run freq] 0]
    set omega [expr {2 * $pi * $frequency}]
    set hand [expr {$omega ** 2 * $capacitance ** 2 * $series_resistance}]
    set measured [lindex [dict get $run y11] 0 0]
    puts "ladder tests: Re(y11) at $frequency Hz is $measured S against $hand S by\
        omega^2 c^2 R_e with R_e = $series_resistance ohm, r/3 times\
        [format %.6f [expr {3 * $series_resistance / $resistance}]],\
        [format %+.4f [expr {100 * ($measured / $hand - 1)}]] %"
    list [format %.6f [expr {3 * $series_resistance / $resistance}]] \
        [expr {[ladder_relative $measured $hand] <= 1e-3}]
} -result {1.000122 1}

test ladder-5.7 {y12 of the run is negligible against y11} -body {
    lassign [::subrix::ladder::coupling [dict get $run freq] [dict get $run y11] \
        [dict get $run y12]] ratio line
    puts "ladder tests: largest |y12|/|y11| is $ratio at line $line"
    expr {$ratio <= $::subrix::ladder::coupling_bound}
} -result 1

test ladder-5.8 {a second run of the deck comes from the cache, which is keyed on the simulator} -body {
    set before $::subrix::pool::run_count
    set again [::subrix::ladder::simulate $committed_text]
    set folder [file join $::subrix::text::build_dir cache]
    set decks [glob -directory $folder */deck.sp]
    set lines [split [::subrix::text::read_text [lindex $decks 0]] \n]
    list [expr {$::subrix::pool::run_count - $before}] [expr {$again eq $run}] \
        [llength $decks] [string match "* simulator ngspice-*" [lindex $lines 1]] \
        [string match "* sha256 * */.spiceinit" [lindex $lines 2]]
} -result {0 1 1 1 1}

test ladder-5.9 {simulate fails on an empty deck and on a deck that ngspice refuses} -body {
    set broken [string map {"sp dec 20 1e8 1e11" "sp dec 20 1e8 1e11\nalter vnone dc = 1"} \
        $committed_text]
    list [ladder_failure {::subrix::ladder::simulate " \n"}] \
        [ladder_failure {::subrix::ladder::simulate $broken}]
} -match glob -result {{subrix: simulate: the deck text is empty} {subrix: ngspice run of */deck.sp failed: *no such device or model name vnone*}}

# Bound the run against the line over the sweep
#
# The image admittance of a T is the line's over sqrt(1 + s r c/(4 N^2)), so
# where tanh is near 1 the run's Re and Im part from the line by about
# omega r c/(8 N^2) relative, 7.7e-4 at 100 GHz. At 0.1 GHz Re is off by
# 1/(2 N^2), 1.2e-4.
test ladder-5.10 {the run is within 1e-3 of the closed form in Re and Im over the sweep, the worst at 100 GHz} -body {
    set worst 0
    set worst_frequency ""
    foreach frequency [dict get $run freq] measured [dict get $run y11] {
        set formula [::subrix::ladder::closed_form $resistance $capacitance $frequency]
        foreach part {0 1} {
            set difference [ladder_relative [lindex $measured $part] [lindex $formula $part]]
            if {$difference > $worst} {
                set worst $difference
                set worst_frequency $frequency
                set worst_part [lindex {Re Im} $part]
            }
        }
    }
    puts "ladder tests: run against the closed form, worst relative difference\
        [format %.3e $worst] in $worst_part at $worst_frequency Hz"
    list [expr {$worst <= 1e-3}] [format %.4g $worst_frequency]
} -result {1 1e+11}

# ----------------------------------------------------------------------
puts "ladder tests: read on committed and edited result folders"

test ladder-6.1 {read gives the committed good run} -body {
    set data [::subrix::ladder::read [file join $case_dir good]]
    list [llength [dict get $data freq]] [lindex [dict get $data freq] 0] \
        [lindex [dict get $data y11] 0] [lindex [dict get $data y12] end] \
        [lindex [dict get $data freq] end]
} -result {61 1.000000000000000e+08 {1.052778639648717e-07 1.256531221494044e-05} {0.000000000000000e+00 0.000000000000000e+00} 9.999999999999948e+10}

test ladder-6.2 {read fails on a garbled field and names the file} -body {
    ladder_failure {::subrix::ladder::read [file join $case_dir garbled]}
} -result "subrix: [file join $case_dir garbled ladder_y.txt] line 2 column 3 is not a number (1.4O9820474409727e-05)"

test ladder-6.3 {read fails on a short file and names the file} -body {
    ladder_failure {::subrix::ladder::read [file join $case_dir short]}
} -result "subrix: [file join $case_dir short ladder_y.txt] has 60 rows, expected 61 (the file ends at line 60)"

test ladder-6.4 {read fails on a missing result file and names the file} -body {
    ladder_failure {::subrix::ladder::read [file join $case_dir missing]}
} -result "subrix: [file join $case_dir missing ladder_y.txt] does not exist"

test ladder-6.5 {read fails on a folder without a deck} -body {
    file mkdir [file join $scratch cases empty]
    ladder_failure {::subrix::ladder::read [file join $scratch cases empty]}
} -result "subrix: [file join $scratch cases empty deck.sp] does not exist"

test ladder-6.6 {read fails on a file with a row too many} -body {
    set folder [ladder_case long [concat $good_rows [list [lindex $good_rows end]]]]
    ladder_failure {::subrix::ladder::read $folder}
} -result "subrix: [file join $scratch cases long ladder_y.txt] has 62 rows, expected 61 (the file ends at line 62)"

test ladder-6.7 {read fails on a deck that is not the ladder bench} -body {
    set rows_deck "Test deck\n* expect ladder_y.txt 60 6\n.end\n"
    set name_deck "Test deck\n* expect other_y.txt 61 6\n.end\n"
    set two_deck "Test deck\n* expect ladder_y.txt 61 6\n* expect other_y.txt 61 6\n.end\n"
    set leak_deck "Test deck\n* leak cold_leak.txt 1 8 cold_stop.txt 4\n* expect ladder_y.txt 61 6\n.end\n"
    set messages {}
    foreach {name deck} [list rows $rows_deck name $name_deck two $two_deck leak $leak_deck] {
        set folder [ladder_case deck_$name $good_rows $deck]
        lappend messages [ladder_failure {::subrix::ladder::read $folder}]
    }
    set messages
} -match glob -result {{*deck_rows/deck.sp does not expect ladder_y.txt alone with 61 rows of 6 columns, so it is not a ladder bench deck} {*deck_name/deck.sp does not expect*} {*deck_two/deck.sp does not expect*} {*deck_leak/deck.sp does not expect*}}

test ladder-6.8 {read fails on a frequency that repeats or falls} -body {
    set repeat $good_rows
    set row [lindex $repeat 30]
    lset row 0 [lindex $repeat 29 0]
    lset row 3 [lindex $repeat 29 0]
    lset repeat 30 $row
    set fall $good_rows
    set row [lindex $fall 30]
    lset row 0 [lindex $fall 28 0]
    lset row 3 [lindex $fall 28 0]
    lset fall 30 $row
    list [ladder_failure {::subrix::ladder::read [ladder_case repeat $repeat]}] \
        [ladder_failure {::subrix::ladder::read [ladder_case fall $fall]}]
} -match glob -result {{*repeat/ladder_y.txt line 31 has frequency 2.818382931264447e+09 Hz, not above 2.818382931264447e+09 Hz of line 30} {*fall/ladder_y.txt line 31 has frequency 2.511886431509574e+09 Hz, not above 2.818382931264447e+09 Hz of line 30}}

# Move the first or last frequency by a factor
proc ladder_moved {index factor} {
    set rows $::good_rows
    set row [lindex $rows $index]
    set frequency [format %.15e [expr {[lindex $row 0] * $factor}]]
    lset row 0 $frequency
    lset row 3 $frequency
    lset rows $index $row
    return $rows
}

test ladder-6.9 {read accepts sweep ends within 1e-9 and refuses them just past} -body {
    list [dict size [::subrix::ladder::read [ladder_case start_in [ladder_moved 0 [expr {1 - 5e-10}]]]]] \
        [ladder_failure {::subrix::ladder::read [ladder_case start_out [ladder_moved 0 [expr {1 + 2e-9}]]]}] \
        [dict size [::subrix::ladder::read [ladder_case stop_in [ladder_moved end [expr {1 + 5e-10}]]]]] \
        [ladder_failure {::subrix::ladder::read [ladder_case stop_out [ladder_moved end [expr {1 - 2e-9}]]]}]
} -match glob -result {3 {*start_out/ladder_y.txt sweeps 1.000000002000000e+08 to 9.999999999999948e+10 Hz, expected 1e8 to 1e11 Hz} 3 {*stop_out/ladder_y.txt sweeps 1.000000000000000e+08 to 9.999999979999948e+10 Hz, expected 1e8 to 1e11 Hz}}

test ladder-6.10 {read accepts y12 just under its bound and refuses it just past} -body {
    set bound $::subrix::ladder::coupling_bound
    set under [ladder_coupled $good_rows 20 [expr {$bound * (1 - 1e-6)}]]
    set over [ladder_coupled $good_rows 20 [expr {$bound * (1 + 1e-6)}]]
    list [dict size [::subrix::ladder::read [ladder_case y12_under $under]]] \
        [ladder_failure {::subrix::ladder::read [ladder_case y12_over $over]}]
} -match glob -result {3 {*y12_over/ladder_y.txt line 20 has |y12| at 1e-12 of |y11|, above the bound of 1e-12, so port 2 is not isolated from the ladder}}

test ladder-6.11 {read names the line of the larger y12 in either order} -body {
    set bound $::subrix::ladder::coupling_bound
    set first [ladder_coupled [ladder_coupled $good_rows 5 [expr {5 * $bound}]] 40 [expr {3 * $bound}]]
    set second [ladder_coupled [ladder_coupled $good_rows 5 [expr {3 * $bound}]] 40 [expr {5 * $bound}]]
    list [ladder_failure {::subrix::ladder::read [ladder_case larger_first $first]}] \
        [ladder_failure {::subrix::ladder::read [ladder_case larger_second $second]}]
} -match glob -result {{*larger_first/ladder_y.txt line 5 has |y12| at 5e-12 of |y11|*} {*larger_second/ladder_y.txt line 40 has |y12| at 5e-12 of |y11|*}}

test ladder-6.12 {read fails on a NaN and on a zero y11} -body {
    set nan $good_rows
    lset nan 10 2 nan
    set zero $good_rows
    lset zero 10 1 0.000000000000000e+00
    lset zero 10 2 0.000000000000000e+00
    list [ladder_failure {::subrix::ladder::read [ladder_case nan $nan]}] \
        [ladder_failure {::subrix::ladder::read [ladder_case zero $zero]}]
} -match glob -result {{*nan/ladder_y.txt line 11 column 3 is not finite (nan)} {*zero/ladder_y.txt line 11 has y11 = 0 at 3.162277660168376e+08 Hz, so y12 cannot be weighed against it}}

test ladder-6.13 {coupling picks the greater ratio in either order and the first on a tie} -body {
    set frequencies {1 2 3}
    set y11 {{1 0} {0 2} {3 4}}
    list [::subrix::ladder::coupling $frequencies $y11 {{0 0} {0 4e-12} {3e-12 0}}] \
        [::subrix::ladder::coupling $frequencies $y11 {{0 0} {0 2e-12} {0 1e-11}}] \
        [::subrix::ladder::coupling $frequencies $y11 {{1e-12 0} {2e-12 0} {0 0}}]
} -result {{2e-12 2} {2e-12 3} {1e-12 1}}

test ladder-6.14 {coupling fails on empty or unequal lists and on a zero y11} -body {
    list [ladder_failure {::subrix::ladder::coupling {} {} {}}] \
        [ladder_failure {::subrix::ladder::coupling {1 2} {{1 0} {1 0}} {{0 0}}}] \
        [ladder_failure {::subrix::ladder::coupling {1 2} {{1 0} {0 0}} {{0 0} {0 0}}}]
} -result {{subrix: coupling needs one y11 and one y12 a frequency, got 0 frequencies, 0 y11 and 0 y12 values} {subrix: coupling needs one y11 and one y12 a frequency, got 2 frequencies, 2 y11 and 1 y12 values} {subrix: y11 is zero at 2 Hz, so y12 cannot be weighed against it}}

# ----------------------------------------------------------------------
puts "ladder tests: keying a deck for the cache"

# Find the kit's init file by hand
set init_file [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]

test ladder-7.1 {keyed inserts exactly the simulator and init file lines after the title} -body {
    set keyed [::subrix::ladder::keyed $committed_text]
    set lines [split $keyed \n]
    set version [lindex [split [string trim [exec ngspice -v] "* \n"] \n] 0]
    puts "ladder tests: keyed lines [lindex $lines 1] and [lindex $lines 2]"
    list [expr {[join [lreplace $lines 1 2] \n] eq $committed_text}] \
        [expr {[llength $lines] - [llength [split $committed_text \n]]}] \
        [string match "ngspice-*" $version] \
        [expr {[lindex $lines 1] eq "* simulator [string trim $version]"}] \
        [expr {[lindex $lines 2] eq "* sha256 [::sha2::sha256 -hex -filename $init_file] $init_file"}] \
        [expr {[lindex $lines 0] eq [lindex [split $committed_text \n] 0]}]
} -result {1 2 1 1 1 1}

test ladder-7.2 {keyed puts the lines after a bare title and keeps a final line break} -body {
    set bare [split [::subrix::ladder::keyed "Bare title"] \n]
    set ended [split [::subrix::ladder::keyed "Short deck\n.end\n"] \n]
    list [llength $bare] [lindex $bare 0] [string match "\\* simulator *" [lindex $bare 1]] \
        [llength $ended] [lindex $ended 0] [lrange $ended 3 end]
} -result {3 {Bare title} 1 5 {Short deck} {.end {}}}

test ladder-7.3 {simulate runs the keyed text, so the cached deck equals it} -body {
    set decks [glob -directory [file join $::subrix::text::build_dir cache] */deck.sp]
    set found 0
    foreach deck $decks {
        if {[::subrix::text::read_text $deck] eq [::subrix::ladder::keyed $committed_text]} {
            incr found
        }
    }
    set found
} -result 1

test ladder-7.4 {keyed fails on an empty text, a missing init file and a missing simulator} -setup {
    set saved_root $::env(PDK_ROOT)
    set saved_ngspice $::subrix::deck::ngspice
    file mkdir [file join $scratch empty_pdk]
} -body {
    set messages [list [ladder_failure {::subrix::ladder::keyed " \n"}]]
    set ::env(PDK_ROOT) [file join $scratch empty_pdk]
    lappend messages [ladder_failure {::subrix::ladder::keyed $committed_text}]
    set ::env(PDK_ROOT) $saved_root
    set ::subrix::deck::ngspice absent-ngspice
    lappend messages [ladder_failure {::subrix::ladder::keyed $committed_text}]
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
    set ::subrix::deck::ngspice $saved_ngspice
} -match glob -result {{subrix: keyed: the deck text is empty} {subrix: init file */empty_pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit of kit 'ihp-sg13g2' does not exist} {subrix: simulator 'absent-ngspice' is not on PATH}}

# Remove the scratch folder
file delete -force $scratch
set ::subrix::text::build_dir $saved_build_dir

cleanupTests
