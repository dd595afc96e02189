# Tests of the extraction method

source [file join [file dirname [info script]] setup.tcl]
package require math::complexnumbers

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

set substrate_biases {0 -0.5 -1.0 -1.5 -2.0 -2.5}
set substrate_first {cjs 1.3e-15 vds 0.55 zs 0.31 Rsu 520.0 Csu 17e-15 Cscp 0.21e-15 Rcx 61.0}
set substrate_second {cjs 9.49e-15 vds 0.46 zs 0.23 Rsu 1301.0 Csu 8e-15 Cscp 0.05e-15 Rcx 7.4}
set substrate_physical {Rsux 581.0 Rsu 520.0 Csu 17e-15 zs 0.31 vds 0.55}
set substrate_options $::subrix::substrate::settings

# Give the fitted frequencies, the even points of 20 a decade
proc substrate_fitted {} {
    set frequencies {}
    for {set index 0} {$index <= 60} {incr index 2} {
        lappend frequencies [expr {1e8 * pow(10, $index / 20.0)}]
    }
    return $frequencies
}

# Give the network's basis at every fitted bias
proc substrate_network_basis {parameters} {
    set basis {}
    foreach bias $::substrate_biases {
        dict set basis $bias [::subrix::network::sweep $parameters [substrate_fitted] $bias]
    }
    return $basis
}

# Give exact extraction data from the network
proc substrate_data {parameters} {
    return [dict create freq [substrate_fitted] biases $::substrate_biases \
        basis [substrate_network_basis $parameters] Rcx [dict get $parameters Rcx]]
}

# Play the full model as the network with Rsu scaled
proc substrate_full_model {factor sets} {
    set results {}
    foreach parameters $sets {
        dict set parameters Rsu [expr {[dict get $parameters Rsu] * $factor}]
        lappend results [substrate_network_basis $parameters]
    }
    return $results
}

# Play a full model that returns a garbled answer
proc substrate_garbled_model {kind sets} {
    set results {}
    foreach parameters $sets {
        set basis [substrate_network_basis $parameters]
        switch -- $kind {
            short { dict set basis -1.0 [lrange [dict get $basis -1.0] 0 end-1] }
            missing { set basis [dict remove $basis -2.5] }
            none { return {} }
        }
        lappend results $basis
    }
    return $results
}

# Give basis A of the network with the cold transistor's T beside it
#
# The T of the PR-flag example (arm c from the collector to the inner node,
# arm r to the base and shunt c to ground) adds s^2 c^2/(2sc + 1/r) to
# y11 + y12, whose conductance is negative.
proc substrate_tee_data {parameters capacitance resistance} {
    set complex ::math::complexnumbers::complex
    set add ::math::complexnumbers::+
    set multiply ::math::complexnumbers::*
    set divide ::math::complexnumbers::/
    set data [substrate_data $parameters]
    set basis {}
    foreach bias $::substrate_biases {
        set points {}
        foreach frequency [substrate_fitted] network [dict get $data basis $bias] {
            set arm [$multiply [$complex 0.0 [::subrix::ydata::omega $frequency]] [$complex $capacitance 0.0]]
            set shunt [$divide [$multiply $arm $arm] \
                [$add [$add $arm $arm] [$complex [expr {1.0 / $resistance}] 0.0]]]
            lappend points [$add $network $shunt]
        }
        dict set basis $bias $points
    }
    dict set data basis $basis
    return $data
}

# Run an extraction once and keep its result for later cases
proc substrate_extraction {name args} {
    global substrate_results
    if {![info exists substrate_results($name)]} {
        set substrate_results($name) [::subrix::substrate::extract {*}$args]
    }
    return $substrate_results($name)
}

# List the parameters that miss their values by more than a tolerance
proc substrate_misses {expected actual tolerance} {
    set misses {}
    foreach name {cjs vds zs Rsu Csu Cscp} {
        set error [expr {abs([dict get $actual $name] / [dict get $expected $name] - 1.0)}]
        if {!($error <= $tolerance)} {
            lappend misses $name $error
        }
    }
    return $misses
}

# Give the worst relative error of the fitted parameters other than Cscp
proc substrate_worst {expected actual} {
    set worst 0.0
    foreach name {cjs vds zs Rsu Csu} {
        set worst [expr {max($worst, abs([dict get $actual $name] / [dict get $expected $name] - 1.0))}]
    }
    return $worst
}

# Give the cycle number and Rsux of each recorded cycle
proc substrate_rsux {result} {
    set values {}
    foreach record [dict get $result cycles] {
        lappend values [dict get $record cycle] [dict get $record parameters Rsux]
    }
    return $values
}

# Give the cycle with the least recorded Rsux
proc substrate_least_cycle {result} {
    set least {}
    foreach {cycle rsux} [substrate_rsux $result] {
        if {$least eq {} || $rsux < $least} {
            set least $rsux
            set where $cycle
        }
    }
    return [list $where $least]
}

# Give a parameter set with one value changed
proc substrate_with {name value} {
    return [dict replace $::substrate_physical $name $value]
}

# Give the data at the first set with one part replaced
proc substrate_garbled_data {path value} {
    set data [substrate_data $::substrate_first]
    dict set data {*}$path $value
    return $data
}

# Give the sets at which the scaled full models meet the data
set substrate_first_scaled [dict replace $substrate_first Rsu [expr {520.0 / 1.1}]]
set substrate_second_scaled [dict replace $substrate_second Rsu [expr {1301.0 / 0.9}]]

test substrate-1.1 {extract recovers the first set exactly without a full model} -body {
    set result [substrate_extraction first [substrate_data $substrate_first]]
    list [dict get $result status] [dict get $result converged] \
        [substrate_misses $substrate_first [dict get $result parameters] 1e-6]
} -result {ok 1 {}}

test substrate-1.2 {extract recovers the second set exactly without a full model} -body {
    set result [substrate_extraction second [substrate_data $substrate_second]]
    list [dict get $result status] [dict get $result converged] \
        [substrate_misses $substrate_second [dict get $result parameters] 1e-6]
} -result {ok 1 {}}

test substrate-1.3 {the first cycle alone misses the first set by more than 1 %} -body {
    set record [lindex [dict get [substrate_extraction first [substrate_data $substrate_first]] cycles] 0]
    list [dict get $record cycle] [dict get $record corrected] \
        [expr {[substrate_worst $substrate_first [dict get $record parameters]] > 0.01}]
} -result {1 0 1}

test substrate-1.4 {the first cycle alone misses the second set by more than 1 %} -body {
    set record [lindex [dict get [substrate_extraction second [substrate_data $substrate_second]] cycles] 0]
    list [dict get $record cycle] [dict get $record corrected] \
        [expr {[substrate_worst $substrate_second [dict get $record parameters]] > 0.01}]
} -result {1 0 1}

test substrate-1.5 {extract recovers the first set exactly with the network as the full model} -body {
    set result [substrate_extraction first_network [substrate_data $substrate_first] \
        -simulate {substrate_full_model 1.0}]
    list [dict get $result status] [dict exists $result settle] \
        [substrate_misses $substrate_first [dict get $result method_parameters] 1e-6] \
        [substrate_misses $substrate_first [dict get $result parameters] 1e-6]
} -result {ok 1 {} {}}

test substrate-1.6 {extract recovers the second set exactly with the network as the full model} -body {
    set result [substrate_extraction second_network [substrate_data $substrate_second] \
        -simulate {substrate_full_model 1.0}]
    list [dict get $result status] [dict exists $result settle] \
        [substrate_misses $substrate_second [dict get $result method_parameters] 1e-6] \
        [substrate_misses $substrate_second [dict get $result parameters] 1e-6]
} -result {ok 1 {} {}}

# Settle on a full model that differs from the network
#
# The full model is the network with Rsu raised by 10 %, and the data is the
# network at the first set. The fixed point is the first set with Rsu divided
# by 1.1, because that set played through the full model reproduces the data.

test substrate-2.1 {extract settles where the full model with Rsu times 1.1 meets the data} -body {
    set result [substrate_extraction first_raised [substrate_data $substrate_first] \
        -simulate {substrate_full_model 1.1}]
    list [dict get $result status] [dict get $result settle status] \
        [substrate_misses $substrate_first_scaled [dict get $result parameters] 1e-4]
} -result {ok settled {}}

test substrate-2.2 {extract settles where the full model with Rsu times 0.9 meets the data} -body {
    set result [substrate_extraction second_lowered [substrate_data $substrate_second] \
        -simulate {substrate_full_model 0.9}]
    list [dict get $result status] [dict get $result settle status] \
        [substrate_misses $substrate_second_scaled [dict get $result parameters] 1e-4]
} -result {ok settled {}}

test substrate-2.3 {least_rsux holds a later cycle's value when that is the least} -body {
    set result [substrate_extraction first_raised [substrate_data $substrate_first] \
        -simulate {substrate_full_model 1.1}]
    lassign [substrate_least_cycle $result] cycle least
    set first [dict get [lindex [dict get $result cycles] 0] parameters Rsux]
    list [expr {$cycle > 1}] [expr {[dict get $result least_rsux] == $least}] [expr {$first > $least}]
} -result {1 1 1}

test substrate-2.4 {least_rsux holds the first cycle's value when that is the least} -body {
    set result [substrate_extraction second_lowered [substrate_data $substrate_second] \
        -simulate {substrate_full_model 0.9}]
    lassign [substrate_least_cycle $result] cycle least
    set later [lmap {number rsux} [lrange [substrate_rsux $result] 2 end] {set rsux}]
    list $cycle [expr {[dict get $result least_rsux] == $least}] \
        [expr {[llength $later] > 0 && [tcl::mathfunc::min {*}$later] > $least}]
} -result {1 1 1}

test substrate-3.1 {stop_rule converges on a change just under 0.1 % at cycle 2} -body {
    ::subrix::substrate::stop_rule 2 0.999e-3 $substrate_options
} -result converged

test substrate-3.2 {stop_rule continues on a change just over 0.1 % at cycle 2} -body {
    ::subrix::substrate::stop_rule 2 1.001e-3 $substrate_options
} -result continue

test substrate-3.3 {stop_rule continues at cycle 1 however small the change} -body {
    ::subrix::substrate::stop_rule 1 1e-15 $substrate_options
} -result continue

test substrate-3.4 {stop_rule continues at cycle 1 without a change} -body {
    ::subrix::substrate::stop_rule 1 {} $substrate_options
} -result continue

test substrate-3.5 {stop_rule is exhausted at cycle 6 with a large change} -body {
    ::subrix::substrate::stop_rule 6 0.5 $substrate_options
} -result exhausted

test substrate-3.6 {stop_rule continues at cycle 5 with a large change} -body {
    ::subrix::substrate::stop_rule 5 0.5 $substrate_options
} -result continue

test substrate-3.7 {stop_rule converges at cycle 6 on a small change} -body {
    ::subrix::substrate::stop_rule 6 0.999e-3 $substrate_options
} -result converged

test substrate-3.8 {stop_rule fails on a cycle of 0} -body {
    ::subrix::substrate::stop_rule 0 0.5 $substrate_options
} -returnCodes error -result {subrix: cycle number '0' is not a positive integer}

test substrate-3.9 {stop_rule fails on a negative change} -body {
    ::subrix::substrate::stop_rule 2 -1e-9 $substrate_options
} -returnCodes error -result {subrix: cycle change '-1e-9' is not a non-negative number}

test substrate-3.10 {stop_rule fails on a garbled change} -body {
    ::subrix::substrate::stop_rule 2 small $substrate_options
} -returnCodes error -result {subrix: cycle change 'small' is not a non-negative number}

test substrate-3.11 {stop_rule fails on a garbled tolerance and names it} -body {
    ::subrix::substrate::stop_rule 2 0.5 [dict replace $substrate_options -tolerance small]
} -returnCodes error -match glob -result {subrix: *-tolerance*}

test substrate-4.1 {the physical set passes} -body {
    ::subrix::substrate::nonphysical $substrate_physical
} -result {}

test substrate-4.2 {Rsux of 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsux 0.0]
} -result {Rsux 0.0 {Rsux <= 0}}

test substrate-4.3 {Rsux just below 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsux -1e-9]
} -result {Rsux -1e-9 {Rsux <= 0}}

test substrate-4.4 {Rsux just above 0 is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsux 1e-9]
} -result {}

test substrate-4.5 {Rsu of 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsu 0.0]
} -result {Rsu 0.0 {Rsu <= 0}}

test substrate-4.6 {Rsu just below 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsu -1e-9]
} -result {Rsu -1e-9 {Rsu <= 0}}

test substrate-4.7 {Rsu just above 0 is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Rsu 1e-9]
} -result {}

# Probe Csu a billionth of a femtofarad either side of 0

test substrate-4.8 {Csu of 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Csu 0.0]
} -result {Csu 0.0 {Csu <= 0}}

test substrate-4.9 {Csu just below 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Csu -1e-24]
} -result {Csu -1e-24 {Csu <= 0}}

test substrate-4.10 {Csu just above 0 is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with Csu 1e-24]
} -result {}

test substrate-4.11 {zs of 0 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with zs 0.0]
} -result {zs 0.0 {zs outside 0 to 1}}

test substrate-4.12 {zs of 1 is non-physical} -body {
    ::subrix::substrate::nonphysical [substrate_with zs 1.0]
} -result {zs 1.0 {zs outside 0 to 1}}

test substrate-4.13 {zs just above 0 is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with zs 1e-12]
} -result {}

test substrate-4.14 {zs just below 1 is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with zs [expr {1.0 - 1e-12}]]
} -result {}

test substrate-4.15 {vds just below 0.1 V is non-physical} -body {
    lrange [::subrix::substrate::nonphysical [substrate_with vds [expr {0.1 * (1.0 - 1e-9)}]]] 0 0
} -result vds

test substrate-4.16 {vds just above 2 V is non-physical} -body {
    lrange [::subrix::substrate::nonphysical [substrate_with vds [expr {2.0 * (1.0 + 1e-9)}]]] 0 0
} -result vds

test substrate-4.17 {vds of 0.1 V is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with vds 0.1]
} -result {}

test substrate-4.18 {vds of 2 V is physical} -body {
    ::subrix::substrate::nonphysical [substrate_with vds 2.0]
} -result {}

test substrate-4.19 {a NaN Rsux is non-physical} -body {
    lrange [::subrix::substrate::nonphysical [substrate_with Rsux NaN]] 0 0
} -result Rsux

# Feed basis A of a two-port whose y11 + y12 has a negative conductance
#
# The cold transistor's T with c = 5 fF and r = 100 ohm beside the first set
# drives the first cycle's Rsux negative.

test substrate-5.1 {extract stops at the first cycle's negative Rsux and reports it} -body {
    set result [substrate_extraction tee [substrate_tee_data $substrate_first 5e-15 100.0]]
    set record [lindex [dict get $result cycles] 0]
    set rsux [dict get $record parameters Rsux]
    list [dict get $result status] [llength [dict get $result cycles]] [dict get $record status] \
        [expr {$rsux < 0}] [expr {[dict get $result reason] eq "cycle 1: Rsux = $rsux (Rsux <= 0)"}]
} -result {nonphysical 1 nonphysical 1 1}

test substrate-5.2 {least_rsux holds the negative Rsux of the stopped model} -body {
    set result [substrate_extraction tee [substrate_tee_data $substrate_first 5e-15 100.0]]
    set rsux [dict get [lindex [dict get $result cycles] 0] parameters Rsux]
    list [expr {[dict get $result least_rsux] == $rsux}] [expr {[dict get $result least_rsux] < 0}]
} -result {1 1}

test substrate-5.3 {a stopped model gives no parameters} -body {
    set result [substrate_extraction tee [substrate_tee_data $substrate_first 5e-15 100.0]]
    list [dict exists $result parameters] [dict exists $result method_parameters] [dict get $result converged]
} -result {0 0 0}

test substrate-6.1 {extract fails on a non-numeric basis part} -body {
    set data [substrate_data $substrate_first]
    dict set data basis -1.0 [lreplace [dict get $data basis -1.0] 3 3 {1e-6 abc}]
    ::subrix::substrate::extract $data
} -returnCodes error -result {subrix: basis at Vsc = -1.0 V point 3 holds 'abc', which is not a finite number}

test substrate-6.2 {extract fails on a NaN in the basis} -body {
    set data [substrate_data $substrate_first]
    dict set data basis -1.5 [lreplace [dict get $data basis -1.5] 0 0 {NaN 1e-6}]
    ::subrix::substrate::extract $data
} -returnCodes error -result {subrix: basis at Vsc = -1.5 V point 0 holds 'NaN', which is not a finite number}

test substrate-6.3 {extract fails on a wrong point count at one bias} -body {
    set data [substrate_data $substrate_first]
    dict set data basis -0.5 [lrange [dict get $data basis -0.5] 0 end-1]
    ::subrix::substrate::extract $data
} -returnCodes error -result {subrix: basis at Vsc = -0.5 V has 30 points for 31 frequencies}

test substrate-6.4 {extract fails on a missing bias} -body {
    set data [substrate_data $substrate_first]
    dict set data basis [dict remove [dict get $data basis] -2.5]
    ::subrix::substrate::extract $data
} -returnCodes error -result {subrix: extraction data has no basis at Vsc = -2.5 V}

test substrate-6.5 {extract fails on a missing Rcx} -body {
    ::subrix::substrate::extract [dict remove [substrate_data $substrate_first] Rcx]
} -returnCodes error -result {subrix: extraction data lacks 'Rcx'}

test substrate-6.6 {extract fails on two biases} -body {
    ::subrix::substrate::extract [substrate_garbled_data biases {0 -0.5}]
} -returnCodes error -result {subrix: the extraction needs at least 3 fitted biases, got 2}

test substrate-6.7 {extract fails on missing frequencies} -body {
    ::subrix::substrate::extract [dict remove [substrate_data $substrate_first] freq]
} -returnCodes error -result {subrix: extraction data lacks 'freq'}

test substrate-6.8 {extract fails on an Rcx just below 0} -body {
    ::subrix::substrate::extract [substrate_garbled_data Rcx -1e-9]
} -returnCodes error -result {subrix: Rcx = '-1e-9' is not a resistance}

test substrate-6.9 {extract fails on a NaN Rcx} -body {
    ::subrix::substrate::extract [substrate_garbled_data Rcx NaN]
} -returnCodes error -result {subrix: Rcx = 'NaN' is not a resistance}

test substrate-6.10 {extract fails on an infinite Rcx} -body {
    ::subrix::substrate::extract [substrate_garbled_data Rcx Inf]
} -returnCodes error -result {subrix: Rcx = 'Inf' is not a resistance}

test substrate-6.11 {extract fails on a non-numeric frequency and names it} -body {
    ::subrix::substrate::extract [substrate_garbled_data freq [lreplace [substrate_fitted] 3 3 1GHz]]
} -returnCodes error -match glob -result {subrix: *1GHz*}

test substrate-6.12 {extract fails on an unknown option} -body {
    ::subrix::substrate::extract [substrate_data $substrate_first] -cycles 3
} -returnCodes error -match glob -result {subrix: extract got unknown option '-cycles'*}

test substrate-6.13 {extract fails on an option without a value} -body {
    ::subrix::substrate::extract [substrate_data $substrate_first] -simulate
} -returnCodes error -result {subrix: extract option '-simulate' has no value}

test substrate-6.14 {extract fails on a full model that returns a short basis} -body {
    ::subrix::substrate::extract [substrate_data $substrate_second] -simulate {substrate_garbled_model short}
} -returnCodes error -result {subrix: the full model returned 30 points at Vsc = -1.0 V for 31 frequencies}

test substrate-6.15 {extract fails on a full model that misses a bias} -body {
    ::subrix::substrate::extract [substrate_data $substrate_second] -simulate {substrate_garbled_model missing}
} -returnCodes error -result {subrix: the full model returned no basis at Vsc = -2.5 V}

test substrate-6.16 {extract fails on a full model that returns no result} -body {
    ::subrix::substrate::extract [substrate_data $substrate_second] -simulate {substrate_garbled_model none}
} -returnCodes error -result {subrix: the full model returned 0 results for 1 parameter sets}

test substrate-6.17 {extract fails on a cycle limit of 0 and names it} -body {
    ::subrix::substrate::extract [substrate_data $substrate_first] -cycles_most 0
} -returnCodes error -match glob -result {subrix: *-cycles_most*}

test substrate-7.1 {the uncorrected line bends, so the branch is shorter than all points} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set count [::subrix::substrate::branch [substrate_fitted] $points 0.0 0.0 \
        [dict get $substrate_options -branch_fraction] [dict get $substrate_options -branch_least]]
    expr {$count >= 6 && $count < 31}
} -result 1

test substrate-7.2 {the exact correction keeps every point on the branch} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set factor [expr {61.0 * 520.0 * 17e-15}]
    ::subrix::substrate::branch [substrate_fitted] $points $factor 0.21e-15 \
        [dict get $substrate_options -branch_fraction] [dict get $substrate_options -branch_least]
} -result 31

test substrate-7.3 {the corrected line gives Ctot and tau_js exactly} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set factor [expr {61.0 * 520.0 * 17e-15}]
    set fit [::subrix::substrate::bias_fit [substrate_fitted] $points $factor 0.21e-15 31]
    list [expr {abs([dict get $fit Ctot] / 1.51e-15 - 1.0) < 1e-10}] \
        [expr {abs([dict get $fit tau_js] / (581.0 * 1.3e-15 + 520.0 * 17e-15) - 1.0) < 1e-10}]
} -result {1 1}

# Place the fraction either side of the worst residual of 20 points
#
# The worst residual of the uncorrected line grows with every point added, so
# a fraction just above that of 20 points keeps exactly 20.

test substrate-7.4 {a fraction just above the worst residual of 20 points keeps 20} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set worst [dict get [::subrix::substrate::bias_fit [substrate_fitted] $points 0.0 0.0 20] worst]
    set next [dict get [::subrix::substrate::bias_fit [substrate_fitted] $points 0.0 0.0 21] worst]
    list [expr {$next > $worst * (1.0 + 1e-9)}] \
        [::subrix::substrate::branch [substrate_fitted] $points 0.0 0.0 [expr {$worst * (1.0 + 1e-9)}] 6]
} -result {1 20}

test substrate-7.5 {a fraction just below the worst residual of 20 points keeps fewer} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set worst [dict get [::subrix::substrate::bias_fit [substrate_fitted] $points 0.0 0.0 20] worst]
    set count [::subrix::substrate::branch [substrate_fitted] $points 0.0 0.0 [expr {$worst * (1.0 - 1e-9)}] 6]
    expr {$count < 20}
} -result 1

test substrate-7.6 {branch fails when no run of the least length stays within the fraction} -body {
    set points [::subrix::network::sweep $substrate_first [substrate_fitted] 0]
    set worst [dict get [::subrix::substrate::bias_fit [substrate_fitted] $points 0.0 0.0 20] worst]
    ::subrix::substrate::branch [substrate_fitted] $points 0.0 0.0 [expr {$worst * (1.0 - 1e-9)}] 20
} -returnCodes error -match glob -result {subrix: no lumped branch of 20 points or more stays within *}

test substrate-7.7 {the worst residual of the branch agrees with a plain line fit} -body {
    set points [lrange [::subrix::network::sweep $substrate_first [substrate_fitted] 0] 0 19]
    set frequencies [lrange [substrate_fitted] 0 19]
    set worst [dict get [::subrix::substrate::bias_fit $frequencies $points 0.0 0.0 20] worst]
    set x [lmap point $points {expr {-[lindex $point 0]}}]
    set y [::subrix::ydata::capacitance $frequencies $points]
    set line [::subrix::regress::line $x $y]
    expr {abs([dict get $line worst] / [dict get $line intercept] / $worst - 1.0) < 1e-6}
} -result 1

test substrate-8.1 {change picks Csu when it moves more than Rsu} -body {
    set previous {cjs 1e-15 vds 0.5 zs 0.3 Rsu 500.0 Csu 10e-15 Cscp 0.0}
    set current {cjs 1e-15 vds 0.5 zs 0.3 Rsu 505.0 Csu 10.2e-15 Cscp 0.0}
    lassign [::subrix::substrate::change $previous $current 1e-15] step name
    list $name [expr {abs($step - 0.02) < 1e-12}]
} -result {Csu 1}

test substrate-8.2 {change picks Rsu when it moves more than Csu} -body {
    set previous {cjs 1e-15 vds 0.5 zs 0.3 Rsu 500.0 Csu 10e-15 Cscp 0.0}
    set current {cjs 1e-15 vds 0.5 zs 0.3 Rsu 510.0 Csu 10.1e-15 Cscp 0.0}
    lassign [::subrix::substrate::change $previous $current 1e-15] step name
    list $name [expr {abs($step - 0.02) < 1e-12}]
} -result {Rsu 1}

test substrate-8.3 {change measures Cscp against the reference} -body {
    set previous {cjs 1e-15 vds 0.5 zs 0.3 Rsu 500.0 Csu 10e-15 Cscp 1e-18}
    set current {cjs 1e-15 vds 0.5 zs 0.3 Rsu 501.0 Csu 10e-15 Cscp 5e-18}
    lassign [::subrix::substrate::change $previous $current 1e-15] step name
    list $name [expr {abs($step - 4e-3) < 1e-12}]
} -result {Cscp 1}

test substrate-8.4 {regressions take the least Ctot with the biases in falling order} -body {
    set basis [substrate_network_basis $substrate_first]
    set branches [dict create 0 20 -0.5 20 -1.0 20 -1.5 20 -2.0 20 -2.5 20]
    set solution [::subrix::substrate::regressions [substrate_fitted] $substrate_biases $basis $branches 0.0 0.0]
    expr {[dict get $solution least_total] == [dict get $solution lines -2.5 Ctot]}
} -result 1

test substrate-8.5 {regressions take the least Ctot with the biases in rising order} -body {
    set basis [substrate_network_basis $substrate_first]
    set branches [dict create 0 20 -0.5 20 -1.0 20 -1.5 20 -2.0 20 -2.5 20]
    set solution [::subrix::substrate::regressions [substrate_fitted] [lreverse $substrate_biases] \
        $basis $branches 0.0 0.0]
    expr {[dict get $solution least_total] == [dict get $solution lines -2.5 Ctot]}
} -result 1

puts "substrate tests: how the cycles and the settling end"

test substrate-9.1 {two allowed cycles on exact data end exhausted, and the summary says so} -body {
    set result [::subrix::substrate::extract [substrate_data $substrate_first] \
        -cycles_least 2 -cycles_most 2]
    set last [lindex [dict get $result cycles] end]
    list [dict get $result status] [dict get $result converged] [dict get $result cycles_exhausted] \
        [llength [dict get $result cycles]] [expr {[dict get $last change] > 1e-3}] \
        [::subrix::substrate::cycle_summary $result]
} -match glob -result {ok 0 1 2 1 {cycles exhausted at 2, last change * % (*)}}

test substrate-9.2 {cycles that meet the stop rule are reported as converged} -body {
    set result [substrate_extraction first [substrate_data $substrate_first]]
    list [dict get $result cycles_exhausted] [::subrix::substrate::cycle_summary $result]
} -match glob -result {0 {cycles converged at *, last change * % (*)}}

test substrate-9.3 {a stopped cycle is reported as stopped with its reason} -body {
    set result [substrate_extraction tee [substrate_tee_data $substrate_first 5e-15 100.0]]
    list [dict get $result status] [dict get $result cycles_exhausted] \
        [::subrix::substrate::cycle_summary $result] [::subrix::substrate::last_misfit $result]
} -match glob -result {nonphysical 0 {cycles stopped at 1 on a non-physical value: cycle 1: Rsux = * (Rsux <= 0)} {}}

# Settle from the first cycle
#
# With one cycle allowed, settling starts from the plain regressions, which
# miss the first set by more than 1 %, so Gauss-Newton needs several steps.
# Each step must build its own right-hand side.

test substrate-9.4 {settling from the first cycle takes three steps or more and reaches the fixed point} -body {
    set result [substrate_extraction first_one_cycle [substrate_data $substrate_first] \
        -cycles_least 1 -cycles_most 1 -simulate {substrate_full_model 1.1}]
    set steps [dict get $result settle steps]
    set rms [lmap step $steps {dict get $step rms}]
    list [dict get $result status] [dict get $result settle status] [expr {[llength $steps] - 1 >= 3}] \
        [expr {[lindex $rms end] < 0.01 * [lindex $rms 0]}] \
        [substrate_misses $substrate_first_scaled [dict get $result parameters] 1e-2] \
        [::subrix::substrate::cycle_summary $result]
} -match glob -result {ok settled 1 1 {} {cycles exhausted at 1, no change measured}}

test substrate-9.5 {settle_summary gives the step, the change and the rms} -body {
    set result [substrate_extraction first_one_cycle [substrate_data $substrate_first] \
        -cycles_least 1 -cycles_most 1 -simulate {substrate_full_model 1.1}]
    set last [lindex [dict get $result settle steps] end]
    expr {[::subrix::substrate::settle_summary $result] eq "settling settled at step [dict get $last step],\
        last change [format %.3g [expr {100.0 * [dict get $last change]}]] %\
        ([dict get $last change_parameter]), rms [format %.3g [dict get $last rms]]"}
} -result 1

test substrate-9.6 {last_misfit equals the rms of the full model at the kept set, by hand} -body {
    set result [substrate_extraction first_one_cycle [substrate_data $substrate_first] \
        -cycles_least 1 -cycles_most 1 -simulate {substrate_full_model 1.1}]
    set misfit [::subrix::substrate::last_misfit $result]

    # Play the kept set through the full model and sum the errors
    set simulated [lindex [substrate_full_model 1.1 [list [dict get $result parameters]]] 0]
    set data [substrate_network_basis $substrate_first]
    set sum 0.0
    set count 0
    foreach bias $substrate_biases {
        foreach model [dict get $simulated $bias] measured [dict get $data $bias] {
            foreach part {0 1} {
                set sum [expr {$sum + (([lindex $model $part] - [lindex $measured $part]) / [lindex $measured $part]) ** 2}]
                incr count
            }
        }
    }
    set hand [expr {sqrt($sum / $count)}]
    puts "substrate tests: misfit rms [dict get $misfit rms], by hand $hand over $count values"
    list [dict get $misfit source] [expr {abs([dict get $misfit rms] / $hand - 1.0) < 1e-9}]
} -match glob -result {{settling step *} 1}

test substrate-9.7 {last_misfit takes the last simulated cycle when no settling ran} -body {
    set cycles [list [dict create cycle 1 status ok model_rms 0.25] \
        [dict create cycle 2 status ok model_rms 0.5] [dict create cycle 3 status failed reason {no branch}]]
    list [::subrix::substrate::last_misfit [dict create cycles $cycles]] \
        [::subrix::substrate::last_misfit [dict create cycles [lrange $cycles 0 0]]] \
        [::subrix::substrate::last_misfit [dict create cycles [list [dict create cycle 1 status nonphysical]]]]
} -result {{rms 0.5 source {cycle 2}} {rms 0.25 source {cycle 1}} {}}

test substrate-9.8 {the summaries and last_misfit fail on a result with no cycle log} -body {
    list [catch {::subrix::substrate::cycle_summary {status ok}} first] $first \
        [catch {::subrix::substrate::cycle_summary {cycles {}}} second] $second \
        [catch {::subrix::substrate::last_misfit {status ok}} third] $third
} -result {1 {subrix: the extraction result holds no cycle log} 1 {subrix: the extraction result holds no cycle log} 1 {subrix: the extraction result holds no cycle log}}

test substrate-9.9 {cycle_summary fails on a last cycle that did not stop} -body {
    ::subrix::substrate::cycle_summary [dict create cycles [list [dict create cycle 3 status ok decision continue]]]
} -returnCodes error -result {subrix: the last cycle of the log ended with 'continue', not with a stop}

cleanupTests
