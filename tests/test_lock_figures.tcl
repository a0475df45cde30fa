#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pll.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib split.tcl]
source [file join $here harness.tcl]

set folder [file join $root build tests lock_figures]
file mkdir $folder
set spice::folder $folder
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel ".param vdd=1.2\n.param vddh=2.5"
close $channel
set pll::header $header

# 22 reference edges at 37.5 MHz from 5 ns: edge 0 starts the run, edges 2 to 11 close
# the settling cycles and edges 12 to 21 the judged ones, so the judged window runs from
# edge 11 to edge 21
set period [expr {1.0 / 37.5e6}]
set first_edge 5e-9
set window_start [expr {$first_edge + 11 * $period}]
set window_end [expr {$first_edge + 21 * $period}]

# 100 ps edges, so interpolated crossings are exact between samples
proc square {t delay} {
    global period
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

proc cycle_of {t} {
    global period first_edge
    return [expr {int(floor(($t - $first_edge) / $period))}]
}

# feedback follows edge k with its own delay until 20 ns after it, where it is low either way
proc feedback {t lates} {
    global period first_edge
    set k [expr {int(floor(($t - $first_edge + $period - 20e-9) / $period))}]
    set k [expr {max(0, min($k, [llength $lates] - 1))}]
    return [square $t [expr {$first_edge + [lindex $lates $k]}]]
}

# oscillator cycles since time zero: 32 per reference cycle inside the window, 33 outside
proc oscillator_phase {t} {
    global period window_start window_end
    set f_in [expr {32.0 / $period}]
    set f_out [expr {33.0 / $period}]
    set before [expr {min($t, $window_start)}]
    set inside [expr {max(0.0, min($t, $window_end) - $window_start)}]
    set after [expr {max(0.0, $t - $window_end)}]
    return [expr {$f_out * $before + $f_in * $inside + $f_out * $after}]
}

# supply currents per cycle: vdd 14 mA in the window's first cycle, 2 mA in its last and
# 5 mA between, vddh 4 mA, and ten times more outside; ring current and voltage swing in step
proc supplies {t cycle} {
    set inside [expr {$cycle >= 11 && $cycle <= 20}]
    if {!$inside} {
        return [list -50e-3 -40e-3 0.2e-3 1.1]
    }
    set i_vdd [expr {$cycle == 11 ? -14e-3 : ($cycle == 20 ? -2e-3 : -5e-3)}]
    set swing [expr {0.5 * sin(2.0 * acos(-1) * 1.2e9 * $t)}]
    return [list $i_vdd -4e-3 [expr {0.6e-3 * (1.0 + $swing)}] [expr {1.1 * (1.0 + $swing)}]]
}

# one sample line as wrdata writes it, a time column before every vector
proc sample {channel t cycle lates} {
    set ref [square $t $::first_edge]
    set fb [feedback $t $lates]
    set osc [expr {sin(2.0 * acos(-1) * [oscillator_phase $t])}]
    set values [list $ref $fb $osc 1.2 {*}[supplies $t $cycle]]
    puts $channel [join [lmap value $values {format "%.12e %.12e" $t $value}] " "]
}

# lates: feedback delay at each of the 22 reference edges; the supply steps fall exactly
# on the edges, with a sample on either side of each
proc write_run {name lates} {
    global period first_edge
    set edges {}
    for {set k 0} {$k < 22} {incr k} {
        lappend edges [expr {$first_edge + $k * $period}]
    }
    set channel [open [spice::path $name.txt] w]
    set next 0
    for {set n 0} {$n <= 28750} {incr n} {
        set t [expr {$n * 20e-12}]
        while {$next < 22 && [lindex $edges $next] <= $t} {
            set edge [lindex $edges $next]
            sample $channel $edge [expr {$next - 1}] $lates
            sample $channel $edge $next $lates
            incr next
        }
        sample $channel $t [cycle_of $t] $lates
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ps {values} {
    return [lmap value $values {expr {$value * 1e-12}}]
}

set settling {95 40 -20 60 30 -50 15 25 -10 80}
set judged {-70 20 -15 30 5 -25 10 35 -5 45}
set largest_first [ps [list 2500 400 {*}$settling {*}$judged]]
set largest_last [ps [list 2500 400 {*}[lreverse $settling] {*}[lreverse $judged]]]

write_run first $largest_first
set figures [pll::lock_figures first 32]
check "lock error is the largest of the judged ten, placed first" {
    expr {abs([dict get $figures lock_error_ps] - 70.0) < 0.5}
}
check "settling error is the largest of the ten before, placed first" {
    expr {abs([dict get $figures settle_error_ps] - 95.0) < 0.5}
}
check "start error is the 2.5 ns of the first edge" {
    expr {abs([dict get $figures start_error_ps] - 2500.0) < 0.5}
}
check "oscillator count is 32 a cycle inside the window, with 33 outside" {
    expr {[dict get $figures count_error] < 0.05}
}
check "power averages the window alone: 1.2 V x 5.6 mA plus 2.5 V x 4 mA" {
    expr {abs([dict get $figures power_mw] - 16.72) < 0.01}
}
check "ring power is the mean product, 0.66 mW x 1.125, not the product of means" {
    expr {abs([dict get $figures ilfd_ring_mw] - 0.7425) < 0.002}
}

write_run last $largest_last
set figures [pll::lock_figures last 32]
check "lock error is the largest of the judged ten, placed last" {
    expr {abs([dict get $figures lock_error_ps] - 70.0) < 0.5}
}
check "settling error is the largest of the ten before, placed last" {
    expr {abs([dict get $figures settle_error_ps] - 95.0) < 0.5}
}

check "the phase file gives every reference edge with its error" {
    set curve [pll::phase_curve last]
    expr {[llength $curve] == 22 && abs([lindex $curve 21 1] + 70e-12) < 0.1e-12
        && abs([lindex $curve 0 0] - 5e-9) < 1e-12 && abs([lindex $curve 1 1] - 400e-12) < 0.1e-12}
}

write_run early [ps [list -2500 400 {*}$settling 20 -90 {*}[lrange $judged 2 end]]]
check "feedback early counts as an error of the same size, at start and in the window" {
    set figures [pll::lock_figures early 32]
    expr {abs([dict get $figures lock_error_ps] - 90.0) < 0.5 && abs([dict get $figures start_error_ps] - 2500.0) < 0.5}
}

set channel [open [spice::path short.txt] w]
foreach line [lrange [split [read [set source [open [spice::path first.txt]]]] \n] 0 20000] {
    puts $channel $line
}
close $source
close $channel
fails "a run with fewer than 21 reference edges is refused" {only \d+ reference edges} {pll::lock_figures short 32}

file copy -force [file join $here cases loop closed_garbled.txt] [spice::path garbled.txt]
fails "a garbled run file is refused" {line 3 holds} {pll::lock_figures garbled 32}

file delete [spice::path missing.txt]
fails "a missing run file is refused" {no data file} {pll::lock_figures missing 32}

# run T with the detector held off: the recorded runs drift with the oscillator, and the still
# case is the same pair with that drift taken out (tests/cases/loop/ten_dead_level.tcl)
set cases [file join $here cases loop]
set live_model [dict create difference [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {100e-12 * 0.697 ** $k}}] first_correction_pct 30.3]
foreach kind {dead still} {
    set plus [split::read_ten_curve [file join $cases ten_${kind}_plus.phase.csv]]
    set minus [split::read_ten_curve [file join $cases ten_${kind}_minus.phase.csv]]
    check "$kind detector: the half-difference at the last edge misses 30% of the plant" {
        expr {[dict get [split::halves $plus $minus 100e-12] end_error_pct] > 30}
    }
    check "$kind detector: no first correction, so lock_correction fails" {
        expr {[dict get [split::lock_figures $plus $minus 32] correction_ok] == 0}
    }
    check "$kind detector: its first correction misses the model's by more than 10%" {
        expr {[dict get [split::agreement [split::halves $plus $minus 100e-12] $live_model 100e-12] correction_gap_pct] > 10}
    }
    check "$kind detector: the agreement row misses as well" {
        expr {[dict get [split::agreement [split::halves $plus $minus 100e-12] $live_model 100e-12] step_error_pct] > 20}
    }
    # an oscillator at its own rate counts ten times N whether the loop is closed or not
    check "$kind detector: the count over ten reference cycles stays within a cycle of 320" {
        expr {[dict get [split::lock_figures $plus $minus 32] count_error] < 1}
    }
}

# a dead loop 0.5% fast whose fb edge is every 32nd oscillator edge: 320 cycles between fb
# edges, 321.6 between reference edges
set channel [open [spice::path drifting.txt] w]
set f_osc [expr {1.2e9 * 1.005}]
for {set n 0} {$n <= 16000} {incr n} {
    set t [expr {$n * 20e-12}]
    set ref [square $t $first_edge]
    set cycles [expr {$f_osc * $t}]
    set fb [expr {fmod($cycles, 32.0) < 16.0 ? 1.2 : 0.0}]
    set osc [expr {sin(2.0 * acos(-1) * $cycles)}]
    puts $channel [join [lmap value [list $ref $fb $osc 1.2 -5e-3 -4e-3 0.6e-3 1.1] {format "%.12e %.12e" $t $value}] " "]
}
close $channel
check "a dead loop 0.5% fast counts 321.6 cycles between reference edges and fails lock_count" {
    near [dict get [split::ten_figures [spice::path drifting.txt] 1.2 2.5 32] count_error] 1.6 0.01
}

finish
