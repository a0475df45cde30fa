#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root benches drift.tcl]
source [file join $tests harness.tcl]
set cases [file join $tests cases drift]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# vctrl interpolation
set rising {{0.6 1.10e9} {1.8 1.26e9} {1.35 1.20e9} {1.0 1.15e9}}
set falling {{0.6 1.30e9} {1.8 1.14e9} {1.2 1.23e9}}
check "rising gain, bracketed" {
    near [drift::interpolate $rising 1.18e9] [expr {1.0 + 0.35 * 3.0 / 5.0}] 1e-9
}
check "rising gain, order of points does not matter" {
    near [drift::interpolate [lreverse $rising] 1.18e9] 1.21 1e-9
}
check "falling gain, bracketed" {
    near [drift::interpolate $falling 1.20e9] [expr {1.2 + 0.6 * 3.0 / 9.0}] 1e-9
}
check "falling gain, target above the range extrapolates from the low end" {
    near [drift::interpolate $falling 1.34e9] [expr {0.6 - 0.6 * 4.0 / 7.0}] 1e-9
}
check "rising gain, target above the range extrapolates from the high end" {
    near [drift::interpolate $rising 1.30e9] [expr {1.8 + 0.45 * 4.0 / 6.0}] 1e-9
}
check "a point on the target returns its vctrl" {
    near [drift::interpolate $rising 1.20e9] 1.35 1e-9
}
fails "too few points" {at least two} {drift::interpolate {{0.6 1.1e9}} 1.2e9}
fails "a non-monotonic gain" {not monotonic} {drift::interpolate {{0.6 1.1e9} {1.2 1.3e9} {1.8 1.2e9}} 1.2e9}
fails "a garbled frequency" {not a number} {drift::interpolate {{0.6 1.1e9} {1.8 nan}} 1.2e9}
fails "a missing frequency" {pair} {drift::interpolate {{0.6 1.1e9} {1.8}} 1.2e9}
fails "equal frequencies" {equal} {drift::interpolate {{0.6 1.1e9} {1.8 1.1e9}} 1.2e9}

# synthetic waves: injection at 1.2 GHz, ring as a square wave
proc synthetic {f_osc f_ring {wobble 0.0}} {
    set time {}
    set osc {}
    set ring {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 9000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend time $t
        lappend osc [expr {0.3 * sin(2 * $pi * $f_osc * $t)}]
        set phase [expr {$f_ring * $t + 0.17 + $wobble * sin(2 * $pi * 20e6 * $t)}]
        lappend ring [expr {$phase - floor($phase) < 0.5 ? 1.2 : 0.0}]
    }
    return [list $time $osc $ring]
}
proc state {f_osc f_ring {wobble 0.0}} {
    lassign [synthetic $f_osc $f_ring $wobble] time osc ring
    drift::lock_state $time $osc $ring 0.6 30e-9 90e-9
}

check "exactly half the injection is locked" {
    dict get [state 1.2e9 0.6e9] locked
}
check "a small bounded wobble stays locked" {
    dict get [state 1.2e9 0.6e9 0.01] locked
}
check "the ratio reads two when locked" {
    near [dict get [state 1.2e9 0.6e9] ratio] 2.0 1e-3
}
check "3% below half the injection is not locked" {
    expr {![dict get [state 1.2e9 0.582e9] locked]}
}
check "0.2% above half the injection slips and is not locked" {
    expr {![dict get [state 1.2e9 0.6012e9] locked]}
}
check "a ring at the injection rate is not locked" {
    expr {![dict get [state 1.2e9 1.2e9] locked]}
}
check "a ring at a third of the injection is not locked" {
    expr {![dict get [state 1.2e9 0.4e9] locked]}
}
check "a stopped ring is not locked" {
    lassign [synthetic 1.2e9 0.6e9] time osc ring
    expr {![dict get [drift::lock_state $time $osc [lrepeat [llength $ring] 0.0] 0.6 30e-9 90e-9] locked]}
}
fails "a flat injection cannot be judged" {injection edges} {
    lassign [synthetic 1.2e9 0.6e9] time osc ring
    drift::lock_state $time [lrepeat [llength $osc] 0.0] $ring 0.6 30e-9 90e-9
}
fails "a window past the wave's end" {after the wave} {
    lassign [synthetic 1.2e9 0.6e9] time osc ring
    drift::lock_state $time $osc $ring 0.6 30e-9 120e-9
}

# the same decisions through wrdata files
set work [file join $root build tests drift]
file mkdir $work
proc write_wave {name f_ring} {
    lassign [synthetic 1.2e9 $f_ring] time osc ring
    set channel [open [file join $::work $name] w]
    foreach t $time a $osc b $ring {
        puts $channel "$t $a $t $b"
    }
    close $channel
}
proc from_file {path} {
    lassign [wave::read $path 2] time osc ring
    drift::lock_state $time $osc $ring 0.6 30e-9 90e-9
}
write_wave locked.txt 0.6e9
write_wave unlocked.txt 0.59e9
check "locked wave file" {
    dict get [from_file [file join $work locked.txt]] locked
}
check "unlocked wave file" {
    expr {![dict get [from_file [file join $work unlocked.txt]] locked]}
}
fails "a missing wave file" {no data file} {from_file [file join $cases missing.txt]}
fails "a garbled wave file" {holds} {from_file [file join $cases garbled.txt]}
fails "a wave that stops short" {after the wave} {from_file [file join $cases short.txt]}

finish
