# Tests of the results page

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set results_scratch_root $::env(TMPDIR)
} else {
    set results_scratch_root /tmp
}
set results_scratch [file join $results_scratch_root subrix-results-test-[pid]]
file delete -force $results_scratch
file mkdir $results_scratch
puts "results tests: scratch folder $results_scratch"

# Take the cases from the project root, as make does
set results_saved_folder [pwd]
cd $::project_root
set results_cases tests/cases/results
set results_reports $results_cases/reports

# Read a text file
proc results_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text file
proc results_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run bin/results and give its status and output
proc results_run {folder output args} {
    set status [catch {exec [info nameofexecutable] bin/results $folder $output {*}$args 2>@1} text]
    foreach line [split $text \n] {
        puts "results tests:   $line"
    }
    return [list $status $text]
}

# Copy the reports of a case into a fresh scratch folder
proc results_copy {name {from {}}} {
    if {$from eq {}} {
        set from $::results_reports
    }
    set folder [file join $::results_scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $from *.md] {
        file copy $path $folder
    }
    return $folder
}

# Replace one text in a report, which must hold it exactly once
proc results_edit {folder file from to} {
    set path [file join $folder $file]
    set text [results_read $path]
    set count 0
    set start 0
    while {[set at [string first $from $text $start]] >= 0} {
        incr count
        set start [expr {$at + 1}]
    }
    if {$count != 1} {
        error "results_edit: '$from' occurs $count times in $path"
    }
    results_write $path [string map [list $from $to] $text]
}

# Set the commit row of every report of a folder
proc results_commit {folder commit} {
    foreach path [lsort [glob -directory $folder *.md]] {
        results_edit $folder [file tail $path] "| commit | 3b6b768 |" "| commit | $commit |"
    }
}

# Run a case that must be refused
#
# An earlier page stands at the output path first. Gives the exit status,
# whether the message matches the pattern, whether the earlier page is
# unchanged and the temporary files left beside it.
proc results_refusal {folder corners pattern} {
    set output [file join $::results_scratch refused page.md]
    file delete -force [file dirname $output]
    file mkdir [file dirname $output]
    results_write $output "earlier page\n"
    lassign [results_run $folder $output {*}$corners] status text
    list $status [string match $pattern $text] [expr {[results_read $output] eq "earlier page\n"}] \
        [glob -nocomplain -tails -directory [file dirname $output] *.tmp.*]
}

# Give the table under a heading of a page as rows of cells
proc results_table {text heading} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "#*" $line]} {
            set inside [expr {$line eq $heading}]
            continue
        }
        if {$inside && [string match "|*" $line] && ![string match "|---*" $line]} {
            lappend rows [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        }
    }
    return $rows
}

# Give the figures of a report as the test reads them
proc results_figures {path} {
    set figures {}
    set inside 0
    foreach line [split [results_read $path] \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## Figures"}]
            continue
        }
        if {$inside && [regexp {^\| ([a-z_]+) \| (\S+) \|$} $line -> name value] && $name ne "figure"} {
            dict set figures $name $value
        }
    }
    return $figures
}

puts "results tests: pages of good reports"

test results-1.1 {the page of typ, bcs and wcs is the page checked by hand} -body {
    set output [file join $results_scratch good page.md]
    file mkdir [file dirname $output]
    lassign [results_run $results_reports $output typ bcs wcs] status text
    list $status [expr {[results_read $output] eq [results_read $results_cases/expected.md]}] \
        [glob -nocomplain -tails -directory [file dirname $output] *.tmp.*]
} -result {0 1 {}}

test results-1.2 {each corner's column holds that corner's own figures} -body {
    set output [file join $results_scratch own page.md]
    file mkdir [file dirname $output]
    results_run $results_reports $output typ bcs wcs
    set rows [results_table [results_read $output] "## Sign-off figures"]
    set result {}
    foreach corner {typ bcs wcs} column {1 2 3} {
        set expected [dict merge [results_figures $results_reports/$corner.md] \
            [results_figures $results_reports/scale.$corner.md]]
        set found {}
        foreach row [lrange $rows 1 end] {
            if {[lindex $row $column] ne "not printed"} {
                dict set found [lindex $row 0] [lindex $row $column]
            }
        }
        lappend result [lindex [lindex $rows 0] $column] [expr {[lsort -stride 2 $found] eq [lsort -stride 2 $expected]}]
    }
    set result
} -result {typ 1 bcs 1 wcs 1}

test results-1.3 {the typ and bcs cases differ in every figure, so a swapped column shows} -body {
    set typ [dict merge [results_figures $results_reports/typ.md] [results_figures $results_reports/scale.typ.md]]
    set bcs [dict merge [results_figures $results_reports/bcs.md] [results_figures $results_reports/scale.bcs.md]]
    set same {}
    dict for {name value} $typ {
        if {$value eq [dict get $bcs $name]} {
            lappend same $name
        }
    }
    list [dict size $typ] $same
} -result {9 {}}

test results-1.4 {swapping typ and bcs on the command line swaps their columns and tables} -body {
    set first [file join $results_scratch order first.md]
    set second [file join $results_scratch order second.md]
    file mkdir [file dirname $first]
    results_run $results_reports $first typ bcs wcs
    results_run $results_reports $second bcs typ wcs
    set one [results_table [results_read $first] "## Sign-off figures"]
    set two [results_table [results_read $second] "## Sign-off figures"]
    set swapped [lmap row $one {list [lindex $row 0] [lindex $row 2] [lindex $row 1] [lindex $row 3]}]
    set flags_one [results_table [results_read $first] "## Flags"]
    set flags_two [results_table [results_read $second] "## Flags"]
    list [expr {$two eq $swapped}] [expr {$one ne $two}] \
        [expr {[results_table [results_read $first] "### typ"] eq [results_table [results_read $second] "### typ"]}] \
        [expr {[lindex $flags_two 1] eq [lindex $flags_one 2] && [lindex $flags_two 2] eq [lindex $flags_one 1]}] \
        [regexp {### bcs.*### typ.*### wcs} [results_read $second]]
} -result {1 1 1 1 1}

test results-1.5 {the page names the commit, the corners and the run of each} -body {
    set text [results_read [file join $results_scratch good page.md]]
    list [string equal [lindex [split $text \n] 0] \
            "# Subrix results, generated by bin/results from the reports of commit 3b6b768; do not edit"] \
        [lindex [results_table $text "# Subrix results, generated by bin/results from the reports of commit 3b6b768; do not edit"] 2]
} -result {1 {bcs {`bin/subrix flows/extract.tcl bcs`} {27 C} {Nx 1, 3} {Nx 2}}}

test results-1.6 {the run reports what it read and wrote} -body {
    set output [file join $results_scratch progress page.md]
    file mkdir [file dirname $output]
    lassign [results_run $results_reports $output wcs] status text
    list $status [split $text \n]
} -result [list 0 [list \
    "subrix: read tests/cases/results/reports/wcs.md and tests/cases/results/reports/scale.wcs.md" \
    "subrix: wrote $results_scratch/progress/page.md from 1 corner of commit 3b6b768"]]

test results-1.7 {a leaky corner gives its leakage, its split's reason and only cold_leak_na} -body {
    set folder [results_copy leaky]
    foreach path [glob -directory $results_cases/leaky *.md] {
        file copy -force $path $folder
    }
    set output [file join $results_scratch leaky page.md]
    lassign [results_run $folder $output typ bcs] status text
    set text [results_read $output]
    set figures [results_table $text "## Sign-off figures"]
    list $status [lindex $figures 1] [lindex $figures 2] \
        [results_table $text "### typ"] \
        [regexp {\n### typ\n\nThe cold bench drew more than 1 nA at Nx 3, so the device is not cold and nothing was extracted\.\n} $text] \
        [lmap row [results_table $text "## Flags"] {lindex $row 0}] \
        [lmap row [results_table $text "## Run time"] {lindex $row 0}] \
        [regexp {Nothing was extracted at typ, because the device is not cold there\.} $text] \
        [regexp {The split did not run at typ, and its report gives the reason "the cold bench of npn13g2 found leakage, so no model was extracted"\.} $text]
} -result {0 {cold_leak_na 2.31416 6.96179e-05} {ctot_card_err_pct {not printed} 0.0093473} {} 1 {corner bcs} {corner bcs} 1 1}

puts "results tests: worst picks"

test results-2.1 {the worst card error is found first, in the middle or last, and a tie keeps the first} -body {
    set rows [results_read [file join $results_scratch good page.md]]
    list [lmap row [lrange [results_table $rows "### typ"] 1 end] {lindex $row 1}] \
        [lmap row [lrange [results_table $rows "### bcs"] 1 end] {lindex $row 1}]
} -result {{{0.154 (vds)} {0.0151 (cjs)} {0.0417 (Cscp)}} {{0.1 (vds)} {0.025 (vds)} {0.0291 (Csu)}}}

test results-2.2 {the worst Tcl/ngspice is found first, last or in the middle} -body {
    set rows [results_table [results_read [file join $results_scratch good page.md]] "## Run time"]
    lmap row [lrange $rows 1 end] {lindex $row 4}
} -result {{1.09 (npn13g2_nx1)} {1.14 (npn13g2_nx3)} {1.41 (npn13g2_nx2)}}

test results-2.3 {a tie of Tcl/ngspice keeps the first model} -body {
    set folder [results_copy tie]
    results_edit $folder typ.md "| 0.932 | 1.63 |" "| 1.09 | 1.63 |"
    set output [file join $folder page.md]
    results_run $folder $output typ
    lindex [results_table [results_read $output] "## Run time"] 1 4
} -result {1.09 (npn13g2_nx1)}

test results-2.4 {a model without ngspice time is named beside the worst ratio} -body {
    set folder [results_copy untimed]
    results_edit $folder typ.md "| 0.758 | 2.57 |" "| no ngspice time | 2.57 |"
    set output [file join $folder page.md]
    results_run $folder $output typ
    lindex [results_table [results_read $output] "## Run time"] 1 4
} -result {1.09 (npn13g2_nx1), no ngspice time (npn13g2_nx2)}

puts "results tests: the commit rule"

test results-3.1 {a hash of 7 hex digits is taken} -body {
    set folder [results_copy seven]
    results_commit $folder abcdef0
    set output [file join $folder page.md]
    lassign [results_run $folder $output typ bcs wcs] status
    list $status [string match "*commit abcdef0; do not edit" [lindex [split [results_read $output] \n] 0]]
} -result {0 1}

test results-3.2 {a hash of 40 hex digits is taken} -body {
    set folder [results_copy forty]
    results_commit $folder [string repeat 0123456789 4]
    set output [file join $folder page.md]
    lassign [results_run $folder $output typ bcs wcs] status
    list $status [string match "*commit [string repeat 0123456789 4]; do not edit" [lindex [split [results_read $output] \n] 0]]
} -result {0 1}

test results-3.3 {a hash of 6 hex digits is refused} -body {
    set folder [results_copy six]
    results_commit $folder 3b6b76
    results_refusal $folder {typ bcs wcs} "*/six/typ.md:16: commit '3b6b76' is not a bare hash of 7 to 40 hex digits*"
} -result {1 1 1 {}}

test results-3.4 {a hash of 41 hex digits is refused} -body {
    set folder [results_copy long]
    results_commit $folder [string repeat 0123456789 4]a
    results_refusal $folder {typ bcs wcs} "*/long/typ.md:16: commit '[string repeat 0123456789 4]a' is not a bare hash*"
} -result {1 1 1 {}}

test results-3.5 {a hash in capitals is refused, as git never prints one} -body {
    set folder [results_copy capitals]
    results_commit $folder 3B6B768
    results_refusal $folder {typ bcs wcs} "*/capitals/typ.md:16: commit '3B6B768' is not a bare hash*"
} -result {1 1 1 {}}

puts "results tests: refused runs"

test results-4.1 {a report of a dirty tree is refused} -body {
    set folder [results_copy dirty]
    results_edit $folder bcs.md "| commit | 3b6b768 |" "| commit | 3b6b768 with uncommitted changes |"
    results_refusal $folder {typ bcs wcs} "*/dirty/bcs.md:16: commit '3b6b768 with uncommitted changes' is not a bare hash*"
} -result {1 1 1 {}}

test results-4.2 {a report where git cannot tell whether files changed is refused} -body {
    set folder [results_copy cannot_tell]
    results_edit $folder scale.wcs.md "| commit | 3b6b768 |" "| commit | 3b6b768, git cannot tell whether files changed |"
    results_refusal $folder {typ bcs wcs} "*/cannot_tell/scale.wcs.md:11: commit '3b6b768, git cannot tell whether files changed' is not*"
} -result {1 1 1 {}}

test results-4.3 {a report of an unknown commit is refused} -body {
    set folder [results_copy unknown]
    results_edit $folder typ.md "| commit | 3b6b768 |" "| commit | unknown, git cannot tell |"
    results_refusal $folder {typ bcs wcs} "*/unknown/typ.md:16: commit 'unknown, git cannot tell' is not*"
} -result {1 1 1 {}}

test results-4.4 {reports of two commits across corners are refused} -body {
    set folder [results_copy mixed]
    foreach file {wcs.md scale.wcs.md} {
        results_edit $folder $file "| commit | 3b6b768 |" "| commit | 4df4859 |"
    }
    results_refusal $folder {typ bcs wcs} "*/mixed/wcs.md:16: commit 4df4859 differs from commit 3b6b768 of */mixed/typ.md*"
} -result {1 1 1 {}}

test results-4.5 {a scaling report of another commit than its corner's substrate report is refused} -body {
    set folder [results_copy mixed_scale]
    results_edit $folder scale.typ.md "| commit | 3b6b768 |" "| commit | 4df4859 |"
    results_refusal $folder {typ bcs} "*/mixed_scale/scale.typ.md:16: commit 4df4859 differs from commit 3b6b768*"
} -result {1 1 1 {}}

test results-4.6 {a corner without its substrate report is refused} -body {
    set folder [results_copy no_substrate]
    file delete [file join $folder bcs.md]
    results_refusal $folder {typ bcs wcs} "*/no_substrate/bcs.md: corner bcs has no substrate report*"
} -result {1 1 1 {}}

test results-4.7 {a corner without its scaling report is refused} -body {
    set folder [results_copy no_scaling]
    file delete [file join $folder scale.wcs.md]
    results_refusal $folder {typ bcs wcs} "*/no_scaling/scale.wcs.md: corner wcs has no scaling report*"
} -result {1 1 1 {}}

test results-4.8 {a substrate report without a Figures section is refused} -body {
    set folder [results_copy no_figures]
    set text [results_read [file join $folder typ.md]]
    regsub {## Figures\n.*?\n\n## PR flags} $text {## PR flags} text
    results_write [file join $folder typ.md] $text
    results_refusal $folder {typ bcs wcs} "*/no_figures/typ.md: no section '## Figures'*"
} -result {1 1 1 {}}

test results-4.9 {a scaling report without a Figures section is refused} -body {
    set folder [results_copy no_scale_figures]
    results_edit $folder scale.wcs.md "\n## Figures\n\nNo figure was printed.\n" ""
    results_refusal $folder {typ bcs wcs} "*/no_scale_figures/scale.wcs.md: no section '## Figures'*"
} -result {1 1 1 {}}

test results-4.10 {a Figures section with neither a table nor the sentence is refused} -body {
    set folder [results_copy empty_figures]
    results_edit $folder scale.wcs.md "No figure was printed." "Nothing."
    results_refusal $folder {typ bcs wcs} "*/empty_figures/scale.wcs.md:14: section '## Figures' has neither*"
} -result {1 1 1 {}}

test results-4.11 {a table row with one cell too many is refused} -body {
    set folder [results_copy cell_more]
    results_edit $folder bcs.md "| npn13g2_nx2 | -0.5 | 100 GHz |" "| npn13g2_nx2 | -0.5 | 100 | GHz |"
    results_refusal $folder {typ bcs wcs} "*/cell_more/bcs.md:59: row has 4 cells for 3 columns*"
} -result {1 1 1 {}}

test results-4.12 {a table row with one cell too few is refused} -body {
    set folder [results_copy cell_less]
    results_edit $folder scale.typ.md "| 2 | -0.5 | 3.3844 | 3.5101 | -3.58 | 0.7164 |" "| 2 | -0.5 | 3.3844 | 3.5101 | -3.58 |"
    results_refusal $folder {typ bcs wcs} "*/cell_less/scale.typ.md:61: row has 5 cells for 6 columns*"
} -result {1 1 1 {}}

test results-4.13 {a table row without its closing bar is refused} -body {
    set folder [results_copy open_row]
    results_edit $folder wcs.md "| nproc | 8 |" "| nproc | 8"
    results_refusal $folder {typ bcs wcs} "*/open_row/wcs.md:132: table row does not end with '|'*"
} -result {1 1 1 {}}

test results-4.14 {a substrate report whose corner row names another corner is refused} -body {
    set folder [results_copy other_corner]
    results_edit $folder bcs.md "| corner | bcs (hbt_bcs) |" "| corner | wcs (hbt_wcs) |"
    results_refusal $folder {typ bcs wcs} "*/other_corner/bcs.md:8: the corner row names 'wcs (hbt_wcs)', not corner bcs*"
} -result {1 1 1 {}}

test results-4.15 {a scaling report whose corner row names another corner is refused} -body {
    set folder [results_copy other_scale_corner]
    results_edit $folder scale.typ.md "| corner | typ (hbt_typ) |" "| corner | bcs (hbt_bcs) |"
    results_refusal $folder {typ bcs wcs} "*/other_scale_corner/scale.typ.md:8: the corner row names 'bcs (hbt_bcs)', not corner typ*"
} -result {1 1 1 {}}

test results-4.16 {a run without a corner is refused} -body {
    results_refusal $results_reports {} "*/refused/page.md: no corner given*"
} -result {1 1 1 {}}

test results-4.17 {a corner named twice is refused} -body {
    results_refusal $results_reports {typ bcs typ} "*/refused/page.md: corner 'typ' is named twice*"
} -result {1 1 1 {}}

test results-4.18 {a corner that is not a plain name is refused} -body {
    results_refusal $results_reports {../reports/typ} "*/refused/page.md: corner '../reports/typ' is not a name*"
} -result {1 1 1 {}}

test results-4.19 {a Run section without its table is refused} -body {
    set folder [results_copy no_run_table]
    set text [results_read [file join $folder typ.md]]
    regsub {(## Run\n\n)\| item \| value \|\n.*?\n\n(## Figures)} $text {\1\2} text
    results_write [file join $folder typ.md] $text
    results_refusal $folder {typ} "*/no_run_table/typ.md:3: section '## Run' has no table | item | value |*"
} -result {1 1 1 {}}

test results-4.20 {a report without a command row is refused} -body {
    set folder [results_copy no_command]
    results_edit $folder scale.bcs.md "| command | `bin/subrix flows/extract.tcl bcs` |\n" ""
    results_refusal $folder {typ bcs} "*/no_command/scale.bcs.md:5: the table of '## Run' has no row 'command'*"
} -result {1 1 1 {}}

test results-4.21 {a report without a commit row is refused} -body {
    set folder [results_copy no_commit]
    results_edit $folder typ.md "| commit | 3b6b768 |\n" ""
    results_refusal $folder {typ bcs} "*/no_commit/typ.md:5: the table of '## Run' has no row 'commit'*"
} -result {1 1 1 {}}

test results-4.22 {a heading that appears twice is refused} -body {
    set folder [results_copy twice]
    results_edit $folder bcs.md "## Compliance\n" "## Playback\n"
    results_refusal $folder {typ bcs} "*/twice/bcs.md:112: section '## Playback' appears twice, first at line 49*"
} -result {1 1 1 {}}

test results-4.23 {a figure that is not a number is refused} -body {
    set folder [results_copy word]
    results_edit $folder wcs.md "| rsux_min_ohm | -12.5 |" "| rsux_min_ohm | low |"
    results_refusal $folder {typ bcs wcs} "*/word/wcs.md:26: figure rsux_min_ohm 'low' is not a number*"
} -result {1 1 1 {}}

test results-4.24 {a figure of NaN is refused} -body {
    set folder [results_copy nan]
    results_edit $folder scale.typ.md "| heldout_ratio | 0.716412 |" "| heldout_ratio | NaN |"
    results_refusal $folder {typ} "*/nan/scale.typ.md:24: figure heldout_ratio 'NaN' is not a number*"
} -result {1 1 1 {}}

test results-4.25 {a figure listed twice is refused} -body {
    set folder [results_copy figure_twice]
    results_edit $folder typ.md "| nx_guard_misses | 0 |" "| nx_guard_misses | 0 |\n| cold_leak_na | 1e-05 |"
    results_refusal $folder {typ} "*/figure_twice/typ.md:32: row 'cold_leak_na' appears twice*"
} -result {1 1 1 {}}

test results-4.26 {a substrate report without its cycle log is refused} -body {
    set folder [results_copy no_cycle_log]
    set text [results_read [file join $folder bcs.md]]
    regsub {## Cycle log\n.*?\n\n(## Playback)} $text {\1} text
    results_write [file join $folder bcs.md] $text
    results_refusal $folder {typ bcs} "*/no_cycle_log/bcs.md: no section '## Cycle log'*"
} -result {1 1 1 {}}

test results-4.27 {a heldout_ratio figure just over half a unit of the row's 4th digit away is refused} -body {
    set folder [results_copy heldout]
    results_edit $folder scale.bcs.md "| heldout_ratio | 0.715873 |" "| heldout_ratio | 0.715951 |"
    results_refusal $folder {typ bcs} "*/heldout/scale.bcs.md:13: heldout_ratio 0.7159 of '## Run' is not figure 0.715951*"
} -result {1 1 1 {}}

test results-4.28 {a heldout_ratio figure just under half a unit of the row's 4th digit away is taken} -body {
    set folder [results_copy heldout_near]
    results_edit $folder scale.bcs.md "| heldout_ratio | 0.715873 |" "| heldout_ratio | 0.715949 |"
    set output [file join $folder page.md]
    lassign [results_run $folder $output typ bcs] status
    set text [results_read $output]
    list $status [lindex [results_table $text "## Sign-off figures"] end] [lindex [results_table $text "## Geometry scaling"] 2 2]
} -result {0 {heldout_ratio 0.716412 0.715949} 0.7159}

test results-4.29 {a scaling report in the place of a substrate report is refused} -body {
    set folder [results_copy swapped]
    file copy -force [file join $folder scale.typ.md] [file join $folder typ.md]
    results_refusal $folder {typ} "*/swapped/typ.md:1: the title does not name a subrix substrate report*"
} -result {1 1 1 {}}

test results-4.30 {reports of two devices are refused} -body {
    set folder [results_copy device]
    results_edit $folder bcs.md "| device | npn13g2 |" "| device | npn13g2l |"
    results_edit $folder scale.bcs.md "| device | npn13g2 |" "| device | npn13g2l |"
    results_refusal $folder {typ bcs} "*/device/bcs.md:7: device npn13g2l differs from that of */device/typ.md*"
} -result {1 1 1 {}}

test results-4.31 {a PR flag that does not parse is refused} -body {
    set folder [results_copy flag]
    results_edit $folder typ.md "| npn13g2_nx3 | -0.5 | 3 points, 79.4 to 100 GHz | none |" \
        "| npn13g2_nx3 | -0.5 | 1 points, 79.4 to 100 GHz | none |"
    results_refusal $folder {typ} "*/flag/typ.md:46: PR flag '1 points, 79.4 to 100 GHz' does not parse*"
} -result {1 1 1 {}}

test results-4.32 {a model without its gated Re ratio is refused} -body {
    set folder [results_copy no_re]
    results_edit $folder bcs.md "| npn13g2_nx2 | left out | Re gated | 0.003545 | -0.5 | 15.85 | 0.003969 | 1.12 |\n" ""
    results_refusal $folder {bcs} "*/no_re/bcs.md:112: the playback lacks the gated ratios of npn13g2_nx2*"
} -result {1 1 1 {}}

test results-4.33 {a scaling report of another command than its substrate report is refused} -body {
    set folder [results_copy command]
    results_edit $folder scale.typ.md "| command | `bin/subrix flows/extract.tcl typ` |" "| command | `bin/subrix flows/left_out.tcl typ` |"
    results_refusal $folder {typ} "*/command/scale.typ.md:15: command '`bin/subrix flows/left_out.tcl typ`' differs from*"
} -result {1 1 1 {}}

test results-4.34 {a refused run where no page stood leaves none} -body {
    set folder [results_copy fresh]
    results_commit $folder 3b6b768-dirty
    set output [file join $results_scratch fresh_output page.md]
    lassign [results_run $folder $output typ] status
    list $status [file exists $output] [glob -nocomplain -directory [file dirname $output] *]
} -result {1 0 {}}

test results-4.35 {an output that names a folder is refused and the folder left as it was} -body {
    set output [file join $results_scratch folder_output page.md]
    file mkdir $output
    lassign [results_run $results_reports $output typ] status text
    list $status [string match "*/folder_output/page.md: the output is not a plain file*" $text] \
        [glob -nocomplain -directory $output *] [glob -nocomplain -directory [file dirname $output] *.tmp.*]
} -result {1 1 {} {}}

test results-4.36 {an output under a plain file is refused} -body {
    set blocker [file join $results_scratch blocker]
    results_write $blocker "a plain file\n"
    lassign [results_run $results_reports [file join $blocker page.md] typ] status text
    list $status [string match "*/blocker/page.md: *" $text] [results_read $blocker]
} -result [list 1 1 "a plain file\n"]

test results-4.37 {a scaling report that ran the split but lacks its Split section is refused} -body {
    set folder [results_copy no_split]
    set text [results_read [file join $folder scale.bcs.md]]
    regsub {## Split\n.*?\n\n(## Coefficient laws)} $text {\1} text
    results_write [file join $folder scale.bcs.md] $text
    results_refusal $folder {typ bcs} "*/no_split/scale.bcs.md: no section '## Split'*"
} -result {1 1 1 {}}

test results-4.38 {a negative card error is refused, and a card error of 0 is taken} -body {
    set folder [results_copy negative]
    results_edit $folder typ.md "| npn13g2_nx1 | cjs (F) | 1.50424e-15 | 8.46183e-16 | 1.50398e-15 | 0.0176 |" \
        "| npn13g2_nx1 | cjs (F) | 1.50424e-15 | 8.46183e-16 | 1.50398e-15 | -0.0176 |"
    set zero [results_copy zero]
    results_edit $zero typ.md "| npn13g2_nx1 | cjs (F) | 1.50424e-15 | 8.46183e-16 | 1.50398e-15 | 0.0176 |" \
        "| npn13g2_nx1 | cjs (F) | 1.50424e-15 | 8.46183e-16 | 1.50398e-15 | 0 |"
    list {*}[results_refusal $folder {typ} "*/negative/typ.md:71: card error -0.0176 of npn13g2_nx1 is negative*"] \
        [lindex [results_run $zero [file join $zero page.md] typ] 0]
} -result {1 1 1 {} 0}

# Leave the working folder as it was and remove the scratch folder
cd $results_saved_folder
file delete -force $results_scratch

cleanupTests
