#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root benches drift.tcl]
source [file join $tests harness.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# run length from a frequency floor
check "four and a half periods of the floor after the start" {
    near [drift::run_length 4e-9 3 10e-9 1.1e9] [expr {4e-9 + 4.5 / 1.1e9}] 1e-12
}
check "a low floor keeps the full length" {
    near [drift::run_length 4e-9 3 10e-9 0.5e9] 10e-9 1e-12
}
check "no floor keeps the full length" {
    near [drift::run_length 5e-9 3 20e-9 ""] 20e-9 1e-12
}
fails "a garbled floor" {not a number} {drift::run_length 4e-9 3 10e-9 fast}
fails "a negative floor" {positive} {drift::run_length 4e-9 3 10e-9 -1e9}

# stand-in for ngspice: a sine at wave_f up to the run's stop time, written as wrdata does
set work [file join $root build tests drift_runs]
file mkdir $work
spice::init $work
set stops {}
proc pll::simulate {name text} {
    if {![regexp -line {^tran 5p (\S+) 0 \S+$} $text -> stop]} {
        error "stand-in: no tran line"
    }
    lappend ::stops $stop
    set channel [open [spice::path $name.txt] w]
    set pi [expr {acos(-1)}]
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set t [expr {$k * 5e-12}]
        puts $channel "$t [expr {0.6 + 0.3 * sin(2 * $pi * $::wave_f * $t + 0.4)}]"
    }
    close $channel
    return 0.0
}

set wave_f 1.2e9
check "a true floor gives one short run and the wave's frequency" {
    set stops {}
    set f [drift::measured_run band_x "deck" "v(outp)" 0.6 12p 4e-9 3 10e-9 1.15e9]
    expr {[near $f 1.2e9 1e-4] && [llength $stops] == 1 && $stops < 8.5e-9}
}
check "a floor above the wave runs again at the full length" {
    set stops {}
    set wave_f 0.7e9
    set f [drift::measured_run band_x "deck" "v(outp)" 0.6 12p 4e-9 3 10e-9 1.5e9]
    expr {[near $f 0.7e9 1e-4] && [llength $stops] == 2 && [lindex $stops end] == 1e-08}
}
check "no floor gives one run at the full length" {
    set stops {}
    set wave_f 1.2e9
    set f [drift::measured_run trim_x "deck" "v(ph0)" 0.6 25p 5e-9 3 20e-9 ""]
    expr {[near $f 1.2e9 1e-4] && $stops eq "2e-08"}
}
fails "a wave too slow for the full length" {whole periods} {
    set wave_f 0.2e9
    drift::measured_run band_x "deck" "v(outp)" 0.6 12p 4e-9 3 10e-9 ""
}
fails "a wave too slow for the full length after a short run" {whole periods} {
    set wave_f 0.2e9
    drift::measured_run band_x "deck" "v(outp)" 0.6 12p 4e-9 3 10e-9 1.2e9
}
fails "a run that leaves no wave" {no data file|couldn't open|no such file} {
    proc pll::simulate {name text} {
        file delete -force [spice::path $name.txt]
        return 0.0
    }
    drift::measured_run band_y "deck" "v(outp)" 0.6 12p 4e-9 3 10e-9 ""
}

finish
