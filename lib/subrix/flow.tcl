# Flow runner

namespace eval ::subrix::flow {
    # Sign-off configuration that names the library's geometries
    variable configuration signoff/subrix.toml

    # Biases of the cold bench, fitted and unseen in turn
    variable bench_biases {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5}
}

# Split a flow file into its top-level commands
#
# Gives pairs of the first line number and the text of each command. A
# command that is not complete at the end of the file, such as one with an
# unclosed brace, bracket or quote, is an error that names its first line.
proc ::subrix::flow::flow_commands {path} {
    set lines [::subrix::text::read_lines $path "flow file"]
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

# Set up the run of a flow
#
# Every flow shares these steps. The cap on busy processes comes from
# SUBRIX_JOBS, which make exports from JOBS, the kit is ihp-sg13g2 and the
# corner is taken as take_corner takes it. The device npn13g2 and the cold
# bench are then defined. Takes the options that differ between flows.
# -corner gives the words of the command line. -geometries gives the
# configured library (library, the default), the corner's models on the
# pending list (left_out) or a list of Nx. -build and -pending set those run
# variables after the geometries are found. Gives the geometries, or an
# empty list when left_out finds none, and then defines nothing.
proc ::subrix::flow::prologue {args} {
    variable configuration
    variable bench_biases
    if {[llength $args] % 2 != 0} {
        error "subrix: prologue takes options with values, got '$args'"
    }
    set words {}
    set geometries library
    set later {}
    foreach {option value} $args {
        switch -- $option {
            -corner {
                set words $value
            }
            -geometries {
                set geometries $value
            }
            -build - -pending {
                dict set later [string range $option 1 end] $value
            }
            default {
                error "subrix: prologue: unknown option '$option' (known: -corner, -geometries, -build, -pending)"
            }
        }
    }

    # Cap the processes
    #
    # An empty or absent SUBRIX_JOBS leaves the cap at nproc.
    if {[info exists ::env(SUBRIX_JOBS)] && $::env(SUBRIX_JOBS) ne {}} {
        ::subrix::commands::set_var jobs $::env(SUBRIX_JOBS)
    }

    # Take the kit and the corner
    ::subrix::commands::set_var kit ihp-sg13g2
    set corner [take_corner $words]

    # Find the geometries
    switch -- $geometries {
        library {
            set geometries [::subrix::commands::library_geometries $configuration]
        }
        left_out {
            set geometries [::subrix::commands::pending_models npn13g2 $corner]
            set pending [dict get $::subrix::commands::vars pending]
            if {[llength $geometries] == 0} {
                ::subrix::text::say "no model of npn13g2 at $corner stands on $pending,\
                    so there is nothing to re-measure"
                return {}
            }
            ::subrix::text::say "re-measuring left-out models at $corner and Nx\
                [join $geometries { }]; this gates nothing"
        }
    }

    # Define the device and the bench
    dict for {name value} $later {
        ::subrix::commands::set_var $name $value
    }
    ::subrix::commands::define_device npn13g2 -subckt npn13G2 -geometry [list Nx $geometries]
    ::subrix::commands::define_bench cold -vbe 0 -vsc $bench_biases -fstart 1e8 -fstop 1e11 -ppd 20
    return $geometries
}
