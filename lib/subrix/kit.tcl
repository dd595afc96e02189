# Kit reader and card patcher

package require cmdline

namespace eval ::subrix::kit {
    # Mark a kit by its HBT corner file
    variable corner_file [file join libs.tech ngspice models cornerHBT.lib]

    # List the SPICE scale suffixes, longest first
    variable suffixes {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # Allow the functions that mean the same in ngspice and in Tcl expr
    variable functions {
        abs abs sqrt sqrt exp exp log log ln log log10 log10 pow pow
        min min max max sin sin cos cos tan tan sinh sinh cosh cosh tanh tanh
    }

    # Name the card entries and elements that map onto the network
    variable carried_names {cjcp ps ms rs rcx rbp Rsub Csub}

    # Name the further entries the element table needs
    variable table_names {ajs fc cjep rbx}

    # Write the device view at this temperature only
    variable view_temperature 27

    # Name the guard that holds a device view at its own Nx
    variable guard_prefix nx_must_be_
    variable guard_node nx_guard

    # Name the further geometry parameters that a view fixes and guards
    #
    # Each comes with the scale and suffix that write its guard's name. An
    # instance can set El directly, so El is guarded beside le.
    variable fixed_geometry {le {1e-6 u} El {1 {}}}

    # Name the guard that holds a device view at its corner's multipliers
    variable corner_guard_prefix corner_must_be_
    variable corner_guard_node corner_guard

    # Let the guard pass round-off of one part in 1e9
    #
    # The view writes Nx with 15 digits and an instance may give it as an
    # expression, so an exact comparison could refuse the view's own value.
    variable guard_tolerance 1e-9

    # Parsed subcircuits, keyed by their lines, file and first line number
    variable parse_memory {}

    # Parsed name = value pairs of the latest texts, and the written card
    # lines that hold no replaced entry, each emptied at the size below
    variable assignment_memory {}
    variable card_line_memory {}
    variable assignment_memory_size 4096

    # Outside names of the latest subcircuits, keyed by their expressions
    variable outside_memory {}
}

# Find the kit folder
proc ::subrix::kit::root {kit} {
    variable corner_file
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "subrix: PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set pdk_root $::env(PDK_ROOT)

    # List the kits that carry an HBT corner file
    set installed {}
    foreach folder [lsort [glob -nocomplain -types d -directory $pdk_root *]] {
        if {[file isfile [file join $folder $corner_file]]} {
            lappend installed [file tail $folder]
        }
    }

    # Serve only a listed kit
    #
    # Matching against the listing also refuses names that hold a path.
    if {$kit ni $installed} {
        if {[llength $installed] == 0} {
            set listing none
        } else {
            set listing [join $installed {, }]
        }
        error "subrix: kit '$kit' is not installed under $pdk_root\
            (installed kits with an HBT corner file: $listing)"
    }
    return [file normalize [file join $pdk_root $kit]]
}

# Give the kit's HBT corner file
proc ::subrix::kit::corner_lib {kit} {
    variable corner_file
    return [file join [root $kit] $corner_file]
}

# Map a corner to its section
proc ::subrix::kit::section_name {corner} {
    switch -exact -- $corner {
        typ - bcs - wcs {
            return hbt_$corner
        }
        default {
            error "subrix: unknown corner '$corner' (known corners: typ, bcs, wcs)"
        }
    }
}

# Read a text file as lines
#
# The kit's files carry Latin-1 degree signs in comments, so they are read
# byte for byte as ISO 8859-1 and never fail to decode.
proc ::subrix::kit::read_lines {path} {
    if {![file isfile $path]} {
        error "subrix: file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "subrix: cannot open $path: $channel"
    }
    fconfigure $channel -encoding iso8859-1 -translation auto
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Locate a .LIB section in a list of lines
#
# Returns the indexes of the .LIB and .ENDL lines, or an empty list when the
# section is absent.
proc ::subrix::kit::locate_section {lines section path} {
    set start -1
    set index 0
    foreach line $lines {
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name eq $section} {
                set start $index
            }
        } elseif {[regexp -nocase {^\s*\.endl(?:\s+(\S+))?\s*$} $line -> name]} {
            if {$name ne "" && $name ne $section} {
                error "subrix: section $section of $path (line [expr {$start + 1}])\
                    is closed by '.ENDL $name' at line [expr {$index + 1}]"
            }
            return [list $start $index]
        } elseif {[regexp -nocase {^\s*\.lib\s+\S+\s*$} $line]} {
            error "subrix: section $section of $path (line [expr {$start + 1}])\
                holds another .LIB at line [expr {$index + 1}] before its .ENDL"
        }
        incr index
    }
    if {$start >= 0} {
        error "subrix: section $section of $path (line [expr {$start + 1}]) has no .ENDL"
    }
    return {}
}

# Strip quotes from a file name
proc ::subrix::kit::unquote {text} {
    set text [string trim $text]
    if {[regexp {^(['"])(.*)\1$} $text -> quote inner]} {
        return $inner
    }
    return $text
}

# Find a call that draws random values
#
# gauss covers agauss as well. unif, aunif and limit draw random values in
# ngspice too, so their calls are refused alike.
proc ::subrix::kit::random_call {line} {
    if {[regexp -nocase {a?gauss} $line name]} {
        return $name
    }
    if {[regexp -nocase {\m(a?unif|limit)\s*\(} $line -> name]} {
        return $name
    }
    return ""
}

# Search included text for random draws
#
# Returns "" when the text is free of them, else the place of the first one.
# Includes are followed to any depth and each file is searched once.
proc ::subrix::kit::find_random {path section visitedVar} {
    upvar 1 $visitedVar visited
    set key [list $path $section]
    if {[info exists visited($key)]} {
        return ""
    }
    set visited($key) 1
    set lines [read_lines $path]

    # Narrow to one section when a .lib call names it
    set first 0
    set last [expr {[llength $lines] - 1}]
    if {$section ne ""} {
        set bounds [locate_section $lines $section $path]
        if {[llength $bounds] == 0} {
            error "subrix: section $section is missing from $path"
        }
        lassign $bounds first last
    }

    # Search each line, then follow its includes
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        set call [random_call $line]
        if {$call ne ""} {
            return "$path line [expr {$index + 1}] calls $call"
        }
    }
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        set target_section ""
        set included [regexp -nocase {^\s*\.inc(?:lude)?\s+(.+)$} $line -> target]
        if {!$included} {
            set included [regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> target target_section]
        }
        if {!$included} {
            continue
        }
        set target [file normalize [file join [file dirname $path] [unquote $target]]]
        if {![file isfile $target]} {
            error "subrix: $path line [expr {$index + 1}] includes $target, which does not exist"
        }
        set place [find_random $target $target_section visited]
        if {$place ne ""} {
            return $place
        }
    }
    return ""
}

# Read a corner section of the HBT library
proc ::subrix::kit::read_section {libfile section} {
    set libfile [file normalize $libfile]
    set lines [read_lines $libfile]
    set bounds [locate_section $lines $section $libfile]
    if {[llength $bounds] == 0} {
        error "subrix: section $section is missing from $libfile"
    }
    lassign $bounds first last

    # Refuse random draws in the section's own text
    for {set index $first} {$index <= $last} {incr index} {
        set call [random_call [lindex $lines $index]]
        if {$call ne ""} {
            error "subrix: section $section of $libfile draws new random values\
                on each run ($libfile line [expr {$index + 1}] calls $call),\
                so only hbt_typ, hbt_bcs and hbt_wcs are used"
        }
    }

    # Read parameters and includes
    set params {}
    set includes {}
    set in_param 0
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set number [expr {$index + 1}]
        set text [string trim [lindex $lines $index]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        set assignments ""
        if {[string index $text 0] eq "+" && $in_param} {
            set assignments [string range $text 1 end]
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $text -> assignments]} {
            set in_param 1
        } elseif {[regexp -nocase {^\.inc(?:lude)?\s+(.+)$} $text -> target]} {
            set in_param 0
            set target [file normalize [file join [file dirname $libfile] [unquote $target]]]
            if {![file isfile $target]} {
                error "subrix: section $section of $libfile line $number includes\
                    $target, which does not exist"
            }
            lappend includes $target
            continue
        } else {
            error "subrix: cannot read line $number of $libfile in section $section: '$text'"
        }
        if {[catch {parse_assignments $assignments} parsed]} {
            error "subrix: cannot read line $number of $libfile in section $section: $parsed"
        }
        foreach assignment $parsed {
            lassign $assignment name value
            dict set params $name $value
        }
    }

    # Refuse random draws in included files
    array set visited {}
    foreach target $includes {
        set place [find_random $target "" visited]
        if {$place ne ""} {
            error "subrix: section $section of $libfile draws new random values\
                on each run ($place), so only hbt_typ, hbt_bcs and hbt_wcs are used"
        }
    }
    return [dict create params $params includes $includes]
}

# Take one value from the front of a text
#
# Returns the value without quotes, the raw text and the rest.
proc ::subrix::kit::take_value {text} {
    set text [string trimleft $text]
    set opening [string index $text 0]
    switch -exact -- $opening {
        "" {
            error "a value is missing"
        }
        ' - \" - \{ {
            set closing [expr {$opening eq "\{" ? "\}" : $opening}]
            set end [string first $closing $text 1]
            if {$end < 0} {
                error "the value '$text' is not closed by $closing"
            }
            set raw [string range $text 0 $end]
            set value [string range $text 1 [expr {$end - 1}]]
            set rest [string range $text [expr {$end + 1}] end]
            if {$rest ne "" && ![string is space [string index $rest 0]]} {
                error "text '$rest' follows the value $raw"
            }
        }
        default {
            regexp {^(\S+)(.*)$} $text -> raw rest
            if {[regexp {['"{}=]} $raw]} {
                error "the value '$raw' holds a quote, brace or equals sign"
            }
            set value $raw
        }
    }
    return [list $value $raw [string trimleft $rest]]
}

# Parse name = value pairs
#
# Each trial card parses the same card lines again, so the pairs of the
# latest texts are kept. The memory is emptied when it holds
# assignment_memory_size texts, which bounds it.
proc ::subrix::kit::parse_assignments {text} {
    variable assignment_memory
    variable assignment_memory_size
    if {[dict exists $assignment_memory $text]} {
        return [dict get $assignment_memory $text]
    }
    set assignments [split_assignments $text]
    if {[dict size $assignment_memory] >= $assignment_memory_size} {
        set assignment_memory {}
    }
    dict set assignment_memory $text $assignments
    return $assignments
}

# Split name = value pairs
proc ::subrix::kit::split_assignments {text} {
    set assignments {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $rest -> name rest]} {
            error "expected 'name = value' at '$rest'"
        }
        lassign [take_value $rest] value raw rest
        lappend assignments [list $name $value $raw]
    }
    return $assignments
}

# Group subcircuit lines into statements
#
# A + line continues the last statement before it, with comment lines
# allowed in between as ngspice allows them.
proc ::subrix::kit::group_statements {lines path first_number} {
    set statements {}
    set index 0
    foreach line $lines {
        set number [expr {$first_number + $index}]
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            lappend statements [dict create kind comment indexes [list $index]]
        } elseif {[string index $text 0] eq "+"} {
            set target -1
            for {set back [expr {[llength $statements] - 1}]} {$back >= 0} {incr back -1} {
                if {[dict get [lindex $statements $back] kind] ne "comment"} {
                    set target $back
                    break
                }
            }
            if {$target < 0 || [dict get [lindex $statements $target] kind] in {subckt ends}} {
                error "subrix: cannot read line $number of $path: '$text' continues no statement"
            }
            set statement [lindex $statements $target]
            dict lappend statement indexes $index
            lset statements $target $statement
        } else {
            set word [string tolower [lindex [regexp -inline {^\S+} $text] 0]]
            switch -glob -- $word {
                .subckt { set kind subckt }
                .ends { set kind ends }
                .param { set kind param }
                .model { set kind model }
                q* { set kind instance }
                r* - c* { set kind element }
                default {
                    error "subrix: cannot read line $number of $path: '$text'"
                }
            }
            lappend statements [dict create kind $kind indexes [list $index]]
        }
        incr index
    }
    return $statements
}

# Join a statement's continuation lines into one text
proc ::subrix::kit::join_continued {texts} {
    set text [lindex $texts 0]
    foreach part [lrange $texts 1 end] {
        append text " " [string range $part 1 end]
    }
    return $text
}

# Split an instance line into words and parameters
proc ::subrix::kit::split_instance {text} {
    set words {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([^\s='"{}]+)(.*)$} $rest -> word tail]} {
            break
        }
        if {[regexp {^\s*=} $tail]} {
            break
        }
        lappend words $word
        set rest [string trim $tail]
    }
    return [list $words [parse_assignments $rest]]
}

# Parse the lines of one subcircuit
#
# Every trial card of a model patches the same subcircuit, so the parse is
# kept for the life of the process.
proc ::subrix::kit::parse_subckt {lines path first_number} {
    variable parse_memory
    set key [list $lines $path $first_number]
    if {![dict exists $parse_memory $key]} {
        dict set parse_memory $key [parse_statements $lines $path $first_number]
    }
    return [dict get $parse_memory $key]
}

# Parse the statements of one subcircuit
proc ::subrix::kit::parse_statements {lines path first_number} {
    set statements [group_statements $lines $path $first_number]
    set result [dict create name "" ports {} params {} instance "" model_name "" \
        model_type "" card {} elements {}]
    set instance_words {}
    set count [llength $statements]
    set position 0
    foreach statement $statements {
        set kind [dict get $statement kind]
        set indexes [dict get $statement indexes]
        set number [expr {$first_number + [lindex $indexes 0]}]
        set texts {}
        foreach index $indexes {
            lappend texts [string trim [lindex $lines $index]]
        }
        set where "line $number of $path"

        # Check the statement's place
        if {($kind eq "subckt") != ($position == 0)} {
            error "subrix: cannot read $where: '[lindex $texts 0]' is out of place"
        }
        if {($kind eq "ends") != ($position == $count - 1)} {
            error "subrix: cannot read $where: '[lindex $texts 0]' is out of place"
        }
        incr position

        switch -exact -- $kind {
            comment {
            }
            subckt {
                set words [lrange [regexp -all -inline {\S+} [lindex $texts 0]] 1 end]
                if {[llength $indexes] > 1 || [llength $words] < 2} {
                    error "subrix: cannot read $where: '[lindex $texts 0]'"
                }
                foreach word $words {
                    if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                        error "subrix: cannot read $where: parameters on the .subckt line are not read"
                    }
                }
                dict set result name [lindex $words 0]
                dict set result ports [lrange $words 1 end]
            }
            ends {
                if {[llength [regexp -all -inline {\S+} [lindex $texts 0]]] > 2} {
                    error "subrix: cannot read $where: '[lindex $texts 0]'"
                }
            }
            param {
                set params [dict get $result params]
                foreach text $texts index $indexes {
                    regsub -nocase {^(\.param|\+)} $text {} text
                    if {[catch {parse_assignments $text} parsed]} {
                        error "subrix: cannot read line [expr {$first_number + $index}] of $path: $parsed"
                    }
                    foreach assignment $parsed {
                        lassign $assignment name value
                        foreach known [dict keys $params] {
                            if {[string equal -nocase $known $name]} {
                                error "subrix: cannot read line [expr {$first_number + $index}]\
                                    of $path: parameter $name is set twice"
                            }
                        }
                        dict set params $name $value
                    }
                }
                dict set result params $params
            }
            model {
                if {[dict get $result model_name] ne ""} {
                    error "subrix: cannot read $where: a second .model in one subcircuit is not read"
                }
                set pattern {^\.model\s+(\S+)\s+([A-Za-z]+)(.*)$}
                if {![regexp -nocase $pattern [lindex $texts 0] -> model_name model_type first_rest]} {
                    error "subrix: cannot read $where: '[lindex $texts 0]'"
                }
                dict set result model_name $model_name
                dict set result model_type [string tolower $model_type]
                set card {}
                set segments [concat [list $first_rest] [lrange $texts 1 end]]
                foreach text $segments index $indexes {
                    regsub {^\+} $text {} text
                    if {[catch {parse_assignments $text} parsed]} {
                        error "subrix: cannot read line [expr {$first_number + $index}] of $path: $parsed"
                    }
                    foreach assignment $parsed {
                        lassign $assignment name value
                        set key [string tolower $name]
                        if {[dict exists $card $key]} {
                            error "subrix: cannot read line [expr {$first_number + $index}]\
                                of $path: card entry $key is set twice"
                        }
                        dict set card $key $value
                    }
                }
                dict set result card $card
            }
            instance {
                if {[dict get $result instance] ne ""} {
                    error "subrix: cannot read $where: a second transistor in one subcircuit is not read"
                }
                set text [join_continued $texts]
                if {[catch {split_instance $text} parsed]} {
                    error "subrix: cannot read $where: $parsed"
                }
                set instance_words [lindex $parsed 0]
                if {[llength $instance_words] < 5} {
                    error "subrix: cannot read $where: '$text' names too few nodes"
                }
                dict set result instance $text
            }
            element {
                set text [join_continued $texts]
                if {[catch {parse_element $text} element]} {
                    error "subrix: cannot read $where: $element"
                }
                set name [lindex $element 0]
                foreach known [dict keys [dict get $result elements]] {
                    if {[string equal -nocase $known $name]} {
                        error "subrix: cannot read $where: element $name is defined twice"
                    }
                }
                dict set result elements $name [lindex $element 1]
            }
        }
    }

    # Tie the transistor to its card
    if {[dict get $result instance] eq ""} {
        error "subrix: subcircuit [dict get $result name] of $path holds no transistor"
    }
    if {[dict get $result model_name] eq ""} {
        error "subrix: subcircuit [dict get $result name] of $path holds no .model card"
    }
    if {![string equal -nocase [lindex $instance_words end] [dict get $result model_name]]} {
        error "subrix: transistor '[dict get $result instance]' of [dict get $result name]\
            in $path does not use the card [dict get $result model_name]"
    }
    return [dict create statements $statements result $result]
}

# Parse a resistor or capacitor line
#
# Returns the name and a dict of nodes, value, raw value and keyword.
proc ::subrix::kit::parse_element {text} {
    if {![regexp {^([RrCc]\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $text -> name first second rest]} {
        error "'$text' is not an element with two nodes and a value"
    }
    set letter [string index $name 0]
    set keyword ""
    if {[regexp {^([A-Za-z]+)\s*=(.*)$} $rest -> keyword rest]} {
        if {![string equal -nocase $keyword $letter]} {
            error "'$text' sets $keyword, which a [string toupper $letter] element does not take"
        }
    }
    lassign [take_value $rest] value raw rest
    if {$rest ne ""} {
        error "'$text' carries '$rest' after its value"
    }
    return [list $name [dict create nodes [list $first $second] value $value raw $raw keyword $keyword]]
}

# Read one subcircuit of a model file
proc ::subrix::kit::read_subckt {modelfile subckt} {
    set modelfile [file normalize $modelfile]
    set lines [read_lines $modelfile]

    # Find the subcircuit by its exact name
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                    && [string equal -nocase $name $subckt]} {
                set start $index
            }
        } elseif {[regexp -nocase {^\s*\.subckt\M} $line]} {
            error "subrix: subcircuit $subckt of $modelfile (line [expr {$start + 1}])\
                holds another .subckt at line [expr {$index + 1}]"
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set end $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "subrix: subcircuit $subckt is missing from $modelfile"
    }
    if {$end < 0} {
        error "subrix: subcircuit $subckt of $modelfile (line [expr {$start + 1}]) has no .ends"
    }

    # Keep the range lines of the comment block above
    #
    # The block runs back to the previous .ends or .subckt, or to the start
    # of the file. A range line is kept whatever follows its marker, so that
    # geometry_range can refuse a garbled one rather than miss it.
    set range_lines {}
    for {set index [expr {$start - 1}]} {$index >= 0} {incr index -1} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.(ends|subckt)\M} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\*+\s*valid\s+numbers\M} $line]} {
            set range_lines [linsert $range_lines 0 [list [expr {$index + 1}] [string trim $line]]]
        }
    }

    # Parse and keep the raw text
    set body [lrange $lines $start $end]
    set parsed [parse_subckt $body $modelfile [expr {$start + 1}]]
    set result [dict get $parsed result]
    set elements {}
    dict for {name element} [dict get $result elements] {
        dict set elements $name [dict filter $element key nodes value]
    }
    dict set result elements $elements
    dict set result lines $body
    dict set result file $modelfile
    dict set result line [expr {$start + 1}]
    dict set result range_lines $range_lines
    return $result
}

# Give the geometry range that a subcircuit's comment block states
#
# Reads the one "* Valid numbers: Nx = 1 - 4, El = 1 - 2.5" line that
# read_subckt kept and gives a dict such as {Nx {1 4} El {1 2.5}}, each
# name spelt as the subcircuit's own parameter. A missing, garbled or
# doubled line fails, because the range must come from the card.
proc ::subrix::kit::geometry_range {subckt} {
    set subckt_name [dict get $subckt name]
    set path [dict get $subckt file]
    if {![dict exists $subckt range_lines]} {
        error "subrix: subcircuit $subckt_name was not read with its range lines, so its geometry range is unknown"
    }
    set range_lines [dict get $subckt range_lines]

    # Take exactly one range line
    if {[llength $range_lines] == 0} {
        error "subrix: subcircuit $subckt_name of $path states no geometry range, because no\
            '* Valid numbers:' line stands between the previous .ends and its .subckt line\
            at line [dict get $subckt line]"
    }
    if {[llength $range_lines] > 1} {
        set numbers [lmap entry $range_lines {lindex $entry 0}]
        error "subrix: subcircuit $subckt_name of $path states its geometry range\
            [llength $range_lines] times, on lines [join $numbers {, }]"
    }
    lassign [lindex $range_lines 0] number text
    set where "the geometry range of $subckt_name on line $number of $path"
    if {![regexp -nocase {^\*+\s*valid\s+numbers\s*:(.*)$} $text -> items]
            || [string trim $items] eq ""} {
        error "subrix: cannot read $where: '$text'"
    }

    # Read each name = low - high
    set decimal {(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set pattern [string map [list @ $decimal] {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(@)\s*-\s*(@)$}]
    set range {}
    foreach item [split $items ,] {
        set item [string trim $item]
        if {![regexp $pattern $item -> name low_text high_text]} {
            error "subrix: cannot read $where: '$item' is not 'name = low - high'"
        }

        # Spell the name as the subcircuit's parameter
        set own ""
        foreach key [dict keys [dict get $subckt params]] {
            if {[string equal -nocase $key $name]} {
                set own $key
            }
        }
        if {$own eq ""} {
            error "subrix: $where names $name, which is not a parameter of $subckt_name"
        }
        if {[dict exists $range $own]} {
            error "subrix: $where gives $name twice"
        }

        # Check the order of the ends
        scan $low_text %g low
        scan $high_text %g high
        if {!($low > 0)} {
            error "subrix: $where starts $name at $low_text, and a geometry must be positive"
        }
        if {$low > $high} {
            error "subrix: $where runs $name from $low_text down to $high_text,\
                so its low end is above its high end"
        }
        dict set range $own [list [format %.15g $low] [format %.15g $high]]
    }
    return $range
}

# Read a SPICE number with its scale suffix
proc ::subrix::kit::spice_number {text} {
    variable suffixes
    set pattern {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$}
    if {![regexp $pattern $text -> mantissa letters]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$letters ne ""} {
        set lower [string tolower $letters]
        if {![dict exists $suffixes $lower]} {
            error "'$text' carries the unknown suffix '$letters'"
        }
        set scale [dict get $suffixes $lower]
    }

    # Scan as decimal, because Tcl reads a leading zero as octal
    scan $mantissa %g value
    return [expr {$value * $scale}]
}

# Check a bound value and make it a double
proc ::subrix::kit::bound_number {name value} {
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
        error "subrix: the value of '$name' is '$value', which is not a finite number"
    }
    scan $value %g number
    return $number
}

# Split a SPICE parameter expression into tokens
#
# Gives {number VALUE}, {name TEXT}, {function NAME} and {operator TEXT}
# tokens, so that a name is told from the exponent of a number.
proc ::subrix::kit::tokenize {expression} {
    variable functions
    set tokens {}
    set text [string trim $expression]
    if {$text eq ""} {
        error "subrix: the expression is empty"
    }
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest matched]} {
            incr position [string length $matched]
            continue
        }
        if {[regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*} $rest matched]} {
            if {[catch {spice_number $matched} number]} {
                error "subrix: cannot evaluate '$expression': $number"
            }
            lappend tokens [list number $number]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest matched]} {
            set after [string trimleft [string range $rest [string length $matched] end]]
            if {[string index $after 0] eq "("} {
                set name [string tolower $matched]
                if {![dict exists $functions $name]} {
                    error "subrix: unknown function '$matched' in '$expression'"
                }
                lappend tokens [list function [dict get $functions $name]]
            } else {
                lappend tokens [list name $matched]
            }
        } elseif {[regexp {^(?:\*\*|<=|>=|==|!=|&&|\|\||[-+*/^()<>?:,!])} $rest matched]} {
            if {$matched eq "^"} {
                lappend tokens {operator **}
            } else {
                lappend tokens [list operator $matched]
            }
        } else {
            error "subrix: cannot evaluate '$expression': unexpected text '$rest'"
        }
        incr position [string length $matched]
    }
    return $tokens
}

# Evaluate a SPICE parameter expression
#
# The text is split into tokens and rebuilt from numbers, a fixed set of
# operators and known functions before Tcl expr sees it.
proc ::subrix::kit::evaluate {expression values} {

    # Bind names without regard to case
    set bound {}
    dict for {name value} $values {
        dict set bound [string tolower $name] [bound_number $name $value]
    }

    # Put each bound value in place of its name
    set tokens {}
    foreach token [tokenize $expression] {
        lassign $token type value
        if {$type eq "name"} {
            set name [string tolower $value]
            if {![dict exists $bound $name]} {
                error "subrix: unknown identifier '$value' in '$expression'"
            }
            set token [list number [dict get $bound $name]]
        }
        lappend tokens $token
    }

    check_signs $tokens $expression

    # Rebuild from numbers in parentheses, operators and functions
    set rebuilt {}
    foreach token $tokens {
        lassign $token type value
        if {$type eq "number"} {
            append rebuilt "([expr {double($value)}])"
        } else {
            append rebuilt $value
        }
    }
    if {[catch {expr $rebuilt} result]} {
        error "subrix: cannot evaluate '$expression': [lindex [split $result \n] 0]"
    }
    if {![string is double -strict $result] || $result != $result || abs($result) == Inf} {
        error "subrix: '$expression' evaluates to '$result', which is not a finite number"
    }
    return [expr {double($result)}]
}

# Refuse signs that ngspice reads differently
#
# ngspice takes -x**2 at the start as -(x**2), takes 2*-x**2 as neither
# reading, refuses 2*-x, and reads c ? -x+1 : 0 as -(x+1). Tcl expr binds a
# sign tightest and chains ** from the right, where ngspice chains it from
# the left. A sign is therefore accepted only at the start, after an opening
# parenthesis or after a comma, never in front of a ** operand, and a chain
# of ** needs parentheses.
proc ::subrix::kit::check_signs {tokens expression} {
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $tokens $index] type value
        if {$type ne "operator"} {
            continue
        }

        # Place unary signs
        if {$value in {- + !}} {
            set unary 1
            if {$index > 0} {
                lassign [lindex $tokens [expr {$index - 1}]] before_type before
                set unary [expr {$before_type eq "operator" && $before ne ")"}]
            }
            if {$unary && $index > 0 && $before ni {( ,}} {
                error "subrix: cannot evaluate '$expression': ngspice reads\
                    a sign after '$before' differently, so write it in parentheses"
            }
            if {$value eq "!" && !$unary} {
                error "subrix: cannot evaluate '$expression': '!' stands between two operands"
            }
            continue
        }
        if {$value ne "**"} {
            continue
        }

        # Find the left operand of **
        set left [expr {$index - 1}]
        if {$left >= 0 && [lindex $tokens $left 1] eq ")" && [lindex $tokens $left 0] eq "operator"} {
            set depth 0
            for {} {$left >= 0} {incr left -1} {
                lassign [lindex $tokens $left] left_type left_value
                if {$left_type eq "operator" && $left_value eq ")"} {
                    incr depth
                } elseif {$left_type eq "operator" && $left_value eq "("} {
                    incr depth -1
                    if {$depth == 0} {
                        break
                    }
                }
            }
            if {$left > 0 && [lindex $tokens [expr {$left - 1}] 0] eq "function"} {
                incr left -1
            }
        }
        if {$left > 0} {
            lassign [lindex $tokens [expr {$left - 1}]] sign_type sign
            if {$sign_type eq "operator" && $sign in {- + !}} {
                set unary 1
                if {$left > 1} {
                    lassign [lindex $tokens [expr {$left - 2}]] before_type before
                    set unary [expr {$before_type eq "operator" && $before ne ")"}]
                }
                if {$unary} {
                    error "subrix: cannot evaluate '$expression': ngspice and Tcl read a sign\
                        before a ** operand differently, so write it in parentheses"
                }
            }
        }

        # Find the end of the right operand of **
        set right [expr {$index + 1}]
        while {$right < $count && [lindex $tokens $right 0] eq "operator"
                && [lindex $tokens $right 1] in {- + !}} {
            incr right
        }
        if {$right < $count && [lindex $tokens $right 0] eq "function"} {
            incr right
        }
        if {$right < $count && [lindex $tokens $right 1] eq "(" && [lindex $tokens $right 0] eq "operator"} {
            set depth 0
            for {} {$right < $count} {incr right} {
                lassign [lindex $tokens $right] right_type right_value
                if {$right_type eq "operator" && $right_value eq "("} {
                    incr depth
                } elseif {$right_type eq "operator" && $right_value eq ")"} {
                    incr depth -1
                    if {$depth == 0} {
                        break
                    }
                }
            }
        }
        set next [expr {$right + 1}]
        if {$next < $count && [lindex $tokens $next] eq {operator **}} {
            error "subrix: cannot evaluate '$expression': ngspice chains ** from the left\
                and Tcl from the right, so write the chain in parentheses"
        }
    }
}

# Name the Nx guard of a device view
#
# A name holds no decimal point, so Nx 2.5 gives nx_must_be_2p5.
proc ::subrix::kit::guard_name {nx_text} {
    variable guard_prefix
    return $guard_prefix[string map {. p - m + {}} $nx_text]
}

# Bind the corner, temperature and subcircuit parameters
#
# An empty nx stands for a subcircuit whose Nx is fixed inside. A device
# view keeps Nx as a parameter whose default is the fixed value, with a
# guard parameter after it, so an empty nx takes that default there. An nx
# given to a view must pass the guard, as it must in ngspice.
proc ::subrix::kit::bind_parameters {subckt nx multipliers temperature} {
    variable guard_prefix
    variable corner_guard_prefix
    set subckt_name [dict get $subckt name]
    if {$nx ne "" && (![string is double -strict $nx] || !($nx > 0) || $nx == Inf)} {
        error "subrix: Nx '$nx' for $subckt_name is not a positive number"
    }
    if {![string is double -strict $temperature] || $temperature != $temperature
            || abs($temperature) == Inf} {
        error "subrix: temperature '$temperature' for $subckt_name is not a number"
    }

    # Evaluate the temperature and the corner multipliers in order
    set values [dict create temper [expr {double($temperature)}]]
    dict for {name expression} $multipliers {
        if {[catch {evaluate $expression $values} value]} {
            error "subrix: corner parameter $name: $value"
        }
        dict set values [string tolower $name] $value
    }

    # Recognise a device view by its Nx guard
    set guard ""
    foreach name [dict keys [dict get $subckt params]] {
        if {[string match -nocase $guard_prefix* $name]} {
            set guard $name
        }
    }

    # Evaluate the subcircuit parameters in order with Nx given
    set found 0
    dict for {name expression} [dict get $subckt params] {
        if {[string equal -nocase $name nx]} {
            if {$guard ne "" && [catch {evaluate $expression $values} fixed]} {
                error "subrix: parameter $name of $subckt_name: $fixed"
            }
            if {$nx ne ""} {
                dict set values nx [expr {double($nx)}]
            } elseif {$guard ne ""} {
                dict set values nx $fixed
            } else {
                error "subrix: subcircuit $subckt_name has an Nx parameter, so Nx must be given"
            }
            set found 1
            continue
        }
        if {[catch {evaluate $expression $values} value]} {
            if {$found && $name eq $guard && $nx ne ""} {
                error "subrix: device view $subckt_name fixes Nx at [format %.15g $fixed],\
                    so Nx $nx cannot be applied"
            }
            if {[string match -nocase $corner_guard_prefix* $name] && [string match *Inf* $value]} {
                set corner [string range $name [string length $corner_guard_prefix] end]
                error "subrix: device view $subckt_name holds the multipliers of corner $corner,\
                    so other multipliers cannot be applied (parameter $name is infinite)"
            }
            error "subrix: parameter $name of $subckt_name: $value"
        }
        dict set values [string tolower $name] $value
    }
    if {!$found && $nx ne ""} {
        error "subrix: subcircuit $subckt_name has no Nx parameter, so Nx $nx cannot be applied"
    }
    return $values
}

# Evaluate the card and the elements
proc ::subrix::kit::card_values {subckt nx multipliers temperature} {
    set subckt_name [dict get $subckt name]
    set values [bind_parameters $subckt $nx $multipliers $temperature]

    # Evaluate every card entry
    set numbers {}
    dict for {key expression} [dict get $subckt card] {
        if {[catch {evaluate $expression $values} value]} {
            error "subrix: card entry $key of $subckt_name: $value"
        }
        dict set numbers $key $value
    }

    # Evaluate every element value
    dict for {name element} [dict get $subckt elements] {
        if {[dict exists $numbers [string tolower $name]]} {
            error "subrix: element $name of $subckt_name has the name of a card entry"
        }
        if {[catch {evaluate [dict get $element value] $values} value]} {
            error "subrix: element $name of $subckt_name: $value"
        }
        dict set numbers $name $value
    }
    return $numbers
}

# Look up a card entry or element
proc ::subrix::kit::lookup {numbers name} {
    foreach key [dict keys $numbers] {
        if {[string equal -nocase $key $name]} {
            return [list 1 [dict get $numbers $key]]
        }
    }
    return [list 0 {}]
}

# Form the substrate element table
proc ::subrix::kit::element_table {subckt nx multipliers temperature} {
    variable carried_names
    variable table_names
    set numbers [card_values $subckt $nx $multipliers $temperature]

    # Collect the needed entries
    #
    # A missing entry is an error rather than VBIC's default, because the
    # table must hold the card's own numbers.
    set carried {}
    foreach name [concat $carried_names $table_names] {
        lassign [lookup $numbers $name] found value
        if {!$found} {
            error "subrix: subcircuit [dict get $subckt name] of [dict get $subckt file]\
                has no $name, so its substrate element table cannot be formed"
        }
        set entry($name) $value
        if {$name in $carried_names} {
            lappend carried $name
        }
    }

    return [dict create \
        cjs $entry(cjcp) vds $entry(ps) zs $entry(ms) ajs $entry(ajs) fc $entry(fc) \
        Rsu [expr {$entry(Rsub) + $entry(rs)}] Csu $entry(Csub) Cscp 0.0 \
        Rcx [expr {$entry(rcx) + $entry(rbp)}] carried $carried \
        cjep $entry(cjep) rbx $entry(rbx)]
}

# Put a number into an expression in place of an identifier
proc ::subrix::kit::fix_identifier {text name number} {
    regsub -all -nocase "(^|\[^A-Za-z0-9_.\])${name}(?!\[A-Za-z0-9_\])" $text "\\1$number" text
    return $text
}

# Write a capacitance in fF
proc ::subrix::kit::femto {value} {
    return "[format %.15g [expr {$value * 1e15}]]f"
}

# Check an extracted value
proc ::subrix::kit::check_value {values name test meaning} {
    if {![dict exists $values $name]} {
        error "subrix: the values for the device view lack $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "subrix: $name '$value' for the device view is not a finite number"
    }
    if {![expr $test]} {
        error "subrix: $name $value for the device view is not $meaning"
    }
    return [expr {double($value)}]
}

# List the outside names that a subcircuit reads
#
# Gives the names in its parameters, card, elements and transistor line
# that are neither its own parameters nor temper, in the order they first
# appear. In a kit subcircuit these are the corner multipliers. Every trial
# card of a model asks again, so the names are kept by the expressions.
proc ::subrix::kit::outside_names {subckt} {
    variable outside_memory
    variable assignment_memory_size
    set memory_key [list [dict get $subckt params] [dict get $subckt card] \
        [dict get $subckt elements] [dict get $subckt instance]]
    if {[dict exists $outside_memory $memory_key]} {
        return [dict get $outside_memory $memory_key]
    }
    set own [list temper]
    foreach key [dict keys [dict get $subckt params]] {
        lappend own [string tolower $key]
    }

    # Gather every expression of the subcircuit
    set expressions [dict values [dict get $subckt params]]
    lappend expressions {*}[dict values [dict get $subckt card]]
    dict for {element_name element} [dict get $subckt elements] {
        lappend expressions [dict get $element value]
    }
    foreach assignment [lindex [split_instance [dict get $subckt instance]] 1] {
        lappend expressions [lindex $assignment 1]
    }

    # Keep the first spelling of each outside name
    set names {}
    set seen $own
    foreach expression $expressions {
        if {[catch {tokenize $expression} tokens]} {
            error "subrix: subcircuit [dict get $subckt name]: $tokens"
        }
        foreach token $tokens {
            lassign $token type value
            set lower [string tolower $value]
            if {$type eq "name" && $lower ni $seen} {
                lappend names $value
                lappend seen $lower
            }
        }
    }
    if {[dict size $outside_memory] >= $assignment_memory_size} {
        set outside_memory {}
    }
    dict set outside_memory $memory_key $names
    return $names
}

# Name the guard of a fixed geometry parameter
#
# The value is written in the scale of fixed_geometry and without a
# decimal point, so le 2.5e-06 gives le_must_be_2p5u.
proc ::subrix::kit::geometry_guard_name {name value} {
    variable fixed_geometry
    set key [string tolower $name]
    set scale 1.0
    set suffix ""
    dict for {known unit} $fixed_geometry {
        if {[string equal -nocase $known $name]} {
            lassign $unit scale suffix
        }
    }
    set text [format %.15g [expr {$value / $scale}]]
    return ${key}_must_be_[string map {. p - m + {}} $text]$suffix
}

# Name the corner guard of a device view
proc ::subrix::kit::corner_guard_name {corner} {
    variable corner_guard_prefix
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "subrix: corner '$corner' cannot name a guard, which needs letters, digits and underscores"
    }
    return $corner_guard_prefix$corner
}

# Put the fixed numbers of a view in place of their names
proc ::subrix::kit::fix_geometry {text fixed} {
    dict for {name number} $fixed {
        set text [fix_identifier $text $name $number]
    }
    return $text
}

# Write the lines of one guard
#
# ngspice lets an instance override a default in .param, so an instance
# that breaks the condition makes the guard value infinite and ngspice stops
# on the resistor. The resistor runs from its own node to ground and
# touches no circuit node.
proc ::subrix::kit::guard_lines {comment guard node condition} {
    return [list "* $comment" ".param $guard = {1/$condition}" "R$guard $node 0 {$guard}"]
}

# Write the device view of one subcircuit
#
# The view fixes Nx, le and El at the values it was made with and the
# corner multipliers that its card reads at their values under -multipliers,
# and guards each of them, so that ngspice stops on any other.
proc ::subrix::kit::patch_device {subckt nx values name args} {
    variable card_line_memory
    variable assignment_memory_size
    variable view_temperature
    variable guard_prefix
    variable guard_node
    variable guard_tolerance
    variable fixed_geometry
    variable corner_guard_prefix
    variable corner_guard_node
    set options_list {
        {temperature.arg 27 "run temperature in degrees C"}
        {corner.arg "" "corner whose multipliers the view keeps"}
        {multipliers.arg {} "parameters of the corner section, name to expression"}
    }
    if {[catch {::cmdline::getoptions args $options_list} options]} {
        error "subrix: patch_device: $options"
    }
    if {[llength $args] > 0} {
        error "subrix: patch_device takes no argument '[lindex $args 0]'"
    }
    set temperature [dict get $options temperature]
    set corner [dict get $options corner]
    set multipliers [dict get $options multipliers]
    set subckt_name [dict get $subckt name]
    if {![string is double -strict $nx] || !($nx > 0) || $nx == Inf} {
        error "subrix: Nx '$nx' for $subckt_name is not a positive number"
    }

    # Hold the first release at the card's tnom
    if {![string is double -strict $temperature] || $temperature != $view_temperature} {
        error "subrix: the device view of $subckt_name is written at $view_temperature C only.\
            At $temperature C the extracted cjcp and ps would have to be back-mapped\
            through VBIC's temperature equations, and that back-mapping is not built yet"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "subrix: '$name' cannot name a subcircuit"
    }

    # Check the extracted values
    set cjs [check_value $values cjs {$value >= 0} "a capacitance of zero or more"]
    set vds [check_value $values vds {$value > 0} "a positive voltage"]
    set zs [check_value $values zs {$value >= 0} "a grading exponent of zero or more"]
    set rsu [check_value $values Rsu {1} "a resistance"]
    set csu [check_value $values Csu {$value >= 0} "a capacitance of zero or more"]
    set cscp [check_value $values Cscp {$value >= 0} "a capacitance of zero or more"]

    # Demand the multipliers that the card reads
    #
    # A view keeps the card's references to them, so it is only right under
    # the corner section it was made with, and the guard needs their values.
    if {[catch {dict size $multipliers}]} {
        error "subrix: -multipliers of $subckt_name is not a dict of names and expressions"
    }
    set outside [outside_names $subckt]
    if {[llength $outside] > 0 && [dict size $multipliers] == 0} {
        error "subrix: patch_device of $subckt_name needs -multipliers, because its card reads\
            the corner multipliers [join $outside {, }]"
    }
    set lacking {}
    foreach multiplier $outside {
        lassign [lookup $multipliers $multiplier] known
        if {!$known} {
            lappend lacking $multiplier
        }
    }
    if {[llength $lacking] > 0} {
        error "subrix: the -multipliers of $subckt_name lack [join $lacking {, }],\
            which its card reads"
    }
    if {[llength $outside] > 0 && $corner eq ""} {
        error "subrix: patch_device of $subckt_name needs -corner to name the corner\
            whose multipliers the view keeps"
    }

    # Evaluate the card's own rs and tnom at this Nx
    set bound [bind_parameters $subckt $nx $multipliers $temperature]
    set card [dict get $subckt card]
    foreach key {rs tnom} {
        if {![dict exists $card $key]} {
            error "subrix: the card of $subckt_name has no $key"
        }
        if {[catch {evaluate [dict get $card $key] $bound} number]} {
            error "subrix: card entry $key of $subckt_name: $number"
        }
        set own($key) $number
    }
    if {$own(tnom) != $temperature} {
        error "subrix: the card of $subckt_name has tnom $own(tnom), not the run temperature $temperature C"
    }
    set rsub [expr {$rsu - $own(rs)}]
    if {!($rsub > 0)} {
        error "subrix: Rsu $rsu is not above the card's rs $own(rs), so $subckt_name\
            would need a Rsub of [format %.15g $rsub] ohm"
    }

    # Check the ports that carry Cscp
    set ports [dict get $subckt ports]
    foreach port {c bn} {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "subrix: subcircuit $subckt_name has no port $port to carry Cscp"
        }
    }
    foreach element {Rsub Csub Cscp} {
        lassign [lookup [dict get $subckt elements] $element] found($element)
    }
    if {!$found(Rsub) || !$found(Csub)} {
        error "subrix: subcircuit $subckt_name lacks Rsub or Csub"
    }
    if {$found(Cscp)} {
        error "subrix: subcircuit $subckt_name already holds a Cscp"
    }

    # Fix Nx and each further geometry parameter at its value
    #
    # The bench passes no le, so le and El keep the card's defaults.
    set nx_text [format %.15g $nx]
    set fixed [dict create nx $nx_text]
    set guards [list [list Nx $nx_text [guard_name $nx_text] $guard_node \
        "(abs(Nx/$nx_text-1) < $guard_tolerance)"]]
    foreach geometry [dict keys $fixed_geometry] {
        set spelt ""
        foreach key [dict keys [dict get $subckt params]] {
            if {[string equal -nocase $key $geometry]} {
                set spelt $key
            }
        }
        if {$spelt eq ""} {
            continue
        }
        set value [dict get $bound [string tolower $geometry]]
        if {!($value > 0)} {
            error "subrix: $spelt of $subckt_name is [format %.15g $value], not a positive size"
        }
        set text [format %.15g $value]
        dict set fixed [string tolower $geometry] $text
        lappend guards [list $spelt $text [geometry_guard_name $spelt $value] \
            [string tolower $geometry]_guard "(abs($spelt/$text-1) < $guard_tolerance)"]
    }

    # Compare each multiplier with its value
    #
    # The test is abs(m - v) <= 1e-9 |v| rather than a ratio, so that a
    # multiplier of zero is held at zero.
    set held {}
    set terms {}
    foreach multiplier $outside {
        set value [dict get $bound [string tolower $multiplier]]
        set text [format %.15g $value]
        set tolerance [format %.15g [expr {$guard_tolerance * abs($value)}]]
        if {$value < 0} {
            lappend terms "(abs($multiplier+[format %.15g [expr {-$value}]]) <= $tolerance)"
        } else {
            lappend terms "(abs($multiplier-$text) <= $tolerance)"
        }
        lappend held "$multiplier $text"
    }
    if {[llength $terms] > 0} {
        set corner_guard [corner_guard_name $corner]
        lappend guards [list corner $corner $corner_guard $corner_guard_node "([join $terms *])"]
    }

    # Check that every guard finds its names free
    set prefixes [list $guard_prefix $corner_guard_prefix]
    foreach geometry [dict keys $fixed_geometry] {
        lappend prefixes [string tolower $geometry]_must_be_
    }
    foreach key [dict keys [dict get $subckt params]] {
        foreach prefix $prefixes {
            if {[string match -nocase $prefix* $key]} {
                error "subrix: subcircuit $subckt_name already holds a guard $key"
            }
        }
    }
    set nodes [lrange [lindex [split_instance [dict get $subckt instance]] 0] 1 end-1]
    dict for {element_name element} [dict get $subckt elements] {
        lappend nodes {*}[dict get $element nodes]
    }
    foreach guard $guards {
        lassign $guard what text guard_parameter node
        lassign [lookup [dict get $subckt elements] R$guard_parameter] found_guard
        if {$found_guard} {
            error "subrix: subcircuit $subckt_name already holds an element R$guard_parameter"
        }
        if {[lsearch -exact -nocase [concat $ports $nodes] $node] >= 0} {
            error "subrix: subcircuit $subckt_name has a node $node, which the $what guard needs"
        }
    }

    set card_new [dict create cjcp [femto $cjs] ps [format %.15g $vds] ms [format %.15g $zs]]
    set element_new [dict create rsub [format %.15g $rsub] csub [femto $csu]]
    set replaced {}

    # Walk the statements and write each one
    set lines [dict get $subckt lines]
    set parsed [parse_subckt $lines [dict get $subckt file] [dict get $subckt line]]
    set body {}
    foreach statement [dict get $parsed statements] {
        set indexes [dict get $statement indexes]
        switch -exact -- [dict get $statement kind] {
            comment {
                lappend body [lindex $lines [lindex $indexes 0]]
            }
            subckt {
                lappend body ".subckt $name [join $ports]"
            }
            param {
                set opened 0
                foreach index $indexes {
                    set text [string trim [lindex $lines $index]]
                    regsub -nocase {^(\.param|\+)} $text {} text
                    set kept {}
                    foreach assignment [parse_assignments $text] {
                        lassign $assignment key value raw
                        set lower [string tolower $key]
                        if {[dict exists $fixed $lower]} {
                            lappend kept "$key=[dict get $fixed $lower]"
                            continue
                        }
                        lappend kept "$key=[fix_geometry $raw $fixed]"
                    }
                    if {[llength $kept] == 0} {
                        continue
                    }
                    if {$opened} {
                        lappend body "+[join $kept]"
                    } else {
                        lappend body ".param [join $kept]"
                        set opened 1
                    }
                }
            }
            model {
                set first 1
                foreach index $indexes {
                    set line [lindex $lines $index]

                    # Reuse a card line that holds no replaced entry
                    #
                    # Such a line depends only on the fixed geometry, and
                    # every trial card of a model writes it again.
                    set memory_key [list $line $first $fixed]
                    if {[dict exists $card_line_memory $memory_key]} {
                        lappend body [dict get $card_line_memory $memory_key]
                        set first 0
                        continue
                    }
                    set text [string trim $line]
                    if {$first} {
                        regexp -nocase {^(\.model\s+\S+\s+[A-Za-z]+)(.*)$} $text -> head text
                    } else {
                        set head +
                        regsub {^\+} $text {} text
                    }
                    set first 0
                    set changed 0
                    set constant 1
                    set written {}
                    foreach assignment [parse_assignments $text] {
                        lassign $assignment key value raw
                        set lower [string tolower $key]
                        if {[dict exists $card_new $lower]} {
                            set new [dict get $card_new $lower]
                            lappend replaced "$lower $raw by $new"
                            set constant 0
                        } else {
                            set new [fix_geometry $raw $fixed]
                        }
                        if {$new ne $raw} {
                            set changed 1
                        }
                        lappend written "$key = $new"
                    }
                    set output $line
                    if {$changed} {
                        set output [string trim "$head [join $written]"]
                    }
                    lappend body $output
                    if {$constant} {
                        if {[dict size $card_line_memory] >= $assignment_memory_size} {
                            set card_line_memory {}
                        }
                        dict set card_line_memory $memory_key $output
                    }
                }
            }
            instance {
                set line [lindex $lines [lindex $indexes 0]]
                set text [dict get $parsed result instance]
                lassign [split_instance $text] words assignments
                set changed [expr {[llength $indexes] > 1}]
                set written $words
                foreach assignment $assignments {
                    lassign $assignment key value raw
                    set new [fix_geometry $raw $fixed]
                    if {$new ne $raw} {
                        set changed 1
                    }
                    lappend written "$key=$new"
                }
                if {$changed} {
                    lappend body [join $written]
                } else {
                    lappend body $line
                }
            }
            element {
                set line [lindex $lines [lindex $indexes 0]]
                set texts {}
                foreach index $indexes {
                    lappend texts [string trim [lindex $lines $index]]
                }
                lassign [parse_element [join_continued $texts]] element_name element
                set raw [dict get $element raw]
                set lower [string tolower $element_name]
                if {[dict exists $element_new $lower]} {
                    set new [dict get $element_new $lower]
                    lappend replaced "$element_name $raw by $new"
                } else {
                    set new [fix_geometry $raw $fixed]
                }
                if {$new eq $raw && [llength $indexes] == 1} {
                    lappend body $line
                } else {
                    set keyword [dict get $element keyword]
                    if {$keyword ne ""} {
                        set new "$keyword = $new"
                    }
                    lappend body "$element_name [join [dict get $element nodes]] $new"
                }
            }
            ends {
                set cscp_text [femto $cscp]
                lappend body "Cscp c bn $cscp_text"

                # Refuse any other geometry and any other corner
                foreach guard $guards {
                    lassign $guard what text guard_parameter node condition
                    if {$what eq "corner"} {
                        set comment "Stop ngspice on corner multipliers other than those of $text"
                    } else {
                        set comment "Stop ngspice on any $what other than $text"
                    }
                    lappend body {*}[guard_lines $comment $guard_parameter $node $condition]
                }
                lappend body ".ends $name"
            }
        }
    }

    # Head the text with its origin, its guards and its changes
    set named_corner $corner
    if {$named_corner eq ""} {
        set named_corner "not given"
    }
    set header [list \
        "* $name, device view generated by subrix $::subrix::version, do not edit" \
        "* Source [dict get $subckt file], subcircuit $subckt_name at line [dict get $subckt line],\
            Nx $nx_text fixed inside, corner $named_corner, temperature [format %.15g $temperature] C"]
    foreach guard $guards {
        lassign $guard what text guard_parameter
        if {$what eq "corner"} {
            lappend header "* The view refuses corner multipliers other than those of $text,\
                and ngspice stops on element R$guard_parameter" \
                "* It holds [join $held {, }] from corner $text"
        } else {
            lappend header "* The view refuses any $what other than $text,\
                and ngspice stops on element R$guard_parameter"
        }
    }
    foreach change $replaced {
        lappend header "* Replaced $change"
    }
    lappend header "* Added Cscp $cscp_text between c and bn" \
        "* Rsub is Rsu [format %.15g $rsu] ohm less the card's rs of [format %.15g $own(rs)] ohm"
    return "[join [concat $header $body] \n]\n"
}

# Find a subcircuit among the corner section's model files
proc ::subrix::kit::find_subckt {files name} {
    set problems {}
    foreach path $files {
        if {[catch {read_subckt $path $name} subckt]} {
            lappend problems $subckt
            continue
        }
        return $subckt
    }
    error "subrix: no model file of the corner holds subcircuit $name ([join $problems {; }])"
}