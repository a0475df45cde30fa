#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib pump.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases pump_bench]
set period [expr {1.0 / 37.5e6}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc case {name} {
    global cases
    return [file join $cases $name]
}

# charge a cycle from a known wave: pulses of 150 uA for 1, 0.5 and 0.3 ns, the last one dn
set three [pump_bench::charges [case pulses_three.txt] 1.2 $period 1e-9]
check "150 uA for 1 ns, 0.5 ns and -0.3 ns give 150, 75 and -45 fC" {
    expr {[llength $three] == 3 && [near [lindex $three 0] 150e-15 0.2e-15]
        && [near [lindex $three 1] 75e-15 0.2e-15] && [near [lindex $three 2] -45e-15 0.2e-15]}
}
check "a cycle whose whole period does not fit in the wave is left out" {
    expr {[llength [pump_bench::charges [case pulses_three.txt] 1.2 $period -1e-9]] == 2}
}
fails "a missing wave is refused" {no data file} {pump_bench::charges [case no_such_wave.txt] 1.2 $period 1e-9}
fails "a garbled wave is refused" {fields|holds} {pump_bench::charges [case match_garbled.txt] 1.2 $period 1e-9}

# the staircase and its measured cycles
set cycles [pump_bench::staircase {3 9} {0 1e-10 -1e-10 1e-9 -1e-9} 2 2]
check "two codes, two settling cycles and five offsets held two cycles each make 24 cycles" {
    expr {[llength $cycles] == 24 && [lindex $cycles 0] eq {3 0 0} && [lindex $cycles 3] eq {3 0 1}
        && [lindex $cycles 12] eq {9 0 0} && [lindex $cycles end] eq {9 -1e-9 1}}
}
fails "charges that do not fill the staircase are refused" {against a staircase} {
    pump_bench::sort_charges $cycles [lrepeat 23 0.0]
}

# a linear pump: charge = gain current (offset - zero), lock gain 1.0, 0.8 at 1 ns
proc linear {zero lock wide current} {
    set result [dict create]
    foreach offset {-1e-9 -1e-10 0 1e-10 1e-9} {
        set gain [expr {abs($offset) > 5e-10 ? $wide : $lock}]
        dict set result $offset [expr {$gain * $current * ($offset - $zero)}]
    }
    return $result
}
set current 150e-6
set figures [pump_bench::gains [linear 6e-12 1.0 0.8 $current] $current]
check "the zero-charge point of a pump 6 ps late is +6 ps" {
    near [dict get $figures zero] 6e-12 1e-16
}
check "lock gains are 1.0 and the gains at 1 ns 0.8 on both sides" {
    expr {[near [dict get $figures lock_lead] 1.0 1e-9] && [near [dict get $figures lock_lag] 1.0 1e-9]
        && [near [dict get $figures wide_lead] 0.8 1e-9] && [near [dict get $figures wide_lag] 0.8 1e-9]}
}
check "twice the programmed current halves every gain" {
    set half [pump_bench::gains [linear 6e-12 1.0 0.8 $current] [expr {2 * $current}]]
    expr {[near [dict get $half lock_lag] 0.5 1e-9] && [near [dict get $half wide_lead] 0.4 1e-9]}
}
check "a zero-charge point 20 ps early is read as -20 ps" {
    near [dict get [pump_bench::gains [linear -20e-12 1.0 1.0 $current] $current] zero] -20e-12 1e-16
}
check "a stronger dn side shows in the lead gain alone" {
    set charges [linear 0 1.0 1.0 $current]
    dict set charges -1e-10 [expr {-1.2 * $current * 1e-10}]
    set result [pump_bench::gains $charges $current]
    expr {[near [dict get $result lock_lead] 1.2 1e-9] && [near [dict get $result lock_lag] 1.0 1e-9]}
}
check "a zero-charge point 150 ps late lies between 0.1 and 1 ns and is found there" {
    near [dict get [pump_bench::gains [linear 150e-12 1.0 1.0 $current] $current] zero] 150e-12 1e-16
}
fails "lead and lag swapped are refused" {swapped edge or sign} {
    set charges [linear 0 1.0 1.0 $current]
    set swapped [dict create]
    dict for {offset charge} $charges {
        dict set swapped $offset [expr {-$charge}]
    }
    pump_bench::gains $swapped $current
}
fails "a zero-charge point beyond the measured offsets is refused" {does not cross zero} {
    pump_bench::gains [linear 1.5e-9 1.0 1.0 $current] $current
}
fails "charge that falls between 0.1 and 1 ns of lag is refused" {does not rise} {
    set charges [linear 0 1.0 1.0 $current]
    dict set charges 1e-9 [expr {0.5 * $current * 1e-10}]
    pump_bench::gains $charges $current
}
fails "a missing offset is refused" {no charge at offset} {
    set charges [linear 0 1.0 1.0 $current]
    pump_bench::gains [dict remove $charges 1e-9] $current
}
fails "a garbled charge is refused" {not a number} {
    set charges [linear 0 1.0 1.0 $current]
    dict set charges 0 nan
    pump_bench::gains $charges $current
}

# worst picks, in both orders and on both sides of the target
check "the gain farthest from 1 is picked whichever comes first" {
    expr {[lindex [pump_bench::farthest {1.02 0.88 1.05} 1.0] 0] == 0.88
        && [lindex [pump_bench::farthest {1.05 0.88 1.02} 1.0] 0] == 0.88
        && [lindex [pump_bench::farthest {0.95 1.12 1.02} 1.0] 0] == 1.12
        && [lindex [pump_bench::farthest {1.12 0.95 1.02} 1.0] 0] == 1.12}
}
check "the offset farthest from zero keeps its sign" {
    expr {[lindex [pump_bench::farthest {3e-12 -8e-12 5e-12} 0.0] 0] == -8e-12
        && [lindex [pump_bench::farthest {5e-12 -8e-12 3e-12} 0.0] 0] == -8e-12}
}
fails "an empty list is refused" {nothing} {pump_bench::farthest {} 1.0}

# current match from a sweep
check "up 2 % above dn at the top of the window gives +1.98 % and the point at 2.0 V is left out" {
    near [pump_bench::mismatch [case match_two_percent_top.txt] 0.6 1.8] 1.98 0.01
}
check "the same mismatch at the bottom of the window is found as well" {
    near [pump_bench::mismatch [case match_two_percent_bottom.txt] 0.6 1.8] 1.98 0.01
}
check "dn above up gives a negative figure" {
    near [pump_bench::mismatch [case match_dn_high.txt] 0.6 1.8] -0.995 0.01
}
fails "a sweep that stops short of the window is refused" {does not reach} {
    pump_bench::mismatch [case match_short.txt] 0.6 1.8
}
fails "a current of the wrong sign is refused" {not positive} {
    pump_bench::mismatch [case match_negative.txt] 0.6 1.8
}
fails "a garbled sweep is refused" {holds} {pump_bench::mismatch [case match_garbled.txt] 0.6 1.8}
fails "a missing sweep is refused" {no data file} {pump_bench::mismatch [case no_such_sweep.txt] 0.6 1.8}

finish
