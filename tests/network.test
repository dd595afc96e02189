# Tests of the network admittance

source [file join [file dirname [info script]] setup.tcl]
package require math::complexnumbers

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Give the project's grid of 20 points a decade from 0.1 GHz to 100 GHz
proc network_grid {} {
    set frequencies {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend frequencies [expr {1e8 * pow(10, $index / 20.0)}]
    }
    return $frequencies
}

# Give the admittance from the branch impedances
#
# The series branch is Rcx, then Cjs, then Rsu parallel to Csu, and Cscp
# shunts it. This is the network of the first figure built element by
# element, with no use of the time constants.
proc network_by_elements {parameters capacitance frequency} {
    set complex ::math::complexnumbers::complex
    set add ::math::complexnumbers::+
    set multiply ::math::complexnumbers::*
    set divide ::math::complexnumbers::/
    set one [$complex 1.0 0.0]
    set s [$complex 0.0 [expr {2.0 * acos(-1) * $frequency}]]

    # Add the series impedances
    set junction [$divide $one [$multiply $s [$complex $capacitance 0.0]]]
    set substrate [$divide [$complex [dict get $parameters Rsu] 0.0] \
        [$add $one [$multiply $s [$complex [expr {[dict get $parameters Rsu] * [dict get $parameters Csu]}] 0.0]]]]
    set series [$add [$add [$complex [dict get $parameters Rcx] 0.0] $junction] $substrate]

    # Add the trench capacitance in parallel
    return [$add [$multiply $s [$complex [dict get $parameters Cscp] 0.0]] [$divide $one $series]]
}

# Give the largest relative distance between two complex values
proc network_distance {left right} {
    lassign $left a_real a_imaginary
    lassign $right b_real b_imaginary
    return [expr {hypot($a_real - $b_real, $a_imaginary - $b_imaginary) / hypot($b_real, $b_imaginary)}]
}

# Tell whether a value is within a relative distance of another
proc network_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set network_first {cjs 1.3e-15 vds 0.55 zs 0.31 Rsu 520.0 Csu 17e-15 Cscp 0.21e-15 Rcx 61.0}
set network_second {cjs 9.49e-15 vds 0.46 zs 0.23 Rsu 1301.0 Csu 8e-15 Cscp 0.05e-15 Rcx 7.4}

test network-1.1 {junction gives cjs at 0 V} -body {
    ::subrix::network::junction $network_first 0.0
} -result 1.3e-15

test network-1.2 {junction follows the law at a reverse bias} -body {
    network_near [::subrix::network::junction $network_first -0.5] \
        [expr {1.3e-15 / pow(1.0 + 0.5 / 0.55, 0.31)}] 1e-15
} -result 1

test network-1.3 {junction fails on a forward bias just past 0 V} -body {
    ::subrix::network::junction $network_first 1e-9
} -returnCodes error -result {subrix: the network covers reverse bias only, got Vsc = 1e-9 V}

test network-1.4 {junction fails on a missing parameter} -body {
    ::subrix::network::junction [dict remove $network_first zs] -1.0
} -returnCodes error -match glob -result {subrix: network parameter 'zs' is missing (given: *)}

test network-1.5 {junction fails on a non-numeric parameter} -body {
    ::subrix::network::junction [dict replace $network_first cjs 1.3fF] -1.0
} -returnCodes error -result {subrix: network parameter cjs = '1.3fF' is not a number}

test network-1.6 {junction fails on a NaN parameter} -body {
    ::subrix::network::junction [dict replace $network_first vds NaN] -1.0
} -returnCodes error -result {subrix: network parameter vds = 'NaN' is not a number}

test network-1.7 {junction fails on a vds of zero and names it} -body {
    ::subrix::network::junction [dict replace $network_first vds 0.0] -1.0
} -returnCodes error -match glob -result {subrix: *vds*}

test network-2.1 {admittance_at matches the network built from its elements, first set} -body {
    set worst 0.0
    foreach voltage {0.0 -2.5} {
        set capacitance [::subrix::network::junction $network_first $voltage]
        foreach frequency [network_grid] {
            set worst [expr {max($worst, [network_distance \
                [::subrix::network::admittance_at $network_first $capacitance $frequency] \
                [network_by_elements $network_first $capacitance $frequency]])}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test network-2.2 {admittance_at matches the network built from its elements, second set} -body {
    set worst 0.0
    foreach voltage {0.0 -2.5} {
        set capacitance [::subrix::network::junction $network_second $voltage]
        foreach frequency [network_grid] {
            set worst [expr {max($worst, [network_distance \
                [::subrix::network::admittance_at $network_second $capacitance $frequency] \
                [network_by_elements $network_second $capacitance $frequency]])}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# Check the exact relation
#
# Im(Y)/w - w^2 tau_xs^2 (Im(Y)/w - Cscp) = Ctot - tau_js Re(Y) holds at every
# frequency. Its error is measured against Ctot.

test network-2.3 {the admittance obeys the exact relation at every grid point} -body {
    set worst 0.0
    foreach parameters [list $network_first $network_second] {
        lassign [lmap name {Rsu Csu Cscp Rcx} {dict get $parameters $name}] resistance substrate trench series
        foreach voltage {0.0 -1.0 -2.5} {
            set capacitance [::subrix::network::junction $parameters $voltage]
            set total [expr {$capacitance + $trench}]
            set tau_js [expr {($resistance + $series) * $capacitance + $resistance * $substrate}]
            set tau_xs2 [expr {$series * $capacitance * $resistance * $substrate}]
            foreach frequency [network_grid] {
                set omega [expr {2.0 * acos(-1) * $frequency}]
                lassign [::subrix::network::admittance_at $parameters $capacitance $frequency] real imaginary
                set left [expr {$imaginary / $omega - $omega * $omega * $tau_xs2 * ($imaginary / $omega - $trench)}]
                set right [expr {$total - $tau_js * $real}]
                set worst [expr {max($worst, abs($left - $right) / $total)}]
            }
        }
    }
    expr {$worst < 1e-12}
} -result 1

test network-2.4 {admittance_at tends to s Ctot at low frequency} -body {
    set capacitance [::subrix::network::junction $network_first -1.0]
    lassign [::subrix::network::admittance_at $network_first $capacitance 1e3] real imaginary
    network_near [expr {$imaginary / (2.0 * acos(-1) * 1e3)}] [expr {$capacitance + 0.21e-15}] 1e-12
} -result 1

test network-2.5 {admittance_at fails on a missing parameter} -body {
    ::subrix::network::admittance_at [dict remove $network_first Rsu] 1e-15 1e9
} -returnCodes error -match glob -result {subrix: network parameter 'Rsu' is missing (given: *)}

test network-2.6 {admittance_at fails on an infinite parameter and names it} -body {
    ::subrix::network::admittance_at [dict replace $network_first Rsu Inf] 1e-15 1e9
} -returnCodes error -match glob -result {subrix: network parameter Rsu = 'Inf'*}

test network-2.7 {admittance_at fails on a non-numeric frequency and names it} -body {
    ::subrix::network::admittance_at $network_first 1e-15 1GHz
} -returnCodes error -match glob -result {subrix: *1GHz*}

test network-3.1 {admittance goes through the junction law} -body {
    set capacitance [::subrix::network::junction $network_second -1.5]
    expr {[::subrix::network::admittance $network_second 1e10 -1.5] \
        eq [::subrix::network::admittance_at $network_second $capacitance 1e10]}
} -result 1

test network-3.2 {admittance fails on a forward bias} -body {
    ::subrix::network::admittance $network_second 1e10 0.5
} -returnCodes error -result {subrix: the network covers reverse bias only, got Vsc = 0.5 V}

test network-4.1 {sweep gives the admittance at each frequency in order} -body {
    set frequencies {1e10 1e8 3e9}
    set values [::subrix::network::sweep $network_first $frequencies -0.5]
    set result [llength $values]
    foreach frequency $frequencies value $values {
        lappend result [expr {$value eq [::subrix::network::admittance $network_first $frequency -0.5]}]
    }
    set result
} -result {3 1 1 1}

test network-4.2 {sweep fails on a missing parameter} -body {
    ::subrix::network::sweep [dict remove $network_first cjs] {1e9 2e9} -0.5
} -returnCodes error -match glob -result {subrix: network parameter 'cjs' is missing (given: *)}

puts "network tests: the fast path against admittance_at"

# Give the worst relative distance of the fast sweep from admittance_at
proc network_fast_worst {parameters voltages} {
    set worst 0.0
    set omegas [lmap frequency [network_grid] {::subrix::ydata::omega $frequency}]
    foreach voltage $voltages {
        set capacitance [::subrix::network::junction $parameters $voltage]
        foreach frequency [network_grid] fast [::subrix::network::fast_sweep $parameters $capacitance $omegas] {
            set slow [::subrix::network::admittance_at $parameters $capacitance $frequency]
            foreach part {0 1} {
                set worst [expr {max($worst, abs([lindex $fast $part] / [lindex $slow $part] - 1.0))}]
            }
        }
    }
    return $worst
}

# Sum the squared relative errors of a network against data through admittance_at
proc network_slow_squares {parameters capacitance frequencies points} {
    set sum 0.0
    foreach frequency $frequencies point $points {
        set value [::subrix::network::admittance_at $parameters $capacitance $frequency]
        foreach part {0 1} {
            set sum [expr {$sum + (([lindex $value $part] - [lindex $point $part]) / [lindex $point $part]) ** 2}]
        }
    }
    return $sum
}

test network-5.1 {fast_sweep matches admittance_at to 1e-13 in each part, first set} -body {
    set worst [network_fast_worst $network_first {0.0 -1.0 -2.5}]
    puts "network tests: fast sweep of the first set within $worst of admittance_at"
    expr {$worst < 1e-13}
} -result 1

test network-5.2 {fast_sweep matches admittance_at to 1e-13 in each part, second set} -body {
    set worst [network_fast_worst $network_second {0.0 -1.0 -2.5}]
    puts "network tests: fast sweep of the second set within $worst of admittance_at"
    expr {$worst < 1e-13}
} -result 1

# Score the second set against data of the first
#
# The two sets differ in every element, so each relative error is of order
# one and the sums compare the arithmetic, not rounding near zero.

test network-5.3 {squared_errors matches the sum through admittance_at to 1e-13} -body {
    set worst 0.0
    foreach voltage {0.0 -2.5} {
        set points [::subrix::network::sweep $network_first [network_grid] $voltage]
        set capacitance [::subrix::network::junction $network_second $voltage]
        set fast [::subrix::network::squared_errors $network_second $capacitance \
            [::subrix::network::point_constants [network_grid] $points]]
        set slow [network_slow_squares $network_second $capacitance [network_grid] $points]
        set worst [expr {max($worst, abs($fast / $slow - 1.0))}]
    }
    expr {$worst < 1e-13}
} -result 1

test network-5.4 {squared_errors of a network against its own data is rounding only} -body {
    set points [::subrix::network::sweep $network_first [network_grid] -1.0]
    set capacitance [::subrix::network::junction $network_first -1.0]
    expr {[::subrix::network::squared_errors $network_first $capacitance \
        [::subrix::network::point_constants [network_grid] $points]] < 1e-26}
} -result 1

test network-5.5 {point_constants fails on a data point with a zero real part and names it} -body {
    set points [::subrix::network::sweep $network_first {1e9 2e9 3e9} -1.0]
    lset points 1 0 0.0
    ::subrix::network::point_constants {1e9 2e9 3e9} $points
} -returnCodes error -match glob -result {subrix: point 1 of the data is '0.0 *', whose relative error has no meaning}

test network-5.6 {point_constants fails on a data point with a zero imaginary part} -body {
    set points [::subrix::network::sweep $network_first {1e9 2e9 3e9} -1.0]
    lset points 2 1 0.0
    ::subrix::network::point_constants {1e9 2e9 3e9} $points
} -returnCodes error -match glob -result {subrix: point 2 of the data is '* 0.0', whose relative error has no meaning}

test network-5.7 {point_constants fails on more points than frequencies} -body {
    ::subrix::network::point_constants {1e9 2e9} [::subrix::network::sweep $network_first {1e9 2e9 3e9} -1.0]
} -returnCodes error -result {subrix: point constants got 2 frequencies and 3 points}

test network-5.8 {squared_errors fails on a missing parameter} -body {
    set points [::subrix::network::sweep $network_first {1e9 2e9} -1.0]
    ::subrix::network::squared_errors [dict remove $network_first Csu] 1e-15 \
        [::subrix::network::point_constants {1e9 2e9} $points]
} -returnCodes error -match glob -result {subrix: network parameter 'Csu' is missing (given: *)}

test network-5.9 {fast_sweep fails on a non-numeric parameter} -body {
    ::subrix::network::fast_sweep [dict replace $network_first Rsu 520ohm] 1e-15 {1e9}
} -returnCodes error -result {subrix: network parameter Rsu = '520ohm' is not a number}

cleanupTests
