#!/usr/bin/env tclsh
# oscillator bands: every code at both ends of the vctrl window, and the gain at mid window
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
set header_path [file normalize $env(SIGNOFF_HEADER)]
set netlist_path [file normalize $env(SIGNOFF_NETLIST)]
set channel [open $netlist_path]
set netlist [read $channel]
close $channel
foreach cell {vco bias} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        puts stderr "vco: the netlist holds no .subckt $cell"
        exit 1
    }
}

set codes 32
set window_ends {0.6 1.8}
set gain_points {1.1 1.3}
set levels [concat $window_ends $gain_points]
set mid_window 1.2

# the kick's own rising crossing comes within 0.4 ns and the next one within 0.9 periods of it;
# from the rising crossing after that the period is settled to about 0.1 %
set first_crossing 0.4e-9
set settle_periods 0.9
set spare_periods 0.15
set measured_periods 2
set probe_start 1e-9
set probe_stop 4e-9
set probe_step 35e-12
set stretch_rounds 2

# runs are sized for 51 steps a period, so that an estimated period still leaves the 50 that each run must hold
set steps_per_period 51
set minimum_steps 50

# a cold operating point needs gmin stepping at every corner, so direct iteration is skipped and gmin falls
# a thousandfold a step; from the first one's node voltages as .nodeset, direct iteration takes about
# 20 iterations at tt and fast, and the 40 allowed bound what a failure costs before gmin stepping
set cold_options ".option method=trap klu noopiter gminfactor=1000"
set warm_options ".option method=trap klu itl1=40 gminfactor=1000"
set options $cold_options
set nodeset {}

proc wave_name {kind code vctrl} {
    return [format "%s_%02d_%s.txt" $kind $code $vctrl]
}

# bench circuit
set deck_head [subst -nocommands {* vco bands
.include $header_path
.include $netlist_path

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en_hi 1k

xbias vddh vdd 0 en_hi ivco icml icp vinj vpre vddr ok bias
xqcml icml icml 0 0 npn13G2 Nx=1
xmicp icp icp 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vctrl through the loop filter's series resistor
vvc vctrl_drive 0 1.2
rvc vctrl_drive vctrl 20k

vb0 b0_drive 0 0
vb1 b1_drive 0 0
vb2 b2_drive 0 0
vb3 b3_drive 0 0
vb4 b4_drive 0 0
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
rb4 b4_drive b4 1k

xvco vddh vdd 0 vctrl b0 b1 b2 b3 b4 en_hi ivco outp outn vco
cload_p outp 0 100f
cload_n outn 0 100f

* the ring is symmetric, so one short pull on outp starts it through the buffer's base-collector capacitance
ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)
}]

# bit levels follow the corner's vdd, read from the header
set channel [open $header_path]
set header [read $channel]
close $channel
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $header -> vdd_level]} {
    puts stderr "vco: the header sets no .param vdd"
    exit 1
}

proc band_lines {code} {
    global vdd_level
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vb$bit dc=[expr {($code >> $bit) & 1 ? $vdd_level : 0}]"
    }
    return $lines
}

# one deck of runs, each a list of kind code vctrl stop step probes
proc run_deck {name runs} {
    global deck_head options nodeset
    set lines [list $deck_head $options {*}$nodeset ".control"]
    foreach run $runs {
        lassign $run kind code vctrl stop step probes
        lappend lines {*}[band_lines $code] "alter vvc dc=$vctrl"
        lappend lines [format "tran %.4g %.4g 0 %.4g" $step $stop $step]
        lappend lines "wrdata [wave_name $kind $code $vctrl] [join $probes { }]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [spice::run $name [join $lines \n]]
}

# a deck that fails from the stored node voltages is run once more from a cold start
proc run_started {name runs} {
    global options nodeset cold_options
    if {[llength $nodeset] == 0} {
        return [run_deck $name $runs]
    }
    if {![catch {run_deck $name $runs} seconds]} {
        return $seconds
    }
    set options $cold_options
    set nodeset {}
    return [run_deck ${name}_cold $runs]
}

# one round of runs, then a longer run for every wave that held too few periods,
# and a finer one for every wave that held too few steps in a period
proc run_bands {name runs start_of frequency_of periods minimum_steps} {
    global stretch_rounds steps_per_period
    set pending $runs
    set found {}
    for {set round 0} {[llength $pending] > 0} {incr round} {
        if {$round > $stretch_rounds} {
            lassign [lindex $pending 0] kind code vctrl
            error "band $code at vctrl $vctrl still too slow or too coarse after $stretch_rounds more runs"
        }
        run_started ${name}_$round $pending
        set again {}
        foreach run $pending {
            lassign $run kind code vctrl stop step probes
            lassign [measure::read_wave [spice::path [wave_name $kind $code $vctrl]] 20] time values
            set start [{*}$start_of $code $vctrl]
            if {[catch {{*}$frequency_of $time $values $start $periods} frequency]} {
                if {[catch {measure::window $time $values $start $periods} longer]} {
                    set longer [expr {3.0 * $stop}]
                }
                lappend again [list $kind $code $vctrl [expr {max($longer, 1.5 * $stop)}] $step $probes]
            } elseif {1.0 / ($frequency * $step) < $minimum_steps} {
                lappend again [list $kind $code $vctrl $stop [expr {1.0 / ($frequency * $steps_per_period)}] $probes]
            } else {
                dict set found $code,$vctrl $frequency
            }
        }
        set pending $again
    }
    return $found
}

# measurement start of a probe, and of a band at one level
proc probe_start {code vctrl} {
    return $::probe_start
}

proc level_start {code vctrl} {
    return [expr {$::first_crossing + $::settle_periods * [level_period $code $vctrl]}]
}

# period of a band at any vctrl, from its period at the low end and the end bands' rise over the window
proc level_period {code vctrl} {
    global probe codes window_ends period
    lassign $window_ends low high
    set last [expr {$codes - 1}]
    set rise [measure::band_rise $code $last [expr {[dict get $probe 0,$high] / [dict get $probe 0,$low]}] \
        [expr {[dict get $probe $last,$high] / [dict get $probe $last,$low]}]]
    return [expr {1.0 / [measure::level_frequency [expr {1.0 / $period($code)}] $rise $vctrl $low $high]}]
}

# run of a band at one level: the settling time, up to a period to the next rising crossing,
# the measured periods and a spare share, stepped for the level's period
proc level_run {kind code vctrl probes} {
    global measured_periods spare_periods steps_per_period
    set period [level_period $code $vctrl]
    set stop [expr {[level_start $code $vctrl] + (1 + $measured_periods + $spare_periods) * $period}]
    return [list $kind $code $vctrl $stop [expr {$period / $steps_per_period}] $probes]
}

if {[catch {
    spice::init $env(SIGNOFF_DIR)

    # one cold operating point at mid window, whose node voltages start every later one;
    # KLU takes a .nodeset only where the matrix already has a diagonal entry, so only nets at a transistor get one
    spice::run operating [join [list $deck_head $options .control op "set width=400" \
        "print all > operating.txt" .endc .end] \n]
    set point [measure::operating_point [spice::path operating.txt]]
    set nets [measure::device_nets $netlist vco {vddh vdd 0 vctrl b0 b1 b2 b3 b4 en_hi ivco outp outn} xvco {vdd vddh}]
    foreach net [measure::device_nets $netlist bias {vddh vdd 0 en_hi ivco icml icp vinj vpre vddr ok} xbias \
            {vdd vddh}] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    foreach net $nets {
        if {![dict exists $point $net]} {
            error "the operating point holds no voltage for $net"
        }
        lappend nodeset ".nodeset v($net)=[dict get $point $net]"
    }
    set options $warm_options

    # the end bands at both ends of the window, and each bank bit low alone at the low end
    lassign $window_ends low high
    set last [expr {$codes - 1}]
    set probed [list 0 $last]
    for {set bit 0} {(1 << $bit) < $codes} {incr bit} {
        lappend probed [expr {$last - (1 << $bit)}]
    }
    set probe_runs {}
    foreach code $probed {
        lappend probe_runs [list probe $code $low $probe_stop $probe_step v(outp)-v(outn)]
    }
    foreach code [list 0 $last] {
        lappend probe_runs [list probe $code $high $probe_stop $probe_step v(outp)-v(outn)]
    }
    set probe [run_bands probe $probe_runs probe_start measure::frequency 1 0]

    # at slow (125 C) direct iteration fails even from the stored voltages, so the later decks start cold there
    set channel [open [spice::path probe_0.log]]
    set probe_log [read $channel]
    close $channel
    if {[regexp -nocase {gmin stepping|source stepping} $probe_log]} {
        set options $cold_options
        set nodeset {}
    }

    # slowest period of every band, probed or else summed from the bits that are low; the sum falls up to 2 %
    # short at the lowest codes, which the spare share of a period and the finer step absorb
    set top_period [expr {1.0 / [dict get $probe $last,$low]}]
    set bit_steps {}
    for {set bit 0} {(1 << $bit) < $codes} {incr bit} {
        lappend bit_steps [expr {1.0 / [dict get $probe [expr {$last - (1 << $bit)}],$low] - $top_period}]
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict exists $probe $code,$low]} {
            set period($code) [expr {1.0 / [dict get $probe $code,$low]}]
        } else {
            set period($code) [measure::bank_period $code $top_period $bit_steps]
        }
    }

    # every band and level, each run started and stepped for the level's own period
    set runs {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach vctrl $levels {
            lappend runs [level_run wave $code $vctrl v(outp)-v(outn)]
        }
    }
    set found [run_bands vco_bands $runs level_start measure::band_frequency $measured_periods $minimum_steps]
    for {set code 0} {$code < $codes} {incr code} {
        foreach vctrl $levels {
            set f($code,$vctrl) [expr {[dict get $found $code,$vctrl] / 1e9}]
        }
    }

    # band figures
    set all {}
    set lows {}
    set highs {}
    set minus {}
    set plus {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach vctrl $levels {
            lappend all $f($code,$vctrl)
        }
        lappend lows $f($code,0.6)
        lappend highs $f($code,1.8)
        lappend minus $f($code,1.1)
        lappend plus $f($code,1.3)
    }
    lassign [measure::band_range $all] f_low f_high
    set overlaps [measure::band_overlaps $lows $highs]
    set gains [measure::band_gains $minus $plus 0.2]

    # forward base-collector voltage of every hbt, lowest and highest band at mid window
    set probes [measure::hbt_probes $netlist vco {vddh vdd 0 vctrl b0 b1 b2 b3 b4 en_hi ivco outp outn} xvco]
    set slowest [lsearch -exact -real $lows [tcl::mathfunc::min {*}$lows]]
    set fastest [lsearch -exact -real $highs [tcl::mathfunc::max {*}$highs]]
    set runs {}
    foreach code [lsort -unique -integer [list $slowest $fastest]] {
        lappend runs [level_run junction $code $mid_window [dict values $probes]]
    }
    run_started junctions $runs
    set vbc_forward ""
    foreach run $runs {
        lassign $run kind code vctrl
        set columns [wave::read [spice::path [wave_name $kind $code $vctrl]] [dict size $probes]]
        set time [lindex $columns 0]
        foreach name [dict keys $probes] values [lrange $columns 1 end] {
            set peak [measure::peak $time $values [level_start $code $vctrl]]
            if {$vbc_forward eq "" || $peak > $vbc_forward} {
                set vbc_forward $peak
            }
        }
    }
} message]} {
    puts stderr "vco: $message"
    exit 1
}
if {[llength $overlaps] != $codes - 1 || [llength $gains] != $codes} {
    puts stderr "vco: missing values"
    exit 1
}

# per-band table beside the decks
set channel [open [spice::path vco_bands.txt] w]
puts $channel [format "%4s %9s %9s %9s %9s %8s %8s" code f0.6 f1.1 f1.3 f1.8 kvco overlap]
for {set code 0} {$code < $codes} {incr code} {
    set overlap [expr {$code < $codes - 1 ? [format %.2f [lindex $overlaps $code]] : "-"}]
    puts $channel [format "%4d %9.4f %9.4f %9.4f %9.4f %8.4f %8s" $code $f($code,0.6) $f($code,1.1) \
        $f($code,1.3) $f($code,1.8) [lindex $gains $code] $overlap]
}
puts $channel "ngspice seconds: [format %.1f $spice::seconds]"
close $channel

puts "f_low_ghz = [format %.4f $f_low]"
puts "f_high_ghz = [format %.4f $f_high]"
foreach overlap $overlaps {
    puts "band_overlap_pct = [format %.3f $overlap]"
}
foreach gain $gains {
    puts "kvco_rel = [format %.4f $gain]"
}
puts "vbc_forward_v = [format %.3f $vbc_forward]"
spice::report_processor_time
