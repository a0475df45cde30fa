#!/usr/bin/env tclsh
# six phases at 600 MHz, injected by the oscillator, at the trim code that pll_ctrl's search picks
set here [file dirname [file normalize [info script]]]
source [file join $here lib ring.tcl]

namespace eval phases {
    variable rate 600e6
    variable ratio 2
    variable v_low 0.6
    variable v_high 1.8
    # the slicers' self-bias settles within about 10 ns of the ring's start, and by 30 ns the gaps
    # are within half a degree of their final values
    variable settle_ns 30
    variable window_cycles 8
}

# band nearest the injected rate at the middle level, from codes 0 and 31 there with the period
# linear in the code, and a first vctrl for the rate from two runs at that band either side of the
# middle; every run is on the oscillator deck, its frequencies times scale
proc phases::plan {scale} {
    variable rate
    variable v_low
    variable v_high
    set middle [expr {0.5 * ($v_low + $v_high)}]
    set target [expr {2.0 * $rate}]
    lassign [ring::oscillator_frequencies [list [list 0 $middle] [list 31 $middle]] alone] f0 f31
    set band [phases::nearest_band [expr {$scale * $f0}] [expr {$scale * $f31}] $target]
    set pair [list [list $band [expr {$middle - 0.1}]] [list $band [expr {$middle + 0.1}]]]
    lassign [ring::oscillator_frequencies $pair alone] f_minus f_plus
    set low [expr {$middle - 0.1}]
    lassign [phases::secant $low [expr {$scale * $f_minus}] [expr {$middle + 0.1}] [expr {$scale * $f_plus}] $target] guess slope
    set guess [format %.4f $guess]
    puts "# band $band alone: [format %.4f [expr {$f_minus / 1e9}]] GHz at [format %.3f $low] V, [format %.4f [expr {$f_plus / 1e9}]] GHz at [format %.3f [expr {$middle + 0.1}]] V, scale [format %.5f $scale]"
    set predicted [expr {$scale * $f_minus + $slope * ($guess - $low)}]
    return [dict create band $band guess $guess slope $slope scale $scale predicted $predicted]
}

# vctrl where the line through two points reaches the target, and the line's slope
proc phases::secant {v0 f0 v1 f1 target} {
    foreach name {f0 f1 target} {
        measure::positive [set $name] $name
    }
    if {$f1 <= $f0} {
        error "phases: [format %.4g $f1] Hz at $v1 V is not above [format %.4g $f0] Hz at $v0 V"
    }
    set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
    return [list [expr {$v0 + ($target - $f0) / $slope}] $slope]
}

# band and vctrl on the whole deck. In a mismatch sample the oscillator deck draws other values
# for the oscillator's devices than the lock deck, whose ring comes first, so one whole-deck run at
# the plan's vctrl scales the plan, and a band that the scale moves is planned again. Each band's
# scale differs a little, so a plan can move back to a band already run: of the bands run, the one
# whose vctrl for the rate lies nearest the middle level is taken.
proc phases::injection {plan} {
    variable rate
    variable v_low
    variable v_high
    set target [expr {2.0 * $rate}]
    set middle [expr {0.5 * ($v_low + $v_high)}]
    set levels [dict create]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        dict with plan {}
        lassign [ring::oscillator_frequencies [list [list $band $guess]]] f_whole
        puts "# band $band whole: [format %.4f [expr {$f_whole / 1e9}]] GHz at $guess V"
        dict set levels $band [expr {$guess + ($target - $f_whole) / $slope}]
        set scale [expr {$scale * $f_whole / $predicted}]
        set next [phases::plan $scale]
        if {[dict get $next band] == $band} {
            set vctrl [expr {$guess + ($target - $f_whole) / [dict get $next slope]}]
            return [list $band $vctrl]
        }
        if {[dict exists $levels [dict get $next band]]} {
            set best ""
            dict for {code level} $levels {
                if {$best eq "" || abs($level - $middle) < abs([dict get $levels $best] - $middle)} {
                    set best $code
                }
            }
            return [list $best [dict get $levels $best]]
        }
        set plan $next
    }
    error "phases: the band still moves after $attempt whole-deck runs"
}

# the code 0 to 31 whose frequency, with the period linear in the code from f0 to f31, lies
# nearest the target
proc phases::nearest_band {f0 f31 target} {
    foreach name {f0 f31 target} {
        measure::positive [set $name] $name
    }
    if {$f31 <= $f0} {
        error "phases: code 31 at [format %.4g $f31] Hz is not faster than code 0 at [format %.4g $f0] Hz"
    }
    set band 0
    set best ""
    for {set code 0} {$code < 32} {incr code} {
        set f [expr {1.0 / (1.0 / $f0 + $code * (1.0 / $f31 - 1.0 / $f0) / 31.0)}]
        if {$best eq "" || abs($f - $target) < $best} {
            set best [expr {abs($f - $target)}]
            set band $code
        }
    }
    return $band
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock milliseconds]
    if {[catch {
        ring::start

        # the whole deck's oscillator run waits for a core that the trim search leaves idle
        set plan [phases::plan 1.0]
        set ring::spare [ring::oscillator_runs [list [list [dict get $plan band] [dict get $plan guess]]]]
        lassign [ring::trim_search $phases::ratio ring::free_frequencies $env(SIGNOFF_DIR)] searches table
        set search [dict get $searches $phases::ratio]
        set trim [dict get $search code]
        puts "# trim search visited [dict get $search visited]"
        dict for {code counts} $ring::dropped {
            puts "# trim code $code: fbp has [lindex $counts 1] rising edges where the ring core has [lindex $counts 0]"
        }

        lassign [phases::injection $plan] band vctrl
        set name lock
        set length [expr {$phases::settle_ns * 1e-9 + $phases::window_cycles / $phases::rate + 0.2e-9}]
        set text [ring::deck "six phases at 600 MHz" [dict create trim $trim band $band vco_on 1 vctrl $vctrl]]
        ring::simulate_all [list [list $name [ring::transient $text $name $length \
            "v(outp)-v(outn) v(xilfd.n1) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)"]]]

        set columns [wave::read [spice::path $name.txt] 8]
        lassign $columns time oscillator core
        set phase_waves [lrange $columns 3 end]
        set level [expr {0.5 * [pll::parameter vdd]}]
        set stop [expr {$length - 0.1e-9}]
        set start [expr {$stop - $phases::window_cycles / $phases::rate}]
        set state [ring::lock_state $time $oscillator $core [wave::average $time $core $start $stop] $start $stop]
        set edges [lmap wave $phase_waves {wave::crossings $time $wave $level rise}]
        set gaps [ring::gaps $edges $start $stop]
    } message]} {
        puts stderr "phases: $message"
        spice::report_processor_time
        exit 1
    }
    puts "tap_dropped_codes = [dict size $ring::dropped]"
    puts "trim_code = $trim"
    puts "trim_off_target = [dict get $search off_target]"
    puts "trim_free_mhz = [format %.2f [expr {[dict get $table $trim] / 1e6}]]"
    puts "band_code = $band"
    puts "vctrl_v = [format %.4f $vctrl]"
    puts "injection_ghz = [format %.4f [expr {[dict get $state f_osc] / 1e9}]]"
    puts "ring_locked = [dict get $state locked]"
    puts "ring_slip_cycles = [format %.4f [dict get $state slip_cycles]]"
    foreach gap $gaps k {0 1 2 3 4 5} {
        puts "gap${k}[expr {($k + 1) % 6}]_deg = [format %.2f $gap]"
    }
    puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
    if {![dict get $state locked]} {
        puts stderr "phases: the ring is not locked at 600 MHz, so the phases have no spacing"
        spice::report_processor_time
        exit 1
    }
    puts "spacing_error_deg = [format %.2f [ring::spacing_error $gaps]]"
    spice::report_processor_time
}
