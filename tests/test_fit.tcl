#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib fit.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases fit]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# straight line and quadratic
check "a line through y = 3x - 2 gives slope 3 and intercept -2" {
    lassign [fit::line {0.5 1 2 4} {-0.5 1 4 10}] slope intercept
    expr {[near $slope 3.0 1e-12] && [near $intercept -2.0 1e-12]}
}
check "a falling line keeps its sign" {
    lassign [fit::line {1 2 3} {5 3 1}] slope
    expr {[near $slope -2.0 1e-12]}
}
fails "a line needs two points" {fit::line {1} {2}}
fails "a line needs as many y as x values" {fit::line {1 2 3} {2 4}}
fails "a line refuses a garbled value" {fit::line {1 2 x} {2 4 6}}
fails "a line refuses equal x values" {fit::line {1 1} {2 4}}

set curve [fit::quadratic {0.6 1.2 1.8} [lmap v {0.6 1.2 1.8} {expr {1.0e9 + 2.0e8 * $v - 5.0e7 * $v * $v}}]]
check "a quadratic through three points returns its coefficients" {
    lassign $curve a b c
    expr {[near $a 1.0e9 1e-3] && [near $b 2.0e8 1e-4] && [near $c -5.0e7 1e-4]}
}
check "the slope of the quadratic at 1.0 V is 1e8 per volt" {
    near [fit::slope $curve 1.0] 1.0e8 1e-3
}
check "solving for the value at 1.4 V finds 1.4 V, not the far root" {
    near [fit::solve $curve [fit::polynomial $curve 1.4] 0.3 2.1 1.2] 1.4 1e-9
}
fails "a target above the curve's reach fails" {fit::solve $curve 2.0e9 0.3 2.1 1.2}
fails "a root outside the window fails" {fit::solve {0 1 0} 5 0.3 2.1 1.2}
fails "a quadratic needs three different points" {fit::quadratic {0.6 0.6 1.8} {1 2 3}}
fails "a quadratic refuses a missing value" {fit::quadratic {0.6 1.2 1.8} {1 2}}

# filling codes between measured ones
check "a code between measured codes takes the mean period of its neighbours" {
    set filled [fit::fill {0 10.0 4 14.0 31 41.0} 32]
    expr {[llength $filled] == 32 && [near [lindex $filled 2] [expr {2.0 / (1.0 / 10 + 1.0 / 14)}] 1e-12]
        && [near [lindex $filled 20] [expr {1.0 / (1.0 / 14 + 16.0 / 27 * (1.0 / 41 - 1.0 / 14))}] 1e-12]
        && [lindex $filled 31] == 41.0 && [lindex $filled 4] == 14.0}
}
check "bands whose period falls linearly are filled exactly" {
    set measured {}
    foreach code {0 8 16 24 31} {
        dict set measured $code [expr {1.0 / (1.4e-9 - $code * 0.025e-9)}]
    }
    set filled [fit::fill $measured 32]
    near [lindex $filled 13] [expr {1.0 / (1.4e-9 - 13 * 0.025e-9)}] 1.0
}
fails "filling refuses a negative frequency" {fit::fill {0 10.0 31 -41.0} 32}
fails "filling needs code 0 measured" {fit::fill {2 10.0 31 41.0} 32}
fails "filling refuses a garbled value" {fit::fill {0 10.0 31 nan} 32}
check "the nearest code wins in either order" {
    expr {[fit::nearest {1.0 2.0 2.9 4.0} 3.0] == 2 && [fit::nearest {4.0 2.9 2.0 1.0} 3.0] == 1}
}

# loop filter from three admittances of a known network
proc network {r1 c1 c2 f} {
    set w [expr {2.0 * $fit::pi * $f}]
    lassign [fit::series_admittance $r1 $c1 $w] g b
    return [list $g [expr {$b + $w * $c2}]]
}
set frequencies {1e4 1e6 1e8}
check "20 kOhm, 24 pF and 0.3 pF come back from their admittances" {
    lassign [fit::filter $frequencies [lmap f $frequencies {network 20e3 24e-12 0.3e-12 $f}]] r1 c1 c2
    expr {[near $r1 20e3 0.01] && [near $c1 24e-12 1e-17] && [near $c2 0.3e-12 1e-18]}
}
check "a filter with R1 halved fits half the resistance" {
    lassign [fit::filter $frequencies [lmap f $frequencies {network 10e3 24e-12 0.3e-12 $f}]] r1
    near $r1 10e3 0.01
}
fails "the filter needs three admittances" {fit::filter $frequencies [lrange [lmap f $frequencies {network 20e3 24e-12 0.3e-12 $f}] 0 1]}
fails "the filter refuses a garbled admittance" {fit::filter $frequencies {{1e-9 1e-6} {1e-5 x} {5e-5 1e-4}}}
fails "the filter needs rising frequencies" {fit::filter {2e6 1e4 5e7} [lmap f {2e6 1e4 5e7} {network 20e3 24e-12 0.3e-12 $f}]}

# open loop: the plan's case at Kvco / f = 0.11 per volt, sampling delay and a 36 MHz ring pole
set plan [dict create icp 150e-6 kvco [expr {0.11 * 1.2e9}] n 32 r1 20e3 c1 24e-12 c2 0.5e-12 \
    period [expr {1.0 / 37.5e6}] pole 36e6 lag 0.0]
lassign [fit::crossover $plan] plan_crossover plan_margin
check "the plan's loop crosses at 1.94 MHz" {
    near $plan_crossover 1.94e6 0.01e6
}
check "the plan's loop keeps 61 degrees of margin" {
    near $plan_margin 61.1 0.3
}
check "without the delay and the ring the margin is 73.5 degrees" {
    set ideal [dict merge $plan [dict create period 1e-15 pole 1e15]]
    near [lindex [fit::crossover $ideal] 1] 73.5 0.3
}
check "twice the pump current moves the crossover up by more than 1.8" {
    lassign [fit::crossover [dict merge $plan [dict create icp 300e-6]]] doubled margin
    expr {$doubled / $plan_crossover > 1.8 && $doubled / $plan_crossover < 2.1 && $margin < $plan_margin}
}
check "a higher ratio with the same gain crosses lower" {
    expr {[lindex [fit::crossover [dict merge $plan [dict create n 24]]] 0] > $plan_crossover}
}
check "the magnitude at the crossover is one" {
    near [lindex [fit::open_loop $plan $plan_crossover] 0] 1.0 1e-6
}
fails "the open loop needs the ring pole" {fit::crossover [dict remove $plan pole]}

# oscillator lag: a pole at 1 / (2 pi lag), 19.1 MHz for the 8.33 ns of the slow corner
check "a lag of 8.33 ns costs atan(2 MHz / 19.1 MHz), 5.98 degrees, at 2 MHz" {
    lassign [fit::open_loop $plan 2e6] magnitude phase
    lassign [fit::open_loop [dict merge $plan {lag 8.33e-9}] 2e6] lagged_magnitude lagged_phase
    expr {[near [expr {$phase - $lagged_phase}] 5.976 0.005]
        && [near [expr {$magnitude / $lagged_magnitude}] [expr {hypot(1.0, 0.10468)}] 1e-4]}
}
check "twice the lag costs 11.82 degrees at 2 MHz" {
    set phase [lindex [fit::open_loop $plan 2e6] 1]
    near [expr {$phase - [lindex [fit::open_loop [dict merge $plan {lag 16.66e-9}] 2e6] 1]}] 11.824 0.005
}
check "the margin with the lag is the lagless phase at its own crossover less the pole's" {
    set lagged [dict merge $plan {lag 8.33e-9}]
    lassign [fit::crossover $lagged] crossover margin
    set lagless [lindex [fit::open_loop $plan $crossover] 1]
    set lost [expr {atan(2.0 * $fit::pi * $crossover * 8.33e-9) * 180.0 / $fit::pi}]
    expr {[near $margin [expr {180.0 + $lagless - $lost}] 1e-6] && $crossover < $plan_crossover
        && $plan_margin - $margin > 5.5 && $plan_margin - $margin < 6.0}
}
check "a lag of 0 leaves the plan's loop as it was" {
    lassign [fit::crossover [dict merge $plan {lag 0}]] crossover margin
    expr {$crossover == $plan_crossover && $margin == $plan_margin}
}
fails "the open loop needs the oscillator's lag" {needs lag} {fit::crossover [dict remove $plan lag]}
fails "the open loop refuses a garbled lag" {not a number} {fit::crossover [dict merge $plan {lag 8ns}]}
fails "the open loop refuses a negative lag" {must not be negative} {fit::crossover [dict merge $plan {lag -8.33e-9}]}
fails "the open loop refuses a garbled current" {fit::crossover [dict merge $plan [dict create icp 1.5e-4x]]}
fails "the open loop refuses a negative gain" {fit::crossover [dict merge $plan [dict create kvco -1.3e8]]}
fails "a loop that never crosses unity fails" {fit::crossover [dict merge $plan [dict create icp 1e-15]]}

# pump: charge per cycle, up side 1.1 and dn side 0.9 of 150 uA, static offset -13 ps
proc charge {offset} {
    set static -13e-12
    set gain [expr {$offset > $static ? 1.1 : 0.9}]
    return [expr {150e-6 * $gain * ($offset - $static)}]
}
set offsets [lmap o {0 -0.1 0.1 -0.3 0.3 -0.5 0.5 -0.8 0.8 -1.0 1.0} {expr {$o * 1e-9}}]
set pump [fit::pump $offsets [lmap o $offsets {charge $o}] 150e-6]
check "the pump fit finds 1.1 up and 0.9 down" {
    expr {[near [dict get $pump up] 1.1 1e-9] && [near [dict get $pump dn] 0.9 1e-9]}
}
check "the pump fit finds the static offset, fb leading by 13 ps" {
    near [dict get $pump offset] -13e-12 3e-12
}
fails "a pump whose charge falls as fb lags fails" {fit::pump $offsets [lmap o $offsets {expr {-[charge $o]}}] 150e-6}
fails "a pump fit without the dn side fails" {
    set positive [lmap o $offsets {expr {$o >= 0 ? $o : [continue]}}]
    fit::pump $positive [lmap o $positive {charge $o}] 150e-6
}
fails "a garbled charge fails" {fit::pump {0 1e-10 -1e-10} {0 1.5e-14 bad} 150e-6}
check "the worst gain is the one further from one, in either order" {
    expr {[fit::worst_gain {1.1 0.8}] == 0.8 && [fit::worst_gain {0.8 1.1}] == 0.8 && [fit::worst_gain {0.95 1.12}] == 1.12}
}

# small-signal pump: 1.05 of 150 uA within 0.15 ns of a static offset of -20 ps, 0.8 beyond
proc kinked {offset {gain 1.05}} {
    set relative [expr {$offset + 20e-12}]
    set knee [expr {$relative < 0 ? -0.15e-9 : 0.15e-9}]
    if {abs($relative) <= 0.15e-9} {
        return [expr {150e-6 * $gain * $relative}]
    }
    return [expr {150e-6 * ($gain * $knee + 0.8 * ($relative - $knee))}]
}
set walk [lmap o {0 -0.05 0.05 -0.1 0.1 -0.3 0.3 -0.45 0.45 -0.6 0.6 -0.9 0.9} {expr {$o * 1e-9}}]
set small [fit::pump_small $walk [lmap o $walk {kinked $o}] 150e-6]
check "the small-signal fit finds 1.05 near lock and the zero-charge point at -20 ps" {
    expr {[near [dict get $small gain] 1.05 1e-9] && [near [dict get $small offset] -20e-12 1e-15]
        && [dict get $small points] == 4}
}
check "the large-signal fit of the same pump reads below 0.9 on both sides" {
    set large [fit::pump $walk [lmap o $walk {kinked $o}] 150e-6]
    expr {[dict get $large up] < 0.9 && [dict get $large dn] < 0.9}
}
check "a pump that delivers twice the charge near lock reads 2.1" {
    near [dict get [fit::pump_small $walk [lmap o $walk {kinked $o 2.1}] 150e-6] gain] 2.1 1e-9
}
fails "a small-signal fit with the charge's sign swapped fails" {swapped edge or sign} {
    fit::pump_small $walk [lmap o $walk {expr {-[kinked $o]}}] 150e-6
}
fails "a walk without offsets near lock has too few points within 0.1 ns" {fewer than three} {
    set coarse [lmap o {0 -0.3 0.3 -0.6 0.6} {expr {$o * 1e-9}}]
    fit::pump_small [linsert $coarse 1 -0.1e-9] [linsert [lmap o $coarse {kinked $o}] 1 [kinked -0.1e-9]] 150e-6
}
fails "a small-signal fit with a garbled charge fails" {fit::pump_small {0 -5e-11 5e-11 1e-10} {0 -1e-14 x 1e-14} 150e-6}
fails "a small-signal fit with a charge missing fails" {fit::pump_small $walk [lrange [lmap o $walk {kinked $o}] 0 end-1] 150e-6}

# pump against vctrl: 100 uA flat to 1.8 V, then falling to zero at 2.3 V
set levels {}
set falling {}
for {set k 20} {$k <= 230} {incr k} {
    set v [expr {$k / 100.0}]
    lappend levels $v
    lappend falling [expr {$v <= 1.8 ? 100e-6 : 100e-6 * (2.3 - $v) / 0.5}]
}
check "the curve is 1 at 1.2 V, 0.6 at 2.0 V and 0.2 at 2.2 V" {
    lassign [fit::pump_curve $levels $falling {0.4 1.2 2.0 2.2}] a b c d
    expr {[near $a 1.0 1e-9] && [near $b 1.0 1e-9] && [near $c 0.6 1e-9] && [near $d 0.2 1e-9]}
}
check "a curve falling at the other end mirrors it" {
    set mirrored [lreverse $falling]
    lassign [fit::pump_curve $levels $mirrored {0.3 0.5 2.0}] a b c
    expr {[near $a 0.2 1e-9] && [near $b 0.6 1e-9] && [near $c 1.0 1e-9]}
}
fails "a curve whose current at 1.2 V is negative fails" {not a delivered current} {
    fit::pump_curve $levels [lmap i $falling {expr {-$i}}] {0.4 2.0}
}
fails "a point outside the ramp fails" {outside} {fit::pump_curve $levels $falling {0.1 2.0}}
fails "levels that do not rise fail" {do not rise} {fit::pump_curve [lreverse $levels] $falling {0.4 2.0}}
fails "a garbled current fails" {fit::pump_curve {0.4 1.2 2.0} {1e-4 nan 1e-4} {1.0}}

# ring: phase against detuning with a 80 MHz slope
check "a slope of 80 MHz per radian is the ring's pole" {
    lassign [fit::ring_lock {-12e6 12e6} {-0.15 0.15}] pole half
    expr {[near $pole 80e6 1.0] && [near $half 80e6 1.0]}
}
check "a detuned pair gives a half-range above the pole" {
    lassign [fit::ring_lock {20e6 44e6} {0.30 0.60}] pole half
    expr {[near $pole 80e6 1.0] && [near $half [expr {hypot(80e6, 32e6)}] 1.0]}
}
fails "a ring whose phase does not move fails" {fit::ring_lock {-12e6 12e6} {0.2 0.2}}
fails "a ring with one point fails" {fit::ring_lock {12e6} {0.2}}

# pump table
set table [file join $cases pump_table.svh]
check "the table gives code 10 at ratio 2, band 20" {
    expr {[fit::pump_code $table 2 20] == 10 && [fit::pump_code $table 2 21] == 9 && [fit::pump_code $table 0 7] == 12}
}
check "without a table the code is 11" {
    expr {[fit::pump_code "" 2 20] == 11}
}
fails "a band the table lacks fails" {fit::pump_code $table 1 20}
fails "a missing table fails" {fit::pump_code [file join $cases no_table.svh] 2 20}
fails "a garbled table fails" {fit::pump_code [file join $cases pump_table_garbled.svh] 2 20}

finish
