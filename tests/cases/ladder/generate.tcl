# Ladder case generator

# Find the package from this script's folder
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require subrix

# Set the case of record
set sections 64
set resistance 2000
set capacitance 20e-15

# Take the output path
#
# The default is the committed deck. The tests pass a scratch path to
# compare the two byte for byte.
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/cases/ladder/generate.tcl ?OUTPUT?"
    exit 2
}
if {[llength $argv] == 1} {
    set output [lindex $argv 0]
} else {
    set output [file join $here ladder_n64.sp]
}

# Write the deck
set text [::subrix::ladder::netlist $sections $resistance $capacitance \
    tests/cases/ladder/generate.tcl]
::subrix::text::write_text $output $text
set breakpoint [::subrix::ladder::breakpoint $resistance $capacitance]
puts "subrix: wrote $output, a ladder of $sections sections with r = $resistance ohm\
    and c = $capacitance F, fb = [format %.4g [expr {$breakpoint / 1e9}]] GHz"
