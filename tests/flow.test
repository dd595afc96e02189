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

test flow-2.8 {bin/corners refuses a missing flow, no argument and a corner name with a path} -body {
    list [lindex [flow_corners [file join $flow_scratch flows absent.tcl] typ] 1] \
        [flow_corners] \
        [lindex [flow_corners $corner_flow ../typ] 1]
} -match glob -result {{subrix: flow file '*absent.tcl' does not exist} {1 {usage: bin/corners FLOW CORNER...}} {subrix: corner '../typ' is not a name of lower-case letters, digits and underscores}}

puts "flow tests: refusals of bin/corners before any flow starts"

# Keep the values of the cases below out of the global frame
namespace eval ::flow_cases {}

# Run a command in a folder and give its exit status and output
#
# The words of environment go to env before the command, so that a case can
# set, empty or unset a variable, or clear the environment with -i.
proc flow_exit {folder environment command {input {}}} {
    set saved [pwd]
    cd $folder
    try {
        set code [catch {exec env {*}$environment {*}$command << $input 2>@1} output options]
    } finally {
        cd $saved
    }
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "flow_exit: $command did not run: $output"
        }
        set status [lindex $error_code 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "flow tests:   $line"
    }
    return [list $status $output]
}

# Make an empty working folder for bin/corners
proc flow_work {name} {
    set folder [file join $::flow_scratch work $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run bin/corners in a working folder
proc flow_corners_in {folder args} {
    return [flow_exit $folder {} [list sh [file join $::project_root bin corners] {*}$args]]
}

# Give the files under a working folder
proc flow_tree {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        lappend found [file tail $path]
        if {[file isdirectory $path]} {
            foreach inner [glob -nocomplain -tails -directory $path *] {
                lappend found [file tail $path]/$inner
            }
        }
    }
    return [lsort $found]
}

test flow-2.9 {an empty corner list names CORNERS and what it needs, and starts nothing} -body {
    set ::flow_cases::folder [flow_work empty_corners]
    list [flow_corners_in $::flow_cases::folder $corner_flow] [flow_tree $::flow_cases::folder]
} -match glob -result {{2 {subrix: no corner given for */corner_probe.tcl. Under make, set CORNERS to one or more corner names, such as CORNERS="typ wcs", or leave it out for typ, bcs and wcs. Called directly, bin/corners takes the corners after the flow file.}} {}}

test flow-2.10 {a corner named twice is refused before any flow starts} -body {
    set ::flow_cases::folder [flow_work repeated_corner]
    list [flow_corners_in $::flow_cases::folder $corner_flow typ typ] \
        [flow_corners_in $::flow_cases::folder $corner_flow bcs typ bcs] [flow_tree $::flow_cases::folder]
} -result {{2 {subrix: corner 'typ' is named twice in 'typ typ'. Each corner runs once into its own log, so name it once.}} {2 {subrix: corner 'bcs' is named twice in 'bcs typ bcs'. Each corner runs once into its own log, so name it once.}} {}}

test flow-2.11 {a build folder that is a file, or a log folder that is a file, gives one line and starts nothing} -body {
    set ::flow_cases::file_build [flow_work file_build]
    close [open [file join $::flow_cases::file_build build] w]
    set ::flow_cases::file_log [flow_work file_log]
    file mkdir [file join $::flow_cases::file_log build]
    close [open [file join $::flow_cases::file_log build log] w]
    string map [list $::flow_cases::file_build BUILD $::flow_cases::file_log LOG] \
        [list [flow_corners_in $::flow_cases::file_build $corner_flow typ] \
            [flow_corners_in $::flow_cases::file_log $corner_flow typ bcs] \
            [flow_tree $::flow_cases::file_build] [flow_tree $::flow_cases::file_log]]
} -result {{2 {subrix: cannot write the log folder build/log under BUILD, so no flow is started}} {2 {subrix: cannot write the log folder build/log under LOG, so no flow is started}} build {build build/log}}

test flow-2.12 {a log of an earlier run is removed before the run and never printed} -body {
    set ::flow_cases::folder [flow_work earlier_log]
    file mkdir [file join $::flow_cases::folder build log]
    foreach ::flow_cases::corner {typ bcs} {
        set ::flow_cases::channel [open [file join $::flow_cases::folder build log \
            corner_probe.$::flow_cases::corner.txt] w]
        puts $::flow_cases::channel "line of an earlier run"
        close $::flow_cases::channel
    }
    lassign [flow_corners_in $::flow_cases::folder $corner_flow typ] ::flow_cases::status ::flow_cases::output
    list $::flow_cases::status [regexp {earlier run} $::flow_cases::output] \
        [lsearch -all -inline [split $::flow_cases::output \n] {\[*\] *}] \
        [flow_tree [file join $::flow_cases::folder build]]
} -result {0 0 {{[typ] subrix: set corner to 'typ'} {[typ] corner of this flow: typ}} {log log/corner_probe.bcs.txt log/corner_probe.typ.txt}}

set vanishing_flow [flow_file vanishing.tcl [list \
    "# Flow that removes its own log" \
    "file delete build/log/vanishing.typ.txt" \
    "puts \"this line goes to a removed log\""]]

test flow-2.13 {a flow that leaves no log is said to, and fails the run, without an earlier run's log} -body {
    set ::flow_cases::folder [flow_work vanished_log]
    file mkdir [file join $::flow_cases::folder build log]
    set ::flow_cases::channel [open [file join $::flow_cases::folder build log vanishing.typ.txt] w]
    puts $::flow_cases::channel "line of an earlier run"
    close $::flow_cases::channel
    lassign [flow_corners_in $::flow_cases::folder $vanishing_flow typ] ::flow_cases::status ::flow_cases::output
    list $::flow_cases::status [regexp {earlier run|removed log} $::flow_cases::output] \
        [lrange [split $::flow_cases::output \n] end-1 end]
} -match glob -result {1 0 {{subrix: */vanishing.tcl at corner typ finished} {subrix: */vanishing.tcl at corner typ left no log at build/log/vanishing.typ.txt, so its output is lost}}}

test flow-2.14 {a log path that cannot be removed stops the run before any flow starts} -body {
    set ::flow_cases::folder [flow_work stuck_log]
    file mkdir [file join $::flow_cases::folder build log corner_probe.bcs.txt held]
    list [flow_corners_in $::flow_cases::folder $corner_flow typ bcs] \
        [flow_tree [file join $::flow_cases::folder build]]
} -result {{2 {subrix: cannot remove build/log/corner_probe.bcs.txt of an earlier run, so no flow is started}} {log log/corner_probe.bcs.txt}}

puts "flow tests: the prompt of bin/subrix on its standard input"

# Run bin/subrix without a flow on some input
proc flow_prompt {input} {
    return [flow_exit $::project_root {} [list [info nameofexecutable] bin/subrix] $input]
}

test flow-3.1 {input that ends inside a brace or a quote names the command's first line and fails} -body {
    set ::flow_cases::brace [flow_prompt "set_var corner typ\nproc corner_of_run {} \{\n    return typ\n"]
    set ::flow_cases::quote [flow_prompt "\nputs \"unclosed\n"]
    list [lindex $::flow_cases::brace 0] [lindex [split [lindex $::flow_cases::brace 1] \n] end] \
        [lindex $::flow_cases::quote 0] [lindex [split [lindex $::flow_cases::quote 1] \n] end]
} -result [list 1 "subrix: the input ended inside an unfinished command (an unclosed brace, bracket or quote)\
    that starts at line 2: proc corner_of_run {} \{" \
    1 {subrix: the input ended inside an unfinished command (an unclosed brace, bracket or quote) that starts at line 2: puts "unclosed}]

test flow-3.2 {complete input runs every command and ends with status 0} -body {
    set ::flow_cases::run [flow_prompt "proc corner_of_run {} \{\n    return typ\n\}\nset_var corner \[corner_of_run\]\n"]
    list [lindex $::flow_cases::run 0] [regexp {unfinished} [lindex $::flow_cases::run 1]] \
        [regexp {subrix: set corner to 'typ'} [lindex $::flow_cases::run 1]]
} -result {0 0 1}

puts "flow tests: set-up in tests/tools.sh and .ci/run with stub tools"

# Make a folder of stub tools
#
# Each entry of tools maps a name to the body of a shell script, or to
# "link" for a link to the real tool. Only these tools are on the PATH that
# the cases give.
proc flow_stubs {name tools} {
    set folder [file join $::flow_scratch stubs $name]
    file delete -force $folder
    file mkdir $folder
    dict for {tool body} $tools {
        set path [file join $folder $tool]
        if {$body eq "link"} {
            file link -symbolic $path [lindex [auto_execok $tool] 0]
            continue
        }
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

# Give the stub tools of a machine where set-up finds everything
#
# tclsh passes every check, so a case that replaces it or drops it tests
# one check at a time. apt-get fails, so no install can hide a check.
proc flow_setup_tools {} {
    set cat [lindex [auto_execok cat] 0]
    return [dict create \
        id link cmp link \
        tclsh "$cat >/dev/null\nexit 0" \
        python3 "exit 0" \
        apt-get "echo 'E: apt-get stub of tests/flow.test installs nothing' >&2\nexit 100" \
        sudo "exec \"\$@\"" \
        ngspice "exit 0" klayout "exit 0" signoff "exit 0" xargs "exit 0" nproc "exit 0" \
        patch "exit 0" sha256sum "exit 0"]
}

# Make a working folder whose build/venv is up to date
#
# The fit's environment is a stub, so tools.sh neither creates it nor
# installs into it.
set setup_tree [file join $flow_scratch setup_tree]
file mkdir [file join $setup_tree tests] [file join $setup_tree build venv bin]
file copy -force [file join $project_root tests python-requirements.txt] [file join $setup_tree tests]
file copy -force [file join $project_root tests python-requirements.txt] \
    [file join $setup_tree build venv installed-requirements.txt]
set setup_python [open [file join $setup_tree build venv bin python] w]
puts $setup_python "#!/bin/sh\nexit 0"
close $setup_python
file attributes [file join $setup_tree build venv bin python] -permissions 0755

# Run tests/tools.sh with stub tools and a kit root
#
# Changes replaces or adds stub tools and drops those given as "absent".
# Kit is a list of env words for PDK_ROOT.
proc flow_setup {name changes kit} {
    set tools [flow_setup_tools]
    dict for {tool body} $changes {
        if {$body eq "absent"} {
            dict unset tools $tool
        } else {
            dict set tools $tool $body
        }
    }
    set stubs [flow_stubs $name $tools]
    return [flow_exit $::setup_tree [list -i PATH=$stubs {*}$kit] \
        [list /bin/sh [file join $::project_root tests tools.sh]]]
}

set setup_kit [list PDK_ROOT=$env(PDK_ROOT)]

test flow-4.1 {set-up refuses a PDK_ROOT that is set but empty, and one that is unset} -body {
    list [flow_setup empty_kit {} [list PDK_ROOT=]] [flow_setup unset_kit {} {}]
} -result {{1 {setup: PDK_ROOT is set but empty. Set it to the folder that holds ihp-sg13g2, such as PDK_ROOT=/opt/pdk, or unset it to take make's /opt/pdk}} {1 {setup: PDK_ROOT is not set. make sets it to /opt/pdk, but bin/subrix run on its own needs it exported, such as export PDK_ROOT=/opt/pdk}}}

test flow-4.2 {set-up fails when tclsh is missing and apt-get fails or installs nothing} -body {
    set ::flow_cases::failing [flow_setup no_tclsh {tclsh absent} $setup_kit]
    set ::flow_cases::empty [flow_setup no_tclsh_quiet_apt [dict create tclsh absent apt-get "exit 0"] $setup_kit]
    list [lindex $::flow_cases::failing 0] [regexp {present} [lindex $::flow_cases::failing 1]] \
        [lindex [split [lindex $::flow_cases::failing 1] \n] end] \
        [lindex $::flow_cases::empty 0] [lindex $::flow_cases::empty 1]
} -result {1 0 {setup: tclsh is still not on PATH after the install of tcl and tcllib, so no flow can run} 1 {setup: running apt-get install tcl tcllib
setup: tclsh is still not on PATH after the install of tcl and tcllib, so no flow can run}}

test flow-4.3 {set-up fails when tcllib, its accelerators or python3-venv stay missing after apt-get} -body {
    set ::flow_cases::cat [lindex [auto_execok cat] 0]
    set ::flow_cases::found {}
    foreach {::flow_cases::name ::flow_cases::change} [list \
            no_tcllib [dict create tclsh "$::flow_cases::cat >/dev/null\nexit 1"] \
            no_critcl [dict create tclsh "case \$($::flow_cases::cat) in *accel*) exit 1 ;; esac\nexit 0"] \
            no_venv [dict create python3 "exit 1"]] {
        lassign [flow_setup $::flow_cases::name $::flow_cases::change $setup_kit] \
            ::flow_cases::status ::flow_cases::output
        lappend ::flow_cases::found $::flow_cases::status \
            [string map [list [file join $::flow_scratch stubs] STUBS] \
                [lindex [split $::flow_cases::output \n] end]]
    }
    set ::flow_cases::found
} -result {1 {setup: STUBS/no_tcllib/tclsh still cannot load tcllib after the install of tcl and tcllib, so no flow can run} 1 {setup: tcllib's compiled SHA-256 is still missing after the install of tcllib-critcl} 1 {setup: python3 still cannot import ensurepip and venv after the install of python3-venv}}

test flow-4.4 {set-up passes without klayout and says that the unit tests need it, and names it when present} -body {
    list [flow_setup no_klayout {klayout absent} $setup_kit] [flow_setup with_klayout {} $setup_kit]
} -result {{0 {setup: klayout is not on PATH. make models runs without it, but the unit tests of make check fail in tests/geometry.test, which draws the kit's PCell with it
setup: tclsh, tcllib with its accelerators, ngspice, signoff, sha256sum, the fit's build/venv and the ihp-sg13g2 kit are present}} {0 {setup: klayout is present for the unit tests
setup: tclsh, tcllib with its accelerators, ngspice, signoff, sha256sum, the fit's build/venv and the ihp-sg13g2 kit are present}}}

test flow-4.5 {set-up fails on a missing ngspice and on a kit root without the kit} -body {
    list [flow_setup no_ngspice {ngspice absent} $setup_kit] \
        [string map [list $::flow_scratch SCRATCH] [flow_setup nokit {} [list PDK_ROOT=[file join $::flow_scratch nokit]]]]
} -result {{1 {setup: missing tools: ngspice}} {1 {setup: the ihp-sg13g2 kit is not installed under SCRATCH/nokit}}}

# Make a copy of .ci/run whose make check is a stub
#
# The job changes to the folder above its own, so the copy runs in a
# scratch tree and never reaches the project's make check.
set ci_tree [file join $flow_scratch ci_tree]
file mkdir [file join $ci_tree .ci]
file copy -force [file join $project_root .ci run] [file join $ci_tree .ci run]

# Run the copy of .ci/run with stub tools
proc flow_ci {name changes} {
    set tools [dict create id link dirname link \
        tclsh "[lindex [auto_execok cat] 0] >/dev/null\nexit 0" \
        make "echo \"make stub ran with \$*\"" patch "exit 0" \
        apt-get "echo 'E: apt-get stub of tests/flow.test installs nothing' >&2\nexit 100" \
        sudo "exec \"\$@\""]
    dict for {tool body} $changes {
        if {$body eq "absent"} {
            dict unset tools $tool
        } else {
            dict set tools $tool $body
        }
    }
    set stubs [flow_stubs $name $tools]
    return [flow_exit $::ci_tree [list -i PATH=$stubs] [list /bin/sh [file join $::ci_tree .ci run]]]
}

test flow-5.1 {the CI job stops before make check when tclsh or make stays missing after apt-get} -body {
    list [flow_ci ci_no_tclsh {tclsh absent}] [flow_ci ci_no_make [dict create make absent apt-get "exit 0"]]
} -result {{1 {ci: installing tcl, tcllib, make and patch with apt-get (missing: tclsh)
E: apt-get stub of tests/flow.test installs nothing
ci: apt-get could not install tcl, tcllib, make and patch
ci: still missing after the install: tclsh, so make check cannot run}} {1 {ci: installing tcl, tcllib, make and patch with apt-get (missing: make)
ci: still missing after the install: make, so make check cannot run}}}

test flow-5.2 {the CI job runs make check when its tools are present} -body {
    flow_ci ci_ready {}
} -result {0 {ci: running make check
make stub ran with check}}

# Remove the scratch folder
file delete -force $flow_scratch

cleanupTests
