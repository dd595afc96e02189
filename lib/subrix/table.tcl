# Admittance table lookup and grid

namespace eval ::subrix::table {
    # Columns of a written table, in order
    variable columns {vsc_v freq_hz re_y_s im_y_s c_f}

    # Bounds of the midpoint check
    #
    # Each is a tenth of the playback bound, so that the interpolation
    # uses at most a tenth of what the playback allows.
    variable relative_bound 0.005
    variable capacitance_floor 1e-17
    variable conductance_floor 1e-7

    # Most points of a table grid
    variable point_limit 4096
}

# Check an axis of a grid
#
# Gives the values as doubles in ascending order. An axis needs at least
# two values, and a frequency axis positive ones.
proc ::subrix::table::check_axis {values what {positive 0}} {
    if {[llength $values] < 2} {
        error "subrix: the $what axis needs at least two values, got [llength $values]"
    }
    set numbers {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "subrix: $what value '[::subrix::text::name_text $value]' is not a finite number"
        }
        if {$positive && !($value > 0)} {
            error "subrix: $what value $value is not positive"
        }
        lappend numbers [expr {double($value)}]
    }
    set sorted [lsort -real $numbers]
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        if {[lindex $sorted $index] == [lindex $sorted $index-1]} {
            error "subrix: $what value [lindex $sorted $index] appears twice"
        }
    }
    return $sorted
}

# Find the interval of an axis that holds a value
#
# Gives the index of the interval's lower end and the fraction of the way
# through it. A value on the last grid point takes the last interval. A
# value outside the axis is an error, because the table is never
# extrapolated.
proc ::subrix::table::bracket {axis value what unit} {
    set last [expr {[llength $axis] - 1}]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {!($value >= $low && $value <= $high)} {
        error "subrix: $what = $value $unit lies outside the table's grid from $low to $high $unit,\
            and the table is never extrapolated"
    }

    # Search the axis by halves
    set lower 0
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $axis $middle] <= $value} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [list $lower [expr {($value - [lindex $axis $lower]) / ([lindex $axis $upper] - [lindex $axis $lower])}]]
}

# Interpolate the table at one bias and frequency
#
# The rule is the one the table's header states: linear in Vsc and linear
# in log10(f), on Re(Y) and on Im(Y)/omega separately. Gives Re(Y) in S,
# Im(Y) in S and Im(Y)/omega in F.
proc ::subrix::table::lookup {table vsc frequency} {
    foreach {value what} [list $vsc Vsc $frequency frequency] {
        if {![string is double -strict $value] || $value != $value} {
            error "subrix: lookup $what '[::subrix::text::name_text $value]' is not a number"
        }
    }
    if {!($frequency > 0)} {
        error "subrix: lookup frequency $frequency Hz is not positive"
    }
    lassign [bracket [dict get $table vsc] $vsc Vsc V] row across

    # Judge the frequency in Hz, then place it in log10(f)
    set frequencies [dict get $table freq]
    if {!($frequency >= [lindex $frequencies 0] && $frequency <= [lindex $frequencies end])} {
        error "subrix: f = $frequency Hz lies outside the table's grid from [lindex $frequencies 0] to\
            [lindex $frequencies end] Hz, and the table is never extrapolated"
    }
    lassign [bracket [dict get $table log_freq] [expr {log10($frequency)}] log10(f) {}] column along
    set results {}
    foreach part {re c} {
        set grid [dict get $table $part]
        set low [lindex $grid $row]
        set high [lindex $grid $row+1]
        set value [expr {(1.0 - $across) * ((1.0 - $along) * [lindex $low $column] + $along * [lindex $low $column+1])
            + $across * ((1.0 - $along) * [lindex $high $column] + $along * [lindex $high $column+1])}]
        lappend results $value
    }
    lassign $results re c
    return [list $re [expr {[::subrix::ydata::omega $frequency] * $c}] $c]
}

# Give the values that an axis lacks
#
# A value counts as held when an axis value lies within 1e-12 of it,
# relative, because a written table carries 15 digits.
proc ::subrix::table::lacking {axis values} {
    set missing {}
    foreach value $values {
        set held 0
        foreach point $axis {
            if {abs($point - $value) <= 1e-12 * max(abs($value), 1e-300)} {
                set held 1
                break
            }
        }
        if {!$held} {
            lappend missing $value
        }
    }
    return $missing
}

# Build a table from its axes and values
#
# Takes the ascending axes and two grids, one row a bias and one value a
# frequency, of Re(Y) and Im(Y)/omega.
proc ::subrix::table::make {vsc frequencies re c} {
    set log_freq [lmap frequency $frequencies {expr {log10($frequency)}}]
    return [dict create vsc $vsc freq $frequencies log_freq $log_freq re $re c $c]
}

# Read a written table
#
# Lines that open with # are the header. The first other line names the
# columns, which must be the five of a table, each once, in any order.
# Every row holds a decimal number in each column. The rows run through
# the biases in ascending order, and through the same ascending
# frequencies at each bias, so that every point of the grid stands once.
# Gives a table for lookup, with the Im(Y) column kept as im and the
# header lines as header.
proc ::subrix::table::read_csv {path} {
    variable columns
    if {![file isfile $path]} {
        error "subrix: table $path does not exist"
    }
    set lines [split [::subrix::text::read_text $path] \n]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }

    # Take the header and the column names
    set header {}
    set number 0
    set names {}
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            lappend header $line
            continue
        }
        set names [lmap name [split [string trimright $line \r] ,] {string trim $name}]
        break
    }
    if {$names eq {}} {
        error "subrix: table $path has no line of column names"
    }
    set names_line $number
    foreach name $names {
        if {$name ni $columns} {
            error "subrix: table $path line $number has column '[::subrix::text::name_text $name]',\
                which is not one of [join $columns {, }]"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "subrix: table $path line $number names column $name twice"
        }
    }
    foreach name $columns {
        if {$name ni $names} {
            error "subrix: table $path lacks column $name"
        }
        set place($name) [lsearch -exact $names $name]
    }

    # Read the rows
    set vsc {}
    set frequencies {}
    set re {}
    set im {}
    set c {}
    set block_frequencies {}
    foreach line [lrange $lines $names_line end] {
        incr number
        if {[string index $line 0] eq "#"} {
            error "subrix: table $path line $number is a header line after the column names"
        }
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $names]} {
            error "subrix: table $path line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach name $columns {
            set field [string trim [lindex $fields $place($name)]]
            if {[catch {::subrix::text::decimal_real "column $name" $field} text]} {
                error "subrix: table $path line $number: [regsub {^subrix: } $text {}]"
            }
            set value($name) [expr {double($text)}]
        }
        if {!($value(freq_hz) > 0)} {
            error "subrix: table $path line $number has frequency $value(freq_hz) Hz, which is not positive"
        }

        # Place the row in the grid
        if {[llength $vsc] == 0 || $value(vsc_v) > [lindex $vsc end]} {
            if {[llength $vsc] > 0} {
                close_block $path $number $vsc $frequencies $block_frequencies
                if {[llength $frequencies] == 0} {
                    set frequencies $block_frequencies
                }
            }
            lappend vsc $value(vsc_v)
            lappend re {}
            lappend im {}
            lappend c {}
            set block_frequencies {}
        } elseif {$value(vsc_v) < [lindex $vsc end]} {
            error "subrix: table $path line $number has Vsc = $value(vsc_v) V after [lindex $vsc end] V,\
                so the Vsc axis is not sorted in ascending order"
        } elseif {$value(freq_hz) == [lindex $block_frequencies end]} {
            error "subrix: table $path line $number repeats the point Vsc = $value(vsc_v) V,\
                f = $value(freq_hz) Hz"
        } elseif {$value(freq_hz) < [lindex $block_frequencies end]} {
            error "subrix: table $path line $number has f = $value(freq_hz) Hz after\
                [lindex $block_frequencies end] Hz at Vsc = $value(vsc_v) V, so the frequency axis\
                is not sorted in ascending order"
        }
        lappend block_frequencies $value(freq_hz)
        lset re end [concat [lindex $re end] [list $value(re_y_s)]]
        lset im end [concat [lindex $im end] [list $value(im_y_s)]]
        lset c end [concat [lindex $c end] [list $value(c_f)]]
    }
    if {[llength $vsc] == 0} {
        error "subrix: table $path has no rows"
    }
    close_block $path [expr {$number + 1}] $vsc $frequencies $block_frequencies
    if {[llength $frequencies] == 0} {
        set frequencies $block_frequencies
    }

    # Check the axes
    if {[catch {check_axis $vsc Vsc} problem] || [catch {check_axis $frequencies frequency 1} problem]} {
        error "subrix: table $path: [regsub {^subrix: } $problem {}]"
    }
    set table [make $vsc $frequencies $re $c]
    dict set table im $im
    dict set table header $header
    dict set table path $path
    return $table
}

# Check that a bias block holds the grid's frequencies
#
# The first block sets the frequencies, so it only has to hold two.
proc ::subrix::table::close_block {path number vsc frequencies block} {
    set bias [lindex $vsc end]
    if {[llength $frequencies] == 0} {
        return
    }
    if {[llength $block] != [llength $frequencies]} {
        error "subrix: table $path, block ending before line $number: Vsc = $bias V has\
            [llength $block] frequencies, but Vsc = [lindex $vsc 0] V has [llength $frequencies],\
            so the grid lacks points"
    }
    foreach frequency $block expected $frequencies {
        if {$frequency != $expected} {
            error "subrix: table $path, block ending before line $number: Vsc = $bias V has\
                f = $frequency Hz where Vsc = [lindex $vsc 0] V has $expected Hz"
        }
    }
}

# Give the ratio of an interpolation error to its midpoint bound
#
# Part re takes Re(Y) in S and part c takes Im(Y)/omega in F.
proc ::subrix::table::miss_ratio {part exact interpolated} {
    variable relative_bound
    variable capacitance_floor
    variable conductance_floor
    set floor [expr {$part eq "re" ? $conductance_floor : $capacitance_floor}]
    set bound [expr {max($relative_bound * abs($exact), $floor)}]
    return [expr {abs($interpolated - $exact) / $bound}]
}

# Give the network's values at one bias
#
# Gives one {Re(Y) Im(Y)/omega} pair a frequency, in S and F.
proc ::subrix::table::network_values {parameters vsc frequencies} {
    set capacitance [::subrix::network::junction $parameters $vsc]
    set omegas [lmap frequency $frequencies {::subrix::ydata::omega $frequency}]
    set values {}
    foreach point [::subrix::network::fast_sweep $parameters $capacitance $omegas] omega $omegas {
        lassign $point re im
        lappend values [list $re [expr {$im / $omega}]]
    }
    return $values
}

# Give the exact values at points of one bias, from memory where known
#
# The memory is an array in the caller, keyed by bias and frequency.
proc ::subrix::table::exact_values {evaluate memoryName vsc frequencies} {
    upvar 1 $memoryName memory
    set missing {}
    foreach frequency $frequencies {
        if {![info exists memory($vsc,$frequency)]} {
            lappend missing $frequency
        }
    }
    if {[llength $missing] > 0} {
        set values [{*}$evaluate $vsc $missing]
        if {[llength $values] != [llength $missing]} {
            error "subrix: the evaluator gave [llength $values] values for [llength $missing] frequencies"
        }
        foreach frequency $missing value $values {
            if {[llength $value] != 2} {
                error "subrix: the evaluator gave '$value' at Vsc = $vsc V, f = $frequency Hz,\
                    not a pair of Re(Y) and Im(Y)/omega"
            }
            foreach number $value {
                if {![string is double -strict $number] || $number != $number || abs($number) == Inf} {
                    error "subrix: the evaluator gave '$number' at Vsc = $vsc V, f = $frequency Hz,\
                        not a finite number"
                }
            }
            set memory($vsc,$frequency) $value
        }
    }
    return [lmap frequency $frequencies {set memory($vsc,$frequency)}]
}

# Judge one midpoint against the interpolation of its neighbours
#
# Gives the larger ratio of the two parts and the part that gave it.
proc ::subrix::table::midpoint_ratio {exact neighbours} {
    set count [llength $neighbours]
    set worst 0.0
    set worst_part re
    foreach part {re c} index {0 1} {
        set sum 0.0
        foreach neighbour $neighbours {
            set sum [expr {$sum + [lindex $neighbour $index]}]
        }
        set ratio [miss_ratio $part [lindex $exact $index] [expr {$sum / $count}]]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_part $part
        }
    }
    return [list $worst $worst_part]
}

# Refine a grid until the interpolation holds at every midpoint
#
# Evaluate is a command prefix that takes a bias and a list of frequencies
# and gives one {Re(Y) Im(Y)/omega} pair a frequency. Each pass checks the
# midpoint of every frequency interval at each bias, of every bias interval
# at each frequency, and of every cell in both axes at once, against
# evaluate. The midpoint of a frequency interval is taken in log10(f). An
# interval whose midpoint misses is split there. A cell whose centre misses
# while neither of its intervals is split already has both split. Passes
# repeat until every midpoint holds, and a grid of more than limit points
# is an error. Gives a dict with the axes, the grids re and c, the point
# count, the passes and the worst midpoint (ratio, part, vsc, freq and
# where: frequency, bias or cell).
proc ::subrix::table::refine {vsc frequencies evaluate {limit {}}} {
    variable point_limit
    if {$limit eq {}} {
        set limit $point_limit
    }
    set vsc [check_axis $vsc Vsc]
    set frequencies [check_axis $frequencies frequency 1]
    set passes 0
    while 1 {
        set points [expr {[llength $vsc] * [llength $frequencies]}]
        if {$points > $limit} {
            error "subrix: the table grid needs $points points ([llength $vsc] biases by\
                [llength $frequencies] frequencies), more than the limit of $limit"
        }
        incr passes

        # Take the midpoints of both axes
        set middle_frequencies {}
        for {set j 0} {$j < [llength $frequencies] - 1} {incr j} {
            lappend middle_frequencies [expr {sqrt([lindex $frequencies $j] * [lindex $frequencies $j+1])}]
        }
        set middle_vsc {}
        for {set i 0} {$i < [llength $vsc] - 1} {incr i} {
            lappend middle_vsc [expr {0.5 * ([lindex $vsc $i] + [lindex $vsc $i+1])}]
        }

        # Evaluate the grid and its midpoints
        set grid {}
        set between {}
        foreach bias $vsc {
            lappend grid [exact_values $evaluate memory $bias $frequencies]
            lappend between [exact_values $evaluate memory $bias $middle_frequencies]
        }
        set across {}
        set centres {}
        foreach bias $middle_vsc {
            lappend across [exact_values $evaluate memory $bias $frequencies]
            lappend centres [exact_values $evaluate memory $bias $middle_frequencies]
        }

        # List every midpoint with its neighbours
        #
        # Each entry holds the exact value, the grid values that the rule
        # interpolates, the point, its kind and the intervals it lies in.
        # The cells come last, so that a cell sees the splits of its edges.
        set checks {}
        for {set i 0} {$i < [llength $vsc]} {incr i} {
            for {set j 0} {$j < [llength $middle_frequencies]} {incr j} {
                lappend checks [list [lindex $between $i $j] [lrange [lindex $grid $i] $j $j+1] \
                    [lindex $vsc $i] [lindex $middle_frequencies $j] frequency {} $j]
            }
        }
        for {set i 0} {$i < [llength $middle_vsc]} {incr i} {
            for {set j 0} {$j < [llength $frequencies]} {incr j} {
                lappend checks [list [lindex $across $i $j] [list [lindex $grid $i $j] [lindex $grid $i+1 $j]] \
                    [lindex $middle_vsc $i] [lindex $frequencies $j] bias $i {}]
            }
        }
        for {set i 0} {$i < [llength $middle_vsc]} {incr i} {
            for {set j 0} {$j < [llength $middle_frequencies]} {incr j} {
                set corners [list {*}[lrange [lindex $grid $i] $j $j+1] {*}[lrange [lindex $grid $i+1] $j $j+1]]
                lappend checks [list [lindex $centres $i $j] $corners \
                    [lindex $middle_vsc $i] [lindex $middle_frequencies $j] cell $i $j]
            }
        }

        # Judge every midpoint
        set worst [dict create ratio -1.0]
        set split_vsc {}
        set split_frequencies {}
        foreach check $checks {
            lassign $check exact neighbours bias frequency where i j
            lassign [midpoint_ratio $exact $neighbours] ratio part
            if {$ratio > [dict get $worst ratio]} {
                set worst [dict create ratio $ratio part $part vsc $bias freq $frequency where $where]
            }
            if {!($ratio > 1)} {
                continue
            }
            if {$where eq "cell" && ([dict exists $split_vsc $i] || [dict exists $split_frequencies $j])} {
                continue
            }
            if {$i ne {}} {
                dict set split_vsc $i 1
            }
            if {$j ne {}} {
                dict set split_frequencies $j 1
            }
        }

        # Stop when every midpoint holds
        if {[dict size $split_vsc] == 0 && [dict size $split_frequencies] == 0} {
            break
        }

        # Split the intervals that missed
        set vsc [insert_midpoints $vsc $middle_vsc $split_vsc]
        set frequencies [insert_midpoints $frequencies $middle_frequencies $split_frequencies]
    }

    # Give the grid
    set re {}
    set c {}
    foreach row $grid {
        lappend re [lmap value $row {lindex $value 0}]
        lappend c [lmap value $row {lindex $value 1}]
    }
    return [dict create vsc $vsc freq $frequencies re $re c $c points $points passes $passes worst $worst]
}

# Put the chosen midpoints into an axis
proc ::subrix::table::insert_midpoints {axis middles chosen} {
    set result {}
    for {set index 0} {$index < [llength $axis]} {incr index} {
        lappend result [lindex $axis $index]
        if {[dict exists $chosen $index]} {
            lappend result [lindex $middles $index]
        }
    }
    return $result
}

# Compare a table with an ngspice run of its network
#
# Simulated holds one list a bias, in the table's order, of one {re im}
# pair of Y in S a frequency. Each of re_y_s, im_y_s and c_f is taken
# against the run's value, and the relative error is in %. Gives the worst
# point as a dict of percent, column, vsc, freq, table and simulated. Ties
# keep the first point in the table's order.
proc ::subrix::table::compare {table simulated} {
    set vsc [dict get $table vsc]
    set frequencies [dict get $table freq]
    if {[llength $simulated] != [llength $vsc]} {
        error "subrix: the run of the table's network gives [llength $simulated] biases for [llength $vsc]"
    }
    set worst [dict create percent -1.0]
    foreach bias $vsc run $simulated re_row [dict get $table re] im_row [dict get $table im] \
            c_row [dict get $table c] {
        if {[llength $run] != [llength $frequencies]} {
            error "subrix: the run of the table's network gives [llength $run] frequencies at\
                Vsc = $bias V for [llength $frequencies]"
        }
        foreach frequency $frequencies point $run re $re_row im $im_row c $c_row {
            lassign $point simulated_re simulated_im
            foreach column {re_y_s im_y_s} reference [list $simulated_re $simulated_im] {
                if {!([string is double -strict $reference] && $reference == $reference
                        && abs($reference) != Inf && $reference != 0)} {
                    error "subrix: the run gives $column = '$reference' at Vsc = $bias V,\
                        f = $frequency Hz, so no relative error can be taken"
                }
            }
            set simulated_c [expr {$simulated_im / [::subrix::ydata::omega $frequency]}]
            foreach column {re_y_s im_y_s c_f} written [list $re $im $c] \
                    reference [list $simulated_re $simulated_im $simulated_c] {
                set percent [expr {100.0 * abs($written - $reference) / abs($reference)}]
                if {$percent > [dict get $worst percent]} {
                    set worst [dict create percent $percent column $column vsc $bias freq $frequency \
                        table $written simulated $reference]
                }
            }
        }
    }
    return $worst
}
