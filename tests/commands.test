# Tests of the command set

source [file join [file dirname [info script]] setup.tcl]

# Find the committed cases
set commands_cases [file join $::test_dir cases commands]

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set commands_scratch_root $::env(TMPDIR)
} else {
    set commands_scratch_root /tmp
}
set commands_scratch [file join $commands_scratch_root subrix-commands-test-[pid]]
file delete -force $commands_scratch
file mkdir $commands_scratch
puts "commands tests: scratch folder $commands_scratch"

# Reset the command state
#
# The run variables point the build folder at the scratch folder, so that
# nothing a test starts can write into the repository's build folder.
proc commands_reset {} {
    set ::subrix::commands::vars $::subrix::commands::defaults
    dict set ::subrix::commands::vars build [file join $::commands_scratch build]
    set ::subrix::commands::devices {}
    set ::subrix::commands::benches {}
    set ::subrix::commands::results {}
    set ::subrix::commands::figures {}
}

# Define the standard device and bench
proc commands_define {} {
    commands_reset
    define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 10}}
    define_bench cold -vbe 0 -vsc $::commands_biases
}

# Give the message of a failing script
proc commands_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Give a committed case file
proc commands_case {name} {
    return [file join $::commands_cases $name]
}

# Give the keys of a list of pending rows
proc commands_keys {rows} {
    set keys {}
    foreach row $rows {
        lappend keys [lindex $row 0]
    }
    return $keys
}

set commands_biases {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5}

puts "commands tests: argument checks of set_var"

test commands-1.1 {set_var fails on an unknown variable} -setup commands_reset -body {
    commands_failure {set_var colour red}
} -match glob -result {subrix: set_var: unknown variable 'colour' (known: kit, corner, *)}

test commands-1.2 {set_var fails on a missing value} -setup commands_reset -body {
    commands_failure {set_var corner}
} -result {subrix: set_var needs a name and a value, got 'corner'}

test commands-1.3 {set_var fails on a kit that is not installed} -setup commands_reset -body {
    list [commands_failure {set_var kit nokit}] [dict get $::subrix::commands::vars kit]
} -match glob -result {{subrix: set_var: kit 'nokit' is not installed under *} ihp-sg13g2}

test commands-1.4 {set_var fails on a corner other than typ, bcs and wcs} -setup commands_reset -body {
    list [commands_failure {set_var corner fast}] [dict get $::subrix::commands::vars corner]
} -result {{subrix: set_var: unknown corner 'fast' (known corners: typ, bcs, wcs)} typ}

test commands-1.5 {set_var fails on a temperature that is not a number} -setup commands_reset -body {
    commands_failure {set_var temperature warm}
} -result {subrix: set_var temperature 'warm' is not a number}

test commands-1.6 {set_var fails on jobs 0} -setup commands_reset -body {
    commands_failure {set_var jobs 0}
} -result {subrix: set_var jobs '0' is not a positive integer}

test commands-1.30 {set_var refuses 85 C and 27.5 C, and takes 27 C written either way} -setup commands_reset -body {
    list [commands_failure {set_var temperature 85}] [commands_failure {set_var temperature 27.5}] \
        [set_var temperature 27.0] [set_var temperature 27] [dict get $::subrix::commands::vars temperature]
} -match glob -result {{subrix: set_var temperature: this release characterises at 27 C only, got 85 C *} {subrix: set_var temperature: this release characterises at 27 C only, got 27.5 C *} 27.0 27 27}

test commands-1.7 {set_var takes each of the three corners} -setup commands_reset -body {
    set taken {}
    foreach corner {typ bcs wcs} {
        lappend taken [set_var corner $corner]
    }
    set taken
} -result {typ bcs wcs}

puts "commands tests: argument checks of define_device"

test commands-1.8 {define_device fails without a name} -setup commands_reset -body {
    list [commands_failure {define_device}] \
        [commands_failure {define_device -subckt npn13G2 -geometry {Nx {1}}}]
} -result {{subrix: define_device needs a device name first} {subrix: define_device needs a device name first}}

test commands-1.9 {define_device fails on an unknown option} -setup commands_reset -body {
    commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {1}} -shape round}
} -result {subrix: define_device: unknown option '-shape' (known: -subckt, -geometry)}

test commands-1.10 {define_device fails on an option without a value} -setup commands_reset -body {
    commands_failure {define_device npn13g2 -geometry {Nx {1}} -subckt}
} -result {subrix: define_device: option '-subckt' has no value}

test commands-1.11 {define_device fails on a missing required option} -setup commands_reset -body {
    list [commands_failure {define_device npn13g2 -subckt npn13G2}] \
        [commands_failure {define_device npn13g2 -geometry {Nx {1}}}]
} -result {{subrix: define_device: option -geometry is required} {subrix: define_device: option -subckt is required}}

test commands-1.12 {define_device fails on a geometry that is not Nx and a list} -setup commands_reset -body {
    list [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Ny {1}}}] \
        [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx 1 10}}] \
        [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {1 10}}]
} -match glob -result {{*-geometry must be {Nx {values}}, got 'Ny {1}'} {*-geometry must be {Nx {values}}, got 'Nx 1 10'} {*-geometry must be {Nx {values}}, got '1 10'}}

test commands-1.13 {define_device fails on Nx 0 and Nx 11, just past each end} -setup commands_reset -body {
    list [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {0 1}}}] \
        [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {10 11}}}] \
        [commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {1.5}}}]
} -result {{subrix: define_device npn13g2: Nx '0' is not an integer from 1 to 10} {subrix: define_device npn13g2: Nx '11' is not an integer from 1 to 10} {subrix: define_device npn13g2: Nx '1.5' is not an integer from 1 to 10}}

test commands-1.14 {define_device fails on a repeated Nx} -setup commands_reset -body {
    commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 10 1}}}
} -result {subrix: define_device npn13g2: Nx list '1 10 1' repeats a value}

test commands-1.15 {define_device fails on an empty geometry list} -setup commands_reset -body {
    commands_failure {define_device npn13g2 -subckt npn13G2 -geometry {Nx {}}}
} -result {subrix: define_device npn13g2: the geometry list is empty}

test commands-1.16 {define_device fails on a subcircuit the kit does not have} -setup commands_reset -body {
    list [commands_failure {define_device npn13g2 -subckt npn13G9 -geometry {Nx {1}}}] \
        [dict size $::subrix::commands::devices]
} -match glob -result {{subrix: define_device: no model file of the corner holds subcircuit npn13G9 (*is missing from *)} 0}

test commands-1.17 {define_device keeps a good device} -setup commands_reset -body {
    define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 10}}
    set device [dict get $::subrix::commands::devices npn13g2]
    list [dict get $device subckt] [dict get $device nx] [dict get $device definition name]
} -result {npn13G2 {1 10} npn13G2}

puts "commands tests: argument checks of define_bench"

test commands-1.18 {define_bench fails on a Vbe other than 0} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0.7 -vsc $::commands_biases}] \
        [commands_failure {define_bench cold -vbe -0.1 -vsc $::commands_biases}]
} -result {{subrix: define_bench cold: the cold bench runs at Vbe = 0 only, got 0.7} {subrix: define_bench cold: the cold bench runs at Vbe = 0 only, got -0.1}}

test commands-1.19 {define_bench fails on an even bias count} -setup commands_reset -body {
    commands_failure {define_bench cold -vbe 0 -vsc [lrange $::commands_biases 0 end-1]}
} -match glob -result {subrix: define_bench cold: -vsc needs an odd count of 5 or more biases*got 10}

test commands-1.20 {define_bench fails on three biases, under the least count} -setup commands_reset -body {
    commands_failure {define_bench cold -vbe 0 -vsc {0 -0.25 -0.5}}
} -match glob -result {subrix: define_bench cold: -vsc needs an odd count of 5 or more biases*got 3}

test commands-1.21 {define_bench fails on a forward bias} -setup commands_reset -body {
    commands_failure {define_bench cold -vbe 0 -vsc {0.25 -0.25 -0.5 -0.75 -1.0}}
} -result {subrix: define_bench cold: Vsc '0.25' is not a reverse bias (0 V or below)}

test commands-1.22 {define_bench fails on an fstart that is not a number} -setup commands_reset -body {
    commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstart low}
} -result {subrix: define_bench cold: -fstart 'low' is not a positive frequency in Hz}

test commands-1.23 {define_bench keeps a good bench with its defaults} -setup commands_reset -body {
    define_bench cold -vbe 0 -vsc $::commands_biases
    set bench [dict get $::subrix::commands::benches cold]
    list [dict get $bench fstart] [dict get $bench fstop] [dict get $bench ppd] [llength [dict get $bench vsc]]
} -result {1e8 1e11 20 11}

test commands-1.31 {define_bench refuses an fstop below fstart, and one equal to it} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstart 1e9 -fstop 1e8}] \
        [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstart 1e9 -fstop 1e9}] \
        [dict size $::subrix::commands::benches]
} -result {{subrix: define_bench cold: -fstop 1e8 Hz is not above -fstart 1e9 Hz} {subrix: define_bench cold: -fstop 1e9 Hz is not above -fstart 1e9 Hz} 0}

test commands-1.32 {define_bench refuses -ppd 0 and -ppd 2.5, and takes -ppd 1} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -ppd 0}] \
        [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -ppd 2.5}] \
        [define_bench cold -vbe 0 -vsc $::commands_biases -ppd 1] \
        [dict get $::subrix::commands::benches cold rows]
} -result {{subrix: define_bench cold: -ppd '0' is not a positive whole number of points a decade} {subrix: define_bench cold: -ppd '2.5' is not a positive whole number of points a decade} cold 4}

test commands-1.33 {define_bench refuses a sweep that does not end on a grid point} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstop 5e10}] \
        [dict size $::subrix::commands::benches]
} -match glob -result {{subrix: define_bench cold: the sweep from 1e8 to 5e10 Hz at 20 points a decade does not end on a grid point*} 0}

test commands-1.34 {define_bench refuses a zero, negative or infinite frequency} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstart 0}] \
        [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstart -1e8}] \
        [commands_failure {define_bench cold -vbe 0 -vsc $::commands_biases -fstop Inf}]
} -result {{subrix: define_bench cold: -fstart '0' is not a positive frequency in Hz} {subrix: define_bench cold: -fstart '-1e8' is not a positive frequency in Hz} {subrix: define_bench cold: -fstop 'Inf' is not a positive frequency in Hz}}

test commands-1.35 {define_bench refuses a bias given twice, also when written differently} -setup commands_reset -body {
    list [commands_failure {define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -0.50}}] \
        [dict size $::subrix::commands::benches]
} -result {{subrix: define_bench cold: Vsc -0.50 V appears twice in -vsc} 0}

test commands-1.36 {define_bench counts the frequencies of the standard sweep} -setup commands_reset -body {
    define_bench cold -vbe 0 -vsc $::commands_biases -fstart 1e8 -fstop 1e11 -ppd 20
    dict get $::subrix::commands::benches cold rows
} -result 61

puts "commands tests: argument checks of char_substrate, write_device and report_substrate"

test commands-1.24 {char_substrate fails on an undefined device} -setup commands_define -body {
    commands_failure {char_substrate npn99 -bench cold}
} -result {subrix: char_substrate: device 'npn99' is not defined}

test commands-1.25 {char_substrate fails on an undefined bench} -setup commands_define -body {
    commands_failure {char_substrate npn13g2 -bench hot}
} -result {subrix: char_substrate: bench 'hot' is not defined}

test commands-1.26 {char_substrate refuses basis A} -setup commands_define -body {
    list [commands_failure {char_substrate npn13g2 -bench cold -basis y11_plus_y12}] \
        [dict size $::subrix::commands::results] [dict size $::subrix::commands::figures]
} -result {{subrix: char_substrate: the method works on basis y11_jimy12 only, got 'y11_plus_y12'} 0 0}

test commands-1.27 {char_substrate fails without a bench} -setup commands_define -body {
    commands_failure {char_substrate npn13g2}
} -result {subrix: char_substrate: option -bench is required}

test commands-1.28 {write_device fails before char_substrate} -setup commands_define -body {
    commands_failure {write_device npn13g2 [file join $::commands_scratch models]}
} -result {subrix: write_device: device 'npn13g2' has not been characterised}

test commands-1.29 {report_substrate fails before char_substrate} -setup commands_define -body {
    list [commands_failure {report_substrate npn13g2 [file join $::commands_scratch report]}] \
        [file exists [file join $::commands_scratch report]]
} -result {{subrix: report_substrate: device 'npn13g2' has not been characterised} 0}

puts "commands tests: figures"

test commands-2.1 {figure prints name = value} -setup commands_reset -body {
    ::subrix::commands::figure sample_pct 1.5
    dict get $::subrix::commands::figures sample_pct
} -output "sample_pct = 1.5\n" -result 1.5

test commands-2.2 {figure fails on a second print of one name} -setup commands_reset -body {
    ::subrix::commands::figure sample_pct 1.5
    list [commands_failure {::subrix::commands::figure sample_pct 2.5}] \
        [dict get $::subrix::commands::figures sample_pct]
} -output "sample_pct = 1.5\n" -result {{subrix: figure sample_pct was already printed} 1.5}

test commands-2.3 {figure fails on a NaN and on a non-number} -setup commands_reset -body {
    list [commands_failure {::subrix::commands::figure sample_pct NaN}] \
        [commands_failure {::subrix::commands::figure sample_pct abc}] \
        [commands_failure {::subrix::commands::figure sample_pct {}}] \
        [dict size $::subrix::commands::figures]
} -output {} -result {{subrix: figure sample_pct has no numeric value ('NaN')} {subrix: figure sample_pct has no numeric value ('abc')} {subrix: figure sample_pct has no numeric value ('')} 0}

test commands-2.4 {figure fails on an infinite value} -setup commands_reset -body {
    # A figure of Inf would pass a row with only a minimum, such as
    # rsux_min_ohm when no cycle of any model gave an Rsux.
    list [commands_failure {::subrix::commands::figure sample_ohm Inf}] \
        [commands_failure {::subrix::commands::figure other_ohm -Inf}]
} -match glob -result {{subrix: figure sample_ohm *} {subrix: figure other_ohm *}}

puts "commands tests: the configured library"

test commands-3.1 {library_geometries reads the [vars] entry} -body {
    ::subrix::commands::library_geometries [commands_case config_good.toml]
} -result {1 10}

test commands-3.2 {library_geometries ignores geometries under other tables} -body {
    ::subrix::commands::library_geometries [commands_case config_other_tables.toml]
} -result {1 10}

test commands-3.3 {library_geometries fails on a missing file} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case absent.toml]}
} -match glob -result {subrix: sign-off configuration *absent.toml does not exist}

test commands-3.4 {library_geometries fails on a missing entry, even with one under another table} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case config_no_entry.toml]}
} -match glob -result {subrix: *config_no_entry.toml has no \[vars\] geometries entry}

test commands-3.5 {library_geometries fails on an empty library} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case config_empty.toml]}
} -match glob -result {subrix: *config_empty.toml: the configured library is empty}

test commands-3.6 {library_geometries fails on an unquoted value} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case config_unquoted.toml]}
} -match glob -result {subrix: *config_unquoted.toml: geometries must be a quoted list of Nx values, got '1 10'}

test commands-3.7 {library_geometries fails on a garbled value} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case config_garbled.toml]}
} -match glob -result {subrix: *config_garbled.toml: geometries must be a quoted list of Nx values, got '"1, 10'}

test commands-3.8 {library_geometries fails on a value set twice} -body {
    commands_failure {::subrix::commands::library_geometries [commands_case config_twice.toml]}
} -match glob -result {subrix: *config_twice.toml sets geometries twice}

test commands-3.9 {library_geometries ignores geometries under an array of tables} -body {
    # A [[bench]] header ends the [vars] table as much as a [bench] header does.
    commands_failure {::subrix::commands::library_geometries [commands_case config_array_only.toml]}
} -match glob -result {subrix: *config_array_only.toml has no \[vars\] geometries entry}

test commands-3.10 {library_geometries keeps [vars] when an array of tables sets geometries} -body {
    ::subrix::commands::library_geometries [commands_case config_array_after.toml]
} -result {1 10}

test commands-3.11 {the repository's configuration gives a list of Nx values} -body {
    set geometries [::subrix::commands::library_geometries [file join $::project_root signoff subrix.toml]]
    set bad {}
    foreach nx $geometries {
        if {![string is integer -strict $nx]} {
            lappend bad $nx
        }
    }
    list [expr {[llength $geometries] > 0}] $bad
} -result {1 {}}

puts "commands tests: the pending list"

test commands-4.1 {pending_rows reads rows and skips comments and blank lines} -body {
    ::subrix::commands::pending_rows [commands_case pending_good.txt]
} -result {{unbuilt:network_view {the network view is not built yet}} {model:npn13g2_nx1_typ {left out of the library for this test}}}

test commands-4.2 {pending_rows fails on a reason of two words} -body {
    commands_failure {::subrix::commands::pending_rows [commands_case pending_short_reason.txt]}
} -match glob -result {subrix: *pending_short_reason.txt line 3 gives its reason in fewer than three words}

test commands-4.3 {pending_rows fails on a line with no key} -body {
    commands_failure {::subrix::commands::pending_rows [commands_case pending_no_key.txt]}
} -match glob -result {subrix: *pending_no_key.txt line 3 is not a key and a reason: 'the table check is not built yet'}

test commands-4.4 {pending_rows fails on a missing file} -body {
    commands_failure {::subrix::commands::pending_rows [commands_case absent.txt]}
} -match glob -result {subrix: pending list *absent.txt does not exist}

test commands-4.5 {accuracy_rows finds the accuracy rows and only those} -body {
    set rows [::subrix::commands::pending_rows [commands_case pending_accuracy.txt]]
    list [llength $rows] [commands_keys [::subrix::commands::accuracy_rows $rows subrix]]
} -result {10 {subrix:spec:playback_im subrix:spec:card_params subrix-typ:spec:tie_delay subrix:spec:* subrix:card_params subrix:*}}

test commands-4.6 {accuracy_rows passes each row that is not an accuracy gate} -body {
    set found {}
    foreach key {unbuilt:table_check model:npn13g2_nx1_typ test:kit-8.10 other:spec:playback_im} {
        lappend found [llength [::subrix::commands::accuracy_rows [list [list $key {a reason here}]] subrix]]
    }
    set found
} -result {0 0 0 0}

test commands-4.7 {the repository's pending list parses and holds no accuracy row} -body {
    set rows [::subrix::commands::pending_rows [file join $::project_root signoff pending]]
    list [expr {[llength $rows] > 0}] [::subrix::commands::accuracy_rows $rows subrix]
} -result {1 {}}

puts "commands tests: models left out of the library"

test commands-5.1 {pending_models finds the rows of one device and corner} -setup {
    commands_reset
    dict set ::subrix::commands::vars pending [commands_case pending_models.txt]
} -body {
    list [::subrix::commands::pending_models npn13g2 typ] \
        [::subrix::commands::pending_models npn13g2 bcs] \
        [::subrix::commands::pending_models npn13g2 wcs] \
        [::subrix::commands::pending_models pnp13g2 typ]
} -result {{1 4} 2 {} 3}

test commands-5.2 {pending_models gives nothing when the pending list is switched off} -setup {
    commands_reset
    dict set ::subrix::commands::vars pending {}
} -body {
    ::subrix::commands::pending_models npn13g2 typ
} -result {}

test commands-5.3 {pending_models fails on a pending list that does not exist} -setup {
    commands_reset
    dict set ::subrix::commands::vars pending [commands_case absent.txt]
} -body {
    # The default pending list is a path relative to the working folder, so
    # a flow run from another folder must not lose its left-out models.
    commands_failure {::subrix::commands::pending_models npn13g2 typ}
} -match glob -result {subrix: *absent.txt*}

test commands-5.4 {pending_models fails on a garbled pending list} -setup {
    commands_reset
    dict set ::subrix::commands::vars pending [commands_case pending_models_garbled.txt]
} -body {
    commands_failure {::subrix::commands::pending_models npn13g2 typ}
} -match glob -result {subrix: *pending_models_garbled.txt line 3*}

puts "commands tests: fitted and unseen biases"

test commands-6.1 {bias_sets splits the standard biases} -body {
    ::subrix::commands::bias_sets $::commands_biases
} -result {{0 -0.5 -1.0 -1.5 -2.0 -2.5} {-0.25 -0.75 -1.25 -1.75 -2.25}}

puts "commands tests: one end-to-end run of a flow at Nx = 10 (about 10 s)"

set commands_run [file join $commands_scratch run]
set commands_run_output {}

# Give the figures printed by the end-to-end run
proc commands_figures {} {
    set figures {}
    foreach line [split $::commands_run_output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

# Read a file of the end-to-end run
proc commands_run_file {args} {
    set channel [open [file join $::commands_run {*}$args] r]
    set text [read $channel]
    close $channel
    return $text
}

test commands-7.1 {the flow runs char_substrate, write_device and report_substrate to the end} -setup {
    file mkdir $commands_run
    close [open [file join $commands_run pending] w]
    set flow [file join $commands_run flow.tcl]
    set channel [open $flow w]
    puts $channel "# End-to-end flow of tests/commands.test"
    puts $channel [list set_var build [file join $commands_run build]]
    puts $channel [list set_var pending [file join $commands_run pending]]
    puts $channel "set_var kit ihp-sg13g2"
    puts $channel "set_var corner typ"
    puts $channel "set_var temperature 27"
    puts $channel "define_device npn13g2 -subckt npn13G2 -geometry {Nx {10}}"
    puts $channel [list define_bench cold -vbe 0 -vsc $commands_biases -fstart 1e8 -fstop 1e11 -ppd 20]
    puts $channel "char_substrate npn13g2 -bench cold -basis y11_jimy12"
    puts $channel "set channel \[open [list [file join $commands_run results.txt]] w\]"
    puts $channel {puts $channel $::subrix::commands::results}
    puts $channel {close $channel}
    puts $channel [list write_device npn13g2 [file join $commands_run models]]
    puts $channel [list report_substrate npn13g2 [file join $commands_run report]]
    close $channel

    # Plant the views of an earlier run with other geometries
    foreach path [list [file join $commands_run models typ npn13g2_nx4_device.sp] \
            [file join $commands_run models typ npn13g2_nx1_device.sp] \
            [file join $commands_run models typ npn13g2l_nx4_device.sp] \
            [file join $commands_run models typ notes.txt] \
            [file join $commands_run build work typ left_out npn13g2_nx2_device.sp]] {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "* planted by tests/commands.test as the file of an earlier run"
        close $channel
    }
    set commands_saved_folder [pwd]
    cd $::project_root
} -body {
    # Run from the repository root so that the default netlist resolves.
    set status [catch {exec [info nameofexecutable] bin/subrix $flow 2>@1} output]
    set ::commands_run_output $output
    foreach line [split $output \n] {
        puts "commands tests:   $line"
    }
    set status
} -cleanup {
    cd $commands_saved_folder
} -result 0

test commands-7.2 {the run prints each figure once} -body {
    set counts {}
    foreach name {cold_leak_na ctot_card_err_pct rsux_min_ohm model_misfit_rms card_param_err_pct \
            playback_im_ratio playback_re_ratio nx_guard_misses} {
        set count 0
        foreach {printed value} [commands_figures] {
            if {$printed eq $name && [string is double -strict $value]} {
                incr count
            }
        }
        lappend counts $name $count
    }
    set counts
} -result {cold_leak_na 1 ctot_card_err_pct 1 rsux_min_ohm 1 model_misfit_rms 1 card_param_err_pct 1 playback_im_ratio 1 playback_re_ratio 1 nx_guard_misses 1}

test commands-7.3 {the device view fixes Nx 10 inside} -body {
    set lines [split [commands_run_file models typ npn13g2_nx10_device.sp] \n]

    # Collect the .param statement with its continuation lines
    set params {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.param\M} $line]} {
            set inside 1
        } elseif {![string match +* $line]} {
            set inside 0
        }
        if {$inside} {
            lappend params $line
        }
    }
    # Keep Nx only as the guarded default
    set uses [lsearch -all -inline -regexp -nocase $params {\mnx\M}]
    list [lindex $lines 0] \
        [expr {".subckt npn13g2_nx10_device c b e bn" in $lines}] \
        [expr {[llength $params] > 0}] [llength $uses] \
        [string match {.param Nx=10 *} [lindex $uses 0]] \
        [string match {.param nx_must_be_10 = *Nx/10*} [lindex $uses 1]]
} -result [list "* npn13g2_nx10_device, device view generated by subrix $::subrix::version, do not edit" 1 1 2 1 1]

test commands-7.4 {params.csv holds a title, a header and one data row} -body {
    set lines [split [string trimright [commands_run_file models typ params.csv] \n] \n]
    set rows {}
    foreach line [lrange $lines 2 end] {
        lappend rows [::csv::split $line]
    }
    list [lindex $lines 0] [lrange [::csv::split [lindex $lines 1]] 0 4] [llength $rows] \
        [lrange [lindex $rows 0] 0 3]
} -result [list [::subrix::write::title # {Substrate network parameters (SI units)}] \
    {model corner nx temperature_c Rcx_ohm} 1 {npn13g2_nx10 typ 10 27}]

test commands-7.5 {the report starts with its title} -body {
    lindex [split [commands_run_file report typ.md] \n] 0
} -result [::subrix::write::title # {Subrix substrate report}]

test commands-7.6 {rsux_min_ohm is the least Rsux of the cycle log, by hand} -body {
    set results [commands_run_file results.txt]
    set least {}
    set count 0
    dict for {name model} [dict get $results npn13g2 models] {
        foreach cycle [dict get $model extraction cycles] {
            if {[dict exists $cycle parameters Rsux]} {
                set value [dict get $cycle parameters Rsux]
                if {$least eq {} || $value < $least} {
                    set least $value
                }
                incr count
            }
        }
    }
    set printed [dict get [commands_figures] rsux_min_ohm]
    puts "commands tests: least Rsux of $count cycles is $least ohm, printed $printed"
    list [expr {$count > 0}] [expr {$printed eq [format %.6g $least]}]
} -result {1 1}

test commands-7.7 {write_device removes the views of an earlier run and says so} -body {
    set folder [file join $commands_run models typ]
    set removed {}
    foreach line [split $::commands_run_output \n] {
        if {[regexp {^subrix: write_device: removed (\S+), a view that this run did not write$} $line -> path]} {
            lappend removed [file tail $path]
        }
    }
    list [lsort [glob -tails -directory $folder *]] [lsort $removed] \
        [file exists [file join $commands_run build work typ left_out npn13g2_nx2_device.sp]]
} -result {{notes.txt npn13g2_nx10_device.sp npn13g2l_nx4_device.sp params.csv} {npn13g2_nx1_device.sp npn13g2_nx2_device.sp npn13g2_nx4_device.sp} 0}

test commands-7.8 {the run says how the cycles and the settling ended} -body {
    set found {}
    foreach line [split $::commands_run_output \n] {
        if {[regexp {^subrix: npn13g2_nx10: cycles (converged|exhausted) at [0-9]+, last change [0-9.e+-]+ % \((cjs|vds|zs|Rsu|Csu|Cscp)\)$} $line]} {
            lappend found cycles
        }
        if {[regexp {^subrix: npn13g2_nx10: settling (settled|unsettled|stalled|stopped) } $line]} {
            lappend found settling
        }
    }
    set found
} -result {cycles settling}

test commands-7.9 {the report's cycle log says how the cycles ended} -body {
    set text [commands_run_file report typ.md]
    regexp {\| npn13g2_nx10 \| cycles (converged|exhausted) at [0-9]+, last change [^|]+ \| settling [^|]+ \| [0-9.e+-]+, settling step [0-9]+ \|} $text
} -result 1

test commands-7.10 {the written view refuses Nx 9, and no view was accepted} -body {
    list [expr {"subrix: npn13g2_nx10: the view with Nx = 9 was refused by ngspice" in [split $::commands_run_output \n]}] \
        [dict get [commands_figures] nx_guard_misses]
} -result {1 0}

test commands-7.11 {the run flags no compliance point of the kit and the report lists every bias} -body {
    set text [commands_run_file report typ.md]
    set rows [regexp -all -line {^\| npn13g2_nx10 \| -?[0-9.]+ \| none \|$} $text]
    list [expr {"subrix: npn13g2_nx10: compliance flag on basis B: 0 of 671 points flagged" in [split $::commands_run_output \n]}] \
        [string match "*## Compliance*" $text] $rows
} -result {1 1 11}

test commands-7.12 {the run extracts its one model on one worker and prints its lines before the figures} -body {
    set lines [split $::commands_run_output \n]
    set pool [lsearch -glob $lines "subrix: extracting 1 model on 1 worker at once, each with up to * at once (jobs *)"]
    set settled [lsearch -glob $lines "subrix: npn13g2_nx10: cjs *"]
    set first_figure [lsearch -regexp $lines {^\S+ = \S+$}]
    list [expr {$pool >= 0}] [expr {$pool < $settled}] [expr {$settled < $first_figure}] \
        [lindex $lines $first_figure]
} -match glob -result {1 1 1 {cold_leak_na = *}}

test commands-7.13 {the model's result carries its run times and the report shows them} -body {
    set results [commands_run_file results.txt]
    set times [dict get $results npn13g2 models npn13g2_nx10 times]
    set timing [dict get $results npn13g2 timing]
    set cards [llength [glob -directory [file join $commands_run build work typ npn13g2_nx10] trial_*.sp]]
    set text [commands_run_file report typ.md]
    list [expr {[dict get $times decks] == $cards + 1}] \
        [expr {[dict get $times method_cpu_s] > 0}] [expr {[dict get $times ngspice_s] > 0}] \
        [dict get $timing workers] [string match "*## Run time*| npn13g2_nx10 | *" $text] \
        [string match "*| command | `bin/subrix *flow.tcl` |*" $text]
} -result {1 1 1 1 1 1}

puts "commands tests: the full model's misfit over the library"

# Give an extraction whose cycles simulated the given misfits
proc commands_misfits {args} {
    set cycles {}
    set number 0
    foreach rms $args {
        incr number
        set record [dict create cycle $number status ok]
        if {$rms ne {}} {
            dict set record model_rms $rms
        }
        lappend cycles $record
    }
    return [dict create status failed cycles $cycles]
}

# Set the results of a device from model names, library flags and extractions
proc commands_set_models {args} {
    commands_reset
    set models {}
    foreach {name library extraction} $args {
        dict set models $name [dict create library $library extraction $extraction]
    }
    dict set ::subrix::commands::results npn13g2 models $models
}

test commands-9.1 {misfit_figure picks the worst library model, the worse one first} -body {
    commands_set_models npn13g2_nx1 1 [commands_misfits 0.25] npn13g2_nx10 1 [commands_misfits 0.125]
    ::subrix::commands::misfit_figure npn13g2
    dict get $::subrix::commands::figures model_misfit_rms
} -output "subrix: npn13g2_nx1: full-model misfit rms 0.25 at the fitted points, cycle 1\nsubrix: npn13g2_nx10: full-model misfit rms 0.125 at the fitted points, cycle 1\nmodel_misfit_rms = 0.25\n" -result 0.25

test commands-9.2 {misfit_figure picks the worst library model, the worse one last} -body {
    commands_set_models npn13g2_nx1 1 [commands_misfits 0.125] npn13g2_nx10 1 [commands_misfits 9.0 0.25]
    ::subrix::commands::misfit_figure npn13g2
    dict get $::subrix::commands::figures model_misfit_rms
} -match glob -output "*model_misfit_rms = 0.25\n" -result 0.25

test commands-9.3 {misfit_figure leaves out a model that stands outside the library} -body {
    commands_set_models npn13g2_nx1 1 [commands_misfits 0.0625] npn13g2_nx4 0 [commands_misfits 7.0]
    ::subrix::commands::misfit_figure npn13g2
    dict get $::subrix::commands::figures model_misfit_rms
} -match glob -output "*model_misfit_rms = 0.0625\n" -result 0.0625

test commands-9.4 {misfit_figure prints nothing when a library model ran no full model} -body {
    commands_set_models npn13g2_nx1 1 [commands_misfits 0.0625] npn13g2_nx10 1 [commands_misfits {}]
    ::subrix::commands::misfit_figure npn13g2
    dict size $::subrix::commands::figures
} -match glob -output "*model_misfit has no value: library model npn13g2_nx10 ran no full-model simulation\n" -result 0

test commands-9.5 {misfit_figure fails on an empty library and on a garbled misfit} -body {
    commands_set_models npn13g2_nx4 0 [commands_misfits 0.5]
    set empty [commands_failure {::subrix::commands::misfit_figure npn13g2}]
    commands_set_models npn13g2_nx1 1 [commands_misfits large]
    list $empty [commands_failure {::subrix::commands::misfit_figure npn13g2}]
} -match glob -output "*" -result {{subrix: the configured library of npn13g2 is empty} {subrix: the full-model misfit of npn13g2_nx1 is 'large', not a finite rms}}

puts "commands tests: error messages name the command, the flow file and the line"

test commands-8.1 {named_message puts the command in front of a message that lacks it} -body {
    list [::subrix::commands::named_message define_device "subrix: no model file holds npn13G9"] \
        [::subrix::commands::named_message define_device "subrix: define_device: option -subckt is required"] \
        [::subrix::commands::named_message define_bench "subrix: define_bench cold: -ppd '0' is bad"] \
        [::subrix::commands::named_message define_bench "subrix: define_benches are many"] \
        [::subrix::commands::named_message set_var "a message without the prefix"]
} -result {{subrix: define_device: no model file holds npn13G9} {subrix: define_device: option -subckt is required} {subrix: define_bench cold: -ppd '0' is bad} {subrix: define_bench: define_benches are many} {subrix: set_var: a message without the prefix}}

test commands-8.2 {an error raised inside a command keeps its error code} -setup commands_reset -body {
    catch {define_device npn13g2 -subckt npn13G9 -geometry {Nx {1}}} message options
    list [string match "subrix: define_device: *" $message] [dict get $options -errorcode]
} -result {1 NONE}

puts "commands tests: check_compliance"

test commands-11.1 {check_compliance flags the ladder above 3 fb and no point of the kit at Nx 1} -setup {
    commands_reset
    define_device npn13g2 -subckt npn13G2 -geometry {Nx {1}}
    define_bench cold -vbe 0 -vsc $::commands_biases
} -body {
    set figure [check_compliance npn13g2 -bench cold -sections 64 -r 2e3 -c 20e-15]
    list $figure [dict get $::subrix::commands::figures ladder_misflagged]
} -result {0 0}

test commands-11.2 {check_compliance refuses bad arguments before any run} -setup commands_define -body {
    list [commands_failure {check_compliance}] \
        [commands_failure {check_compliance npn13g3 -bench cold -sections 64 -r 2e3 -c 20e-15}] \
        [commands_failure {check_compliance npn13g2 -bench hot -sections 64 -r 2e3 -c 20e-15}] \
        [commands_failure {check_compliance npn13g2 -bench cold -sections 64 -r 2e3}] \
        [commands_failure {check_compliance npn13g2 -bench cold -sections 0 -r 2e3 -c 20e-15}]
} -match glob -result {{subrix: check_compliance needs a device name first} {subrix: check_compliance: device 'npn13g3' is not defined} {subrix: check_compliance: bench 'hot' is not defined} {subrix: check_compliance: option -c is required} {subrix: check_compliance: *section count '0' is not a positive integer}}

# Leave the command state as the package sets it up
set ::subrix::commands::vars $::subrix::commands::defaults
set ::subrix::commands::devices {}
set ::subrix::commands::benches {}
set ::subrix::commands::results {}
set ::subrix::commands::figures {}

# Remove the scratch folder
file delete -force $commands_scratch


test commands-10.1 {define_bench refuses a bias list with no 0 V bias before anything runs} -setup commands_reset -body {
    commands_failure {define_bench cold -vbe 0 -vsc {-0.25 -0.5 -0.75 -1.0 -1.25}}
} -match glob -result {subrix: define_bench cold: -vsc needs a bias written as 0*}

puts "commands tests: bases picked at the fitted points"

# Make a cold run of two biases with a given count of frequencies
#
# The parts are full-precision doubles, so a basis formed on other points
# would differ in its last digits.
proc commands_synthetic_run {count} {
    set frequencies {}
    set y [dict create]
    foreach bias {0 -0.5} scale {1.0 1.37} {
        set y11 {}
        set y12 {}
        for {set index 0} {$index < $count} {incr index} {
            lappend y11 [list [expr {$scale * 1e-6 * ($index + 1) / 7.0}] \
                [expr {$scale * 2e-4 * ($index + 3) / 3.0}]]
            lappend y12 [list [expr {-$scale * 3e-7 * ($index + 2) / 11.0}] \
                [expr {-$scale * 1.9e-4 * ($index + 3) / 3.0}]]
        }
        dict set y $bias [dict create y11 $y11 y12 $y12]
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [expr {1e8 * 10 ** ($index / 20.0)}]
    }
    return [dict create freq $frequencies y $y]
}

# Pick the points of each bias after the full basis
proc commands_picked_after {run biases name parity} {
    set result {}
    dict for {bias points} [::subrix::commands::bases $run $biases $name] {
        dict set result $bias [::subrix::ydata::pick $points $parity]
    }
    return $result
}

# Compare picking before and after the basis
#
# Gives, for each parity, the count of points a bias keeps and whether the
# two ways agree to the last digit.
proc commands_compare_picks {run biases name} {
    set found {}
    foreach parity {0 1} {
        set before [::subrix::commands::bases $run $biases $name $parity]
        set after [commands_picked_after $run $biases $name $parity]
        set same [expr {$before eq $after}]
        foreach bias $biases {
            foreach value [dict get $before $bias] reference [dict get $after $bias] {
                if {!([lindex $value 0] == [lindex $reference 0]
                        && [lindex $value 1] == [lindex $reference 1])} {
                    set same 0
                }
            }
        }
        lappend found [llength [dict get $before [lindex $biases 0]]] $same
    }
    return $found
}

test commands-12.1 {bases picks the same points of a read cold run as picking after the basis} -body {
    set run [::subrix::deck::read_cold [file join $::test_dir cases deck good] {0 -0.5}]
    list [llength [dict get $run freq]] [commands_compare_picks $run {0 -0.5} y11_jimy12] \
        [commands_compare_picks $run {0 -0.5} y11_plus_y12]
} -result {3 {2 1 1 1} {2 1 1 1}}

test commands-12.2 {bases picks the same points for an even and an odd count of frequencies} -body {
    set found {}
    foreach count {4 5 61} {
        set run [commands_synthetic_run $count]
        lappend found $count [commands_compare_picks $run {0 -0.5} y11_jimy12]
    }
    set found
} -result {4 {2 1 2 1} 5 {3 1 2 1} 61 {31 1 30 1}}

test commands-12.3 {bases without a parity keeps every point} -body {
    set run [commands_synthetic_run 5]
    set full [::subrix::commands::bases $run {0 -0.5} y11_jimy12 {}]
    list [llength [dict get $full -0.5]] \
        [expr {$full eq [::subrix::commands::bases $run {0 -0.5} y11_jimy12]}]
} -result {5 1}

test commands-12.4 {bases fails on a bias missing from the run, with or without a parity} -body {
    set run [commands_synthetic_run 4]
    list [commands_failure {::subrix::commands::bases $run {0 -1.0} y11_jimy12 0}] \
        [commands_failure {::subrix::commands::bases $run {0 -1.0} y11_jimy12}] \
        [commands_failure {::subrix::commands::bases $run {0 -0.50} y11_jimy12 1}]
} -result {{subrix: cold run has no results at Vsc = -1.0 V}\
    {subrix: cold run has no results at Vsc = -1.0 V}\
    {subrix: cold run has no results at Vsc = -0.50 V}}

test commands-12.5 {bases fails on a parity other than 0 or 1 and on a pick that leaves no point} -body {
    set run [commands_synthetic_run 4]
    list [commands_failure {::subrix::commands::bases $run {0} y11_jimy12 2}] \
        [commands_failure {::subrix::commands::bases $run {0} y11_jimy12 odd}] \
        [commands_failure {::subrix::commands::bases [commands_synthetic_run 1] {0} y11_jimy12 1}]
} -match glob -result {{subrix: bases takes a parity of 0 or 1, or none, not '2'}\
    {subrix: bases takes a parity of 0 or 1, or none, not 'odd'} {subrix: *}}

test commands-12.6 {the run time names the SHA-256 code that runs, accelerated or not} -setup {
    set saved $::sha2::accel(critcl)
} -cleanup {
    set ::sha2::accel(critcl) $saved
} -body {
    set ::sha2::accel(critcl) 1
    set found [list [::subrix::deck::hash_implementation]]
    set ::sha2::accel(critcl) 0
    lappend found [::subrix::deck::hash_implementation]
} -result {{tcllib critcl accelerator} {pure Tcl}}

test commands-12.7 {report_run_time refuses a device that was not characterised} -body {
    commands_failure {::subrix::commands::report_run_time nosuch}
} -result {subrix: report_run_time: device 'nosuch' has not been characterised}

cleanupTests
