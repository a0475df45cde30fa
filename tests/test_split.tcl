#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib pll.tcl]
source [file join $root benches lib loopmodel.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib split.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases split]
set folder [file join $root build test_split]
file delete -force $folder
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# delays
check "divider delay is 0.3 ns after each input edge" {
    near [split::delay {0 1e-9 2e-9 3e-9} {0.3e-9 1.3e-9 2.3e-9}] 0.3e-9 1e-15
}
check "the same edges read the other way give 0.7 ns, not 0.3" {
    near [split::delay {0.3e-9 1.3e-9 2.3e-9} {1e-9 2e-9 3e-9}] 0.7e-9 1e-15
}
check "output edges before the first input edge are left out" {
    near [split::delay {1e-9 2e-9} {0.5e-9 1.2e-9 2.2e-9}] 0.2e-9 1e-15
}
fails "edges out of order fail" {order} {
    split::delay {0 2e-9 1e-9} {0.3e-9}
}
fails "no output edge after an input edge fails" {no delays} {
    split::delay {1e-9} {0.5e-9}
}
fails "a garbled edge fails" {not a number} {
    split::delay {0 abc} {0.3e-9}
}

# ring phase
check "ring delay of 0.4 ns at 1 GHz injection" {
    near [split::ring_delay {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.4e-9 2.4e-9 4.4e-9} 1e-9] 0.4e-9 1e-15
}
check "delays either side of an injected period stay on one branch" {
    near [split::ring_delay {0 1e-9 2e-9 3e-9 4e-9} {0.95e-9 3.05e-9} 1e-9] 1.0e-9 1e-15
}
fails "a zero injected period fails" {positive} {
    split::ring_delay {0 1e-9} {0.4e-9} 0
}

# oscillator load factor
set line_curve [fit::quadratic {0.6 1.2 1.8} {1.1e9 1.2e9 1.3e9}]
check "1% fast at 0.6 and 1.8 V gives a load factor of 1.01" {
    near [split::load_factor $line_curve {0.6 1.8} {1.111e9 1.313e9}] 1.01 1e-9
}
check "the levels stay paired with their frequencies" {
    expr {![near [split::load_factor $line_curve {1.8 0.6} {1.111e9 1.313e9}] 1.01 1e-3]}
}
fails "two levels against one frequency fail" {levels against} {
    split::load_factor $line_curve {0.6 1.8} {1.111e9}
}
fails "a garbled frequency fails" {not a number} {
    split::load_factor $line_curve {0.6 1.8} {1.111e9 x}
}

# phase errors and run S figures
set reference {}
set feedback {}
set expected {}
for {set k 0} {$k < 25} {incr k} {
    set error [expr {$k == 0 ? 1.25e-9 : ($k == 3 ? -90e-12 : ($k == 12 ? 60e-12 : ($k == 20 ? -30e-12 : ($k == 23 ? 20e-12 : 5e-12))))}]
    lappend reference [expr {100e-9 + $k * 26.6667e-9}]
    lappend feedback [expr {100e-9 + $k * 26.6667e-9 + $error}]
    lappend expected $error
}
check "fb 1.25 ns late gives a positive start error of 1250 ps" {
    lassign [split::errors $reference $feedback 99e-9] edges errors
    set figures [split::settling $errors]
    expr {[llength $edges] == 25 && [near [dict get $figures start_error_ps] 1250 1e-3] && [lindex $errors 0] > 0}
}
check "settling takes the worst of the ten before the last ten (60 ps at edge 12, not 90 at edge 3)" {
    lassign [split::errors $reference $feedback 0] edges errors
    near [dict get [split::settling $errors] settle_error_ps] 60 1e-3
}
check "the last ten take -30 ps over 20 ps, by magnitude" {
    lassign [split::errors $reference $feedback 0] edges errors
    near [dict get [split::settling $errors] last_error_ps] 30 1e-3
}
check "the same worst with the two values in the other order" {
    set swapped [lreplace [lreplace $expected 20 20 20e-12] 23 23 -30e-12]
    near [dict get [split::settling $swapped] last_error_ps] 30 1e-3
}
check "edges before the start are not counted" {
    lassign [split::errors $reference $feedback 110e-9] edges errors
    expr {[llength $edges] == 24 && [near [lindex $errors 0] 5e-12 1e-16]}
}
fails "twenty edges are too few for run S" {21 needed} {
    split::settling [lrange $expected 0 19]
}
fails "no feedback edge fails" {no feedback} {
    split::errors $reference {} 0
}

# run T figures from a wave file: ref at 37.5 MHz with 100 ps edges, fb 80 ps late and 6 ps
# less each cycle down to 20 ps, the
# oscillator at a given rate, 1 mA from vdd, 2 mA from vddh, 0.5 mA at 1.0 V into the ring
proc square {phase period} {
    set rise [expr {($phase - 0.1) * $period / 100e-12}]
    set fall [expr {($phase - 0.6) * $period / 100e-12}]
    return [expr {1.2 * (min(1.0, max(0.0, $rise + 0.5)) - min(1.0, max(0.0, $fall + 0.5)))}]
}

proc ten_wave {file f_osc} {
    set period [expr {1.0 / 37.5e6}]
    set channel [open $file w]
    set step 20e-12
    for {set k 0} {$k <= 17000} {incr k} {
        set t [expr {$k * $step}]
        set cycle [expr {int(floor($t / $period))}]
        set phase [expr {$t / $period - $cycle}]
        set ref [square $phase $period]
        set late [expr {max(20e-12, 80e-12 - 6e-12 * $cycle)}]
        set fb [square [expr {($t - $late) / $period - floor(($t - $late) / $period)}] $period]
        set osc [expr {sin(2.0 * acos(-1) * $f_osc * $t + 0.3)}]
        puts $channel [join [list $t $ref $t $fb $t $osc $t 1.21 $t -1e-3 $t -2e-3 $t 0.5e-3 $t 1.0]]
    }
    close $channel
}
ten_wave [file join $folder ten.txt] 1.2e9
ten_wave [file join $folder ten_fast.txt] 1.212e9
check "run T: 80 ps at the first of 13 edges, then 6 ps less at each of the ten after it" {
    set errors [dict get [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32] errors]
    expr {[llength $errors] == 11 && [near [lindex $errors 0] 80e-12 0.1e-12] && [near [lindex $errors 1] 74e-12 0.1e-12]
        && [near [lindex $errors 10] 20e-12 0.1e-12] && [near [dict get [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32] start_error_ps] 80 0.1]}
}
check "run T: counted between reference edges, 1.2 GHz gives exactly 320 cycles, 32 a cycle" {
    set figures [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32]
    expr {[dict get $figures count_error] < 1e-4 && [near [lindex [dict get $figures cycles] 1] 32 1e-4]
        && [lindex [dict get $figures cycles] 0] == 0.0}
}
check "run T: 1% fast gives a count error of 3.2, not the 3.14 of the fb edges" {
    near [dict get [split::ten_figures [file join $folder ten_fast.txt] 1.2 2.5 32] count_error] 3.2 1e-3
}
check "run T: reference edges before the start are left out" {
    set figures [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 20e-9]
    expr {[llength [dict get $figures reference]] == 11 && [near [dict get $figures start_error_ps] 74 0.1]}
}
fails "run T: fewer than eleven edges from the start fail" {3 reference edges in run T, 11 needed} {
    split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 260e-9
}
check "run T: power 1.2 x 1 + 2.5 x 2 mW, ring 0.5 mW" {
    set figures [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32]
    expr {[near [dict get $figures power_mw] 6.2 1e-6] && [near [dict get $figures ilfd_ring_mw] 0.5 1e-6]}
}

# the same wave with 5 mA from vdd and 3 mA into the ring outside the ten judged reference cycles
set plain [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32]
set window_start [lindex [dict get $plain reference] 0]
set window_end [lindex [dict get $plain reference] 10]
set input [open [file join $folder ten.txt]]
set output [open [file join $folder ten_edges.txt] w]
while {[gets $input line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    set t [lindex $fields 0]
    if {$t < $window_start || $t > $window_end} {
        lset fields 9 -5e-3
        lset fields 13 3e-3
    }
    puts $output [join $fields]
}
close $input
close $output
check "run T: currents that change at the window's edges leave power and ring power as inside it" {
    set figures [split::ten_figures [file join $folder ten_edges.txt] 1.2 2.5 32]
    expr {[near [dict get $figures power_mw] 6.2 0.02] && [near [dict get $figures ilfd_ring_mw] 0.5 0.01]}
}
fails "run T: a missing wave file fails" {no data file} {
    split::ten_figures [file join $folder missing.txt] 1.2 2.5 32
}
fails "run T: a short line fails" {fields} {
    split::ten_figures [file join $cases ten_short_line.txt] 1.2 2.5 32
}
fails "run T: a garbled value fails" {holds} {
    split::ten_figures [file join $cases ten_garbled.txt] 1.2 2.5 32
}

# the oscillator's rate before the detector is enabled
check "run T: the oscillator runs at 1.2 GHz between 20 and 50 ns" {
    near [dict get [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 0.0 {20e-9 50e-9}] start_frequency_hz] 1.2e9 2e3
}
check "run T: and at 1.212 GHz in the 1% fast wave, not 1.2" {
    near [dict get [split::ten_figures [file join $folder ten_fast.txt] 1.2 2.5 32 0.0 {20e-9 50e-9}] start_frequency_hz] 1.212e9 2e3
}
check "run T: no free window gives no start rate" {
    expr {![dict exists [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32] start_frequency_hz]}
}
fails "run T: a window of 5 ns holds too few periods" {10 needed} {
    split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 0.0 {20e-9 25e-9}
}
fails "run T: a window with one end fails" {start and an end} {
    split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 0.0 {20e-9}
}
check "eleven edges 1 ns apart give 1 GHz" {
    near [split::rate [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$k * 1e-9}}] 0 11e-9] 1e9 1e-3
}
fails "a garbled edge gives no rate" {not a number} {
    split::rate {0 1e-9 x 3e-9} 0 4e-9
}

# the oscillator's lag behind a vctrl step at 16 ns: 1.2 GHz before it and an exponential
# approach to 1.2084 GHz after it, edges found by Newton's method on the phase
proc step_edges {tau rise} {
    set f0 1.2e9
    set f1 [expr {1.2e9 + $rise}]
    set edges {}
    set t 0.0
    for {set n 1} {$n < 50} {incr n} {
        for {set i 0} {$i < 30} {incr i} {
            if {$t <= 16e-9} {
                set cycles [expr {$f0 * $t}]
                set f $f0
            } else {
                set x [expr {$t - 16e-9}]
                set cycles [expr {$f0 * 16e-9 + $f1 * $x - ($f1 - $f0) * $tau * (1.0 - exp(-$x / $tau))}]
                set f [expr {$f1 - ($f1 - $f0) * exp(-$x / $tau)}]
            }
            set t [expr {$t - ($cycles - $n) / $f}]
        }
        lappend edges $t
    }
    return $edges
}
check "lag: a 3 ns approach reads 3 ns, less the drive's 0.1 ns" {
    near [split::lag [step_edges 3e-9 8.4e6] 6e-9 16e-9 22e-9 8.4e6 0.1e-9] 2.9e-9 0.03e-9
}
check "lag: a 6 ns approach reads twice as long" {
    near [split::lag [step_edges 6e-9 8.4e6] 6e-9 16e-9 22e-9 8.4e6 0.0] 6e-9 0.03e-9
}
check "lag: a step down reads the same lag" {
    near [split::lag [step_edges 3e-9 -8.4e6] 6e-9 16e-9 22e-9 -8.4e6 0.0] 3e-9 0.03e-9
}
check "lag: an oscillator that ends 10% above the model's gain reads a shorter lag" {
    expr {[split::lag [step_edges 3e-9 9.24e6] 6e-9 16e-9 22e-9 8.4e6 0.0] < 2.5e-9}
}
check "lag: an oscillator that leads the model reads none" {
    expr {[split::lag [step_edges 0.5e-9 12e6] 6e-9 16e-9 22e-9 8.4e6 0.0] == 0.0}
}
fails "lag: a step of the wrong sign is refused" {no lag fits} {
    split::lag [step_edges 3e-9 -8.4e6] 6e-9 16e-9 22e-9 8.4e6 0.0
}
fails "lag: no step is refused" {too small to time} {
    split::lag [step_edges 3e-9 0.0] 6e-9 16e-9 22e-9 0.0 0.0
}
fails "lag: a garbled edge is refused" {not a number} {
    split::lag [lreplace [step_edges 3e-9 8.4e6] 20 20 x] 6e-9 16e-9 22e-9 8.4e6 0.0
}
fails "lag: too few edges before the step are refused" {10 needed} {
    split::lag [step_edges 3e-9 8.4e6] 12e-9 16e-9 24e-9 8.4e6 0.0
}
fails "lag: edges that end inside the window are refused" {end before the window} {
    split::lag [lrange [step_edges 3e-9 8.4e6] 0 30] 6e-9 16e-9 22e-9 8.4e6 0.0
}
# the same approach written as the step run's wave, at 5 ps a point
proc step_wave {file tau} {
    set channel [open $file w]
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 5e-12}]
        if {$t <= 16e-9} {
            set cycles [expr {1.2e9 * $t}]
        } else {
            set x [expr {$t - 16e-9}]
            set cycles [expr {1.2e9 * 16e-9 + 1.2084e9 * $x - 8.4e6 * $tau * (1.0 - exp(-$x / $tau))}]
        }
        puts $channel [format "%.6e %.6e" $t [expr {sin(2.0 * $fit::pi * $cycles)}]]
    }
    close $channel
    return $file
}
set step_curve [list [expr {1.2e9 - 1.4e8 * 1.2}] 1.4e8 0.0]
check "step lag: a 3 ns approach through 1 kOhm into 100 fF reads 2.9 ns" {
    near [split::step_lag [step_wave [file join $folder step_3ns.txt] 3e-9] $step_curve 100e-15] 2.9e-9 0.03e-9
}
check "step lag: a 6 ns approach reads 5.9 ns" {
    near [split::step_lag [step_wave [file join $folder step_6ns.txt] 6e-9] $step_curve 100e-15] 5.9e-9 0.03e-9
}
check "step lag: a curve with twice the gain reads a longer lag" {
    expr {[split::step_lag [file join $folder step_3ns.txt] [list 9.6e8 2.8e8 0.0] 100e-15] > 6e-9}
}
fails "step lag: a missing wave fails" {no data file} {
    split::step_lag [file join $folder no_step.txt] $step_curve 100e-15
}
fails "step lag: a garbled input capacitance fails" {not a number} {
    split::step_lag [file join $folder step_3ns.txt] $step_curve 1e-13x
}
fails "step lag: a negative input capacitance fails" {must be positive} {
    split::step_lag [file join $folder step_3ns.txt] $step_curve -100e-15
}
check "the step's pulse and run are the ones the oscillator deck takes" {
    expr {[split::step_pulse] eq "0 0.06 16n 20p 20p 1 2"
        && [split::step_control lag.txt] eq {{tran 5p 40n 0 10p} {wrdata lag.txt v(outp)-v(outn)}}}
}

check "the oscillator deck without the step is the deck of the three levels alone" {
    set deck [split::oscillator_deck 23]
    expr {[regexp -line {^vvctrl vctrl_source 0 dc 1.2 ac 1$} $deck] && ![regexp {vstep} $deck] && ![regexp {oscillator_step} $deck]}
}
check "the oscillator deck steps vctrl by 60 mV at 16 ns in a fourth run alone" {
    set deck [split::oscillator_deck 23 1]
    set step [string first "alter @vstep\[pulse\] = \[ 0 0.06 16n 20p 20p 1 2 \]" $deck]
    expr {$step > [string first "wrdata oscillator_1.8.txt" $deck] && [regexp -line {^vstep vctrl_source vctrl_base pulse\(0 0 16n } $deck]
        && [regexp -line {^tran 5p 40n 0 10p$} $deck] && [regexp -line {^wrdata oscillator_step.txt v\(outp\)-v\(outn\)$} $deck]}
}
check "the lag goes to the model's oscillator" {
    set params [split::parameters 37.5e6 23 8 {0.6 1.1e9 1.2 1.2e9 1.8 1.3e9 lag 6.1e-9} 0.6e9 {div_delay_s 6e-10 ring_lock_rel 0.3}]
    expr {[dict get $params vco_tau] == 6.1e-9}
}

# the leak's equivalent offset
check "80.4 nA drawn over 26.67 ns against 150 uA is 14.29 ps with fb late" {
    near [split::leak_offset 80.4e-9 [expr {1.0 / 37.5e6}] 150e-6] 14.293e-12 0.005e-12
}
check "a current fed into vctrl gives fb early, and twice the pump current half the offset" {
    expr {[near [split::leak_offset -80.4e-9 [expr {1.0 / 37.5e6}] 150e-6] -14.293e-12 0.005e-12]
        && [near [split::leak_offset 80.4e-9 [expr {1.0 / 37.5e6}] 300e-6] 7.147e-12 0.005e-12]}
}
fails "a garbled leak fails" {not a number} {split::leak_offset 80.4nA 2.6667e-8 150e-6}
fails "no pump current fails" {must be positive} {split::leak_offset 80.4e-9 2.6667e-8 0}

# values that ngspice prints
check "input capacitance read as printed" {
    near [split::read_value [file join $cases input_good.txt] input_c] 1.17e-13 1e-18
}
fails "a nan capacitance fails" {not a number} {
    split::read_value [file join $cases input_garbled.txt] input_c
}
fails "a missing print file fails" {no file} {
    split::read_value [file join $cases none.txt] input_c
}
fails "another name is not taken" {gives no} {
    split::read_value [file join $cases input_good.txt] output_c
}

# parameters
check "the fits fill every band and trim entry" {
    set params [split::parameters 37.5e6 23 8 {0.6 1.1e9 1.2 1.2e9 1.8 1.3e9} 0.6e9 {div_delay_s 6e-10 ring_lock_rel 0.3}]
    expr {[llength [dict get $params vco_f12]] == 32 && [lindex [dict get $params vco_f18] 31] == 1.3e9
        && [lindex [dict get $params ring_f] 0] == 0.6e9}
}
fails "a negative oscillator frequency fails" {positive} {
    split::parameters 37.5e6 23 8 {0.6 -1.1e9 1.2 1.2e9 1.8 1.3e9} 0.6e9 {div_delay_s 6e-10 ring_lock_rel 0.3}
}

# preset for run T
set f105 [expr {1.01 * [fit::polynomial $line_curve 1.05]}]
set f135 [expr {1.01 * [fit::polynomial $line_curve 1.35]}]
check "1% fast when loaded puts 1.2 GHz at 1.12871 V" {
    near [split::preset_level $line_curve {1.05 1.35} [list $f105 $f135] 1.2e9] 1.128713 1e-5
}
check "the same preset with the levels in the other order" {
    near [split::preset_level $line_curve {1.35 1.05} [list $f135 $f105] 1.2e9] 1.128713 1e-5
}
check "a load ratio that changes with vctrl moves the preset" {
    set f135_slow [expr {1.00 * [fit::polynomial $line_curve 1.35]}]
    expr {![near [split::preset_level $line_curve {1.05 1.35} [list $f105 $f135_slow] 1.2e9] 1.128713 1e-3]}
}
fails "a target out of reach fails" {does not reach} {
    split::preset_level $line_curve {1.05 1.35} [list $f105 $f135] 2.0e9
}
fails "one loaded level fails" {two loaded levels} {
    split::preset_level $line_curve {1.05} [list $f105] 1.2e9
}
fails "a garbled loaded frequency fails" {not a number} {
    split::preset_level $line_curve {1.05 1.35} [list $f105 nan] 1.2e9
}

# the loop model with transistor cells
set cells [dict create header h.lib netlist n.spice stdcells s.spice vdd 1.14 vctrl_load 117e-15 max_step 200e-12 \
    nodeset "* no nodesets" options "rshunt=1e8" osdi {}]
set model [dict create f_ref 37.5e6 ring_lock_rel 0.3 div_delay_s 6e-10 vco_f06 [lrepeat 32 1.1e9] \
    vco_f12 [lrepeat 32 1.2e9] vco_f18 [lrepeat 32 1.3e9] ring_f [lrepeat 32 0.6e9]]
set setup [dict create mode preset ratio 2 band 23 trim 8 pump 5 run_time 1e-6 ref_start 100e-9 release 97e-9 cells $cells]
check "the hybrid deck places the four cells and no behavioural pump or filter" {
    set deck [loopmodel::deck $model $setup]
    expr {[regexp -line {^xpfd vdd 0 ref fb pfd_enable up upb dn dnb wide pfd$} $deck]
        && [regexp -line {^xpump vddh vdd 0 up upb dn dnb icp c0 c1 c2 c3 pre vpre vctrl charge_pump$} $deck]
        && [regexp -line {^xfilter vctrl 0 loop_filter$} $deck] && [regexp -line {^xbias } $deck]
        && ![regexp -line {^bpump } $deck] && ![regexp -line {^r1 } $deck] && ![regexp {\.ic } $deck]}
}
check "pump code 5 sets c0 and c2" {
    set deck [loopmodel::deck $model $setup]
    expr {[regexp -line "^vc0 c0 0 \\{vdd\\}$" $deck] && [regexp -line {^vc1 c1 0 0$} $deck]
        && [regexp -line "^vc2 c2 0 \\{vdd\\}$" $deck] && [regexp -line {^vc3 c3 0 0$} $deck]}
}
check "pre falls and the detector is enabled at the release" {
    set deck [loopmodel::deck $model $setup]
    expr {[regexp -line {^vsource_pre source_pre 0 pwl\(0 \{vdd\} 9.700000000e-08 \{vdd\} 9.710000000e-08 0\)$} $deck]
        && [regexp -line {^vsource_pfd_en source_pfd_en 0 pwl\(0 0 9.700000000e-08 0 9.710000000e-08 \{vdd\}\)$} $deck]}
}
check "the bridges into the kit buffers switch to the corner's vdd" {
    regexp {dac_bridge\(out_low=0 out_high=1.14 } [loopmodel::deck $model $setup]
}
fails "a cold deck with transistor cells fails" {preset decks only} {
    loopmodel::deck $model [dict merge $setup {mode cold}]
}
fails "transistor cells without a vctrl load fail" {need vctrl_load} {
    loopmodel::deck $model [dict replace $setup cells [dict remove $cells vctrl_load]]
}
fails "the hybrid deck still needs the divider delay" {div_delay_s is missing} {
    loopmodel::deck [dict remove $model div_delay_s] $setup
}
set state [dict create vctrl 1.18308 r1_mid 1.18411 c1 1.18502 f_offset -1.38e5]
check "a start from a given state holds pre low and sets vctrl, r1_mid and C1 there, each its own" {
    set deck [loopmodel::deck $model [dict merge $setup [list start $state]]]
    expr {[regexp -line {^vsource_pre source_pre 0 0$} $deck]
        && [regexp -line {^\.ic v\(vctrl\)=1\.183080+e\+00 v\(xfilter\.r1_mid\)=1\.184110+e\+00 v\(xfilter\.c1_top\)=1\.185020+e\+00$} $deck]}
}
check "a start from a given state gives the oscillator its offset and the filter the whole deck's shunts" {
    set deck [loopmodel::deck $model [dict merge $setup [list start $state]]]
    expr {[regexp {\+[^\n]* f_offset=-1\.380000+e\+05} $deck] && [regexp -line {^rshunt_vctrl vctrl 0 1e8$} $deck]
        && [regexp -line {^rshunt_xfilter_r1_mid xfilter\.r1_mid 0 1e8$} $deck]
        && [regexp -line {^rshunt_xfilter_c1_top xfilter\.c1_top 0 1e8$} $deck]}
}
check "without a start state the oscillator keeps no offset and the filter no extra shunt or current" {
    set deck [loopmodel::deck $model $setup]
    expr {![regexp {f_offset} $deck] && ![regexp -line {^rshunt_} $deck] && ![regexp -line {^ileak } $deck]}
}
check "a start state's current is drawn from vctrl" {
    regexp -line {^ileak vctrl 0 8\.040000e-08$} [loopmodel::deck $model [dict merge $setup [list start [dict merge $state {leak 80.4e-9}]]]]
}
check "the hybrid deck writes the filter's inner nodes beside the detector's inputs" {
    set deck [loopmodel::deck $model $setup]
    expr {[regexp -line {^wrdata pfd_inputs\.txt v\(ref\) v\(fb\) v\(vctrl\)$} $deck]
        && [regexp -line {^wrdata filter_state\.txt v\(xfilter\.r1_mid\) v\(xfilter\.c1_top\)$} $deck]}
}
fails "a start from a given state without transistor cells fails" {needs the transistor cells} {
    loopmodel::step [file join $folder step] $model 23 8 5 2 50e-12 300e-9 "" $state
}
fails "a start state without an offset fails" {no number for f_offset} {
    loopmodel::step [file join $folder step] $model 23 8 5 2 50e-12 300e-9 $cells [dict remove $state f_offset]
}

# the fitted run from run T's start, with the loop model stood in for by a stub
set pll::header [file join $folder tt.header]
set channel [open $pll::header w]
puts $channel ".param vdd = 1.2"
close $channel
set ::env(PDK_ROOT) [file join $folder pdk]
rename loopmodel::step loopmodel::real_step
proc loopmodel::step {folder params band trim pump ratio start_error run_time cells start} {
    set ::model_call [list $band $trim $pump $ratio $start_error $run_time [dict get $cells vctrl_load] $start]
    file mkdir $folder
    set channel [open [file join $folder step.summary] w]
    puts $channel "ngspice_s = 30.0\nslices = 3\nvctrl_miss_mv = -0.125\nleak_na = 80.4"
    close $channel
    set curve {}
    for {set k 0} {$k / 37.5e6 <= $run_time} {incr k} {
        lappend curve [list [expr {$k / 37.5e6}] [expr {55e-12 * exp(-$k / 3.0)}]]
    }
    return $curve
}
set head [dict merge $state {start_error_ps 55.4 start_frequency_hz 1.1999e9}]
check "the fitted run takes run T's codes, ratio, start error, filter state, offset and eleven edges" {
    set curve [split::fitted_run [file join $folder same] $model 23 8 10 $head 11 117.5e-15]
    lassign $model_call band trim pump ratio start run_time load given
    expr {[llength [dict get $curve errors]] == 11 && [near [lindex [dict get $curve errors] 3] [expr {55e-12 * exp(-1.0)}] 1e-18]
        && [near [lindex [dict get $curve reference] 1] [expr {1.0 / 37.5e6}] 1e-15]
        && $band == 23 && $trim == 8 && $pump == 10 && $ratio == 2
        && [near $start 55.4e-12 1e-20] && abs($run_time - 10.25 / 37.5e6) < 1e-15 && $load == 117.5e-15
        && [dict get $given vctrl] == 1.18308 && [dict get $given r1_mid] == 1.18411 && [dict get $given c1] == 1.18502
        && [dict get $given f_offset] == -1.38e5 && ![dict exists $given start_error_ps]
        && [dict get $curve vctrl_miss_mv] == -0.125 && [dict get $curve leak_na] == 80.4}
}
proc loopmodel::step {folder params band trim pump ratio start_error run_time cells start} {
    return [lrepeat 10 {0.0 0.0}]
}
fails "a fitted run one edge short is refused" {10 reference edges against 11} {
    split::fitted_run [file join $folder same] $model 23 8 10 $head 11 117.5e-15
}
proc loopmodel::step {folder params band trim pump ratio start_error run_time cells start} {
    file delete [file join $folder step.summary]
    return [lrepeat 11 {0.0 0.0}]
}
fails "a fitted run that leaves no summary is refused" {no file} {
    split::fitted_run [file join $folder same] $model 23 8 10 $head 11 117.5e-15
}
rename loopmodel::step {}
rename loopmodel::real_step loopmodel::step

# chain decks: one run each
check "the direct run holds sel high and stops at 15.5 ns" {
    set deck [split::chain_deck 23 7 direct 1.04]
    expr {[regexp -line {^vsource_sel source_sel 0 1.2$} $deck] && [regexp -line {^vvctrl vctrl_source 0 1.04$} $deck]
        && [regexp -line {^tran 5p 15.5e-9 0 10p$} $deck]
        && [regexp -line {^wrdata chain_direct.txt v\(outp\)-v\(outn\) v\(half\) v\(fb\)$} $deck]
        && [llength [regexp -all -inline -line {^tran } $deck]] == 1}
}
check "a lock run holds sel low at its own level for 40 ns" {
    set deck [split::chain_deck 23 7 high 1.34]
    expr {[regexp -line {^vsource_sel source_sel 0 0$} $deck] && [regexp -line {^vvctrl vctrl_source 0 1.34$} $deck]
        && [regexp -line {^tran 5p 40e-9 0 10p$} $deck] && [regexp -line {^wrdata chain_high.txt v\(outp\)-v\(outn\) v\(fbp\)$} $deck]
        && ![regexp {alter } $deck]}
}
fails "an unknown chain run fails" {unknown chain run} {
    split::chain_deck 23 7 middle 1.2
}

# chain figures from waves with known edges: rising crossings of a 1.2 V square at edge + k period
proc train {t edge period} {
    set x [expr {fmod($t - $edge + 1000 * $period, $period)}]
    set ramp 20e-12
    if {$x < $ramp} {
        return [expr {0.6 + 0.6 * $x / $ramp}]
    } elseif {$x > $period - $ramp} {
        return [expr {0.6 - 0.6 * ($period - $x) / $ramp}]
    } elseif {abs($x - $period / 2.0) < $ramp} {
        return [expr {0.6 - 0.6 * ($x - $period / 2.0) / $ramp}]
    }
    return [expr {$x < $period / 2.0 ? 1.2 : 0.0}]
}

# oscillator at 1.2 GHz, half 150 ps after every second rising edge, fb 250 ps after every eighth half edge
proc direct_wave {file} {
    set period [expr {1.0 / 1.2e9}]
    set channel [open $file w]
    for {set k 0} {$k <= 3200} {incr k} {
        set t [expr {$k * 5e-12}]
        set osc [expr {sin(2.0 * acos(-1) * ($t - 0.1e-9) / $period)}]
        set half [train $t [expr {0.1e-9 + 150e-12}] [expr {2.0 * $period}]]
        set fb [train $t [expr {0.1e-9 + 150e-12 + 250e-12 + 8 * $period}] [expr {16.0 * $period}]]
        puts $channel [join [list $t $osc $t $half $t $fb]]
    }
    close $channel
}

# injected oscillator and the ring's tap a given delay after every second rising edge
proc lock_wave {file f_injected delay {ring_ratio 0.5}} {
    set channel [open $file w]
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 5e-12}]
        set osc [expr {sin(2.0 * acos(-1) * $f_injected * $t)}]
        puts $channel [join [list $t $osc $t [train $t $delay [expr {1.0 / ($ring_ratio * $f_injected)}]]]]
    }
    close $channel
}
direct_wave [file join $folder chain_direct.txt]
lock_wave [file join $folder chain_low.txt] 1.18e9 560e-12
lock_wave [file join $folder chain_high.txt] 1.22e9 520e-12
lock_wave [file join $folder chain_loose.txt] 1.22e9 520e-12 0.505
set lock_files [list [file join $folder chain_low.txt] [file join $folder chain_high.txt]]
check "divider delay of 150 ps and 250 ps gives 400 ps" {
    set chain [split::chain [file join $folder chain_direct.txt] $lock_files {1.0 1.3} 0.6e9]
    near [dict get $chain div_delay_s] 400e-12 0.05e-12
}
check "the injected rates stay with their levels" {
    set chain [split::chain [file join $folder chain_direct.txt] $lock_files {1.0 1.3} 0.6e9]
    expr {[dict get $chain levels] eq {1.0 1.3} && [near [lindex [dict get $chain injected] 0] 1.18e9 1e3]
        && [near [lindex [dict get $chain injected] 1] 1.22e9 1e3] && [dict get $chain ring_lock_rel] > 0}
}
fails "a ring 1% off half the injected rate is not locked" {not locked} {
    split::chain [file join $folder chain_direct.txt] [list [file join $folder chain_low.txt] [file join $folder chain_loose.txt]] \
        {1.0 1.3} 0.6e9
}
fails "one lock run is too few" {two lock runs needed} {
    split::chain [file join $folder chain_direct.txt] [lrange $lock_files 0 0] {1.0} 0.6e9
}
fails "a missing direct wave fails" {no data file} {
    split::chain [file join $folder none.txt] $lock_files {1.0 1.3} 0.6e9
}

# run T's head: the start that the fitted run takes before run T has ended, with r1_mid rising
# and C1 falling so that the columns can't be swapped
set head [open [file join $folder ten_head.txt] w]
set whole [open [file join $folder ten.txt]]
while {[gets $whole line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    set t [lindex $fields 0]
    if {$t > 30e-9} break
    puts $head [join [concat [lrange $fields 0 7] $t [expr {1.2 + $t * 1e6}] $t [expr {1.2 - $t * 1e6}]]]
}
close $whole
close $head
set flat {1.19e9 0.0 0.0}
check "run T's head gives the start error and rate of the whole wave" {
    set start [split::ten_start [file join $folder ten_head.txt] 1.2 0.0 {5e-9 25e-9} 20e-9 $flat]
    set whole [split::ten_figures [file join $folder ten.txt] 1.2 2.5 32 0.0 {5e-9 25e-9}]
    expr {[near [dict get $start start_error_ps] 80 0.1] && [dict get $start start_error_ps] == [dict get $whole start_error_ps]
        && [near [dict get $start start_frequency_hz] 1.2e9 2e3]
        && [dict get $start start_frequency_hz] == [dict get $whole start_frequency_hz]}
}
check "run T's head gives vctrl, r1_mid and C1 at the enable, each from its own column" {
    set start [split::ten_start [file join $folder ten_head.txt] 1.2 0.0 {5e-9 25e-9} 20e-9 $flat]
    expr {[near [dict get $start vctrl] 1.21 1e-9] && [near [dict get $start r1_mid] 1.22 1e-9] && [near [dict get $start c1] 1.18 1e-9]}
}
check "run T's head gives the oscillator 10 MHz above a model that runs at 1.19 GHz" {
    near [dict get [split::ten_start [file join $folder ten_head.txt] 1.2 0.0 {5e-9 25e-9} 20e-9 $flat] f_offset] 10e6 2e3
}
check "run T's head from a later start takes the later edge" {
    near [dict get [split::ten_start [file join $folder ten_head.txt] 1.2 20e-9 {5e-9 25e-9} 20e-9 $flat] start_error_ps] 74 0.1
}
fails "run T's head without a free window fails" {start and an end} {
    split::ten_start [file join $folder ten_head.txt] 1.2 0.0 {5e-9} 20e-9 $flat
}
fails "an enable after the head's end fails" {outside the waveform} {
    split::ten_start [file join $folder ten_head.txt] 1.2 0.0 {5e-9 25e-9} 40e-9 $flat
}
fails "a missing head wave fails" {no data file} {
    split::ten_start [file join $folder none.txt] 1.2 0.0 {5e-9 25e-9} 20e-9 $flat
}
fails "a garbled head wave fails" {fields} {
    split::ten_start [file join $cases ten_short_line.txt] 1.2 0.0 {5e-9 25e-9} 20e-9 $flat
}
check "run T writes its head with the filter's inner nodes and then the mark, before it runs on to its end" {
    set deck [split::ten_deck 23 7 13 1.19202 100e-12]
    set head [string first "wrdata ten_head.txt v(ref) v(fb) v(outp)-v(outn) v(vctrl) v(xfilter.r1_mid) v(xfilter.c1_top)\n" $deck]
    set mark [string first "print ten_head_end > ten_head_done.txt\n" $deck]
    set end [string first "stop when time > \$&ten_end\n" $deck]
    set whole [string first "wrdata ten.txt " $deck]
    expr {$head > [string first "stop when time > \$&ten_head_end\n" $deck] && $mark > $head && $end > $mark && $whole > $end
        && [regexp -line {^let ten_head_end = ten_ref_at \+ 2n$} $deck]}
}
check "run T places the reference 100 ps earlier for fb late, and later for fb early" {
    set late [split::ten_deck 23 7 13 1.19202 100e-12]
    set early [split::ten_deck 23 7 13 1.19202 -100e-12]
    expr {[regexp -line {^let ten_ref_at = ten_fb_edge \+ 2\.666666667e-08 - \(1\.000000e-10\) - ten_buffer - 50p$} $late]
        && [regexp -line {^let ten_ref_at = ten_fb_edge \+ 2\.666666667e-08 - \(-1\.000000e-10\) - ten_buffer - 50p$} $early]}
}
check "run T with the detector off moves the reference and never enables the detector" {
    set on [split::ten_deck 23 7 13 1.19202 100e-12]
    set off [split::ten_deck 23 7 13 1.19202 100e-12 off]
    expr {[regexp {alter @vsource_pfd_en} $on] && ![regexp {alter @vsource_pfd_en} $off] && [regexp {alter @vrefsource} $off]}
}
fails "a detector neither on nor off fails" {on or off} {
    split::ten_deck 23 7 13 1.19202 100e-12 held
}

# the model's rate from the head's vctrl: a straight curve of 100 MHz/V around 1.2 GHz, vctrl
# sagging from 1.21 to 1.19 V over 40 ns, and an oscillator that follows it 150 kHz fast. The
# sag's mean is the window's middle, while vctrl at the window's end would read 1 MHz low.
set slope_curve [list [expr {1.2e9 - 1.2 * 100e6}] 100e6 0.0]
set time {}
set levels {}
set edges {}
set phase 0.0
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {$k * 10e-12}]
    lappend time $t
    lappend levels [expr {1.21 - 0.02 * $t / 40e-9}]
}
proc sag_phase {t} {
    # integral of 1.2 GHz + 100 MHz/V x (1.21 - 0.02 t / 40 ns - 1.2) + 150 kHz
    expr {(1.2e9 + 1e6 + 150e3) * $t - 100e6 * 0.02 / 40e-9 * $t * $t / 2.0}
}
for {set n 1} {[set t [expr {$n / 1.2e9}]] < 40e-9} {incr n} {
    # rising edge n by Newton's method on the phase
    for {set i 0} {$i < 5} {incr i} {
        set f [expr {1.2e9 + 1e6 + 150e3 - 100e6 * 0.02 / 40e-9 * $t}]
        set t [expr {$t - ([sag_phase $t] - $n) / $f}]
    }
    lappend edges $t
}
check "a sagging vctrl is not taken for an offset: 150 kHz" {
    near [split::rate_offset $time $levels $edges {0 40e-9} $slope_curve] 150e3 2e3
}
check "the offset follows the oscillator: 1.2 MHz more when it runs 0.1% faster" {
    set fast [lmap edge $edges {expr {$edge / 1.001}}]
    near [expr {[split::rate_offset $time $levels $fast {0 40e-9} $slope_curve] - [split::rate_offset $time $levels $edges {0 40e-9} $slope_curve]}] 1.2e6 5e3
}
fails "a garbled vctrl gives no offset" {vctrl is not a number} {
    split::rate_offset $time [lreplace $levels 5 5 nan] $edges {0 40e-9} $slope_curve
}
fails "a window with too few periods gives no offset" {10 needed} {
    split::rate_offset $time $levels $edges {0 5e-9} $slope_curve
}

# the two signs of run T and of the fitted runs: plus starts at 100 ps and minus at -100 ps
# about a 5 ps offset that drifts 2 ps a reference cycle, and both decay as 0.7^k
set period [expr {1.0 / 37.5e6}]
proc pair {plant offset drift cycles} {
    global period
    set plus [dict create]
    set minus [dict create]
    for {set k 0} {$k <= 10} {incr k} {
        set common [expr {$offset + $drift * $k}]
        set own [expr {$plant * 0.7 ** $k}]
        dict lappend plus reference [expr {1e-6 + $k * $period}]
        dict lappend minus reference [expr {1e-6 + $k * $period + 2 * $plant}]
        dict lappend plus errors [expr {$common + $own}]
        dict lappend minus errors [expr {$common - $own}]
        dict lappend plus cycles [expr {$k * $cycles}]
        dict lappend minus cycles [expr {$k * $cycles}]
    }
    return [list $plus $minus]
}
lassign [pair 100e-12 5e-12 2e-12 32] plus minus
check "halves: the half-difference is the plant's own decay and the half-sum the offset and drift" {
    set halves [split::halves $plus $minus 100e-12]
    expr {[near [lindex [dict get $halves difference] 3] 34.3e-12 1e-16] && [near [lindex [dict get $halves sum] 3] 11e-12 1e-16]
        && [near [dict get $halves end_error_pct] [expr {100 * 0.7 ** 10}] 1e-9]
        && [near [dict get $halves first_correction_pct] 30 1e-9] && [near [dict get $halves offset_ps] 25 1e-9]}
}
check "halves: 2 ps later a reference cycle is an oscillator 75 ppm slow" {
    near [dict get [split::halves $plus $minus 100e-12] rate_ppm] -75 1e-6
}
check "halves: the last edge's share is of the plant, twice as large for a 50 ps plant" {
    near [dict get [split::halves $plus $minus 50e-12] end_error_pct] [expr {200 * 0.7 ** 10}] 1e-9
}
fails "halves: the signs swapped are refused" {not late and early} {
    split::halves $minus $plus 100e-12
}
fails "halves: a garbled error is refused" {not a number} {
    split::halves [dict replace $plus errors [lreplace [dict get $plus errors] 4 4 x]] $minus 100e-12
}
fails "halves: ten edges are too few" {11 each needed} {
    split::halves [dict replace $plus errors [lrange [dict get $plus errors] 0 9]] $minus 100e-12
}
fails "halves: a zero plant is refused" {must be positive} {
    split::halves $plus $minus 0
}

check "lock figures: a live loop corrects, worst 77 ps at edge 1, count exact" {
    set lock [split::lock_figures $plus $minus 32]
    expr {[dict get $lock correction_ok] == 1 && [near [dict get $lock lock_error_ps] 77 1e-6]
        && [dict get $lock count_error] < 1e-9}
}
check "lock figures: the worst error and count are taken from either sign, in both orders" {
    set big [dict replace $plus errors [lreplace [dict get $plus errors] 6 6 -90e-12]]
    set long [dict replace $minus cycles [lreplace [dict get $minus cycles] 10 10 321.5]]
    set one [split::lock_figures $big $minus 32]
    set other [split::lock_figures $plus [dict replace $minus errors [lreplace [dict get $minus errors] 6 6 90e-12]] 32]
    set count_plus [split::lock_figures [dict replace $plus cycles [lreplace [dict get $plus cycles] 10 10 321.5]] $minus 32]
    set count_minus [split::lock_figures $plus $long 32]
    expr {[near [dict get $one lock_error_ps] 90 1e-6] && [near [dict get $other lock_error_ps] 90 1e-6]
        && [near [dict get $count_plus count_error] 1.5 1e-9] && [near [dict get $count_minus count_error] 1.5 1e-9]}
}
check "lock figures: the count is against ten times N" {
    lassign [pair 100e-12 5e-12 2e-12 24] short_plus short_minus
    expr {[dict get [split::lock_figures $short_plus $short_minus 32] count_error] == 80.0
        && [dict get [split::lock_figures $short_plus $short_minus 24] count_error] < 1e-9}
}
check "lock figures: a dead loop with no drift shows no correction" {
    lassign [pair 0.0 0.0 0.0 32] dead_plus dead_minus
    set dead_plus [dict replace $dead_plus errors [lrepeat 11 100e-12]]
    set dead_minus [dict replace $dead_minus errors [lrepeat 11 -100e-12]]
    expr {[dict get [split::lock_figures $dead_plus $dead_minus 32] correction_ok] == 0}
}
check "lock figures: a dead loop whose drift pulls one sign in 12 ps a cycle shows none either" {
    set drift_plus [dict create reference [dict get $plus reference] cycles [dict get $plus cycles] \
        errors [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {100e-12 - 12e-12 * $k}}]]
    set drift_minus [dict create reference [dict get $minus reference] cycles [dict get $minus cycles] \
        errors [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {-100e-12 - 12e-12 * $k}}]]
    expr {[dict get [split::lock_figures $drift_plus $drift_minus 32] correction_ok] == 0}
}
check "lock figures: a first correction of 5% is too small, of 16% enough" {
    set small [dict get $plus errors]
    lset small 1 100e-12
    set enough [dict get $plus errors]
    lset enough 1 88e-12
    expr {[dict get [split::lock_figures [dict replace $plus errors $small] $minus 32] correction_ok] == 0
        && [dict get [split::lock_figures [dict replace $plus errors $enough] $minus 32] correction_ok] == 1}
}
check "lock figures: an error thrown past zero to a larger size is not a correction" {
    set thrown [dict get $minus errors]
    lset thrown 1 110e-12
    expr {[dict get [split::lock_figures $plus [dict replace $minus errors $thrown] 32] correction_ok] == 0}
}
fails "lock figures: the signs swapped are refused" {not late and early} {
    split::lock_figures $minus $plus 32
}
fails "lock figures: a garbled count is refused" {oscillator count is not a number} {
    split::lock_figures [dict replace $plus cycles [lreplace [dict get $plus cycles] 10 10 abc]] $minus 32
}
fails "lock figures: a run without counts is refused" {0 oscillator counts} {
    split::lock_figures [dict replace $plus cycles {}] $minus 32
}

# agreement of the half-differences
set measured [split::halves $plus $minus 100e-12]
lassign [pair 100e-12 -20e-12 0.0 32] model_plus model_minus
set modelled [split::halves $model_plus $model_minus 100e-12]
check "agreement: another offset and drift in the fitted runs leave the half-differences equal" {
    set agreement [split::agreement $measured $modelled 100e-12]
    expr {[dict get $agreement step_error_pct] < 1e-9 && [dict get $agreement correction_gap_pct] < 1e-9}
}
check "agreement: 25 ps apart at one edge is 25% of a 100 ps plant, in either order, and 50% of 50 ps" {
    set moved [dict get $modelled difference]
    lset moved 7 [expr {[lindex $moved 7] + 25e-12}]
    set other [dict replace $modelled difference $moved]
    expr {[near [dict get [split::agreement $measured $other 100e-12] step_error_pct] 25 1e-6]
        && [near [dict get [split::agreement $other $measured 100e-12] step_error_pct] 25 1e-6]
        && [near [dict get [split::agreement $measured $other 50e-12] step_error_pct] 50 1e-6]}
}
check "agreement: a first correction of 33% against the model's 30% is 10% apart, 30 against 33 is 9.1%" {
    set high [dict replace $measured first_correction_pct 33.0]
    expr {[near [dict get [split::agreement $high $modelled 100e-12] correction_gap_pct] 10 1e-9]
        && [near [dict get [split::agreement $modelled $high 100e-12] correction_gap_pct] [expr {300.0 / 33}] 1e-9]}
}
check "agreement: a fitted curve read ahead of the detector's fb buffer (110 ps) misses the row" {
    set early [dict replace $model_minus errors [lmap error [dict get $model_minus errors] {expr {$error - 110e-12}}]]
    expr {[dict get [split::agreement $measured [split::halves $model_plus $early 100e-12] 100e-12] step_error_pct] > 20}
}
fails "agreement: a model with no first correction is refused" {none to compare with} {
    split::agreement $measured [dict replace $modelled first_correction_pct 0.0] 100e-12
}
fails "agreement: curves of unequal length are refused" {11 and 10 edges} {
    split::agreement $measured [dict replace $modelled difference [lrange [dict get $modelled difference] 0 9]] 100e-12
}

# run T's phase file
check "a run T phase file reads back as written" {
    split::write_ten_curve [file join $folder ten.phase.csv] [dict replace $plus vctrl [lrepeat 11 1.19]]
    set curve [split::read_ten_curve [file join $folder ten.phase.csv]]
    expr {[near [lindex [dict get $curve errors] 2] 58e-12 1e-17] && [near [lindex [dict get $curve cycles] 10] 320 1e-5]
        && [near [lindex [dict get $curve reference] 1] [expr {1e-6 + $period}] 1e-13] && [lindex [dict get $curve vctrl] 0] == 1.19}
}
fails "a phase file without its heading is refused" {no run T phase file heading} {
    split::read_ten_curve [file join $cases ten_no_heading.csv]
}
fails "a garbled phase file is refused" {not a number} {
    split::read_ten_curve [file join $cases ten_garbled.csv]
}
fails "a phase file with a short line is refused" {holds} {
    split::read_ten_curve [file join $cases ten_short.csv]
}
fails "a missing phase file is refused" {no phase file} {
    split::read_ten_curve [file join $cases none.csv]
}

# parts in processes of their own, with a stub in place of the bench script
set stub [file join $cases part_stub.tcl]
set env(SPICE_LANES) 3
set ::env(SIGNOFF_DIR) [file join $folder parts]
set pll::nodesets [dict create 1 {v(xbias.n1)=0.5}]
check "a part gives its result and the lines it printed" {
    split::start_part $stub $::env(SIGNOFF_DIR) first ok {42}
    set finished [split::finish_part first value]
    expr {[dict get $finished result value] == 42 && [dict get $finished output] eq "stub_attempt = 2\n"}
}
check "a part takes the bias nodesets along" {
    set channel [open [file join $::env(SIGNOFF_DIR) first request.tcl]]
    set request [read $channel]
    close $channel
    expr {[dict get $request nodesets] eq [dict create 1 {v(xbias.n1)=0.5}]}
}
fails "a part that fails is an error with its own message" {part second failed .*stub_attempt = 3.*the deck stalls with every solver set} {
    split::start_part $stub $::env(SIGNOFF_DIR) second fail {}
    split::finish_part second value
}
fails "a part that writes no result fails" {wrote no result} {
    split::start_part $stub $::env(SIGNOFF_DIR) third silent {}
    split::finish_part third value
}
fails "a garbled result fails" {no dictionary} {
    split::start_part $stub $::env(SIGNOFF_DIR) fourth garbled {}
    split::finish_part fourth value
}
fails "a result without a needed key fails" {gives no count} {
    split::start_part $stub $::env(SIGNOFF_DIR) fifth ok {42}
    split::finish_part fifth count
}
check "waiting for a part's file returns once it is there, and the part ends after" {
    split::start_part $stub $::env(SIGNOFF_DIR) sixth head {}
    split::wait_for_file sixth [file join $::env(SIGNOFF_DIR) sixth head.txt]
    set early [file exists [file join $::env(SIGNOFF_DIR) sixth result.tcl]]
    expr {!$early && [dict get [split::finish_part sixth value] result value] == 7}
}
fails "a part that fails while it is waited for gives its own message" {part seventh failed .*the deck stalls} {
    split::start_part $stub $::env(SIGNOFF_DIR) seventh fail {}
    split::wait_for_file seventh [file join $::env(SIGNOFF_DIR) seventh head.txt]
}
fails "a part that ends without the file waited for fails" {ended without writing} {
    split::start_part $stub $::env(SIGNOFF_DIR) eighth ok {1}
    split::wait_for_file eighth [file join $::env(SIGNOFF_DIR) eighth head.txt]
}
check "stopping the parts ends one still running" {
    split::start_part $stub $::env(SIGNOFF_DIR) ninth sleep {}
    set process [pid [dict get $split::parts ninth channel]]
    split::stop_parts
    after 200
    expr {[catch {exec kill -0 $process}] && [dict size $split::parts] == 0}
}
fails "finishing a part never started fails" {no part tenth} {
    split::finish_part tenth value
}

# one lane: a part has ended when it is started
set env(SPICE_LANES) 1
check "with one lane a part has written its result when start_part returns" {
    split::start_part $stub $::env(SIGNOFF_DIR) eleventh head {}
    set written [file exists [file join $::env(SIGNOFF_DIR) eleventh result.tcl]]
    split::wait_for_file eleventh [file join $::env(SIGNOFF_DIR) eleventh head.txt]
    expr {$written && [dict get [split::finish_part eleventh value] result value] == 7}
}
fails "with one lane a failed part still fails when it is finished" {part twelfth failed .*the deck stalls} {
    split::start_part $stub $::env(SIGNOFF_DIR) twelfth fail {}
    split::finish_part twelfth value
}
# an extra lane from the sign-off run's pool
set pool [file join $::env(SIGNOFF_DIR) pool]
file mkdir $pool
set channel [open [file join $pool count] w]
puts $channel 1
close $channel
set env(SPICE_POOL) $pool
check "a part takes the free extra lane and runs beside the bench, and a second one then runs to its end" {
    split::start_part $stub $::env(SIGNOFF_DIR) fourteenth head {}
    set beside [expr {![file exists [file join $::env(SIGNOFF_DIR) fourteenth result.tcl]]}]
    set taken [file exists [file join $pool lane.0]]
    split::start_part $stub $::env(SIGNOFF_DIR) fifteenth ok {3}
    set ended [file exists [file join $::env(SIGNOFF_DIR) fifteenth result.tcl]]
    set second [dict get [split::finish_part fifteenth value] result value]
    set first [dict get [split::finish_part fourteenth value] result value]
    expr {$beside && $taken && $ended && $second == 3 && $first == 7 && ![file exists [file join $pool lane.0]]}
}
check "stopping the parts gives their lanes back" {
    split::start_part $stub $::env(SIGNOFF_DIR) sixteenth sleep {}
    set taken [file exists [file join $pool lane.0]]
    split::stop_parts
    expr {$taken && ![file exists [file join $pool lane.0]]}
}
check "a lane held by a process that has died is taken again" {
    set channel [open [file join $pool lane.0] w]
    puts $channel 2147483646
    close $channel
    set lane [spice::take_lane]
    set channel [open $lane]
    set holder [string trim [read $channel]]
    close $channel
    spice::give_lane $lane
    expr {$lane eq [file join $pool lane.0] && $holder == [pid]}
}
check "a lane held by a live process is not taken" {
    set channel [open [file join $pool lane.0] w]
    puts $channel [pid]
    close $channel
    set lane [spice::take_lane]
    file delete [file join $pool lane.0]
    expr {$lane eq ""}
}
set channel [open [file join $pool count] w]
puts $channel "two"
close $channel
fails "a garbled lane count fails" {not a count} {
    split::start_part $stub $::env(SIGNOFF_DIR) seventeenth ok {1}
}
file delete [file join $pool count]
fails "a pool without a count fails" {has no count} {
    split::start_part $stub $::env(SIGNOFF_DIR) eighteenth ok {1}
}
unset env(SPICE_POOL)

set env(SPICE_LANES) 0
fails "a lane count below one fails" {not a count} {
    split::start_part $stub $::env(SIGNOFF_DIR) thirteenth ok {1}
}
unset env(SPICE_LANES)

finish

