# Tests of the admittance table, its grid and its check

source [file join [file dirname [info script]] setup.tcl]

# Make a scratch folder with its own build folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set table_scratch_root $::env(TMPDIR)
} else {
    set table_scratch_root /tmp
}
set table_scratch [file join $table_scratch_root subrix-table-test-[pid]]
file delete -force $table_scratch
file mkdir $table_scratch
set table_saved_build_dir $::subrix::text::build_dir
set ::subrix::text::build_dir [file join $table_scratch build]
puts "table tests: scratch folder $table_scratch"

# Give the message of a failing script
proc table_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Check two numbers to a relative tolerance
proc table_close {left right tolerance} {
    return [expr {abs($left - $right) <= $tolerance * abs($right)}]
}

# Write a scratch file
proc table_write {name text} {
    set path [file join $::table_scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give the table of the lookup tests
#
# Three biases by three frequencies, with every value different, so that a
# swapped axis, index or weight shows.
proc table_small {} {
    set re {{1e-6 2e-6 4e-6} {3e-6 5e-6 9e-6} {6e-6 10e-6 20e-6}}
    set c {{1e-15 3e-15 2e-15} {4e-15 7e-15 5e-15} {8e-15 6e-15 11e-15}}
    return [::subrix::table::make {-2.0 -1.0 0.0} {1e8 1e9 1e10} $re $c]
}

# Give a lookup's Re(Y) in uS and Im(Y)/omega in fF, to 10 digits
proc table_seen {table vsc frequency} {
    lassign [::subrix::table::lookup $table $vsc $frequency] re im c
    return [list [format %.10g [expr {1e6 * $re}]] [format %.10g [expr {1e15 * $c}]]]
}

# Give the card values of Nx 1 at typ with a trench capacitance
#
# The Cscp of 0.3 fF is not the card's 0. It makes the hand check below see
# both capacitances.
proc table_parameters {} {
    return [dict create cjs 1.5042390182811e-15 vds 0.46 zs 0.23 Rsu 401.0 Csu 21.5e-15 \
        Cscp 0.3e-15 Rcx 74.0]
}

# Give the bench's biases and frequencies
proc table_bench_grid {} {
    return [list {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
        [::subrix::deck::sweep_frequencies 1e8 1e11 20]]
}

puts "table tests: lookup on a grid whose values all differ"

test table-1.1 {lookup gives the four corner values of the grid} -body {
    set table [table_small]
    list [table_seen $table -2.0 1e8] [table_seen $table -2.0 1e10] [table_seen $table 0.0 1e8] \
        [table_seen $table 0.0 1e10]
} -result {{1 1} {4 2} {6 8} {20 11}}

test table-1.2 {lookup off the grid in both axes, first interval, by hand} -body {
    # Vsc -1.75 V is a quarter of the way from -2 to -1 V and 10^8.25 Hz a
    # quarter of the way from 0.1 to 1 GHz in log10(f). By hand, Re(Y) is
    # 0.75 (0.75 + 0.5) + 0.25 (2.25 + 1.25) = 1.8125 uS and Im(Y)/omega
    # 0.75 (0.75 + 0.75) + 0.25 (3 + 1.75) = 2.3125 fF.
    table_seen [table_small] -1.75 [expr {10 ** 8.25}]
} -result {1.8125 2.3125}

test table-1.3 {lookup in the last interval of both axes, by hand} -body {
    # Vsc -0.5 V is halfway from -1 to 0 V and 10^9.75 Hz three quarters of
    # the way from 1 to 10 GHz. By hand, Re(Y) is 0.5 (1.25 + 6.75) +
    # 0.5 (2.5 + 15) = 12.75 uS and Im(Y)/omega 0.5 (1.75 + 3.75) +
    # 0.5 (1.5 + 8.25) = 7.625 fF.
    table_seen [table_small] -0.5 [expr {10 ** 9.75}]
} -result {12.75 7.625}

test table-1.4 {lookup on the last grid line of each axis takes the last interval} -body {
    set table [table_small]
    list [table_seen $table 0.0 [expr {10 ** 9.5}]] [table_seen $table -0.5 1e10]
} -result {{15 8.5} {14.5 8}}

test table-1.5 {lookup is linear in log10(f), not in f} -body {
    # Halfway in f from 0.1 to 1 GHz is 0.55 GHz, which lies 0.7404 of the
    # way in log10(f), so Re(Y) at Vsc -2 V is 1 + 0.7404 = 1.7404 uS.
    lindex [table_seen [table_small] -2.0 0.55e9] 0
} -result [format %.10g [expr {1.0 + log10(5.5)}]]

test table-1.6 {lookup gives Im(Y) as Im(Y)/omega times 2 pi f} -body {
    lassign [::subrix::table::lookup [table_small] -1.0 1e9] re im c
    list [table_close $im [expr {2 * acos(-1) * 1e9 * 7e-15}] 1e-15] [table_close $c 7e-15 1e-15]
} -result {1 1}

test table-1.7 {lookup refuses a point outside the grid on every side} -body {
    set table [table_small]
    set found {}
    foreach {vsc frequency} {0.1 1e9 -2.1 1e9 -1.0 9.9e7 -1.0 1.1e10} {
        lappend found [table_failure {::subrix::table::lookup $table $vsc $frequency}]
    }
    set found
} -result {{subrix: Vsc = 0.1 V lies outside the table's grid from -2.0 to 0.0 V, and the table is never extrapolated} {subrix: Vsc = -2.1 V lies outside the table's grid from -2.0 to 0.0 V, and the table is never extrapolated} {subrix: f = 9.9e7 Hz lies outside the table's grid from 1e8 to 1e10 Hz, and the table is never extrapolated} {subrix: f = 1.1e10 Hz lies outside the table's grid from 1e8 to 1e10 Hz, and the table is never extrapolated}}

test table-1.8 {lookup refuses a word, NaN and a frequency of zero} -body {
    set table [table_small]
    list [table_failure {::subrix::table::lookup $table abc 1e9}] \
        [table_failure {::subrix::table::lookup $table -1.0 NaN}] \
        [table_failure {::subrix::table::lookup $table -1.0 0}]
} -result {{subrix: lookup Vsc 'abc' is not a number} {subrix: lookup frequency 'NaN' is not a number} {subrix: lookup frequency 0 Hz is not positive}}

puts "table tests: midpoint refinement on functions with known errors"

# Give the bump that makes a midpoint error k times its relative bound
#
# At the midpoint the exact value is v0 + b and the interpolation v0, so
# the ratio is b / (0.005 (v0 + b)), which is k for the b given here.
proc table_bump {v0 k} {
    return [expr {0.005 * $k * $v0 / (1.0 - 0.005 * $k)}]
}

# Evaluate a function with a bump on each frequency interval
#
# Between grid points x0 and x1 of log10(f) the value is v0 + 4 b (x - x0)
# (x1 - x) / (x1 - x0)^2, which is v0 on the grid and v0 + b at the
# interval's midpoint. Part names which of Re(Y) and Im(Y)/omega carries the
# bump, and the other stays at its base value.
proc table_frequency_bumps {part base axis bumps vsc frequencies} {
    set values {}
    foreach frequency $frequencies {
        set x [expr {log10($frequency)}]
        set value [dict get $base $part]
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] b $bumps {
            set x0 [expr {log10($low)}]
            set x1 [expr {log10($high)}]
            if {$x >= $x0 && $x <= $x1} {
                set value [expr {$value + 4.0 * $b * ($x - $x0) * ($x1 - $x) / (($x1 - $x0) ** 2)}]
                break
            }
        }
        set pair [dict replace $base $part $value]
        lappend values [list [dict get $pair re] [dict get $pair c]]
    }
    return $values
}

# Evaluate a function with a bump on each bias interval
proc table_bias_bumps {base axis bumps vsc frequencies} {
    set value [dict get $base c]
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] b $bumps {
        if {$vsc >= $low && $vsc <= $high} {
            set value [expr {$value + 4.0 * $b * ($vsc - $low) * ($high - $vsc) / (($high - $low) ** 2)}]
            break
        }
    }
    return [lmap frequency $frequencies {list [dict get $base re] $value}]
}

# Evaluate a function that differs from its grid only inside a cell
#
# The term vanishes on every grid line of the one cell, so only the centre
# of the cell sees it, where it is b.
proc table_cell_bump {base b vsc frequencies} {
    set values {}
    foreach frequency $frequencies {
        set x [expr {log10($frequency) - 8.0}]
        set y [expr {$vsc + 1.0}]
        set value [expr {[dict get $base c] + 16.0 * $b * $y * (1.0 - $y) * $x * (1.0 - $x)}]
        lappend values [list [dict get $base re] $value]
    }
    return $values
}

# Give a refinement's axis lengths, rounds and worst midpoint
proc table_outcome {grid} {
    set worst [dict get $grid worst]
    return [list [llength [dict get $grid vsc]] [llength [dict get $grid freq]] [dict get $grid passes] \
        [format %.6f [dict get $worst ratio]] [dict get $worst part] [dict get $worst where]]
}

test table-2.1 {an interval whose midpoint misses by 1.01 is split, one at 0.99 is kept} -body {
    set base [dict create re 1e-6 c 1e-14]
    set axis {1e8 1e9 1e10}
    set bumps [list [table_bump 1e-14 1.01] [table_bump 1e-14 0.99]]
    set grid [::subrix::table::refine {-1 0} $axis [list table_frequency_bumps c $base $axis $bumps]]
    list [table_outcome $grid] [lmap frequency [dict get $grid freq] {format %.6g $frequency}]
} -result {{2 4 2 0.990000 c frequency} {1e+08 3.16228e+08 1e+09 1e+10}}

test table-2.2 {the same holds in the other order of the two intervals} -body {
    set base [dict create re 1e-6 c 1e-14]
    set axis {1e8 1e9 1e10}
    set bumps [list [table_bump 1e-14 0.99] [table_bump 1e-14 1.01]]
    set grid [::subrix::table::refine {-1 0} $axis [list table_frequency_bumps c $base $axis $bumps]]
    list [table_outcome $grid] [lmap frequency [dict get $grid freq] {format %.6g $frequency}]
} -result {{2 4 2 0.990000 c frequency} {1e+08 1e+09 3.16228e+09 1e+10}}

test table-2.3 {a bias interval that misses by 1.01 is split, one at 0.99 is kept} -body {
    set base [dict create re 1e-6 c 1e-14]
    set bumps [list [table_bump 1e-14 1.01] [table_bump 1e-14 0.99]]
    set grid [::subrix::table::refine {-2 -1 0} {1e8 1e9} [list table_bias_bumps $base {-2.0 -1.0 0.0} $bumps]]
    list [table_outcome $grid] [dict get $grid vsc]
} -result {{4 2 2 0.990000 c bias} {-2.0 -1.5 -1.0 0.0}}

test table-2.4 {a cell whose centre alone misses has both its intervals split} -body {
    # After the split the worst point is the centre of a quarter cell, where
    # the bump is 0.5625 b and the corners average b / 4. By hand the ratio
    # is 0.3125 b / (0.005 (10 fF + 0.5625 b)) = 0.316324 for the b of 1.01.
    set base [dict create re 1e-6 c 1e-14]
    set found {}
    foreach k {1.01 0.99} {
        set grid [::subrix::table::refine {-1 0} {1e8 1e9} [list table_cell_bump $base [table_bump 1e-14 $k]]]
        lappend found [table_outcome $grid]
    }
    set found
} -result {{3 3 2 0.316324 c cell} {2 2 1 0.990000 c cell}}

test table-2.5 {the floors govern small values, and each bound is taken just past and just inside} -body {
    # Re(Y) of 1 nS and Im(Y)/omega of 0.1 fF sit under their floors of
    # 0.1 uS and 0.01 fF, so the ratio is the bump over the floor. Re(Y) of
    # 100 uS and Im(Y)/omega of 10 fF sit above them, so the 0.5 % governs.
    set axis {1e8 1e9}
    set found {}
    foreach {part value floor} {re 1e-9 1e-7 c 1e-16 1e-17 re 1e-4 {} c 1e-14 {}} {
        foreach k {1.01 0.99} {
            set base [dict create re 1e-6 c 1e-14]
            dict set base $part $value
            set b [expr {$floor eq {} ? [table_bump $value $k] : $k * $floor}]
            set grid [::subrix::table::refine {-1 0} $axis [list table_frequency_bumps $part $base $axis [list $b]]]
            lappend found [llength [dict get $grid freq]]
        }
    }
    set found
} -result {3 2 3 2 3 2 3 2}

test table-2.6 {the worst midpoint is the greater of two, in both orders} -body {
    set base [dict create re 1e-6 c 1e-14]
    set axis {1e8 1e9 1e10}
    set found {}
    foreach pair {{0.5 0.8} {0.8 0.5}} {
        set bumps [lmap k $pair {table_bump 1e-14 $k}]
        set grid [::subrix::table::refine {-1 0} $axis [list table_frequency_bumps c $base $axis $bumps]]
        lappend found [format %.6f [dict get $grid worst ratio]] [format %.6g [dict get $grid worst freq]]
    }
    set found
} -result {0.800000 3.16228e+09 0.800000 3.16228e+08}

# Evaluate a function that linear interpolation gives exactly
proc table_plane {vsc frequencies} {
    return [lmap frequency $frequencies {list [expr {1e-6 * (2.0 + $vsc)}] [expr {1e-15 * (3.0 + log10($frequency))}]}]
}

# Give an axis of evenly spaced values
proc table_axis_values {first step count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + $step * $index}]
    }
    return $values
}

test table-2.7 {a grid of 4096 points is taken and one of 4097 is refused} -body {
    set found {}
    set vsc [table_axis_values -2.5 [expr {2.5 / 63}] 64]
    set frequencies [lmap x [table_axis_values 8.0 [expr {3.0 / 63}] 64] {expr {10 ** $x}}]
    set grid [::subrix::table::refine $vsc $frequencies table_plane]
    lappend found [dict get $grid points] [dict get $grid passes]
    set vsc [table_axis_values -2.5 [expr {2.5 / 16}] 17]
    set frequencies [lmap x [table_axis_values 8.0 [expr {3.0 / 240}] 241] {expr {10 ** $x}}]
    lappend found [table_failure {::subrix::table::refine $vsc $frequencies table_plane}]
} -result {4096 1 {subrix: the table grid needs 4097 points (17 biases by 241 frequencies), more than the limit of 4096}}

test table-2.8 {a refinement that would pass 4096 points is an error} -body {
    # 64 biases by 64 frequencies hold 4096 points, and one split frequency
    # interval would make 4160.
    set vsc [table_axis_values -2.5 [expr {2.5 / 63}] 64]
    set axis [lmap x [table_axis_values 8.0 [expr {3.0 / 63}] 64] {expr {10 ** $x}}]
    set bumps [lrepeat 63 0.0]
    lset bumps 10 [table_bump 1e-14 1.5]
    table_failure {::subrix::table::refine $vsc $axis \
        [list table_frequency_bumps c [dict create re 1e-6 c 1e-14] $axis $bumps]}
} -result {subrix: the table grid needs 4160 points (64 biases by 65 frequencies), more than the limit of 4096}

# Give a fixed number of values, whatever is asked
proc table_short {vsc frequencies} {
    return [list {1e-6 1e-15}]
}

# Give NaN at one bias
proc table_nan {vsc frequencies} {
    return [lmap frequency $frequencies {list NaN 1e-15}]
}

test table-2.9 {refine refuses short, repeated and non-positive axes and a bad evaluator} -body {
    list [table_failure {::subrix::table::refine {0} {1e8 1e9} table_plane}] \
        [table_failure {::subrix::table::refine {0 -1 0} {1e8 1e9} table_plane}] \
        [table_failure {::subrix::table::refine {0 -1} {0 1e9} table_plane}] \
        [table_failure {::subrix::table::refine {0 abc} {1e8 1e9} table_plane}] \
        [table_failure {::subrix::table::refine {0 -1} {1e8 1e9} table_short}] \
        [table_failure {::subrix::table::refine {0 -1} {1e8 1e9} table_nan}]
} -result {{subrix: the Vsc axis needs at least two values, got 1} {subrix: Vsc value 0.0 appears twice} {subrix: frequency value 0 is not positive} {subrix: Vsc value 'abc' is not a finite number} {subrix: the evaluator gave 1 values for 2 frequencies} {subrix: the evaluator gave 'NaN' at Vsc = -1.0 V, f = 100000000.0 Hz, not a finite number}}

test table-2.10 {the refined grid of Nx 1 holds at every midpoint by the complex formula} -body {
    # The refinement judges with the real-arithmetic formula. Here every
    # midpoint of its final grid is judged again with the complex one, and
    # with lookup in place of the refinement's own averages.
    set parameters [table_parameters]
    lassign [table_bench_grid] vsc frequencies
    set grid [::subrix::table::refine $vsc $frequencies [list ::subrix::table::network_values $parameters]]
    set table [::subrix::table::make [dict get $grid vsc] [dict get $grid freq] [dict get $grid re] [dict get $grid c]]
    set axis_v [dict get $grid vsc]
    set axis_f [dict get $grid freq]
    set worst 0.0
    set count 0
    for {set i 0} {$i < [llength $axis_v]} {incr i} {
        for {set j 0} {$j < [llength $axis_f]} {incr j} {
            set v_points [list [lindex $axis_v $i]]
            set f_points [list [lindex $axis_f $j]]
            if {$i + 1 < [llength $axis_v]} {
                lappend v_points [expr {0.5 * ([lindex $axis_v $i] + [lindex $axis_v $i+1])}]
            }
            if {$j + 1 < [llength $axis_f]} {
                lappend f_points [expr {sqrt([lindex $axis_f $j] * [lindex $axis_f $j+1])}]
            }
            foreach v $v_points {
                foreach f $f_points {
                    set y [::subrix::network::admittance $parameters $f $v]
                    set exact_re [::math::complexnumbers::real $y]
                    set exact_c [expr {[::math::complexnumbers::imag $y] / (2 * acos(-1) * $f)}]
                    lassign [::subrix::table::lookup $table $v $f] re im c
                    set worst [expr {max($worst, [::subrix::table::miss_ratio re $exact_re $re],
                        [::subrix::table::miss_ratio c $exact_c $c])}]
                    incr count
                }
            }
        }
    }
    puts "table tests: Nx 1 grid [llength $axis_v] by [llength $axis_f], worst of $count points [format %.4f $worst],\
        refinement's own worst [format %.4f [dict get $grid worst ratio]]"
    list [expr {$worst <= 1.0}] [table_close $worst [dict get $grid worst ratio] 1e-6] \
        [expr {[dict get $grid points] <= 4096}]
} -result {1 1 1}

test table-2.11 {the bench grid of Nx 1 misses the rule before refinement} -body {
    # Without refinement the rule would not hold on the bench's own grid,
    # so the refinement is not a formality.
    set parameters [table_parameters]
    lassign [table_bench_grid] vsc frequencies
    set grid [::subrix::table::refine $vsc $frequencies [list ::subrix::table::network_values $parameters]]
    list [expr {[dict get $grid passes] > 1}] [expr {[dict get $grid points] > 11 * 61}]
} -result {1 1}

puts "table tests: reading a written table"

# Give the grid of the network on three biases and three frequencies
#
# The grid is not refined, so that its rows stand where the tests below
# expect them. Its worst midpoint is marked as not judged.
proc table_fixed_grid {parameters} {
    set vsc {-2.5 -1.0 0.0}
    set frequencies {1e8 1e9 1e10}
    set re {}
    set c {}
    foreach bias $vsc {
        set values [::subrix::table::network_values $parameters $bias $frequencies]
        lappend re [lmap value $values {lindex $value 0}]
        lappend c [lmap value $values {lindex $value 1}]
    }
    return [dict create vsc $vsc freq $frequencies re $re c $c points 9 passes 0 \
        worst [dict create ratio 0.0 part re vsc 0.0 freq 1e8 where frequency]]
}

# Write the table of the fixed grid and give its path and grid
proc table_written {name {parameters {}}} {
    if {$parameters eq {}} {
        set parameters [table_parameters]
    }
    set grid [table_fixed_grid $parameters]
    set path [file join $::table_scratch $name]
    ::subrix::write::admittance_table $path npn13g2_nx1 $grid typ 27 \
        [dict create command "tclsh tests/table.test" commit none]
    return [list $path $grid]
}

# Read a written table's text
proc table_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Change the lines of a written table and give the new file
#
# Script runs with lines set to the table's lines, and its header and
# first data line at the indexes names and first.
proc table_garbled {name script} {
    lassign [table_written $name.source] path
    set lines [split [string trimright [table_text $path] \n] \n]
    set names [lsearch -exact $lines vsc_v,freq_hz,re_y_s,im_y_s,c_f]
    set first [expr {$names + 1}]
    eval $script
    return [table_write $name "[join $lines \n]\n"]
}

test table-3.1 {a written table reads back with its grid, values and header} -body {
    lassign [table_written read_back.csv] path grid
    set table [::subrix::table::read_csv $path]
    set same 1
    foreach part {re c} {
        foreach row [dict get $table $part] expected [dict get $grid $part] {
            foreach value $row reference $expected {
                if {![table_close $value $reference 1e-9]} {
                    set same 0
                }
            }
        }
    }
    list [expr {[dict get $table vsc] eq [dict get $grid vsc]}] \
        [llength [dict get $table freq]] [llength [dict get $grid freq]] $same \
        [string match "# npn13g2_nx1_table, admittance table generated by subrix *, do not edit" \
            [lindex [dict get $table header] 0]]
} -result {1 3 3 1 1}

test table-3.2 {the written Im(Y) column is Im(Y)/omega times 2 pi f} -body {
    lassign [table_written im_column.csv] path
    set table [::subrix::table::read_csv $path]
    set worst 0.0
    foreach im_row [dict get $table im] c_row [dict get $table c] {
        foreach frequency [dict get $table freq] im $im_row c $c_row {
            set worst [expr {max($worst, abs($im / (2 * acos(-1) * $frequency * $c) - 1.0))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test table-3.3 {the header states the rule, the units, the model and the run} -body {
    lassign [table_written header.csv] path
    set header [dict get [::subrix::table::read_csv $path] header]
    list [llength $header] \
        [expr {"# Interpolate linearly in vsc_v and linearly in log10(freq_hz), on re_y_s and on c_f separately, and take Im(Y) as c_f times 2 pi f. Never extrapolate outside the grid." in $header}] \
        [expr {"# Column vsc_v is Vsc in V, freq_hz the frequency in Hz, re_y_s Re(Y) in S, im_y_s Im(Y) in S and c_f Im(Y)/omega in F." in $header}] \
        [expr {"# Made by the run `tclsh tests/table.test` at commit none" in $header}] \
        [string match "# Predicted Y(f, V) of model npn13g2_nx1 through its network view npn13g2_nx1_network, corner typ at 27 C" [lindex $header 1]]
} -result {7 1 1 1 1}

test table-3.4 {hand check of Im(Y)/omega at 0 V and 0.1 GHz against Cscp plus Cjs(0)} -body {
    # At 0.1 GHz the series branch is nearly a short of Cjs, so Im(Y)/omega
    # is Cscp + Cjs(0) to far better than 0.1 %. Cjs(0) is cjs itself.
    set parameters [table_parameters]
    lassign [table_written hand.csv $parameters] path
    lassign [::subrix::table::lookup [::subrix::table::read_csv $path] 0 1e8] re im c
    set expected [expr {[dict get $parameters Cscp] + [dict get $parameters cjs]}]
    puts "table tests: c_f at 0 V and 0.1 GHz [format %.6g $c] F against Cscp + Cjs(0) [format %.6g $expected] F"
    list [table_close $c $expected 1e-3] [expr {![table_close $c [dict get $parameters cjs] 1e-3]}]
} -result {1 1}

test table-3.5 {a table that lacks a column fails to load} -body {
    set path [table_garbled lacks_column.csv {
        set lines [lmap line $lines {
            if {[string index $line 0] eq "#"} { set line } else { join [lrange [split $line ,] 0 3] , }
        }]
    }]
    table_failure {::subrix::table::read_csv $path}
} -match glob -result {subrix: table */lacks_column.csv lacks column c_f}

test table-3.6 {a table that repeats a point fails to load} -body {
    set path [table_garbled repeated.csv {set lines [linsert $lines $first [lindex $lines $first]]}]
    table_failure {::subrix::table::read_csv $path}
} -match glob -result {subrix: table */repeated.csv line 10 repeats the point Vsc = -2.5 V, f = 100000000.0 Hz}

test table-3.7 {a table with NaN or Inf fails to load} -body {
    set found {}
    foreach word {NaN nan Inf -inf} {
        set path [table_garbled nan.csv "lset lines \$first -2.5,100000000,$word,1e-7,1e-15"]
        lappend found [table_failure {::subrix::table::read_csv $path}]
    }
    set found
} -match glob -result {{subrix: table */nan.csv line 9: column re_y_s 'NaN' is not a decimal number (NaN and Inf are refused)} {*'nan'*NaN and Inf are refused*} {*'Inf'*NaN and Inf are refused*} {*'-inf'*NaN and Inf are refused*}}

test table-3.8 {a table whose Vsc axis is not ascending fails to load} -body {
    set path [table_garbled vsc_order.csv {
        set rows [lrange $lines $first end]
        set lines [concat [lrange $lines 0 $names] [lrange $rows 3 5] [lrange $rows 0 2] [lrange $rows 6 end]]
    }]
    table_failure {::subrix::table::read_csv $path}
} -match glob -result {subrix: table */vsc_order.csv line 12 has Vsc = -2.5 V after -1.0 V, so the Vsc axis is not sorted in ascending order}

test table-3.9 {a table whose frequencies are not ascending at a bias fails to load} -body {
    set path [table_garbled freq_order.csv {
        set second [lindex $lines $first+1]
        lset lines $first+1 [lindex $lines $first]
        lset lines $first $second
    }]
    table_failure {::subrix::table::read_csv $path}
} -match glob -result {subrix: table */freq_order.csv line 10 has f = 100000000.0 Hz after 1000000000.0 Hz at Vsc = -2.5 V, so the frequency axis is not sorted in ascending order}

test table-3.10 {a table that lacks a grid point fails to load} -body {
    set path [table_garbled lacks_point.csv {set lines [lreplace $lines $first+4 $first+4]}]
    table_failure {::subrix::table::read_csv $path}
} -match glob -result {subrix: table */lacks_point.csv, block ending before line * Vsc = -1.0 V has 2 frequencies, but Vsc = -2.5 V has 3, so the grid lacks points}

test table-3.11 {a table fails on an unknown or doubled column, a word, a short row and a late header} -body {
    set found {}
    set path [table_garbled unknown.csv {lset lines $names vsc_v,freq_hz,re_y_s,im_y_s,c_pf}]
    lappend found [table_failure {::subrix::table::read_csv $path}]
    set path [table_garbled doubled.csv {lset lines $names vsc_v,freq_hz,re_y_s,re_y_s,c_f}]
    lappend found [table_failure {::subrix::table::read_csv $path}]
    set path [table_garbled word.csv {lset lines $first "-2.5,100000000,abc,1e-7,1e-15"}]
    lappend found [table_failure {::subrix::table::read_csv $path}]
    set path [table_garbled short.csv {lset lines $first "-2.5,100000000,1e-7,1e-15"}]
    lappend found [table_failure {::subrix::table::read_csv $path}]
    set path [table_garbled late.csv {set lines [linsert $lines $first "# late"]}]
    lappend found [table_failure {::subrix::table::read_csv $path}]
    set found
} -match glob -result {{subrix: table */unknown.csv line 8 has column 'c_pf', which is not one of vsc_v, freq_hz, re_y_s, im_y_s, c_f} {subrix: table */doubled.csv line 8 names column re_y_s twice} {subrix: table */word.csv line 9: column re_y_s 'abc' is not a decimal number*} {subrix: table */short.csv line 9 has 4 fields for 5 columns} {subrix: table */late.csv line 9 is a header line after the column names}}

test table-3.12 {a missing, empty, header-only or one-bias table fails to load} -body {
    set found {}
    lappend found [table_failure {::subrix::table::read_csv [file join $::table_scratch absent.csv]}]
    lappend found [table_failure {::subrix::table::read_csv [table_write empty.csv {}]}]
    lappend found [table_failure {::subrix::table::read_csv [table_write names.csv "# title\nvsc_v,freq_hz,re_y_s,im_y_s,c_f\n"]}]
    lappend found [table_failure {::subrix::table::read_csv [table_write one_bias.csv \
        "vsc_v,freq_hz,re_y_s,im_y_s,c_f\n0,1e8,1e-9,1e-6,1e-15\n0,1e9,1e-8,1e-5,1e-15\n"]}]
    set found
} -match glob -result {{subrix: table */absent.csv does not exist} {subrix: table */empty.csv has no line of column names} {subrix: table */names.csv has no rows} {subrix: table */one_bias.csv: the Vsc axis needs at least two values, got 1}}

test table-3.13 {lookup on a read table matches lookup on the written grid off the grid} -body {
    lassign [table_written lookup.csv] path grid
    set read [::subrix::table::read_csv $path]
    set made [::subrix::table::make [dict get $grid vsc] [dict get $grid freq] [dict get $grid re] [dict get $grid c]]
    set same 1
    foreach {vsc frequency} {-2.2 1.3e8 -0.1 9.1e9 -1.7 4.4e8} {
        foreach left [::subrix::table::lookup $read $vsc $frequency] right [::subrix::table::lookup $made $vsc $frequency] {
            if {![table_close $left $right 1e-8]} {
                set same 0
            }
        }
    }
    set same
} -result 1

test table-3.14 {lacking names the values that an axis does not hold, to 1e-12 relative} -body {
    list [::subrix::table::lacking {-2.5 -1.0 0.0} {-2.5 -1.0 0.0}] \
        [::subrix::table::lacking {1e8 1e9} [list [expr {1e9 * (1 + 0.5e-12)}] [expr {1e9 * (1 + 2e-12)}] 1e10]] \
        [::subrix::table::lacking {-1.0 0.0} {-0.5 0}]
} -result {{} {1000000000.002 1e10} -0.5}

puts "table tests: comparing a table with a run"

# Build a run that matches a table but for one point and column
proc table_run_like {table {changes {}}} {
    set run {}
    set i 0
    foreach re_row [dict get $table re] im_row [dict get $table im] {
        set points {}
        set j 0
        foreach re $re_row im $im_row {
            if {[dict exists $changes $i,$j,re]} {
                set re [expr {$re * [dict get $changes $i,$j,re]}]
            }
            if {[dict exists $changes $i,$j,im]} {
                set im [expr {$im * [dict get $changes $i,$j,im]}]
            }
            lappend points [list $re $im]
            incr j
        }
        lappend run $points
        incr i
    }
    return $run
}

test table-4.1 {compare gives 0.1 % for a run 0.1 % off, by hand, on the right column and point} -body {
    lassign [table_written compare.csv] path
    set table [::subrix::table::read_csv $path]
    set found [::subrix::table::compare $table [table_run_like $table {1,2,re 1.001}]]
    list [format %.6f [dict get $found percent]] [dict get $found column] [dict get $found vsc] \
        [format %.6g [dict get $found freq]]
} -result {0.099900 re_y_s -1.0 1e+10}

test table-4.2 {compare takes the worst of two points in both orders} -body {
    lassign [table_written compare_order.csv] path
    set table [::subrix::table::read_csv $path]
    set found {}
    foreach changes {{0,0,re 1.002 2,2,re 1.0005} {0,0,re 1.0005 2,2,re 1.002}} {
        set worst [::subrix::table::compare $table [table_run_like $table $changes]]
        lappend found [dict get $worst vsc] [format %.6g [dict get $worst freq]]
    }
    set found
} -result {-2.5 1e+08 0.0 1e+10}

test table-4.3 {compare judges im_y_s and c_f against the run's Im(Y)} -body {
    lassign [table_written compare_im.csv] path
    set table [::subrix::table::read_csv $path]
    # Both columns are 1/1.01 - 1 = 0.9901 % off, and the one that counts as
    # worst is decided by the last of their written digits.
    set worst [::subrix::table::compare $table [table_run_like $table {1,1,im 1.01}]]
    list [expr {[dict get $worst column] in {im_y_s c_f}}] [format %.4f [dict get $worst percent]] \
        [dict get $worst vsc] [format %.6g [dict get $worst freq]]
} -result {1 0.9901 -1.0 1e+09}

test table-4.4 {compare finds a c_f column that holds Im(Y)} -body {
    lassign [table_written compare_unit.csv] path
    set table [::subrix::table::read_csv $path]
    set run [table_run_like $table]
    dict set table c [dict get $table im]
    set worst [::subrix::table::compare $table $run]
    list [dict get $worst column] [expr {[dict get $worst percent] > 1e8}]
} -result {c_f 1}

test table-4.5 {compare refuses a run of zero, NaN or the wrong shape} -body {
    lassign [table_written compare_bad.csv] path
    set table [::subrix::table::read_csv $path]
    set run [table_run_like $table]
    set zero $run
    lset zero 0 0 {0.0 1e-7}
    set nan $run
    lset nan 1 1 {1e-9 NaN}
    list [table_failure {::subrix::table::compare $table $zero}] \
        [table_failure {::subrix::table::compare $table $nan}] \
        [table_failure {::subrix::table::compare $table [lrange $run 0 1]}] \
        [table_failure {::subrix::table::compare $table [list [lindex $run 0] [lindex $run 1] [lrange [lindex $run 2] 0 end-1]]}]
} -result {{subrix: the run gives re_y_s = '0.0' at Vsc = -2.5 V, f = 100000000.0 Hz, so no relative error can be taken} {subrix: the run gives im_y_s = 'NaN' at Vsc = -1.0 V, f = 1000000000.0 Hz, so no relative error can be taken} {subrix: the run of the table's network gives 2 biases for 3} {subrix: the run of the table's network gives 2 frequencies at Vsc = 0.0 V for 3}}

puts "table tests: ngspice runs of a written network view"

# Write the network view of Nx 1 and give its path
proc table_network {name} {
    set path [file join $::table_scratch $name npn13g2_nx1_network.sp]
    ::subrix::write::network $path npn13g2_nx1 1 [table_parameters] typ 27 \
        [dict create command "tclsh tests/table.test" commit none]
    return $path
}

# Run a deck in a fresh folder and give the folder
proc table_run {name text} {
    set folder [file join $::table_scratch runs $name]
    set status [::subrix::deck::run_guard $folder $text]
    if {$status != 0} {
        error "ngspice exited with status $status in $folder"
    }
    set problem [::subrix::deck::check_log [file join $folder ngspice.log]]
    if {$problem ne {}} {
        error "ngspice run in $folder: $problem"
    }
    return $folder
}

# Run the table check of Nx 1 on a grid, with or without the gmin line
proc table_check_run {name keep_gmin} {
    set network [table_network $name]
    lassign [table_written $name.csv] path
    set table [::subrix::table::read_csv $path]
    set deck [::subrix::deck::network_deck $network npn13g2_nx1_network [dict get $table vsc] \
        [dict get $table freq] 27 "Subrix table check of the test network"]
    if {!$keep_gmin} {
        set lines [split $deck \n]
        set index [lsearch -exact $lines ".option gmin=1e-20"]
        if {$index < 0} {
            error "the network deck has no gmin line"
        }
        set deck [join [lreplace $lines $index $index] \n]
    }
    set folder [table_run $name $deck]
    return [::subrix::table::compare $table [::subrix::deck::read_network $folder [dict get $table vsc] [dict get $table freq]]]
}

test table-5.1 {ngspice runs the written network of Nx 1 within 0.1 % of its table, 0.1 GHz included} -body {
    set worst [table_check_run check_low_gmin 1]
    puts "table tests: table against ngspice at gmin 1e-20, worst [format %.4g [dict get $worst percent]] % on\
        [dict get $worst column] at Vsc [dict get $worst vsc] V, [format %.4g [dict get $worst freq]] Hz"
    expr {[dict get $worst percent] <= 0.1}
} -result 1

test table-5.2 {at the default gmin the same run misses by about 0.55 % on Re(Y) at 0.1 GHz} -body {
    set worst [table_check_run check_default_gmin 0]
    puts "table tests: table against ngspice at the default gmin, worst [format %.4g [dict get $worst percent]] % on\
        [dict get $worst column] at Vsc [dict get $worst vsc] V, [format %.4g [dict get $worst freq]] Hz"
    list [expr {[dict get $worst percent] > 0.1}] [format %.2f [dict get $worst percent]] [dict get $worst column] \
        [dict get $worst vsc] [format %.6g [dict get $worst freq]]
} -result {1 0.55 re_y_s -2.5 1e+08}

test table-5.3 {the network's DC current at 2.5 V reverse is under 1e-18 A, and gmin's at the default} -body {
    # The current is read as V(y) over Rsu. At 2.5 V the drop across Rcx
    # lies below the resolution of a double, so ngspice gives the source's
    # branch current as 0. At the default gmin the same reading gives gmin
    # times 2.5 V, which shows that it sees the current.
    set network [table_network dc_current]
    set rsu [dict get [table_parameters] Rsu]
    set found {}
    foreach gmin {1e-20 1e-12} {
        set folder [table_run dc_current_$gmin [join [list "Subrix test of the network's DC current" \
            ".include \"$network\"" ".option gmin=$gmin" "Xnetwork c 0 npn13g2_nx1_network" "Vc c 0 dc 2.5" \
            ".control" "set numdgt=15" "op" "print v(xnetwork.y)" "quit" ".endc" ".end"] \n]]
        set log [table_text [file join $folder ngspice.log]]
        if {![regexp -line {^v\(xnetwork\.y\) = (\S+)} $log -> voltage]} {
            error "the log of $folder prints no voltage of node y"
        }
        set current [expr {$voltage / $rsu}]
        puts "table tests: network current at Vsc -2.5 V and gmin $gmin is [format %.4g $current] A"
        lappend found $current
    }
    lassign $found low default
    list [expr {$low > 0 && $low < 1e-18}] [table_close $default [expr {1e-12 * 2.5}] 1e-3]
} -result {1 1}

test table-5.4 {the network view refuses another Nx and takes its own} -body {
    set network [table_network guard]
    set found {}
    foreach nx {2 1} {
        set folder [file join $::table_scratch runs guard_$nx]
        set status [::subrix::deck::run_guard $folder [join [list "Subrix test of the network's Nx guard" \
            ".include \"$network\"" ".option gmin=1e-20" "Xguard c 0 npn13g2_nx1_network Nx=$nx" \
            "Vc c 0 dc 1" ".op" ".end"] \n]]
        lappend found [::subrix::deck::guard_outcome [file join $folder ngspice.log] $status nx_must_be_1]
    }
    set found
} -result {refused accepted}

test table-5.5 {network_deck refuses a missing view, a bad name, a forward or repeated bias and a word} -body {
    set network [table_network deck_inputs]
    list [table_failure {::subrix::deck::network_deck [file join $::table_scratch absent.sp] n {0} {1e8} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network {n 1} {0} {1e8} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network n {0.5} {1e8} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network n {0 -1 0.0} {1e8} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network n {0} {0} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network n {0} {1e8 abc} 27 t}] \
        [table_failure {::subrix::deck::network_deck $network n {0} {1e8} NaN t}]
} -match glob -result {{subrix: network_deck view '*absent.sp' is not a file} {subrix: network_deck subcircuit 'n 1' cannot name a subcircuit} {subrix: network_deck bias Vsc = 0.5 V is positive, and the network covers reverse bias only} {subrix: network_deck bias list '0 -1 0.0' holds a bias twice} {subrix: network_deck frequency 0 Hz is not positive} {subrix: network_deck -frequencies 'abc' is not a finite number} {subrix: network_deck -temperature 'NaN' is not a finite number}}

test table-5.6 {read_network refuses a run at other frequencies and a short file} -body {
    set folder [file join $::table_scratch runs fake]
    file mkdir $folder
    set network [table_network fake]
    table_write runs/fake/deck.sp [::subrix::deck::network_deck $network n {0 -1} {1e8 1e9} 27 t]
    table_write runs/fake/network_y_1.txt " 1.000000000000000e+08  1e-10  1e-6\n 1.000000000000000e+09  1e-8  1e-5\n"
    table_write runs/fake/network_y_2.txt " 1.000000000000000e+08  1e-10  1e-6\n 1.100000000000000e+09  1e-8  1e-5\n"
    set found [list [table_failure {::subrix::deck::read_network $folder {0 -1} {1e8 1e9}}]]
    table_write runs/fake/network_y_2.txt " 1.000000000000000e+08  1e-10  1e-6\n"
    lappend found [table_failure {::subrix::deck::read_network $folder {0 -1} {1e8 1e9}}]
} -match glob -result {{subrix: */network_y_2.txt line 2 is at 1.100000000000000e+09 Hz, expected 1e9 Hz} {subrix: */network_y_2.txt has 1 rows for 2 frequencies (the file ends at line 1)}}

test table-5.7 {sweep_frequencies ends on fstop exactly and matches the dec grid} -body {
    set frequencies [::subrix::deck::sweep_frequencies 1e8 1e11 20]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end] \
        [table_close [lindex $frequencies 20] 1e9 1e-14] [table_close [lindex $frequencies 1] [expr {1e8 * 10 ** 0.05}] 1e-14]
} -result {61 100000000.0 100000000000.0 1 1}

file delete -force $table_scratch
set ::subrix::text::build_dir $table_saved_build_dir
cleanupTests
