#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spur.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases spur]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the case files hold ref (2 ns first edge), vctrl about 1.18 V and the pump current, 100 ps apart
set f_ref 37.5e6
set period [expr {1.0 / $f_ref}]
set kvco 150e6

proc ripple {name count} {
    global cases period
    return [lindex [spur::cycles [file join $cases $name] 1.2 $period $count 1e-9] end]
}

proc case_levels {name count} {
    global kvco f_ref
    return [spur::levels $kvco [spur::magnitudes [dict get [ripple $name $count] phasors]] $f_ref]
}

# 150 MHz/V and 1 mV at 37.5 MHz give beta 4e-3, so -53.98 dBc
check "a 1 mV sine ripple gives -53.98 dBc" {
    near [lindex [case_levels sine_1mv.txt 4] 0] -53.98 0.1
}
check "the 1 mV sine's amplitude is 1 mV and its other harmonics are nil" {
    set amplitudes [spur::magnitudes [dict get [ripple sine_1mv.txt 4] phasors]]
    expr {[near [lindex $amplitudes 0] 1e-3 2e-6] && [lindex $amplitudes 1] < 1e-6 && [lindex $amplitudes 3] < 1e-6}
}
check "twice the amplitude is 6.02 dB higher" {
    near [expr {[lindex [case_levels sine_2mv.txt 1] 0] - [lindex [case_levels sine_1mv.txt 1] 0]}] 6.02 0.05
}
check "twice the gain is 6.02 dB higher" {
    set amplitudes [spur::magnitudes [dict get [ripple sine_1mv.txt 1] phasors]]
    near [expr {[lindex [spur::levels [expr {2 * $kvco}] $amplitudes $f_ref] 0] - [lindex [spur::levels $kvco $amplitudes $f_ref] 0]}] 6.02 0.05
}
check "a drift of 20 mV/us over the ripple is taken off" {
    set amplitudes [spur::magnitudes [dict get [ripple sine_1mv_drift.txt 2] phasors]]
    expr {[near [lindex $amplitudes 0] 1e-3 5e-6] && [lindex $amplitudes 1] < 5e-6}
}
check "only the period that fits after its edge less 1 ns is taken" {
    set cycles [spur::cycles [file join $cases sine_1mv.txt] 1.2 $period 1 1e-9]
    expr {[llength $cycles] == 1 && [near [dict get [lindex $cycles 0] edge] 2.05e-9 20e-12]}
}
check "peak to peak of a 1 mV sine is 2 mV" {
    near [dict get [ripple sine_1mv.txt 1] peak_to_peak] 2e-3 2e-5
}
check "1 uA over a period is 26.67 fC" {
    near [dict get [ripple sine_1mv.txt 1] charge] 26.667e-15 1e-18
}

# ripple at zero charge, between the cycles at 0 and +50 ps here
check "phasors at zero charge are interpolated between the cycles that bracket it" {
    set phasors [spur::at_zero {50e-12 0 -50e-12} {3e-15 -1e-15 -8e-15} {{{5.0 -3.0}} {{1.0 2.0}} {{-9.0 9.0}}}]
    expr {[near [lindex $phasors 0 0] 2.0 1e-9] && [near [lindex $phasors 0 1] 0.75 1e-9]}
}
check "the cycles in another order give the same phasors" {
    set phasors [spur::at_zero {-50e-12 50e-12 0} {-8e-15 3e-15 -1e-15} {{{-9.0 9.0}} {{5.0 -3.0}} {{1.0 2.0}}}]
    expr {[near [lindex $phasors 0 0] 2.0 1e-9] && [near [lindex $phasors 0 1] 0.75 1e-9]}
}
check "a phasor of 3 and 4 has magnitude 5" {
    expr {[spur::magnitudes {{3.0 4.0} {0.0 -2.0}}] eq {5.0 2.0}}
}
fails "two cycles are refused" {three offsets} {
    spur::at_zero {0 50e-12} {-1e-15 3e-15} {{{1.0 2.0}} {{5.0 -3.0}}}
}
fails "cycles with unequal harmonic counts are refused" {unequal harmonic counts} {
    spur::at_zero {50e-12 0 -50e-12} {3e-15 -1e-15 -8e-15} {{{5.0 -3.0}} {{1.0 2.0} {1.0 1.0}} {{-9.0 9.0}}}
}
fails "fewer phasor lists than charges are refused" {against 2 cycles} {
    spur::at_zero {50e-12 0 -50e-12} {3e-15 -1e-15 -8e-15} {{{5.0 -3.0}} {{1.0 2.0}}}
}

# the same ripple at harmonic n gives a sideband n times smaller
check "1 mV at the third harmonic sits 9.54 dB below 1 mV at the first" {
    set first [lindex [spur::levels $kvco {1e-3} $f_ref] 0]
    set third [lindex [spur::levels $kvco {1e-9 1e-9 1e-3} $f_ref] 2]
    near [expr {$first - $third}] 9.54 0.01
}
check "the worst harmonic is found in either order" {
    set low_third [spur::worst [case_levels first_high.txt 3]]
    set high_third [spur::worst [case_levels third_high.txt 3]]
    expr {[lindex $low_third 1] == 1 && [near [lindex $low_third 0] -53.98 0.1]
        && [lindex $high_third 1] == 3 && [near [lindex $high_third 0] -63.52 0.1]}
}
check "the worst of unequal levels, either order" {
    expr {[spur::worst {-60 -40 -70}] eq {-40 2} && [spur::worst {-40 -60 -70}] eq {-40 1} && [spur::worst {-70 -60 -40}] eq {-40 3}}
}

# zero charge
check "charge of +13.6, -1.1 and -14.5 fC at +100, 0 and -100 ps crosses zero at +7.48 ps" {
    near [spur::zero_offset {0 100e-12 -100e-12} {-1.1e-15 13.6e-15 -14.5e-15}] 7.483e-12 0.001e-12
}
check "a zero on the lead side is found in either order" {
    set a [spur::zero_offset {100e-12 0 -100e-12} {15e-15 1e-15 -12e-15}]
    set b [spur::zero_offset {-100e-12 100e-12 0} {-12e-15 15e-15 1e-15}]
    expr {[near $a -7.692e-12 0.001e-12] && $a == $b}
}
fails "charge that falls as fb lags is refused" {swapped edge or sign} {
    spur::zero_offset {0 100e-12 -100e-12} {1.1e-15 -13.6e-15 14.5e-15}
}
fails "charge that is not monotonic in the offset is refused" {swapped edge or sign} {
    spur::zero_offset {0 100e-12 -100e-12} {-20e-15 13.6e-15 -14.5e-15}
}
fails "a zero outside the measured offsets is refused" {does not cross zero} {
    spur::zero_offset {0 100e-12 -100e-12} {20e-15 34e-15 6e-15}
}
fails "two offsets are refused" {three offsets} {
    spur::zero_offset {100e-12 -100e-12} {14e-15 -14e-15}
}
fails "a garbled charge is refused" {not a number} {
    spur::zero_offset {0 100e-12 -100e-12} {-1.1e-15 nan -14.5e-15}
}

# a whole walk: lag, zero and lead cycles held two each, the zero-charge cycle between
proc walk_cycle {charge real} {
    return [dict create charge $charge phasors [list [list $real 0.0]] peak_to_peak 0.0]
}
set walk_cycles [list [walk_cycle 0 0] [walk_cycle 13.6e-15 4e-3] [walk_cycle 0 0] [walk_cycle -1.1e-15 1e-3] \
    [walk_cycle 0 0] [walk_cycle -14.5e-15 9e-3]]
set walked [spur::walk {100e-12 100e-12 0 0 -100e-12 -100e-12} $walk_cycles $kvco $f_ref]
check "a walk reads its second cycles: zero at +7.48 ps and the ripple there" {
    expr {[near [dict get $walked zero] 7.483e-12 0.001e-12]
        && [near [lindex [dict get $walked amplitudes] 0] [expr {1e-3 + 0.07483 * 3e-3}] 1e-9]
        && [dict get $walked harmonic] == 1}
}
check "a walk's worst level is that of its ripple at zero charge" {
    near [dict get $walked worst] [lindex [spur::levels $kvco [dict get $walked amplitudes] $f_ref] 0] 1e-9
}
fails "a walk with a cycle missing is refused" {whole cycles against} {
    spur::walk {100e-12 100e-12 0 0 -100e-12 -100e-12} [lrange $walk_cycles 0 4] $kvco $f_ref
}

# missing and garbled input
fails "a missing wave fails" {no data file} {ripple no_such_wave.txt 4}
fails "a garbled sample fails" {holds 'nan'} {ripple garbled.txt 4}
fails "a line with a missing column fails" {fields} {ripple short_line.txt 4}
fails "a wave shorter than a period after an edge fails" {no whole period} {ripple short.txt 4}
fails "a flat ripple fails rather than giving no spur" {must be positive} {case_levels flat.txt 2}
fails "a period sampled too coarsely fails" {samples in the period} {
    spur::phasors {0 10e-9 20e-9 30e-9} {1 2 1 2} 0 $period 1
}
fails "a period beyond the wave fails" {outside the wave} {
    spur::phasors {0 10e-9 20e-9} {1 2 1} 0 $period 1
}
fails "a harmonic count of zero fails" {positive integer} {
    spur::phasors {0 10e-9 20e-9 30e-9} {1 2 1 2} 0 $period 0
}
fails "a zero gain fails" {must be positive} {spur::levels 0 {1e-3} $f_ref}

finish
