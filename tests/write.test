# Tests of the view, table and report writers

source [file join [file dirname [info script]] setup.tcl]

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set write_scratch_root $::env(TMPDIR)
} else {
    set write_scratch_root /tmp
}
set write_scratch [file join $write_scratch_root subrix-write-test-[pid]]
file delete -force $write_scratch
file mkdir $write_scratch
puts "write tests: scratch folder $write_scratch"

# Give the message of a failing script
proc write_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Check two numbers within a tolerance
proc write_close {left right tolerance} {
    return [expr {abs($left - $right) <= $tolerance}]
}

# Read a scratch file
proc write_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Give the card of a small model
#
# The values are doubles, as the kit reader gives them.
proc write_card {} {
    return [dict create cjs 1.5e-15 vds 0.46 zs 0.23 Rsu 400.0 Csu 21.5e-15 Cscp 0.0 Rcx 74.0]
}

# Give extracted values equal to the card
proc write_extracted {} {
    return [dict create cjs 1.5e-15 vds 0.46 zs 0.23 Rsu 400.0 Csu 21.5e-15 Cscp 0.0]
}

puts "write tests: card errors against hand calculations"

test write-1.1 {card_errors gives 2 % for cjs 1.53 fF against the card's 1.5 fF} -body {
    set errors [::subrix::write::card_errors [write_card] \
        [dict replace [write_extracted] cjs 1.53e-15] 1.5e-15]
    list [write_close [dict get $errors cjs] 2.0 1e-9] [dict get $errors Rsu] [dict get $errors Cscp]
} -result {1 0.0 0.0}

test write-1.2 {card_errors gives 5 % for Rsu 380 against the card's 400, written as integers} -body {
    # Whole numbers typed by hand are Tcl integers, and 380 / 400 must not
    # become an integer division.
    set card [dict replace [write_card] Rsu 400]
    set errors [::subrix::write::card_errors $card [dict replace [write_extracted] Rsu 380] 1.5e-15]
    write_close [dict get $errors Rsu] 5.0 1e-9
} -result 1

test write-1.3 {card_errors gives 5 % for Rsu 380.0 against the card's 400.0} -body {
    set errors [::subrix::write::card_errors [write_card] \
        [dict replace [write_extracted] Rsu 380.0] 1.5e-15]
    write_close [dict get $errors Rsu] 5.0 1e-9
} -result 1

test write-1.4 {card_errors gives 2 % for Cscp 0.03 fF against a Ctot(0) of 1.5 fF} -body {
    set errors [::subrix::write::card_errors [write_card] \
        [dict replace [write_extracted] Cscp 0.03e-15] 1.5e-15]
    write_close [dict get $errors Cscp] 2.0 1e-9
} -result 1

test write-1.5 {card_errors goes just past 5 % on either side of the card} -body {
    set low [::subrix::write::card_errors [write_card] [dict replace [write_extracted] Rsu 379.9] 1.5e-15]
    set high [::subrix::write::card_errors [write_card] [dict replace [write_extracted] Rsu 420.1] 1.5e-15]
    set cscp [::subrix::write::card_errors [write_card] [dict replace [write_extracted] Cscp 0.0751e-15] 1.5e-15]
    list [expr {[dict get $low Rsu] > 5.0}] [write_close [dict get $low Rsu] 5.025 1e-9] \
        [expr {[dict get $high Rsu] > 5.0}] [write_close [dict get $high Rsu] 5.025 1e-9] \
        [expr {[dict get $cscp Cscp] > 5.0}] [write_close [dict get $cscp Cscp] 5.00666666666667 1e-9]
} -result {1 1 1 1 1 1}

test write-1.6 {card_errors gives every parameter in order} -body {
    dict keys [::subrix::write::card_errors [write_card] [write_extracted] 1.5e-15]
} -result {cjs vds zs Rsu Csu Cscp}

test write-1.7 {card_errors fails on a missing parameter and on a NaN} -body {
    list [write_failure {::subrix::write::card_errors [write_card] [dict remove [write_extracted] zs] 1.5e-15}] \
        [expr {[write_failure {::subrix::write::card_errors [write_card] [dict replace [write_extracted] vds NaN] 1.5e-15}] ne "no error"}]
} -result {{key "zs" not known in dictionary} 1}

test write-1.8 {card_errors fails on a Ctot(0) of zero} -body {
    # Dividing by a Ctot of zero gives an error of Inf, which is a failed
    # measurement and not a figure.
    set extracted [dict replace [write_extracted] Cscp 0.03e-15]
    expr {[write_failure {::subrix::write::card_errors [write_card] $extracted 0.0}] ne "no error"}
} -result 1

puts "write tests: worst entries"

test write-2.1 {worst_entry picks the greater value in either order} -body {
    list [::subrix::write::worst_entry {cjs 1.0 Rsu 3.0}] \
        [::subrix::write::worst_entry {Rsu 3.0 cjs 1.0}]
} -result {{Rsu 3.0} {Rsu 3.0}}

test write-2.2 {worst_entry keeps the first of a tie} -body {
    list [::subrix::write::worst_entry {cjs 2.0 Rsu 2.0}] \
        [::subrix::write::worst_entry {Rsu 2.0 cjs 2.0}]
} -result {{cjs 2.0} {Rsu 2.0}}

test write-2.3 {worst_entry picks a worst that is neither first nor last} -body {
    ::subrix::write::worst_entry {cjs 0.1 Rsu 4.9 Csu 0.2}
} -result {Rsu 4.9}

test write-2.4 {worst_entry fails on an empty dict} -body {
    write_failure {::subrix::write::worst_entry {}}
} -result {subrix: cannot pick the worst of nothing}

test write-2.5 {worst_entry fails on a NaN and on a non-number} -body {
    list [write_failure {::subrix::write::worst_entry {cjs 1.0 Rsu NaN}}] \
        [write_failure {::subrix::write::worst_entry {cjs abc Rsu 1.0}}]
} -result {{subrix: value 'NaN' of Rsu is not a number} {subrix: value 'abc' of cjs is not a number}}

test write-2.6 {worst_entry fails on an infinite value} -body {
    write_failure {::subrix::write::worst_entry {cjs 1.0 Cscp Inf}}
} -match glob -result {subrix: *Cscp*}

puts "write tests: the parameter file"

# Give two rows of the parameter file
#
# The extracted cjs of the first row has more than 15 significant digits.
proc write_rows {} {
    set first [dict create model npn13g2_nx1 corner typ nx 1 temperature 27 \
        card [write_card] extracted [dict replace [write_extracted] \
            cjs [expr {1.0 / 3.0 * 1e-14}] Rsu 400.937 Cscp 0.0]]
    set second [dict create model npn13g2_nx10 corner typ nx 10 temperature 27 \
        card [dict create cjs 9.491106564381354e-15 vds 0.46 zs 0.23 Rsu 1301.0 Csu 8e-15 Cscp 0.0 Rcx 7.4] \
        extracted [dict create cjs 9.49110191211061e-15 vds 0.460000011892853 zs 0.22999991980435 \
            Rsu 1301.00022280309 Csu 8.00000033083257e-15 Cscp 1.25e-17]]
    return [list $first $second]
}

test write-3.1 {params_csv writes a title, a header and one row per model} -body {
    set path [::subrix::write::params_csv [file join $write_scratch csv typ params.csv] [write_rows]]
    set lines [split [write_read $path] \n]
    list [lindex $lines 0] [::csv::split [lindex $lines 1]] [llength $lines] [lindex $lines end]
} -result [list [::subrix::write::title # {Substrate network parameters (SI units)}] \
    {model corner nx temperature_c Rcx_ohm cjs_card cjs_extracted vds_card vds_extracted zs_card zs_extracted Rsu_card Rsu_extracted Csu_card Csu_extracted Cscp_card Cscp_extracted} \
    5 {}]

test write-3.2 {params_csv round trips through tcllib csv at 15 significant digits} -body {
    set path [::subrix::write::params_csv [file join $write_scratch csv round.csv] [write_rows]]
    set lines [split [string trimright [write_read $path] \n] \n]
    set header [::csv::split [lindex $lines 1]]
    set problems {}
    foreach line [lrange $lines 2 end] row [write_rows] {
        set fields [::csv::split $line]
        foreach name $header field $fields {
            switch -glob -- $name {
                model - corner - nx {
                    set expected [dict get $row $name]
                }
                temperature_c {
                    set expected [dict get $row temperature]
                }
                Rcx_ohm {
                    set expected [format %.15g [dict get $row card Rcx]]
                }
                *_card {
                    set expected [format %.15g [dict get $row card [string range $name 0 end-5]]]
                }
                *_extracted {
                    set expected [format %.15g [dict get $row extracted [string range $name 0 end-10]]]
                }
            }
            if {$field ne $expected} {
                lappend problems "$name '$field' against '$expected'"
            }
        }
    }
    set cjs [lindex [::csv::split [lindex $lines 2]] 6]
    list $problems $cjs [write_close $cjs [expr {1.0 / 3.0 * 1e-14}] 1e-28]
} -result {{} 3.33333333333333e-15 1}

test write-3.3 {params_csv fails on a NaN and on a missing parameter} -body {
    set rows [write_rows]
    set first [lindex $rows 0]
    dict set first extracted vds NaN
    set nan [lreplace $rows 0 0 $first]
    set first [lindex $rows 0]
    dict unset first extracted zs
    set missing [lreplace $rows 0 0 $first]
    list [expr {[write_failure {::subrix::write::params_csv [file join $write_scratch csv nan.csv] $nan}] ne "no error"}] \
        [file exists [file join $write_scratch csv nan.csv]] \
        [write_failure {::subrix::write::params_csv [file join $write_scratch csv missing.csv] $missing}] \
        [file exists [file join $write_scratch csv missing.csv]]
} -result {1 0 {key "zs" not known in dictionary} 0}

puts "write tests: atomic text files"

test write-4.1 {text_file writes the text and leaves no temporary file} -body {
    set folder [file join $write_scratch text new]
    set path [::subrix::text::text_file [file join $folder note.txt] "first line\nsecond line\n"]
    list [write_read $path] [glob -nocomplain -tails -directory $folder *]
} -result [list "first line\nsecond line\n" note.txt]

test write-4.2 {text_file replaces a file whole and leaves no temporary file} -body {
    set folder [file join $write_scratch text again]
    set path [file join $folder note.txt]
    ::subrix::text::text_file $path "a longer first version of the file\n"
    ::subrix::text::text_file $path "short\n"
    list [write_read $path] [glob -nocomplain -tails -directory $folder *]
} -result [list "short\n" note.txt]

test write-4.3 {text_file writes line feeds only} -body {
    set path [::subrix::text::text_file [file join $write_scratch text lf.txt] "one\ntwo\n"]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    string length $bytes
} -result 8

test write-4.4 {text_file fails when its folder cannot be made and leaves the old file} -setup {
    set blocker [file join $write_scratch text blocker]
    close [open $blocker w]
} -body {
    list [expr {[write_failure {::subrix::text::text_file [file join $blocker note.txt] "text\n"}] ne "no error"}] \
        [file isfile $blocker] [file size $blocker]
} -result {1 1 0}

puts "write tests: titles and tables"

test write-5.1 {title names the generator} -body {
    ::subrix::write::title # {Substrate network parameters (SI units)}
} -result "# Substrate network parameters (SI units), generated by subrix $::subrix::version; do not edit"

test write-5.2 {table renders a markdown table} -body {
    ::subrix::write::table {model parameter {error %}} {{npn13g2_nx1 cjs 0.0173} {npn13g2_nx10 Rsu 1.5e-05}}
} -result "| model | parameter | error % |\n|---|---|---|\n| npn13g2_nx1 | cjs | 0.0173 |\n| npn13g2_nx10 | Rsu | 1.5e-05 |"

test write-5.3 {table renders a header with no rows} -body {
    ::subrix::write::table {item value} {}
} -result "| item | value |\n|---|---|"

test write-5.4 {table fails on a row with the wrong count of cells} -body {
    # A short row shifts every later column of the rendered table.
    write_failure {::subrix::write::table {model parameter value} {{npn13g2_nx1 cjs 1.5} {npn13g2_nx10 Rsu}}}
} -match glob -result {subrix: *}

puts "write tests: report of stopped models"

# Build the state of a device whose models all stopped
proc write_stopped_state {} {
    set cycle [dict create cycle 1 status nonphysical branches {0 23 -0.5 23 -1.0 23} \
        parameters [dict create Rsux -1277.4 Rsu -1351.4 Cz 4.4e-16 Rcx 74.0]]
    set failed [dict create cycle 2 status failed reason {no lumped branch}]
    set model [dict create nx 1 library 1 flags {0 {} -0.5 {}} flags_b {0 {} -0.5 {}} \
        compliance [dict create flags {0 {} -0.5 {}} problem {}] \
        extraction [dict create status nonphysical reason {cycle 1: Rsux = -1277.4 (Rsux <= 0)} \
            cycles [list $cycle $failed] least_rsux -1277.4 converged 0]]
    dict set model times [dict create method_cpu_s 0.25 process_cpu_s 0.5 ngspice_s 0.125 \
        decks 1 simulated 1 wall_s 0.75]
    return [dict create corner typ section hbt_typ temperature 27 fitted {0 -0.5} unseen {-0.25} \
        library {1} left_out {} leak_worst 7e-15 models [dict create npn13g2_nx1 $model] \
        timing [write_timing 1.0] run [dict create command {bin/subrix flows/bench.tcl 1 10} commit abc1234] \
        figures [dict create cold_leak_na 7e-06 rsux_min_ohm -1277.4]]
}

# Give the run record of a run with the given wall time
proc write_timing {wall} {
    return [dict create build build/bench jobs 8 \
        workers 2 share 4 nproc 8 sha256 {tcllib critcl accelerator} wall_s $wall]
}

test write-6.1 {report sections render a model that stopped in its first cycle} -body {
    set sections [::subrix::write::report_sections npn13g2 [write_stopped_state]]
    set text [join $sections \n]
    list [llength $sections] [string match "*not extracted: cycle 1: Rsux = -1277.4*" $text] \
        [string match "*not written*" $text] [string match "*| npn13g2_nx1 | 2 | failed |*" $text]
} -result {9 1 1 1}

test write-6.2 {the cycle log says how a stopped model ended and that it ran no full model} -body {
    set text [join [::subrix::write::report_sections npn13g2 [write_stopped_state]] \n]
    string match "*| npn13g2_nx1 | cycles stopped at 2: no lumped branch | not run | no full-model run |*" $text
} -result 1

test write-6.3 {the compliance section lists flagged frequencies in GHz and none where nothing is flagged} -body {
    set state [write_stopped_state]
    dict set state models npn13g2_nx1 compliance flags -0.5 {12.589254e9 100e9}
    set text [join [::subrix::write::report_sections npn13g2 $state] \n]
    list [string match "*## Compliance*" $text] \
        [string match "*| npn13g2_nx1 | 0 | none |*" $text] \
        [string match "*| npn13g2_nx1 | -0.5 | 12.59, 100 GHz |*" $text]
} -result {1 1 1}

test write-6.4 {the compliance section says why a basis was not judged} -body {
    set state [write_stopped_state]
    dict set state models npn13g2_nx1 compliance [dict create flags {} \
        problem {compliance curve at 7.943e+10 Hz has Re(Y) = -1e-6 S and Im(Y) = 2e-3 S, and both must be positive}]
    set text [join [::subrix::write::report_sections npn13g2 $state] \n]
    string match "*| npn13g2_nx1 | all | not judged: compliance curve at 7.943e+10 Hz has Re(Y) = -1e-6 S*" $text
} -result 1

puts "write tests: the run time section"

# Give the times of one model
proc write_times {method process ngspice decks simulated wall} {
    return [dict create method_cpu_s $method process_cpu_s $process ngspice_s $ngspice \
        decks $decks simulated $simulated wall_s $wall]
}

# Build a state of two models with the given times
proc write_timed_state {first second wall} {
    set state [write_stopped_state]
    dict set state models npn13g2_nx10 [dict get $state models npn13g2_nx1]
    dict set state models npn13g2_nx1 times $first
    dict set state models npn13g2_nx10 times $second
    dict set state timing [write_timing $wall]
    return $state
}

# Give a copy of a dict with one entry set
proc write_with {state args} {
    dict set state {*}$args
    return $state
}

test write-8.1 {run_time_section gives the run's sharing and each model's times and ratio, and leaves the command and commit to the Run section} -body {
    set text [::subrix::write::run_time_section [write_timed_state \
        [write_times 2.5 2.75 0.5 27 27 3.25] [write_times 0.5 0.625 4.0 10 0 4.5] 4.0]]
    list [string match "## Run time*" $text] \
        [expr {![string match "*| command |*" $text]}] \
        [string match "*| build folder | build/bench |*" $text] \
        [string match "*| workers | 2 workers at once, each with up to 4 ngspice runs at once (jobs 8) |*" $text] \
        [string match "*| nproc | 8 |*" $text] [expr {![string match "*| commit |*" $text]}] \
        [string match "*| SHA-256 | tcllib critcl accelerator |*" $text] \
        [string match "*| npn13g2_nx1 | 2.50 | 2.75 | 0.50 | 27 (27) | 5 | 3.25 |*" $text] \
        [string match "*| npn13g2_nx10 | 0.50 | 0.62 | 4.00 | 10 (0) | 0.125 | 4.50 |*" $text]
} -result {1 1 1 1 1 1 1 1 1}

test write-8.2 {run_time_section adds the models' times and gives the speed-up over the wall time} -body {
    set text [::subrix::write::run_time_section [write_timed_state \
        [write_times 2.5 2.75 0.5 27 27 3.25] [write_times 0.5 0.625 4.0 10 0 4.5] 4.0]]
    list [string match "*| wall time of char_substrate | 4.00 s |*" $text] \
        [string match "*| sum of the models' times, method Tcl CPU plus ngspice | 7.50 s |*" $text] \
        [string match "*| sum of the workers' wall times | 7.75 s |*" $text] \
        [string match "*| speed-up, the models' times over the wall time | 1.88 |*" $text]
} -result {1 1 1 1}

test write-8.3 {run_time_section says so where a model has no ngspice time} -body {
    set text [::subrix::write::run_time_section [write_timed_state \
        [write_times 2.5 2.75 0.0 1 0 3.25] [write_times 0.5 0.625 4.0 10 0 4.5] 4.0]]
    string match "*| npn13g2_nx1 | 2.50 | 2.75 | 0.00 | 1 (0) | no ngspice time | 3.25 |*" $text
} -result 1

test write-8.4 {run_time_section fails without run times, on a garbled time and on a wall time of 0} -body {
    set state [write_timed_state [write_times 2.5 2.75 0.5 27 27 3.25] [write_times 0.5 0.625 4.0 10 0 4.5] 4.0]
    list [write_failure {::subrix::write::run_time_section [dict remove $state timing]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state timing [dict remove [write_timing 1.0] build]]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state timing [dict remove [write_timing 1.0] sha256]]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state timing wall_s 0]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state models npn13g2_nx10 times ngspice_s NaN]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state models npn13g2_nx10 times ngspice_s -0.5]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state models npn13g2_nx1 times decks many]}] \
        [write_failure {::subrix::write::run_time_section [write_with $state models npn13g2_nx1 [dict remove \
            [dict get $state models npn13g2_nx1] times]]}]
} -result {{subrix: the run holds no run times} {subrix: the run times lack 'build'} {subrix: the run times lack 'sha256'} {subrix: the wall time of the run '0' is not a positive number} {subrix: run time ngspice_s of model npn13g2_nx10 is not a number of 0 or more} {subrix: run time ngspice_s of model npn13g2_nx10 is not a number of 0 or more} {subrix: run time decks of model npn13g2_nx1 is not a number of 0 or more} {subrix: model npn13g2_nx1 holds no run times}}

test write-8.5 {the report ends with the run time section} -body {
    set sections [::subrix::write::report_sections npn13g2 [write_stopped_state]]
    list [llength $sections] [string range [lindex $sections end] 0 10]
} -result {9 {## Run time}}

test write-8.6 {the Run section names the command and commit, and the Figures section follows it in print order} -body {
    set sections [::subrix::write::report_sections npn13g2 [write_stopped_state]]
    set run [lindex $sections 0]
    list [string match "*| command | `bin/subrix flows/bench.tcl 1 10` |\n| commit | abc1234 |" $run] \
        [lindex $sections 1]
} -result [list 1 "## Figures\n\nThese are the figures that the run printed for this report, as signoff\
    reads them.\n\n| figure | value |\n|---|---|\n| cold_leak_na | 7e-06 |\n| rsux_min_ohm | -1277.4 |"]

test write-8.7 {a report without the run's command or commit, or without figures, is refused, and no figure is said so} -body {
    set state [write_stopped_state]
    list [write_failure {::subrix::write::report_sections npn13g2 [dict remove $state run]}] \
        [write_failure {::subrix::write::report_sections npn13g2 [write_with $state run [dict create command x]]}] \
        [write_failure {::subrix::write::report_sections npn13g2 [write_with $state run [dict create commit abc1234]]}] \
        [write_failure {::subrix::write::report_sections npn13g2 [dict remove $state figures]}] \
        [lindex [::subrix::write::report_sections npn13g2 [write_with $state figures {}]] 1]
} -result {{subrix: the report's run lacks its command} {subrix: the report's run lacks its commit} {subrix: the report's run lacks its command} {subrix: the report's state holds no figures} {## Figures

No figure was printed.}}

puts "write tests: views of earlier runs"

# Give the first line that Subrix writes into a view
proc write_view_line {view {version 0.1}} {
    return "* $view, device view generated by subrix $version, do not edit"
}

# Fill a scratch folder with the given files
#
# Each file starts as a view that Subrix wrote under the file's name, as
# the views of an earlier run do.
proc write_folder {name files} {
    set folder [file join $::write_scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        set channel [open [file join $folder $file] w]
        puts $channel [write_view_line [file rootname $file]]
        puts $channel ".subckt [file rootname $file] c b e bn"
        close $channel
    }
    return $folder
}

# Write a file byte for byte and give its bytes
proc write_bytes {path bytes} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return [write_read_bytes $path]
}

# Read a file's bytes
proc write_read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Give the bytes of a hand-written view
proc write_hand_view {} {
    return "* npn13g2 at Nx 4, written by hand\r\n.subckt npn13g2_nx4_device c b e bn\n\xff\x00.ends\n"
}

test write-7.1 {remove_stale_views removes the views not kept and gives their paths} -body {
    set folder [write_folder stale {npn13g2_nx1_device.sp npn13g2_nx4_device.sp npn13g2_nx10_device.sp}]
    set removed [::subrix::write::remove_stale_views $folder npn13g2 \
        [list [file join $folder npn13g2_nx10_device.sp]]]
    list [lmap path $removed {file tail $path}] [lsort [glob -tails -directory $folder *]]
} -result {{npn13g2_nx1_device.sp npn13g2_nx4_device.sp} npn13g2_nx10_device.sp}

test write-7.2 {remove_stale_views keeps other devices, other files and odd names} -body {
    set folder [write_folder others {npn13g2l_nx4_device.sp params.csv npn13g2_nx4_network.sp \
        npn13g2_nxA_device.sp npn13g2_nx4_device.sp.bak}]
    list [::subrix::write::remove_stale_views $folder npn13g2 {}] [llength [glob -directory $folder *]]
} -result {{} 5}

test write-7.3 {remove_stale_views removes every view when none is kept} -body {
    set folder [write_folder none_kept {npn13g2_nx2_device.sp npn13g2_nx3_device.sp}]
    list [llength [::subrix::write::remove_stale_views $folder npn13g2 {}]] [glob -nocomplain -directory $folder *]
} -result {2 {}}

test write-7.4 {remove_stale_views gives nothing for a folder that does not exist} -body {
    ::subrix::write::remove_stale_views [file join $::write_scratch absent] npn13g2 {}
} -result {}

test write-7.5 {remove_stale_views fails on a device name that is not an identifier} -body {
    write_failure {::subrix::write::remove_stale_views $::write_scratch {npn*} {}}
} -result {subrix: 'npn*' cannot name a device}

test write-7.6 {written_view takes a view of any subrix version under its own name} -body {
    set folder [write_folder versions {}]
    set found {}
    foreach version {0.1 0.0 1.2.3 0.2rc1} {
        set path [file join $folder npn13g2_nx1_device.sp]
        write_bytes $path "[write_view_line npn13g2_nx1_device $version]\n.subckt npn13g2_nx1_device c b e bn\n"
        lappend found [::subrix::write::written_view $path]
    }
    set found
} -result {1 1 1 1}

test write-7.7 {written_view refuses an empty file, another device, another geometry and a hand-written file} -body {
    set folder [write_folder refused {}]
    set path [file join $folder npn13g2_nx4_device.sp]
    set found {}
    foreach text [list {} "[write_view_line pnp13g2_nx4_device]\n" "[write_view_line npn13g2_nx1_device]\n" \
            "[write_view_line npn13g2_nx40_device]\n" [write_hand_view] "\n[write_view_line npn13g2_nx4_device]\n" \
            "* npn13g2_nx4_device, network view generated by subrix 0.1, do not edit\n" \
            "* npn13g2_nx4_device, device view generated by subrix , do not edit\n"] {
        write_bytes $path $text
        lappend found [::subrix::write::written_view $path]
    }
    lappend found [::subrix::write::written_view [file join $folder absent_nx4_device.sp]]
    file mkdir [file join $folder npn13g2_nx5_device.sp]
    lappend found [::subrix::write::written_view [file join $folder npn13g2_nx5_device.sp]]
} -result {0 0 0 0 0 0 0 0 0 0}

test write-7.8 {remove_stale_views stops on a hand-written file, removes nothing and keeps it byte for byte} -body {
    set folder [write_folder stale_hand {npn13g2_nx1_device.sp npn13g2_nx10_device.sp}]
    set path [file join $folder npn13g2_nx4_device.sp]
    set bytes [write_bytes $path [write_hand_view]]
    set message [write_failure {::subrix::write::remove_stale_views $folder npn13g2 \
        [list [file join $folder npn13g2_nx10_device.sp]]}]
    list [string equal $message "subrix: [file normalize $path] stands under the name of a device view,\
        but its first line does not say that Subrix wrote it as npn13g2_nx4_device, so no view is removed\
        (move the file away to go on)"] \
        [expr {[write_read_bytes $path] eq $bytes}] [lsort [glob -tails -directory $folder *]]
} -result {1 1 {npn13g2_nx10_device.sp npn13g2_nx1_device.sp npn13g2_nx4_device.sp}}

test write-7.9 {remove_stale_views stops on an empty file and on another device's view under the name} -body {
    set found {}
    foreach text [list {} "[write_view_line pnp13g2_nx4_device]\n.subckt pnp13g2_nx4_device c b e bn\n"] {
        set folder [write_folder stale_odd {npn13g2_nx1_device.sp}]
        set bytes [write_bytes [file join $folder npn13g2_nx4_device.sp] $text]
        lappend found [string match "subrix: *npn13g2_nx4_device.sp stands under the name of a device view*" \
            [write_failure {::subrix::write::remove_stale_views $folder npn13g2 {}}]] \
            [expr {[write_read_bytes [file join $folder npn13g2_nx4_device.sp]] eq $bytes}] \
            [llength [glob -directory $folder *]]
    }
    set found
} -result {1 1 2 1 1 2}

test write-7.10 {remove_stale_views removes a view of an earlier version that this run did not write} -body {
    set folder [write_folder stale_old {npn13g2_nx10_device.sp}]
    write_bytes [file join $folder npn13g2_nx4_device.sp] "[write_view_line npn13g2_nx4_device 0.0]\n"
    set removed [::subrix::write::remove_stale_views $folder npn13g2 [list [file join $folder npn13g2_nx10_device.sp]]]
    list [lmap path $removed {file tail $path}] [glob -tails -directory $folder *]
} -result {npn13g2_nx4_device.sp npn13g2_nx10_device.sp}

test write-7.11 {check_views passes the views that Subrix wrote and ignores other names} -body {
    set library [write_folder check_library {npn13g2_nx1_device.sp npn13g2_nx4_device.sp}]
    set left_out [write_folder check_left_out {npn13g2_nx2_device.sp}]
    write_bytes [file join $library notes.txt] "written by hand\n"
    write_bytes [file join $library npn13g2l_nx4_device.sp] [write_hand_view]
    write_bytes [file join $library npn13g2_nx4_device.sp.bak] [write_hand_view]
    set paths [::subrix::write::check_views [list $library $left_out [file join $::write_scratch absent]] npn13g2 \
        [list [file join $library npn13g2_nx1_device.sp] [file join $library npn13g2_nx10_device.sp]]]
    lmap path $paths {file tail $path}
} -result {npn13g2_nx2_device.sp npn13g2_nx1_device.sp npn13g2_nx4_device.sp}

test write-7.12 {check_views stops on a hand-written file under the name of a view the run would write, and keeps it} -body {
    set library [write_folder check_target {}]
    set left_out [write_folder check_target_left_out {}]
    set path [file join $library npn13g2_nx1_device.sp]
    set bytes [write_bytes $path [write_hand_view]]
    set message [write_failure {::subrix::write::check_views [list $library $left_out] npn13g2 [list $path]}]
    list [string equal $message "subrix: [file normalize $path] stands under the name of a device view,\
        but its first line does not say that Subrix wrote it as npn13g2_nx1_device, so nothing is written\
        (move the file away to go on)"] [expr {[write_read_bytes $path] eq $bytes}]
} -result {1 1}

test write-7.13 {check_views stops on a hand-written file that the run would remove, in either folder} -body {
    set found {}
    foreach which {library left_out} {
        set library [write_folder check_stale_library {npn13g2_nx1_device.sp}]
        set left_out [write_folder check_stale_left_out {npn13g2_nx3_device.sp}]
        set path [file join [set $which] npn13g2_nx4_device.sp]
        set bytes [write_bytes $path [write_hand_view]]
        lappend found [string match "subrix: [file normalize $path] stands under the name of a device view*" \
            [write_failure {::subrix::write::check_views [list $library $left_out] npn13g2 \
                [list [file join $library npn13g2_nx1_device.sp]]}]] [expr {[write_read_bytes $path] eq $bytes}]
    }
    set found
} -result {1 1 1 1}

test write-7.14 {check_views stops on an empty file, another device's first line and a folder under a view's name} -body {
    set found {}
    foreach kind {empty other folder} {
        set library [write_folder check_odd {npn13g2_nx1_device.sp}]
        set path [file join $library npn13g2_nx4_device.sp]
        switch -- $kind {
            empty { write_bytes $path {} }
            other { write_bytes $path "[write_view_line pnp13g2_nx4_device]\n" }
            folder { file mkdir $path }
        }
        lappend found [string match "subrix: [file normalize $path] stands under the name of a device view*" \
            [write_failure {::subrix::write::check_views [list $library] npn13g2 [list [file join $library npn13g2_nx1_device.sp]]}]]
    }
    lappend found [write_failure {::subrix::write::check_views [list $::write_scratch] {npn*} {}}]
} -result {1 1 1 {subrix: 'npn*' cannot name a device}}

puts "write tests: frequency spans of the PR flag table"

test write-9.1 {frequency_span names one point by its frequency and a run by its ends} -body {
    list [::subrix::write::frequency_span {}] [::subrix::write::frequency_span {1e11}] \
        [::subrix::write::frequency_span {8.9125e10 1e11}]
} -result {none {1 point, 100 GHz} {2 points, 89.1 to 100 GHz}}

puts "write tests: the network view and the admittance table"

# Give the values of a network view
proc write_network_values {} {
    return [dict create cjs 1.5e-15 vds 0.46 zs 0.23 Rsu 401.0 Csu 21.5e-15 Cscp 0.25e-15 Rcx 74.0]
}

# Give the run that a view names
proc write_run {} {
    return [dict create command "tclsh tests/write.test" commit abc1234]
}

# Give the lines of a network view's text
proc write_network_lines {{values {}}} {
    if {$values eq {}} {
        set values [write_network_values]
    }
    return [split [::subrix::write::network_text npn13g2_nx1 1 $values typ 27 [write_run]] \n]
}

test write-10.1 {the network view puts the diode's anode on the substrate side of the branch} -body {
    # The branch runs c, Rcx, x, the diode from y (anode) to x (cathode),
    # then Rsu parallel to Csu from y to s, with Cscp from c to s.
    set lines [write_network_lines]
    set elements [lsearch -all -inline -regexp $lines {^[CRD]}]
    lrange $elements 0 4
} -result {{Cscp c s 0.25f} {Rcx c x 74} {Djs y x npn13g2_nx1_network_djs} {Rsu y s 401} {Csu y s 21.5f}}

test write-10.2 {the network view's diode model carries cjs, vds, zs, 1e-30 A and the run temperature} -body {
    lsearch -inline -regexp [write_network_lines] {^\.model }
} -result {.model npn13g2_nx1_network_djs d is=1e-30 cjo=1.5f vj=0.46 m=0.23 tnom=27}

test write-10.3 {the network view names itself, its ports and the gmin it needs} -body {
    set lines [write_network_lines]
    list [lindex $lines 0] [expr {".subckt npn13g2_nx1_network c s" in $lines}] \
        [expr {".ends npn13g2_nx1_network" in $lines}] \
        [expr {"* Set .option gmin=1e-20 in every deck that places this view. ngspice puts gmin" in $lines}] \
        [expr {"* Made by the run `tclsh tests/write.test` at commit abc1234" in $lines}]
} -result [list "* npn13g2_nx1_network, network view generated by subrix $::subrix::version, do not edit" 1 1 1 1]

test write-10.4 {the network view fixes Nx and guards it as the device view does} -body {
    set lines [write_network_lines]
    list [expr {".param Nx=1" in $lines}] \
        [expr {".param nx_must_be_1 = {1/(abs(Nx/1-1) < 1e-9)}" in $lines}] \
        [expr {"Rnx_must_be_1 nx_guard 0 {nx_must_be_1}" in $lines}]
} -result {1 1 1}

test write-10.5 {the network view refuses a missing, negative, zero or NaN value and a bad name} -body {
    set found {}
    lappend found [write_failure {write_network_lines [dict remove [write_network_values] Rcx]}]
    lappend found [write_failure {write_network_lines [dict replace [write_network_values] Csu -1e-15]}]
    lappend found [write_failure {write_network_lines [dict replace [write_network_values] cjs 0.0]}]
    lappend found [write_failure {write_network_lines [dict replace [write_network_values] Rsu NaN]}]
    lappend found [write_failure {::subrix::write::network_text {npn 1} 1 [write_network_values] typ 27 [write_run]}]
    lappend found [write_failure {::subrix::write::network_text npn 0 [write_network_values] typ 27 [write_run]}]
} -result {{subrix: the network view needs Rcx, which the parameters lack} {subrix: network value Csu = '-1e-15' is not a capacitance of zero or more} {subrix: network value cjs = '0.0' is not a positive capacitance} {subrix: network value Rsu = 'NaN' is not a positive resistance} {subrix: 'npn 1' cannot name a model} {subrix: Nx '0' of npn is not a positive number}}

test write-10.6 {a network view takes a Cscp and a Csu of zero} -body {
    set lines [write_network_lines [dict replace [write_network_values] Cscp 0.0 Csu 0.0]]
    list [expr {"Cscp c s 0f" in $lines}] [expr {"Csu y s 0f" in $lines}]
} -result {1 1}

# Give a small refined grid
proc write_grid {} {
    return [dict create vsc {-1.0 0.0} freq {1e8 1e9} re {{1e-9 2e-8} {3e-9 4e-8}} \
        c {{1e-15 0.9e-15} {1.5e-15 1.4e-15}} points 4 passes 1 \
        worst [dict create ratio 0.25 part c vsc -0.5 freq 3.16e8 where cell]]
}

test write-10.7 {the table writes its rows by bias and frequency, with Im(Y) as Im(Y)/omega times omega} -body {
    set lines [split [string trimright [::subrix::write::admittance_table_text npn13g2_nx1 \
        [write_grid] typ 27 [write_run]] \n] \n]
    set rows [lrange $lines end-4 end]
    set row [split [lindex $rows 3] ,]
    list [lindex $rows 0] [lrange $row 0 2] [lindex $row 4] \
        [write_close [lindex $row 3] [expr {2 * acos(-1) * 1e8 * 1.5e-15}] 1e-15]
} -result {vsc_v,freq_hz,re_y_s,im_y_s,c_f {0 100000000 3e-09} 1.5e-15 1}

test write-10.8 {the table's header names the view, the run, the units, the rule and the grid} -body {
    set lines [split [::subrix::write::admittance_table_text npn13g2_nx1 \
        [write_grid] typ 27 [write_run]] \n]
    lrange $lines 0 6
} -result [list "# npn13g2_nx1_table, admittance table generated by subrix $::subrix::version, do not edit" \
    "# Predicted Y(f, V) of model npn13g2_nx1 through its network view npn13g2_nx1_network, corner typ at 27 C" \
    "# Made by the run `tclsh tests/write.test` at commit abc1234" \
    "# Column vsc_v is Vsc in V, freq_hz the frequency in Hz, re_y_s Re(Y) in S, im_y_s Im(Y) in S and c_f Im(Y)/omega in F." \
    "# Interpolate linearly in vsc_v and linearly in log10(freq_hz), on re_y_s and on c_f separately, and take Im(Y) as c_f times 2 pi f. Never extrapolate outside the grid." \
    "# The grid has 2 biases from -1 to 0 V and 2 frequencies from 100000000 to 1000000000 Hz, 4 points." \
    "# At the midpoints of the grid the rule's error is at most 0.25 times its bound, which is 0.5 % or 0.01 fF on c_f and 0.5 % or 0.1 uS on re_y_s."]

test write-10.9 {written_view takes network views and tables by their own title only} -body {
    set folder [write_folder kinds {}]
    set found {}
    foreach {file line} {
        npn13g2_nx1_network.sp {* npn13g2_nx1_network, network view generated by subrix 0.1, do not edit}
        npn13g2_nx1_table.csv {# npn13g2_nx1_table, admittance table generated by subrix 0.1, do not edit}
        npn13g2_nx1_network.sp {* npn13g2_nx1_network, device view generated by subrix 0.1, do not edit}
        npn13g2_nx1_table.csv {* npn13g2_nx1_table, admittance table generated by subrix 0.1, do not edit}
        npn13g2_nx1_table.csv {# npn13g2_nx1_network, admittance table generated by subrix 0.1, do not edit}
        npn13g2_nx1_notes.txt {# npn13g2_nx1_notes, admittance table generated by subrix 0.1, do not edit}
    } {
        set path [file join $folder $file]
        write_bytes $path "$line\n"
        lappend found [::subrix::write::written_view $path]
        file delete $path
    }
    set found
} -result {1 1 0 0 0 0}

test write-10.10 {remove_stale_views takes only the kinds it is given} -body {
    set folder [write_folder kinds_stale {npn13g2_nx1_device.sp}]
    write_bytes [file join $folder npn13g2_nx1_network.sp] \
        "* npn13g2_nx1_network, network view generated by subrix 0.1, do not edit\n"
    write_bytes [file join $folder npn13g2_nx1_table.csv] \
        "# npn13g2_nx1_table, admittance table generated by subrix 0.1, do not edit\n"
    set first [lmap path [::subrix::write::remove_stale_views $folder npn13g2 {} network] {file tail $path}]
    set second [lmap path [::subrix::write::remove_stale_views $folder npn13g2 {} {network table}] {file tail $path}]
    list $first $second [glob -tails -directory $folder *]
} -result {npn13g2_nx1_network.sp npn13g2_nx1_table.csv npn13g2_nx1_device.sp}

test write-10.11 {check_views stops on a hand-written table and names its kind} -body {
    set folder [write_folder kinds_hand {}]
    set path [file join $folder npn13g2_nx1_table.csv]
    set bytes [write_bytes $path "vsc_v,freq_hz,re_y_s,im_y_s,c_f\n"]
    list [write_failure {::subrix::write::check_views [list $folder] npn13g2 {} table}] \
        [expr {[write_read_bytes $path] eq $bytes}] \
        [::subrix::write::check_views [list $folder] npn13g2 {} {device network}]
} -match glob -result {{subrix: */npn13g2_nx1_table.csv stands under the name of a admittance table, but its first line does not say that Subrix wrote it as npn13g2_nx1_table, so nothing is written (move the file away to go on)} 1 {}}

test write-10.12 {view_files refuses a kind that no view has} -body {
    write_failure {::subrix::write::view_files $::write_scratch npn13g2 liberty}
} -result {subrix: 'liberty' is not a kind of view (device, network, table)}

test write-10.13 {the table section gives each model's grid, midpoint and check, or why there is none} -body {
    set state [write_stopped_state]
    set model [dict get $state models npn13g2_nx1]
    dict set model network /build/models/typ/npn13g2_nx1_network.sp
    dict set model table [dict create path /build/models/typ/npn13g2_nx1_table.csv biases 20 frequencies 70 \
        points 1400 passes 3 worst [dict create ratio 0.676149 part re vsc -0.3125 freq 9.716e10 where cell]]
    dict set model table_check [dict create percent 3.11186e-06 column re_y_s vsc -2.5 freq 1e8 \
        table 1.8e-10 simulated 1.8e-10]
    set unchecked $model
    dict unset unchecked table_check
    dict set unchecked library 0
    dict set state models [dict create npn13g2_nx1 $model npn13g2_nx2 $unchecked \
        npn13g2_nx3 [dict get $state models npn13g2_nx1]]
    set lines [split [::subrix::write::table_section $state] \n]
    lrange $lines end-2 end
} -result {{| npn13g2_nx1 | library | npn13g2_nx1_network.sp | 20 by 70 | 1400 | 0.6761 on re at -0.3125 V, 97.16 GHz | 3.11e-06 % on re_y_s at -2.5 V, 0.1 GHz |} {| npn13g2_nx2 | left out | npn13g2_nx1_network.sp | 20 by 70 | 1400 | 0.6761 on re at -0.3125 V, 97.16 GHz | not run |} {| npn13g2_nx3 | library | not written |  |  |  |  |}}

# Remove the scratch folder
file delete -force $write_scratch

cleanupTests
