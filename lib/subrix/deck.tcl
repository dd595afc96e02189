# Cold bench decks and ngspice runs

package require cmdline
package require sha256

namespace eval ::subrix::deck {
    # Kit whose init file every run uses
    variable kit_name ihp-sg13g2

    # Simulator command
    variable ngspice ngspice

    # Cold bench template
    variable cold_template [file join $::subrix::home decks cold_sp.sp]

    # Network deck template and its result files
    variable network_template [file join $::subrix::home decks network_sp.sp]
    variable network_prefix network_y_

    # Result files of the cold bench
    variable leak_file cold_leak.txt
    variable stop_file cold_stop.txt
    variable y_prefix cold_y_

    # Columns of the cold bench's files
    #
    # wrdata writes the scale before every vector. A real vector takes two
    # columns and a complex one three (scale, real part, imaginary part).
    variable leak_columns 8
    variable stop_columns 4
    variable y_columns 12

    # Wall time of the ngspice process, in whole nanoseconds
    #
    # The job's shell command writes it beside exit_status, so the entry's
    # digests cover it and a warm run still knows the simulator's share.
    variable run_time_file run_time_ns

    # Digests and include lists of files outside the build folder
    variable digest_memory {}
    variable include_memory {}

    # Version lines of the simulator
    variable version_memory {}

    # Expectations of the deck texts read lately
    variable expectation_memory {}

    # Rows of the tables read lately, by column count and then by text
    variable table_memory {}

    # Texts that each memory of recent reads keeps before it is emptied
    variable memory_size 64

    # Log lines that mark a failed or damaged ngspice run
    #
    # ngspice 45 exits with status 0 after most errors inside .control, and it
    # drops a bad netlist line or model parameter with only a warning, so
    # the log is read as well as the exit status. A good run on the kit
    # prints "The temperature limiting function received NaN" and notes on
    # gmin stepping, and neither is matched here.
    variable log_patterns {
        {\merror\M}
        {expression err}
        {undefined parameter}
        {cannot compute substitute}
        {can't find}
        {could not find}
        {couldn't be loaded}
        {too (few|many) parameters}
        {unknown subckt}
        {simulation interrupted}
        {simulation\(s\) aborted}
        {no simulations run}
        {solution failed}
        {operating point failed}
        {timestep too small}
        {singular matrix}
        {stepping failed}
        {model issue}
        {unrecognized parameter}
        {\mignored\M}
        {checkvalid}
        {\mfatal\M}
    }
}

# Give the SHA-256 of a deck text
proc ::subrix::deck::text_key {text} {
    return [::sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Give the memory key of a file
#
# Files outside the build folder, such as the kit's model files, never
# change during a run, so their digests and include lists are kept for the
# life of the process, keyed by path, size and time. Files under the build
# folder get an empty key and are read again each time, because the flow
# rewrites them. So does a file changed within the last two seconds, because
# a file rewritten within the second of its last change keeps its time stamp.
proc ::subrix::deck::memory_key {path} {
    set absolute [file normalize $path]
    set build [file normalize $::subrix::text::build_dir]
    if {[string first $build/ $absolute] == 0} {
        return {}
    }
    set time [file mtime $path]
    if {[clock seconds] <= $time + 1} {
        return {}
    }
    return [list $absolute [file size $path] $time]
}

# Name the SHA-256 code that this process runs
#
# Without tcllib's compiled accelerators every digest runs in pure Tcl,
# which slows each trial deck, so the run time report names it.
proc ::subrix::deck::hash_implementation {} {
    if {[info exists ::sha2::accel(critcl)] && $::sha2::accel(critcl)} {
        return "tcllib critcl accelerator"
    }
    return "pure Tcl"
}

# Give what a command makes of a file, from memory where it may be kept
#
# Memory names one of the memories of this namespace, and the command takes
# the path as its last word.
proc ::subrix::deck::remembered {memory path command} {
    variable $memory
    set key [memory_key $path]
    if {$key ne {} && [dict exists [set $memory] $key]} {
        return [dict get [set $memory] $key]
    }
    set value [{*}$command $path]
    if {$key ne {}} {
        dict set $memory $key $value
    }
    return $value
}

# Give the SHA-256 of a file
proc ::subrix::deck::file_digest {path} {
    return [remembered digest_memory $path {::sha2::sha256 -hex -filename}]
}

# Quote a word for sh
proc ::subrix::deck::shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

# Fill a template
proc ::subrix::deck::render {template mapping} {
    if {![file isfile $template]} {
        error "subrix: deck template $template does not exist"
    }
    if {[catch {dict size $mapping}]} {
        error "subrix: mapping for template $template is not a dict"
    }
    set text [::subrix::text::read_text $template]

    # Match placeholders and keys both ways
    set placeholders [lsort -unique [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $text]]
    set pairs {}
    dict for {name value} $mapping {
        if {"@$name@" ni $placeholders} {
            error "subrix: mapping key '$name' has no placeholder @$name@ in template $template"
        }
        lappend pairs @$name@ $value
    }
    foreach placeholder $placeholders {
        if {![dict exists $mapping [string trim $placeholder @]]} {
            error "subrix: placeholder $placeholder of template $template has no value"
        }
    }

    # Substitute in one pass
    #
    # A value that happens to hold @NAME@ text is never substituted again.
    return [string map $pairs $text]
}

# Find the kit's init file
proc ::subrix::deck::spiceinit_path {} {
    variable kit_name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "subrix: PDK_ROOT is not set, so the init file of kit '$kit_name' cannot be found"
    }
    set path [file normalize [file join $::env(PDK_ROOT) $kit_name libs.tech ngspice .spiceinit]]
    if {![file isfile $path]} {
        error "subrix: init file $path of kit '$kit_name' does not exist"
    }
    return $path
}

# Find the simulator
proc ::subrix::deck::ngspice_path {} {
    variable ngspice
    set found [auto_execok $ngspice]
    if {$found eq ""} {
        error "subrix: simulator '$ngspice' is not on PATH"
    }
    return [lindex $found 0]
}

# Give the simulator's version line
#
# ngspice -v opens with a row of stars, so the first line that names
# ngspice is taken. The line is kept by the program's memory key, because
# every trial deck names it and one call takes about 5 ms.
proc ::subrix::deck::ngspice_version {} {
    return [remembered version_memory [ngspice_path] ::subrix::deck::run_version]
}

# Ask the simulator for its version line
proc ::subrix::deck::run_version {program} {
    if {[catch {exec $program -v} output]} {
        error "subrix: '$program -v' failed: $output"
    }
    foreach line [split $output \n] {
        set line [string trim $line " *\t\r"]
        if {[regexp {^ngspice-\S+} $line]} {
            return $line
        }
    }
    error "subrix: '$program -v' printed no version line"
}

# List the files a netlist file pulls in
#
# Gives pairs of line number and path as written. A .lib line with one word
# opens a section and pulls in nothing.
proc ::subrix::deck::included_files {path} {
    return [remembered include_memory $path ::subrix::deck::scan_includes]
}

# Read the include cards of one file
proc ::subrix::deck::scan_includes {path} {
    set found {}
    set number 0
    foreach line [split [::subrix::text::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {![regexp -nocase {^\.(include|inc|lib)\s+(.*)$} $line -> card rest]} {
            continue
        }
        set rest [string trim $rest]

        # Take a quoted or a bare file name
        if {![regexp {^"([^"]*)"\s*(.*)$} $rest -> name tail]
                && ![regexp {^'([^']*)'\s*(.*)$} $rest -> name tail]
                && ![regexp {^(\S+)\s*(.*)$} $rest -> name tail]} {
            error "subrix: $path line $number has a $card card without a file name"
        }

        # Skip section headers
        if {[string equal -nocase $card lib] && [string trim $tail] eq ""} {
            continue
        }
        lappend found $number $name
    }
    return $found
}

# Walk the include tree of one file
proc ::subrix::deck::digest_walk {path seenVar linesVar} {
    upvar 1 $seenVar seen $linesVar lines
    if {[dict exists $seen $path]} {
        return
    }
    dict set seen $path 1
    lappend lines "* sha256 [file_digest $path] $path"

    # Follow every include of the file
    #
    # Includes in every section are followed, not only in the section a
    # deck reads, so a change anywhere in a read file changes the key.
    foreach {number name} [included_files $path] {
        set child [file normalize [file join [file dirname $path] $name]]
        if {![file isfile $child]} {
            error "subrix: $path line $number includes $name, but $child does not exist"
        }
        digest_walk $child seen lines
    }
}

# Give the digest lines of a deck's inputs
proc ::subrix::deck::digest_lines {paths} {
    if {[llength $paths] == 0} {
        error "subrix: digest_lines needs at least one file"
    }
    set seen [dict create]
    set lines {}
    foreach path $paths {
        set path [file normalize $path]
        if {![file isfile $path]} {
            error "subrix: deck input $path does not exist"
        }
        digest_walk $path seen lines
    }

    # Add the simulator and its init file
    lappend lines "* simulator [ngspice_version]"
    set init [spiceinit_path]
    lappend lines "* sha256 [file_digest $init] $init"
    return $lines
}

# Write a number for a deck
#
# Tcl's shortest round-trip form is used, and zero is written as 0 so that
# -0.0 never reaches a deck.
proc ::subrix::deck::number_text {value} {
    if {$value == 0} {
        return 0
    }
    set text [expr {double($value)}]
    if {[string match *.0 $text]} {
        set text [string range $text 0 end-2]
    }
    return $text
}

# Check a real number
proc ::subrix::deck::real_value {option value {deck cold_deck}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "subrix: $deck $option '$value' is not a finite number"
    }
    return $value
}

# Build the cold bench deck
proc ::subrix::deck::cold_deck {args} {
    variable cold_template
    variable leak_file
    variable stop_file
    variable y_prefix
    variable leak_columns
    variable stop_columns
    variable y_columns

    # Read the options
    set known {header.arg netlists.arg device.arg biases.arg fstart.arg fstop.arg
        ppd.arg leak.arg title.arg}
    set options [dict create fstart 1e8 fstop 1e11 ppd 20 leak 1e-9 \
        title "Subrix cold bench"]
    set words $args
    while {[set status [cmdline::getopt words $known name value]] != 0} {
        if {$status < 0} {
            error "subrix: cold_deck: $value (known options: -header, -netlists,\
                -device, -biases, -fstart, -fstop, -ppd, -leak, -title)"
        }
        dict set options $name $value
    }
    if {[llength $words] > 0} {
        error "subrix: cold_deck has stray arguments '$words'"
    }
    foreach name {header netlists device biases} {
        if {![dict exists $options $name]} {
            error "subrix: cold_deck needs option -$name"
        }
    }
    dict with options {}

    # Check the files
    #
    # An empty netlist list places a kit subcircuit that the header loads.
    if {$header eq "" || ![file isfile $header]} {
        error "subrix: cold_deck -header '$header' is not a file"
    }
    foreach path [list $header {*}$netlists] {
        if {![file isfile $path]} {
            error "subrix: cold_deck input '$path' is not a file"
        }
        if {[regexp {["\n]} $path]} {
            error "subrix: cold_deck input '$path' holds a quote or a line break"
        }
    }

    # Check the device and the title
    if {[string trim $device] eq "" || [regexp {[\n\r]} $device]} {
        error "subrix: cold_deck -device must be one non-empty line, not '$device'"
    }
    if {[string trim $title] eq "" || [regexp {[\n\r]} $title]} {
        error "subrix: cold_deck -title must be one non-empty line, not '$title'"
    }

    # Check the biases
    if {[llength $biases] == 0} {
        error "subrix: cold_deck -biases is empty"
    }
    set seen {}
    foreach vsc $biases {
        real_value -biases $vsc
        if {$vsc > 0} {
            error "subrix: cold_deck bias Vsc = $vsc V is positive (the collector\
                carries +|Vsc|, so every Vsc is 0 or negative)"
        }
        set text [number_text $vsc]
        if {$text in $seen} {
            error "subrix: cold_deck bias Vsc = $vsc V appears twice"
        }
        lappend seen $text
    }

    # Check the frequency grid
    real_value -fstart $fstart
    real_value -fstop $fstop
    if {$fstart <= 0} {
        error "subrix: cold_deck -fstart $fstart is not positive"
    }
    if {$fstart >= $fstop} {
        error "subrix: cold_deck -fstart $fstart is not below -fstop $fstop"
    }
    if {![string is integer -strict $ppd] || $ppd < 1} {
        error "subrix: cold_deck -ppd '$ppd' is not a positive integer"
    }
    real_value -leak $leak
    if {$leak <= 0} {
        error "subrix: cold_deck -leak $leak is not positive"
    }

    # Count the frequency points
    if {[catch {sweep_rows $fstart $fstop $ppd} rows]} {
        error "subrix: cold_deck $rows"
    }

    # Write the comment lines
    set count [llength $biases]
    set comments [list \
        "* Generated by subrix $::subrix::version deck.tcl from decks/cold_sp.sp. This file is generated."]
    lappend comments {*}[digest_lines [list $header {*}$netlists]]
    lappend comments "* leak $leak_file $count $leak_columns $stop_file $stop_columns"
    for {set index 1} {$index <= $count} {incr index} {
        lappend comments "* expect $y_prefix$index.txt $rows $y_columns"
    }

    # Write the bias lists
    set collector {}
    set vsc_values {}
    set indexes {}
    set index 0
    foreach vsc $biases {
        lappend collector [number_text [expr {-double($vsc)}]]
        lappend vsc_values [number_text $vsc]
        lappend indexes [incr index]
    }

    # Fill the template
    set includes {}
    foreach path $netlists {
        lappend includes ".include \"[file normalize $path]\""
    }
    return [render $cold_template [dict create \
        TITLE $title \
        COMMENTS [join $comments \n] \
        HEADER [file normalize $header] \
        NETLIST_INCLUDES [join $includes \n] \
        DEVICE $device \
        COLLECTOR_VOLTS [join $collector] \
        VSC_VALUES [join $vsc_values] \
        BIAS_INDEXES [join $indexes] \
        LEAK_LIMIT [number_text $leak] \
        LEAK_FILE $leak_file \
        STOP_FILE $stop_file \
        Y_PREFIX $y_prefix \
        PPD $ppd \
        FSTART [number_text $fstart] \
        FSTOP [number_text $fstop]]]
}

# Read the expectation lines of a deck
#
# Gives a dict with leak (file, rows, columns, stop file, stop columns, or
# empty) and expect (a list of file, rows and columns). A fresh run's deck
# is read when the run is checked and again for its results, so the lines
# of the latest texts are kept.
proc ::subrix::deck::expectations {text where} {
    variable expectation_memory
    variable memory_size
    if {![dict exists $expectation_memory $text]} {
        if {[dict size $expectation_memory] >= $memory_size} {
            set expectation_memory {}
        }
        dict set expectation_memory $text [read_expectations $text $where]
    }
    return [dict get $expectation_memory $text]
}

# Parse the expectation lines of a deck
proc ::subrix::deck::read_expectations {text where} {
    set leak {}
    set expect {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number == 1 || ![regexp {^\* (leak|expect) } $line]} {
            continue
        }
        if {[regexp {^\* leak (\S+) ([0-9]+) ([0-9]+) (\S+) ([0-9]+)$} $line -> \
                file rows columns stop stop_columns]} {
            if {$leak ne ""} {
                error "subrix: $where line $number is a second leak line"
            }
            set leak [list $file $rows $columns $stop $stop_columns]
            set names [list $file $stop]
        } elseif {[regexp {^\* expect (\S+) ([0-9]+) ([0-9]+)$} $line -> file rows columns]} {
            lappend expect [list $file $rows $columns]
            set names [list $file]
        } else {
            error "subrix: $where line $number is a malformed expectation: $line"
        }
        foreach name $names {
            if {[file tail $name] ne $name || $name in {. ..}} {
                error "subrix: $where line $number names '$name', which is not a plain file name"
            }
        }
    }
    if {$leak eq "" && [llength $expect] == 0} {
        error "subrix: $where declares no result files"
    }
    return [dict create leak $leak expect $expect]
}

# Read a table of numbers
#
# Every row must hold the given number of fields, and each field must be a
# finite decimal number. Gives the rows as lists of the fields as written.
proc ::subrix::deck::read_table {path columns} {
    variable table_memory
    variable memory_size
    if {![string is integer -strict $columns] || $columns < 1} {
        error "subrix: read_table needs a positive count of columns, not '$columns'"
    }
    if {![file isfile $path]} {
        error "subrix: $path does not exist"
    }
    set text [::subrix::text::read_text $path]
    if {[dict exists $table_memory $columns $text]} {
        return [dict get $table_memory $columns $text]
    }
    set rows [table_rows $path $text $columns]

    # Keep the rows of the latest texts
    #
    # A fresh run's tables are checked before the run is cached and read
    # again for its results, so the rows are kept by text. The memory is
    # emptied when it holds memory_size texts, which bounds it.
    if {[dict exists $table_memory $columns]
            && [dict size [dict get $table_memory $columns]] >= $memory_size} {
        dict unset table_memory $columns
    }
    dict set table_memory $columns $text $rows
    return $rows
}

# Split the text of a table into checked rows
#
# One expression judges the whole text, because Tcl's exact parse of a
# 16-digit number takes about 2 us and a trial run's tables hold some 4400
# of them. The numbers are parsed later where they are used. A text that
# fails, or that holds a field which may lie past the largest double, is
# taken apart line by line and field by field.
proc ::subrix::deck::table_rows {path text columns} {
    set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set blank {[ \t\r]}
    set line_pattern "${blank}*${number_pattern}"
    if {$columns > 1} {
        append line_pattern "(?:${blank}+${number_pattern}){[expr {$columns - 1}]}"
    }
    append line_pattern "${blank}*\n"
    set body $text
    if {[string index $body end] ne "\n"} {
        append body \n
    }

    # Take the whole text at once
    #
    # A field with an exponent of three digits or a run of 255 digits may
    # lie past the largest double, which Tcl reads as infinite, so such a
    # text goes to the field check.
    if {![regexp {[eE][-+]?[0-9]{3}|[0-9]{255}} $body]
            && [regexp "^(?:$line_pattern)+\$" $body]} {
        set rows {}
        foreach line [split [string range $body 0 end-1] \n] {
            lappend rows [string trim $line]
        }
        return $rows
    }

    # Check each line and field
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "subrix: $path is empty"
    }
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        table_fields $path $number $line $columns
        if {![regexp "^$line_pattern\$" "$line\n"]} {
            error "subrix: $path line $number does not parse as a row of $columns numbers"
        }
        lappend rows [string trim $line]
    }
    return $rows
}

# Check the fields of one line of a table
#
# Gives the fields, or stops with the first problem of the line.
proc ::subrix::deck::table_fields {path number line columns} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        error "subrix: $path line $number is blank"
    }
    if {[llength $fields] != $columns} {
        error "subrix: $path line $number has [llength $fields] columns, expected $columns"
    }
    set column 0
    foreach field $fields {
        incr column
        if {[regexp -nocase {nan|inf} $field]} {
            error "subrix: $path line $number column $column is not finite ($field)"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
            error "subrix: $path line $number column $column is not a number ($field)"
        }
        if {abs(double($field)) == Inf} {
            error "subrix: $path line $number column $column is not finite ($field)"
        }
    }
    return $fields
}

# Read one wrdata file of complex vectors
#
# Gives a dict with scale (one value a row) and vectors (one list of
# {re im} pairs a vector).
proc ::subrix::deck::read_wrdata {path ncomplex} {
    if {![string is integer -strict $ncomplex] || $ncomplex < 1} {
        error "subrix: read_wrdata needs a positive count of complex vectors, not '$ncomplex'"
    }
    set rows [read_table $path [expr {3 * $ncomplex}]]

    # Split the rows into vectors
    set scale {}
    for {set vector 0} {$vector < $ncomplex} {incr vector} {
        set points($vector) {}
    }
    set number 0
    foreach row $rows {
        incr number
        set first [lindex $row 0]
        set vector 0
        foreach {point re im} $row {
            if {$point ne $first} {
                error "subrix: $path line $number has scale $point for vector\
                    [expr {$vector + 1}] against $first for vector 1"
            }
            lappend points($vector) [list $re $im]
            incr vector
        }
        lappend scale $first
    }
    set vectors {}
    for {set vector 0} {$vector < $ncomplex} {incr vector} {
        lappend vectors $points($vector)
    }
    return [dict create scale $scale vectors $vectors]
}

# Check the result files of a run
#
# Gives an empty string when every file matches the deck, or the first
# problem found.
proc ::subrix::deck::check_results {folder expected} {
    set stopped 0

    # Read the leak file first
    set leak [dict get $expected leak]
    if {$leak ne ""} {
        lassign $leak file rows columns stop stop_columns
        if {[catch {read_table [file join $folder $file] $columns} found]} {
            return $found
        }
        if {[file exists [file join $folder $stop]]} {
            set stopped 1
            if {[catch {read_table [file join $folder $stop] $stop_columns} stop_rows]} {
                return $stop_rows
            }
            if {[llength $stop_rows] != 1} {
                return "[file join $folder $stop] has [llength $stop_rows] rows, expected 1"
            }
            if {[llength $found] > $rows} {
                return "[file join $folder $file] has [llength $found] rows, expected at most $rows"
            }
        } elseif {[llength $found] != $rows} {
            return "[file join $folder $file] has [llength $found] rows, expected $rows\
                (the file ends at line [llength $found])"
        }
    }

    # Check the files of an unstopped run
    foreach entry [dict get $expected expect] {
        lassign $entry file rows columns
        set path [file join $folder $file]
        if {$stopped} {
            if {[file exists $path]} {
                return "$path exists although the sweep stopped on leakage"
            }
            continue
        }
        if {[catch {read_table $path $columns} found]} {
            return $found
        }
        if {[llength $found] != $rows} {
            return "$path has [llength $found] rows, expected $rows\
                (the file ends at line [llength $found])"
        }
    }
    return ""
}

# Scan the log of a run
#
# Gives a dict with problem (empty for a clean log) and accepted, a list of
# {warning start end} line numbers, one for each singular-matrix warning
# that the log may hold.
#
# A singular-matrix warning is accepted only inside a block of dynamic gmin
# stepping that ngspice reports completed, with no other warning or error in
# it. At hbt_bcs one step of that homotopy meets a singular matrix at the
# internal base node before the stepping completes, and the op is then
# judged by its result as every run is. A block's lines go to stderr and
# may share a line with unflushed stdout, so they are matched at the end.
proc ::subrix::deck::scan_log {path} {
    variable log_patterns
    set result [dict create problem {} accepted {}]
    if {![file isfile $path]} {
        dict set result problem "ngspice left no log at $path"
        return $result
    }
    set name [file tail $path]
    set block 0
    set warning 0
    set accepted {}
    set number 0
    foreach line [split [::subrix::text::read_text $path] \n] {
        incr number

        # Skip the echoed title
        if {[string match "Circuit: *" $line]} {
            continue
        }

        # Open a stepping block
        if {[regexp {Note: Starting dynamic gmin stepping\s*$} $line]} {
            if {$block} {
                dict set result problem "$name line $number starts dynamic gmin stepping\
                    inside the block of line $block"
                return $result
            }
            set block $number
            set warning 0
            continue
        }

        # Close a completed block
        if {[regexp {Note: Dynamic gmin stepping completed\s*$} $line]} {
            if {!$block} {
                dict set result problem "$name line $number ends dynamic gmin stepping\
                    that never started"
                return $result
            }
            if {$warning} {
                lappend accepted [list $warning $block $number]
            }
            set block 0
            continue
        }

        # Keep the first singular matrix of a block
        if {$block && !$warning && [regexp -nocase {^\s*warning: singular matrix\M} $line]} {
            set warning $number
            continue
        }

        # Refuse a failed block, and any other warning or error inside one
        if {$block && [regexp -nocase {\m(warning|error)\M} $line]} {
            if {[regexp {Dynamic gmin stepping failed\s*$} $line]} {
                dict set result problem "$name line $number reports that the gmin stepping block\
                    of line $block failed: [string trim $line]"
            } elseif {$warning} {
                dict set result problem "$name line $number reports a second warning in the\
                    gmin stepping block of line $block: [string trim $line]"
            } else {
                dict set result problem "$name line $number reports an error in the gmin\
                    stepping block of line $block: [string trim $line]"
            }
            return $result
        }

        # Match the error lines
        foreach pattern $log_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                dict set result problem "$name line $number reports an error: [string trim $line]"
                return $result
            }
        }
    }

    # Refuse a block that never ends
    if {$block} {
        dict set result problem "$name line $block starts dynamic gmin stepping that never completes"
        return $result
    }
    dict set result accepted $accepted
    return $result
}

# Check the log of a run
proc ::subrix::deck::check_log {path} {
    return [dict get [scan_log $path] problem]
}

# Check a deck's inputs against its digest lines
#
# A deck text rendered before a kit or netlist file changed still carries
# the old digests, and its results would be cached under a key that names
# files ngspice never read, so such a deck is refused before it runs.
proc ::subrix::deck::check_digests {text name} {
    foreach line [split $text \n] {
        if {![regexp {^\* sha256 ([0-9a-f]{64}) (.+)$} $line -> digest path]} {
            continue
        }
        if {![file isfile $path]} {
            error "subrix: deck '$name' reads $path, which no longer exists"
        }
        if {[file_digest $path] ne $digest} {
            error "subrix: deck '$name' was rendered against another version of $path\
                (render the deck again)"
        }
    }
}

# Check a finished run
proc ::subrix::deck::check_run {folder} {
    set problems {}

    # Read the exit status
    set status_path [file join $folder exit_status]
    if {![file isfile $status_path]} {
        lappend problems "ngspice left no exit status in $status_path"
    } else {
        set status [string trim [::subrix::text::read_text $status_path]]
        if {$status ne "0"} {
            lappend problems "ngspice exited with status $status"
        }
    }

    # Scan the log
    set log_problem [check_log [file join $folder ngspice.log]]
    if {$log_problem ne ""} {
        lappend problems $log_problem
    }

    # Read the run time
    if {[catch {run_time $folder} problem]} {
        lappend problems [regsub {^subrix: } $problem {}]
    }
    if {[llength $problems] > 0} {
        return [join $problems {, and }]
    }

    # Check the result files
    set deck [file join $folder deck.sp]
    if {[catch {expectations [::subrix::text::read_text $deck] $deck} expected]} {
        return $expected
    }
    return [check_results $folder $expected]
}

# Read the ngspice run time of a run folder or a cache folder
#
# Gives the wall time of the ngspice process in seconds.
proc ::subrix::deck::run_time {folder} {
    variable run_time_file
    set path [file join $folder $run_time_file]
    if {![file isfile $path]} {
        error "subrix: $path does not exist, so the ngspice run time of the deck is unknown"
    }
    set text [::subrix::text::read_text $path]
    if {![regexp {^(0|[1-9][0-9]{0,17})\n?$} $text -> nanoseconds]} {
        error "subrix: $path holds '[::subrix::text::name_text [string range $text 0 39]]', not a whole\
            number of nanoseconds"
    }
    return [expr {[scan $nanoseconds %lld] / 1e9}]
}

# Give the header file of a run
#
# Takes the run variables kit, corner, temperature, header and build.
# Without a header from signoff, the run writes its own: the kit's corner
# section and the temperature.
proc ::subrix::deck::header_file {vars} {
    if {[dict get $vars header] ne {}} {
        return [file normalize [dict get $vars header]]
    }
    set corner_file [::subrix::kit::corner_lib [dict get $vars kit]]
    set section [::subrix::kit::section_name [dict get $vars corner]]
    set path [file normalize [file join [dict get $vars build] work [dict get $vars corner] header.sp]]
    set text "* Subrix corner header, generated by subrix $::subrix::version\n"
    append text ".lib $corner_file $section\n.temp [dict get $vars temperature]\n"
    if {![file isfile $path] || [::subrix::text::read_text $path] ne $text} {
        ::subrix::text::text_file $path $text
    }
    return $path
}

# Build the cold deck of one device line on a bench
#
# Takes the bench's settings as define_bench keeps them.
proc ::subrix::deck::bench_deck {settings header netlists device biases title} {
    return [cold_deck -header $header -netlists $netlists \
        -device $device -biases $biases -fstart [dict get $settings fstart] \
        -fstop [dict get $settings fstop] -ppd [dict get $settings ppd] -title $title]
}

# Name the subcircuit that the sign-off cell wraps
#
# The cell netlist, or a file that it includes, holds one .subckt of the
# cell with one instance line, whose last word before its parameters is the
# wrapped subcircuit. signoff gives a netlist that only includes the cells.
proc ::subrix::deck::wrapped_subckt {path cell} {
    set found {}
    foreach line [netlist_lines $path {}] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {[info exists inside] && $inside && [regexp -nocase {^\s*x\S*\s} $line]} {
            set words [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $line] =]
            lappend found [lindex $words end]
        }
    }
    if {[llength $found] != 1} {
        error "subrix: cell $cell of $path must place exactly one subcircuit, found\
            [llength $found][expr {[llength $found] > 0 ? " ([join $found {, }])" : {}}]"
    }
    return [lindex $found 0]
}

# Read a netlist with the files that it includes
#
# Each .include line gives way to the lines of its file, read relative to
# the including file. A file that includes itself again is an error.
proc ::subrix::deck::netlist_lines {path seen} {
    set path [file normalize $path]
    if {$path in $seen} {
        error "subrix: netlist $path includes itself through [join $seen { and }]"
    }
    set lines {}
    foreach line [::subrix::text::read_lines $path "cell netlist"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines {*}[netlist_lines $included [concat $seen [list $path]]]
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Format a number as ngspice writes it
proc ::subrix::deck::written_form {value} {
    return [format %.15e $value]
}

# Read a cold run's results
#
# Gives a dict with leak (a list of {vsc current_A} in sweep order up to the
# stop), stopped (0 or 1), stop_vsc (empty unless stopped), leak_max_A and
# leak_limit_A. A run that did not stop also gives freq (a list of Hz) and y
# (a dict from each element of biases to a dict of y11, y12, y21 and y22,
# each a list of {re im} pairs in siemens, one a frequency).
proc ::subrix::deck::read_cold {folder biases} {
    variable leak_file
    variable stop_file
    variable y_prefix
    variable leak_columns
    variable stop_columns
    variable y_columns

    if {[llength $biases] == 0} {
        error "subrix: read_cold needs a bias list"
    }
    foreach vsc $biases {
        if {![string is double -strict $vsc] || [regexp -nocase {nan|inf} $vsc]} {
            error "subrix: read_cold bias '$vsc' is not a finite number"
        }
    }
    set deck [file join $folder deck.sp]
    if {![file isfile $deck]} {
        error "subrix: $deck does not exist"
    }
    set expected [expectations [::subrix::text::read_text $deck] $deck]
    set leak_line [dict get $expected leak]
    if {$leak_line eq ""} {
        error "subrix: $deck has no leak line, so it is not a cold bench deck"
    }
    lassign $leak_line file count columns stop stop_count
    if {$file ne $leak_file || $stop ne $stop_file || $columns != $leak_columns
            || $stop_count != $stop_columns} {
        error "subrix: $deck leak line does not match the cold bench ($leak_line)"
    }
    if {$count != [llength $biases]} {
        error "subrix: $deck sweeps $count biases, but [llength $biases] were given"
    }
    if {[llength [lsort -unique -real $biases]] != [llength $biases]} {
        error "subrix: read_cold bias list '$biases' holds a bias twice"
    }

    # Read the leak rows in sweep order
    set leak_path [file join $folder $leak_file]
    set rows [read_table $leak_path $leak_columns]
    set stop_path [file join $folder $stop_file]
    set stopped [file exists $stop_path]
    if {[llength $rows] > [llength $biases]
            || (!$stopped && [llength $rows] != [llength $biases])} {
        error "subrix: $leak_path has [llength $rows] rows for [llength $biases] biases\
            (the file ends at line [llength $rows])"
    }
    set leak {}
    set leak_max ""
    set limit ""
    set number 0
    foreach row $rows vsc [lrange $biases 0 [llength $rows]-1] {
        incr number
        lassign $row scale1 icollector scale2 ibase scale3 current scale4 row_limit

        # Match the bias and the scale columns
        foreach scale [list $scale1 $scale2 $scale3 $scale4] {
            if {[written_form $scale] ne [written_form $vsc]} {
                error "subrix: $leak_path line $number is for Vsc = $scale V, expected $vsc V"
            }
        }

        # Check the largest current and the limit
        set largest [expr {max(abs($icollector), abs($ibase))}]
        if {$largest != $current} {
            error "subrix: $leak_path line $number gives $current A as the largest\
                current of $icollector A and $ibase A"
        }
        if {$limit eq ""} {
            set limit $row_limit
        } elseif {$row_limit != $limit} {
            error "subrix: $leak_path line $number has limit $row_limit A, line 1 has $limit A"
        }
        if {$current > $limit && ($number < [llength $rows] || !$stopped)} {
            error "subrix: $leak_path line $number exceeds the limit of $limit A,\
                but the sweep did not stop there"
        }
        if {$leak_max eq "" || $current > $leak_max} {
            set leak_max $current
        }
        lappend leak [list $vsc $current]
    }
    set result [dict create leak $leak stopped $stopped stop_vsc "" \
        leak_max_A $leak_max leak_limit_A $limit]

    # Check the stop record
    if {$stopped} {
        set stop_rows [read_table $stop_path $stop_columns]
        if {[llength $stop_rows] != 1} {
            error "subrix: $stop_path has [llength $stop_rows] rows, expected 1"
        }
        lassign [lindex $stop_rows 0] scale current scale_limit stop_limit
        lassign [lindex $leak end] vsc last
        if {[written_form $scale] ne [written_form $vsc] || $current != $last
                || $stop_limit != $limit || !($current > $limit)} {
            error "subrix: $stop_path line 1 does not match the last row of $leak_path"
        }
        dict set result stop_vsc $vsc

        # Refuse admittances from a stopped sweep
        set stray [glob -nocomplain -directory $folder $y_prefix*]
        if {[llength $stray] > 0} {
            error "subrix: [lindex $stray 0] exists although the sweep stopped on leakage"
        }
        return $result
    }

    # Read the admittances of every bias
    set rows_line [dict create]
    foreach entry [dict get $expected expect] {
        lassign $entry name rows columns
        if {$columns != $y_columns} {
            error "subrix: $deck expects $columns columns in $name, the cold bench writes $y_columns"
        }
        dict set rows_line $name $rows
    }
    set frequencies ""
    set y [dict create]
    set index 0
    foreach vsc $biases {
        incr index
        set name $y_prefix$index.txt
        set path [file join $folder $name]
        if {![dict exists $rows_line $name]} {
            error "subrix: $deck has no expectation for $name"
        }
        set data [read_wrdata $path 4]
        set scale [dict get $data scale]
        if {[llength $scale] != [dict get $rows_line $name]} {
            error "subrix: $path has [llength $scale] rows, expected\
                [dict get $rows_line $name] (the file ends at line [llength $scale])"
        }
        if {$frequencies eq ""} {
            set frequencies $scale
            set first_path $path
        } elseif {$scale ne $frequencies} {
            set line 1
            foreach point $scale reference $frequencies {
                if {$point ne $reference} {
                    break
                }
                incr line
            }
            error "subrix: $path line $line has frequency $point Hz against\
                $reference Hz in $first_path"
        }
        set values [dict create]
        foreach name {y11 y12 y21 y22} vector [dict get $data vectors] {
            dict set values $name $vector
        }
        dict set y $vsc $values
    }
    dict set result freq $frequencies
    dict set result y $y
    return $result
}

# Count the frequencies of a dec sweep
#
# ngspice's point count for a sweep that does not end on a grid point
# depends on its internal round-off, so such a sweep is refused and the
# count is then exact. Gives the number of frequencies.
proc ::subrix::deck::sweep_rows {fstart fstop ppd} {
    set steps [expr {$ppd * log10(double($fstop) / $fstart)}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-9 * $whole} {
        error "the sweep from $fstart to $fstop Hz at $ppd points a decade does not end\
            on a grid point ([format %.6g $steps] steps)"
    }
    return [expr {$whole + 1}]
}

# Give the frequencies of a dec sweep
#
# Each is fstart times 10 to the power of its step over ppd, and the last
# is fstop itself. ngspice builds its sweep by repeated multiplication, so
# its last point can fall short of fstop by a few parts in 1e15, and a grid
# taken from it would refuse a lookup at fstop.
proc ::subrix::deck::sweep_frequencies {fstart fstop ppd} {
    set rows [sweep_rows $fstart $fstop $ppd]
    set frequencies {}
    for {set step 0} {$step < $rows - 1} {incr step} {
        lappend frequencies [expr {double($fstart) * 10.0 ** (double($step) / $ppd)}]
    }
    lappend frequencies [expr {double($fstop)}]
    return $frequencies
}

# Build the Nx guard deck of a written view
#
# The deck places the view with an Nx other than its own, and a view that
# holds its geometry must make ngspice stop on its guard resistor.
proc ::subrix::deck::guard_deck {header view device nx} {
    foreach path [list $header $view] {
        if {![file isfile $path]} {
            error "subrix: guard_deck input '$path' is not a file"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $device]} {
        error "subrix: guard_deck device '$device' cannot name a subcircuit"
    }
    if {![string is double -strict $nx] || !($nx > 0) || $nx == Inf} {
        error "subrix: guard_deck Nx '$nx' is not a positive number"
    }
    return [render [file join $::subrix::home decks nx_guard.sp] [dict create \
        TITLE "Subrix Nx guard check of $device with Nx = $nx" \
        COMMENTS "* Generated by subrix $::subrix::version deck.tcl from decks/nx_guard.sp. This file is generated." \
        HEADER [file normalize $header] \
        VIEW [file normalize $view] \
        DEVICE $device \
        NX [number_text $nx]]]
}

# Run one guard deck in a fresh folder
#
# The run is expected to stop with an error, so it bypasses the cache and
# the checks of run_batch. Gives the exit status of ngspice.
proc ::subrix::deck::run_guard {folder text} {
    variable kit_name
    set program [ngspice_path]
    set init [spiceinit_path]
    file delete -force $folder
    file mkdir $folder
    ::subrix::text::write_text [file join $folder deck.sp] $text
    file copy $init [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=$kit_name OMP_NUM_THREADS=1 PDK_ROOT=$::env(PDK_ROOT) \
                $program -b deck.sp > ngspice.log 2>@1
        }]
    } finally {
        cd $here
    }
    return $status
}

# Judge the log of a guard run
#
# Gives refused when ngspice stopped on the view's guard resistor and
# accepted when the run had no error at all. Any other log is an error,
# because it decides nothing.
proc ::subrix::deck::guard_outcome {path status guard} {
    if {![file isfile $path]} {
        error "subrix: the guard run left no log at $path"
    }
    set log [::subrix::text::read_text $path]
    set element [string map {. \\.} [string tolower "r.xguard.r$guard"]]
    if {[regexp -nocase -line "^\\s*$element\\s+xguard\\.\\S+\\s+0\\s+inf\\s*\$" $log]
            && [regexp -nocase {unknown parameter \(inf\)} $log]} {
        return refused
    }
    set problem [check_log $path]
    if {$problem eq {} && $status == 0} {
        return accepted
    }
    if {$problem eq {}} {
        set problem "ngspice exited with status $status and no error line"
    }
    error "subrix: the guard run neither stopped on r$guard nor ran cleanly: $problem"
}

# Build the deck that runs a network view at the points of a table
#
# Takes the view's file and subcircuit, the table's biases and frequencies
# and the run temperature. The collector carries +|Vsc| with the substrate
# grounded, and each bias writes one file of Y11 with a row a frequency.
proc ::subrix::deck::network_deck {network subckt biases frequencies temperature title} {
    variable network_template
    variable network_prefix

    # Check the inputs
    if {![file isfile $network]} {
        error "subrix: network_deck view '$network' is not a file"
    }
    if {[regexp {["\n]} $network]} {
        error "subrix: network_deck view '$network' holds a quote or a line break"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $subckt]} {
        error "subrix: network_deck subcircuit '$subckt' cannot name a subcircuit"
    }
    if {[string trim $title] eq "" || [regexp {[\n\r]} $title]} {
        error "subrix: network_deck title must be one non-empty line, not '$title'"
    }
    real_value -temperature $temperature network_deck
    if {[llength $biases] == 0 || [llength $frequencies] == 0} {
        error "subrix: network_deck needs at least one bias and one frequency"
    }
    foreach vsc $biases {
        real_value -biases $vsc network_deck
        if {$vsc > 0} {
            error "subrix: network_deck bias Vsc = $vsc V is positive, and the network covers reverse bias only"
        }
    }
    if {[llength [lsort -unique -real $biases]] != [llength $biases]} {
        error "subrix: network_deck bias list '$biases' holds a bias twice"
    }
    foreach frequency $frequencies {
        real_value -frequencies $frequency network_deck
        if {!($frequency > 0)} {
            error "subrix: network_deck frequency $frequency Hz is not positive"
        }
    }

    # Write the comment lines
    set count [llength $frequencies]
    set comments [list \
        "* Generated by subrix $::subrix::version deck.tcl from decks/network_sp.sp. This file is generated."]
    lappend comments {*}[digest_lines [list $network]]
    for {set index 1} {$index <= [llength $biases]} {incr index} {
        lappend comments "* expect $network_prefix$index.txt $count 3"
    }

    # Write one sweep of one point a frequency
    set points {}
    set index 0
    foreach vsc $biases {
        incr index
        lappend points "* Vsc = [number_text $vsc] V" "alter vc dc = [number_text [expr {-double($vsc)}]]"
        foreach frequency $frequencies {
            set text [number_text $frequency]
            lappend points "sp lin 1 $text $text" "wrdata $network_prefix$index.txt Y_1_1" "destroy all"
        }
    }
    return [render $network_template [dict create \
        TITLE $title \
        COMMENTS [join $comments \n] \
        NETWORK [file normalize $network] \
        TEMPERATURE [number_text $temperature] \
        SUBCKT $subckt \
        POINTS [join $points \n]]]
}

# Read a network run's results
#
# Gives one list a bias, in the order given, of one {re im} pair of Y11 in
# S a frequency. The frequency column of every file must match the
# frequencies given to 12 digits, since ngspice writes 15.
proc ::subrix::deck::read_network {folder biases frequencies} {
    variable network_prefix
    set deck [file join $folder deck.sp]
    if {![file isfile $deck]} {
        error "subrix: $deck does not exist"
    }
    set expected [expectations [::subrix::text::read_text $deck] $deck]
    if {[llength [dict get $expected expect]] != [llength $biases]} {
        error "subrix: $deck expects [llength [dict get $expected expect]] result files for [llength $biases] biases"
    }
    set results {}
    set index 0
    foreach vsc $biases {
        incr index
        set path [file join $folder $network_prefix$index.txt]
        set data [read_wrdata $path 1]
        set scale [dict get $data scale]
        if {[llength $scale] != [llength $frequencies]} {
            error "subrix: $path has [llength $scale] rows for [llength $frequencies] frequencies\
                (the file ends at line [llength $scale])"
        }
        set line 0
        foreach point $scale frequency $frequencies {
            incr line
            if {!(abs($point - $frequency) <= 1e-12 * abs($frequency))} {
                error "subrix: $path line $line is at $point Hz, expected $frequency Hz"
            }
        }
        lappend results [lindex [dict get $data vectors] 0]
    }
    return $results
}
