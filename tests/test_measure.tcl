#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here harness.tcl]

# 1.25 GHz square-ish wave (a clipped sine) with 0.2 rad of phase, 4 ps steps
set pi [expr {acos(-1)}]
set time {}
set values {}
for {set k 0} {$k <= 5000} {incr k} {
    set t [expr {$k * 4e-12}]
    set s [expr {3.0 * sin(2.0 * $pi * 1.25e9 * $t + 0.2)}]
    lappend time $t
    lappend values [expr {max(-0.4, min(0.4, $s))}]
}
set temporary /tmp
if {[info exists env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary test_measure.[pid]]
file mkdir $scratch

check "a 1.25 GHz wave measures 1.25 GHz, not half or double" {
    expr {abs([measure::frequency $time $values 1e-9] - 1.25e9) < 1e5}
}
check "the period is the rising-to-rising distance" {
    expr {abs([measure::period $time $values 0.0] - 0.8e-9) < 1e-14}
}
check "rising crossings sit where the phase is a whole turn" {
    set first [lindex [wave::crossings $time $values 0.0 rise] 0]
    expr {abs($first - (2.0 * $pi - 0.2) / (2.0 * $pi * 1.25e9)) < 1e-13}
}
check "falling crossings lie half a period after rising ones" {
    set rise [lindex [wave::crossings $time $values 0.0 rise] 0]
    set falls [wave::crossings $time $values 0.0 fall]
    set fall [lindex $falls [lsearch -real -sorted -bisect $falls $rise]+1]
    expr {abs([lindex $falls 0] - ($pi - 0.2) / (2.0 * $pi * 1.25e9)) < 1e-13 && abs($fall - $rise - 0.4e-9) < 1e-13}
}
check "overlap of 1.00..1.14 below 1.05..1.20 is 8.57 percent" {
    expr {abs([measure::overlap_pct 1.00 1.14 1.05 1.20] - 8.5714285714) < 1e-8}
}
check "overlap does not depend on which band comes first" {
    expr {abs([measure::overlap_pct 1.05 1.20 1.00 1.14] - (1.14 - 1.05) / 1.05 * 100.0) < 1e-9}
}
check "separated bands give a negative overlap in both orders" {
    set a [measure::overlap_pct 1.00 1.04 1.05 1.20]
    set b [measure::overlap_pct 1.05 1.20 1.00 1.04]
    expr {$a < 0 && abs($a - $b) < 1e-12 && abs($a - (1.04 - 1.05) / 1.05 * 100.0) < 1e-9}
}
check "kvco of 1.00 and 1.02 GHz over 0.2 V is 0.099 per volt" {
    expr {abs([measure::kvco_rel 1.00e9 1.02e9 0.2] - 0.02 / 0.2 / 1.01) < 1e-12}
}
check "kvco keeps its sign when the frequencies swap" {
    expr {[measure::kvco_rel 1.02e9 1.00e9 0.2] < 0}
}
check "a waveform file reads back" {
    set path [file join $scratch good.txt]
    set channel [open $path w]
    foreach t $time v $values {
        puts $channel " $t $v"
    }
    close $channel
    lassign [measure::read_wave $path] read_time read_values
    expr {[llength $read_time] == 5001 && abs([measure::frequency $read_time $read_values 1e-9] - 1.25e9) < 1e5}
}
fails "a missing waveform file is refused" {measure::read_wave [file join $scratch no_such_file.txt]}
fails "a garbled waveform line is refused" {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "0 0.1\n1e-12 0.2\n2e-12 nan\n3e-12 0.1"
    close $channel
    measure::read_wave $path 2
}
fails "a waveform line with a missing column is refused" {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "0 0.1\n1e-12\n2e-12 0.1"
    close $channel
    measure::read_wave $path 2
}
fails "a truncated waveform is refused" {
    set path [file join $scratch truncated.txt]
    set channel [open $path w]
    puts $channel "0 0.1\n1e-12 0.2"
    close $channel
    measure::read_wave $path
}
fails "a flat waveform has no frequency" {measure::frequency $time [lrepeat 5001 0.3] 0.0}
fails "too few periods after start-up are refused" {measure::frequency $time $values 17e-9}
fails "an unknown edge direction is refused" {wave::crossings $time $values 0.0 up}
fails "a missing band edge is refused" {measure::overlap_pct 1.00 "" 1.05 1.20}
fails "a garbled band edge is refused" {measure::overlap_pct 1.00 1.1x 1.05 1.20}
fails "a band with its ends swapped is refused" {measure::overlap_pct 1.14 1.00 1.05 1.20}
fails "a zero frequency in kvco is refused" {measure::kvco_rel 0 1.0e9 0.2}
file delete -force $scratch
finish
