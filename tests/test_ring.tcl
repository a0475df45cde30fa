#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases ring]
source [file join $root benches lib ring.tcl]
source [file join $root benches ilfd.tcl]
source [file join $root benches phases.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1)}]

# injection at f_osc and a ring wave at f_ring, sampled every 5 ps over 60 ns
proc waves {f_osc f_ring {ring_phase 0.1}} {
    set time {}
    set oscillator {}
    set ring {}
    for {set k 0} {$k <= 12000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend time $t
        lappend oscillator [expr {0.3 * sin(2.0 * $::pi * $f_osc * $t)}]
        lappend ring [expr {0.6 + 0.6 * sin(2.0 * $::pi * ($f_ring * $t - $ring_phase))}]
    }
    return [list $time $oscillator $ring]
}

# lock
lassign [waves 1.2e9 0.6e9] time oscillator ring
check "a ring at half the injection is locked, ratio 2" {
    set state [ring::lock_state $time $oscillator $ring 0.6 20e-9 50e-9]
    expr {[dict get $state locked] && abs([dict get $state ratio] - 2.0) < 1e-3 && [dict get $state slip_cycles] < 1e-3}
}
lassign [waves 1.2e9 0.594e9] time oscillator ring
check "a ring 1% slow of half the injection is not locked" {
    set state [ring::lock_state $time $oscillator $ring 0.6 20e-9 50e-9]
    expr {![dict get $state locked] && [dict get $state slip_cycles] > 0.1}
}
lassign [waves 1.2e9 1.2e9] time oscillator ring
check "a ring at the injected rate is not locked" {
    set state [ring::lock_state $time $oscillator $ring 0.6 20e-9 50e-9]
    expr {![dict get $state locked] && abs([dict get $state ratio] - 1.0) < 1e-3}
}
lassign [waves 1.2e9 0.6e9] time oscillator ring
check "the window's own edges are the only ones judged" {
    set late [lmap t $time r $ring {expr {$t > 30e-9 ? 0.6 + 0.6 * sin(2.0 * $::pi * 0.59e9 * $t) : $r}}]
    expr {[dict get [ring::lock_state $time $oscillator $late 0.6 5e-9 29e-9] locked]
        && ![dict get [ring::lock_state $time $oscillator $late 0.6 31e-9 59e-9] locked]}
}
check "a flat ring is not locked" {
    set flat [lrepeat [llength $time] 0.0]
    expr {![dict get [ring::lock_state $time $oscillator $flat 0.6 20e-9 50e-9] locked]}
}
fails "a window past the wave is refused" {outside the wave} {ring::lock_state $time $oscillator $ring 0.6 20e-9 70e-9}
fails "an empty window is refused" {empty lock window} {ring::lock_state $time $oscillator $ring 0.6 30e-9 20e-9}
fails "a window without injection edges is refused" {injection edges} {
    ring::lock_state $time [lrepeat [llength $time] 0.0] $ring 0.6 20e-9 50e-9
}

# gaps between six phases of 600 MHz placed at the given degrees
proc phase_edges {degrees {period 1.6667e-9}} {
    set edges {}
    foreach degree $degrees {
        set list {}
        for {set k 0} {$k < 12} {incr k} {
            lappend list [expr {($k + $degree / 360.0) * $period}]
        }
        lappend edges $list
    }
    return $edges
}
check "even phases give six gaps of 60 degrees" {
    set gaps [ring::gaps [phase_edges {0 60 120 180 240 300}] 0 20e-9]
    expr {[llength $gaps] == 6 && [ring::spacing_error $gaps] < 1e-6}
}
check "known uneven phases give their own gaps, last one back to ph0" {
    set gaps [ring::gaps [phase_edges {0 50 130 180 250 290}] 0 20e-9]
    set expected {50 80 50 70 40 70}
    set worst 0.0
    foreach gap $gaps value $expected {
        set worst [expr {max($worst, abs($gap - $value))}]
    }
    expr {$worst < 1e-6 && abs([ring::spacing_error $gaps] - 20.0) < 1e-6}
}
check "phases out of order give a large error, not a small one" {
    expr {[ring::spacing_error [ring::gaps [phase_edges {0 120 60 180 240 300}] 0 20e-9]] > 100}
}
check "a gap is taken in degrees of the period, whatever the rate" {
    set gaps [ring::gaps [phase_edges {0 50 130 180 250 290} 2.2222e-9] 0 25e-9]
    expr {abs([lindex $gaps 1] - 80.0) < 1e-6}
}
check "the worst gap is found in either order, below and above 60" {
    expr {[ring::spacing_error {66 47 60 60 67 60}] == 13.0 && [ring::spacing_error {47 66 60 60 60 67}] == 13.0
        && [ring::spacing_error {75 52 60 60 53 60}] == 15.0 && [ring::spacing_error {52 75 60 60 60 53}] == 15.0}
}
fails "five phases are refused" {six needed} {ring::gaps [lrange [phase_edges {0 60 120 180 240 300}] 0 4] 0 20e-9}
fails "a phase without edges is refused" {two needed} {
    ring::gaps [lreplace [phase_edges {0 60 120 180 240 300}] 3 3 {}] 0 20e-9
}
fails "a garbled gap is refused" {not a number} {ring::spacing_error {60 60 sixty 60 60 60}}

# band model: period linear in the code, frequency linear in vctrl
set model [dict create v {0.5 2.3} f0 {0.6e9 0.8e9} f31 {1.5e9 2.0e9}]
check "the model returns its own points at codes 0 and 31" {
    expr {abs([ring::band_frequency $model 0 0.5] - 0.6e9) < 1 && abs([ring::band_frequency $model 31 2.3] - 2.0e9) < 1}
}
check "code 10 lies a third of the way from code 0's period to code 31's" {
    set period [expr {1.0 / 0.6e9 + 10.0 / 31.0 * (1.0 / 1.5e9 - 1.0 / 0.6e9)}]
    expr {abs([ring::band_frequency [dict replace $model f0 {0.6e9 0.6e9} f31 {1.5e9 1.5e9}] 10 1.0] - 1.0 / $period) < 1}
}
check "vctrl for a frequency inverts the model" {
    set f [ring::band_frequency $model 12 1.4]
    expr {abs([ring::band_vctrl $model 12 $f] - 1.4) < 1e-9}
}
check "a middle level bends the model, and vctrl follows the bend" {
    set bent [dict create v {0.5 1.1 2.3} f0 {0.6e9 0.7e9 0.8e9} f31 {1.5e9 1.75e9 2.0e9}]
    expr {abs([ring::band_frequency $bent 0 0.8] - 0.65e9) < 1 && abs([ring::band_frequency $bent 0 1.7] - 0.75e9) < 1
        && abs([ring::band_vctrl $bent 0 0.75e9] - 1.7) < 1e-9 && abs([ring::band_vctrl $bent 0 0.65e9] - 0.8) < 1e-9}
}
fails "a band outside 0 to 31 is refused" {outside 0 to 31} {ring::band_frequency $model 32 1.0}

# sweep plans and reach
check "a low sweep takes a band that starts it near the top of vctrl and falls" {
    lassign [ilfd::sweep_plan $model 450e6 low] band levels
    set first [ring::band_frequency $model $band [lindex $levels 0]]
    expr {[lindex $levels 0] <= 2.3 && [lindex $levels end] >= 0.5 && abs($first / 913.5e6 - 1.0) < 1e-6
        && [lsort -real -decreasing $levels] eq $levels && [ring::band_frequency $model [expr {$band - 1}] 2.3] < 913.5e6}
}
check "a sweep that runs out of vctrl before its next level ends at the end of vctrl" {
    set narrow [dict create v {0.5 2.3} f0 {0.6e9 0.64e9} f31 {1.5e9 1.6e9}]
    lassign [ilfd::sweep_plan $narrow 600e6 low] band levels
    expr {[lindex $levels end] == 0.5 && [llength $levels] == 2 && [ring::band_frequency $narrow $band 0.5] < 1.2e9}
}
check "a high sweep starts below the rate and rises" {
    lassign [ilfd::sweep_plan $model 600e6 high] band levels
    set first [ring::band_frequency $model $band [lindex $levels 0]]
    expr {abs($first / 1182e6 - 1.0) < 1e-6 && [lsort -real -increasing $levels] eq $levels && [llength $levels] >= 4}
}
check "each level of a schedule ends its own cycles after the last" {
    lassign [ilfd::schedule 500e6 {2.0 1.5 1.0}] ends wave
    expr {abs([lindex $ends 0] - 14e-9) < 1e-15 && abs([lindex $ends 2] - 38e-9) < 1e-15
        && [lindex $wave 1] == 2.0 && [lindex $wave end] == 1.0 && [llength $wave] == 10}
}
proc states {rate locks frequencies} {
    lmap lock $locks f $frequencies {dict create locked $lock f_osc [expr {2.0 * $f}]}
}
check "the lowest locked level before the first unlocked one gives the low margin" {
    lassign [ilfd::reach 600e6 low [states 600e6 {1 1 1 0 1} {610e6 590e6 570e6 550e6 530e6}]] margin reached open
    expr {abs($margin - 5.0) < 1e-9 && $reached == 570e6 && $open == 0}
}
check "the highest locked level gives the high margin, open when every level locked" {
    lassign [ilfd::reach 450e6 high [states 450e6 {1 1 1} {445e6 470e6 495e6}]] margin reached open
    expr {abs($margin - 10.0) < 1e-9 && $open == 1}
}
check "a sweep whose first level is not locked has no margin" {
    lassign [ilfd::reach 450e6 high [states 450e6 {0 1 1} {445e6 470e6 495e6}]] margin reached open
    expr {$margin == 0.0 && $reached eq ""}
}
fails "a low sweep that starts below the rate is refused" {far side of the rate} {
    ilfd::reach 600e6 low [states 600e6 {1 1} {595e6 580e6}]
}

# free-running frequency from a wave file
check "a ring core at 500 MHz with a tap that follows it reads 500 MHz, every edge counted" {
    lassign [ring::counted_frequency [file join $cases free_500mhz.txt] 0.6 4e-9 3] f core tap
    expr {abs($f / 500e6 - 1.0) < 1e-4 && $core == $tap && $core >= 5}
}
check "a tap that toggles once in three core cycles reads a third of the core" {
    lassign [ring::counted_frequency [file join $cases free_dropped.txt] 0.6 4e-9 3] f core tap
    expr {abs($f / (500e6 * $tap / $core) - 1.0) < 1e-4 && $tap < $core / 2 && $f < 250e6}
}
fails "a core with too few periods after the start is refused" {whole periods} {
    ring::counted_frequency [file join $cases free_500mhz.txt] 0.6 14e-9 3
}
fails "a wave with one column where two are expected is refused" {fields} {
    ring::counted_frequency [file join $cases fbp_500mhz.txt] 0.6 1e-9 3
}
check "a 500 MHz wave sliced at mid supply reads 500 MHz" {
    expr {abs([ring::wave_frequency [file join $cases fbp_500mhz.txt] 0.6 1e-9 4] / 500e6 - 1.0) < 1e-4}
}
fails "too few periods after the start are refused" {whole periods} {ring::wave_frequency [file join $cases fbp_500mhz.txt] 0.6 8e-9 4}
fails "a garbled wave is refused" {holds 'nan'} {ring::wave_frequency [file join $cases fbp_garbled.txt] 0.6 1e-9 4}
fails "a missing wave is refused" {no data file} {ring::wave_frequency [file join $cases no_such_wave.txt] 0.6 1e-9 4}

# free-run lengths
check "without an estimate code 16 runs 13 ns and code 31 runs 26 ns" {
    expr {[ring::free_length {} 16] == 13e-9 && [ring::free_length {} 0] == 13e-9 && [ring::free_length {} 31] == 26e-9}
}
check "an estimate of 600 MHz gives 4 ns and five of its periods" {
    expr {abs([ring::free_length {8 600e6} 8] / 12.3333e-9 - 1.0) < 1e-4}
}
check "a code between two measured ones takes its period from both" {
    expr {abs([ring::free_length {8 600e6 12 500e6} 10] / 13.1667e-9 - 1.0) < 1e-4
        && [ring::free_length {8 600e6 12 500e6} 10] > [ring::free_length {8 600e6 12 500e6} 9]}
}
check "a length stays within 9 and 20 ns" {
    expr {[ring::free_length {8 2e9} 8] == 9e-9 && [ring::free_length {8 100e6} 8] == 20e-9}
}
fails "a garbled table is refused" {non-numeric} {ring::free_length {8 fast} 9}

# deck pieces
check "instances follow the cell's own port order, continuation lines included" {
    ring::read_ports [file join $cases reordered.spice]
    set nets {}
    foreach port {vddr vdd gnd injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn} {
        dict set nets $port n_$port
    }
    expr {[ring::instance xilfd ilfd $nets] eq "xilfd n_gnd n_vdd n_vddr n_t4 n_t3 n_t2 n_t1 n_t0 n_injn n_injp n_vinj n_en n_ph5 n_ph4 n_ph3 n_ph2 n_ph1 n_ph0 n_fbn n_fbp ilfd"}
}
fails "a port without a net is refused" {no net for port fbp} {
    ring::instance xilfd ilfd [dict remove $nets fbp]
}
fails "a cell not in the netlist is refused" {no .subckt vco} {ring::instance xvco vco $nets}
check "a level list becomes a piecewise-linear source, a number stays a number" {
    expr {[ring::source_value {0 1.2 1e-9 1.0}] eq "pwl(0.000000e+00 1.20000 1.000000e-09 1.00000)" && [ring::source_value 1.2] == 1.2}
}
fails "an odd level list is refused" {time and value pairs} {ring::source_value {0 1.2 1e-9}}

# oscillator runs: floor period of a band, and the band nearest a rate
check "the floor period is 2 ns at band 0 and 0.91 ns at band 31, linear between" {
    expr {abs([ring::floor_period 0] - 2e-9) < 1e-15 && abs([ring::floor_period 31] - 0.91e-9) < 1e-15
        && abs([ring::floor_period 16] - (2e-9 - 16 * 1.09e-9 / 31)) < 1e-15}
}
fails "a band outside 0 to 31 has no floor period" {outside 0 to 31} {ring::floor_period 32}
check "an oscillator run holds five floor periods after 2 ns" {
    set ring::includes {}
    set pll::header header.spice
    foreach cell {ilfd bias vco cml_div2} {
        ring::read_ports [file join $root ip $cell.spice]
    }
    set runs [ring::oscillator_runs {{0 1.2} {31 1.2}}]
    expr {[string match "*tran 5p 1.2e-08 0 *" [lindex $runs 0 1]] && [string match "*tran 5p 6.55e-09 0 *" [lindex $runs 1 1]]
        && [lindex $runs 0 0] eq "osc_0_1.2000"}
}
check "an oscillator deck holds the bias and oscillator cells alone, with the stand-in loads" {
    set text [lindex [ring::oscillator_runs {{23 1.15}} 1.0 alone] 0 1]
    expr {[lindex [ring::oscillator_runs {{23 1.15}} 1.0 alone] 0 0] eq "vco_23_1.1500"
        && [regexp -line {^xvco .* vco$} $text] && [regexp -line {^xbias .* bias$} $text]
        && ![regexp -line {^xilfd } $text] && ![regexp -line {^xdiv2 } $text]
        && [regexp -line "^cring_p outp 0 $ring::stand_in$" $text] && [regexp -line {^vb0 b0 0 \{vdd\}$} $text]
        && [regexp -line {^vcontrol control 0 1.15$} $text] && [string match "*tran 5p 7.956e-09 0 *" $text]}
}
# free deck: no oscillator, the ring and the bias cell first as in the whole deck
proc instances {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^x}]
}
proc device {file name} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name \(\[^\$\]*\)" $text -> line]} {
        error "no $name in $file"
    }
    return [string trim $line]
}
check "a free deck places the ring and the bias cell first, with the whole deck's lines" {
    set free [instances [ring::free_deck "free" 7]]
    set whole [instances [ring::deck "whole" {trim 7 band 23 vco_on 1 vctrl 1.2}]]
    expr {[lrange $free 0 1] eq [lrange $whole 0 1] && [string match "xilfd *" [lindex $free 0]]
        && [string match "xbias *" [lindex $free 1]] && [string match "xvco *" [lindex $whole 2]]}
}
check "a free deck holds no oscillator and no band or vctrl source, and keeps cml_div2 and the lanes" {
    set text [ring::free_deck "free" 7]
    expr {![regexp -line {^xvco } $text] && ![regexp -line {^vb\d } $text] && ![regexp -line {^vcontrol } $text]
        && ![regexp {vco_en} $text] && [regexp -line {^xdiv2 .* cml_div2$} $text]
        && [llength [regexp -all -inline -line {^xlane\d .* sg13g2_buf_4$} $text]] == 6}
}
check "a free deck drives trim 22 as t1, t2 and t4 high" {
    set text [ring::free_deck "free" 22]
    expr {[regexp -line {^vt0 t0 0 0$} $text] && [regexp -line {^vt1 t1 0 \{vdd\}$} $text]
        && [regexp -line {^vt2 t2 0 \{vdd\}$} $text] && [regexp -line {^vt3 t3 0 0$} $text]
        && [regexp -line {^vt4 t4 0 \{vdd\}$} $text]}
}
check "the resting oscillator's loads are the oscillator's own, one on each output" {
    set vco [file join $root ip vco.spice]
    set text [ring::free_deck "free" 7]
    set load [lrange [device $vco xrop] 3 end]
    set pair [lrange [device $vco xqo1] 4 end]
    set switch [lrange [device $vco xmoff] 4 end]
    expr {[regexp -line "^xrest_p vddh outp 0 [join $load]$" $text] && [regexp -line "^xrest_n vddh outn 0 [join $load]$" $text]
        && [lrange [device $vco xron] 3 end] eq $load && $load eq {rppd w=2u l=4.36u}
        && [regexp -line "^xrest_pair_p outp vddh vddh 0 [join $pair]$" $text]
        && [regexp -line "^xrest_pair_n outn vddh vddh 0 [join $pair]$" $text]
        && [regexp -line "^xrest_mirror ivco vddh 0 0 [join $switch]$" $text]}
}
check "the whole deck's run and the oscillator deck's run at one point have their own names" {
    expr {[ring::oscillator_name 5 1.2] ne [ring::oscillator_name 5 1.2 alone]}
}
fails "an unknown oscillator deck is refused" {unknown oscillator deck} {ring::oscillator_runs {{0 1.2}} 1.0 bare}
check "the band nearest 1.2 GHz between 0.6 and 1.5 GHz is 26, not 25" {
    expr {[phases::nearest_band 0.6e9 1.5e9 1.2e9] == 26}
}
check "a rate beyond either end takes that end" {
    expr {[phases::nearest_band 0.6e9 1.5e9 0.5e9] == 0 && [phases::nearest_band 0.6e9 1.5e9 1.6e9] == 31}
}
fails "codes 0 and 31 swapped are refused" {not faster} {phases::nearest_band 1.5e9 0.6e9 1.2e9}
fails "a missing frequency is refused" {not a number} {phases::nearest_band "" 1.5e9 1.2e9}

# vctrl for 1.2 GHz: a secant on the oscillator deck, scaled by one whole-deck run
check "a secant through 1.1 GHz at 1.0 V and 1.3 GHz at 1.4 V reaches 1.2 GHz at 1.2 V" {
    lassign [phases::secant 1.0 1.1e9 1.4 1.3e9 1.2e9] vctrl slope
    expr {abs($vctrl - 1.2) < 1e-12 && abs($slope - 0.5e9) < 1e-3}
}
check "a secant extends beyond its two points" {
    expr {abs([lindex [phases::secant 1.1 1.15e9 1.3 1.18e9 1.2e9] 0] - (1.1 + 0.2 * 5.0 / 3.0)) < 1e-12}
}
fails "a pair that falls with vctrl is refused" {not above} {phases::secant 1.1 1.19e9 1.3 1.18e9 1.2e9}
fails "a garbled frequency is refused" {not a number} {phases::secant 1.1 nan 1.3 1.18e9 1.2e9}

# oscillator decks from a band model: the oscillator deck runs at alone times the model, the whole
# deck at whole times the model
proc model_frequencies {alone whole points {kind whole}} {
    set model [dict create v {1.0 1.4} f0 {0.60e9 0.64e9} f31 {1.50e9 1.60e9}]
    lappend ::asked $kind
    return [lmap point $points {
        expr {($kind eq "alone" ? $alone : $whole) * [ring::band_frequency $model [lindex $point 0] [lindex $point 1]]}
    }]
}
rename ring::oscillator_frequencies saved_oscillator_frequencies
proc injection_for {alone whole} {
    set model [dict create v {1.0 1.4} f0 {0.60e9 0.64e9} f31 {1.50e9 1.60e9}]
    interp alias {} ring::oscillator_frequencies {} model_frequencies $alone $whole
    set ::asked {}
    set plan [phases::plan 1.0]
    lassign [phases::injection $plan] band vctrl
    return [list $band $vctrl [expr {$whole * [ring::band_frequency $model $band $vctrl]}] [dict get $plan guess]]
}
check "a whole deck 0.7% fast of the oscillator deck still gets 1.2 GHz, with one whole-deck run" {
    lassign [injection_for 1.0 1.007] band vctrl f
    expr {abs($f / 1.2e9 - 1.0) < 1e-9 && [llength [lsearch -all $::asked whole]] == 1}
}
check "a whole deck equal to the oscillator deck keeps the oscillator deck's secant" {
    lassign [injection_for 1.0 1.0] band vctrl f guess
    expr {abs($vctrl - $guess) < 1e-4 && abs($f / 1.2e9 - 1.0) < 1e-9}
}
check "a scale that moves the nearest band takes the band of the whole deck" {
    lassign [injection_for 1.0 0.96] band_slow vctrl_slow f_slow
    set runs $::asked
    lassign [injection_for 1.0 1.0] band vctrl f
    set expected [phases::nearest_band [expr {0.96 * 0.62e9}] [expr {0.96 * 1.55e9}] 1.2e9]
    expr {$band_slow == $expected && $band_slow != $band && abs($f_slow / 1.2e9 - 1.0) < 1e-9
        && [llength [lsearch -all $runs whole]] == 2}
}

# the whole deck's own factor at each band; 25 sends the plan to 24 and 24 sends it back
proc banded_frequencies {factors points {kind whole}} {
    set model [dict create v {1.0 1.4} f0 {0.60e9 0.64e9} f31 {1.50e9 1.60e9}]
    lappend ::asked $kind
    return [lmap point $points {
        set factor [expr {$kind eq "alone" || ![dict exists $factors [lindex $point 0]] ? 1.0 : [dict get $factors [lindex $point 0]]}]
        expr {$factor * [ring::band_frequency $model [lindex $point 0] [lindex $point 1]]}
    }]
}
proc banded_injection {factors} {
    interp alias {} ring::oscillator_frequencies {} banded_frequencies $factors
    set ::asked {}
    return [phases::injection [phases::plan 1.0]]
}
set model [dict create v {1.0 1.4} f0 {0.60e9 0.64e9} f31 {1.50e9 1.60e9}]
check "a plan that moves back to a band already run takes the run band whose vctrl lies nearest the middle" {
    set factors {25 1.02 24 1.015}
    lassign [banded_injection $factors] band vctrl
    set runs [llength [lsearch -all $::asked whole]]
    set f [expr {[dict get $factors $band] * [ring::band_frequency $model $band $vctrl]}]
    set other [expr {$band == 25 ? 24 : 25}]
    set other_level [expr {1.2 + (1.2e9 - [dict get $factors $other] * [ring::band_frequency $model $other 1.2]) \
        / ([dict get $factors $other] * ([ring::band_frequency $model $other 1.3] - [ring::band_frequency $model $other 1.1]) / 0.2)}]
    expr {$band in {24 25} && $runs == 2 && abs($f / 1.2e9 - 1.0) < 1e-3 && abs($vctrl - 1.2) < abs($other_level - 1.2)}
}
check "the factors given in the other order give the same choice" {
    lassign [banded_injection {25 1.02 24 1.015}] first
    lassign [banded_injection {24 1.015 25 1.02}] second
    expr {$first == $second}
}

interp alias {} ring::oscillator_frequencies {}
rename saved_oscillator_frequencies ring::oscillator_frequencies

# cells a bench takes from the netlist or borrows from the schematics
set folder [file join $root build tests ring]
file mkdir $folder
set header [file join $folder header.spice]
set channel [open $header w]
puts $channel "* test corner\n.param vdd=1.2\n.param vddh=2.5"
close $channel
check "the ring bench's setup borrows cml_div2 and needs no oscillator" {
    ring::setup $header [file join $cases reordered.spice] {cml_div2} {ilfd bias cml_div2}
    expr {$ring::includes eq [list [file join $cases reordered.spice] [file join $root ip cml_div2.spice]]
        && [dict exists $ring::ports cml_div2] && ![dict exists $ring::ports vco]}
}
fails "a cell that is neither in the netlist nor borrowed is refused" {holds no .subckt vco} {
    ring::setup $header [file join $cases reordered.spice] {cml_div2}
}

finish
