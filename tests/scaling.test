# Tests of the area and perimeter split

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scaling_scratch_root $::env(TMPDIR)
} else {
    set scaling_scratch_root /tmp
}
set scaling_scratch [file join $scaling_scratch_root subrix-scaling-test-[pid]]
file delete -force $scaling_scratch
file mkdir $scaling_scratch
puts "scaling tests: scratch folder $scaling_scratch"

# Take the biases and geometries of flows/extract.tcl
set scaling_biases {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5}
set scaling_fitted {0 -0.5 -1.0 -1.5 -2.0 -2.5}
set scaling_unseen {-0.25 -0.75 -1.25 -1.75 -2.25}
set scaling_fit {1 2 4 6 8 10}
set scaling_predict {3 5 7 9}

# Tell whether a value is within a relative distance of another
proc scaling_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Give the message of a failing script
proc scaling_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Give the drawn TRANS width in um
#
# Restate the PCell's outline here, so that the split is checked against
# numbers that geometry.tcl did not make.
proc scaling_width {nx} {
    return [expr {4.9 + 1.85 * ($nx - 1)}]
}

# Give the drawn TRANS area in um2
proc scaling_area {nx} {
    return [expr {5.31 * [scaling_width $nx]}]
}

# Give the drawn TRANS perimeter in um
proc scaling_perimeter {nx} {
    return [expr {2.0 * (5.31 + [scaling_width $nx])}]
}

# Give a junction law at one bias
proc scaling_law {cjs vds zs bias} {
    return [expr {$cjs / pow(1.0 - $bias / $vds, $zs)}]
}

# Reset the command state
#
# The build folder points at the scratch folder, so that nothing a test
# starts can write into the repository's build folder.
proc scaling_reset {} {
    set ::subrix::commands::vars $::subrix::commands::defaults
    dict set ::subrix::commands::vars build [file join $::scaling_scratch build]
    set ::subrix::commands::devices {}
    set ::subrix::commands::benches {}
    set ::subrix::commands::results {}
    set ::subrix::commands::figures {}
    set ::subrix::commands::scalings {}
}

# Run a script and keep what it printed on stdout
#
# Gives the return code, the result and the printed lines. The lines still
# reach stdout, so the test log shows them as progress.
proc scaling_capture {script} {
    set ::scaling_lines {}
    rename ::puts ::scaling_plain_puts
    proc ::puts {args} {
        if {[llength $args] == 1 || ([llength $args] == 2 && [lindex $args 0] eq "stdout")} {
            lappend ::scaling_lines [lindex $args end]
        }
        ::scaling_plain_puts {*}$args
    }
    set code [catch {uplevel 1 $script} result]
    rename ::puts {}
    rename ::scaling_plain_puts ::puts
    return [list $code $result $::scaling_lines]
}

puts "scaling tests: exact synthetic data on the drawn geometry"

# Give the Ctot of every geometry at every bench bias
#
# The area term follows a junction law and the perimeter term is the given
# constant.
proc scaling_totals {geometries cjs vds zs perimeter_term} {
    set totals {}
    foreach bias $::scaling_biases {
        set area_term [scaling_law $cjs $vds $zs $bias]
        dict set totals $bias [lmap nx $geometries {
            expr {$area_term * [scaling_area $nx] + $perimeter_term * [scaling_perimeter $nx]}
        }]
    }
    return $totals
}

# Compare a split with its known coefficients
#
# Gives every bias where a coefficient is off by more than 1e-12 relative,
# or a residual above 1e-13 of the largest Ctot there. An empty result
# is a pass. The largest errors go out as progress.
proc scaling_misses {split totals cjs vds zs perimeter_term} {
    set misses {}
    set coefficient_error 0.0
    set residual_error 0.0
    dict for {bias capacitances} $totals {
        set coefficients [dict get $split coefficients $bias]
        set expected [dict create area [scaling_law $cjs $vds $zs $bias] perimeter $perimeter_term]
        foreach name {area perimeter} {
            set value [dict get $coefficients $name]
            set coefficient_error [expr {max($coefficient_error, abs($value / [dict get $expected $name] - 1.0))}]
            if {![scaling_near $value [dict get $expected $name] 1e-12]} {
                lappend misses [list $bias $name $value [dict get $expected $name]]
            }
        }
        set largest [tcl::mathfunc::max {*}$capacitances]
        foreach residual [dict get $split residuals $bias] {
            set residual_error [expr {max($residual_error, abs($residual) / $largest)}]
            if {!(abs($residual) <= 1e-13 * $largest)} {
                lappend misses [list $bias residual $residual]
            }
        }
    }
    puts "scaling tests:   largest coefficient error [format %.3g $coefficient_error] relative,\
        largest residual [format %.3g $residual_error] of Ctot"
    return $misses
}

test scaling-1.1 {the drawn A and P of geometry.tcl match the outline written out here} -body {
    set misses {}
    for {set nx 1} {$nx <= 10} {incr nx} {
        if {![scaling_near [::subrix::geometry::area $nx] [scaling_area $nx] 1e-12]
                || ![scaling_near [::subrix::geometry::perimeter $nx] [scaling_perimeter $nx] 1e-12]} {
            lappend misses $nx
        }
    }
    set misses
} -result {}

test scaling-1.2 {split recovers an area law and a negative perimeter term at every bias} -body {
    set areas [lmap nx $scaling_fit {scaling_area $nx}]
    set perimeters [lmap nx $scaling_fit {scaling_perimeter $nx}]
    set totals [scaling_totals $scaling_fit 0.0917e-15 0.53 0.31 -0.0213e-15]
    set split [::subrix::scaling::split $areas $perimeters $totals]
    list [dict size [dict get $split coefficients]] \
        [scaling_misses $split $totals 0.0917e-15 0.53 0.31 -0.0213e-15]
} -result {11 {}}

test scaling-1.3 {split recovers an area law and a positive constant perimeter term at every bias} -body {
    set areas [lmap nx $scaling_fit {scaling_area $nx}]
    set perimeters [lmap nx $scaling_fit {scaling_perimeter $nx}]
    set totals [scaling_totals $scaling_fit 0.143e-15 0.71 0.42 0.0371e-15]
    set split [::subrix::scaling::split $areas $perimeters $totals]
    list [dict size [dict get $split coefficients]] \
        [scaling_misses $split $totals 0.143e-15 0.71 0.42 0.0371e-15]
} -result {11 {}}

test scaling-1.4 {split keeps the geometries in the given order} -body {
    # Reverse the geometries, so that a split that sorted them would still pass 1.2
    set reversed [lreverse $scaling_fit]
    set areas [lmap nx $reversed {scaling_area $nx}]
    set perimeters [lmap nx $reversed {scaling_perimeter $nx}]
    set totals [scaling_totals $reversed 0.0917e-15 0.53 0.31 -0.0213e-15]
    set split [::subrix::scaling::split $areas $perimeters $totals]
    scaling_misses $split $totals 0.0917e-15 0.53 0.31 -0.0213e-15
} -result {}

puts "scaling tests: a hand check by Cramer's rule"

test scaling-2.1 {split on six geometries gives the two-geometry solution of Cramer's rule} -body {
    # Take the drawn outline of Nx 2 and Nx 8 as numbers
    #
    # Nx 2 is 6.75 um wide and Nx 8 is 17.85 um wide, both 5.31 um high.
    set area_two 35.8425
    set perimeter_two 24.12
    set area_eight 94.7835
    set perimeter_eight 46.32

    # Form Ctot at -1.0 V from the area law and the perimeter constant
    set area_term [scaling_law 0.0917e-15 0.53 0.31 -1.0]
    set perimeter_term -0.0213e-15
    set total_two [expr {$area_term * $area_two + $perimeter_term * $perimeter_two}]
    set total_eight [expr {$area_term * $area_eight + $perimeter_term * $perimeter_eight}]

    # Solve the two equations by Cramer's rule
    set determinant [expr {$area_two * $perimeter_eight - $area_eight * $perimeter_two}]
    set hand_area [expr {($total_two * $perimeter_eight - $total_eight * $perimeter_two) / $determinant}]
    set hand_perimeter [expr {($area_two * $total_eight - $area_eight * $total_two) / $determinant}]
    puts "scaling tests:   Cramer's rule at -1.0 V gives cjs_a [format %.10g [expr {1e15 * $hand_area}]] fF/um2\
        and cjs_p [format %.10g [expr {1e15 * $hand_perimeter}]] fF/um"

    # Split all six geometries at the same bias
    set areas [lmap nx $scaling_fit {scaling_area $nx}]
    set perimeters [lmap nx $scaling_fit {scaling_perimeter $nx}]
    set totals [dict create -1.0 [lmap area $areas perimeter $perimeters {
        expr {$area_term * $area + $perimeter_term * $perimeter}
    }]]
    set split [::subrix::scaling::split $areas $perimeters $totals]
    set coefficients [dict get $split coefficients -1.0]
    list [scaling_near [dict get $coefficients area] $hand_area 1e-9] \
        [scaling_near [dict get $coefficients perimeter] $hand_perimeter 1e-9] \
        [scaling_near $hand_area $area_term 1e-9] [scaling_near $hand_perimeter $perimeter_term 1e-9]
} -result {1 1 1 1}

puts "scaling tests: the condition number limit"

# Build a matrix of known singular values
#
# The columns first u1 and second u2 are orthogonal, since u1 = (1 1 1 1)/2
# and u2 = (1 -1 1 -1)/2. Their sum and difference are a rotation by 45
# degrees times the square root of two, so the singular values are
# sqrt(2) first and sqrt(2) second, and the condition number is first over
# second. Both are whole numbers below 2^53 whose sum and difference stay
# below 2^53, and every entry is that sum or difference times a power of
# two, so each entry is exact and the matrix holds its condition number
# exactly. Scale is a power of two that moves the entries into the range of
# drawn areas.
proc scaling_known_matrix {first second scale} {
    set rows {}
    foreach sign {1 -1 1 -1} {
        set sum [expr {$first + $sign * $second}]
        set difference [expr {$first - $sign * $second}]
        lappend rows [list [expr {$sum * $scale * 2.0 ** -53}] [expr {$difference * $scale * 2.0 ** -53}]]
    }
    return $rows
}

# Give a split's condition number or its message
proc scaling_split_rows {rows} {
    set areas [lmap row $rows {lindex $row 0}]
    set perimeters [lmap row $rows {lindex $row 1}]
    set totals [dict create 0 [lmap row $rows {expr {0.11e-15 * [lindex $row 0] + 0.03e-15 * [lindex $row 1]}}]]
    if {[catch {::subrix::scaling::split $areas $perimeters $totals} split]} {
        return $split
    }
    return [dict get $split condition]
}

# Place condition numbers either side of the limit
#
# Near 1e8 the SVD of tcllib gives the condition number to about 1e-8
# relative, since the least singular value is then worked out to about the
# double precision of the largest one. Test 3.3 measures this on 200
# matrices. The cases of the limit sit 3e-8 either side of it, three
# times that error, which is as close as the SVD lets the limit be tested.
set scaling_least 60000007
set scaling_past [expr {100000003 * $scaling_least}]
set scaling_inside [expr {99999997 * $scaling_least}]

test scaling-3.1 {condition gives the known ratio of a well-posed matrix and its singular values} -body {
    set rows [scaling_known_matrix 41 2 128.0]
    lassign [::subrix::scaling::decompose $rows] left values right
    set expected [list [expr {sqrt(2.0) * 41 * 128.0 * 2.0 ** -52}] [expr {sqrt(2.0) * 2 * 128.0 * 2.0 ** -52}]]
    list [scaling_near [::subrix::scaling::condition $rows] 20.5 1e-14] \
        [scaling_near [tcl::mathfunc::max {*}$values] [lindex $expected 0] 1e-14] \
        [scaling_near [tcl::mathfunc::min {*}$values] [lindex $expected 1] 1e-14]
} -result {1 1 1}

test scaling-3.2 {condition gives 100000003 and 99999997 to 2e-8 on matrices built to hold them} -body {
    set past [::subrix::scaling::condition [scaling_known_matrix $scaling_past $scaling_least 64.0]]
    set inside [::subrix::scaling::condition [scaling_known_matrix $scaling_inside $scaling_least 64.0]]
    puts "scaling tests:   condition [format %.12g $past] for 100000003,\
        [format %.12g $inside] for 99999997"
    list [scaling_near $past 100000003.0 2e-8] [scaling_near $inside 99999997.0 2e-8]
} -result {1 1}

test scaling-3.3 {condition stays within 2e-8 of the known value on 200 matrices near 1e8} -body {
    set largest 0.0
    set misses {}
    for {set index 0} {$index < 200} {incr index} {
        set second [expr {45035997 + 224501 * $index}]
        set offset [expr {($index * 37) % 201 - 100}]
        set first [expr {100000000 * $second + $offset}]
        set known [expr {double($first) / $second}]
        set condition [::subrix::scaling::condition [scaling_known_matrix $first $second 64.0]]
        set error [expr {abs($condition / $known - 1.0)}]
        set largest [expr {max($largest, $error)}]
        if {!($error <= 2e-8)} {
            lappend misses [list $first $second $condition]
        }
    }
    puts "scaling tests:   largest relative error of the condition number near 1e8:\
        [format %.3g $largest]"
    set misses
} -result {}

test scaling-3.4 {split refuses a matrix of condition number 100000003, just past the limit} -body {
    scaling_split_rows [scaling_known_matrix $scaling_past $scaling_least 64.0]
} -match glob -result {subrix: the geometry matrix has condition number *, above the limit 1e+08, so the split has no result}

test scaling-3.5 {split takes a matrix of condition number 99999997, just inside the limit} -body {
    set condition [scaling_split_rows [scaling_known_matrix $scaling_inside $scaling_least 64.0]]
    list [string is double -strict $condition] [expr {$condition <= 1e8}] [scaling_near $condition 99999997.0 2e-8]
} -result {1 1 1}

test scaling-3.6 {split refuses a matrix whose second column is three times the first} -body {
    set rows [lmap nx $scaling_fit {list [scaling_area $nx] [expr {3.0 * [scaling_area $nx]}]}]
    list [scaling_split_rows $rows] [expr {[::subrix::scaling::condition $rows] > 1e8}]
} -match glob -result {{subrix: the geometry matrix has condition number *, above the limit 1e+08, so the split has no result} 1}

test scaling-3.7 {split refuses a matrix of two equal columns} -body {
    set rows [lmap nx $scaling_fit {list [scaling_perimeter $nx] [scaling_perimeter $nx]}]
    scaling_split_rows $rows
} -match glob -result {subrix: the geometry matrix has condition number *, above the limit 1e+08, so the split has no result}

test scaling-3.8 {condition of the drawn matrix matches its Gram matrix worked out by hand} -body {
    # Sum the Gram matrix of the drawn A and P
    set area_squares 0.0
    set cross 0.0
    set perimeter_squares 0.0
    foreach nx $scaling_fit {
        set area [scaling_area $nx]
        set perimeter [scaling_perimeter $nx]
        set area_squares [expr {$area_squares + $area * $area}]
        set cross [expr {$cross + $area * $perimeter}]
        set perimeter_squares [expr {$perimeter_squares + $perimeter * $perimeter}]
    }

    # Take the condition number from the two eigenvalues
    #
    # The least eigenvalue is the determinant over the largest one, which
    # avoids the cancellation of the smaller root.
    set trace [expr {$area_squares + $perimeter_squares}]
    set determinant [expr {$area_squares * $perimeter_squares - $cross * $cross}]
    set largest [expr {($trace + sqrt($trace * $trace - 4.0 * $determinant)) / 2.0}]
    set least [expr {$determinant / $largest}]
    set hand [expr {sqrt($largest / $least)}]
    set rows [lmap nx $scaling_fit {list [scaling_area $nx] [scaling_perimeter $nx]}]
    set condition [::subrix::scaling::condition $rows]
    puts "scaling tests:   condition of the drawn \[A P\] on Nx [join $scaling_fit { }]:\
        [format %.10g $condition], by hand [format %.10g $hand]"
    scaling_near $condition $hand 1e-10
} -result 1

test scaling-3.9 {the refusal just past the limit prints a condition number above the limit} -body {
    # Expect more than six digits, which print 100000003 as 1e+08, the limit itself.
    set message [scaling_split_rows [scaling_known_matrix $scaling_past $scaling_least 64.0]]
    regexp {condition number (\S+),} $message -> printed
    list $printed [expr {$printed > 1e8}]
} -match glob -result {* 1}

puts "scaling tests: judging a held-out prediction"

test scaling-4.1 {judge takes the 0.1 fF floor on a 1 fF reference} -body {
    scaling_near [::subrix::scaling::judge 1.09e-15 1e-15] 0.9 1e-9
} -result 1

test scaling-4.2 {judge takes 5 % on a 4 fF reference} -body {
    scaling_near [::subrix::scaling::judge 4.09e-15 4e-15] 0.45 1e-9
} -result 1

test scaling-4.3 {judge switches from the floor to 5 % at 2 fF} -body {
    # Miss each reference by 0.1 fF
    list [scaling_near [::subrix::scaling::judge 2.0e-15 1.9e-15] 1.0 1e-9] \
        [scaling_near [::subrix::scaling::judge 2.2e-15 2.1e-15] [expr {0.1 / 0.105}] 1e-9]
} -result {1 1}

test scaling-4.4 {judge gives a ratio just past 1 and just inside 1 under 5 %} -body {
    set past [::subrix::scaling::judge 4.2004e-15 4e-15]
    set inside [::subrix::scaling::judge 4.1996e-15 4e-15]
    list [scaling_near $past 1.002 1e-9] [expr {$past > 1.0}] [scaling_near $inside 0.998 1e-9] [expr {$inside < 1.0}]
} -result {1 1 1 1}

test scaling-4.5 {judge gives a ratio just past 1 and just inside 1 under the floor} -body {
    set past [::subrix::scaling::judge 0.8998e-15 1e-15]
    set inside [::subrix::scaling::judge 0.9002e-15 1e-15]
    list [scaling_near $past 1.002 1e-9] [expr {$past > 1.0}] [scaling_near $inside 0.998 1e-9] [expr {$inside < 1.0}]
} -result {1 1 1 1}

test scaling-4.6 {judge counts a prediction above and below the reference alike} -body {
    list [scaling_near [::subrix::scaling::judge 4.15e-15 4e-15] 0.75 1e-9] \
        [scaling_near [::subrix::scaling::judge 3.85e-15 4e-15] 0.75 1e-9] \
        [scaling_near [::subrix::scaling::judge 3.95e-15 4e-15] 0.25 1e-9] \
        [scaling_near [::subrix::scaling::judge 0.93e-15 1e-15] 0.7 1e-9]
} -result {1 1 1 1}

test scaling-4.7 {judge refuses a zero and a negative reference} -body {
    list [scaling_failure {::subrix::scaling::judge 1e-15 0.0}] \
        [scaling_failure {::subrix::scaling::judge 1e-15 -1e-15}]
} -result {{subrix: held-out reference Ctot 0.0 F is not positive} {subrix: held-out reference Ctot -1e-15 F is not positive}}

test scaling-4.8 {judge refuses a reference or a prediction that is not a finite number} -body {
    list [scaling_failure {::subrix::scaling::judge 1e-15 abc}] \
        [scaling_failure {::subrix::scaling::judge 1e-15 {}}] \
        [scaling_failure {::subrix::scaling::judge 1e-15 NaN}] \
        [scaling_failure {::subrix::scaling::judge 1e-15 Inf}] \
        [scaling_failure {::subrix::scaling::judge 1,0e-15 1e-15}]
} -result {{subrix: held-out reference 'abc' is not a finite number} {subrix: held-out reference '' is not a finite number} {subrix: held-out reference 'NaN' is not a finite number} {subrix: held-out reference 'Inf' is not a finite number} {subrix: held-out prediction '1,0e-15' is not a finite number}}

puts "scaling tests: picking the worst held-out record"

test scaling-5.1 {worst picks the larger of two unequal ratios in both orders} -body {
    set lower [dict create nx 7 bias -1.25 ratio 0.64]
    set higher [dict create nx 5 bias -0.75 ratio 0.91]
    list [::subrix::scaling::worst [list $lower $higher]] [::subrix::scaling::worst [list $higher $lower]]
} -result {{nx 5 bias -0.75 ratio 0.91} {nx 5 bias -0.75 ratio 0.91}}

test scaling-5.2 {worst picks the largest of three wherever it stands} -body {
    set records [list [dict create nx 3 bias -0.25 ratio 0.3] [dict create nx 9 bias -2.25 ratio 1.7] \
        [dict create nx 5 bias -1.75 ratio 0.05]]
    set picked {}
    foreach order {{0 1 2} {1 0 2} {2 0 1} {0 2 1}} {
        lappend picked [dict get [::subrix::scaling::worst [lmap index $order {lindex $records $index}]] nx]
    }
    set picked
} -result {9 9 9 9}

test scaling-5.3 {worst refuses an empty list} -body {
    scaling_failure {::subrix::scaling::worst {}}
} -result {subrix: no held-out prediction to judge}

test scaling-5.4 {worst refuses a record with no ratio} -body {
    scaling_failure {::subrix::scaling::worst [list [dict create nx 3 ratio 0.2] [dict create nx 5 bias -0.75]]}
} -result {subrix: held-out record has no ratio: nx 5 bias -0.75}

test scaling-5.5 {worst refuses a ratio that is not a finite number} -body {
    list [scaling_failure {::subrix::scaling::worst [list [dict create nx 3 ratio 0.2] [dict create nx 5 ratio high]]}] \
        [scaling_failure {::subrix::scaling::worst [list [dict create nx 3 ratio NaN] [dict create nx 5 ratio 0.2]]}]
} -result {{subrix: held-out ratio 'high' is not a finite number} {subrix: held-out ratio 'NaN' is not a finite number}}

puts "scaling tests: junction laws of the coefficients"

test scaling-6.1 {coefficient_law recovers cjs, vds and zs of a positive coefficient} -body {
    set values [lmap bias $scaling_fitted {scaling_law 0.0917e-15 0.53 0.31 $bias}]
    set result [::subrix::scaling::coefficient_law $scaling_fitted $values]
    set law [dict get $result law]
    list [dict get $result reason] [scaling_near [dict get $law cjs] 0.0917e-15 1e-8] \
        [scaling_near [dict get $law vds] 0.53 1e-8] [scaling_near [dict get $law zs] 0.31 1e-8]
} -result {{} 1 1 1}

test scaling-6.2 {coefficient_law gives no law for a coefficient negative at every bias} -body {
    set values [lmap bias $scaling_fitted {expr {-[scaling_law 0.0213e-15 0.53 0.31 $bias]}}]
    ::subrix::scaling::coefficient_law $scaling_fitted $values
} -result {law {} reason {negative at every bias, no law}}

test scaling-6.3 {coefficient_law names exactly the biases where a mixed coefficient is negative} -body {
    set values {0.21e-15 -0.02e-15 0.17e-15 0.15e-15 -0.01e-15 0.12e-15}
    ::subrix::scaling::coefficient_law $scaling_fitted $values
} -result {law {} reason {not positive at -0.5, -2.0 V, no law}}

test scaling-6.4 {coefficient_law counts a zero as not positive} -body {
    list [::subrix::scaling::coefficient_law $scaling_fitted {0.21e-15 0.19e-15 0.17e-15 0.0 0.13e-15 0.12e-15}] \
        [::subrix::scaling::coefficient_law $scaling_fitted {-0.21e-15 -0.19e-15 0.0 -0.15e-15 -0.13e-15 -0.12e-15}] \
        [::subrix::scaling::coefficient_law {0 -1.0 -2.0} {0.0 0.0 0.0}]
} -result {{law {} reason {not positive at -1.5 V, no law}} {law {} reason {not positive at 0, -0.5, -1.0, -1.5, -2.0, -2.5 V, no law}} {law {} reason {not positive at 0, -1.0, -2.0 V, no law}}}

test scaling-6.5 {coefficient_law refuses values of another length than the biases} -body {
    scaling_failure {::subrix::scaling::coefficient_law {0 -1.0 -2.0} {0.2e-15 0.1e-15}}
} -match glob -result {subrix: coefficient over bias holds 2 values for 3 *}

test scaling-6.6 {coefficient_law refuses an empty bias list} -body {
    # Expect a refusal, because an empty list would count as negative at every bias.
    scaling_failure {::subrix::scaling::coefficient_law {} {}}
} -match glob -result {subrix: *}

# Give the card's cjs of a geometry
proc scaling_cjs {nx} {
    return [expr {4.56e-15 * pow($nx / 4.0, 0.8)}]
}

# Give the Ctot of a geometry at a bias
proc scaling_total {nx bias} {
    return [scaling_law [scaling_cjs $nx] 0.46 0.23 $bias]
}

# Build a kit run whose basis B gives the model's Ctot
#
# Im(y11) carries Ctot plus 0.37 fF and Im(y12) takes the 0.37 fF away
# again, so only the sum of the two holds Ctot. The second frequency holds
# 1.3 times Ctot, so a reference read anywhere but at the lowest frequency
# misses the hand calculation.
proc scaling_kit_run {nx} {
    set pi 3.14159265358979323846
    set frequencies {1e8 1.2589254117941673e8}
    set y {}
    foreach bias $::scaling_biases {
        set total [scaling_total $nx $bias]
        set y11 {}
        set y12 {}
        foreach frequency $frequencies factor {1.0 1.3} {
            set omega [expr {2.0 * $pi * $frequency}]
            lappend y11 [list [expr {2.1e-6 * $nx}] [expr {$omega * ($factor * $total + 0.37e-15)}]]
            lappend y12 [list [expr {-0.4e-6 * $nx}] [expr {-$omega * 0.37e-15}]]
        }
        dict set y $bias [dict create y11 $y11 y12 $y12]
    }
    return [dict create freq $frequencies y $y]
}

# Build the results of char_substrate for the given geometries
#
# The extracted parameters follow the card's laws. Rsu and Csu of the
# extraction are the card's lines shifted by the given offsets, in ohm and F
# per Nx, so that a test can tell the extracted line from the card's.
proc scaling_state {geometries {rsu_shift 0.0} {csu_shift 0.0}} {
    set models {}
    foreach nx $geometries {
        set card [dict create cjs [scaling_cjs $nx] vds 0.46 zs 0.23 Cscp 0.0 \
            Rsu [expr {301.0 + 100.0 * $nx}] Csu [expr {23e-15 - 1.5e-15 * $nx}] \
            Rcx [expr {11.0 + 2.5 * $nx}]]
        set parameters [dict create Cscp 0.0 cjs [scaling_cjs $nx] vds 0.46 zs 0.23 \
            Rsu [expr {301.0 + (100.0 + $rsu_shift) * $nx}] Csu [expr {23e-15 - (1.5e-15 - $csu_shift) * $nx}] \
            Rcx [expr {13.0 + 1.75 * $nx}]]
        dict set models npn13g2_nx$nx [dict create nx $nx card $card kit_run [scaling_kit_run $nx] \
            extraction [dict create status ok parameters $parameters]]
    }
    return [dict create corner typ temperature 27 section hbt_typ fitted $::scaling_fitted \
        unseen $::scaling_unseen models $models]
}

# Run char_scaling on the synthetic results of Nx 1 to 10
proc scaling_run {args} {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10} {*}$args]
    return [scaling_capture {char_scaling npn13g2 -fit $::scaling_fit -predict $::scaling_predict}]
}

# Split Ctot at one bias by hand
#
# Solves the normal equations of the least-squares split on the fitted
# geometries by Cramer's rule. Gives cjs_a and cjs_p.
proc scaling_hand_split {bias} {
    set area_squares 0.0
    set cross 0.0
    set perimeter_squares 0.0
    set area_total 0.0
    set perimeter_total 0.0
    foreach nx $::scaling_fit {
        set area [scaling_area $nx]
        set perimeter [scaling_perimeter $nx]
        set total [scaling_total $nx $bias]
        set area_squares [expr {$area_squares + $area * $area}]
        set cross [expr {$cross + $area * $perimeter}]
        set perimeter_squares [expr {$perimeter_squares + $perimeter * $perimeter}]
        set area_total [expr {$area_total + $area * $total}]
        set perimeter_total [expr {$perimeter_total + $perimeter * $total}]
    }
    set determinant [expr {$area_squares * $perimeter_squares - $cross * $cross}]
    return [list [expr {($area_total * $perimeter_squares - $cross * $perimeter_total) / $determinant}] \
        [expr {($area_squares * $perimeter_total - $cross * $area_total) / $determinant}]]
}

# Work out the held-out ratio of Nx 3 by hand
#
# Predicts Nx 3 from the hand split at each unseen bias and divides its
# error by 5 % of the reference or 0.1 fF, whichever is larger. Gives the
# largest ratio over the unseen biases.
proc scaling_hand_ratio {} {
    set largest 0.0
    foreach bias $::scaling_unseen {
        lassign [scaling_hand_split $bias] area_coefficient perimeter_coefficient
        set predicted [expr {$area_coefficient * [scaling_area 3] + $perimeter_coefficient * [scaling_perimeter 3]}]
        set reference [scaling_total 3 $bias]
        set bound [expr {max(0.05 * $reference, 0.1e-15)}]
        set largest [expr {max($largest, abs($predicted - $reference) / $bound)}]
    }
    return $largest
}

# Find the first printed line that matches a pattern
proc scaling_line_index {lines pattern} {
    return [lsearch -regexp $lines $pattern]
}

puts "scaling tests: input refusals"

# Run char_scaling on a state that cannot be split
#
# Gives the return code, the result, the lines that say why, the kept
# status and whether heldout_ratio was printed.
proc scaling_unjudged {state} {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 $state
    lassign [scaling_capture {char_scaling npn13g2 -fit $::scaling_fit -predict $::scaling_predict}] code result lines
    set status {}
    if {[dict exists $::subrix::commands::scalings npn13g2]} {
        set status [dict get $::subrix::commands::scalings npn13g2 status]
    }
    return [list $code $result [lsearch -all -inline -glob $lines "subrix: heldout_ratio has no value: *"] \
        $status [dict exists $::subrix::commands::figures heldout_ratio]]
}

test scaling-7.1 {char_scaling without a predicted geometry says why and prints no heldout_ratio} -body {
    scaling_unjudged [scaling_state {1 2 3 4 5 6 8 9 10}]
} -result {0 {} {{subrix: heldout_ratio has no value: Nx 7 of npn13g2 was not characterised}} unjudged 0}

test scaling-7.2 {char_scaling without a fitted geometry says why and prints no heldout_ratio} -body {
    scaling_unjudged [scaling_state {1 2 3 5 6 7 8 9 10}]
} -result {0 {} {{subrix: heldout_ratio has no value: Nx 4 of npn13g2 was not characterised}} unjudged 0}

test scaling-7.3 {char_scaling refuses a geometry listed twice in -fit and in -predict} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    list [scaling_failure {char_scaling npn13g2 -fit {1 2 4 6 4 10} -predict $scaling_predict}] \
        [scaling_failure {char_scaling npn13g2 -fit $scaling_fit -predict {3 5 3}}]
} -result {{subrix: char_scaling: Nx 4 is listed twice among the fit geometries} {subrix: char_scaling: Nx 3 is listed twice among the predict geometries}}

test scaling-7.4 {char_scaling refuses a geometry both fitted and predicted} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    scaling_failure {char_scaling npn13g2 -fit $scaling_fit -predict {3 6 9}}
} -result {subrix: char_scaling: Nx 6 is both fitted and predicted}

test scaling-7.5 {split refuses a Ctot list of the wrong length at one bias} -body {
    set areas [lmap nx $scaling_fit {scaling_area $nx}]
    set perimeters [lmap nx $scaling_fit {scaling_perimeter $nx}]
    set totals [scaling_totals $scaling_fit 0.0917e-15 0.53 0.31 -0.0213e-15]
    dict set totals -0.5 [lrange [dict get $totals -0.5] 0 end-1]
    scaling_failure {::subrix::scaling::split $areas $perimeters $totals}
} -result {subrix: Ctot at -0.5 V holds 5 values for 6 geometries}

test scaling-7.6 {split refuses areas and perimeters of unequal length} -body {
    set areas [lmap nx $scaling_fit {scaling_area $nx}]
    set perimeters [lmap nx {1 2 4 6 8} {scaling_perimeter $nx}]
    list [scaling_failure {::subrix::scaling::split $areas $perimeters {0 {1 2 3 4 5 6}}}] \
        [scaling_failure {::subrix::scaling::split [lrange $areas 0 end-1] [concat $perimeters 60.0] {0 {1 2 3 4 5}}}]
} -result {{subrix: perimeters holds 5 values for 6 geometries} {subrix: perimeters holds 6 values for 5 geometries}}

test scaling-7.7 {split refuses fewer geometries than coefficients} -body {
    list [scaling_failure {::subrix::scaling::split {55.4895} {31.52} {0 {1e-15}}}] \
        [scaling_failure {::subrix::scaling::split {} {} {0 {}}}]
} -result {{subrix: the geometry matrix has 1 rows for 2 columns, so the split needs 1 more geometries} {subrix: the geometry matrix has no rows}}

test scaling-7.8 {char_scaling refuses a single fitted geometry} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    scaling_failure {char_scaling npn13g2 -fit {4} -predict $scaling_predict}
} -result {subrix: char_scaling: the geometry matrix has 1 rows for 2 columns, so the split needs 1 more geometries}

test scaling-7.9 {char_scaling refuses Nx 0, Nx 11 and Nx written 010} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    list [scaling_failure {char_scaling npn13g2 -fit {0 2 4 6 8 10} -predict $scaling_predict}] \
        [scaling_failure {char_scaling npn13g2 -fit $scaling_fit -predict {3 5 11}}] \
        [scaling_failure {char_scaling npn13g2 -fit {1 2 4 6 8 010} -predict $scaling_predict}]
} -result {{subrix: char_scaling: geometry area: Nx '0' is not an integer from 1 to 10} {subrix: char_scaling: geometry area: Nx '11' is not an integer from 1 to 10} {subrix: char_scaling: Nx of -fit '010' is not a decimal integer (a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10)}}

test scaling-7.10 {check_geometries refuses Nx 010, Nx 11 and an empty list} -body {
    list [scaling_failure {::subrix::scaling::check_geometries fit {1 010}}] \
        [scaling_failure {::subrix::scaling::check_geometries fit {1 11}}] \
        [scaling_failure {::subrix::scaling::check_geometries fit {}}]
} -result {{subrix: geometry area: Nx '010' is not a decimal integer (a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10)} {subrix: geometry area: Nx '11' is not an integer from 1 to 10} {subrix: the fit geometries are empty}}

test scaling-7.11 {char_scaling refuses a device without results, and says why for a leaky device and a failed extraction} -body {
    scaling_reset
    set found [list [scaling_failure {char_scaling npn13g2 -fit $scaling_fit -predict $scaling_predict}]]
    set state [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    lappend found [scaling_unjudged [dict replace $state leaky {4}]]
    dict set state models npn13g2_nx8 extraction [dict create status failed reason "the fit did not settle"]
    lappend found [scaling_unjudged $state]
} -result {{subrix: char_scaling: device 'npn13g2' has not been characterised} {0 {} {{subrix: heldout_ratio has no value: the cold bench of npn13g2 found leakage, so no model was extracted}} unjudged 0} {0 {} {{subrix: heldout_ratio has no value: npn13g2_nx8 has no extracted network, the fit did not settle}} unjudged 0}}

test scaling-7.14 {report_scaling of a split that could not run gives the reason} -body {
    scaling_unjudged [scaling_state {1 2 3 4 5 6 8 9 10}]
    set path [report_scaling npn13g2 [file join $scaling_scratch unjudged]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [file tail $path] [lindex [split $text \n] 0] \
        [string match "*| split | did not run: Nx 7 of npn13g2 was not characterised |*" $text] \
        [regexp {\| command \| `[^`]+` \|\n\| commit \| [^|]+ \|} $text] \
        [string match "*## Figures\n\nNo figure was printed.\n" $text]
} -result [list scale.typ.md [::subrix::write::title # {Subrix scaling report}] 1 1 1]

test scaling-7.15 {char_scaling refuses a device whose subcircuit is not npn13G2} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2l [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    dict set ::subrix::commands::devices npn13g2l [dict create subckt npn13G2l]
    scaling_failure {char_scaling npn13g2l -fit $scaling_fit -predict $scaling_predict}
} -result {subrix: char_scaling: the drawn area and perimeter are those of npn13G2, not of npn13G2l}

test scaling-7.12 {char_scaling needs -predict, and split refuses a non-numeric area} -body {
    scaling_reset
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 7 8 9 10}]
    list [scaling_failure {char_scaling npn13g2 -fit $scaling_fit}] \
        [scaling_failure {::subrix::scaling::split {26.019 wide 55.4895} {20.42 24.12 31.52} {0 {1 2 3}}}]
} -result {{subrix: char_scaling: option -predict is required} {subrix: areas holds 'wide', which is not a finite number}}

test scaling-7.13 {report_scaling refuses a device without a scaling result} -body {
    scaling_reset
    scaling_failure {report_scaling npn13g2 [file join $scaling_scratch refused]}
} -result {subrix: report_scaling: device 'npn13g2' has no scaling result}

puts "scaling tests: char_scaling end to end on synthetic results"

test scaling-8.1 {char_scaling prints heldout_ratio once, before the line of a coefficient law} -body {
    lassign [scaling_run] code result lines
    set heldout [lsearch -all -regexp $lines {^heldout_ratio = }]
    set law [scaling_line_index $lines {cjs_[ap] }]
    list $code [llength $heldout] [expr {$law >= 0}] [expr {[lindex $heldout 0] < $law}]
} -result {0 1 1 1}

test scaling-8.2 {heldout_ratio equals the hand calculation on Nx 3} -body {
    set hand [scaling_hand_ratio]
    lassign [scaling_run] code result lines
    regexp -line {^heldout_ratio = (\S+)$} [join $lines \n] -> printed
    set kept [dict get $::subrix::commands::figures heldout_ratio]

    # Compare the printed six digits to their precision and the kept figure to 1e-9
    puts "scaling tests:   heldout_ratio by hand [format %.12g $hand], char_scaling gave [format %.12g $result],\
        relative difference [format %.3g [expr {$result / $hand - 1.0}]]"
    list $code [scaling_near $result $hand 1e-9] [scaling_near $kept $hand 1e-9] [scaling_near $printed $hand 5e-6]
} -result {0 1 1 1}

test scaling-8.3 {the worst held-out point is Nx 3 at an unseen bias} -body {
    lassign [scaling_run] code result lines
    set worst [dict get $::subrix::commands::scalings npn13g2 worst]
    list $code [dict get $worst nx] [expr {[dict get $worst bias] in $scaling_unseen}] \
        [llength [dict get $::subrix::commands::scalings npn13g2 records]]
} -result {0 3 1 20}

test scaling-8.4 {cjs_p has no law because it is negative at every bias, and cjs_a follows the card's law} -body {
    lassign [scaling_run] code result lines
    set laws [dict get $::subrix::commands::scalings npn13g2 laws]
    set area [dict get $laws area law]
    lassign [scaling_hand_split 0] hand_area hand_perimeter
    puts "scaling tests:   split at 0 V by hand: cjs_a [format %.10g [expr {1e15 * $hand_area}]] fF/um2,\
        cjs_p [format %.10g [expr {1e15 * $hand_perimeter}]] fF/um"
    list $code [dict get $laws perimeter] \
        [expr {[scaling_line_index $lines {^subrix: npn13g2: cjs_p negative at every bias, no law$}] >= 0}] \
        [scaling_near [dict get $area cjs] $hand_area 1e-8] [scaling_near [dict get $area vds] 0.46 1e-8] \
        [scaling_near [dict get $area zs] 0.23 1e-8] [expr {$hand_perimeter < 0.0}]
} -result {0 {law {} reason {negative at every bias, no law}} 1 1 1 1 1}

test scaling-8.5 {Rsu and Csu lines come back as 301 + 100 Nx ohm and 23 - 1.5 Nx fF} -body {
    lassign [scaling_run] code result lines
    set substrate [dict get $::subrix::commands::scalings npn13g2 substrate]
    list $code [scaling_near [dict get $substrate Rsu fit intercept] 301.0 1e-9] \
        [scaling_near [dict get $substrate Rsu fit slope] 100.0 1e-9] \
        [scaling_near [dict get $substrate Csu fit intercept] 23e-15 1e-9] \
        [scaling_near [dict get $substrate Csu fit slope] -1.5e-15 1e-9]
} -result {0 1 1 1 1}

test scaling-8.6 {the Rsu and Csu lines follow the extraction, and the card lines follow the card} -body {
    # Shift the extraction off the card by 7 ohm and 0.2 fF per Nx
    lassign [scaling_run 7.0 0.2e-15] code result lines
    set substrate [dict get $::subrix::commands::scalings npn13g2 substrate]
    list $code [scaling_near [dict get $substrate Rsu fit slope] 107.0 1e-9] \
        [scaling_near [dict get $substrate Csu fit slope] -1.3e-15 1e-9] \
        [scaling_near [dict get $substrate Rsu card slope] 100.0 1e-9] \
        [scaling_near [dict get $substrate Csu card slope] -1.5e-15 1e-9] \
        [scaling_near [dict get $substrate Rsu extracted 3] 622.0 1e-12]
} -result {0 1 1 1 1 1}

# Read the sections of a report
#
# Gives a dict from each heading to the lines under it.
proc scaling_sections {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sections {}
    set heading {}
    foreach line [split $text \n] {
        if {[string match {#*} $line]} {
            set heading $line
            dict set sections $heading {}
            continue
        }
        dict lappend sections $heading $line
    }
    return $sections
}

# Give the first cells of the body rows of a table
proc scaling_table_keys {lines} {
    set keys {}
    set row 0
    foreach line $lines {
        if {![string match {|*} $line]} {
            continue
        }
        incr row

        # Skip the header and the rule under it
        if {$row <= 2} {
            continue
        }
        lappend keys [string trim [lindex [split $line |] 1]]
    }
    return $keys
}

test scaling-8.7 {report_scaling writes every section and a coefficient table of the 11 biases} -body {
    lassign [scaling_run] code result lines
    set folder [file join $scaling_scratch report]
    set path [report_scaling npn13g2 $folder]
    set sections [scaling_sections $path]
    set headings [lmap heading [dict keys $sections] {regsub {,.*$} $heading {}}]
    list $code [file tail $path] $headings [scaling_table_keys [dict get $sections {## Split}]] \
        [lsearch -inline -glob [dict get $sections {## Coefficient laws}] {| cjs_p |*}]
} -result [list 0 scale.typ.md {{# Subrix scaling report} {## Run} {## Figures} {## Drawn geometry} {## Split} {## Coefficient laws} {## Held-out geometries} {## Substrate against Nx}} \
    {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} {| cjs_p | negative at every bias, no law |  |  |  |}]

test scaling-8.9 {the report gives the split's error at Nx 1 and 0 V as worked out by hand} -body {
    lassign [scaling_run] code result lines
    set path [report_scaling npn13g2 [file join $scaling_scratch error_column]]
    set sections [scaling_sections $path]

    # Work out the fitted line at Nx 1 and 0 V from the hand split
    lassign [scaling_hand_split 0] area_coefficient perimeter_coefficient
    set fitted [expr {$area_coefficient * [scaling_area 1] + $perimeter_coefficient * [scaling_perimeter 1]}]
    set hand [expr {100.0 * ($fitted / [scaling_total 1 0] - 1.0)}]
    set row [lsearch -inline -glob [dict get $sections {## Drawn geometry}] {| 1 |*}]
    set printed [string trim [lindex [split $row |] 6]]
    set predicted_row [lsearch -inline -glob [dict get $sections {## Drawn geometry}] {| 3 |*}]
    puts "scaling tests:   split error at Nx 1 and 0 V: [format %.6g $hand] % by hand, $printed % in the report"
    list $code [scaling_near $printed $hand 2e-3] [expr {$hand > 10.0}] [string trim [lindex [split $predicted_row |] 6]]
} -result {0 1 1 {}}

test scaling-8.8 {a split that cannot run or fails leaves no earlier result for report_scaling} -body {
    lassign [scaling_run] code result lines

    # Characterise again without Nx 7, so that the next split cannot run
    dict set ::subrix::commands::results npn13g2 [scaling_state {1 2 3 4 5 6 8 9 10}]
    set ::subrix::commands::figures {}
    lassign [scaling_capture {char_scaling npn13g2 -fit $scaling_fit -predict $scaling_predict}] unjudged
    set path [report_scaling npn13g2 [file join $scaling_scratch stale]]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Split with a geometry both fitted and predicted, which is an error
    set failed [scaling_failure {char_scaling npn13g2 -fit $scaling_fit -predict {3 4}}]
    list $code $unjudged [string match "*did not run: Nx 7 of npn13g2 was not characterised*" $text] \
        [string match "*## Held-out*" $text] $failed \
        [scaling_failure {report_scaling npn13g2 [file join $scaling_scratch stale]}]
} -result {0 0 1 0 {subrix: char_scaling: Nx 4 is both fitted and predicted} {subrix: report_scaling: device 'npn13g2' has no scaling result}}

puts "scaling tests: the split check script"

test scaling-9.1 {split_check.tcl exits 0 and prints a coefficient error of at most 1e-6} -body {
    set script [file join $::test_dir split_check.tcl]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach line [split $output \n] {
        puts "scaling tests:   $line"
    }
    set found [regexp -line {^split_coefficient_error = (\S+)$} $output -> error]
    list $status $found [expr {$found && [string is double -strict $error] && $error <= 1e-6}]
} -result {0 1 1}

# Leave the command state as the package sets it up
scaling_reset
set ::subrix::commands::vars $::subrix::commands::defaults

# Remove the scratch folder
file delete -force $scaling_scratch

cleanupTests
