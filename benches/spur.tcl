#!/usr/bin/env tclsh
# reference spur at N = 32: detector, pump, filter and bias in lock on transistors, with the
# oscillator running on vctrl, and the oscillator's gain where the loop locks
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib pll.tcl]
source [file join $here lib split.tcl]
source [file join $here lib spur.tcl]

proc fail {message} {
    puts stderr "spur: $message"
    catch {spice::report_processor_time}
    exit 1
}

if {[catch {spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}} message]} {
    fail $message
}
if {[catch {
    pll::require_transistors $env(SIGNOFF_NETLIST)
    spice::init $env(SIGNOFF_DIR)
    set root [file dirname $here]
    pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]
    set vdd [pll::parameter vdd]
} message]} {
    fail $message
}

set f_ref $pll::f_ref
set period [expr {1.0 / $f_ref}]
set target [expr {32 * $f_ref}]

# sidebands at 1 to 8 times the reference, up to a quarter of the carrier
set harmonics 8

# gain either side of the lock vctrl, fb offsets held two cycles each, and the measured period
# from 1 ns before its reference edge
set gain_step 0.05

# The walk spans 150 ps either side, because the cascoded pump's static offset lies near +100 ps
# at tt and fast and a walk of 50 ps did not reach its zero-charge point.
set walk_offset 150e-12
set walk [list $walk_offset $walk_offset 0 0 -$walk_offset -$walk_offset]
set lead 1e-9
set first_edge 1.5e-9

# The loop decks' 1e8 Ohm shunts drew about 45 nA from the pump output at tt, which the pump then
# replaced at every reference edge, a ripple of the deck and not of the loop. The detector, pump,
# filter and bias find their operating point with 1e12 Ohm.
set spur_solvers [lmap extra {klu "" reltol=5e-4} {string trim "rshunt=1e12 gmin=1e-10 itl1=500 $extra"}]

# codes and lock vctrl as the loop bench takes them, without the divider ring's load
if {[catch {
    pll::bias_nodesets
    lassign [pll::code_search [list pll::frequency band] band $target] band bands
    set pump [pll::pump_code [file join $root rtl pump_table.svh] 2 $band]
    set oscillator [split::oscillator $band]
    set curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
    set lock_vctrl [fit::solve $curve $target 0.3 2.1 1.2]
} message]} {
    fail "lock point: $message"
}
puts "band_code = $band"
puts "pump_code = $pump"
puts "lock_vctrl_v = [format %.4f $lock_vctrl]"
puts "vco_input_ff = [format %.1f [expr {[dict get $oscillator input_c] * 1e15}]]"

# oscillator gain from two runs either side of the lock vctrl
if {[catch {
    set split::vctrl_points [list [expr {$lock_vctrl - $gain_step}] [expr {$lock_vctrl + $gain_step}]]
    set gain_runs [split::oscillator $band]
    set f_low [dict get $gain_runs [lindex $split::vctrl_points 0]]
    set f_high [dict get $gain_runs [lindex $split::vctrl_points 1]]
    set kvco [measure::positive [expr {($f_high - $f_low) / (2.0 * $gain_step)}] "oscillator gain"]
} message]} {
    fail "oscillator gain: $message"
}
puts "kvco_mhz_per_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "kvco_rel = [format %.4f [expr {$kvco / $target}]]"

# detector, pump, filter, bias and the oscillator at the lock point; fb runs offsets[k] after
# ref in cycle k, both through kit buffers with a 200 Ohm source
proc spur_deck {title band pump vctrl offsets stop} {
    global vdd period first_edge
    set lines [list $title ".include $pll::header" ".include $pll::netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"
    lappend lines [pll::bits b $band 5] [pll::bits c $pump 4]
    foreach {net level} [list en {{vdd}} pre 0 pfd_en "pwl(0 0 0.2n 0 0.3n {vdd})"] {
        lappend lines "vsource_$net source_$net 0 $level" "xdrive_$net $net source_$net drive 0 sg13g2_buf_1"
    }

    set edge 100e-12
    set high [expr {$period / 2.0 - $edge}]
    lappend lines [format "vref_source ref_source 0 pulse(0 %s %.6e %.3e %.3e %.6e %.6e)" $vdd $first_edge $edge $edge $high $period]
    set points "0 0"
    set k 0
    foreach offset $offsets {
        set rise [expr {$first_edge + $k * $period + $offset}]
        set fall [expr {$rise + $edge + $high}]
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" $rise [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}]]
        incr k
    }
    lappend lines "vfb_source fb_source 0 pwl($points)"
    lappend lines "rref_source ref_source ref_in 200" "xref_driver ref ref_in drive 0 sg13g2_buf_2"
    lappend lines "rfb_source fb_source fb_in 200" "xfb_driver fb fb_in drive 0 sg13g2_buf_2"

    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"
    lappend lines "xpfd vdd 0 ref fb pfd_en up upb dn dnb wide pfd"
    lappend lines "xpump vddh vdd 0 up upb dn dnb icp c0 c1 c2 c3 pre vpre vctrl charge_pump"
    lappend lines "xfilter vctrl 0 loop_filter"
    lappend lines "xvco vddh vdd 0 vctrl b0 b1 b2 b3 b4 en ivco outp outn vco"

    # bias loads of the cells left out, and the ring and cml_div2 inputs on the oscillator
    lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u" "iring vddr 0 0.66m"
    lappend lines "cload_p outp 0 45f" "cload_n outn 0 45f"
    foreach {net load} {up 8f upb 8f dn 8f dnb 8f wide 5f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"

    set level [format %.5f $vctrl]
    lappend lines ".ic v(vctrl)=$level v(xfilter.r1_mid)=$level v(xfilter.c1_top)=$level v(xpump.idle)=$level"
    lappend lines ".probe i(xpump,15)" [pll::nodeset_line 1] ".options method=trap" "SOLVER"

    # The step is capped at the loop's 14 ps, because adaptive steps moved the pump's charge near
    # zero offset by up to 5 fC. At fast the charges came within 0.03 fC, and the spur within
    # 0.03 dB, of a 10 ps cap, for four fifths of the time.
    lappend lines ".control" "save v(ref) v(vctrl) xpump:vctrl#branch"
    lappend lines [format "tran %s %.6e 0 %s" $pll::max_step $stop $pll::max_step]

    # the probe gives the current into the pump's vctrl port (its 15th)
    lappend lines "let pump_current = 0 - xpump:vctrl#branch"
    lappend lines "wrdata $title.txt v(ref) v(vctrl) pump_current" "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# fb held at each offset for two cycles, and the second one measured, because the charge left on
# C2 flows on to C1 over the next cycle. The offset and ripple at zero charge are interpolated
# between the two cycles that bracket it, which saves a second run at the offset found.
set stop [expr {$first_edge + ([llength $walk] - 1) * $period + $period}]
set pll::solvers $spur_solvers
if {[catch {
    pll::simulate walk [spur_deck walk $band $pump $lock_vctrl $walk $stop]
    set cycles [spur::cycles [spice::path walk.txt] $vdd $period $harmonics $lead]
    set result [spur::walk $walk $cycles $kvco $f_ref]
} message]} {
    fail "ripple: $message"
}
foreach name {lag zero lead} cycle [dict get $result measured] {
    puts "walk_${name}_fc = [format %.3f [expr {[dict get $cycle charge] * 1e15}]]"
    puts "walk_${name}_ripple_pp_mv = [format %.3f [expr {[dict get $cycle peak_to_peak] * 1e3}]]"
    puts "walk_${name}_ripple_h1_uv = [format %.3f [expr {[lindex [spur::magnitudes [dict get $cycle phasors]] 0] * 1e6}]]"
}
puts "lock_offset_ps = [format %.2f [expr {[dict get $result zero] * 1e12}]]"
set n 0
foreach amplitude [dict get $result amplitudes] level [dict get $result levels] {
    incr n
    puts "ripple_h${n}_uv = [format %.3f [expr {$amplitude * 1e6}]]"
    puts "spur_h${n}_dbc = [format %.2f $level]"
}
puts "worst_harmonic = [dict get $result harmonic]"
puts "ref_spur_dbc = [format %.2f [dict get $result worst]]"

# The same walk with vctrl preset at each end of the window, band and code held, and the
# oscillator's gain there taken from the slope of its fitted curve. The oscillator then runs off
# its lock frequency, which the ripple does not see.
foreach {end level} {low 0.6 high 1.8} {
    if {[catch {
        set gain [measure::positive [fit::slope $curve $level] "oscillator gain at $level V"]
        pll::simulate walk_$end [spur_deck walk_$end $band $pump $level $walk $stop]
        set cycles [spur::cycles [spice::path walk_$end.txt] $vdd $period $harmonics $lead]
        set result [spur::walk $walk $cycles $gain $f_ref]
    } message]} {
        fail "ripple at $level V: $message"
    }
    puts "kvco_${end}_mhz_per_v = [format %.2f [expr {$gain / 1e6}]]"
    puts "lock_offset_${end}_ps = [format %.2f [expr {[dict get $result zero] * 1e12}]]"
    puts "worst_harmonic_$end = [dict get $result harmonic]"
    puts "ref_spur_${end}_dbc = [format %.2f [dict get $result worst]]"
}
puts "ngspice_min = [format %.2f [expr {$spice::seconds / 60.0}]]"
spice::report_processor_time
