# Subrix unit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

# Report each file and each failure as the run goes
configure -testdir $here -verbose {start pass skip error} -singleproc 1
foreach {option value} $argv {
    configure $option $value
}

puts "subrix unit tests in $here"
runAllTests
