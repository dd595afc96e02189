# Tests of the bases and the PR flags

source [file join [file dirname [info script]] setup.tcl]
package require math::complexnumbers

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

# Give the project's grid of 20 points a decade from 0.1 GHz to 100 GHz
proc ydata_grid {} {
    set frequencies {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend frequencies [expr {1e8 * pow(10, $index / 20.0)}]
    }
    return $frequencies
}

# Give y11 and y12 of the cold transistor's T at one frequency
#
# The T has the arm capacitor c from port 1 to the inner node, the arm
# resistor r from the inner node to port 2 and the shunt capacitor c from the
# inner node to ground. The inner node is eliminated from the three-node
# admittance matrix, so the closed forms below are checked, not assumed.
proc ydata_tee {capacitance resistance frequency} {
    set complex ::math::complexnumbers::complex
    set add ::math::complexnumbers::+
    set subtract ::math::complexnumbers::-
    set multiply ::math::complexnumbers::*
    set divide ::math::complexnumbers::/
    set zero [$complex 0.0 0.0]
    set s [$complex 0.0 [::subrix::ydata::omega $frequency]]
    set arm [$multiply $s [$complex $capacitance 0.0]]
    set shunt $arm
    set conductance [$complex [expr {1.0 / $resistance}] 0.0]

    # Fill the rows of ports 1 and 2 and of the inner node
    set y_port1_port1 $arm
    set y_port1_port2 $zero
    set y_port1_inner [$subtract $zero $arm]
    set y_port2_inner [$subtract $zero $conductance]
    set y_inner_inner [$add [$add $arm $conductance] $shunt]

    # Eliminate the inner node
    set y11 [$subtract $y_port1_port1 [$divide [$multiply $y_port1_inner $y_port1_inner] $y_inner_inner]]
    set y12 [$subtract $y_port1_port2 [$divide [$multiply $y_port1_inner $y_port2_inner] $y_inner_inner]]
    return [list $y11 $y12]
}

# Give both bases of the T over a list of frequencies
proc ydata_tee_bases {capacitance resistance frequencies} {
    set y11 {}
    set y12 {}
    foreach frequency $frequencies {
        lassign [ydata_tee $capacitance $resistance $frequency] one two
        lappend y11 $one
        lappend y12 $two
    }
    return [list [::subrix::ydata::basis_a $y11 $y12] [::subrix::ydata::basis_b $y11 $y12]]
}

# Give the largest relative distance between two complex lists
proc ydata_distance {left right} {
    set worst 0.0
    foreach a $left b $right {
        lassign $a a_real a_imaginary
        lassign $b b_real b_imaginary
        set size [expr {hypot($b_real, $b_imaginary)}]
        set worst [expr {max($worst, hypot($a_real - $b_real, $a_imaginary - $b_imaginary) / $size)}]
    }
    return $worst
}

# Set the cold transistor's values
#
# The collector-base capacitance, base resistance and base-emitter
# capacitance are of the size of the kit's npn13G2 at Nx = 1. The arm and
# the shunt share one value c.
set ydata_c 5e-15
set ydata_r 100.0

test ydata-1.1 {omega is 2 pi f} -body {
    expr {abs([::subrix::ydata::omega 1e9] / (2e9 * acos(-1)) - 1.0) < 1e-15}
} -result 1

test ydata-2.1 {basis_a adds y12 whole} -body {
    ::subrix::ydata::basis_a {{1.0 2.0} {3.0 4.0}} {{-0.5 0.25} {0.125 -1.0}}
} -result {{0.5 2.25} {3.125 3.0}}

test ydata-2.2 {basis_b adds only the imaginary part of y12} -body {
    ::subrix::ydata::basis_b {{1.0 2.0} {3.0 4.0}} {{-0.5 0.25} {0.125 -1.0}}
} -result {{1.0 2.25} {3.0 3.0}}

test ydata-2.3 {basis dispatches both names} -body {
    list [::subrix::ydata::basis y11_plus_y12 {{1.0 2.0}} {{-0.5 0.25}}] \
        [::subrix::ydata::basis y11_jimy12 {{1.0 2.0}} {{-0.5 0.25}}]
} -result {{{0.5 2.25}} {{1.0 2.25}}}

test ydata-2.4 {basis fails on an unknown name} -body {
    ::subrix::ydata::basis y11_minus_y12 {{1.0 2.0}} {{-0.5 0.25}}
} -returnCodes error -result {subrix: unknown basis 'y11_minus_y12' (known: y11_plus_y12, y11_jimy12)}

test ydata-2.5 {basis_a fails on unequal point counts} -body {
    ::subrix::ydata::basis_a {{1.0 2.0} {3.0 4.0}} {{-0.5 0.25}}
} -returnCodes error -result {subrix: y11 has 2 points and y12 has 1}

test ydata-2.6 {basis_b fails on unequal point counts} -body {
    ::subrix::ydata::basis_b {{1.0 2.0}} {{-0.5 0.25} {0.125 -1.0}}
} -returnCodes error -result {subrix: y11 has 1 points and y12 has 2}

test ydata-3.1 {check_complex fails on a non-numeric part} -body {
    ::subrix::ydata::check_complex y11 {{1.0 2.0} {3.0 4.0x}}
} -returnCodes error -result {subrix: y11 point 1 holds '4.0x', which is not a finite number}

test ydata-3.2 {check_complex fails on a NaN} -body {
    ::subrix::ydata::check_complex y12 {{NaN 2.0}}
} -returnCodes error -result {subrix: y12 point 0 holds 'NaN', which is not a finite number}

test ydata-3.3 {check_complex fails on an infinite part} -body {
    ::subrix::ydata::check_complex y12 {{1.0 -Inf}}
} -returnCodes error -result {subrix: y12 point 0 holds '-Inf', which is not a finite number}

test ydata-3.4 {check_complex fails on a point that is not a pair} -body {
    ::subrix::ydata::check_complex y11 {{1.0 2.0} {3.0}}
} -returnCodes error -result {subrix: y11 point 1 is '3.0', not a pair of real and imaginary parts}

test ydata-3.5 {check_complex fails on an empty list} -body {
    ::subrix::ydata::check_complex y11 {}
} -returnCodes error -result {subrix: y11 is empty}

test ydata-3.6 {basis_a fails on a garbled y12 and names it} -body {
    ::subrix::ydata::basis_a {{1.0 2.0}} {{abc 2.0}}
} -returnCodes error -result {subrix: y12 point 0 holds 'abc', which is not a finite number}

test ydata-4.1 {pr_flags flags a real part just below zero only} -body {
    ::subrix::ydata::pr_flags {1e9 2e9 3e9} {{-1e-18 1e-3} {1e-18 1e-3} {0.0 1e-3}}
} -result 1e9

test ydata-4.2 {pr_flags keeps the order of unequal flagged points} -body {
    ::subrix::ydata::pr_flags {1e9 2e9 3e9 4e9} {{-2e-3 1e-3} {1e-3 1e-3} {-1e-3 1e-3} {-3e-3 1e-3}}
} -result {1e9 3e9 4e9}

test ydata-4.3 {pr_flags fails on unequal counts} -body {
    ::subrix::ydata::pr_flags {1e9 2e9} {{1e-3 1e-3}}
} -returnCodes error -result {subrix: 2 frequencies for 1 basis points}

test ydata-4.4 {pr_flags fails on a garbled basis} -body {
    ::subrix::ydata::pr_flags {1e9} {{NaN 1e-3}}
} -returnCodes error -result {subrix: basis point 0 holds 'NaN', which is not a finite number}

# Derive the T's basis A
#
# With g = 1/r, eliminating the inner node gives y11 = sc (sc + g)/(2sc + g)
# and y12 = -sc g/(2sc + g), so A = y11 + y12 = s^2 c^2/(2sc + g), the shunt
# of the Pi at port 1. With s = jw, Re(A) = -w^2 c^2 g/(g^2 + 4 w^2 c^2),
# which is negative at every w > 0, and Im(A)/w = 2 w^2 c^3/(g^2 + 4 w^2 c^2).
# For w r c >> 1 they tend to -g/4 = -1/(4 r) and to c/2. At w r c = 1e4 both
# differ from their limits by a factor 1/(1 + 1/(4e8)).

test ydata-5.1 {the T's basis A matches its closed form} -body {
    set frequencies [ydata_grid]
    lassign [ydata_tee_bases $ydata_c $ydata_r $frequencies] basis_a
    set closed {}
    foreach frequency $frequencies {
        set omega [::subrix::ydata::omega $frequency]
        set conductance [expr {1.0 / $ydata_r}]
        set denominator [expr {$conductance * $conductance + 4.0 * $omega * $omega * $ydata_c * $ydata_c}]
        lappend closed [list [expr {-$omega * $omega * $ydata_c * $ydata_c * $conductance / $denominator}] \
            [expr {2.0 * $omega ** 3 * $ydata_c ** 3 / $denominator}]]
    }
    expr {[ydata_distance $basis_a $closed] < 1e-12}
} -result 1

test ydata-5.2 {the T's basis A tends to -1/(4 r) and c/2 at w r c = 1e4} -body {
    set frequency [expr {1e4 / ($ydata_r * $ydata_c * 2.0 * acos(-1))}]
    lassign [ydata_tee_bases $ydata_c $ydata_r [list $frequency]] basis_a
    set conductance [lindex [::subrix::ydata::conductance $basis_a] 0]
    set capacitance [lindex [::subrix::ydata::capacitance [list $frequency] $basis_a] 0]
    list [expr {abs($conductance / (-1.0 / (4.0 * $ydata_r)) - 1.0) < 1e-6}] \
        [expr {abs($capacitance / ($ydata_c / 2.0) - 1.0) < 1e-6}]
} -result {1 1}

test ydata-5.3 {pr_flags flags every grid frequency of the T's basis A} -body {
    set frequencies [ydata_grid]
    lassign [ydata_tee_bases $ydata_c $ydata_r $frequencies] basis_a
    expr {[::subrix::ydata::pr_flags $frequencies $basis_a] eq $frequencies}
} -result 1

test ydata-5.4 {pr_flags flags no frequency of the T's basis B} -body {
    set frequencies [ydata_grid]
    lassign [ydata_tee_bases $ydata_c $ydata_r $frequencies] basis_a basis_b
    ::subrix::ydata::pr_flags $frequencies $basis_b
} -result {}

test ydata-5.5 {the real part of the T's basis B is Re(y11)} -body {
    set frequencies [ydata_grid]
    lassign [ydata_tee_bases $ydata_c $ydata_r $frequencies] basis_a basis_b
    set worst 0.0
    foreach frequency $frequencies value $basis_b {
        set omega [::subrix::ydata::omega $frequency]
        set conductance [expr {1.0 / $ydata_r}]
        set expected [expr {$omega * $omega * $ydata_c * $ydata_c * $conductance \
            / ($conductance * $conductance + 4.0 * $omega * $omega * $ydata_c * $ydata_c)}]
        set worst [expr {max($worst, abs([lindex $value 0] / $expected - 1.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test ydata-6.1 {capacitance divides the imaginary part by omega} -body {
    set omega [::subrix::ydata::omega 1e9]
    set values [list [list 1e-3 [expr {2e-15 * $omega}]] [list 0.0 [expr {-3e-15 * $omega}]]]
    set result {}
    foreach value [::subrix::ydata::capacitance {1e9 1e9} $values] expected {2e-15 -3e-15} {
        lappend result [expr {abs($value / $expected - 1.0) < 1e-15}]
    }
    set result
} -result {1 1}

test ydata-6.2 {conductance takes the real parts} -body {
    ::subrix::ydata::conductance {{1e-3 2.0} {-4e-4 3.0}}
} -result {1e-3 -4e-4}

test ydata-6.3 {pick with parity 0 gives the fitted frequencies} -body {
    set fitted {}
    for {set index 0} {$index <= 60} {incr index 2} {
        lappend fitted [expr {1e8 * pow(10, $index / 20.0)}]
    }
    set picked [::subrix::ydata::pick [ydata_grid] 0]
    list [llength $picked] [expr {$picked eq $fitted}]
} -result {31 1}

test ydata-6.4 {pick with parity 1 gives the other points} -body {
    ::subrix::ydata::pick {a b c d e} 1
} -result {b d}

test ydata-6.5 {subtract takes the difference point by point} -body {
    ::subrix::ydata::subtract {{1.0 2.0} {3.0 4.0}} {{0.5 0.25} {-1.0 4.0}}
} -result {{0.5 1.75} {4.0 0.0}}

test ydata-6.6 {subtract fails on unequal counts} -body {
    ::subrix::ydata::subtract {{1.0 2.0} {3.0 4.0}} {{0.5 0.25}}
} -returnCodes error -result {subrix: cannot subtract 1 points from 2}

cleanupTests
