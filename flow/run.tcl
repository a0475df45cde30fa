#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl [WORK_DIRECTORY]
set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]

if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $here .. build flow]]
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the OpenROAD flow"
    exit 1
}

# stock flow, from a clean folder
set flow_work [file join $work orfs]
file delete -force $flow_work
file mkdir $flow_work
set log [file join $work flow.log]
set corners {slow fast}
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$flow_work \
        NUM_CORES=1 finish >& $log
}]} {
    puts stderr "flow: the flow failed, see $log"
    exit 1
}

# figures
set base [file join pll_ctrl base]
set logs [file join $flow_work logs ihp-sg13g2 $base]
set reports [file join $flow_work reports ihp-sg13g2 $base]
if {[catch {
    set violations [flow::route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set slacks [flow::corner_slacks [file join $reports 6_corners.rpt]]
    set setup [flow::worst_slack $slacks setup $corners]
    set hold [flow::worst_slack $slacks hold $corners]
    set derate [flow::derate_pct [file join $reports 6_corners.sdc]]
} message]} {
    puts stderr $message
    exit 1
}

puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "derate_pct = $derate"
foreach corner $corners {
    puts "setup_slack_${corner}_ns = [dict get $slacks $corner setup]"
    puts "hold_slack_${corner}_ns = [dict get $slacks $corner hold]"
}

source [file join $here .. benches lib spice.tcl]
spice::report_processor_time
