#!/usr/bin/env tclsh
# closed loop on transistors at N = 32, from codes picked at this corner
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib pll.tcl]

spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
set extra_osdi {}
if {[info exists env(MODEL_OSDI)]} {
    set extra_osdi [split $env(MODEL_OSDI) :]
}
spice::init $env(SIGNOFF_DIR) $extra_osdi
pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join [pwd] ip pll_top.spice]

set ratio 32
set f_ref 37.5e6
set start_offset 2.5e-9
set run_time 2e-6

pll::bias_nodesets

# preset codes by short measurements
set band [pll::nearest_code band 1.2e9]
set trim [pll::nearest_code trim 0.6e9]
puts "band_code = $band"
puts "trim_code = $trim"

# 100 ns slice with the detector off
set slice_seconds [pll::slice $band $trim]
puts "slice_s = $slice_seconds"
puts "estimate_min = [format %.1f [expr {$slice_seconds * $run_time / 100e-9 / 60.0}]]"

# reference lands 2.5 ns ahead of a feedback edge after 60 ns
set fb_edges [pll::edges slice fb]
set fb_index [lsearch -real -sorted -bisect $fb_edges 60e-9]
set fb_edge [lindex $fb_edges [expr {$fb_index + 1}]]
if {$fb_edge eq ""} {
    error "loop: no feedback edge after 60 ns in the slice"
}
set ref_start [expr {$fb_edge - $start_offset}]
pll::closed $band $trim $ref_start $run_time

# figures over the last ten reference cycles
set result [pll::lock_figures closed $ratio]
dict for {name value} $result {
    puts "$name = [format %.4g $value]"
}
