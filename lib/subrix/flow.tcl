# Flow runner

namespace eval ::subrix::flow {}

# Split a flow file into its top-level commands
#
# Gives pairs of the first line number and the text of each command. A
# command that is not complete at the end of the file, such as one with an
# unclosed brace, bracket or quote, is an error that names its first line.
proc ::subrix::flow::flow_commands {path} {
    set lines [::subrix::commands::read_lines $path "flow file"]
    set commands {}
    set text {}
    set start 0
    set number 0
    foreach line $lines {
        incr number
        if {$text eq {}} {
            if {[string trim $line] eq {}} {
                continue
            }
            set start $number
        }
        append text $line \n
        if {[info complete $text]} {
            lappend commands $start $text
            set text {}
        }
    }
    if {$text ne {}} {
        error "subrix: $path line $start: the command that starts here is not complete\
            at the end of the file (an unclosed brace, bracket or quote)"
    }
    return $commands
}

# Give the command name that a flow command calls
#
# Comment lines are skipped. A name made by substitution gives an empty
# string, because it cannot be known before the flow runs.
proc ::subrix::flow::called_name {text} {
    foreach line [split $text \n] {
        set line [string trimleft $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^([^\s;{}\[\]$"\\]+)(\s|;|$)} $line -> name]} {
            return $name
        }
        return {}
    }
    return {}
}

# Check a flow file before any of it runs
#
# Each top-level command must be complete and must call a command that
# exists or that a proc earlier in the flow defines. Gives the commands of
# the flow as flow_commands does.
proc ::subrix::flow::check_flow {path} {
    set commands [flow_commands $path]
    set defined {}
    foreach {number text} $commands {
        set name [called_name $text]
        if {$name eq {}} {
            continue
        }
        if {$name eq "proc" && ![catch {lindex $text 1} defined_name]} {
            lappend defined [string trimleft $defined_name :]
        }
        if {[string trimleft $name :] in $defined} {
            continue
        }
        if {[llength [namespace eval :: [list info commands $name]]] == 0} {
            error "subrix: $path line $number: '$name' is not a command\
                (commands of the set: [join $::subrix::commands::exported {, }])"
        }
    }
    return $commands
}

# Run a flow file
#
# The whole file is checked first, so that a broken last line stops the
# flow before any simulation. An error then names the file and the line of
# the top-level command that failed. A return at the top level ends the
# flow early, as it does for source.
proc ::subrix::flow::run_flow {path} {
    set commands [check_flow $path]
    set script [info script]
    info script $path
    try {
        foreach {number text} $commands {
            set code [catch {uplevel #0 $text} result options]

            # Take the code that a top-level return carries, as source does
            if {$code == 2 && [dict get $options -level] == 1} {
                set code [dict get $options -code]
                if {$code == 0} {
                    set code 2
                }
            }
            switch -- $code {
                0 {}
                1 {
                    set message $result
                    regexp {^subrix: (.*)$} $result -> message
                    set errorcode NONE
                    if {[dict exists $options -errorcode]} {
                        set errorcode [dict get $options -errorcode]
                    }
                    return -code error -errorcode $errorcode "subrix: $path line $number: $message"
                }
                2 {
                    return
                }
                3 - 4 {
                    error "subrix: $path line $number: break or continue outside a loop"
                }
                default {
                    error "subrix: $path line $number: the command ended with return code $code"
                }
            }
        }
    } finally {
        info script $script
    }
    return
}

# Set the corner of a flow
#
# Under signoff the corner, its header, the cell netlist and the temperature
# come from the environment, and a corner named on the command line must be
# the same one. Otherwise the corner is the one word on the command line, or
# typ when there is none. Gives the corner.
proc ::subrix::flow::take_corner {words} {
    if {[llength $words] > 1} {
        error "subrix: a flow takes at most one corner, got '$words'"
    }
    set named [lindex $words 0]

    # Follow signoff
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        foreach name {SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_TEMP} {
            if {![info exists ::env($name)] || $::env($name) eq {}} {
                error "subrix: SIGNOFF_HEADER is set, but $name is not"
            }
        }
        set corner $::env(SIGNOFF_CORNER)
        if {$named ne {} && $named ne $corner} {
            error "subrix: the command line names corner '$named', but signoff runs corner '$corner'"
        }
        ::subrix::commands::set_var header $::env(SIGNOFF_HEADER)
        ::subrix::commands::set_var netlist $::env(SIGNOFF_NETLIST)
        ::subrix::commands::set_var corner $corner
        ::subrix::commands::set_var temperature $::env(SIGNOFF_TEMP)
        return $corner
    }

    # Take the named corner
    if {$named eq {}} {
        set named typ
    }
    ::subrix::commands::set_var corner $named
    return $named
}
