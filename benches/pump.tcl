#!/usr/bin/env tclsh
# charge pump gain near lock and at 1 ns, up and dn current match, and static offset, with the
# detector, pump, filter and bias on transistors
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib pll.tcl]
source [file join $here lib pump.tcl]
source [file join $root tools pump_table.tcl]

proc fail {message} {
    puts stderr "pump: $message"
    catch {spice::report_processor_time}
    exit 1
}

if {[catch {spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT}} message]} {
    fail $message
}
if {[catch {
    pll::require_transistors $env(SIGNOFF_NETLIST)
    spice::init $env(SIGNOFF_DIR)
    pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]
    set vdd [pll::parameter vdd]
} message]} {
    fail $message
}

set period [expr {1.0 / $pll::f_ref}]
set first_edge 1.5e-9
set lead 1e-9
set levels {0.6 1.2 1.8}
set offsets [list 0 1e-10 -1e-10 1e-9 -1e-9]
set settle 2
set hold 1

# a fixed step, because adaptive steps near lock moved the charge of a cycle by up to 5 fC. A 10 ps
# step gave the same figures within 0.008 of gain and 2.1 ps of offset in twice the time.
set step 20e-12

# codes: the lowest and highest that the pump table gives at the bands this corner picks
if {[catch {
    set corner $env(SIGNOFF_CORNER)
    set bands [file join $root doc results vco_bands_$corner.txt]
    lassign [pump::load $bands] origin table
    set picked {}
    foreach {ratio target} $pump::ratios {
        set band [pump::pick $table $target]
        lappend picked [pll::pump_code [file join $root rtl pump_table.svh] $ratio $band]
    }
    set codes [lsort -integer -unique $picked]
    if {[llength $codes] > 2} {
        set codes [list [lindex $codes 0] [lindex $codes end]]
    }
} message]} {
    fail "pump codes: $message"
}
puts "pump_code_low = [lindex $codes 0]"
puts "pump_code_high = [lindex $codes end]"

# code bits at the first code, stepping to the last at switch
proc code_sources {codes switch} {
    global vdd
    set first [lindex $codes 0]
    set second [lindex $codes end]
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set before [expr {(($first >> $bit) & 1) * $vdd}]
        set after [expr {(($second >> $bit) & 1) * $vdd}]
        lappend lines [format "vcode$bit c$bit 0 pwl(0 %s %.6e %s %.6e %s)" $before $switch $before [expr {$switch + 100e-12}] $after]
    }
    return $lines
}

# detector, pump, loop filter and bias; fb runs each cycle's offset after ref, both through kit
# buffers with a 200 Ohm source; vctrl starts at level
proc staircase_deck {title level cycles} {
    global vdd period first_edge lead step codes settle offsets hold
    set lines [list $title ".include $pll::header" ".include $pll::netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"

    set per_code [expr {$settle + [llength $offsets] * $hold}]
    set switch [expr {$first_edge + ($per_code - 0.5) * $period}]
    lappend lines {*}[code_sources $codes $switch]
    foreach {net level_source} [list en {{vdd}} pre 0 pfd_en "pwl(0 0 0.2n 0 0.3n {vdd})"] {
        lappend lines "vsource_$net source_$net 0 $level_source" "xdrive_$net $net source_$net drive 0 sg13g2_buf_1"
    }

    set edge 100e-12
    set high [expr {$period / 2.0 - $edge}]
    lappend lines [format "vref_source ref_source 0 pulse(0 %s %.6e %.3e %.3e %.6e %.6e)" $vdd $first_edge $edge $edge $high $period]
    set points "0 0"
    set k 0
    foreach cycle $cycles {
        set offset [lindex $cycle 1]
        set rise [expr {$first_edge + $k * $period + $offset}]
        set fall [expr {$rise + $edge + $high}]
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" $rise [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}]]
        incr k
    }
    lappend lines "vfb_source fb_source 0 pwl($points)"
    lappend lines "rref_source ref_source ref_in 200" "xref_driver ref ref_in drive 0 sg13g2_buf_2"
    lappend lines "rfb_source fb_source fb_in 200" "xfb_driver fb fb_in drive 0 sg13g2_buf_2"

    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"
    lappend lines "vreference icp icp_pump 0"
    lappend lines "xpfd vdd 0 ref fb pfd_en up upb dn dnb wide pfd"
    lappend lines "xpump vddh vdd 0 up upb dn dnb icp_pump c0 c1 c2 c3 pre vpre out charge_pump"
    lappend lines "vout out vctrl 0" "xfilter vctrl 0 loop_filter"

    # loads of the cells left out: the oscillator's input on vctrl and its bias, cml_div2's bias
    # and the divider ring's supply
    lappend lines "cvco vctrl 0 50f" "xvco_diode ivco ivco 0 0 npn13G2 Nx=1"
    lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u" "iring vddr 0 0.66m"
    foreach {net load} {up 8f upb 8f dn 8f dnb 8f wide 5f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }

    set value [format %.4f $level]
    lappend lines ".ic v(vctrl)=$value v(xfilter.r1_mid)=$value v(xfilter.c1_top)=$value v(xpump.idle)=$value"
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER"
    set stop [expr {$first_edge + [llength $cycles] * $period - $lead + 0.5e-9}]
    lappend lines ".control" "save v(ref) i(vout) i(vreference)"
    lappend lines [format "tran %s %.6e 0 %s" $step $stop $step]
    lappend lines "meas tran reference avg i(vreference) from=[format %.6e $first_edge] to=[format %.6e $stop]"
    lappend lines "let reference_ua = reference * 1e6" "echo reference_ua = \$&reference_ua"
    lappend lines "wrdata $title.txt v(ref) i(vout)" "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# up steered to vctrl in one pump and dn in the other, each with its own bias cell, over the
# window at both codes
proc match_deck {title} {
    global codes vdd
    set lines [list $title ".include $pll::header" ".include $pll::netlist"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlevel level 0 1.2" "vpre vpre 0 1.2"
    foreach side {up dn} controls {{vdd 0 0 vdd} {0 vdd vdd 0}} {
        lappend lines "xbias_$side vddh vdd 0 vdd ivco_$side icml_$side icp_$side vinj_$side vpre_$side vddr_$side ok_$side bias"
        lappend lines "xvco_diode_$side ivco_$side ivco_$side 0 0 npn13G2 Nx=1" "xcml_diode_$side icml_$side icml_$side 0 0 sg13_hv_nmos w=20u l=1u"
        lappend lines "iring_$side vddr_$side 0 0.66m"
        lappend lines "xpump_$side vddh vdd 0 $controls icp_$side c0 c1 c2 c3 0 vpre out_$side charge_pump"
        lappend lines "vout_$side level out_$side 0"
    }
    lappend lines "vcode0 c0 0 0" "vcode1 c1 0 0" "vcode2 c2 0 0" "vcode3 c3 0 0"
    lappend lines [pll::nodeset_line 1] "SOLVER" ".control"
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vcode$bit = [expr {(($code >> $bit) & 1) * $vdd}]"
        }
        lappend lines "dc vlevel 0.6 1.8 0.05" "let up_current = 0 - i(vout_up)" "let dn_current = i(vout_dn)"
        lappend lines "wrdata ${title}_$code.txt up_current dn_current"
    }
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# The loop decks' 1e8 Ohm shunts would draw about 0.3 fC a cycle from the pump's output, so
# every solver set here keeps 1e12 Ohm. Newton's direct run is skipped as in the loop decks: at
# slow and vctrl 1.2 V only gmin stepping with KLU found the transient operating point.
set pll::solvers {
    "rshunt=1e12 gmin=1e-10 itl1=500 noopiter klu"
    "rshunt=1e12 gmin=1e-10 itl1=500 klu"
    "rshunt=1e12 gmin=1e-10 itl1=500"
    "rshunt=1e12 gmin=1e-10 itl1=500 reltol=5e-4"
}

if {[catch {pll::bias_nodesets} message]} {
    fail "bias operating point: $message"
}

# staircase at each level
set cycles [pump_bench::staircase $codes $offsets $settle $hold]
set gains_lock {}
set gains_wide {}
set zeros {}
foreach level $levels {
    set name staircase_[string map {. p} $level]
    if {[catch {
        pll::simulate $name [staircase_deck $name $level $cycles]
        set channel [open [spice::path $name.log]]
        set log [read $channel]
        close $channel
        if {![regexp -line {^reference_ua = (\S+)$} $log -> reference_ua]} {
            error "no reference current in the log"
        }
        measure::positive $reference_ua "reference current"
        set charges [pump_bench::charges [spice::path $name.txt] $vdd $period $lead]
        set by_code [pump_bench::sort_charges $cycles $charges]
    } message]} {
        fail "staircase at $level V: $message"
    }
    foreach code $codes {
        set current [expr {($code + 1) * $reference_ua * 1e-6 / 2.0}]
        if {[catch {pump_bench::gains [dict get $by_code $code] $current} result]} {
            fail "figures at $level V, code $code: $result"
        }
        set tag "v[string map {. p} $level]_code$code"
        foreach key {lock_lead lock_lag wide_lead wide_lag} {
            puts "gain_${key}_$tag = [format %.4f [dict get $result $key]]"
        }
        puts "offset_ps_$tag = [format %.2f [expr {[dict get $result zero] * 1e12}]]"
        lappend gains_lock [dict get $result lock_lead] [dict get $result lock_lag]
        lappend gains_wide [dict get $result wide_lead] [dict get $result wide_lag]
        lappend zeros [dict get $result zero]
    }
    puts "reference_ua_v[string map {. p} $level] = [format %.3f $reference_ua]"
}

# current match over the window
set mismatches {}
if {[catch {
    pll::simulate match [match_deck match]
    foreach code $codes {
        set worst [pump_bench::mismatch [spice::path match_$code.txt] 0.6 1.8]
        puts "mismatch_pct_code$code = [format %.3f $worst]"
        lappend mismatches $worst
    }
} message]} {
    fail "current match: $message"
}

puts "pump_gain = [format %.4f [lindex [pump_bench::farthest $gains_wide 1.0] 0]]"
puts "pump_gain_lock = [format %.4f [lindex [pump_bench::farthest $gains_lock 1.0] 0]]"
puts "pump_mismatch_pct = [format %.3f [expr {abs([lindex [pump_bench::farthest $mismatches 0.0] 0])}]]"
puts "pump_offset_ps = [format %.2f [expr {abs([lindex [pump_bench::farthest $zeros 0.0] 0]) * 1e12}]]"
puts "ngspice_min = [format %.2f [expr {$spice::seconds / 60.0}]]"
spice::report_processor_time
