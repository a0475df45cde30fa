#!/usr/bin/env tclsh
# closing at ratio 0 on transistors, from the widest first error that closing leaves
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib pll.tcl]

namespace eval closing {
    variable ratio_code 0
    variable ratio 24
    variable f_ref 37.5e6
    variable checkpoint_cycles 8

    # at 22 ps and at 20 ps a step collapses in the start-up of the bias core or the oscillator
    # (xbias.xq1 at 20.4 ns, xvco.xqo1 at 9.4 ns, typical corner, band 12, trim 19), so the whole
    # deck runs at 10 ps, 111 steps a cycle at 0.9 GHz
    variable max_step 10p
    variable soft_code 4

    # the logic takes the table's code once wide has been low for 8 cycles, which a linear loop
    # at code 4 puts near cycle 49 at tt from +4.72 ns, so the fixed step comes a little after it
    # and the run reports the cycle that the logic would have taken from its own wide samples
    variable switch_cycle 56
    variable run_cycles 72
    variable wide_needed 8
    variable settle_window 100e-12
    variable vctrl_window {0.6 1.8}
    variable window_from_cycle 3

    # logic outputs follow the reference edge by the model's 200 ps
    variable logic_delay 200e-12
    variable control_edge 100e-12

    # the reset stage samples rst on the counter's clock, and a release this far past a
    # cml_div2 edge is safely missed by it, so the count starts on the next edge
    variable release_margin 100e-12
    variable pre_fall 36e-9
}

proc closing::source_line {name expression} {
    return [list "vsource_$name source_$name 0 $expression" "xdrive_$name $name source_$name drive 0 sg13g2_buf_1"]
}

# a logic level that steps at the given times, each edge control_edge long
proc closing::steps {initial changes} {
    variable control_edge
    set level [expr {$initial ? "{vdd}" : "0"}]
    if {[llength $changes] == 0} {
        return $level
    }
    set points [list 0 $level]
    foreach {time value} $changes {
        lappend points [format %.6e $time] $level
        set level [expr {$value ? "{vdd}" : "0"}]
        lappend points [format %.6e [expr {$time + $control_edge}]] $level
    }
    return "pwl([join $points { }])"
}

# the closing sequence from the release edge: pre falls two reference edges before it,
# pfd_en rises on the falling edge after it, and the pump code steps at switch_cycle
proc closing::schedule {release detector switch table_code} {
    variable f_ref
    variable logic_delay
    variable soft_code
    set period [expr {1.0 / $f_ref}]
    set pre_time [expr {$release - 2 * $period + $logic_delay}]
    set rst_time [expr {$release + $logic_delay}]
    set enable_time [expr {$release + 0.5 * $period + $logic_delay}]
    set controls [dict create en [closing::steps 1 {}] vco_en [closing::steps 1 {}] sel [closing::steps 0 {}]]
    dict set controls pre [closing::steps 1 [list $pre_time 0]]
    dict set controls rst [closing::steps 1 [list $rst_time 0]]
    dict set controls pfd_en [closing::steps 0 [expr {$detector ? [list $enable_time 1] : {}}]]
    for {set k 0} {$k < 4} {incr k} {
        set before [expr {($soft_code >> $k) & 1}]
        set after [expr {($table_code >> $k) & 1}]
        set changes {}
        if {$switch ne "" && $before != $after} {
            set changes [list [expr {$release + $switch * $period + $logic_delay}] $after]
        }
        dict set controls c$k [closing::steps $before $changes]
    }
    return $controls
}

# the loop bench's deck at ratio 0, with rst and the pump code driven by kit buffers
proc closing::deck {title band trim controls ref_start} {
    variable f_ref
    set period [expr {1.0 / $f_ref}]
    set lines [list $title ".include $pll::header" ".include $pll::netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"

    # codes, ratio 0 (m1 m0 = 00)
    lappend lines [pll::bits b $band 5] [pll::bits t $trim 5] "vm0 m0 0 0" "vm1 m1 0 0"
    dict for {name expression} $controls {
        lappend lines {*}[closing::source_line $name $expression]
    }

    # reference through a kit buffer with a real source impedance
    set high [format %.6e [expr {$period / 2.0}]]
    lappend lines "vrefsource refsource 0 pulse(0 {vdd} [format %.6e $ref_start] 100p 100p $high [format %.6e $period])"
    lappend lines "rrefsource refsource refin 200" "xrefdriver ref refin drive 0 sg13g2_buf_2"

    # one lane load on every phase
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }

    lappend lines "* start kick" "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines "* pll_top, placed flat" $pll::top_body
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER"
    return [join $lines \n]
}

proc closing::text {name band trim controls ref_start stop checkpoints} {
    variable max_step
    set vectors "v(ref) v(fb) v(outp)-v(outn) v(vctrl) v(wide) v(half) v(rst) v(pfd_en)"
    set text [closing::deck "closing at ratio 0" $band $trim $controls $ref_start]
    append text "\n.control\nsave v(ref) v(fb) v(outp) v(outn) v(vctrl) v(wide) v(half) v(rst) v(pfd_en)\n"
    foreach time $checkpoints {
        append text "stop when time = [format %.6e $time]\n"
    }
    append text "tran 5p [format %.6e $stop] 0 $max_step\n"
    foreach time $checkpoints {
        append text "wrdata ${name}_part.txt $vectors\nresume\n"
    }
    append text "wrdata $name.txt $vectors\nrusage all\n.endc\n.end\n"
    return $text
}

# a long run pauses at each checkpoint to write what it has, so ngspice reports each pause
# as an interruption; those lines are dropped before the log is judged
proc closing::simulate {name text checkpoints} {
    set folder $spice::folder
    foreach solver $pll::solvers {
        set deck [string map [list "\nSOLVER\n" "\n.options $solver\n"] $text]
        set channel [open [file join $folder $name.sp] w]
        puts $channel $deck
        close $channel
        lassign [spice::launch $folder $name] status message seconds
        set spice::seconds [expr {$spice::seconds + $seconds}]
        set channel [open [file join $folder $name.log]]
        set lines [split [read $channel] \n]
        close $channel
        set pauses [llength [lsearch -all -regexp $lines {condition met: stop}]]
        set kept [lsearch -all -inline -not -regexp $lines {condition met: stop|pause requested|simulation interrupted}]
        set log [join $kept \n]
        if {[regexp -nocase -line {^.*(timestep too small|transient op failed).*$} $log hit]} {
            puts "${name}_stall = [string trim $hit]"
            continue
        }
        foreach pattern {{\merror\M} {failed!} {no such vector} {is not available}} {
            if {[regexp -nocase -line -- "^.*$pattern.*\$" $log hit]} {
                error "closing: $name: [string trim $hit]"
            }
        }
        if {$status} {
            error "closing: $name failed: $message"
        }
        if {$pauses != [llength $checkpoints]} {
            error "closing: $name paused $pauses times, [llength $checkpoints] checkpoints"
        }
        return $seconds
    }
    error "closing: $name stalls with every solver set"
}

proc closing::load {name} {
    lassign [wave::read [spice::path $name.txt] 8] time ref fb osc vctrl wide half rst enable
    return [dict create time $time ref $ref fb $fb osc $osc vctrl $vctrl wide $wide half $half rst $rst enable $enable]
}

proc closing::rising {run node} {
    return [wave::crossings [dict get $run time] [dict get $run $node] [expr {0.5 * [pll::parameter vdd]}] rise]
}

proc closing::falling {run node} {
    return [wave::crossings [dict get $run time] [dict get $run $node] [expr {0.5 * [pll::parameter vdd]}] fall]
}

# shift of the release that puts rst's fall release_margin after a cml_div2 edge (late) or
# before one (early), taking the edge nearest the slice's own fall
proc closing::release_shift {half_edges rst_fall side margin} {
    if {$side ni {late early}} {
        error "closing: side '$side' is not late or early"
    }
    if {[llength $half_edges] < 2} {
        error "closing: fewer than two cml_div2 edges"
    }
    set target [expr {$side eq "late" ? $rst_fall - $margin : $rst_fall + $margin}]
    set best ""
    foreach edge $half_edges {
        if {$best eq "" || abs($edge - $target) < abs($best - $target)} {
            set best $edge
        }
    }
    if {$best == [lindex $half_edges 0] || $best == [lindex $half_edges end]} {
        error "closing: rst falls outside the cml_div2 edges"
    }
    return [expr {$best - $target}]
}

# the first fb edge after rst falls, in cml_div2 periods from the fall (about 7 when the edge
# just before the fall missed it, about 6 when the edge just after took it), and where the
# fall sits after the last cml_div2 edge
proc closing::count_start {half_edges fb_edges rst_fall} {
    set index [lsearch -real -sorted -bisect $fb_edges $rst_fall]
    set first_fb [lindex $fb_edges [expr {$index + 1}]]
    if {$first_fb eq ""} {
        error "closing: no fb edge after rst falls"
    }
    set before [lsearch -real -sorted -bisect $half_edges $rst_fall]
    set last [lsearch -real -sorted -bisect $half_edges $first_fb]
    if {$before < 1 || $last <= $before} {
        error "closing: too few cml_div2 edges around rst's fall"
    }
    set period [expr {([lindex $half_edges $last] - [lindex $half_edges $before]) / ($last - $before)}]
    return [dict create first_fb $first_fb period $period \
        periods [expr {($first_fb - $rst_fall) / $period}] \
        since_edge [expr {$rst_fall - [lindex $half_edges $before]}] \
        delay [expr {$first_fb - [lindex $half_edges $last]}]]
}

# the first reference edge after the detector is enabled, and fb minus it
proc closing::first_error {ref_edges fb_edges enabled} {
    foreach edge $ref_edges {
        if {$edge > $enabled} {
            return [list $edge [lindex [wave::phase_errors [list $edge] $fb_edges] 0]]
        }
    }
    error "closing: no reference edge after the detector is enabled"
}

# the first edge from which every error stays inside the window, or "" if the last does not
proc closing::settled {edges errors window} {
    if {[llength $edges] != [llength $errors] || [llength $edges] == 0} {
        error "closing: [llength $edges] edges against [llength $errors] errors"
    }
    if {abs([lindex $errors end]) >= $window} {
        return ""
    }
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) >= $window} {
            return [lindex $edges [expr {$k + 1}]]
        }
    }
    return [lindex $edges 0]
}

# the logic samples wide on each reference edge through two flip-flops and counts low samples
# while the detector is enabled, so on edge n its count covers the samples up to edge n - 3;
# highs holds the samples from the first detector edge on, and the two edges before it count
# as low
proc closing::wide_run {highs edge} {
    if {$edge < 1 || $edge - 3 > [llength $highs]} {
        error "closing: edge $edge is not among [llength $highs] sampled edges"
    }
    set count 0
    for {set k [expr {$edge - 3}]} {$k >= -1} {incr k -1} {
        if {$k >= 1 && [lindex $highs $k-1]} break
        incr count
    }
    return $count
}

# the first edge, up to last, on which the logic would take the table's code, or ""
proc closing::logic_switch {highs needed last} {
    for {set n 1} {$n <= $last} {incr n} {
        if {[closing::wide_run $highs $n] >= $needed} {
            return $n
        }
    }
    return ""
}

proc closing::range {time values t0 t1} {
    if {$t1 <= $t0 || $t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "closing: range window $t0 to $t1 outside the waveform"
    }
    set ends [list [wave::at $time $values $t0] [wave::at $time $values $t1]]
    set low [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    foreach t $time v $values {
        if {$t >= $t0 && $t <= $t1} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    return [list $low $high]
}

# figures of a closed run; the reference edges after the detector is enabled count from 1,
# and the pump code stepped on edge switch
proc closing::figures {name switch} {
    variable ratio
    variable wide_needed
    variable settle_window
    variable window_from_cycle
    set run [closing::load $name]
    set time [dict get $run time]
    set half_level [expr {0.5 * [pll::parameter vdd]}]
    set enables [closing::rising $run enable]
    if {[llength $enables] != 1} {
        error "closing: pfd_en rises [llength $enables] times"
    }
    set enabled [lindex $enables 0]
    set release [lindex [closing::falling $run rst] 0]
    if {$release eq "" || $release > $enabled} {
        error "closing: rst is not released before the detector is enabled"
    }

    # reference edges that the detector sees, from 1
    set edges {}
    foreach edge [closing::rising $run ref] {
        if {$edge > $enabled} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $switch + 11} {
        error "closing: [llength $edges] reference edges after closing, [expr {$switch + 11}] needed"
    }
    set fb_edges [closing::rising $run fb]
    set errors [wave::phase_errors $edges $fb_edges]
    set start [closing::count_start [closing::rising $run half] $fb_edges $release]

    set settled [closing::settled $edges $errors $settle_window]
    lassign [closing::range $time [dict get $run vctrl] $release [lindex $time end]] low high
    lassign [closing::range $time [dict get $run vctrl] [lindex $edges $window_from_cycle-1] [lindex $time end]] low_late high_late
    set highs [lmap edge $edges {expr {[wave::at $time [dict get $run wide] $edge] >= $half_level}}]
    set wide_low [closing::wide_run $highs $switch]
    set logic_switch [closing::logic_switch $highs $wide_needed $switch]
    set t1 [lindex $edges end]
    set t0 [lindex $edges end-10]
    set cycles [wave::cycles [wave::crossings $time [dict get $run osc] 0.0 rise] $t0 $t1]
    return [dict create \
        first_error [lindex $errors 0] \
        release $release enabled $enabled edges $edges errors $errors \
        periods [dict get $start periods] since_edge [dict get $start since_edge] \
        count_delay [dict get $start delay] half_period [dict get $start period] \
        settled $settled vctrl_low $low vctrl_high $high vctrl_low_late $low_late vctrl_high_late $high_late \
        wide_low $wide_low wide_high [tcl::mathop::+ {*}$highs] logic_switch $logic_switch \
        last_worst [wave::worst [lrange $errors end-9 end]] \
        cycles $cycles count_error [expr {$cycles - 10 * $ratio}]]
}

proc closing::write_errors {name figures vctrl_time vctrl} {
    set channel [open [spice::path $name.phase.csv] w]
    puts $channel "ref_edge_ns,phase_error_ps,vctrl_v"
    foreach edge [dict get $figures edges] error [dict get $figures errors] {
        set level [wave::at $vctrl_time $vctrl $edge]
        puts $channel "[format %.4f [expr {$edge * 1e9}]],[format %.2f [expr {$error * 1e12}]],[format %.5f $level]"
    }
    close $channel
}

proc closing::report {name side switch} {
    variable wide_needed
    variable vctrl_window
    variable window_from_cycle
    variable ratio
    set figures [closing::figures $name $switch]
    set run [closing::load $name]
    closing::write_errors $name $figures [dict get $run time] [dict get $run vctrl]
    set enabled [dict get $figures enabled]
    set settled [dict get $figures settled]
    set wide_ok [expr {[dict get $figures wide_low] >= $wide_needed}]
    set reached [expr {round([dict get $figures periods]) == ($side eq "late" ? 7 : 6)}]
    lassign $vctrl_window window_low window_high
    set inside [expr {[dict get $figures vctrl_low_late] >= $window_low && [dict get $figures vctrl_high_late] <= $window_high}]
    puts "side = $side"
    puts "switch_cycle = $switch"
    puts "cycles_after_closing = [llength [dict get $figures edges]]"
    puts "release_to_fb_periods = [format %.3f [dict get $figures periods]]"
    puts "side_reached = $reached"
    puts "release_after_edge_ps = [format %.1f [expr {[dict get $figures since_edge] * 1e12}]]"
    puts "divider_delay_ps = [format %.1f [expr {[dict get $figures count_delay] * 1e12}]]"
    puts "cml_div2_period_ns = [format %.4f [expr {[dict get $figures half_period] * 1e9}]]"
    puts "first_error_ns = [format %.4f [expr {[dict get $figures first_error] * 1e9}]]"
    puts "vctrl_high_v = [format %.4f [dict get $figures vctrl_high]]"
    puts "vctrl_low_v = [format %.4f [dict get $figures vctrl_low]]"
    puts "vctrl_high_from_cycle${window_from_cycle}_v = [format %.4f [dict get $figures vctrl_high_late]]"
    puts "vctrl_low_from_cycle${window_from_cycle}_v = [format %.4f [dict get $figures vctrl_low_late]]"
    puts "vctrl_in_window = $inside"
    puts "wide_high_cycles = [dict get $figures wide_high]"
    puts "wide_low_count_at_switch = [dict get $figures wide_low]"
    set logic [dict get $figures logic_switch]
    puts "logic_switch_cycle = [expr {$logic eq "" ? "none" : $logic}]"
    puts "wide_low_ok = $wide_ok"
    puts "lock_error_ps = [format %.2f [expr {[dict get $figures last_worst] * 1e12}]]"
    puts "osc_cycles_last10 = [format %.4f [dict get $figures cycles]]"
    puts "osc_cycles_target = [expr {10 * $ratio}]"
    puts "count_error = [format %.4f [dict get $figures count_error]]"
    if {$settled eq ""} {
        puts "settle_us = none"
    } else {
        puts "settle_us = [format %.4f [expr {($settled - $enabled) * 1e6}]]"
    }
    return [expr {$settled ne "" && $wide_ok && $inside && $reached}]
}

proc closing::main {arguments} {
    variable f_ref
    variable ratio
    variable ratio_code
    variable switch_cycle
    variable run_cycles
    variable checkpoint_cycles
    variable pre_fall
    variable release_margin
    set options [dict merge [dict create side late band "" trim "" switch $switch_cycle cycles $run_cycles \
        shift "" figures ""] $arguments]
    foreach key [dict keys $options] {
        if {$key ni {side band trim switch cycles shift figures}} {
            error "closing: unknown option $key"
        }
    }
    dict with options {}
    if {$side ni {late early}} {
        error "closing: side '$side' is not late or early"
    }
    set period [expr {1.0 / $f_ref}]

    spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
    pll::require_transistors $::env(SIGNOFF_NETLIST)
    set spice::folder $::env(SIGNOFF_DIR)
    set root [file dirname [file dirname [file normalize [info script]]]]
    pll::setup $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $root ip pll_top.spice]

    # figures of a run already made, or of its last checkpoint
    if {$figures ne ""} {
        return [closing::report $figures $side $switch]
    }
    spice::init $::env(SIGNOFF_DIR)
    pll::bias_nodesets

    # codes as the calibration finds them, on the loop bench's block decks
    if {$band eq ""} {
        set band [pll::nearest_code band [expr {$ratio * $f_ref}]]
    }
    if {$trim eq ""} {
        set trim [pll::nearest_code trim [expr {$ratio * $f_ref / 2.0}]]
    }
    set table_code [pll::pump_code [file join $root rtl pump_table.svh] $ratio_code $band]
    puts "band_code = $band"
    puts "trim_code = $trim"
    puts "pump_code = $table_code"

    # slice with the detector off: cml_div2's edges around the release, timed for the estimate;
    # a shift from an earlier slice of the same codes skips it
    set slice_release [expr {$pre_fall + 2 * $period}]
    set ref_start [expr {$slice_release - 3 * $period}]
    if {$shift eq ""} {
        set slice_stop [expr {$slice_release + 36e-9}]
        set controls [closing::schedule $slice_release 0 "" $table_code]
        set slice_seconds [closing::simulate slice [closing::text slice $band $trim $controls $ref_start $slice_stop {}] {}]
        set slice [closing::load slice]
        set rst_fall [lindex [closing::falling $slice rst] 0]
        set half_edges [closing::rising $slice half]
        set start [closing::count_start $half_edges [closing::rising $slice fb] $rst_fall]
        puts "slice_s = $slice_seconds"
        puts "slice_release_to_fb_periods = [format %.3f [dict get $start periods]]"
        puts "slice_release_after_edge_ps = [format %.1f [expr {[dict get $start since_edge] * 1e12}]]"

        # release placed against cml_div2's edges for the chosen side
        set shift [closing::release_shift $half_edges $rst_fall $side $release_margin]
        set stop [expr {$slice_release + $shift + ($cycles + 1.25) * $period}]
        puts "estimate_min = [format %.1f [expr {$slice_seconds * $stop / $slice_stop / 60.0}]]"
    } else {
        set shift [expr {$shift * 1e-12}]
    }
    set release [expr {$slice_release + $shift}]
    set ref_start [expr {$ref_start + $shift}]
    set stop [expr {$release + ($cycles + 1.25) * $period}]
    puts "release_shift_ps = [format %.1f [expr {$shift * 1e12}]]"

    # checkpoints write the run so far, to be read with the figures option
    set checkpoints {}
    for {set k $checkpoint_cycles} {$k < $cycles} {incr k $checkpoint_cycles} {
        lappend checkpoints [expr {$release + ($k + 0.75) * $period}]
    }
    set controls [closing::schedule $release 1 $switch $table_code]
    set text [closing::text closed $band $trim $controls $ref_start $stop $checkpoints]
    puts "closed_s = [closing::simulate closed $text $checkpoints]"
    set passed [closing::report closed $side $switch]
    puts "ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
    return $passed
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock milliseconds]
    if {[catch {closing::main $argv} passed]} {
        puts stderr "closing: $passed"
        exit 1
    }
    puts "wall_min = [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]"
    if {!$passed} {
        puts stderr "closing: the loop did not close cleanly, see the figures above"
        exit 1
    }
}
