# Pending list check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require subrix

# Print the list
set path [lindex $argv 0]
if {[catch {::subrix::commands::pending_rows $path} rows]} {
    puts "pending: FAIL, $rows"
    exit 1
}
puts "pending: $path holds [llength $rows] rows"
foreach row $rows {
    puts "  [lindex $row 0]  [lindex $row 1]"
}

# Refuse accuracy rows
set accuracy [::subrix::commands::accuracy_rows $rows subrix]
if {[llength $accuracy] > 0} {
    foreach row $accuracy {
        puts "pending: FAIL, accuracy row [lindex $row 0] may not stand on the list"
    }
    exit 1
}
puts "pending: PASS, no accuracy row stands on the list"
