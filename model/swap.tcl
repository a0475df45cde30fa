#!/usr/bin/env tclsh
# close the loop on behavioural cells, then swap one cell a step for its transistor netlist
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
cd $root

# one step in its own process, so that every step starts from a clean bench state; the loop
# bench refuses behavioural cells, so the study calls the loop procedures itself
if {[lindex $argv 0] eq "step"} {
    lassign $argv -> header netlist run
    foreach library {wave measure spice pll} {
        source [file join benches lib $library.tcl]
    }
    spice::init $run [list [file join build model vco_phase.osdi] [file join build model ilfd_wave.osdi]]
    pll::setup $header $netlist [file join ip pll_top.spice]
    set result [pll::loop [dict create pump_table [file join rtl pump_table.svh]]]
    foreach name {lock_error_ps count_error start_error_ps power_mw} {
        puts "$name = [format %.4g [dict get $result $name]]"
    }
    exit 0
}

set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
set last_step [expr {[llength $argv] > 1 ? [lindex $argv 1] : 8}]
set header [file join build dev $corner.header]
if {![file exists $header]} {
    error "swap: no corner header $header (make headers)"
}
if {![file exists [file join build model vco_phase.osdi]]} {
    error "swap: build the model first (make model)"
}

set order {loop_filter charge_pump pfd tspc_div cml_div2 bias ilfd vco}
set cells {bias vco ilfd cml_div2 tspc_div pfd charge_pump loop_filter}
set folder [file join build swap $corner]
file mkdir $folder
set summary [open [file join $folder summary.txt] w]

for {set step 0} {$step <= min($last_step, [llength $order])} {incr step} {
    set swapped [lrange $order 0 [expr {$step - 1}]]
    set run [file normalize [file join $folder step$step]]
    file mkdir $run
    set netlist [open [file join $run netlist.spice] w]
    foreach cell $cells {
        set source [expr {$cell in $swapped ? "ip/$cell.spice" : "model/cells/$cell.spice"}]
        set channel [open $source]
        puts $netlist [read $channel]
        close $channel
    }
    close $netlist
    set label [expr {$step == 0 ? "behavioural" : "+[lindex $order [expr {$step - 1}]]"}]
    set start [clock seconds]
    if {[catch {exec [info nameofexecutable] $script step [file normalize $header] [file join $run netlist.spice] $run 2>@1} output]} {
        set verdict "no result: [lindex [split $output \n] end]"
    } else {
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^(lock_error_ps|count_error|start_error_ps|power_mw) = (\S+)$} $line -> name value]} {
                lappend figures "$name=$value"
            }
        }
        set verdict [join $figures " "]
    }
    set line [format "%-2d %-14s %5d s  %s" $step $label [expr {[clock seconds] - $start}] $verdict]
    puts $line
    puts $summary $line
    flush $summary
}
close $summary
