#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pll.tcl]
source [file join $root tests harness.tcl]

# a locked loop written as ngspice's wrdata would: reference at 37.5 MHz, feedback 40 ps late
# in the last cycles and 2.5 ns late in the first, oscillator at exactly 32 times the reference
set folder [file join $root build tests lock_figures]
file mkdir $folder
set spice::folder $folder
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel ".param vdd=1.2\n.param vddh=2.5"
close $channel
set pll::header $header

# 100 ps edges, so interpolated crossings are exact between 20 ps samples
proc square {t period delay} {
    set time [expr {fmod($t - $delay + 10 * $period + 50e-12, $period)}]
    set high [expr {$period / 2}]
    if {$time < 100e-12} {
        return [expr {1.2 * $time / 100e-12}]
    } elseif {$time < $high} {
        return 1.2
    } elseif {$time < $high + 100e-12} {
        return [expr {1.2 * (1.0 - ($time - $high) / 100e-12)}]
    }
    return 0.0
}

proc write_run {name late_first late_last osc_factor} {
    set period [expr {1.0 / 37.5e6}]
    set channel [open [spice::path $name.txt] w]
    for {set k 0} {$k <= 16000} {incr k} {
        set t [expr {$k * 20e-12}]
        set late [expr {$t < 2 * $period ? $late_first : $late_last}]
        set ref [square $t $period 5e-9]
        set fb [square $t $period [expr {5e-9 + $late}]]
        set osc [expr {sin(2.0 * acos(-1) * 32 * $osc_factor * 37.5e6 * $t)}]
        set values [list $ref $fb $osc 1.2 -5e-3 -4e-3 6e-4 1.1]
        puts $channel [join [lmap value $values {format "%.10e %.10e" $t $value}] " "]
    }
    close $channel
}

write_run locked 2.5e-9 40e-12 1.0
set figures [pll::lock_figures locked 32]
check "lock error is the 40 ps of the last cycles" {
    expr {abs([dict get $figures lock_error_ps] - 40.0) < 0.5}
}
check "start error is the 2.5 ns of the first edge" {
    expr {abs([dict get $figures start_error_ps] - 2500.0) < 25.0}
}
check "an oscillator at 32 times the reference counts no error" {
    expr {[dict get $figures count_error] < 0.05}
}
check "power is 1.2 V x 5 mA plus 2.5 V x 4 mA" {
    expr {abs([dict get $figures power_mw] - 16.0) < 0.01}
}
check "ring power is 1.1 V x 0.6 mA" {
    expr {abs([dict get $figures ilfd_ring_mw] - 0.66) < 0.001}
}

write_run early 2.5e-9 -70e-12 1.0
check "feedback early counts as an error of the same size" {
    expr {abs([dict get [pll::lock_figures early 32] lock_error_ps] - 70.0) < 0.5}
}

write_run slipping 2.5e-9 0 1.01
check "an oscillator 1% fast counts about 3.2 cycles over ten reference cycles" {
    expr {abs([dict get [pll::lock_figures slipping 32] count_error] - 3.2) < 0.1}
}

file delete [spice::path missing.txt]
fails "a missing run file is refused" {pll::lock_figures missing 32}

finish
