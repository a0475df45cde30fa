#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root benches closing.tcl]
source [file join $tests harness.tcl]
set cases [file join $tests cases closing]

set folder [file join $root build tests closing]
file mkdir $folder
set spice::folder $folder
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel ".param vdd=1.2\n.param vddh=2.5"
close $channel
set pll::header $header

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set period [expr {1.0 / 37.5e6}]
set half_period [expr {$period / 6.0}]

# control waveforms
check "a level that never changes is a plain level" {
    expr {[closing::steps 1 {}] eq "{vdd}" && [closing::steps 0 {}] eq "0"}
}
check "a falling step holds its level until the change" {
    expr {[closing::steps 1 {10e-9 0}] eq "pwl(0 {vdd} 1.000000e-08 {vdd} 1.010000e-08 0)"}
}

set schedule [closing::schedule 100e-9 1 16 10]
proc first_change {expression} {
    if {![regexp {^pwl\(0 (\S+) (\S+) \S+ (\S+) (\S+)\)$} $expression -> from time -> to]} {
        return ""
    }
    return [list $time $from $to]
}
check "pre falls two reference edges before the release, after the logic delay" {
    lassign [first_change [dict get $schedule pre]] time from to
    expr {[near $time [expr {100e-9 - 2 * $period + 200e-12}] 1e-13] && $from eq "{vdd}" && $to eq "0"}
}
check "rst falls on the release edge" {
    lassign [first_change [dict get $schedule rst]] time from to
    expr {[near $time 100.2e-9 1e-13] && $from eq "{vdd}" && $to eq "0"}
}
check "pfd_en rises half a reference period after the release" {
    lassign [first_change [dict get $schedule pfd_en]] time from to
    expr {[near $time [expr {100e-9 + 0.5 * $period + 200e-12}] 1e-13] && $from eq "0" && $to eq "{vdd}"}
}
check "pump code 4 steps to 10 on the sixteenth edge, bit by bit" {
    set switch [expr {100e-9 + 16 * $period + 200e-12}]
    lassign [first_change [dict get $schedule c1]] t1 from1 to1
    lassign [first_change [dict get $schedule c2]] t2 from2 to2
    lassign [first_change [dict get $schedule c3]] t3 from3 to3
    expr {[near $t1 $switch 1e-13] && $from1 eq "0" && $to1 eq "{vdd}"
        && [near $t2 $switch 1e-13] && $from2 eq "{vdd}" && $to2 eq "0"
        && [near $t3 $switch 1e-13] && $from3 eq "0" && $to3 eq "{vdd}"
        && [dict get $schedule c0] eq "0"}
}
check "the slice keeps the detector off and code 4" {
    set slice [closing::schedule 100e-9 0 "" 10]
    expr {[dict get $slice pfd_en] eq "0" && [dict get $slice c2] eq "{vdd}"
        && [dict get $slice c0] eq "0" && [dict get $slice c1] eq "0" && [dict get $slice c3] eq "0"}
}

# release placement
set grid {}
for {set k 0} {$k < 10} {incr k} {
    lappend grid [expr {1e-9 + $k * $half_period}]
}
check "late: rst moves to fall 100 ps after the nearest cml_div2 edge" {
    set shift [closing::release_shift $grid 20.3e-9 late 100e-12]
    expr {[near [expr {20.3e-9 + $shift}] [expr {[lindex $grid 4] + 100e-12}] 1e-15]}
}
check "early: rst moves to fall 100 ps before the nearest cml_div2 edge" {
    set shift [closing::release_shift $grid 22.0e-9 early 100e-12]
    expr {[near [expr {22.0e-9 + $shift}] [expr {[lindex $grid 5] - 100e-12}] 1e-15]}
}
fails "an unknown side is refused" {late or early} {
    closing::release_shift $grid 20e-9 wrong 100e-12
}
fails "a fall beyond the last edge is refused" {outside} {
    closing::release_shift $grid 60e-9 late 100e-12
}

# counter start
set fall [expr {[lindex $grid 2] + 100e-12}]
set late_fb [list 0.5e-9 [expr {[lindex $grid 2] + 7 * $half_period + 400e-12}]]
set early_fb [list [expr {[lindex $grid 2] + 6 * $half_period + 400e-12}]]
for {set k 10} {$k < 20} {incr k} {
    lappend grid [expr {1e-9 + $k * $half_period}]
}
check "an edge that missed the release gives a first fb edge seven periods on" {
    set start [closing::count_start $grid $late_fb $fall]
    expr {[near [dict get $start periods] [expr {7.0 + 300e-12 / $half_period}] 1e-6]
        && [near [dict get $start since_edge] 100e-12 1e-15]
        && [near [dict get $start delay] 400e-12 1e-15]
        && [near [dict get $start period] $half_period 1e-15]}
}
check "an edge that took the release gives six periods" {
    set start [closing::count_start $grid $early_fb $fall]
    expr {round([dict get $start periods]) == 6}
}
fails "no fb edge after the release" {no fb edge} {
    closing::count_start $grid {0.5e-9} $fall
}

# first error, settling, wide and vctrl range
set reference {100e-9 126.6e-9 153.3e-9 180e-9}
check "the first error is taken at the first edge after the enable, fb late positive" {
    lassign [closing::first_error $reference {131.5e-9 152.5e-9} 110e-9] edge error
    expr {$edge == 126.6e-9 && [near $error 4.9e-9 1e-15]}
}
check "an early fb gives a negative first error" {
    lassign [closing::first_error $reference {122.6e-9 152.5e-9} 110e-9] edge error
    expr {[near $error -4.0e-9 1e-15]}
}
fails "no edge after the enable" {no reference edge} {
    closing::first_error $reference {131.5e-9} 200e-9
}

set edges {1 2 3 4 5 6 7}
check "settled from the edge after the last large error" {
    expr {[closing::settled $edges {500e-12 -20e-12 150e-12 -101e-12 99e-12 -50e-12 10e-12} 100e-12] == 5}
}
check "settled from the start when every error is small" {
    expr {[closing::settled $edges {50e-12 -20e-12 15e-12 -10e-12 9e-12 -5e-12 1e-12} 100e-12] == 1}
}
check "not settled when the last error is outside" {
    expr {[closing::settled $edges {50e-12 -20e-12 15e-12 -10e-12 9e-12 -5e-12 -100e-12} 100e-12] eq ""}
}
fails "errors and edges of unequal length" {edges against} {
    closing::settled $edges {1 2} 100e-12
}

set highs {0 1 0 0 0 0 0 0 0 0 0 0 0 0 0}
check "the logic's count on edge 12 covers edges 3 to 9" {
    expr {[closing::wide_run $highs 12] == 7}
}
check "the two edges before the detector count as low" {
    expr {[closing::wide_run $highs 4] == 3 && [closing::wide_run {0 0 0 0 0 0 0 0 0} 9] == 8}
}
check "the logic takes the code on edge 13 after a high sample on edge 2" {
    expr {[closing::logic_switch $highs 8 15] == 13}
}
check "no switch before the given edge" {
    expr {[closing::logic_switch $highs 8 12] eq ""}
}
fails "an edge beyond the samples" {not among} {
    closing::wide_run $highs 19
}

set time {}
for {set k 0} {$k <= 200} {incr k} {
    lappend time [expr {$k * 1e-9}]
}
set ramp [lmap t $time {expr {$t < 50e-9 ? 2.0 : ($t < 120e-9 ? 1.0 + 1e7 * ($t - 50e-9) : 0.5)}}]
check "vctrl range inside the window only" {
    lassign [closing::range $time $ramp 60e-9 119e-9] low high
    expr {[near $low 1.1 1e-9] && [near $high 1.69 1e-9]}
}
fails "a range window outside the run" {outside} {
    closing::range $time $ramp 60e-9 300e-9
}

# a whole closed run: release at 40 ns, the detector enabled half a period later, errors
# that fall to a small value with the worst of the last ten at its end, wide high on the
# second edge only, and 4.1 oscillator cycles a reference period over the last ten
set release 40e-9
set errors {4.9e-9 -0.8e-9 300e-12 150e-12 -120e-12 90e-12 60e-12 -40e-12 30e-12 -20e-12 10e-12 5e-12 -3e-12 2e-12 -95e-12}
set ref_rises {}
set fb_rises {}
for {set k -1} {$k <= 15} {incr k} {
    lappend ref_rises [expr {$release + $k * $period}]
    if {$k >= 1} {
        lappend fb_rises [expr {$release + $k * $period + [lindex $errors $k-1]}]
    }
}
set half_rises {}
for {set k -10} {$k <= 100} {incr k} {
    lappend half_rises [expr {$release - 100e-12 + $k * $half_period}]
}
set wide_on [expr {$release + $period + 1e-9}]
set wide_off [expr {$release + 2 * $period + 1e-9}]
set window_start [expr {$release + 5 * $period}]

# square waves with 200 ps linear edges centred on their crossings
proc square {t rises high} {
    set level 0.0
    foreach rise $rises {
        foreach {edge up} [list $rise 1 [expr {$rise + $high}] 0] {
            set x [expr {($t - $edge) / 200e-12 + 0.5}]
            if {$x <= 0} continue
            set step [expr {min($x, 1.0) * 1.2}]
            set level [expr {$up ? $step : 1.2 - $step}]
        }
    }
    return $level
}
proc step_down {t edge} {
    set x [expr {($t - $edge) / 200e-12 + 0.5}]
    return [expr {1.2 * (1.0 - min(max($x, 0.0), 1.0))}]
}
proc oscillator {t} {
    global window_start period
    set f0 [expr {4.0 / $period}]
    set f1 [expr {4.1 / $period}]
    set phase [expr {$t < $window_start ? $f0 * $t : $f0 * $window_start + $f1 * ($t - $window_start)}]
    return [expr {sin(2 * 3.141592653589793 * $phase)}]
}
proc control {t} {
    global release period
    if {$t < $release - 5e-9} {
        return 1.7
    } elseif {$t > $release + $period + 2e-9 && $t < $release + $period + 3e-9} {
        return 1.55
    } elseif {$t > $release + 2 * $period + 1e-9 && $t < $release + 2 * $period + 2e-9} {
        return 0.95
    } elseif {$t > $release + 3 * $period + 5e-9 && $t < $release + 3 * $period + 6e-9} {
        return 1.25
    }
    return 1.18
}

set closed [file join $folder closed.txt]
set channel [open $closed w]
set stop [expr {$release + 15.25 * $period}]
for {set t 0.0} {$t < $stop} {set t [expr {$t + 50e-12}]} {
    set values [list [square $t $ref_rises [expr {$period / 2}]] [square $t $fb_rises [expr {$period / 2}]] \
        [oscillator $t] [control $t] [square $t [list $wide_on] [expr {$wide_off - $wide_on}]] \
        [square $t $half_rises [expr {$half_period / 2}]] [step_down $t $release] \
        [square $t [list [expr {$release + $period / 2}]] 1.0]]
    puts $channel [join [lmap value $values {format "%.6e %.6e" $t $value}] " "]
}
close $channel

set saved_ratio $closing::ratio
set closing::ratio 4
set figures [closing::figures closed 4]
check "first error after closing" {
    near [dict get $figures first_error] 4.9e-9 2e-12
}
check "first fb edge counted from the release" {
    near [dict get $figures periods] [expr {($period + 4.9e-9) / $half_period}] 1e-3
}
check "worst of the last ten edges, the last one" {
    near [dict get $figures last_worst] 95e-12 2e-12
}
check "settled from the sixth edge, timed from the enable" {
    near [expr {[dict get $figures settled] - [dict get $figures enabled]}] [expr {5.5 * $period}] 2e-12
}
check "vctrl range from the release, and from the third edge" {
    expr {[near [dict get $figures vctrl_high] 1.55 1e-9] && [near [dict get $figures vctrl_low] 0.95 1e-9]
        && [near [dict get $figures vctrl_high_late] 1.25 1e-9] && [near [dict get $figures vctrl_low_late] 1.18 1e-9]}
}
check "wide sampled high on one edge, the logic's count at the switch, no switch by the logic" {
    expr {[dict get $figures wide_high] == 1 && [dict get $figures wide_low] == 3 && [dict get $figures logic_switch] eq ""}
}
check "oscillator count over the last ten cycles against ten times the ratio" {
    expr {[near [dict get $figures cycles] 41.0 2e-3] && [near [dict get $figures count_error] 1.0 2e-3]}
}
fails "a switch too late for the run" {reference edges after closing} {
    closing::figures closed 10
}
set closing::ratio $saved_ratio

file copy -force [file join $cases closed_garbled.txt] [file join $folder garbled.txt]
fails "a garbled waveform" {holds 'nan'} {
    closing::figures garbled 4
}
fails "a missing waveform" {no data file} {
    closing::figures absent 4
}

finish
