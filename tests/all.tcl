# Subrix unit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

# Keep the run's state in a namespace of its own
#
# Test bodies run in the global frame, so a test that sets a global such as
# misses or status would otherwise change the verdict.
namespace eval ::all_tests {
    variable misses {}
    variable failed {}
    variable status 0
}

# Read the listed misses
#
# Rows of signoff/pending whose key starts with "test:" name a test case that
# is known to fail. Such a failure does not fail the run, but a listed test
# that passes does, so that its row is removed.
set pending [file join $root signoff pending]
if {[file isfile $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^test:(\S+)\s+\S} $line -> name]} {
            dict set ::all_tests::misses $name [string trim [string range $line [string length "test:$name"] end]]
        }
    }
    close $channel
}

# Keep the names of failed tests
#
# The wrapper calls tcltest's own test command from the caller's frame, so
# test bodies still run where the test file put them.
rename ::tcltest::test ::tcltest::test_inner
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set result [uplevel 1 [list ::tcltest::test_inner $name {*}$args]]
    if {$::tcltest::numTests(Failed) > $before && $name ni $::all_tests::failed} {
        lappend ::all_tests::failed $name
    }
    return $result
}
configure -testdir $here -verbose {start pass skip error} -singleproc 1
foreach {option value} $argv {
    configure $option $value
}

puts "subrix unit tests in $here"
set broken [runAllTests]

# Judge the failures against the listed misses
if {$broken && [llength $::all_tests::failed] == 0} {
    puts "FAILED: a test file failed outside its test cases"
    set ::all_tests::status 1
}
foreach name $::all_tests::failed {
    if {[dict exists $::all_tests::misses $name]} {
        puts "listed miss: $name ([dict get $::all_tests::misses $name])"
    } else {
        puts "FAILED: $name is not a listed miss"
        set ::all_tests::status 1
    }
}
dict for {name reason} $::all_tests::misses {
    if {$name ni $::all_tests::failed} {
        puts "FAILED: listed miss $name passed or did not run, so its row must go"
        set ::all_tests::status 1
    }
}
puts [expr {$::all_tests::status ? "unit tests: FAIL" : "unit tests: PASS"}]
exit $::all_tests::status
