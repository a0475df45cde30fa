#!/usr/bin/env tclsh
# closed loop on transistors at N = 32, from codes picked at this corner
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib pll.tcl]
set started [clock milliseconds]

spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
pll::require_transistors $env(SIGNOFF_NETLIST)
if {[info exists env(MODEL_OSDI)]} {
    error "loop: the sign-off loop runs transistors alone, so MODEL_OSDI is refused"
}
spice::init $env(SIGNOFF_DIR)
set root [file dirname $here]
pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]

set result [pll::loop [dict create pump_table [file join $root rtl pump_table.svh]]]
foreach name {lock_error_ps settle_error_ps count_error start_error_ps power_mw ilfd_ring_mw} {
    puts "$name = [format %.4g [dict get $result $name]]"
}

# step_error_pct comes from pll::agreement once this corner's block fits give the loop
# model's parameters, so it is not printed yet and its row stays open
puts "ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
puts "wall_min = [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]"
