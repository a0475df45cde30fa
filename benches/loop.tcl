#!/usr/bin/env tclsh
# closed loop at N = 32 in the two runs: settling with the oscillator and dividers behavioural
# and fitted here (run S), and ten reference cycles on transistors alone, started in lock (run T).
# Run T runs in a second ngspice process beside run S, so the bench's wall time is the fits, run T
# and the fitted run from run T's start.
set script [file normalize [info script]]
set here [file dirname $script]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib pll.tcl]
source [file join $here lib loopmodel.tcl]
source [file join $here lib split.tcl]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc minutes_since {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]]
}

if {[catch {spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}} message]} {
    fail $message
}
if {[info exists env(MODEL_OSDI)] || [info exists env(MODEL_PARAMETERS)]} {
    fail "the sign-off loop takes no model or parameters from outside the bench"
}
set ten_only [expr {[lindex $argv 0] eq "ten"}]
if {[catch {
    pll::require_transistors $env(SIGNOFF_NETLIST)
    spice::init [expr {$ten_only ? [file join $env(SIGNOFF_DIR) ten] : $env(SIGNOFF_DIR)}]
    set root [file dirname $here]
    pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]
} message]} {
    fail $message
}

# run T alone, in a process and folder of its own that runs beside run S:
# tclsh benches/loop.tcl ten BAND TRIM PUMP PRESET_V PLANT_S; its figures go to ten/ten_result.tcl
if {$ten_only} {
    if {[llength $argv] != 6} {
        fail "run T takes band, trim and pump codes, the preset vctrl and the planted error"
    }
    lassign [lrange $argv 1 end] band trim pump preset plant
    if {[catch {
        pll::bias_nodesets
        set ten [split::ten_cycles $band $trim $pump $preset $plant]
        dict set ten ngspice_seconds $spice::seconds
        set channel [open [spice::path ten_result.tcl] w]
        puts $channel $ten
        close $channel
    } message]} {
        fail "run T: $message"
    }
    exit 0
}
set f_ref $pll::f_ref
set ratio 32
set target [expr {$ratio * $f_ref}]
set start_error 1.25e-9
set cycles 56
set plant 50e-12

# preset codes by short block decks
if {[catch {
    pll::bias_nodesets
    lassign [pll::search [list pll::frequency band] $target] band bands
    lassign [pll::search [list pll::frequency trim] [expr {$target / 2.0}]] trim trims
    set pump [pll::pump_code [file join $root rtl pump_table.svh] 2 $band]
} message]} {
    fail "codes: $message"
}
puts "band_code = $band"
puts "trim_code = $trim"
puts "pump_code = $pump"

# the oscillator and dividers fitted at the codes found
if {[catch {
    set oscillator [split::oscillator $band]
    set ring_free [dict get $trims $trim]
    set curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
    set lock_vctrl [fit::solve $curve $target 0.3 2.1 1.2]
    set levels [list [expr {$lock_vctrl - 0.15}] [expr {$lock_vctrl + 0.15}]]
    set chain [split::chain $band $trim $levels $ring_free]

    # the oscillator deck's 45 fF loads stand in for the ring and cml_div2, which the chain deck holds
    set load_factor [split::load_factor $curve [dict get $chain levels] [dict get $chain injected]]
    set preset [split::preset_level $curve [dict get $chain levels] [dict get $chain injected] $target]
    foreach level {0.6 1.2 1.8} {
        dict set oscillator $level [expr {[dict get $oscillator $level] * $load_factor}]
    }
    set params [split::parameters $f_ref $band $trim $oscillator $ring_free $chain]
} message]} {
    fail "fits: $message"
}
foreach level {0.6 1.2 1.8} {
    puts "fit_vco_f[string map {. {}} $level]_ghz = [format %.5f [expr {[dict get $oscillator $level] / 1e9}]]"
}
puts "fit_vco_input_ff = [format %.1f [expr {[dict get $oscillator input_c] * 1e15}]]"
puts "fit_vco_load_factor = [format %.5f $load_factor]"
puts "fit_ring_free_ghz = [format %.4f [expr {$ring_free / 1e9}]]"
puts "fit_ring_lock_rel = [format %.4f [dict get $chain ring_lock_rel]]"
puts "fit_div_delay_ps = [format %.1f [expr {[dict get $chain div_delay_s] * 1e12}]]"
puts "preset_vctrl_v = [format %.5f $preset]"
puts "fits_min = [minutes_since $started]"

# run T from the preset with fb 50 ps late, in a second process while run S runs here
if {[catch {
    set child [open |[list [info nameofexecutable] $script ten $band $trim $pump $preset $plant 2>@1] r]
} message]} {
    fail "run T: $message"
}

# run S from 1.25 ns
if {[catch {
    set settled [split::settle [spice::path settle] $params $band $trim $pump $start_error $cycles [dict get $oscillator input_c]]
} message]} {
    catch {exec kill {*}[pid $child]}
    fail "run S: $message"
}
puts "start_error_ps = [format %.4g [dict get $settled start_error_ps]]"
puts "settle_error_ps = [format %.4g [dict get $settled settle_error_ps]]"
puts "settle_last_error_ps = [format %.4g [dict get $settled last_error_ps]]"
puts "settle_vctrl_v = [format %.4f [dict get $settled vctrl_v]]"
puts "settle_min = [format %.1f [expr {[dict get $settled seconds] / 60.0}]]"

# run T's own lines (a solver set tried again, a step fallen back), then its figures
set ten_output [read $child]
if {[catch {close $child} message]} {
    puts stderr $ten_output
    fail "run T: $message"
}
puts -nonewline $ten_output
if {[catch {
    set channel [open [file join $env(SIGNOFF_DIR) ten ten_result.tcl]]
    set ten [read $channel]
    close $channel
    foreach name {lock_error_ps count_error correction_ok power_mw ilfd_ring_mw start_error_ps buffer_ps
            start_frequency_hz reference errors seconds ngspice_seconds} {
        if {![dict exists $ten $name]} {
            error "no $name"
        }
    }
} message]} {
    fail "run T's figures: $message"
}
set spice::seconds [expr {$spice::seconds + [dict get $ten ngspice_seconds]}]
foreach name {lock_error_ps count_error correction_ok power_mw ilfd_ring_mw} {
    puts "$name = [format %.4g [dict get $ten $name]]"
}
set ten_start [expr {[dict get $ten start_error_ps] * 1e-12}]
puts "ten_start_error_ps = [format %.4g [dict get $ten start_error_ps]]"
puts "ten_preset_offset_ps = [format %.4g [expr {[dict get $ten start_error_ps] - $plant * 1e12}]]"
puts "ten_buffer_ps = [format %.4g [dict get $ten buffer_ps]]"
puts "ten_min = [format %.1f [expr {[dict get $ten seconds] / 60.0}]]"

puts "ten_start_frequency_ppm = [format %.4g [expr {([dict get $ten start_frequency_hz] / $target - 1.0) * 1e6}]]"

# the fitted run from run T's start: the same phase error at the first enabled reference edge,
# and vctrl where the model's oscillator runs at the rate that run T's oscillator had before it
if {[catch {
    set same_vctrl [split::model_level $oscillator [dict get $ten start_frequency_hz]]
    set measured {}
    set first [lindex [dict get $ten reference] 0]
    foreach edge [dict get $ten reference] error [dict get $ten errors] {
        lappend measured [list [expr {$edge - $first}] $error]
    }
    set modelled [split::same_start [spice::path same_start] $params $band $trim $pump $ten_start \
        [llength $measured] [dict get $oscillator input_c] $same_vctrl]
    set step_error [pll::step_error $measured $modelled $ten_start]
} message]} {
    fail "fitted run from run T's start: $message"
}
puts "same_start_vctrl_v = [format %.5f $same_vctrl]"
puts "step_error_pct = [format %.4g $step_error]"
puts "ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
puts "wall_min = [minutes_since $started]"
