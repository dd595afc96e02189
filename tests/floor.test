# Floor check tests

# Load tcltest alone
#
# The floor check reads the sources as text, so these cases leave the
# package unloaded and still run while a source of the package is broken.
package require tcltest
namespace import -force ::tcltest::*

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

set floor_script [file join [file dirname [file normalize [info script]]] floor_check.tcl]

# Make a scratch folder for the synthetic trees
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set floor_scratch [file join $::env(TMPDIR) subrix-floor-test-[pid]]
} else {
    set floor_scratch [file join /tmp subrix-floor-test-[pid]]
}
file delete -force $floor_scratch
file mkdir $floor_scratch
puts "floor tests build their trees in $floor_scratch"

# Files of the synthetic tree
#
# Every row of the floor table except table.tcl and roundoff.tcl, which the
# real tree does not hold yet either.
set floor_stems {
    text ydata regress geometry kit network deck pool
    compliance substrate ladder playback scaling write commands flow
}

# Write a file
proc floor_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Build a synthetic tree and give its folder
#
# Each file holds a title and its namespace, so a planted line is line 3 of
# its file. Plants is a dict from a file name to the lines added to it, and
# a file name outside the tree makes a new file of a title and those lines.
# The loader refers to the top floor, which no floor file may do.
proc floor_tree {name {plants {}}} {
    set folder [file join $::floor_scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach stem $::floor_stems {
        floor_write [file join $folder $stem.tcl] "# Synthetic $stem\nnamespace eval ::subrix::$stem {}\n"
    }
    floor_write [file join $folder subrix.tcl] [join {
        "# Synthetic loader"
        "namespace eval ::subrix {"
        "    variable home [file dirname [info script]]"
        "    variable version 0.1"
        "}"
        "foreach step {text ydata regress geometry kit network deck pool} {"
        "    source [file join [file dirname [info script]] $step.tcl]"
        "}"
        "::subrix::flow::start"
        "package provide subrix $::subrix::version"
        ""
    } \n]
    floor_write [file join $folder pkgIndex.tcl] "# Synthetic index\npackage ifneeded subrix 0.1 \[list source \[file join \$dir subrix.tcl\]\]\n"
    dict for {file lines} $plants {
        set path [file join $folder $file]
        if {[file exists $path]} {
            set channel [open $path a]
        } else {
            set channel [open $path w]
            puts $channel "# Synthetic [file rootname $file]"
        }
        foreach line $lines {
            puts $channel $line
        }
        close $channel
    }
    return $folder
}

# Run the floor check and give its exit status and output
#
# The check runs through a pipe because exec would append its own line about
# the exit status to the output.
proc floor_run {args} {
    set channel [open |[list [info nameofexecutable] $::floor_script {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the floor check did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Give the verdict word of an output
proc floor_verdict {output} {
    set last [lindex [split [string trimright $output \n] \n] end]
    if {[regexp {^floors: (PASS|FAIL), } $last -> word]} {
        return $word
    }
    return "no verdict in '$last'"
}

# Give the lines of an output that judge one reference
proc floor_findings {output} {
    return [lsearch -all -inline -regexp [split $output \n] {^[^ :]+\.tcl:[0-9]+: }]
}

# Give the number of references that an output says it checked
proc floor_reference_count {output} {
    if {[regexp -line {^floors: (?:PASS|FAIL), [0-9]+ files?, ([0-9]+) references? checked} $output -> count]} {
        return $count
    }
    return -1
}

# Check a tree with one set of plants
#
# Gives the exit status, the verdict and the lines that judge a reference.
proc floor_planted {name plants} {
    lassign [floor_run [floor_tree $name $plants]] status output
    puts "floor tests: $name gives [lindex [split [string trimright $output \n] \n] end]"
    return [list $status [floor_verdict $output] [floor_findings $output]]
}

puts "floor tests: the real tree and a clean synthetic tree"

test floor-1.1 {the real tree passes} -body {
    lassign [floor_run] status output
    puts "floor tests: the real tree gives [lindex [split [string trimright $output \n] \n] end]"
    list $status [floor_verdict $output] [floor_findings $output]
} -result {0 PASS {}}

test floor-1.2 {a clean synthetic tree passes and names its absent rows and loader files} -body {
    lassign [floor_run [floor_tree clean]] status output
    set lines [split $output \n]
    list $status [floor_verdict $output] \
        [expr {"table.tcl: floor 6, absent" in $lines}] \
        [expr {"roundoff.tcl: floor 7, absent" in $lines}] \
        [expr {"subrix.tcl: loader file, outside the floors" in $lines}] \
        [expr {"pkgIndex.tcl: loader file, outside the floors" in $lines}] \
        [regexp -line {^floors: PASS, 16 files, 16 references checked$} $output]
} -result {0 PASS 1 1 1 1 1}

puts "floor tests: planted references across the floors"

test floor-2.1 {a call up a floor is refused with its file, line and target} -body {
    floor_planted up {ydata.tcl {{set processors [::subrix::pool::processor_count]}}}
} -result {1 FAIL {{ydata.tcl:3: calls ::subrix::pool::processor_count, floor 5 above floor 2}}}

test floor-2.2 {a call one floor up is refused} -body {
    floor_planted one_up {deck.tcl {{::subrix::pool::run_jobs $jobs}}}
} -result {1 FAIL {{deck.tcl:3: calls ::subrix::pool::run_jobs, floor 5 above floor 4}}}

test floor-2.3 {a call one floor down and a call to the lowest floor are accepted} -body {
    floor_planted down {
        pool.tcl {{::subrix::deck::write_deck $deck}}
        flow.tcl {{set text [::subrix::text::read_text $path]}}
    }
} -result {0 PASS {}}

test floor-2.4 {kit.tcl may not call network.tcl, listed after it on floor 3} -body {
    floor_planted kit_to_network {kit.tcl {{set y [::subrix::network::admittance $network]}}}
} -result {1 FAIL {{kit.tcl:3: calls ::subrix::network::admittance, network.tcl comes after kit.tcl on floor 3}}}

test floor-2.5 {network.tcl may call kit.tcl, listed before it on floor 3} -body {
    floor_planted network_to_kit {network.tcl {{set card [::subrix::kit::model_card npn13G2]}}}
} -result {0 PASS {}}

test floor-2.6 {a namespace upvar into a higher floor is refused} -body {
    floor_planted upvar {pool.tcl {{    namespace upvar ::subrix::commands vars vars}}}
} -result {1 FAIL {{pool.tcl:3: refers to ::subrix::commands, floor 8 above floor 5}}}

test floor-2.7 {a read of a variable of a higher floor is refused} -body {
    floor_planted variable {pool.tcl {{set folder $::subrix::commands::build_dir}}}
} -result {1 FAIL {{pool.tcl:3: reads ::subrix::commands::build_dir, floor 8 above floor 5}}}

test floor-2.8 {the own namespace and the root variables home and version are accepted} -body {
    floor_planted own {
        ydata.tcl {
            {proc ::subrix::ydata::load {path} {}}
            {set kit [file join $::subrix::home kit]}
            {set stamp "subrix ${::subrix::version}\n"}
        }
    }
} -result {0 PASS {}}

test floor-2.9 {a relative subrix::NAME reference up a floor is refused} -body {
    floor_planted relative {ydata.tcl {{set count [subrix::pool::processor_count]}}}
} -result {1 FAIL {{ydata.tcl:3: calls subrix::pool::processor_count, floor 5 above floor 2}}}

test floor-2.10 {a reference after code on the same line counts} -body {
    floor_planted trailing {ydata.tcl {{set count 1 ;# ::subrix::pool::processor_count}}}
} -result {1 FAIL {{ydata.tcl:3: calls ::subrix::pool::processor_count, floor 5 above floor 2}}}

test floor-2.11 {two refused references on one line give two findings} -body {
    floor_planted two {ydata.tcl {{list [::subrix::deck::write_deck] [::subrix::geometry::area]}}}
} -result {1 FAIL {{ydata.tcl:3: calls ::subrix::deck::write_deck, floor 4 above floor 2} {ydata.tcl:3: calls ::subrix::geometry::area, geometry.tcl comes after ydata.tcl on floor 2}}}

test floor-2.12 {geometry.tcl may call regress.tcl, listed before it on floor 2} -body {
    floor_planted geometry_to_regress {geometry.tcl {{set fit [::subrix::regress::fit $points]}}}
} -result {0 PASS {}}

puts "floor tests: comment lines"

test floor-3.1 {a reference in a comment line is not counted} -body {
    lassign [floor_run [floor_tree comment {
        ydata.tcl {
            {# Count the processors with ::subrix::pool::processor_count}
            {    # ::subrix::commands::vars holds the run}
        }
    }]] status output
    list $status [floor_verdict $output] [floor_findings $output] [floor_reference_count $output]
} -result {0 PASS {} 16}

puts "floor tests: references that cannot be judged"

test floor-4.1 {a file that no row of the table holds fails and is named} -body {
    lassign [floor_run [floor_tree extra {extra.tcl {{namespace eval ::subrix::extra {}}}}]] status output
    list $status [floor_verdict $output] \
        [expr {"extra.tcl: no row of the floor table holds this file" in [split $output \n]}] \
        [regexp -line {^floors: FAIL, .*outside the table \(extra\.tcl\)$} $output]
} -result {1 FAIL 1 1}

test floor-4.2 {a reference to an unknown namespace fails} -body {
    floor_planted unknown {ydata.tcl {{::subrix::nokit::load}}}
} -result {1 FAIL {{ydata.tcl:3: calls ::subrix::nokit::load, and nokit is no file of the floor table}}}

test floor-4.3 {a name just past the root variables fails} -body {
    floor_planted root_names {
        ydata.tcl {
            {set a $::subrix::versions}
            {set b [::subrix::home::folder]}
        }
    }
} -result {1 FAIL {{ydata.tcl:3: reads ::subrix::versions, and versions is no file of the floor table} {ydata.tcl:4: calls ::subrix::home::folder, and home is no file of the floor table}}}

test floor-4.4 {a namespace built by a variable fails} -body {
    floor_planted dollar {commands.tcl {{set result [::subrix::${step}::run]}}}
} -result {1 FAIL {{commands.tcl:3: builds ::subrix::${step}::run] by substitution, which cannot be judged}}}

test floor-4.5 {a namespace built by a command fails} -body {
    floor_planted bracket {commands.tcl {{::subrix::[namespace tail $step]::run}}}
} -result {1 FAIL {{commands.tcl:3: builds ::subrix::[namespace by substitution, which cannot be judged}}}

test floor-4.6 {a name that a variable extends fails} -body {
    floor_planted suffix {commands.tcl {{set command ::subrix::pool$suffix}}}
} -result {1 FAIL {{commands.tcl:3: builds ::subrix::pool$suffix by substitution, which cannot be judged}}}

test floor-4.7 {a pattern over every namespace fails} -body {
    floor_planted pattern {flow.tcl {{set steps [namespace children ::subrix::*]}}}
} -result {1 FAIL {{flow.tcl:3: names ::subrix::*] without a namespace that can be read}}}

test floor-4.8 {a call to a row whose file is absent is judged by its floor} -body {
    floor_planted absent_row {
        write.tcl {{::subrix::table::write_table $rows}}
        scaling.tcl {{::subrix::roundoff::study $bases}}
    }
} -result {1 FAIL {{scaling.tcl:3: calls ::subrix::roundoff::study, floor 7 above floor 6}}}

puts "floor tests: missing and garbled folders"

test floor-5.1 {a missing folder fails} -body {
    lassign [floor_run [file join $floor_scratch missing]] status output
    list $status [floor_verdict $output] [regexp -line {^floors: FAIL, .*missing does not exist$} $output]
} -result {1 FAIL 1}

test floor-5.2 {an empty folder fails} -body {
    set folder [file join $floor_scratch empty]
    file mkdir $folder
    lassign [floor_run $folder] status output
    list $status [floor_verdict $output] [regexp -line {^floors: FAIL, .*empty holds no \.tcl file$} $output]
} -result {1 FAIL 1}

test floor-5.3 {a folder without Tcl files fails} -body {
    set folder [file join $floor_scratch no_tcl]
    file mkdir $folder
    floor_write [file join $folder README.md] "# Notes\n"
    lassign [floor_run $folder] status output
    list $status [floor_verdict $output] [regexp -line {holds no \.tcl file$} $output]
} -result {1 FAIL 1}

test floor-5.4 {a folder of loader files alone fails} -body {
    set folder [floor_tree loader_only]
    foreach stem $floor_stems {
        file delete [file join $folder $stem.tcl]
    }
    lassign [floor_run $folder] status output
    list $status [floor_verdict $output] [regexp -line {^floors: FAIL, 0 files, .*no file of the table is present$} $output]
} -result {1 FAIL 1}

test floor-5.5 {a plain file given as the folder fails} -body {
    set path [file join $floor_scratch plain.txt]
    floor_write $path "text\n"
    lassign [floor_run $path] status output
    list $status [floor_verdict $output] [regexp -line {plain\.txt is not a folder$} $output]
} -result {1 FAIL 1}

test floor-5.6 {a table file that is a folder fails} -body {
    set folder [floor_tree pool_folder]
    file delete [file join $folder pool.tcl]
    file mkdir [file join $folder pool.tcl]
    lassign [floor_run $folder] status output
    list $status [floor_verdict $output] \
        [regexp -line {^pool\.tcl: floor 5, cannot be read: it is not a plain file$} $output] \
        [regexp -line {1 file unread$} $output]
} -result {1 FAIL 1 1}

test floor-5.7 {two folders on the command line fail} -body {
    lassign [floor_run [floor_tree first] [floor_tree second]] status output
    list $status [floor_verdict $output]
} -result {1 FAIL}

# Remove the synthetic trees
file delete -force $floor_scratch

cleanupTests
