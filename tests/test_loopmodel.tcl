#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib loopmodel.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases loopmodel]
set folder [file join [file dirname $here] build test_loopmodel]
file delete -force $folder

# flat band tables at 1.2 GHz, and a ring with a 5% half-range: code 0 runs 10 MHz fast
# (locks), code 1 80 MHz fast and code 2 80 MHz slow (both slip), code 3 40 MHz slow
set params [dict create f_ref 37.5e6 ring_lock_rel 0.05 pump_unit_a 12.5e-6 pump_offset_s 0 \
    pump_vlow 0.3 pump_vhigh 2.1 vpre 1.2 pre_r 5e3 pfd_reset_s 200e-12 pfd_wide_s 1e-9 \
    filter_r1 1e3 filter_c1 24e-12 filter_c2 0.05e-12 div_delay_s 300e-12 ok_s 0.3e-6 \
    pump_curve_v {0.3 0.4 2.0 2.1 2.2} pump_curve_up {1 1 1 0 0} pump_curve_dn {0 1 1 1 1}]
dict set params vco_f06 [lrepeat 32 1.12e9]
dict set params vco_f12 [lrepeat 32 1.2e9]
dict set params vco_f18 [lrepeat 32 1.28e9]
dict set params ring_f [concat 0.61e9 0.68e9 0.52e9 0.56e9 [lrepeat 28 0.6e9]]

# fb rate over the second half of a 3 us run with the detector off
proc fb_rate {name settings} {
    global folder params
    set setup [dict merge {mode preset run_time 3e-6 ref_start 0 release 1 ratio 2 band 0 trim 0 pump 0} $settings]
    loopmodel::run [file join $folder $name] $name [loopmodel::deck $params $setup]
    set edges [loopmodel::rising [loopmodel::read_events [file join $folder $name events.txt]] fb_d]
    set window [lmap edge $edges {expr {$edge > 1.5e-6 ? $edge : [continue]}}]
    return [expr {([llength $window] - 1) / ([lindex $window end] - [lindex $window 0])}]
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# divider ring
check "the ring inside its range locks to half the oscillator" {
    near [fb_rate ring_lock {trim 0}] [expr {1.2e9 / 32}] 1e-5
}
check "the ring 80 MHz fast slips at Adler's beat, f_inj / 2 + sqrt(delta^2 - L^2)" {
    set expected [expr {(0.6e9 + sqrt(80e6 ** 2 - (0.05 * 0.68e9) ** 2)) / 16}]
    near [fb_rate ring_fast {trim 1}] $expected 2e-3
}
check "the ring 80 MHz slow slips below half the oscillator" {
    set expected [expr {(0.6e9 - sqrt(80e6 ** 2 - (0.05 * 0.52e9) ** 2)) / 16}]
    near [fb_rate ring_slow {trim 2}] $expected 2e-3
}
check "with the oscillator off the ring runs free" {
    near [fb_rate ring_free {trim 1 vco_en 0}] [expr {0.68e9 / 16}] 1e-4
}

check "a ring trimmed 40 MHz slow slips and holds fb low, so vctrl runs away to the compliance" {
    loopmodel::step [file join $folder runaway] $params 0 3 0 2 0 4e-6
    set high [lindex [loopmodel::vctrl_range [file join $folder runaway vctrl.txt] 3.5e-6] 1]
    expr {$high > 2.0}
}
check "the same loop with the ring in range stays near vpre" {
    loopmodel::step [file join $folder no_runaway] $params 0 0 0 2 0 4e-6
    lassign [loopmodel::vctrl_range [file join $folder no_runaway vctrl.txt] 0] low high
    expr {$low > 1.15 && $high < 1.25}
}

# dividers
foreach {ratio count} {0 6 1 7 2 8} {
    check "ratio $ratio divides the locked ring by 2 x $count" {
        near [fb_rate divide$ratio [list ratio $ratio]] [expr {1.2e9 / (4.0 * $count)}] 1e-5
    }
}
check "sel high takes the oscillator into cml_div2" {
    near [fb_rate selector {sel 1}] [expr {1.2e9 / 16}] 1e-5
}
check "the counter misses the first edge after release, so its first rising output comes on edge M + 1" {
    set table [loopmodel::counter_states]
    set ok 1
    foreach {inputs count} {{0 0} 6 {0 1} 7 {1 0} 8} {
        set state 0
        set level 0
        set first ""
        for {set edge 1} {$edge <= 2 * $count} {incr edge} {
            regexp -line "^$state \\S+ $inputs -> (\\d+)\$" $table -> state
            regexp -line "^$state (\\d)s " $table -> new
            if {$new == 1 && $level == 0 && $first eq ""} {
                set first $edge
            }
            set level $new
        }
        set ok [expr {$ok && $first == $count + 1}]
    }
    set ok
}

# pump: the step's first pulse moves vctrl by Icp (fb - ref) / C1 with the small C2 and R1 here
proc first_step {name pump start_error} {
    global folder params
    set pairs [loopmodel::step [file join $folder $name] $params 0 0 $pump 2 $start_error 20e-9]
    lassign [measure_vctrl [file join $folder $name vctrl.txt]] first last
    return [expr {$last - 1.2}]
}
proc measure_vctrl {file} {
    set channel [open $file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return [list [lindex $rows 0 1] [lindex $rows end 1]]
}
check "fb late gives up pulses and vctrl rises by Icp (fb - ref) / C1" {
    set rise [first_step late 10 2e-9]
    near $rise [expr {11 * 12.5e-6 * 2e-9 / 24.05e-12}] 0.05
}
check "fb early gives dn pulses and vctrl falls" {
    set fall [first_step early 10 -2e-9]
    near $fall [expr {-11 * 12.5e-6 * 2e-9 / 24.05e-12}] 0.05
}
check "pump code 3 gives half the charge of code 7" {
    near [expr {[first_step code3 3 2e-9] / [first_step code7 7 2e-9]}] 0.5 0.03
}

check "a 20 ns first pulse at full current stops at the pump's compliance of 2.1 V" {
    set strong [dict merge $params {filter_r1 20e3 filter_c2 0.5e-12}]
    loopmodel::step [file join $folder compliance] $strong 0 0 15 2 20e-9 30e-9
    set high [lindex [loopmodel::vctrl_range [file join $folder compliance vctrl.txt] 0] 1]
    expr {$high > 2.0 && $high < 2.11}
}

check "an up current at half its share from 1.2 V on gives half the rise" {
    set halved [dict merge $params {pump_curve_v {0.3 1.19 1.2 2.2} pump_curve_up {1 1 0.5 0.5} pump_curve_dn {1 1 1 1}}]
    set pairs [loopmodel::step [file join $folder halved] $halved 0 0 10 2 2e-9 20e-9]
    lassign [measure_vctrl [file join $folder halved vctrl.txt]] first last
    near [expr {$last - 1.2}] [expr {0.5 * 11 * 12.5e-6 * 2e-9 / 24.05e-12}] 0.05
}
check "both currents at a fifth of their share leave a fifth of the fall" {
    set weak [dict merge $params {pump_curve_up {0.2 0.2 0.2 0.2 0.2} pump_curve_dn {0.2 0.2 0.2 0.2 0.2}}]
    set pairs [loopmodel::step [file join $folder weak] $weak 0 0 10 2 -2e-9 20e-9]
    lassign [measure_vctrl [file join $folder weak vctrl.txt]] first last
    near [expr {$last - 1.2}] [expr {-0.2 * 11 * 12.5e-6 * 2e-9 / 24.05e-12}] 0.05
}
fails "a pump curve short of 2.0 V fails" {not 0.4 to 2.0 V} {
    loopmodel::pump_curves [dict merge $params {pump_curve_v {0.3 0.4 1.8 1.9 1.95}}]
}
fails "a pump curve with a missing share fails" {entries for} {
    loopmodel::pump_curves [dict merge $params {pump_curve_up {1 1 1 0}}]
}
fails "a garbled pump curve fails" {not a level or share} {
    loopmodel::pump_curves [dict merge $params {pump_curve_dn {0 1 x 1 1}}]
}
fails "a pump curve without its levels fails" {pump_curve_v is missing} {
    loopmodel::pump_curves [dict remove $params pump_curve_v]
}

# parameters
fails "a missing parameter fails" {
    loopmodel::deck [dict remove $params ring_lock_rel] {mode preset run_time 1e-6 ref_start 0 release 1 ratio 2 band 0 trim 0 pump 0}
}
fails "a band table of 31 entries fails" {
    loopmodel::check [dict set params vco_f12 [lrepeat 31 1.2e9]]
}
fails "a garbled frequency fails" {
    loopmodel::check [dict set params ring_f [lreplace [dict get $params ring_f] 5 5 0.6GHz]]
}
fails "pump compliance upside down fails" {
    loopmodel::check [dict merge $params {pump_vlow 2.1 pump_vhigh 0.3}]
}

fails "ratio 3 is refused" {
    loopmodel::cold_start [file join $folder refused] $params 3
}
fails "a closing side other than early or late is refused" {
    loopmodel::closing [file join $folder refused] $params 0 worst
}

# event tables and lock time
check "events give rising edges and final levels" {
    set changes [loopmodel::read_events [file join $cases events_good.txt]]
    lassign [loopmodel::rising $changes fb_d] first second extra
    expr {$first == 3e-8 && $second == 5e-8 && $extra eq "" && [loopmodel::final $changes locked_d] eq "1"}
}
fails "a garbled event table fails" {
    loopmodel::read_events [file join $cases events_garbled.txt]
}
fails "a missing event file fails" {
    loopmodel::read_events [file join $cases no_such_events.txt]
}

# lock time from synthetic edges: errors of 300 ps and 150 ps before 1 us, then 20 ps
proc synthetic {errors locked_at} {
    set reference {}
    set feedback {}
    set k 0
    foreach error $errors {
        set edge [expr {0.2e-6 + $k * 0.1e-6}]
        lappend reference [list $edge 1] [list [expr {$edge + 0.05e-6}] 0]
        lappend feedback [list [expr {$edge + $error}] 1] [list [expr {$edge + $error + 0.05e-6}] 0]
        incr k
    }
    dict create ref_d [concat {{0 0}} $reference] fb_d [concat {{0 0}} $feedback] \
        pfd_en_d {{0 0} {0.1e-6 1}} error_d {{0 0}} locked_d [list {0 0} [list $locked_at 1]]
}
check "lock time is the later of locked and the last error over 100 ps, from the release" {
    set changes [synthetic {300e-12 20e-12 150e-12 20e-12 20e-12 20e-12} 0.3e-6]
    near [loopmodel::lock_time $changes 0.05e-6] 0.45 1e-9
}
check "the same errors in the other order give the later settling" {
    set changes [synthetic {150e-12 20e-12 300e-12 -20e-12 20e-12 20e-12} 0.3e-6]
    near [loopmodel::lock_time $changes 0.05e-6] 0.45 1e-9
}
check "a late locked flag sets the lock time" {
    set changes [synthetic {300e-12 20e-12 20e-12 20e-12 20e-12 20e-12} 0.65e-6]
    near [loopmodel::lock_time $changes 0.05e-6] 0.6 1e-9
}
fails "a negative error over 100 ps at the end fails" {
    loopmodel::lock_time [synthetic {20e-12 20e-12 -120e-12} 0.3e-6] 0.05e-6
}
fails "no locked flag fails" {
    set changes [synthetic {20e-12 20e-12 20e-12} 0.3e-6]
    dict set changes locked_d {{0 0}}
    loopmodel::lock_time $changes 0.05e-6
}
fails "cal_error fails" {
    set changes [synthetic {20e-12 20e-12 20e-12} 0.3e-6]
    dict set changes error_d {{0 0} {0.4e-6 1}}
    loopmodel::lock_time $changes 0.05e-6
}

# the fitted runs' start and plant with ngspice stood in for: C1 drifts 0.15 mV below its
# initial condition by the enable, vctrl sits 0.34 mV below C1 and 20 kOhm times the current
# drawn from vctrl lower, ref reaches the detector 97 ps after its event edge, and fb reaches
# it at 10.3 ns and every reference period after, whatever the loop does
set period [expr {1.0 / 37.5e6}]
proc edge_level {t edges} {
    foreach edge $edges {
        set x [expr {$t - $edge}]
        if {$x >= -50e-12 && $x <= 50e-12} {
            return [expr {0.6 + 0.6 * $x / 50e-12}]
        }
        if {$x > 50e-12 && $x < $::period / 2} {
            return 1.2
        }
    }
    return 0.0
}
proc stub_spice {folder name} {
    global period
    file mkdir $folder
    set setup $::last_setup
    lappend ::stub_runs $name
    set start [dict get $setup start]
    set c1 [expr {[dict get $start c1] - 0.15e-3}]
    set vctrl [expr {$c1 - 0.34e-3 - 20e3 * [dict get $start leak]}]
    set ref_events {}
    set ref_edges {}
    set fb_edges {}
    set first [expr {[dict get $setup ref_start] - $period * floor([dict get $setup ref_start] / $period)}]
    for {set k 0} {$first + $k * $period < [dict get $setup run_time]} {incr k} {
        lappend ref_events [expr {$first + $k * $period}]
        lappend ref_edges [expr {$first + $k * $period + 97e-12}]
        lappend fb_edges [expr {10.3e-9 + $k * $period}]
    }
    set channel [open [file join $folder events.txt] w]
    puts $channel "\n**** Results Data ****\n\nTime or Step\nref_d\n\n"
    puts $channel "0.000000000e+00    0s"
    foreach edge $ref_events {
        puts $channel [format "%.9e    1s" $edge]
        puts $channel [format "%.9e    0s" [expr {$edge + $period / 2}]]
    }
    puts $channel "\n**** Messages ****"
    close $channel
    set inputs [open [file join $folder pfd_inputs.txt] w]
    set state [open [file join $folder filter_state.txt] w]
    for {set n 0} {$n * 10e-12 <= [dict get $setup run_time]} {incr n} {
        set t [expr {$n * 10e-12}]
        puts $inputs [format "%.6e %.6e %.6e %.6e %.6e %.6e" $t [edge_level $t $ref_edges] $t [edge_level $t $fb_edges] $t $vctrl]
        puts $state [format "%.6e %.6e %.6e %.6e" $t [expr {0.5 * ($c1 + $vctrl)}] $t $c1]
    }
    close $inputs
    close $state
    return 1.0
}
rename loopmodel::deck loopmodel::real_deck
proc loopmodel::deck {params setup} {
    set ::last_setup $setup
    return [loopmodel::real_deck $params $setup]
}
rename loopmodel::run loopmodel::real_run
proc loopmodel::run {folder name text {kit_osdi {}}} {
    return [stub_spice $folder $name]
}
set cells [dict create header h.lib netlist n.spice stdcells s.spice vdd 1.2 vctrl_load 117e-15 max_step 200e-12 \
    nodeset "* no nodesets" options "rshunt=1e12" osdi {}]
set hybrid [dict create f_ref 37.5e6 ring_lock_rel 0.2753 div_delay_s 664e-12 vco_f06 [lrepeat 32 1.12e9] \
    vco_f12 [lrepeat 32 1.2e9] vco_f18 [lrepeat 32 1.29e9] ring_f [lrepeat 32 0.6e9]]
set target [dict create vctrl 1.18977 r1_mid 1.1907 c1 1.19168 f_offset 1.266e5]
set stub_runs {}
set curve {}
check "start: C1 is moved by its drift and the current by vctrl's drop, 78.5 nA, in two slices" {
    set curve [loopmodel::step [file join $folder stub] $hybrid 23 7 13 2 104.8e-12 [expr {10.25 * $period}] $cells $target]
    set final [dict get $last_setup start]
    expr {$stub_runs eq {slice slice step} && abs([dict get $final c1] - 1.19183) < 1e-8
        && abs([dict get $final leak] - 78.5e-9) < 1e-12 && [dict get $final f_offset] == 1.266e5}
}
check "start: the closed run holds the last slice's initial condition and current" {
    set deck [loopmodel::real_deck $hybrid $last_setup]
    expr {[regexp -line {^ileak vctrl 0 7\.850000e-08$} $deck] && [regexp {v\(xfilter\.c1_top\)=1\.19183} $deck]}
}
check "plant: the reference reaches the detector 104.8 ps ahead of fb, its path's 97 ps taken into account" {
    expr {[llength $curve] == 11 && abs([lindex $curve 0 1] - 104.8e-12) < 0.05e-12
        && abs([lindex $curve 10 1] - 104.8e-12) < 0.05e-12 && abs([lindex $curve 1 0] - $period) < 1e-13}
}
check "plant: fb early by 95.19 ps is planted as well" {
    set early [loopmodel::step [file join $folder stub] $hybrid 23 7 13 2 -95.19e-12 [expr {10.25 * $period}] $cells $target]
    expr {abs([lindex $early 0 1] + 95.19e-12) < 0.05e-12}
}
proc loopmodel::run {folder name text {kit_osdi {}}} {
    dict set ::last_setup start c1 1.0
    return [stub_spice $folder $name]
}
fails "start: a filter that does not follow its initial condition fails after five slices" {miss their start state .* after 5 slices} {
    loopmodel::step [file join $folder stub] $hybrid 23 7 13 2 104.8e-12 [expr {10.25 * $period}] $cells $target
}
rename loopmodel::run {}
rename loopmodel::real_run loopmodel::run
rename loopmodel::deck {}
rename loopmodel::real_deck loopmodel::deck

# run summaries
set summaries [file join $here cases model_summary]
check "a summary gives the closing error and vctrl's extremes" {
    set figures [loopmodel::summary [file join $summaries closing.summary] {closing_error_ps vctrl_low vctrl_high}]
    expr {[dict get $figures closing_error_ps] == 5005.0 && [dict get $figures vctrl_low] == 1.084
        && [dict get $figures vctrl_high] == 1.538}
}
fails "a summary without a figure asked for fails" {no number for vctrl_peak} {
    loopmodel::summary [file join $summaries closing.summary] {vctrl_peak}
}
fails "a garbled figure in a summary fails" {no number for vctrl_low} {
    loopmodel::summary [file join $summaries garbled.summary] {closing_error_ps vctrl_low}
}
fails "a missing summary fails" {no summary} {
    loopmodel::summary [file join $summaries cold.summary] {lock_us}
}

# log judgement
set stepped "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nOSDI(debug) Warning: source stepping failed\nNote: Transient op started\n"
check "stepping warnings pass where the transient operating point finished" {
    expr {[catch {loopmodel::judge_log slice "${stepped}Note: Transient op finished successfully\n" slice.log}] == 0}
}
fails "stepping warnings fail where the transient operating point did not finish" {gmin stepping failed} {
    loopmodel::judge_log slice $stepped slice.log
}
fails "a failure after a finished operating point still fails" {transient op failed} {
    loopmodel::judge_log slice "${stepped}Note: Transient op finished successfully\ndoAnalyses: transient op failed\n" slice.log
}
fails "an error line fails" {Error: no such} {loopmodel::judge_log step "Error: no such thing\n" step.log}

finish
