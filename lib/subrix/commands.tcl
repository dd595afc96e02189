# Command set

namespace eval ::subrix::commands {

    # Run settings that set_var may change
    variable defaults [dict create \
        kit ihp-sg13g2 \
        corner typ \
        temperature 27 \
        build build \
        header {} \
        netlist cells/npn13g2_dut.sp \
        cell npn13g2_dut \
        jobs {} \
        pending signoff/pending]
    variable vars $defaults

    # Defined devices and benches
    variable devices {}
    variable benches {}

    # Results of char_substrate, keyed by device and then model name
    variable results {}

    # Figures printed so far
    variable figures {}

    # Highest frequency of the playback band
    variable playback_top 50e9

    # Bound of the card comparison in %, as the row card_params has it
    variable card_bound_pct 5.0

    # Lowest start frequency of a cold bench in Hz
    #
    # From 1 MHz the settling at Nx 1 took the scatter of Re(Y) for slope and
    # stopped 58 % off the card. From 2.5 and 5 MHz a trial card of Nx 1 at
    # wcs warned of a singular matrix outside a gmin stepping block, which
    # stops the run. From 10 MHz every geometry reached the card at typ, bcs
    # and wcs.
    variable lowest_start 1e7

    # Figures of the substrate report, in the order of the report
    variable substrate_figures {cold_leak_na ctot_card_err_pct rsux_min_ohm model_misfit_rms
        card_param_err_pct playback_im_ratio playback_re_ratio nx_guard_misses table_sim_err_pct}

    # Rows of the sign-off that judge accuracy
    variable accuracy_names {card_params model_misfit playback_im playback_re table_sim
        scale_heldout tie_delay tie_slew tie_share tie_control}

    # Run temperature of this release
    #
    # The device view would need cjcp and ps back-mapped through VBIC's
    # temperature equations at any other temperature.
    variable release_temperature 27

    # Commands of a flow and of the prompt
    variable exported {set_var define_device define_bench char_substrate write_device
        write_network write_table check_table report_substrate report_run_time check_compliance
        char_scaling report_scaling}

    # Results of char_scaling, keyed by device
    variable scalings {}

    # Command line of the run, as the run time section names it
    variable run_command {}
}

# Print a figure once
#
# Figures go out as "name = value" lines, which is what signoff reads. A
# second value under one name would be judged too, so it is an error.
proc ::subrix::commands::figure {name value} {
    variable figures
    if {[dict exists $figures $name]} {
        error "subrix: figure $name was already printed"
    }
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "subrix: figure $name has no numeric value ('$value')"
    }
    dict set figures $name $value
    puts "$name = [format %.6g $value]"
    flush stdout
}

# Parse command options
#
# Takes the words after the command name and a dict of option names to
# defaults. A default of {} marks an option that must be given, unless the
# option is named in the optional list.
proc ::subrix::commands::options {command words known {optional {}}} {
    set result $known
    set given {}
    while {[llength $words] > 0} {
        set word [lindex $words 0]
        if {![string match -* $word]} {
            error "subrix: $command: unexpected argument '$word'"
        }
        set name [string range $word 1 end]
        if {![dict exists $known $name]} {
            error "subrix: $command: unknown option '$word' (known: -[join [dict keys $known] {, -}])"
        }
        if {[llength $words] < 2} {
            error "subrix: $command: option '$word' has no value"
        }
        dict set result $name [lindex $words 1]
        lappend given $name
        set words [lrange $words 2 end]
    }
    dict for {name value} $known {
        if {$value eq {} && $name ni $given && $name ni $optional} {
            error "subrix: $command: option -$name is required"
        }
    }
    return $result
}

# Set a run variable
proc ::subrix::commands::set_var {args} {
    variable vars
    variable release_temperature
    if {[llength $args] != 2} {
        error "subrix: set_var needs a name and a value, got '$args'"
    }
    lassign $args name value
    if {![dict exists $vars $name]} {
        error "subrix: set_var: unknown variable '$name' (known: [join [dict keys $vars] {, }])"
    }
    switch -- $name {
        kit {
            ::subrix::kit::root $value
        }
        corner {
            ::subrix::kit::section_name $value
        }
        temperature {
            set value [::subrix::text::decimal_real "set_var temperature" $value]
            if {$value != $release_temperature} {
                error "subrix: set_var temperature: this release characterises at\
                    $release_temperature C only, got $value C (the device view at another\
                    temperature needs cjcp and ps back-mapped through VBIC's temperature\
                    equations, which is not built)"
            }
        }
        jobs {
            if {$value ne {}} {
                set value [::subrix::text::decimal_integer "set_var jobs" $value]
                if {$value < 1} {
                    error "subrix: set_var jobs '$value' is not a positive integer"
                }
            }
        }
        header - netlist - pending {
            if {$value ne {} && ![file isfile $value]} {
                error "subrix: set_var $name: '$value' is not a file"
            }
        }
    }
    dict set vars $name $value
    ::subrix::text::say "set $name to '$value'"
    return $value
}

# Define a device and its geometries
#
# The geometries must lie in the range that the card's comment block states
# for the subcircuit, and the subcircuit must have the four ports c, b, e
# and bn that the cold bench places.
proc ::subrix::commands::define_device {args} {
    variable devices
    variable vars
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        error "subrix: define_device needs a device name first"
    }
    set name [lindex $args 0]
    set options [options define_device [lrange $args 1 end] [dict create subckt {} geometry {}]]
    set geometry [dict get $options geometry]
    if {[llength $geometry] != 2 || [lindex $geometry 0] ne "Nx"} {
        error "subrix: define_device $name: -geometry must be {Nx {values}}, got '$geometry'"
    }
    if {[llength [lindex $geometry 1]] == 0} {
        error "subrix: define_device $name: the geometry list is empty"
    }

    # Read each Nx
    set values {}
    foreach nx [lindex $geometry 1] {
        lappend values [::subrix::text::decimal_integer "define_device $name: -geometry Nx" $nx]
    }
    if {[llength [lsort -unique $values]] != [llength $values]} {
        error "subrix: define_device $name: Nx list '$values' repeats a value"
    }

    # Read the subcircuit from the corner's model file
    set subckt_name [dict get $options subckt]
    set corner_file [::subrix::kit::corner_lib [dict get $vars kit]]
    set section [read_corner_section]
    set subckt [::subrix::kit::find_subckt [dict get $section includes] $subckt_name]
    set ports [dict get $subckt ports]
    if {[llength $ports] != 4} {
        error "subrix: define_device $name: subcircuit $subckt_name has the ports '$ports',\
            but the cold bench places four ports c, b, e and bn"
    }

    # Hold every Nx inside the card's range
    set range [::subrix::kit::geometry_range $subckt]
    lassign [dict get $range Nx] lowest highest
    foreach nx $values {
        if {$nx < $lowest || $nx > $highest} {
            error "subrix: define_device $name: Nx $nx is outside the range $lowest to $highest\
                that the card of $subckt_name states"
        }
    }
    dict set devices $name [dict create subckt $subckt_name nx $values \
        definition $subckt corner_file $corner_file range $range multipliers [dict get $section params]]
    ::subrix::text::say "defined device $name: $subckt_name from [dict get $subckt file], Nx $values\
        (the card allows [join [lmap {key limits} $range {format "$key [lindex $limits 0] to [lindex $limits 1]"}] {, }])"
    return $name
}

# Read the corner section that the run uses
#
# With a header given, the section is the one the header loads from the
# kit's cornerHBT.lib, so that the card values match what ngspice reads.
proc ::subrix::commands::read_corner_section {} {
    variable vars
    set corner_file [::subrix::kit::corner_lib [dict get $vars kit]]
    set section [::subrix::kit::section_name [dict get $vars corner]]
    set header [dict get $vars header]
    if {$header ne {}} {
        set found {}
        foreach line [::subrix::text::read_lines $header header] {
            if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> path name]
                    && [file tail $path] eq [file tail $corner_file]} {
                lappend found $path $name
            }
        }
        if {[llength $found] != 2} {
            error "subrix: header $header must load exactly one section of [file tail $corner_file],\
                found [expr {[llength $found] / 2}]"
        }
        lassign $found path name
        if {[file normalize $path] ne [file normalize $corner_file]} {
            error "subrix: header $header loads $path, not the kit's $corner_file"
        }
        if {$name ne $section} {
            error "subrix: header $header loads section $name, but corner [dict get $vars corner] is $section"
        }

        # Match the header's temperature with the run's
        #
        # ngspice simulates at the header's .temp, or at 27 C without one,
        # while the card values are worked out at the run temperature.
        set temperatures {}
        foreach line [::subrix::text::read_lines $header header] {
            if {[regexp -nocase {^\s*\.temp\M(.*)$} $line -> value]} {
                lappend temperatures [string trim $value]
            }
        }
        if {[llength $temperatures] > 1} {
            error "subrix: header $header sets .temp [llength $temperatures] times"
        }
        set simulated 27
        if {[llength $temperatures] == 1} {
            set simulated [lindex $temperatures 0]
        }
        if {[catch {::subrix::text::decimal_real header $simulated} number]} {
            error "subrix: header $header sets .temp '$simulated', not one decimal number"
        }
        if {$number != [dict get $vars temperature]} {
            error "subrix: header $header simulates at $simulated C, but the run temperature is\
                [dict get $vars temperature] C"
        }
    }
    set result [::subrix::kit::read_section $corner_file $section]
    dict set result name $section
    return $result
}

# Define a bench
proc ::subrix::commands::define_bench {args} {
    variable benches
    variable lowest_start
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        error "subrix: define_bench needs a bench name first"
    }
    set name [lindex $args 0]
    set options [options define_bench [lrange $args 1 end] \
        [dict create vbe {} vsc {} fstart 1e8 fstop 1e11 ppd 20]]
    set vbe [::subrix::text::decimal_real "define_bench $name: -vbe" [dict get $options vbe]]
    if {$vbe != 0} {
        error "subrix: define_bench $name: the cold bench runs at Vbe = 0 only, got $vbe"
    }
    if {[llength [dict get $options vsc]] < 5 || [llength [dict get $options vsc]] % 2 == 0} {
        error "subrix: define_bench $name: -vsc needs an odd count of 5 or more biases\
            (fitted and unseen alternate), got [llength [dict get $options vsc]]"
    }

    # Read each bias
    set biases {}
    foreach bias [dict get $options vsc] {
        set bias [::subrix::text::decimal_real "define_bench $name: -vsc" $bias]
        if {$bias > 0} {
            error "subrix: define_bench $name: Vsc '$bias' is not a reverse bias (0 V or below)"
        }
        foreach earlier $biases {
            if {$earlier == $bias} {
                error "subrix: define_bench $name: Vsc $bias V appears twice in -vsc"
            }
        }
        lappend biases $bias
    }
    if {[lsearch -exact $biases 0] < 0} {
        error "subrix: define_bench $name: -vsc needs a bias written as 0 for the Ctot check"
    }

    # Check the frequency sweep now rather than when the first deck is built
    set fstart [::subrix::text::decimal_real "define_bench $name: -fstart" [dict get $options fstart]]
    set fstop [::subrix::text::decimal_real "define_bench $name: -fstop" [dict get $options fstop]]
    set ppd [::subrix::text::decimal_integer "define_bench $name: -ppd" [dict get $options ppd]]
    foreach key {fstart fstop} {
        if {!([set $key] > 0)} {
            error "subrix: define_bench $name: -$key '[set $key]' is not a positive frequency in Hz"
        }
    }
    if {!($fstop > $fstart)} {
        error "subrix: define_bench $name: -fstop $fstop Hz is not above -fstart $fstart Hz"
    }
    if {$fstart < $lowest_start} {
        error "subrix: define_bench $name: -fstart $fstart Hz is below [format %g $lowest_start] Hz,\
            the lowest start from which every geometry was measured to reach the card at every corner"
    }
    if {$ppd < 1} {
        error "subrix: define_bench $name: -ppd '$ppd' is not a positive whole number of points a decade"
    }
    set options [dict replace $options vbe $vbe vsc $biases fstart $fstart fstop $fstop ppd $ppd]
    if {[catch {::subrix::deck::sweep_rows $fstart $fstop $ppd} rows]} {
        error "subrix: define_bench $name: $rows"
    }

    # Refuse a sweep too sparse for the lumped branch
    #
    # The fit takes every other frequency from the first, and the lumped
    # branch of each bias needs at least its least count of those points.
    set fitted_count [expr {($rows + 1) / 2}]
    set least [dict get $::subrix::substrate::settings -branch_least]
    if {$fitted_count < $least} {
        error "subrix: define_bench $name: the sweep from $fstart to $fstop Hz at\
            [::subrix::write::counted $ppd point] a decade has $rows frequencies and\
            $fitted_count fitted points a bias, but the lumped branch needs at least $least"
    }
    dict set options rows $rows
    dict set benches $name $options
    ::subrix::text::say "defined bench $name: Vbe 0 V, Vsc [join $biases { }] V,\
        $fstart to $fstop Hz, $ppd points a decade, $rows frequencies"
    return $name
}

# Run cold decks through the cache
proc ::subrix::commands::run_decks {jobs} {
    variable vars
    return [::subrix::pool::run_decks $jobs [dict get $vars build] [dict get $vars jobs]]
}

# Build the cold deck of one device line
proc ::subrix::commands::cold_deck {bench netlists device biases title} {
    variable benches
    variable vars
    return [::subrix::deck::bench_deck [dict get $benches $bench] [::subrix::deck::header_file $vars] \
        $netlists $device $biases $title]
}

# Give the netlists and the device line of a kit device
#
# The sign-off cell is used only for the subcircuit that it wraps. Any
# other subcircuit is placed as the kit defines it, which the corner
# header already loads.
proc ::subrix::commands::kit_placement {device nx} {
    variable devices
    variable vars
    set subckt [dict get $devices $device subckt]
    set netlist [file normalize [dict get $vars netlist]]
    set cell [dict get $vars cell]
    if {[string equal -nocase [::subrix::deck::wrapped_subckt $netlist $cell] $subckt]} {
        return [list [list $netlist] "$cell nx=$nx"]
    }
    return [list {} "$subckt Nx=$nx"]
}

# Run the kit's cold bench at every geometry
#
# Gives a dict from "kit nxN" to the cache folder of each run.
proc ::subrix::commands::run_kit {device bench geometries biases} {
    set jobs {}
    foreach nx $geometries {
        lassign [kit_placement $device $nx] netlists line
        lappend jobs [list "kit nx$nx" [cold_deck $bench $netlists $line $biases \
            "Subrix cold bench, kit $line"]]
    }
    return [run_decks $jobs]
}

# Read the models left out of the library
#
# Rows of the pending list whose key starts with "model:" name a model by
# device, geometry and corner, such as model:npn13g2_nx1_typ.
proc ::subrix::commands::pending_models {device corner} {
    variable vars
    set path [dict get $vars pending]
    set models {}
    if {$path eq {}} {
        return $models
    }
    foreach row [pending_rows $path] {
        if {[regexp "^model:${device}_nx(\[0-9\]+)_${corner}\$" [lindex $row 0] -> nx]} {
            lappend models [::subrix::text::decimal_integer "$path: [lindex $row 0] Nx" $nx]
        }
    }
    return $models
}

# Read a device name and the options of a command that runs a bench
#
# Gives the device and the options after checking that both the device and
# the option -bench name defined ones.
proc ::subrix::commands::device_bench {command words known {optional {}}} {
    variable devices
    variable benches
    if {[llength $words] < 1 || [string match -* [lindex $words 0]]} {
        error "subrix: $command needs a device name first"
    }
    set device [lindex $words 0]
    set options [options $command [lrange $words 1 end] $known $optional]
    if {![dict exists $devices $device]} {
        error "subrix: $command: device '$device' is not defined"
    }
    set bench [dict get $options bench]
    if {![dict exists $benches $bench]} {
        error "subrix: $command: bench '$bench' is not defined"
    }
    return [list $device $options]
}

# Characterise the substrate network of a device
#
# The kit's cold bench runs in this process. Each model is then extracted by
# a worker of its own, and every model returns before its lines and the
# figures are printed, in the order of the geometries.
proc ::subrix::commands::char_substrate {args} {
    variable devices
    variable benches
    variable results
    variable vars
    lassign [device_bench char_substrate $args [dict create bench {} basis y11_jimy12 also {}] also] device options
    set bench [dict get $options bench]
    if {[dict get $options basis] ne "y11_jimy12"} {
        error "subrix: char_substrate: the method works on basis y11_jimy12 only,\
            got '[dict get $options basis]'"
    }
    set started [clock milliseconds]
    set corner [dict get $vars corner]
    set temperature [dict get $vars temperature]
    set biases [dict get $benches $bench vsc]
    lassign [::subrix::ydata::bias_sets $biases] fitted unseen
    set section [read_corner_section]
    set multipliers [dict get $section params]
    dict set devices $device multipliers $multipliers

    # Forget an earlier characterisation of the device
    #
    # A run that stops on a crashed worker must not leave the results of an
    # earlier run for write_device to take.
    dict unset results $device

    # Gather the library and the models left out of it
    #
    # The geometries of -also are extracted outside the library unless it
    # holds them, so that a later step such as the scaling split sees them.
    set library [dict get $devices $device nx]
    set left_out {}
    foreach nx [pending_models $device $corner] {
        if {$nx in $library} {
            error "subrix: model [::subrix::text::model_name $device $nx] stands on the pending list and in the library"
        }
        lappend left_out $nx
    }
    lassign [dict get $devices $device range Nx] lowest highest
    set also {}
    foreach word [dict get $options also] {
        set nx [::subrix::text::decimal_integer "char_substrate: -also Nx" $word]
        if {$nx < $lowest || $nx > $highest} {
            error "subrix: char_substrate: -also Nx $nx is outside the range $lowest to $highest\
                that the card of [dict get $devices $device subckt] states"
        }
        if {$nx in $also} {
            error "subrix: char_substrate: -also lists Nx $nx twice"
        }
        lappend also $nx
    }
    foreach nx $also {
        if {$nx ni $library && $nx ni $left_out} {
            lappend left_out $nx
        }
    }
    set geometries [concat $library $left_out]
    ::subrix::text::say "characterising $device at corner $corner ([dict get $section name]), $temperature C:\
        library Nx [join $library { }], left out Nx [expr {$left_out eq {} ? {none} : [join $left_out { }]}]"

    # Run the kit device at every bias, one session for each geometry
    ::subrix::text::say "running the kit's cold bench for [llength $geometries] geometries"
    set folders [run_kit $device $bench $geometries $biases]

    # Stop at the first leaky device
    set leak_worst 0.0
    set kit_runs {}
    foreach nx $geometries {
        set run [::subrix::deck::read_cold [dict get $folders "kit nx$nx"] $biases]
        dict set kit_runs $nx $run
        set leak_worst [expr {max($leak_worst, [dict get $run leak_max_A])}]
        set line "[::subrix::text::model_name $device $nx]: largest DC current [format %.4g [expr {1e9 * [dict get $run leak_max_A]}]] nA"
        if {[dict get $run stopped]} {
            append line " (sweep stopped at Vsc = [dict get $run stop_vsc] V)"
        }
        ::subrix::text::say $line
    }
    set stopped [list]
    foreach nx $geometries {
        if {[dict get $kit_runs $nx stopped]} {
            lappend stopped $nx
        }
    }
    set state [dict create corner $corner temperature $temperature \
        section [dict get $section name] library $library left_out $left_out bench $bench \
        fitted $fitted unseen $unseen leak_worst $leak_worst models {}]
    if {[llength $stopped] > 0} {
        figure cold_leak_na [expr {1e9 * $leak_worst}]
        dict set state leaky $stopped
        dict set results $device $state
        ::subrix::text::say "the device is not cold at Nx [join $stopped { }], so nothing is extracted"
        return
    }

    # Share the cores between the model workers
    set jobs [dict get $vars jobs]
    if {$jobs eq {}} {
        set jobs [::subrix::pool::processor_count]
    }
    lassign [::subrix::pool::worker_share $jobs [llength $geometries]] workers share

    # Prepare each model and its job
    set token "[pid]-[clock microseconds]"
    set prepared {}
    set model_jobs {}
    foreach nx $geometries {
        set name [::subrix::text::model_name $device $nx]
        lassign [::subrix::substrate::prepare_model $device [dict get $devices $device definition] $nx $bench $biases $fitted [dict get $kit_runs $nx] \
            $multipliers $temperature [expr {$nx in $library}]] model lines data
        dict set prepared $name [dict create model $model lines $lines]
        lappend model_jobs [list $name [::subrix::substrate::model_job $token $vars $device \
            [dict get $devices $device] $nx $bench [dict get $benches $bench] $data \
            [dict get $model card] [dict get $folders "kit nx$nx"] $share]]
    }

    # Extract every model before anything is printed
    ::subrix::text::say "extracting [::subrix::write::counted [llength $geometries] model] on\
        [::subrix::write::counted $workers worker] at once, each with up to\
        [::subrix::write::counted $share {ngspice run}] at once (jobs $jobs)"
    set returned [::subrix::substrate::extract_models $model_jobs $workers]

    # Print each model's lines in the order of the geometries
    foreach nx $geometries {
        set name [::subrix::text::model_name $device $nx]
        foreach line [concat [dict get $prepared $name lines] [dict get $returned $name lines]] {
            ::subrix::text::say $line
        }
        set model [dict get $prepared $name model]
        dict set model extraction [dict get $returned $name extraction]
        dict set model times [dict get $returned $name times]
        dict set state models $name $model
    }
    dict set state timing [dict create build [dict get $vars build] \
        jobs $jobs workers $workers share $share nproc [::subrix::pool::processor_count] \
        sha256 [::subrix::deck::hash_implementation] \
        wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
    dict set results $device $state
    extraction_figures $device
    return
}

# Name the run for a report
proc ::subrix::commands::report_run {} {
    return [dict create command [run_description] commit [source_commit]]
}

# Give the printed figures of a list of names
#
# Gives a dict in the order of the list, with the names that were not
# printed left out.
proc ::subrix::commands::printed_figures {names} {
    variable figures
    set printed {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            dict set printed $name [dict get $figures $name]
        }
    }
    return $printed
}

# Describe the command that runs
proc ::subrix::commands::run_description {} {
    variable run_command
    if {$run_command ne {}} {
        return $run_command
    }
    if {![info exists ::argv0]} {
        return [info nameofexecutable]
    }
    return [join [concat [list [info nameofexecutable] $::argv0] $::argv]]
}

# Name the commit of the code that runs
#
# Takes the checkout, by default the one of the package. Gives the short
# hash, with a note when a tracked file differs from it or a file that git
# does not ignore is untracked, or says that git cannot tell. An untracked
# file counts because the run may read it, as a new source file that is not
# added yet.
proc ::subrix::commands::source_commit {{folder {}}} {
    if {$folder eq {}} {
        set folder $::subrix::home
    }
    if {[auto_execok git] eq {}
            || [catch {exec git -C $folder rev-parse --short HEAD 2>/dev/null} hash]} {
        return "unknown, git cannot tell"
    }
    if {[catch {exec git -C $folder status --porcelain --untracked-files=normal 2>/dev/null} changes]} {
        return "$hash, git cannot tell whether files changed"
    }
    if {$changes ne {}} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

# Print the figures of an extraction
#
# Every model has returned by now, and the models are taken in the order
# of the geometries, so the figures do not depend on the worker count.
proc ::subrix::commands::extraction_figures {device} {
    variable results
    set state [dict get $results $device]
    figure cold_leak_na [expr {1e9 * [dict get $state leak_worst]}]
    set ctot_errors {}
    set least_rsux Inf
    dict for {name model} [dict get $state models] {
        if {[dict get $model ctot_error] ne {}} {
            dict set ctot_errors $name [dict get $model ctot_error]
        }
        set least_rsux [expr {min($least_rsux, [dict get $model extraction least_rsux])}]
    }
    if {[dict size $ctot_errors] > 0} {
        figure ctot_card_err_pct [lindex [::subrix::write::worst_entry $ctot_errors] 1]
    } else {
        ::subrix::text::say "ctot_card is checked at 27 C only, and this run is at [dict get $state temperature] C"
    }
    if {$least_rsux == Inf} {
        ::subrix::text::say "rsux_min has no value: no cycle of any model reached the Ctot-tau_js regression"
    } else {
        figure rsux_min_ohm $least_rsux
    }
    misfit_figure $device
    card_figure $device
}

# Print the run time section of a device
#
# None of these times is a sign-off figure, and nothing gates on them.
proc ::subrix::commands::report_run_time {device} {
    variable results
    if {![dict exists $results $device]} {
        error "subrix: report_run_time: device '$device' has not been characterised"
    }
    puts [::subrix::write::run_time_section [dict get $results $device]]
    flush stdout
}

# Print the full model's misfit over the library
#
# Each library model gives the misfit of the last parameter set that was
# simulated and kept, even when it stopped later, so a fault that breaks the
# card writer shows a value. A library model with no simulated set leaves
# the figure unprinted, so the row that reads it fails.
proc ::subrix::commands::misfit_figure {device} {
    variable results
    set worst {}
    dict for {name model} [dict get $results $device models] {
        if {![dict get $model library]} {
            continue
        }
        set misfit [::subrix::substrate::last_misfit [dict get $model extraction]]
        if {[dict size $misfit] == 0} {
            ::subrix::text::say "model_misfit has no value: library model $name ran no full-model simulation"
            return
        }
        set rms [dict get $misfit rms]
        if {![string is double -strict $rms] || !($rms >= 0) || $rms == Inf} {
            error "subrix: the full-model misfit of $name is '$rms', not a finite rms"
        }
        dict set results $device models $name misfit $misfit
        ::subrix::text::say "$name: full-model misfit rms [format %.4g [dict get $misfit rms]] at the fitted points,\
            [dict get $misfit source]"
        dict set worst $name [dict get $misfit rms]
    }
    if {[dict size $worst] == 0} {
        error "subrix: the configured library of $device is empty"
    }
    figure model_misfit_rms [lindex [::subrix::write::worst_entry $worst] 1]
}

# Print the card comparison over the library
#
# A library model that was not extracted leaves the figure unprinted, so
# the row that reads it fails.
proc ::subrix::commands::card_figure {device} {
    variable results
    set state [dict get $results $device]
    if {[dict get $state temperature] != 27} {
        ::subrix::text::say "card_params is checked at 27 C only"
        return
    }
    set worst {}
    dict for {name model} [dict get $state models] {
        if {![dict get $model library]} {
            continue
        }
        set extraction [dict get $model extraction]
        if {[dict get $extraction status] ne "ok"} {
            ::subrix::text::say "card_params has no value: library model $name was not extracted"
            return
        }
        set errors [::subrix::write::card_errors [dict get $model card] \
            [dict get $extraction parameters] [dict get $model total_zero]]
        dict set results $device models $name card_errors $errors
        lassign [::subrix::write::worst_entry $errors] parameter value
        dict set worst "$name $parameter" $value
        ::subrix::text::say "$name: worst card error [format %.3g $value] % on $parameter"
    }
    if {[dict size $worst] == 0} {
        error "subrix: the configured library of $device is empty"
    }
    figure card_param_err_pct [lindex [::subrix::write::worst_entry $worst] 1]
}

# Check the device and folder of an output command
proc ::subrix::commands::characterised {command words} {
    variable results
    if {[llength $words] != 2} {
        error "subrix: $command needs a device name and a folder, got '$words'"
    }
    lassign $words device folder
    if {![dict exists $results $device]} {
        error "subrix: $command: device '$device' has not been characterised"
    }
    return $words
}

# Write the device views and play them back against the kit
#
# Every view is written and played back in the work folder first. A library
# view whose card check or playback misses its bound then goes to the
# left-out folder with the views of the models outside the library, and
# only the others reach the library folder and params.csv. The playback
# figures still cover every model of the configured library, so a missed
# model fails its row.
proc ::subrix::commands::write_device {args} {
    variable results
    variable devices
    variable vars
    variable playback_top
    lassign [characterised write_device $args] device folder
    set state [dict get $results $device]
    if {[dict exists $state leaky]} {
        ::subrix::text::say "write_device: nothing written, the cold bench found leakage"
        return
    }
    set corner [dict get $state corner]
    set temperature [dict get $state temperature]
    set subckt [dict get $devices $device definition]
    set multipliers [dict get $devices $device multipliers]
    set bench [dict get $state bench]
    set unseen [dict get $state unseen]
    set library_folder [file join $folder $corner]
    set left_out_folder [file join [dict get $vars build] work $corner left_out]
    set staging_folder [file join [dict get $vars build] work $corner views]

    # Name every place a view may take
    #
    # A library view may end in either folder, so both of its paths are
    # checked before anything is written.
    set targets {}
    set places {}
    dict for {name model} [dict get $state models] {
        if {[dict get $model extraction status] ne "ok"} {
            continue
        }
        set left_out_path [file normalize [file join $left_out_folder ${name}_device.sp]]
        lappend targets $left_out_path
        dict set places $name left_out $left_out_path
        dict set places $name staged [file normalize [file join $staging_folder ${name}_device.sp]]
        if {[dict get $model library]} {
            set library_path [file normalize [file join $library_folder ${name}_device.sp]]
            lappend targets $library_path
            dict set places $name library $library_path
        }
    }

    # Check every file that the run would overwrite or remove
    #
    # A file under a view's name that Subrix did not write is the user's, so
    # the run stops before any view or params.csv is written. The network
    # views and tables of an earlier run are removed below, so they are
    # checked too.
    ::subrix::write::check_views [list $library_folder $left_out_folder] $device $targets \
        {device network table}

    # Write every extracted model in the work folder
    set jobs {}
    set written {}
    dict for {name model} [dict get $state models] {
        set extraction [dict get $model extraction]
        if {[dict get $extraction status] ne "ok"} {
            ::subrix::text::say "$name: not written, [dict get $extraction reason]"
            continue
        }
        set nx [dict get $model nx]
        set view ${name}_device
        set path [dict get $places $name staged]
        ::subrix::write::device $path $subckt $nx [dict get $extraction parameters] $view $corner \
            $temperature $multipliers
        dict set results $device models $name view $path
        lappend jobs [list "playback $name" [cold_deck $bench [list $path] $view $unseen \
            "Subrix cold bench, playback of $view"]]
        lappend written $name
    }

    # Play the written views back at the unseen biases
    set playback {}
    if {[llength $jobs] > 0} {
        ::subrix::text::say "playing back [llength $written] written views at Vsc [join $unseen { }] V"
        set folders [run_decks $jobs]
        foreach name $written {
            set model [dict get $results $device models $name]
            set run [::subrix::deck::read_cold [dict get $folders "playback $name"] $unseen]
            if {[dict get $run stopped]} {
                error "subrix: the written view of $name leaks [dict get $run leak_max_A] A"
            }
            set reference [::subrix::ydata::bases [dict get $model kit_run] $unseen y11_jimy12]
            set written_basis [::subrix::ydata::bases $run $unseen y11_jimy12]
            set comparison [::subrix::playback::compare [dict get $model frequencies] \
                $reference $written_basis $unseen -band_top $playback_top]
            dict set results $device models $name playback $comparison
            foreach part {im re} {
                set worst [dict get $comparison $part gated]
                ::subrix::text::say "$name: playback [string toupper $part 0 0] worst ratio [format %.4g [dict get $worst ratio]]\
                    at Vsc [dict get $worst vsc] V, [format %.4g [dict get $worst frequency]] Hz"
            }
            if {[dict get $model library]} {
                dict set playback $name $comparison
            }
        }
    }

    # Check that each written library view refuses a wrong Nx
    set guard_misses 0
    foreach name $written {
        set model [dict get $results $device models $name]
        if {![dict get $model library]} {
            continue
        }
        set nx [dict get $model nx]
        set wrong [expr {$nx == [lindex [dict get $devices $device range Nx] 1] ? $nx - 1 : $nx + 1}]
        set view [file rootname [file tail [dict get $model view]]]
        set guard_folder [file join [dict get $vars build] work $corner guard $view]
        set status [::subrix::deck::run_guard $guard_folder \
            [::subrix::deck::guard_deck [::subrix::deck::header_file $vars] [dict get $model view] $view $wrong]]
        set outcome [::subrix::deck::guard_outcome [file join $guard_folder ngspice.log] $status \
            [::subrix::kit::guard_name [format %.15g $nx]]]
        ::subrix::text::say "$name: the view with Nx = $wrong was $outcome by ngspice"
        if {$outcome eq "accepted"} {
            incr guard_misses
        }
    }

    # Judge each library view against its bounds
    set misses {}
    foreach name $written {
        set model [dict get $results $device models $name]
        if {[dict get $model library]} {
            set problems [library_misses $model $temperature]
            if {[llength $problems] > 0} {
                dict set misses $name $problems
            }
        }
    }

    # Move each view to its folder
    set rows {}
    set kept {}
    foreach name $written {
        set model [dict get $results $device models $name]
        if {[dict get $model library] && ![dict exists $misses $name]} {
            set path [dict get $places $name library]
            dict set results $device models $name placement library
            lappend rows [dict create model $name corner $corner nx [dict get $model nx] \
                temperature $temperature card [dict get $model card] \
                extracted [dict get $model extraction parameters]]
        } else {
            set path [dict get $places $name left_out]
            dict set results $device models $name placement left_out
        }
        file mkdir [file dirname $path]
        file rename -force [dict get $model view] $path
        dict set results $device models $name view $path
        lappend kept $path
        ::subrix::text::say "$name: wrote $path"
    }
    if {[llength $rows] > 0} {
        set path [::subrix::write::params_csv [file join $library_folder params.csv] $rows]
        ::subrix::text::say "wrote $path"
    } elseif {[file exists [file join $library_folder params.csv]]} {
        file delete [file join $library_folder params.csv]
        ::subrix::text::say "write_device: removed [file join $library_folder params.csv], because no library model was written there"
    }

    # Remove the views of earlier runs
    #
    # A folder that keeps views this run did not write would ship a mixed
    # set beside a params.csv that lists only this run's models.
    foreach stale_folder [list $library_folder $left_out_folder] {
        foreach path [::subrix::write::remove_stale_views $stale_folder $device $kept] {
            ::subrix::text::say "write_device: removed [file normalize $path], a view that this run did not write"
        }
    }

    # Remove the network views and tables of earlier runs
    #
    # They describe the models of an earlier extraction, so none may stand
    # beside the new device views. write_network and write_table write them
    # again.
    set removed 0
    foreach stale_folder [list $library_folder $left_out_folder] {
        incr removed [llength [::subrix::write::remove_stale_views $stale_folder $device {} {network table}]]
    }
    if {$removed > 0} {
        ::subrix::text::say "write_device: removed [::subrix::write::counted $removed file] of the network views\
            and tables of an earlier run from [file normalize $library_folder] and [file normalize $left_out_folder]"
    }

    # Name each library model that missed, before the figures
    dict for {name problems} $misses {
        ::subrix::text::say "$name: left out of the library folder, [join $problems {, }];\
            its view is [dict get $places $name left_out]"
    }

    # Print the playback figures over the library
    set missing {}
    foreach nx [dict get $state library] {
        if {![dict exists $playback [::subrix::text::model_name $device $nx]]} {
            lappend missing [::subrix::text::model_name $device $nx]
        }
    }
    if {[llength [dict get $state library]] == 0} {
        error "subrix: the configured library of $device is empty"
    }
    if {[llength $missing] > 0} {
        ::subrix::text::say "playback has no value: library models [join $missing {, }] were not written"
        return
    }
    set worst [::subrix::playback::worst $playback]
    figure playback_im_ratio [dict get $worst im ratio]
    figure playback_re_ratio [dict get $worst re ratio]
    figure nx_guard_misses $guard_misses
    return
}

# Give the written models of a device and their folders
#
# A model has a folder once write_device has placed its device view, in
# the library folder under FOLDER/CORNER or in the work folder of the
# models left out. Gives a dict from model name to folder, which is empty
# after a leaky cold bench.
proc ::subrix::commands::placed_models {command device folder} {
    variable results
    variable vars
    set state [dict get $results $device]
    set corner [dict get $state corner]
    set placed {}
    if {[dict exists $state leaky]} {
        ::subrix::text::say "$command: nothing written, the cold bench found leakage"
        return $placed
    }
    dict for {name model} [dict get $state models] {
        if {[dict get $model extraction status] ne "ok"} {
            continue
        }
        if {![dict exists $model placement]} {
            error "subrix: $command: $name has no device view yet. Run write_device first,\
                because its playback decides which models enter the library"
        }
        if {[dict get $model placement] eq "library"} {
            dict set placed $name [file join $folder $corner]
        } else {
            dict set placed $name [file join [dict get $vars build] work $corner left_out]
        }
    }
    if {[dict size $placed] == 0} {
        ::subrix::text::say "$command: no model of $device was extracted, so nothing is written"
    }
    return $placed
}

# Write the network views of a device
#
# Each extracted model gets DEVICE_nxN_network.sp beside its device view.
proc ::subrix::commands::write_network {args} {
    variable results
    lassign [characterised write_network $args] device folder
    set state [dict get $results $device]
    set placed [placed_models write_network $device $folder]
    if {[dict size $placed] == 0} {
        return
    }
    set run [report_run]

    # Check the files that the run would overwrite or remove
    set targets {}
    dict for {name place} $placed {
        lappend targets [file normalize [file join $place ${name}_network.sp]]
    }
    set folders [lsort -unique [dict values $placed]]
    ::subrix::write::check_views $folders $device $targets network

    # Write one view a model
    dict for {name place} $placed {
        set model [dict get $results $device models $name]
        set path [file normalize [file join $place ${name}_network.sp]]
        ::subrix::write::network $path $name [dict get $model nx] \
            [dict get $model extraction parameters] [dict get $state corner] [dict get $state temperature] $run
        dict set results $device models $name network $path
        ::subrix::text::say "$name: wrote $path"
    }
    foreach stale_folder $folders {
        foreach path [::subrix::write::remove_stale_views $stale_folder $device $targets network] {
            ::subrix::text::say "write_network: removed [file normalize $path], a view that this run did not write"
        }
    }
    return
}

# Read the grid axis of a write_table option
proc ::subrix::commands::table_axis {option text} {
    set values {}
    foreach word $text {
        lappend values [::subrix::text::decimal_real "write_table: -$option" $word]
    }
    return $values
}

# Write the admittance tables of a device
#
# Each model with a network view gets DEVICE_nxN_table.csv beside it. The
# grid starts from the bench's biases and frequencies, or from -vsc and
# -freq, and is refined until linear interpolation holds at every
# midpoint.
proc ::subrix::commands::write_table {args} {
    variable results
    variable benches
    if {[llength $args] < 2} {
        error "subrix: write_table needs a device name and a folder, got '$args'"
    }
    characterised write_table [lrange $args 0 1]
    lassign $args device folder
    set options [options write_table [lrange $args 2 end] [dict create vsc {} freq {}] {vsc freq}]
    set state [dict get $results $device]
    set placed [placed_models write_table $device $folder]
    if {[dict size $placed] == 0} {
        return
    }
    set run [report_run]

    # Take the starting grid
    set vsc [table_axis vsc [dict get $options vsc]]
    if {[llength $vsc] == 0} {
        set vsc [dict get $benches [dict get $state bench] vsc]
    }
    set frequencies [table_axis freq [dict get $options freq]]
    if {[llength $frequencies] == 0} {
        set settings [dict get $benches [dict get $state bench]]
        set frequencies [::subrix::deck::sweep_frequencies [dict get $settings fstart] \
            [dict get $settings fstop] [dict get $settings ppd]]
    }

    # Check the files that the run would overwrite or remove
    set targets {}
    dict for {name place} $placed {
        if {![dict exists $results $device models $name network]} {
            error "subrix: write_table: $name has no network view yet. Run write_network first,\
                because the table's header names the view"
        }
        lappend targets [file normalize [file join $place ${name}_table.csv]]
    }
    set folders [lsort -unique [dict values $placed]]
    ::subrix::write::check_views $folders $device $targets table

    # Refine every grid before any table is written
    #
    # A grid past the point limit then stops the command with no table of
    # this run written.
    set grids {}
    dict for {name place} $placed {
        set parameters [dict get $results $device models $name extraction parameters]
        dict set grids $name [::subrix::table::refine $vsc $frequencies \
            [list ::subrix::table::network_values $parameters]]
    }

    # Write one table a model
    dict for {name place} $placed {
        set grid [dict get $grids $name]
        set path [file normalize [file join $place ${name}_table.csv]]
        ::subrix::write::admittance_table $path $name $grid [dict get $state corner] \
            [dict get $state temperature] $run
        set worst [dict get $grid worst]
        dict set results $device models $name table [dict create path $path \
            biases [llength [dict get $grid vsc]] frequencies [llength [dict get $grid freq]] \
            points [dict get $grid points] passes [dict get $grid passes] worst $worst \
            start_vsc $vsc start_freq $frequencies]
        ::subrix::text::say "$name: table grid of [llength [dict get $grid vsc]] biases by\
            [llength [dict get $grid freq]] frequencies, [dict get $grid points] points in\
            [::subrix::write::counted [dict get $grid passes] round], worst midpoint ratio\
            [format %.4g [dict get $worst ratio]] on [dict get $worst part] at Vsc [format %.6g [dict get $worst vsc]] V,\
            [format %.4g [dict get $worst freq]] Hz"
        ::subrix::text::say "$name: wrote $path"
    }
    foreach stale_folder $folders {
        foreach path [::subrix::write::remove_stale_views $stale_folder $device $targets table] {
            ::subrix::text::say "write_table: removed [file normalize $path], a table that this run did not write"
        }
    }
    return
}

# Check the written tables against ngspice runs of the network views
#
# ngspice runs each model's network view at every point of its table, as
# the table was read back from its file. The figure is the worst relative
# error of re_y_s, im_y_s and c_f over every model of the configured
# library. A library model without a table leaves the figure unprinted, so
# the row that reads it fails.
proc ::subrix::commands::check_table {args} {
    variable results
    if {[llength $args] != 1} {
        error "subrix: check_table needs a device name, got '$args'"
    }
    set device [lindex $args 0]
    if {![dict exists $results $device]} {
        error "subrix: check_table: device '$device' has not been characterised"
    }
    set state [dict get $results $device]
    if {[dict exists $state leaky]} {
        ::subrix::text::say "check_table: nothing checked, the cold bench found leakage"
        return
    }

    # Read every table and build its deck
    #
    # A table must still hold every point of the grid that write_table
    # started from, so that a table cut short cannot pass the check.
    set jobs {}
    set tables {}
    set short {}
    dict for {name model} [dict get $state models] {
        if {![dict exists $model table] || ![dict exists $model network]} {
            continue
        }
        set table [::subrix::table::read_csv [dict get $model table path]]
        set lacking_vsc [::subrix::table::lacking [dict get $table vsc] [dict get $model table start_vsc]]
        set lacking_freq [::subrix::table::lacking [dict get $table freq] [dict get $model table start_freq]]
        if {[llength $lacking_vsc] + [llength $lacking_freq] > 0} {
            ::subrix::text::say "$name: the table lacks Vsc [expr {$lacking_vsc eq {} ? {none} : "[join $lacking_vsc {, }] V"}]\
                and f [expr {$lacking_freq eq {} ? {none} : "[join $lacking_freq {, }] Hz"}] of the grid it started from"
            lappend short $name
            continue
        }
        dict set tables $name $table
        set network [dict get $model network]
        lappend jobs [list "table $name" [::subrix::deck::network_deck $network \
            [file rootname [file tail $network]] [dict get $table vsc] [dict get $table freq] \
            [dict get $state temperature] "Subrix table check of [file tail $network]"]]
    }
    if {[llength $jobs] == 0 && [llength $short] == 0} {
        ::subrix::text::say "table_sim has no value: no table was written. Run write_network and write_table first"
        return
    }

    # Run the networks and compare
    set folders {}
    if {[llength $jobs] > 0} {
        ::subrix::text::say "running [::subrix::write::counted [llength $jobs] {network view}] at every point of its table"
        set folders [run_decks $jobs]
    }
    set worst {}
    dict for {name table} $tables {
        set simulated [::subrix::deck::read_network [dict get $folders "table $name"] \
            [dict get $table vsc] [dict get $table freq]]
        set found [::subrix::table::compare $table $simulated]
        dict set results $device models $name table_check $found
        ::subrix::text::say "$name: table against ngspice, worst error [format %.4g [dict get $found percent]] %\
            on [dict get $found column] at Vsc [format %.6g [dict get $found vsc]] V,\
            [format %.4g [dict get $found freq]] Hz"
        if {[dict get $state models $name library]} {
            dict set worst $name [dict get $found percent]
        }
    }

    # Print the figure over the library
    set missing {}
    foreach nx [dict get $state library] {
        set name [::subrix::text::model_name $device $nx]
        if {![dict exists $worst $name]} {
            lappend missing $name
        }
    }
    if {[llength [dict get $state library]] == 0} {
        error "subrix: the configured library of $device is empty"
    }
    if {[llength $missing] > 0} {
        ::subrix::text::say "table_sim has no value: library models [join $missing {, }] have no table that the check could judge"
        return
    }
    figure table_sim_err_pct [lindex [::subrix::write::worst_entry $worst] 1]
    return
}

# Give the bounds that a written library model misses
#
# The card check holds at 27 C only, as its row does. Gives one phrase for
# each missed bound, with the figure and its ratio to the bound.
proc ::subrix::commands::library_misses {model temperature} {
    variable card_bound_pct
    set problems {}
    if {$temperature == 27} {
        set errors [::subrix::write::card_errors [dict get $model card] \
            [dict get $model extraction parameters] [dict get $model total_zero]]
        lassign [::subrix::write::worst_entry $errors] parameter value
        if {$value > $card_bound_pct} {
            lappend problems "card_params [format %.4g $value] % on $parameter against\
                [format %g $card_bound_pct] %, ratio [format %.4g [expr {$value / $card_bound_pct}]]"
        }
    }
    foreach part {im re} {
        set ratio [dict get $model playback $part gated ratio]
        if {$ratio > 1} {
            lappend problems "playback_$part ratio [format %.4g $ratio]"
        }
    }
    return $problems
}

# Judge the compliance flag on a distributed line and on the kit devices
#
# The ladder's points above three times its breakpoint must all be flagged
# and none below a third of it. No point of a kit device's lumped branch may
# be flagged at any bias and geometry, taken both as the kit device's basis
# B and as the card's substrate network alone. The figure counts every
# point that breaks one of these rules.
proc ::subrix::commands::check_compliance {args} {
    variable devices
    variable benches
    variable vars
    lassign [device_bench check_compliance $args [dict create bench {} sections {} r {} c {}]] \
        device options
    dict with options {}
    set sections [::subrix::text::decimal_integer "check_compliance $device: -sections" $sections]
    set r [::subrix::text::decimal_real "check_compliance $device: -r" $r]
    set c [::subrix::text::decimal_real "check_compliance $device: -c" $c]

    # Refuse a bench outside the band of the thresholds
    ::subrix::compliance::check_band [dict get $benches $bench fstart] [dict get $benches $bench fstop]
    ::subrix::text::say "compliance flag: slope below $::subrix::compliance::slope_limit while the rise of Re(Y)\
        is above $::subrix::compliance::rise_limit"

    # Run the ladder
    set text [::subrix::ladder::netlist $sections $r $c]
    set breakpoint [::subrix::ladder::breakpoint $r $c]
    set high [expr {$::subrix::compliance::distributed_above * $breakpoint}]
    set low [expr {$::subrix::compliance::lumped_below * $breakpoint}]
    ::subrix::text::say "running a $sections-section RC ladder, r [format %.6g $r] ohm, c [format %.6g [expr {1e15 * $c}]] fF,\
        breakpoint [format %.4g [expr {$breakpoint / 1e9}]] GHz"
    set folders [run_decks [list [list ladder [::subrix::ladder::keyed $text]]]]
    set ladder [::subrix::ladder::read [dict get $folders ladder]]

    # Judge the ladder
    set frequencies [dict get $ladder freq]
    set basis [::subrix::ydata::basis_b [dict get $ladder y11] [dict get $ladder y12]]
    set flagged [::subrix::compliance::flag $frequencies $basis]
    set verdict [::subrix::compliance::judge_line $frequencies $flagged $breakpoint]
    ::subrix::text::say "ladder: flagged [::subrix::write::frequency_span $flagged]"
    ::subrix::text::say "ladder: [llength [dict get $verdict missed]] of [dict get $verdict distributed] points above\
        [format %.4g [expr {1e-9 * $high}]] GHz unflagged ([::subrix::write::frequency_list [dict get $verdict missed]])"
    ::subrix::text::say "ladder: [llength [dict get $verdict false]] of [dict get $verdict lumped] points below\
        [format %.4g [expr {1e-9 * $low}]] GHz flagged ([::subrix::write::frequency_list [dict get $verdict false]])"
    set margin [::subrix::compliance::extremes $frequencies $basis $high Inf]
    ::subrix::text::say "ladder above [format %.4g [expr {1e-9 * $high}]] GHz: shallowest slope\
        [format %.3f [dict get $margin shallowest]] at [format %.4g [expr {1e-9 * [dict get $margin shallowest_at]}]] GHz,\
        least rise [format %.3f [dict get $margin least_rise]] at\
        [format %.4g [expr {1e-9 * [dict get $margin least_rise_at]}]] GHz"
    set margin [::subrix::compliance::extremes $frequencies $basis 0 $low]
    ::subrix::text::say "ladder below [format %.4g [expr {1e-9 * $low}]] GHz: steepest slope\
        [format %.3f [dict get $margin steepest]] at [format %.4g [expr {1e-9 * [dict get $margin steepest_at]}]] GHz"
    set misflagged [expr {[llength [dict get $verdict missed]] + [llength [dict get $verdict false]]}]

    # Run the kit device at every geometry
    set biases [dict get $benches $bench vsc]
    set geometries [dict get $devices $device nx]
    set subckt [dict get $devices $device definition]
    set multipliers [dict get [read_corner_section] params]
    ::subrix::text::say "running the kit's cold bench for [llength $geometries] geometries at corner [dict get $vars corner]"
    set folders [run_kit $device $bench $geometries $biases]

    # Flag the kit's basis B and the card's network alone
    foreach nx $geometries {
        set name [::subrix::text::model_name $device $nx]
        set run [::subrix::deck::read_cold [dict get $folders "kit nx$nx"] $biases]
        if {[dict get $run stopped]} {
            error "subrix: $name leaks [dict get $run leak_max_A] A at Vsc = [dict get $run stop_vsc] V,\
                so its compliance cannot be judged"
        }
        set frequencies [dict get $run freq]
        set card [::subrix::kit::element_table $subckt $nx $multipliers [dict get $vars temperature]]
        set network [dict create Cscp 0.0]
        foreach key {cjs vds zs Rsu Csu Rcx} {
            dict set network $key [dict get $card $key]
        }
        set curves [dict create]
        dict for {bias points} [::subrix::ydata::bases $run $biases y11_jimy12] {
            dict set curves "basis B" $bias $points
            dict set curves "card network" $bias [::subrix::network::sweep $network $frequencies $bias]
        }
        dict for {kind curve} $curves {
            set count 0
            set steepest {}
            set steep_rise {}
            dict for {bias points} $curve {
                set marked [::subrix::compliance::flag $frequencies $points]
                if {[llength $marked] > 0} {
                    ::subrix::text::say "$name: $kind at Vsc $bias V flagged at [::subrix::write::frequency_list $marked]"
                }
                incr count [llength $marked]
                set margin [::subrix::compliance::extremes $frequencies $points 0 Inf]
                if {$steepest eq {} || [dict get $margin steepest] < [dict get $steepest steepest]} {
                    set steepest [dict merge $margin [dict create bias $bias]]
                }
                if {[dict get $margin steep_rise] ne {}
                        && ($steep_rise eq {} || [dict get $margin steep_rise] > $steep_rise)} {
                    set steep_rise [dict get $margin steep_rise]
                }
            }
            ::subrix::text::say "$name: $kind, $count of [expr {[llength $biases] * [llength $frequencies]}] points flagged,\
                steepest slope [format %.3f [dict get $steepest steepest]] at Vsc [dict get $steepest bias] V and\
                [format %.4g [expr {1e-9 * [dict get $steepest steepest_at]}]] GHz with rise\
                [format %.3f [dict get $steepest steepest_rise]][expr {$steep_rise eq {} ? {} :
                    ", greatest rise [format %.3f $steep_rise] where steeper than $::subrix::compliance::slope_limit"}]"
            incr misflagged $count
        }
    }
    figure ladder_misflagged $misflagged
    return $misflagged
}

# Write the report of a device
proc ::subrix::commands::report_substrate {args} {
    variable results
    variable substrate_figures
    lassign [characterised report_substrate $args] device folder
    set state [dict get $results $device]
    set path [file join $folder [dict get $state corner].md]
    dict set state run [report_run]
    dict set state figures [printed_figures $substrate_figures]
    ::subrix::write::report $path [::subrix::write::report_sections $device $state]
    ::subrix::text::say "wrote $path"
    return $path
}

# Read the geometries of a scaling option
proc ::subrix::commands::scaling_geometries {option text} {
    set geometries {}
    foreach word $text {
        lappend geometries [::subrix::text::decimal_integer "char_scaling: Nx of -$option" $word]
    }
    ::subrix::scaling::check_geometries $option $geometries
    return $geometries
}

# Give the Ctot of a model at a bias
#
# Ctot is Cscp plus the junction law, both as extracted, so it holds at
# biases that the model was not fitted on.
proc ::subrix::commands::model_total {parameters bias} {
    return [expr {[dict get $parameters Cscp] + [::subrix::network::junction $parameters $bias]}]
}

# Split Ctot into area and perimeter terms and predict held-out geometries
#
# The split is fitted at every bias on the models of the -fit geometries.
# Each -predict geometry is then predicted at every unseen bias and judged
# against the kit's Ctot at the lowest frequency. The worst ratio is printed
# as heldout_ratio before the laws and the substrate fits are formed,
# because those are for information only.
proc ::subrix::commands::char_scaling {args} {
    variable results
    variable scalings
    variable devices
    set device [lindex $args 0]
    set options [options char_scaling [lrange $args 1 end] [dict create fit {} predict {}]]

    # Forget an earlier scaling of the device
    #
    # A run that stops must not leave the result of an earlier one for
    # report_scaling to write.
    dict unset scalings $device
    if {![dict exists $results $device]} {
        error "subrix: char_scaling: device '$device' has not been characterised"
    }
    set fit [scaling_geometries fit [dict get $options fit]]
    set predict [scaling_geometries predict [dict get $options predict]]
    foreach nx $predict {
        if {$nx in $fit} {
            error "subrix: char_scaling: Nx $nx is both fitted and predicted"
        }
    }
    if {[dict exists $devices $device]
            && ![string equal -nocase [dict get $devices $device subckt] npn13G2]} {
        error "subrix: char_scaling: the drawn area and perimeter are those of npn13G2,\
            not of [dict get $devices $device subckt]"
    }
    set state [dict get $results $device]

    # Take the extracted parameters of every geometry
    #
    # A split without one of its models cannot run. It says why and prints
    # no heldout_ratio, so that the row fails while the flow goes on to
    # print its other figures.
    if {[dict exists $state leaky]} {
        return [scaling_unjudged $device $state "the cold bench of $device found leakage, so no model was extracted"]
    }
    set parameters {}
    foreach nx [concat $fit $predict] {
        set name [::subrix::text::model_name $device $nx]
        if {![dict exists $state models $name]} {
            return [scaling_unjudged $device $state "Nx $nx of $device was not characterised"]
        }
        set extraction [dict get $state models $name extraction]
        if {[dict get $extraction status] ne "ok"} {
            return [scaling_unjudged $device $state "$name has no extracted network, [dict get $extraction reason]"]
        }
        dict set parameters $nx [dict get $extraction parameters]
    }
    set fitted [dict get $state fitted]
    set unseen [dict get $state unseen]
    set biases [lsort -real -decreasing [concat $fitted $unseen]]

    # Split Ctot of the fitted geometries at every bias
    set areas [lmap nx $fit {::subrix::geometry::area $nx}]
    set perimeters [lmap nx $fit {::subrix::geometry::perimeter $nx}]
    set totals {}
    foreach bias $biases {
        dict set totals $bias [lmap nx $fit {model_total [dict get $parameters $nx] $bias}]
    }
    set split [::subrix::scaling::split $areas $perimeters $totals]
    ::subrix::text::say "$device: Ctot split on Nx [join $fit { }], condition number of \[A P\]\
        [format %.4g [dict get $split condition]]"

    # Predict every held-out geometry at the unseen biases
    set records {}
    foreach nx $predict {
        set name [::subrix::text::model_name $device $nx]
        set run [dict get $state models $name kit_run]
        set frequencies [dict get $run freq]
        set basis [::subrix::ydata::bases $run $unseen y11_jimy12]
        set area [::subrix::geometry::area $nx]
        set perimeter [::subrix::geometry::perimeter $nx]
        foreach bias $unseen {
            set reference [lindex [::subrix::ydata::capacitance [lrange $frequencies 0 0] \
                [lrange [dict get $basis $bias] 0 0]] 0]
            set predicted [::subrix::scaling::predict [dict get $split coefficients $bias] $area $perimeter]
            lappend records [dict create nx $nx bias $bias predicted $predicted reference $reference \
                ratio [::subrix::scaling::judge $predicted $reference]]
        }
    }
    set worst [::subrix::scaling::worst $records]
    figure heldout_ratio [dict get $worst ratio]
    ::subrix::text::say "$device: worst held-out Ctot at Nx [dict get $worst nx] and Vsc [dict get $worst bias] V,\
        predicted [format %.5g [expr {1e15 * [dict get $worst predicted]}]] fF against the kit's\
        [format %.5g [expr {1e15 * [dict get $worst reference]}]] fF, ratio [format %.4g [dict get $worst ratio]]"

    # Fit a junction law to each coefficient
    set laws {}
    foreach coefficient {area perimeter} {
        set values [lmap bias $fitted {dict get $split coefficients $bias $coefficient}]
        if {[catch {::subrix::scaling::coefficient_law $fitted $values} law]} {
            set law [dict create law {} reason "no law, [regsub {^subrix: } $law {}]"]
        }
        dict set laws $coefficient $law
        if {[dict get $law law] eq {}} {
            ::subrix::text::say "$device: [dict get {area cjs_a perimeter cjs_p} $coefficient] [dict get $law reason]"
        }
    }

    # Fit Rsu and Csu against Nx
    set substrate {}
    foreach element {Rsu Csu} {
        set values [lmap nx $fit {dict get $parameters $nx $element}]
        set card [lmap nx $fit {dict get $state models [::subrix::text::model_name $device $nx] card $element}]
        dict set substrate $element [dict create \
            fit [::subrix::regress::line $fit $values] card [::subrix::regress::line $fit $card] \
            extracted [dict create {*}[concat {*}[lmap nx [concat $fit $predict] {
                list $nx [dict get $parameters $nx $element]
            }]]]]
    }

    dict set scalings $device [dict create status ok corner [dict get $state corner] \
        temperature [dict get $state temperature] section [dict get $state section] \
        fit $fit predict $predict fitted $fitted unseen $unseen biases $biases split $split totals $totals \
        records $records worst $worst laws $laws substrate $substrate \
        areas [dict create {*}[concat {*}[lmap nx [concat $fit $predict] {list $nx [::subrix::geometry::area $nx]}]]] \
        perimeters [dict create {*}[concat {*}[lmap nx [concat $fit $predict] {list $nx [::subrix::geometry::perimeter $nx]}]]]]
    return [dict get $worst ratio]
}

# Keep a scaling that could not run
#
# Says why, so that the report and the log give the reason. Gives an empty
# result in place of the worst ratio.
proc ::subrix::commands::scaling_unjudged {device state reason} {
    variable scalings
    dict set scalings $device [dict create status unjudged corner [dict get $state corner] \
        section [dict get $state section] temperature [dict get $state temperature] reason $reason]
    ::subrix::text::say "heldout_ratio has no value: $reason"
    return {}
}

# Write the scaling report of a device
proc ::subrix::commands::report_scaling {args} {
    variable scalings
    if {[llength $args] != 2} {
        error "subrix: report_scaling needs a device name and a folder, got '$args'"
    }
    lassign $args device folder
    if {![dict exists $scalings $device]} {
        error "subrix: report_scaling: device '$device' has no scaling result"
    }
    set scaling [dict get $scalings $device]
    set path [file join $folder scale.[dict get $scaling corner].md]
    dict set scaling run [report_run]
    dict set scaling figures [printed_figures heldout_ratio]
    if {[dict get $scaling status] eq "ok"} {
        set sections [::subrix::write::scaling_sections $device $scaling]
    } else {
        set sections [::subrix::write::unjudged_sections $device $scaling]
    }
    ::subrix::write::report $path $sections {Subrix scaling report}
    ::subrix::text::say "wrote $path"
    return $path
}

# Read the configured library from the sign-off configuration
#
# The geometries are the [vars] entry "geometries" of the configuration,
# a string of Nx values.
proc ::subrix::commands::library_geometries {path} {
    set lines [::subrix::text::read_lines $path "sign-off configuration"]
    set table {}
    set found {}
    foreach line $lines {
        if {[regexp {^\s*\[\[([^\]]+)\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\s*\[([^\]]+)\]\s*(#.*)?$} $line -> name]} {
            set table [string trim $name]
            continue
        }
        if {$table eq "vars" && [regexp {^\s*geometries\s*=\s*(.*)$} $line -> value]} {
            if {$found ne {}} {
                error "subrix: $path sets geometries twice"
            }
            if {![regexp {^"([0-9 ]*)"\s*(#.*)?$} $value -> found]} {
                error "subrix: $path: geometries must be a quoted list of Nx values, got '$value'"
            }
            set found [string trim $found]
            if {$found eq {}} {
                error "subrix: $path: the configured library is empty"
            }
        }
    }
    if {$found eq {}} {
        error "subrix: $path has no \[vars\] geometries entry"
    }
    return $found
}

# Read the rows of a pending list
#
# Each row is a key and a reason of three words or more. Blank lines and
# lines that start with # are skipped, and any other line is an error.
proc ::subrix::commands::pending_rows {path} {
    set lines [::subrix::text::read_lines $path "pending list"]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {} || [string match #* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^(\S+:\S+)\s+(\S.*)$} $line -> key reason]} {
            error "subrix: $path line $number is not a key and a reason: '$line'"
        }
        if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
            error "subrix: $path line $number gives its reason in fewer than three words"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# Pick the accuracy rows of a pending list
#
# An accuracy gate never stands on the pending list. A row is one when its
# key names the configuration (NAME, NAME-VARIANT or a pattern that matches
# NAME) and its check or item names an accuracy row, or is a pattern that
# covers one. Rows under other names are the project's own notes.
proc ::subrix::commands::accuracy_rows {rows name} {
    variable accuracy_names
    set found {}
    foreach row $rows {
        set fields [split [lindex $row 0] :]
        set owner [lindex $fields 0]
        if {![string match $owner $name] && ![string match $name-* $owner]} {
            continue
        }
        foreach field [lrange $fields 1 end] {
            set covered 0
            foreach accuracy $accuracy_names {
                if {[string match $field $accuracy]} {
                    set covered 1
                }
            }
            if {$covered} {
                lappend found $row
                break
            }
        }
    }
    return $found
}

# Name the command in an error message
#
# Messages raised deep inside a step may name an internal procedure or no
# command at all, so the called command is put in front unless the message
# already starts with it.
proc ::subrix::commands::named_message {command message} {
    set text $message
    regexp {^subrix: (.*)$} $message -> text
    if {$text ne $command && ![string match "$command\[: \]*" $text]} {
        set text "$command: $text"
    }
    return "subrix: $text"
}

# Call a command of the set
proc ::subrix::commands::call {command args} {
    try {
        return [::subrix::commands::$command {*}$args]
    } on error {message options} {
        return -code error -errorcode [dict get $options -errorcode] [named_message $command $message]
    }
}

# Make the commands visible at the prompt and in flows
foreach command $::subrix::commands::exported {
    interp alias {} ::$command {} ::subrix::commands::call $command
}
unset command
