#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
source [file join $tests .. benches lock_sweep.tcl]
source [file join $tests harness.tcl]
set cases [file join $tests cases lock_sweep]

proc pairs_split {pairs} {
    set time {}
    set values {}
    foreach {t v} $pairs {
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

# generator wave
set pairs [lock_sweep::sine {{1e9 5e-9} {1.5e9 4e-9}} 0.2 2.2 32]
lassign [pairs_split $pairs] time values
set edges [wave::crossings $time $values 2.2 rise]

check "the first segment rises through its mean every 1 ns" {
    expr {abs([lindex $edges 2] - [lindex $edges 1] - 1e-9) < 1e-12}
}
check "the second segment rises through its mean every 0.667 ns" {
    expr {abs([lindex $edges end] - [lindex $edges end-1] - 1e-9 / 1.5) < 1e-12}
}
check "the wave starts at its mean and keeps its phase across the step" {
    set after [wave::at $time $values 5.01e-9]
    set expected [expr {2.2 + 0.2 * sin(2.0 * acos(-1) * 1.5e9 * 0.01e-9)}]
    expr {[lindex $values 0] == 2.2 && abs($after - $expected) < 2e-3 && abs([lindex $time end] - 9e-9) < 1e-15}
}
check "the peaks lie at the mean plus and minus the amplitude" {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    expr {abs($high - 2.4) < 1e-3 && abs($low - 2.0) < 1e-3}
}
check "the complement source mirrors the wave about the mean" {
    set text [lock_sweep::source_lines vg g {0 2.2 1e-9 2.35} 2.2 1]
    expr {[string match "*1.000000e-09 2.05000*" $text] && [string match "vg g 0 pwl(*" $text]}
}
fails "a segment without a duration is refused" {not a frequency and a duration} {lock_sweep::sine {{1e9}} 0.2 2.2 32}
fails "a zero frequency is refused" {frequency} {lock_sweep::sine {{0 5e-9}} 0.2 2.2 32}
fails "a garbled amplitude is refused" {amplitude} {lock_sweep::sine {{1e9 5e-9}} 0.2x 2.2 32}
fails "too few points a cycle are refused" {at least 8} {lock_sweep::sine {{1e9 5e-9}} 0.2 2.2 4}

# sweep levels
check "a low sweep lies below twice the free-running rate, a high one above" {
    set low [lock_sweep::rates 600e6 low {5}]
    set high [lock_sweep::rates 600e6 high {5}]
    expr {abs($low - 1140e6) < 1 && abs($high - 1260e6) < 1}
}
check "offsets are the grid's multiples of the expected edge" {
    expr {[lock_sweep::offsets 10] eq {6.00 8.00 9.50 11.00 13.00 16.00}}
}
check "offsets under 0.5 % are dropped" {
    expr {[lock_sweep::offsets 0.5] eq {0.55 0.65 0.80}}
}
fails "a side other than low or high is refused" {} {lock_sweep::rates 600e6 up {5}}
check "the schedule holds the free-running rate first and ends each level in turn" {
    lassign [lock_sweep::schedule 600e6 {1.1e9 1.0e9}] segments ends
    expr {[lindex $segments 0 0] == 1.2e9 && abs([lindex $ends end] - ($lock_sweep::first_ns + 2 * $lock_sweep::level_ns) * 1e-9) < 1e-15}
}

# edge of the locked run
set rates {1.30e9 1.26e9 1.22e9 1.18e9}
check "the edge lies between the last locked level and the first unlocked one" {
    set states [list {locked 1} {locked 1} {locked 0} {locked 1}]
    expr {[lock_sweep::edge $rates $states] eq {1.26e9 1.22e9}}
}
check "a sweep locked at every level has no unlocked rate" {
    set states [list {locked 1} {locked 1} {locked 1} {locked 1}]
    expr {[lock_sweep::edge $rates $states] eq {1.18e9 {}}}
}
check "a sweep unlocked at its first level has no locked rate" {
    set states [list {locked 0} {locked 1} {locked 1} {locked 1}]
    expr {[lock_sweep::edge $rates $states] eq {{} 1.30e9}}
}
fails "rates and states of unequal length are refused" {rates against} {lock_sweep::edge $rates [list {locked 1}]}
fails "a state without its verdict is refused" {verdict} {lock_sweep::edge {1e9} [list {slip_cycles 0.1}]}

# bracket of a side over several sweeps
set empty [dict create locked "" unlocked "" refined 0]
check "a sweep that unlocks brackets the edge between its offsets" {
    set known [lock_sweep::merge $empty {4 6 8} {1.3e9 1.26e9 1.22e9} [list {locked 1} {locked 0} {locked 0}]]
    expr {[dict get $known locked] eq {4 1.3e9} && [dict get $known unlocked] eq {6 1.26e9}}
}
check "a later sweep keeps the farthest locked and the nearest unlocked offset" {
    set known [dict create locked {4 1.3e9} unlocked {8 1.22e9} refined 0]
    set known [lock_sweep::merge $known {5 7 9} {1.28e9 1.24e9 1.2e9} [list {locked 1} {locked 0} {locked 0}]]
    expr {[dict get $known locked] eq {5 1.28e9} && [dict get $known unlocked] eq {7 1.24e9}}
}
check "an earlier nearer unlocked offset is kept against a later farther one" {
    set known [dict create locked {4 1.3e9} unlocked {6 1.26e9} refined 0]
    set known [lock_sweep::merge $known {5 7} {1.28e9 1.24e9} [list {locked 1} {locked 0}]]
    expr {[dict get $known unlocked] eq {6 1.26e9} && [dict get $known locked] eq {5 1.28e9}}
}
fails "offsets and rates of unequal length are refused" {offsets against} {lock_sweep::merge $empty {4 6} {1.3e9} [list {locked 1}]}
check "the first sweep of a side takes the grid around the expected edge" {
    expr {[lock_sweep::next_offsets $empty 10] eq [lock_sweep::offsets 10]}
}
check "a side locked to its last level is swept further out" {
    set offsets [lock_sweep::next_offsets [dict create locked {6 1.2e9} unlocked "" refined 0] 5]
    expr {[lindex $offsets 0] > 6 && abs([lindex $offsets 0] - 6.6) < 0.01}
}
check "a side unlocked at its first level is swept further in" {
    set offsets [lock_sweep::next_offsets [dict create locked "" unlocked {6.6 1.2e9} refined 0] 5]
    expr {[lindex $offsets end] < 6.6 && abs([lindex $offsets end] - 6.27) < 0.01}
}
check "a wide bracket is swept once more from inside the locked run, a narrow one not" {
    set wide [lock_sweep::next_offsets [dict create locked {20 1e9} unlocked {28 1e9} refined 0] 5]
    set done [lock_sweep::next_offsets [dict create locked {20 1e9} unlocked {28 1e9} refined 1] 5]
    set narrow [lock_sweep::next_offsets [dict create locked {20 1e9} unlocked {22 1e9} refined 0] 5]
    expr {$wide eq {16.00 20.00 22.00 24.00 26.00} && $done eq {} && $narrow eq {}}
}

# narrower side, in both orders
check "the lower side is the narrower when it is" {
    expr {[lock_sweep::narrower 600e6 540e6 680e6] eq {low 60000000.0}}
}
check "the upper side is the narrower when it is" {
    expr {[lock_sweep::narrower 600e6 500e6 650e6] eq {high 50000000.0}}
}
fails "edges that do not hold the centre are refused" {do not hold the centre} {lock_sweep::narrower 600e6 620e6 680e6}

# judgement on a wave: a clean 1 GHz core under 2 GHz, a 1.2 GHz core under 2.4 GHz that steps
# to just above its mean once a cycle, and a 1.05 GHz core under 2.4 GHz
set judged [lock_sweep::judge [file join $cases three_levels.txt] {{2e9 6e-9} {2.4e9 6e-9} {2.4e9 6e-9}} {6e-9 12e-9 18e-9} 0.6]
check "a clean core at half the injected rate locks at the core, at its mean and at ph0" {
    set state [lindex $judged 0]
    expr {[dict get $state locked] && [dict get $state plain_locked] && [dict get $state phase_locked]
        && abs([dict get $state f_ring] - 1e9) < 5e6}
}
check "a core stepping to its mean locks with hysteresis and not at its mean" {
    set state [lindex $judged 1]
    expr {[dict get $state locked] && ![dict get $state plain_locked] && [dict get $state phase_locked]
        && abs([dict get $state f_ring] - 1.2e9) < 6e6}
}
check "a core at 1.05 GHz under 2.4 GHz does not lock anywhere" {
    set state [lindex $judged 2]
    expr {![dict get $state locked] && ![dict get $state plain_locked] && ![dict get $state phase_locked]
        && abs([dict get $state f_osc] - 2.4e9) < 2e7}
}
check "the two-level core switches once a cycle where the plain one crosses twice" {
    lassign [wave::read [file join $cases three_levels.txt] 3] time injected core phase
    set sliced [lock_sweep::schmitt $time $core 6.2e-9 11.9e-9 0.2]
    set clean [llength [split::inside [wave::crossings $time $sliced 0.0 rise] 6.2e-9 11.9e-9]]
    set mean [wave::average $time $core 6.2e-9 11.9e-9]
    set plain [llength [split::inside [wave::crossings $time $core $mean rise] 6.2e-9 11.9e-9]]
    expr {abs($clean - 5.7 * 1.2) <= 1 && $plain == 2 * $clean}
}
fails "a missing wave file is refused" {no data file} {lock_sweep::judge [file join $cases no_such_file.txt] {{2e9 6e-9}} {6e-9} 0.6}
fails "a garbled wave file is refused" {line 4} {lock_sweep::judge [file join $cases garbled.txt] {{2e9 6e-9}} {6e-9} 0.6}

# oscillator swing
check "each output's amplitude and mean, and the frequency, are found" {
    set swing [lock_sweep::oscillator_swing [file join $cases oscillator.txt] 2e-9]
    expr {abs([dict get $swing positive_amplitude] - 0.3) < 2e-3 && abs([dict get $swing negative_amplitude] - 0.25) < 2e-3
        && abs([dict get $swing positive_mean] - 2.23) < 2e-3 && abs([dict get $swing negative_mean] - 2.20) < 2e-3
        && abs([dict get $swing frequency] - 1.2e9) < 1e6}
}
fails "a wave that ends before the start is refused" {ends before} {lock_sweep::oscillator_swing [file join $cases oscillator.txt] 20e-9}
fails "a wave with too few periods is refused" {4 needed} {lock_sweep::oscillator_swing [file join $cases oscillator.txt] 8e-9}
fails "a missing oscillator wave is refused" {no data file} {lock_sweep::oscillator_swing [file join $cases no_such_file.txt] 2e-9}

finish
