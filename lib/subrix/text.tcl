# Numbers, text and messages

namespace eval ::subrix::text {
    # Build folder that holds the cache, the run folders and the work folders
    variable build_dir build

    # Lines that say keeps in a model worker
    variable capture 0
    variable captured {}
}

# Read a decimal number
#
# Every integer and real that a command, a flow or a make variable gives
# is read here, so that Tcl and ngspice see one value. An integer is an
# optional sign and plain digits with no leading zero, within Tcl's wide
# integers from -9223372036854775808 to 9223372036854775807. A real is such
# an integer part, where 0 alone may lead, then an optional fraction of one
# or more digits and an optional exponent. So 0, 10, -0.25, 0.5, 1e8 and
# 2.5e-3 pass, while 010, +07, 010.5, .5, 5., 0x4, 0b11, 0o7, NaN and Inf
# fail. The leading zero is refused because Tcl reads the integer 010 as the
# octal 8, where ngspice reads 10. The exponent may carry zeros, as in 1e08,
# since Tcl and ngspice both read it as decimal. Gives the value with a plus
# sign dropped, and an integer -0 as 0.
proc ::subrix::text::decimal {kind what value} {
    switch -- $kind {
        integer {
            set noun "decimal integer"
            set pattern {^([+-]?)([0-9]+)()$}
            set hint "write plain digits, such as 10"
        }
        real {
            set noun "decimal number"
            set pattern {^([+-]?)([0-9]+)((?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)$}
            set hint "write plain digits with an optional fraction and exponent, such as 2.5e-3"
        }
        default {
            error "subrix: decimal reads an integer or a real, not '$kind'"
        }
    }

    # Find what is wrong
    set problem {}
    set matched [regexp $pattern $value -> sign digits rest]
    if {[regexp -nocase {^[+-]?0[xbo]} $value]} {
        set problem "hexadecimal, binary and octal forms such as 0x4, 0b11 and 0o7 are refused"
    } elseif {[regexp -nocase {^[+-]?(nan|inf)} $value]} {
        set problem "NaN and Inf are refused"
    } elseif {!$matched} {
        set problem $hint
    } elseif {[string length $digits] > 1 && [string index $digits 0] eq "0"} {
        set problem "a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10"
    } elseif {$kind eq "integer"} {
        set limit [expr {$sign eq "-" ? "9223372036854775808" : "9223372036854775807"}]
        if {[string length $digits] > [string length $limit]
                || ([string length $digits] == [string length $limit] && [string compare $digits $limit] > 0)} {
            set problem "it lies outside the integers from -9223372036854775808 to 9223372036854775807"
        }
    } elseif {abs(double($value)) == Inf} {
        set problem "it is past the largest double"
    }
    if {$problem ne {}} {
        error "subrix: $what '$value' is not a $noun ($problem)"
    }

    # Drop a needless sign
    if {$sign eq "+" || ($kind eq "integer" && $digits eq "0")} {
        set sign {}
    }
    return $sign$digits$rest
}

# Read a decimal integer
proc ::subrix::text::decimal_integer {what value} {
    return [decimal integer $what $value]
}

# Read a decimal real
proc ::subrix::text::decimal_real {what value} {
    return [decimal real $what $value]
}

# Read a file as text
#
# Kit files carry Latin-1 degree signs in comments, so every file is read
# byte for byte as ISO 8859-1.
proc ::subrix::text::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return $text
}

# Write a file as UTF-8 text
proc ::subrix::text::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Write a text file through a temporary name
proc ::subrix::text::text_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp.[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# Read the lines of a text file
proc ::subrix::text::read_lines {path what} {
    if {![file isfile $path]} {
        error "subrix: $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Show a file name on one line
proc ::subrix::text::name_text {name} {
    return [string map {\\ \\\\ \n \\n \r \\r \t \\t} $name]
}

# Print a progress line
#
# A model worker also keeps its lines, so that char_substrate can print them
# in the order of the geometries once every model has returned.
proc ::subrix::text::say {text} {
    variable capture
    variable captured
    if {$capture} {
        lappend captured $text
    }
    puts "subrix: $text"
    flush stdout
}

# Name a model
proc ::subrix::text::model_name {device nx} {
    return ${device}_nx$nx
}

# Give the work folder of one model
#
# The model's worker writes the trial cards of its runs there, whose paths
# the cached decks name.
proc ::subrix::text::model_folder {build corner name} {
    return [file normalize [file join $build work $corner $name]]
}
