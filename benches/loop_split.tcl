#!/usr/bin/env tclsh
# closed loop at N = 32 as two runs: settling with the oscillator and dividers behavioural (run S),
# then ten reference cycles on transistors alone from run S's vctrl (run T)
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib pll.tcl]
source [file join $here lib loopmodel.tcl]
source [file join $here lib split.tcl]
set started [clock milliseconds]

spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
pll::require_transistors $env(SIGNOFF_NETLIST)
spice::init $env(SIGNOFF_DIR)
set root [file dirname $here]
pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]
set f_ref $pll::f_ref
set ratio 32
set start_error 1.25e-9
set cycles 56
set model_file [expr {[info exists env(MODEL_PARAMETERS)] ? $env(MODEL_PARAMETERS) : ""}]

proc seconds_since {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# preset codes by short block decks
pll::bias_nodesets
lassign [pll::search [list pll::frequency band] [expr {$ratio * $f_ref}]] band bands
lassign [pll::search [list pll::frequency trim] [expr {$ratio * $f_ref / 2.0}]] trim trims
set pump [pll::pump_code [file join $root rtl pump_table.svh] 2 $band]
puts "band_code = $band"
puts "trim_code = $trim"
puts "pump_code = $pump"
foreach {kind measured} [list band $bands trim $trims] {
    foreach code [lsort -integer [dict keys $measured]] {
        puts "${kind}_f${code}_ghz = [format %.4f [expr {[dict get $measured $code] / 1e9}]]"
    }
}

# fits at the codes found
set oscillator [split::oscillator $band]
set ring_free [dict get $trims $trim]
set curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
set lock_vctrl [fit::solve $curve [expr {$ratio * $f_ref}] 0.3 2.1 1.2]
set chain [split::chain $band $trim [list [expr {$lock_vctrl - 0.15}] [expr {$lock_vctrl + 0.15}]] $ring_free]

# the oscillator deck's 45 fF loads stand in for the ring and cml_div2, which the chain deck holds
set load_factor [split::load_factor $curve [dict get $chain levels] [dict get $chain injected]]
foreach level {0.6 1.2 1.8} {
    dict set oscillator $level [expr {[dict get $oscillator $level] * $load_factor}]
}
set curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
set lock_vctrl [fit::solve $curve [expr {$ratio * $f_ref}] 0.3 2.1 1.2]
foreach level {0.6 1.2 1.8} {
    puts "fit_vco_f[string map {. {}} $level]_ghz = [format %.4f [expr {[dict get $oscillator $level] / 1e9}]]"
}
puts "fit_vco_input_ff = [format %.1f [expr {[dict get $oscillator input_c] * 1e15}]]"
puts "fit_ring_free_ghz = [format %.4f [expr {$ring_free / 1e9}]]"
puts "fit_ring_lock_rel = [format %.4f [dict get $chain ring_lock_rel]]"
puts "fit_div_delay_ps = [format %.1f [expr {[dict get $chain div_delay_s] * 1e12}]]"
puts "fit_vco_load_factor = [format %.5f $load_factor]"
puts "fit_lock_vctrl_v = [format %.4f $lock_vctrl]"
puts "block_min = [format %.1f [expr {[seconds_since $started] / 60.0}]]"
puts "block_ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
set params [split::parameters $f_ref $band $trim $oscillator $ring_free $chain $model_file]

# run S, whose time is nearly all ngspice
set settled [split::settle [spice::path settle] $params $band $trim $pump $start_error $cycles [dict get $oscillator input_c]]
puts "start_error_ps = [format %.4g [dict get $settled start_error_ps]]"
puts "settle_error_ps = [format %.4g [dict get $settled settle_error_ps]]"
puts "settle_last_error_ps = [format %.4g [dict get $settled last_error_ps]]"
puts "settle_vctrl_v = [format %.4f [dict get $settled vctrl_v]]"
puts "settle_min = [format %.1f [expr {[dict get $settled seconds] / 60.0}]]"

# the model from the same start
if {$model_file ne ""} {
    set model_started [clock milliseconds]
    set modelled [loopmodel::step [spice::path model] $params $band $trim $pump 2 $start_error \
        [expr {($cycles + 0.25) / $f_ref}]]
    puts "step_error_pct = [format %.4g [pll::step_error [dict get $settled curve] $modelled $start_error]]"
    puts "model_s = [format %.1f [seconds_since $model_started]]"
} else {
    puts stderr "loop_split: no MODEL_PARAMETERS, so the model's own step response is not run"
}

# run T
set ngspice_before $spice::seconds
set ten [split::ten_cycles $band $trim $pump [dict get $settled vctrl_v] 200e-12]
foreach name {lock_error_ps count_error correction_ok power_mw ilfd_ring_mw} {
    puts "$name = [format %.4g [dict get $ten $name]]"
}
puts "ten_start_error_ps = [format %.4g [dict get $ten start_error_ps]]"
puts "ten_ngspice_min = [format %.1f [expr {($spice::seconds - $ngspice_before) / 60.0}]]"
puts "ten_wall_min = [format %.1f [expr {[dict get $ten seconds] / 60.0}]]"
puts "wall_min = [format %.1f [expr {[seconds_since $started] / 60.0}]]"
