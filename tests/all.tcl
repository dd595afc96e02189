# Subrix unit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

# Read the listed misses
#
# Rows of signoff/pending whose key starts with "test:" name a test case that
# is known to fail. Such a failure does not fail the run, but a listed test
# that passes does, so that its row is removed.
set misses {}
set pending [file join $root signoff pending]
if {[file isfile $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^test:(\S+)\s+\S} $line -> name]} {
            dict set misses $name [string trim [string range $line [string length "test:$name"] end]]
        }
    }
    close $channel
}

# Keep the names of failed tests
#
# The wrapper calls tcltest's own test command from the caller's frame, so
# test bodies still run where the test file put them.
set failed {}
rename ::tcltest::test ::tcltest::test_inner
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set result [uplevel 1 [list ::tcltest::test_inner $name {*}$args]]
    if {$::tcltest::numTests(Failed) > $before && $name ni $::failed} {
        lappend ::failed $name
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
set status 0
if {$broken && [llength $failed] == 0} {
    puts "FAILED: a test file failed outside its test cases"
    set status 1
}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name is not a listed miss"
        set status 1
    }
}
dict for {name reason} $misses {
    if {$name ni $failed} {
        puts "FAILED: listed miss $name passed or did not run, so its row must go"
        set status 1
    }
}
puts [expr {$status ? "unit tests: FAIL" : "unit tests: PASS"}]
exit $status
