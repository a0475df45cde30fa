#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib wave.tcl]
source [file join $here harness.tcl]

# a 1 GHz sine sampled every 10 ps
set time {}
set values {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {$k * 10e-12}]
    lappend time $t
    lappend values [expr {sin(2.0 * acos(-1) * 1e9 * $t - 0.3)}]
}

check "rising crossings of a 1 GHz sine are 1 ns apart" {
    set edges [wave::crossings $time $values 0.0 rise]
    expr {[llength $edges] == 20 && abs([lindex $edges 1] - [lindex $edges 0] - 1e-9) < 1e-13}
}
check "a rising crossing lies where the phase is zero" {
    set first [lindex [wave::crossings $time $values 0.0 rise] 0]
    expr {abs($first - 0.3 / (2.0 * acos(-1) * 1e9)) < 1e-13}
}
check "falling crossings sit half a period after rising ones" {
    set rise [lindex [wave::crossings $time $values 0.0 rise] 0]
    set fall [lindex [wave::crossings $time $values 0.0 fall] 0]
    expr {abs($fall - $rise - 0.5e-9) < 1e-13}
}
check "cycles over 10 ns of a 1 GHz sine count 10, with fractions" {
    set edges [wave::crossings $time $values 0.0 rise]
    expr {abs([wave::cycles $edges 2.25e-9 12.25e-9] - 10.0) < 1e-6}
}
check "cycles over 7.5 ns count 7.5" {
    set edges [wave::crossings $time $values 0.0 rise]
    expr {abs([wave::cycles $edges 2e-9 9.5e-9] - 7.5) < 1e-6}
}
check "the average of a sine over whole periods is zero and of an offset is the offset" {
    set shifted {}
    foreach v $values {
        lappend shifted [expr {$v + 0.7}]
    }
    expr {abs([wave::average $time $values 1e-9 11e-9]) < 1e-4 && abs([wave::average $time $shifted 1e-9 11e-9] - 0.7) < 1e-4}
}
check "a ramp averages to its midpoint over a part window" {
    expr {abs([wave::average {0 1 2} {0 1 2} 0.5 1.5] - 1.0) < 1e-12}
}
fails "an unknown direction is refused" {must be rise or fall} {wave::crossings $time $values 0.0 up}
fails "an averaging window outside the waveform is refused" {outside the waveform} {wave::average $time $values 0 30e-9}
fails "a reversed averaging window is refused" {empty averaging window} {wave::average $time $values 5e-9 2e-9}
fails "one edge in the counting window is refused" {fewer than two edges} {wave::cycles {1e-9 5e-9} 0 2e-9}
fails "a missing data file is refused" {no data file} {wave::read [file join $here cases no_such_file.txt] 1}
fails "a garbled data line is refused" {line 2 holds} {wave::read [file join $here cases wave_garbled.txt] 1}
fails "a line with a missing column is refused" {line 2 has 3 fields} {wave::read [file join $here cases wave_short_line.txt] 2}
check "a well-formed data file reads back" {
    lassign [wave::read [file join $here cases wave_good.txt] 2] t a b
    expr {[llength $t] == 3 && [lindex $b 2] == 6.0 && [lindex $a 1] == 2.0}
}

check "feedback 2 ns late gives +2000 ps, 0.5 ns early gives -500 ps" {
    set errors [wave::phase_errors {10e-9 36.67e-9} {12e-9 36.17e-9 50e-9}]
    expr {abs([lindex $errors 0] - 2e-9) < 1e-15 && abs([lindex $errors 1] + 0.5e-9) < 1e-15}
}
check "the nearest feedback edge is taken on either side" {
    set errors [wave::phase_errors {20e-9} {5e-9 19e-9 22e-9}]
    expr {abs([lindex $errors 0] + 1e-9) < 1e-15}
}
check "the worst magnitude is found in either order" {
    expr {[wave::worst {1e-12 -7e-12 3e-12}] == 7e-12 && [wave::worst {-3e-12 7e-12 -1e-12}] == 7e-12}
}
check "interpolation between samples, and at the ends" {
    expr {[wave::at {0 1 2} {0 10 30} 1.5] == 20.0 && [wave::at {0 1 2} {0 10 30} 2] == 30 && [wave::at {0 1 2} {0 10 30} 0] == 0}
}
fails "interpolation outside the waveform is refused" {outside the waveform} {wave::at {0 1 2} {0 10 30} 3}
fails "no feedback edges is refused" {no feedback edges} {wave::phase_errors {1e-9} {}}
fails "the worst of nothing is refused" {nothing to take the worst of} {wave::worst {}}

finish
