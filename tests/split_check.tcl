# Split check on a synthetic geometry matrix
#
# Runs the area and perimeter split on rectangles with known coefficients
# and prints the worst relative error of the two coefficients. Exits 1 when
# that error is above 1e-6 or when the split fails.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require subrix

# Draw rectangles whose A/P ratios all differ
#
# Each entry is a width and a height in um.
set rectangles {{2 3} {4 3} {6 5} {10 4} {3 9} {8 8}}
set areas {}
set perimeters {}
foreach rectangle $rectangles {
    lassign $rectangle width height
    lappend areas [expr {double($width * $height)}]
    lappend perimeters [expr {2.0 * ($width + $height)}]
}

# Give the area term a junction law and the perimeter term a constant
set biases {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5}
set perimeter_coefficient 0.03e-15
proc area_coefficient {bias} {
    return [expr {0.11e-15 / pow(1.0 - $bias / 0.46, 0.23)}]
}
set totals {}
foreach bias $biases {
    dict set totals $bias [lmap area $areas perimeter $perimeters {
        expr {[area_coefficient $bias] * $area + $::perimeter_coefficient * $perimeter}
    }]
}
puts "split check: [llength $rectangles] rectangles, [llength $biases] biases,\
    cjs_a 0.11 fF/um2 at 0 V with vd 0.46 V and z 0.23, cjs_p 0.03 fF/um"

# Split and compare both coefficients at every bias
if {[catch {::subrix::scaling::split $areas $perimeters $totals} split]} {
    puts "split check: the split failed: $split"
    exit 1
}
set worst 0.0
set where {}
foreach bias $biases {
    set coefficients [dict get $split coefficients $bias]
    foreach name {area perimeter} expected [list [area_coefficient $bias] $perimeter_coefficient] {
        set error [expr {abs([dict get $coefficients $name] / $expected - 1.0)}]
        if {$error > $worst || $where eq {}} {
            set worst $error
            set where "$name coefficient at $bias V"
        }
    }
}
puts "split_coefficient_error = [format %.6g $worst]"
puts "split check: worst at the $where"
if {!($worst <= 1e-6)} {
    puts "split check: FAIL, split coefficient error above 1e-6"
    exit 1
}
puts "split check: PASS"
