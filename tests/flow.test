# Tests of the flow runner

source [file join [file dirname [info script]] setup.tcl]

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set flow_scratch_root $::env(TMPDIR)
} else {
    set flow_scratch_root /tmp
}
set flow_scratch [file join $flow_scratch_root subrix-flow-test-[pid]]
file delete -force $flow_scratch
file mkdir $flow_scratch
puts "flow tests: scratch folder $flow_scratch"

# Give the message of a failing script
proc flow_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

puts "flow tests: flow files checked whole, then run command by command"

# Write a flow file into the scratch folder
proc flow_file {name lines} {
    set path [file join $::flow_scratch flows $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run a flow with bin/subrix and give its status and output
proc flow_run {path} {
    set saved [pwd]
    cd $::project_root
    set status [catch {exec [info nameofexecutable] bin/subrix $path 2>@1} output]
    cd $saved
    regsub {\nchild process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "flow tests:   $line"
    }
    return [list $status $output]
}

test flow-1.1 {a broken last line stops the flow before its first command runs} -body {
    set flow [flow_file broken_last.tcl [list \
        "# Flow whose last line lacks a closing brace" \
        "set_var corner typ" \
        "set_var temperature 27" \
        "define_bench cold -vbe 0 -vsc \{0 -0.25 -0.5 -0.75 -1.0"]]
    lassign [flow_run $flow] status output
    list $status [string match "*set corner*" $output] $output
} -match glob -result {1 0 {subrix: */broken_last.tcl line 4: the command that starts here is not complete at the end of the file (an unclosed brace, bracket or quote)}}

test flow-1.2 {a misspelled command on the last line stops the flow before its first command runs} -body {
    set flow [flow_file misspelled.tcl [list \
        "set_var corner typ" \
        "" \
        "write_devise npn13g2 build/models"]]
    lassign [flow_run $flow] status output
    list $status [string match "*set corner*" $output] $output
} -match glob -result {1 0 {subrix: */misspelled.tcl line 3: 'write_devise' is not a command (commands of the set: set_var, *)}}

test flow-1.3 {a failing command names the flow file, its line and the command} -body {
    set flow [flow_file late_failure.tcl [list \
        "# Flow with a bad sweep on its fourth line" \
        "set_var corner typ" \
        "define_bench cold -vbe 0 \\" \
        "    -vsc {0 -0.25 -0.5 -0.75 -1.0} -fstart 1e9 -fstop 1e8" \
        "set_var temperature 27"]]
    lassign [flow_run $flow] status output
    list $status [string match "*set corner*" $output] [string match "*set temperature*" $output] \
        [lindex [split $output \n] end]
} -match glob -result {1 1 0 {subrix: */late_failure.tcl line 3: define_bench cold: -fstop 1e8 Hz is not above -fstart 1e9 Hz}}

test flow-1.4 {an error deep inside a command names the command as well as the line} -body {
    set flow [flow_file deep_failure.tcl [list \
        "set_var corner typ" \
        "define_device npn13g2 -subckt npn13G9 -geometry {Nx {1}}"]]
    lassign [flow_run $flow] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {subrix: */deep_failure.tcl line 2: define_device: no model file of the corner holds subcircuit npn13G9*}}

test flow-1.5 {a proc defined in the flow may be called, and a top-level return ends the flow} -body {
    set flow [flow_file own_proc.tcl [list \
        "proc corner_of_run {} {" \
        "    return typ" \
        "}" \
        "set_var corner \[corner_of_run\]" \
        "if {1} {" \
        "    return" \
        "}" \
        "set_var temperature 85"]]
    lassign [flow_run $flow] status output
    list $status $output
} -result {0 {subrix: set corner to 'typ'}}

test flow-1.6 {set_var temperature 85 in a flow names the file, the line and set_var} -body {
    set flow [flow_file hot.tcl [list "set_var temperature 85"]]
    lassign [flow_run $flow] status output
    list $status $output
} -match glob -result {1 {subrix: */hot.tcl line 1: set_var temperature: this release characterises at 27 C only, got 85 C *}}

test flow-1.7 {flow_commands splits a file into its top-level commands with their lines} -body {
    set flow [flow_file split.tcl [list \
        "# comment with an open brace \{" \
        "" \
        "set a 1; set b 2" \
        "set c {" \
        "  x" \
        "}" \
        "set d 1 \\" \
        "    2"]]
    set result {}
    foreach {number text} [::subrix::flow::flow_commands $flow] {
        lappend result $number [llength [split [string trimright $text \n] \n]]
    }
    set result
} -result {1 1 3 1 4 3 7 2}

test flow-1.8 {a top-level break and an odd return code fail with the line} -body {
    set broken [flow_file top_break.tcl [list "set_var corner typ" "break"]]
    set odd [flow_file odd_code.tcl [list "return -code 7"]]
    set failing [flow_file return_error.tcl [list "" "return -code error {flow gave up}"]]
    list [lindex [flow_run $broken] 1] [lindex [flow_run $odd] 1] \
        [flow_run $failing]
} -match glob -result {{subrix: set corner to 'typ'
subrix: */top_break.tcl line 2: break or continue outside a loop} {subrix: */odd_code.tcl line 1: the command ended with return code 7} {1 {subrix: */return_error.tcl line 2: flow gave up}}}

test flow-1.9 {check_flow fails on a missing flow file} -body {
    flow_failure {::subrix::flow::check_flow [file join $::flow_scratch flows absent.tcl]}
} -match glob -result {subrix: flow file *absent.tcl does not exist}

# Remove the scratch folder
file delete -force $flow_scratch

cleanupTests
