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
set settle 3e-9
set stop 12e-9
set max_step 8e-12

proc wave_name {code vctrl} {
    return [format "wave_%02d_%s.txt" $code $vctrl]
}

# bench circuit
set deck [subst -nocommands {* vco bands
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

.option method=trap
.control
set wr_singlescale
}]

# bit levels follow the corner's vdd, read from the header
set channel [open $header_path]
set header [read $channel]
close $channel
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $header -> vdd_level]} {
    puts stderr "vco: the header sets no .param vdd"
    exit 1
}

for {set code 0} {$code < $codes} {incr code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        append deck "alter vb$bit dc=[expr {($code >> $bit) & 1 ? $vdd_level : 0}]\n"
    }
    foreach vctrl [concat $window_ends $gain_points] {
        append deck "alter vvc dc=$vctrl\n"
        append deck "tran $max_step $stop 0 $max_step\n"
        append deck "wrdata [wave_name $code $vctrl] v(outp)-v(outn)\n"
        append deck "destroy all\n"
    }
}
append deck ".endc\n.end\n"

if {[catch {
    spice::init $env(SIGNOFF_DIR)
    set seconds [spice::run vco_bands $deck]
} message]} {
    puts stderr "vco: $message"
    exit 1
}

# frequencies
if {[catch {
    for {set code 0} {$code < $codes} {incr code} {
        foreach vctrl [concat $window_ends $gain_points] {
            lassign [measure::read_wave [spice::path [wave_name $code $vctrl]]] time values
            set f($code,$vctrl) [expr {[measure::frequency $time $values $settle] / 1e9}]
        }
    }
    set all {}
    foreach key [array names f] {
        lappend all $f($key)
    }
    set f_low [tcl::mathfunc::min {*}$all]
    set f_high [tcl::mathfunc::max {*}$all]
    set overlaps {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        set next [expr {$code + 1}]
        lappend overlaps [measure::overlap_pct $f($code,0.6) $f($code,1.8) $f($next,0.6) $f($next,1.8)]
    }
    set gains {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend gains [measure::kvco_rel $f($code,1.1) $f($code,1.3) 0.2]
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
puts $channel "ngspice seconds: [format %.1f $seconds]"
close $channel

puts "f_low_ghz = [format %.4f $f_low]"
puts "f_high_ghz = [format %.4f $f_high]"
foreach overlap $overlaps {
    puts "band_overlap_pct = [format %.3f $overlap]"
}
foreach gain $gains {
    puts "kvco_rel = [format %.4f $gain]"
}
