#!/usr/bin/env tclsh
# divider ring locking range at each rate, after pll_ctrl's trim search on the measured ring
set here [file dirname [file normalize [info script]]]
source [file join $here lib ring.tcl]

namespace eval ilfd {
    variable rates {0 450e6 1 525e6 2 600e6}

    # oscillator model levels, which a sweep stays inside. Below 0.5 V the oscillator no longer
    # tunes, up to 2.3 V it still does, and its gain falls towards both ends.
    variable levels {0.5 1.1 2.3}
    variable v_low 0.5
    variable v_high 2.3

    # levels of a sweep in percent of the rate, the first on the near side so that the rate
    # itself lies inside the locked run
    variable offsets {1.5 4 8 12}

    # Every sweep was locked over the 3.5 ring cycles before 10 ns at slow and before 12 ns at tt,
    # so the first level ends 2 ns later.
    variable first_ns 14
    variable level_cycles 6
    variable window_cycles 3.5
    variable ramp 0.3e-9
}

proc ilfd::points {} {
    variable levels
    set points {}
    foreach code {0 31} {
        foreach vctrl $levels {
            lappend points [list $code $vctrl]
        }
    }
    return $points
}

# oscillator frequencies at codes 0 and 31 at each model level, on the oscillator deck
proc ilfd::model {} {
    variable levels
    set points [ilfd::points]
    set frequencies [ring::oscillator_frequencies $points alone]
    foreach point $points f $frequencies {
        puts "# oscillator band [lindex $point 0] at [lindex $point 1] V: [format %.4f [expr {$f / 1e9}]] GHz"
    }
    set count [llength $levels]
    return [dict create v $levels f0 [lrange $frequencies 0 $count-1] f31 [lrange $frequencies $count end]]
}

# band and vctrl levels of one sweep: below the rate the band is the slowest that reaches the
# first level at v_high, above it the fastest that reaches it at v_low, so the sweep has the
# whole vctrl range to run over
proc ilfd::sweep_plan {model rate side} {
    variable v_low
    variable v_high
    variable offsets
    set sign [expr {$side eq "low" ? -1 : 1}]
    set first [expr {2.0 * $rate * (1.0 - $sign * [lindex $offsets 0] / 100.0)}]
    set band ""
    for {set code 0} {$code < 32} {incr code} {
        if {$side eq "low" && [ring::band_frequency $model $code $v_high] >= $first} {
            set band $code
            break
        }
        if {$side eq "high" && [ring::band_frequency $model $code $v_low] <= $first} {
            set band $code
        }
    }
    if {$band eq ""} {
        error "ilfd: no band reaches [format %.4f [expr {$first / 1e9}]] GHz for the $side sweep"
    }
    set levels [list [ring::band_vctrl $model $band $first]]
    set end [expr {$side eq "low" ? $v_low : $v_high}]
    foreach offset [lrange $offsets 1 end] {
        set vctrl [ring::band_vctrl $model $band [expr {2.0 * $rate * (1.0 + $sign * $offset / 100.0)}]]
        if {$vctrl < $v_low || $vctrl > $v_high} {
            # the band's end of vctrl still reaches further than the last level
            if {abs($end - [lindex $levels end]) > 0.1} {
                lappend levels $end
            }
            break
        }
        lappend levels $vctrl
    }
    return [list $band $levels]
}

# time of each level's end, and the vctrl wave that holds each level and ramps to the next
proc ilfd::schedule {rate levels} {
    variable first_ns
    variable level_cycles
    variable ramp
    set ends {}
    set wave [list 0 [lindex $levels 0]]
    set time [expr {$first_ns * 1e-9}]
    foreach level $levels next [lrange $levels 1 end] {
        lappend ends $time
        if {$next eq ""} break
        lappend wave $time $level [expr {$time + $ramp}] $next
        set time [expr {$time + $level_cycles / $rate}]
    }
    return [list $ends $wave]
}

# lock at every level, judged at the ring core (node 1, sliced at its mean over the window),
# because the slicers and duty correction after it move the edges of every output from cycle to
# cycle at the slow corner
proc ilfd::judge {name rate ends} {
    variable window_cycles
    lassign [wave::read [spice::path $name.txt] 2] time oscillator ring
    set states {}
    foreach end $ends {
        set stop [expr {$end - 0.1e-9}]
        set start [expr {$stop - $window_cycles / $rate}]
        set level [wave::average $time $ring $start $stop]
        lappend states [ring::lock_state $time $oscillator $ring $level $start $stop]
    }
    return $states
}

# the run of locked levels from the first one, and how far it reaches from the rate
proc ilfd::reach {rate side states} {
    set reached ""
    set open 1
    foreach state $states {
        if {![dict get $state locked]} {
            set open 0
            break
        }
        set reached [expr {[dict get $state f_osc] / 2.0}]
    }
    if {$reached eq ""} {
        return [list 0.0 "" 0]
    }
    set first [expr {[dict get [lindex $states 0] f_osc] / 2.0}]
    if {($side eq "low" && $first < $rate) || ($side eq "high" && $first > $rate)} {
        error "ilfd: the $side sweep at [format %.1f [expr {$rate / 1e6}]] MHz starts at [format %.2f [expr {$first / 1e6}]] MHz, on the far side of the rate"
    }
    set margin [expr {100.0 * ($side eq "low" ? $rate - $reached : $reached - $rate) / $rate}]
    return [list $margin $reached $open]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock milliseconds]
    if {[catch {
        ring::start

        # trim search at each ratio on the free-running ring; the oscillator's model runs wait for
        # the cores that it leaves idle
        set ring::spare [ring::oscillator_runs [ilfd::points] 1.0 alone]
        lassign [ring::trim_search [dict keys $ilfd::rates] ring::free_frequencies $env(SIGNOFF_DIR)] searches table
        foreach code [lsort -integer [dict keys $table]] {
            puts "free_mhz_code$code = [format %.2f [expr {[dict get $table $code] / 1e6}]]"
        }
        dict for {code counts} $ring::dropped {
            puts "# trim code $code: fbp has [lindex $counts 1] rising edges where the ring core has [lindex $counts 0]"
        }
        puts "tap_dropped_codes = [dict size $ring::dropped]"
        dict for {ratio rate} $ilfd::rates {
            set label [expr {int($rate / 1e6)}]
            set search [dict get $searches $ratio]
            puts "trim_code_$label = [dict get $search code]"
            puts "trim_off_target_$label = [dict get $search off_target]"
            puts "# trim search at $label MHz visited [dict get $search visited]"
        }

        # a vctrl sweep each side of each rate, injected by the oscillator
        set model [ilfd::model]
        set runs {}
        set plans [dict create]
        dict for {ratio rate} $ilfd::rates {
            set label [expr {int($rate / 1e6)}]
            set trim [dict get $searches $ratio code]
            foreach side {low high} {
                lassign [ilfd::sweep_plan $model $rate $side] band levels
                lassign [ilfd::schedule $rate $levels] ends wave
                set name sweep_${side}_$label
                dict set plans $name [list $rate $side $band $ends]
                puts "# $name: band $band, trim $trim, vctrl [join [lmap level $levels {format %.3f $level}]]"
                set text [ring::deck "lock sweep $side of $label MHz" [dict create trim $trim band $band vco_on 1 vctrl $wave]]
                set length [expr {[lindex $ends end] + 0.2e-9}]
                lappend runs [list $name [ring::transient $text $name $length "v(outp)-v(outn) v(xilfd.n1)"]]
            }
        }
        ring::simulate_all $runs

        set figures {}
        dict for {name plan} $plans {
            lassign $plan rate side band ends
            set label [expr {int($rate / 1e6)}]
            set states [ilfd::judge $name $rate $ends]
            foreach state $states {
                puts "# $name: [format %.2f [expr {[dict get $state f_osc] / 2e6}]] MHz, locked [dict get $state locked], spread [format %.3f [dict get $state slip_cycles]]"
            }
            lassign [ilfd::reach $rate $side $states] margin reached open
            set edge [expr {$reached eq "" ? "none" : [format %.2f [expr {$reached / 1e6}]]}]
            lappend figures "margin_${side}_pct = [format %.2f $margin]" "lock_${side}_mhz_$label = $edge" "lock_${side}_open_$label = $open"
        }
    } message]} {
        puts stderr "ilfd: $message"
        spice::report_processor_time
        exit 1
    }
    puts [join $figures \n]
    puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
    spice::report_processor_time
}
