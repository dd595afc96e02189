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

puts "flow tests: the corner of a flow and the corner runner"

# Run take_corner with a set environment
#
# Saves and restores the run settings and the signoff variables around it.
proc flow_corner {environment words} {
    set names {SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_TEMP}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set vars $::subrix::commands::vars
    dict for {name value} $environment {
        set ::env($name) $value
    }
    try {
        set status [catch {::subrix::flow::take_corner $words} result]
        set chosen [dict get $::subrix::commands::vars corner]
        set header [dict get $::subrix::commands::vars header]
        set temperature [dict get $::subrix::commands::vars temperature]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
        set ::subrix::commands::vars $vars
    }
    if {$status} {
        return $result
    }
    return [list $result $chosen $header $temperature]
}

set flow_header [file join $flow_scratch header.sp]
close [open $flow_header w]
set flow_signoff [dict create SIGNOFF_HEADER $flow_header SIGNOFF_CORNER bcs \
    SIGNOFF_NETLIST cells/npn13g2_dut.sp SIGNOFF_TEMP 27]

test flow-2.1 {a flow without a corner runs at typ, and one corner word is taken} -body {
    list [flow_corner {} {}] [flow_corner {} bcs] [flow_corner {} wcs]
} -result {{typ typ {} 27} {bcs bcs {} 27} {wcs wcs {} 27}}

test flow-2.2 {an unknown corner and two corner words are refused} -body {
    list [flow_corner {} nokit_corner] [flow_corner {} {typ bcs}]
} -result {{subrix: unknown corner 'nokit_corner' (known corners: typ, bcs, wcs)} {subrix: a flow takes at most one corner, got 'typ bcs'}}

test flow-2.3 {under signoff the flow takes its corner, header and temperature} -body {
    list [flow_corner $flow_signoff {}] [flow_corner $flow_signoff bcs]
} -result [list [list bcs bcs $flow_header 27] [list bcs bcs $flow_header 27]]

test flow-2.4 {a corner word other than signoff's is refused in both orders} -body {
    list [flow_corner $flow_signoff typ] \
        [flow_corner [dict replace $flow_signoff SIGNOFF_CORNER typ] bcs]
} -result {{subrix: the command line names corner 'typ', but signoff runs corner 'bcs'} {subrix: the command line names corner 'bcs', but signoff runs corner 'typ'}}

test flow-2.5 {a signoff header without the corner or the temperature is refused} -body {
    list [flow_corner [dict remove $flow_signoff SIGNOFF_CORNER] {}] \
        [flow_corner [dict replace $flow_signoff SIGNOFF_TEMP {}] {}]
} -result {{subrix: SIGNOFF_HEADER is set, but SIGNOFF_CORNER is not} {subrix: SIGNOFF_HEADER is set, but SIGNOFF_TEMP is not}}

# Run bin/corners in the scratch folder and give its status and output
proc flow_corners {args} {
    set saved [pwd]
    cd $::flow_scratch
    set status [catch {exec sh [file join $::project_root bin corners] {*}$args 2>@1} output]
    cd $saved
    regsub {\nchild process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "flow tests:   $line"
    }
    return [list $status $output]
}

set corner_flow [flow_file corner_probe.tcl [list \
    "# Flow that prints its corner" \
    "puts \"corner of this flow: \[::subrix::flow::take_corner \$argv\]\""]]

test flow-2.6 {bin/corners runs one flow a corner and prints each log under its corner} -body {
    lassign [flow_corners $corner_flow typ bcs wcs] status output
    list $status [lsearch -all -inline [split $output \n] {\[*\] corner of this flow: *}] \
        [lsort [glob -tails -directory [file join $flow_scratch build log] *]]
} -result {0 {{[typ] corner of this flow: typ} {[bcs] corner of this flow: bcs} {[wcs] corner of this flow: wcs}} {corner_probe.bcs.txt corner_probe.typ.txt corner_probe.wcs.txt}}

test flow-2.7 {bin/corners fails when the flow fails at one corner} -body {
    lassign [flow_corners $corner_flow typ nokit_corner] status output
    list $status [regexp {corner of this flow: typ} $output] \
        [regexp {failed\n\[nokit_corner\] subrix: [^\n]*unknown corner 'nokit_corner'} $output]
} -result {1 1 1}

test flow-2.8 {bin/corners refuses a missing flow, no corner and a corner name with a path} -body {
    list [lindex [flow_corners [file join $flow_scratch flows absent.tcl] typ] 1] \
        [flow_corners $corner_flow] \
        [lindex [flow_corners $corner_flow ../typ] 1]
} -match glob -result {{subrix: flow file '*absent.tcl' does not exist} {1 {usage: bin/corners FLOW CORNER...}} {subrix: corner '../typ' is not a name of lower-case letters, digits and underscores}}

# Remove the scratch folder
file delete -force $flow_scratch

cleanupTests
