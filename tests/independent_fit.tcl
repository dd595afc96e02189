# Tcl half of the independent fit

# Usage
#
# tclsh tests/independent_fit.tcl CASE runs the first cycle's regressions of
# lib/subrix/substrate.tcl on a case of write_case.tcl, with no correction
# term. It prints progress lines that start with "independent_fit:" and one
# "name = value" line a figure, which tests/independent_fit.py compares with
# its own fit.

# Load the project
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require subrix

# Print a progress line
proc say {text} {
    puts "independent_fit: $text"
    flush stdout
}

# Print a figure at full precision
proc figure {name value} {
    puts "$name = [format %.17g $value]"
    flush stdout
}

# Name a figure of one bias
proc bias_name {prefix bias} {
    return ${prefix}_[format %g $bias]
}

# Read the case file
#
# Gives a dict with biases (in file order), freq and basis (each bias to a
# list of {re im} pairs). Every bias must hold the frequencies of the first
# one, in the same order.
proc read_case {path} {
    if {![file isfile $path]} {
        error "case file $path does not exist"
    }
    set lines [split [::subrix::text::read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a title, a header and data"
    }

    # Check the title and the header
    if {![string match "#*generated*" [lindex $lines 0]]} {
        error "$path line 1 is not the title of a generated case"
    }
    set header [::csv::split [lindex $lines 1]]
    if {$header ne {vsc_v freq_hz re_b_s im_b_s}} {
        error "$path line 2 is '[lindex $lines 1]', not the header vsc_v,freq_hz,re_b_s,im_b_s"
    }

    # Group the rows by bias
    set biases {}
    set freq {}
    set basis {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 4} {
            error "$path line $number has [llength $fields] fields, expected 4"
        }
        ::subrix::regress::check_vector "$path line $number" $fields 4
        lassign $fields bias frequency real imaginary
        set key [lsearch -inline -exact $biases $bias]
        if {$key eq {}} {
            if {[lsearch -real $biases $bias] >= 0} {
                error "$path line $number writes bias $bias V in a second form"
            }
            lappend biases $bias
            dict set basis $bias {}
            dict set freq $bias {}
        } elseif {$bias ne [lindex $biases end]} {
            error "$path line $number returns to bias $bias V after [lindex $biases end] V"
        }
        dict lappend freq $bias $frequency
        dict lappend basis $bias [list $real $imaginary]
    }

    # Hold the biases to the alternation of fitted and unseen ones
    if {[llength $biases] < 5 || [llength $biases] % 2 == 0} {
        error "$path holds [llength $biases] biases, the bench needs an odd count of 5 or more"
    }

    # Hold every bias to the frequencies of the first
    set first [lindex $biases 0]
    set reference [dict get $freq $first]
    set previous 0.0
    foreach frequency $reference {
        if {!($frequency > $previous)} {
            error "$path frequency $frequency Hz at Vsc = $first V is not above $previous Hz"
        }
        set previous $frequency
    }
    foreach bias $biases {
        set points [dict get $freq $bias]
        if {[llength $points] != [llength $reference]} {
            error "$path has [llength $points] frequencies at Vsc = $bias V and\
                [llength $reference] at $first V"
        }
        foreach frequency $points expected $reference {
            if {$frequency != $expected} {
                error "$path has $frequency Hz at Vsc = $bias V where $first V has $expected Hz"
            }
        }
        ::subrix::ydata::check_complex "basis at Vsc = $bias V" [dict get $basis $bias]
    }
    return [dict create biases $biases freq $reference basis $basis]
}

# Take the case path
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/independent_fit.tcl CASE"
    exit 2
}
set case_path [lindex $argv 0]

# Read the case
if {[catch {read_case $case_path} case]} {
    regsub {^subrix: } $case {} case
    puts stderr "independent_fit: $case"
    exit 1
}
set biases [dict get $case biases]
set frequencies [dict get $case freq]
say "read $case_path, [llength $biases] biases and [llength $frequencies] frequencies"

# Pick the fitted points as the extraction does
lassign [::subrix::ydata::bias_sets $biases] fitted unseen
set fitted_frequencies [::subrix::ydata::pick $frequencies 0]
set data {}
foreach bias $fitted {
    dict set data $bias [::subrix::ydata::pick [dict get $case basis $bias] 0]
}
say "fitting Vsc [join $fitted { }] V at [llength $fitted_frequencies] frequencies\
    from [format %g [lindex $fitted_frequencies 0]] Hz"

# Print the branch settings
set settings $::subrix::substrate::settings
set fraction [dict get $settings -branch_fraction]
set least [dict get $settings -branch_least]
figure branch_fraction $fraction
figure branch_least $least

# Choose each lumped branch with no correction term
set branches {}
foreach bias $fitted {
    dict set branches $bias [::subrix::substrate::branch $fitted_frequencies \
        [dict get $data $bias] 0.0 0.0 $fraction $least]
}

# Regress each bias line and then Ctot against tau_js
set solution [::subrix::substrate::regressions $fitted_frequencies $fitted $data $branches 0.0 0.0]
set totals {}
foreach bias $fitted {
    set line [dict get $solution lines $bias]
    say "Vsc $bias V: lumped branch of [dict get $branches $bias] points,\
        worst residual [format %.3g [expr {100.0 * [dict get $line worst]}]] % of Ctot"
    figure [bias_name branch $bias] [dict get $branches $bias]
    figure [bias_name ctot $bias] [dict get $line Ctot]
    figure [bias_name tau_js $bias] [dict get $line tau_js]
    lappend totals [dict get $line Ctot]
}
figure rsux [dict get $solution Rsux]
figure cz [dict get $solution Cz]

# Fit the junction law to Ctot
set law [::subrix::regress::junction_law $fitted $totals]
say "junction law rms [format %.3g [dict get $law rms]] in log C"
figure cjs [dict get $law cjs]
figure vds [dict get $law vds]
figure zs [dict get $law zs]
