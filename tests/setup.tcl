# Common set-up for test files

package require tcltest
namespace import -force ::tcltest::*

set ::test_dir [file dirname [file normalize [info script]]]
set ::project_root [file dirname $::test_dir]
if {[lsearch -exact $::auto_path [file join $::project_root lib]] < 0} {
    lappend ::auto_path [file join $::project_root lib]
}
package require subrix
