#!/usr/bin/env tclsh
# closed loop at N = 32 in the two runs: settling with the oscillator and dividers behavioural
# and fitted here (run S), and ten reference cycles on transistors alone, started in lock with
# planted errors of both signs (run T). The trim search, two of the chain deck's runs and both
# signs of run T run in processes of their own, beside this one on the sign-off run's extra lanes
# while they are free, and otherwise one after the other.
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
    split::stop_parts
    puts stderr "loop: $message"
    catch {spice::report_processor_time}
    exit 1
}

proc minutes_since {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]]
}

proc start_part {name kind arguments} {
    global env script
    if {[catch {split::start_part $script $env(SIGNOFF_DIR) $name $kind $arguments} message]} {
        fail "$name: $message"
    }
}

# a part's own lines (a solver set tried again, a step fallen back) are passed on
proc finish_part {name needed} {
    if {[catch {split::finish_part $name $needed} finished]} {
        fail $finished
    }
    puts -nonewline [dict get $finished output]
    set result [dict get $finished result]
    set spice::seconds [expr {$spice::seconds + [dict get $result ngspice_seconds]}]
    return $result
}

if {[catch {spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}} message]} {
    fail $message
}
if {[info exists env(MODEL_OSDI)] || [info exists env(MODEL_PARAMETERS)]} {
    fail "the sign-off loop takes no model or parameters from outside the bench"
}
set part [expr {[lindex $argv 0] eq "part" ? [lindex $argv 1] : ""}]
if {[catch {
    pll::require_transistors $env(SIGNOFF_NETLIST)
    spice::init [expr {$part ne "" ? [file join $env(SIGNOFF_DIR) $part] : $env(SIGNOFF_DIR)}]
    set root [file dirname $here]
    pll::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]
} message]} {
    fail $message
}

# one part alone: tclsh benches/loop.tcl part NAME takes NAME/request.tcl and writes NAME/result.tcl
if {$part ne ""} {
    if {[llength $argv] != 2} {
        fail "a part takes its name alone"
    }
    if {[catch {
        set channel [open [spice::path request.tcl]]
        set request [read $channel]
        close $channel
        set pll::nodesets [dict get $request nodesets]
        set arguments [dict get $request arguments]
        switch -- [dict get $request kind] {
            trim {
                lassign [pll::code_search [list pll::frequency trim] trim {*}$arguments] code measured
                set result [dict create code $code measured $measured]
            }
            chain {
                set result [dict create wave [split::chain_run {*}$arguments]]
            }
            ten {
                set result [split::ten_cycles {*}$arguments]
            }
            default {
                error "unknown kind [dict get $request kind]"
            }
        }
        dict set result ngspice_seconds $spice::seconds
        set channel [open [spice::path result.tcl] w]
        puts $channel $result
        close $channel
    } message]} {
        fail "$part: $message"
    }
    exit 0
}

set f_ref $pll::f_ref
set ratio 32
set target [expr {$ratio * $f_ref}]
set start_error 1.25e-9
set cycles 56
set plant 100e-12

# preset codes by short block decks, the trim search beside the band search and the oscillator
if {[catch {
    pll::bias_nodesets
    start_part trim trim [list [expr {$target / 2.0}]]
    lassign [pll::code_search [list pll::frequency band] band $target] band bands
    set pump [pll::pump_code [file join $root rtl pump_table.svh] 2 $band]
    set oscillator [split::oscillator $band 1]
} message]} {
    fail "codes: $message"
}
set trim_search [finish_part trim {code measured}]
set trim [dict get $trim_search code]
set trims [dict get $trim_search measured]
puts "band_code = $band"
puts "trim_code = $trim"
puts "pump_code = $pump"

# the oscillator and dividers fitted at the codes found, the chain's lock runs side by side
if {[catch {
    set ring_free [dict get $trims $trim]
    set curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
    set lock_vctrl [fit::solve $curve $target 0.3 2.1 1.2]
    set levels [list [expr {$lock_vctrl - 0.15}] [expr {$lock_vctrl + 0.15}]]
    foreach name {low high} level $levels {
        start_part chain_$name chain [list $band $trim $name $level]
    }
    set direct [split::chain_run $band $trim direct [lindex $levels 0]]
} message]} {
    fail "fits: $message"
}
set lock_files [lmap name {low high} {dict get [finish_part chain_$name wave] wave}]
if {[catch {
    set chain [split::chain $direct $lock_files $levels $ring_free]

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
puts "fit_vco_lag_ns = [format %.3f [expr {[dict get $oscillator lag] * 1e9}]]"
puts "fit_ring_free_ghz = [format %.4f [expr {$ring_free / 1e9}]]"
puts "fit_ring_lock_rel = [format %.4f [dict get $chain ring_lock_rel]]"
puts "fit_div_delay_ps = [format %.1f [expr {[dict get $chain div_delay_s] * 1e12}]]"
puts "preset_vctrl_v = [format %.5f $preset]"
puts "fits_min = [minutes_since $started]"

# run T from the preset with fb planted 100 ps late and 100 ps early, each in a process of
# its own while run S runs here
foreach sign {plus minus} value [list $plant [expr {-$plant}]] {
    start_part ten_$sign ten [list $band $trim $pump $preset $value]
}

# run S from 1.25 ns
if {[catch {
    set settled [split::settle [spice::path settle] $params $band $trim $pump $start_error $cycles [dict get $oscillator input_c]]
} message]} {
    fail "run S: $message"
}
puts "start_error_ps = [format %.4g [dict get $settled start_error_ps]]"
puts "settle_error_ps = [format %.4g [dict get $settled settle_error_ps]]"
puts "settle_last_error_ps = [format %.4g [dict get $settled last_error_ps]]"
puts "settle_vctrl_v = [format %.4f [dict get $settled vctrl_v]]"
puts "settle_min = [format %.1f [expr {[dict get $settled seconds] / 60.0}]]"

# the fitted runs from each run T's state at its detector's enable, while run T goes on
set model_curve [fit::quadratic {0.6 1.2 1.8} [lmap level {0.6 1.2 1.8} {dict get $oscillator $level}]]
set edges 11
foreach sign {plus minus} {
    set folder [file join $env(SIGNOFF_DIR) ten_$sign]
    if {[catch {split::wait_for_file ten_$sign [file join $folder ten_head_done.txt]} message]} {
        fail $message
    }
    if {[catch {
        set times [file join $folder ten_start.txt]
        set ref_at [split::read_value $times ten_ref_at]
        set free [list [split::read_value $times ten_fb_edge] [expr {$ref_at - 3e-9}]]
        dict set heads $sign [split::ten_start [file join $folder ten_head.txt] [pll::parameter vdd] [expr {$ref_at - 1e-9}] \
            $free [split::read_value $times ten_enable_at] $model_curve]
        dict set fitted $sign [split::fitted_run [spice::path fitted_$sign] $params $band $trim $pump [dict get $heads $sign] \
            $edges [dict get $oscillator input_c]]
    } message]} {
        fail "fitted run from run T's $sign start: $message"
    }
}

# run T's figures, whose starts must be the ones the fitted runs took
foreach sign {plus minus} {
    set run [finish_part ten_$sign {reference errors cycles vctrl start_error_ps count_error power_mw ilfd_ring_mw
        buffer_ps start_frequency_hz seconds}]
    set head [dict get $heads $sign]
    if {[llength [dict get $run reference]] != $edges
            || abs([dict get $run start_error_ps] - [dict get $head start_error_ps]) > 1e-6
            || abs([dict get $run start_frequency_hz] - [dict get $head start_frequency_hz]) > 1e-3} {
        fail "run T $sign gives [llength [dict get $run reference]] reference edges, a start of [dict get $run start_error_ps] ps\
            and [dict get $run start_frequency_hz] Hz, against $edges edges, [dict get $head start_error_ps] ps and\
            [dict get $head start_frequency_hz] Hz from its head wave"
    }
    dict set ten $sign $run
}

if {[catch {
    set lock [split::lock_figures [dict get $ten plus] [dict get $ten minus] $ratio]
    set measured [split::halves [dict get $ten plus] [dict get $ten minus] $plant]
    set modelled [split::halves [dict get $fitted plus] [dict get $fitted minus] $plant]
    set agreement [split::agreement $measured $modelled $plant]
} message]} {
    fail "figures: $message"
}
foreach name {lock_error_ps count_error correction_ok} {
    puts "$name = [format %.4g [dict get $lock $name]]"
}
foreach name {power_mw ilfd_ring_mw} {
    puts "$name = [format %.4g [expr {0.5 * ([dict get $ten plus $name] + [dict get $ten minus $name])}]]"
}
puts "end_error_pct = [format %.4g [dict get $measured end_error_pct]]"
puts "correction_gap_pct = [format %.4g [dict get $agreement correction_gap_pct]]"
puts "step_error_pct = [format %.4g [dict get $agreement step_error_pct]]"
foreach {run halves} [list ten $measured fitted $modelled] {
    puts "${run}_first_correction_pct = [format %.4g [dict get $halves first_correction_pct]]"
    puts "${run}_offset_ps = [format %.4g [dict get $halves offset_ps]]"
    puts "${run}_rate_ppm = [format %.4g [dict get $halves rate_ppm]]"
    puts "${run}_half_difference_ps = [join [lmap value [dict get $halves difference] {format %.2f [expr {$value * 1e12}]}] {, }]"
}
foreach sign {plus minus} {
    set run [dict get $ten $sign]
    set head [dict get $heads $sign]
    puts "ten_${sign}_start_error_ps = [format %.4g [dict get $run start_error_ps]]"
    puts "ten_${sign}_start_frequency_ppm = [format %.4g [expr {([dict get $run start_frequency_hz] / $target - 1.0) * 1e6}]]"
    puts "ten_${sign}_enable_vctrl_v = [format %.5f [dict get $head vctrl]]"
    puts "ten_${sign}_enable_c1_v = [format %.5f [dict get $head c1]]"
    puts "fitted_${sign}_vctrl_miss_mv = [format %.4f [dict get $fitted $sign vctrl_miss_mv]]"
    puts "fitted_${sign}_leak_na = [format %.1f [dict get $fitted $sign leak_na]]"
    puts "fitted_${sign}_f_offset_ppm = [format %.4g [expr {[dict get $head f_offset] / $target * 1e6}]]"
    puts "ten_${sign}_min = [format %.1f [expr {[dict get $run seconds] / 60.0}]]"
}
set leak [expr {0.5e-9 * ([dict get $fitted plus leak_na] + [dict get $fitted minus leak_na])}]
puts "fitted_leak_na = [format %.1f [expr {$leak * 1e9}]]"
puts "fitted_leak_offset_ps = [format %.2f [expr {[split::leak_offset $leak [expr {1.0 / $f_ref}] [expr {($pump + 1) * 12.5e-6}]] * 1e12}]]"
puts "ten_buffer_ps = [format %.4g [dict get $ten plus buffer_ps]]"
puts "ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
puts "wall_min = [minutes_since $started]"
spice::report_processor_time
