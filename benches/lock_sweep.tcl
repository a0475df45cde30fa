#!/usr/bin/env tclsh
# divider ring locking range against the injected amplitude, outside sign-off:
# tclsh benches/lock_sweep.tcl FOLDER HEADER
set here [file dirname [file normalize [info script]]]
source [file join $here lib ring.tcl]

namespace eval lock_sweep {
    variable trim 6
    variable rate 600e6
    variable amplitudes {0.05 0.1 0.2 0.3 0.45}

    # oscillator run for its swing and common level near 1.2 GHz
    variable oscillator_band 23
    variable oscillator_vctrl 1.2
    variable source_ohm 300
    variable points_per_cycle 16

    # each level is held level_ns and judged over its last window_cycles ring cycles; the first
    # level is longer, since the ring starts from its operating point
    variable first_ns 14
    variable level_ns 8
    variable window_cycles 4

    # grid of a sweep in fractions of the edge expected from the amplitude below; the first
    # amplitude expects 6 % of the free-running rate at 0.05 V, near both edges of the first run
    variable grid {0.6 0.8 0.95 1.1 1.3 1.6}
    variable first_guess_pct 6.0
    variable first_guess_amplitude 0.05
    variable extensions 2

    # a bracket wider than this, in percent of the free-running rate, is swept once more
    variable refine_pct 2.5
}

# a sine of constant amplitude whose frequency steps at segment ends without a phase jump;
# segments are {frequency duration} pairs, and the result is {time value} pairs from t = 0
proc lock_sweep::sine {segments amplitude mean points} {
    if {![string is integer -strict $points] || $points < 8} {
        error "lock_sweep: $points points a cycle, at least 8 needed"
    }
    if {[llength $segments] == 0} {
        error "lock_sweep: no segments"
    }
    set amplitude [measure::number $amplitude amplitude]
    set mean [measure::number $mean "common level"]
    set pi [expr {acos(-1)}]
    set time 0.0
    set phase 0.0
    set result [list 0.0 $mean]
    foreach segment $segments {
        if {[llength $segment] != 2} {
            error "lock_sweep: segment '$segment' is not a frequency and a duration"
        }
        lassign $segment frequency duration
        set frequency [measure::positive $frequency frequency]
        set duration [measure::positive $duration duration]
        set count [expr {max(1, int(ceil($duration * $frequency * $points)))}]
        set step [expr {$duration / $count}]
        for {set k 0} {$k < $count} {incr k} {
            set time [expr {$time + $step}]
            set phase [expr {$phase + 2.0 * $pi * $frequency * $step}]
            lappend result $time [expr {$mean + $amplitude * sin($phase)}]
        }
    }
    return $result
}

# source line with the pairs on continuation lines, and the complement about the same mean
proc lock_sweep::source_lines {name net pairs mean invert} {
    set lines [list "$name $net 0 pwl("]
    set row {}
    foreach {time value} $pairs {
        if {$invert} {
            set value [expr {2.0 * $mean - $value}]
        }
        lappend row [format %.6e $time] [format %.5f $value]
        if {[llength $row] >= 16} {
            lappend lines "+ [join $row]"
            set row {}
        }
    }
    if {[llength $row] > 0} {
        lappend lines "+ [join $row]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# the ring with the bias cell, cml_div2 on the feedback pair and a lane load on every phase, as
# in the ring benches, with a generator through source_ohm on each injection input in place of
# the oscillator; cml_div2 keeps its oscillator input on the injection nets
proc lock_sweep::deck {title trim pairs mean} {
    variable source_ohm
    set lines [list $title ".include $pll::header"]
    foreach file $ring::includes {
        lappend lines ".include $file"
    }
    lappend lines ".include [pll::cells]"

    set common {vddh vddh vdd vdd gnd 0}
    set ring_nets [dict merge $common {vddr vddr injp injp injn injn vinj vinj en en fbp fbp fbn fbn}]
    for {set k 0} {$k < 6} {incr k} {
        dict set ring_nets ph$k ph$k
    }
    for {set k 0} {$k < 5} {incr k} {
        dict set ring_nets t$k t$k
    }
    lappend lines [ring::instance xilfd ilfd $ring_nets]
    lappend lines [ring::instance xbias bias [dict merge $common {en en ivco ivco icml icml icp icp vinj vinj vpre vpre vddr vddr ok ok}]]
    lappend lines [ring::instance xdiv2 cml_div2 [dict merge $common {fip fbp fin fbn vip injp vin injn sel sel ibias icml out half}]]
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }

    # supplies, controls through kit buffers, trim code
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"
    foreach {name level} [list en "{vdd}" sel 0] {
        lappend lines "vsource_$name source_$name 0 $level" "xdrive_$name $name source_$name drive 0 sg13g2_buf_1"
    }
    lappend lines [pll::bits t $trim 5]

    # injection generator
    lappend lines [lock_sweep::source_lines vgenerator_p generator_p $pairs $mean 0]
    lappend lines [lock_sweep::source_lines vgenerator_n generator_n $pairs $mean 1]
    lappend lines "rgenerator_p generator_p injp $source_ohm" "rgenerator_n generator_n injn $source_ohm"

    # bias loads of the oscillator and pump, the counter's clock input and wire between blocks
    lappend lines "xvco_diode ivco ivco 0 0 npn13G2 Nx=1" "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u" "ccounter half 0 5f"
    foreach {net load} {injp 25f injn 25f fbp 15f fbn 15f half 10f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }

    # a short pull through the injection coupling starts the ring when nothing is injected
    lappend lines "ikick injp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# swing and common level of each oscillator output, and the frequency, over the whole periods
# of the difference after start
proc lock_sweep::oscillator_swing {file start} {
    lassign [wave::read $file 2] time positive negative
    if {[lindex $time end] <= $start} {
        error "lock_sweep: $file ends before $start s"
    }
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    set edges [split::inside [wave::crossings $time $difference 0.0 rise] $start [lindex $time end]]
    if {[llength $edges] < 4} {
        error "lock_sweep: $file holds [llength $edges] rising edges after $start s, 4 needed"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set result [dict create frequency [expr {([llength $edges] - 1) / ($last - $first)}]]
    foreach side {positive negative} values [list $positive $negative] {
        set inside {}
        foreach t $time v $values {
            if {$t >= $first && $t <= $last} {
                lappend inside $v
            }
        }
        set high [tcl::mathfunc::max {*}$inside]
        set low [tcl::mathfunc::min {*}$inside]
        dict set result ${side}_amplitude [expr {($high - $low) / 2.0}]
        dict set result ${side}_mean [wave::average $time $values $first $last]
    }
    return $result
}

# injected rates of a sweep, twice the ring rate at each offset in percent of the free-running
# frequency, outward on the given side
proc lock_sweep::rates {free side offsets} {
    set sign [dict get {low -1 high 1} $side]
    set result {}
    foreach offset $offsets {
        lappend result [expr {2.0 * $free * (1.0 + $sign * [measure::positive $offset offset] / 100.0)}]
    }
    return $result
}

# offsets of a sweep from the edge expected: the grid's multiples of it, none under 0.5 %
proc lock_sweep::offsets {expected} {
    variable grid
    set result {}
    foreach factor $grid {
        set offset [expr {$factor * [measure::positive $expected "expected edge"]}]
        if {$offset >= 0.5} {
            lappend result [format %.2f $offset]
        }
    }
    return $result
}

# segments and level ends of a run: the free-running rate first, then each rate in turn
proc lock_sweep::schedule {free rates} {
    variable first_ns
    variable level_ns
    set segments [list [list [expr {2.0 * $free}] [expr {$first_ns * 1e-9}]]]
    foreach rate $rates {
        lappend segments [list $rate [expr {$level_ns * 1e-9}]]
    }
    set ends {}
    set time 0.0
    foreach segment $segments {
        set time [expr {$time + [lindex $segment 1]}]
        lappend ends $time
    }
    return [list $segments $ends]
}

# the ring core as a two-level wave, switching where it passes fraction of the window's swing
# above or below the window's mean
proc lock_sweep::schmitt {time values start stop fraction} {
    set mean [wave::average $time $values $start $stop]
    set inside {}
    foreach t $time v $values {
        if {$t >= $start && $t <= $stop} {
            lappend inside $v
        }
    }
    set margin [expr {$fraction * ([tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside])}]
    set high [expr {$mean + $margin}]
    set low [expr {$mean - $margin}]
    set state [expr {[lindex $values 0] > $mean}]
    set result {}
    foreach v $values {
        if {$v > $high} {
            set state 1
        } elseif {$v < $low} {
            set state 0
        }
        lappend result [expr {$state ? 1.0 : -1.0}]
    }
    return $result
}

# lock at the end of every level at the ring core (node 1). Strong injection leaves a step on
# node 1 near its mean in every injected cycle, so the core is sliced with hysteresis of a
# fifth of its swing; the verdicts of node 1 sliced at its mean, as the ring benches slice it,
# and of ph0 at mid-supply are kept beside it as plain_locked and phase_locked.
proc lock_sweep::judge {file segments ends middle} {
    variable window_cycles
    lassign [wave::read $file 3] time injected core phase
    set states {}
    foreach segment $segments end $ends {
        set ring_rate [expr {[lindex $segment 0] / 2.0}]
        set stop [expr {$end - 0.1e-9}]
        set start [expr {$stop - $window_cycles / $ring_rate}]
        set sliced [lock_sweep::schmitt $time $core $start $stop 0.2]
        set state [ring::lock_state $time $injected $sliced 0.0 $start $stop]
        set level [wave::average $time $core $start $stop]
        dict set state plain_locked [dict get [ring::lock_state $time $injected $core $level $start $stop] locked]
        dict set state phase_locked [dict get [ring::lock_state $time $injected $phase $middle $start $stop] locked]
        lappend states $state
    }
    return $states
}

# the run of locked levels from the first: the last locked rate and the first one that is not,
# empty when every level locked; a level that locks again after an unlocked one is not counted
proc lock_sweep::edge {rates states} {
    if {[llength $rates] == 0 || [llength $rates] != [llength $states]} {
        error "lock_sweep: [llength $rates] rates against [llength $states] lock states"
    }
    set last ""
    foreach rate $rates state $states {
        if {![dict exists $state locked]} {
            error "lock_sweep: a lock state without its verdict"
        }
        if {![dict get $state locked]} {
            return [list $last $rate]
        }
        set last $rate
    }
    return [list $last ""]
}

# what a sweep of one side tells, merged with what earlier sweeps told: the farthest offset
# locked in the run from the centre and the nearest unlocked one, each as {offset rate}
proc lock_sweep::merge {known offsets rates states} {
    if {[llength $offsets] != [llength $rates]} {
        error "lock_sweep: [llength $offsets] offsets against [llength $rates] rates"
    }
    lassign [lock_sweep::edge $rates $states] last next
    if {$last ne ""} {
        set offset [lindex $offsets [lsearch -exact $rates $last]]
        set locked [dict get $known locked]
        if {$locked eq "" || $offset > [lindex $locked 0]} {
            dict set known locked [list $offset $last]
        }
    }
    if {$next ne ""} {
        set offset [lindex $offsets [lsearch -exact $rates $next]]
        set unlocked [dict get $known unlocked]
        if {$unlocked eq "" || $offset < [lindex $unlocked 0]} {
            dict set known unlocked [list $offset $next]
        }
    }
    return $known
}

# offsets of the next sweep of a side: beyond the farthest locked offset while nothing has
# unlocked, below the nearest unlocked one while nothing has locked, and once through a bracket
# wider than refine_pct, from just inside the locked run; none when the edge is known
proc lock_sweep::next_offsets {known expected} {
    variable grid
    variable refine_pct
    set locked [dict get $known locked]
    set unlocked [dict get $known unlocked]
    if {$locked ne "" && $unlocked ne ""} {
        set low [lindex $locked 0]
        set width [expr {[lindex $unlocked 0] - $low}]
        if {[dict get $known refined] || $width <= $refine_pct || $width <= 0} {
            return {}
        }
        return [lmap factor {-0.2 0 0.25 0.5 0.75} {
            format %.2f [expr {$factor < 0 ? (1.0 + $factor) * $low : $low + $factor * $width}]
        }]
    }
    if {$locked eq "" && $unlocked eq ""} {
        return [lock_sweep::offsets $expected]
    }
    if {$unlocked eq ""} {
        return [lock_sweep::offsets [expr {1.1 * [lindex $locked 0] / [lindex $grid 0]}]]
    }
    return [lock_sweep::offsets [expr {0.95 * [lindex $unlocked 0] / [lindex $grid end]}]]
}

# the narrower side of a locking range, from the offsets of both edges from the centre
proc lock_sweep::narrower {centre low high} {
    set below [expr {[measure::positive $centre centre] - [measure::positive $low "lower edge"]}]
    set above [expr {[measure::positive $high "upper edge"] - $centre}]
    if {$below < 0 || $above < 0} {
        error "lock_sweep: edges $low and $high do not hold the centre $centre"
    }
    if {$below <= $above} {
        return [list low $below]
    }
    return [list high $above]
}

proc lock_sweep::percent {frequency} {
    variable rate
    return [format %+.2f [expr {100.0 * ($frequency - $rate) / $rate}]]
}

proc lock_sweep::mhz {frequency} {
    if {$frequency eq ""} {
        return "-"
    }
    return [format %.1f [expr {$frequency / 1e6}]]
}

# one run of a sweep: deck, wave and the lock state of every level after the first
proc lock_sweep::run_text {name free amplitude mean offsets side} {
    variable trim
    variable points_per_cycle
    set rates [lock_sweep::rates $free $side $offsets]
    lassign [lock_sweep::schedule $free $rates] segments ends
    set pairs [lock_sweep::sine $segments $amplitude $mean $points_per_cycle]
    set text [lock_sweep::deck "lock sweep $side, $amplitude V" $trim $pairs $mean]
    set length [expr {[lindex $ends end] + 0.2e-9}]
    return [list $rates $segments $ends [ring::transient $text $name $length "v(injp)-v(injn) v(xilfd.n1) v(ph0)"]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock milliseconds]
    lassign $argv folder header
    if {[catch {
        if {$folder eq "" || $header eq ""} {
            error "use: tclsh benches/lock_sweep.tcl FOLDER HEADER"
        }
        spice::init $folder
        ring::setup $header [file join $ring::root ip ilfd.spice] {bias vco cml_div2}
        if {[info exists env(LOCK_SWEEP_CORES)]} {
            if {![string is integer -strict $env(LOCK_SWEEP_CORES)] || $env(LOCK_SWEEP_CORES) < 1} {
                error "LOCK_SWEEP_CORES is '$env(LOCK_SWEEP_CORES)', not a count"
            }
            set ring::cores $env(LOCK_SWEEP_CORES)
        }
        puts "# [clock format [clock seconds] -gmt 1], ngspice processes at once: $ring::cores"
    } message]} {
        puts stderr "lock_sweep: $message"
        exit 1
    }
    set failures 0

    # oscillator near 1.2 GHz with the ring injected, and the free-running ring at the oscillator's
    # common level, one batch
    if {[catch {
        set oscillator [ring::deck "oscillator, band $lock_sweep::oscillator_band" [dict create trim $lock_sweep::trim \
            band $lock_sweep::oscillator_band vco_on 1 vctrl $lock_sweep::oscillator_vctrl]]
        set runs [list [list oscillator [ring::transient $oscillator oscillator 12e-9 "v(outp) v(outn)"]]]
        ring::simulate_all $runs
        set swing [lock_sweep::oscillator_swing [spice::path oscillator.txt] 5e-9]
        set mean [expr {([dict get $swing positive_mean] + [dict get $swing negative_mean]) / 2.0}]
        puts "oscillator_ghz = [format %.4f [expr {[dict get $swing frequency] / 1e9}]]"
        foreach key {positive_amplitude negative_amplitude positive_mean negative_mean} {
            puts "oscillator_${key}_v = [format %.4f [dict get $swing $key]]"
        }

        set pairs [lock_sweep::sine [list [list 1.2e9 14e-9]] 0.0 $mean $lock_sweep::points_per_cycle]
        set text [lock_sweep::deck "free ring, trim $lock_sweep::trim" $lock_sweep::trim $pairs $mean]
        ring::simulate_all [list [list free [ring::transient $text free 14e-9 "v(xilfd.n1) v(fbp)"]]]
        lassign [ring::counted_frequency [spice::path free.txt] [expr {0.5 * [pll::parameter vdd]}] 4e-9 3] free core_edges tap_edges
        puts "free_mhz = [format %.2f [expr {$free / 1e6}]]"
        puts "free_pct = [lock_sweep::percent $free]"
    } message]} {
        puts stderr "lock_sweep: $message"
        exit 1
    }

    # amplitudes in rising order, both sides of each in one batch; each side's grid is scaled
    # from the edge found at the amplitude below, and a side is swept again, up to extensions
    # times, while its edge is not bracketed or its bracket is wide
    set expected [dict create]
    foreach side {low high} {
        dict set expected $side [expr {$lock_sweep::first_guess_pct * [lindex $lock_sweep::amplitudes 0] / $lock_sweep::first_guess_amplitude}]
    }
    set results {}
    set previous ""
    foreach amplitude $lock_sweep::amplitudes {
        if {$previous ne ""} {
            foreach side {low high} {
                dict set expected $side [expr {[dict get $expected $side] * $amplitude / $previous}]
            }
        }
        set previous $amplitude
        set known [dict create]
        set failed [dict create]
        foreach side {low high} {
            dict set known $side [dict create locked "" unlocked "" refined 0]
        }
        for {set attempt 0} {$attempt <= $lock_sweep::extensions} {incr attempt} {
            set runs {}
            set plans [dict create]
            foreach side {low high} {
                if {[dict exists $failed $side]} continue
                set offsets [lock_sweep::next_offsets [dict get $known $side] [dict get $expected $side]]
                if {[llength $offsets] == 0} continue
                if {[dict get $known $side locked] ne "" && [dict get $known $side unlocked] ne ""} {
                    dict set known $side refined 1
                }
                set name sweep_${side}_[format %.3f $amplitude]_$attempt
                if {[catch {lock_sweep::run_text $name $free $amplitude $mean $offsets $side} plan]} {
                    puts stderr "lock_sweep: $name: $plan"
                    dict set failed $side "deck not written"
                    continue
                }
                lassign $plan rates segments ends text
                dict set plans $side [list $name $offsets $rates $segments $ends]
                puts "# $name: offsets $offsets %"
                lappend runs [list $name $text]
            }
            if {[llength $runs] == 0} break
            if {[catch {ring::simulate_all $runs} message]} {
                puts stderr "lock_sweep: $message"
            }
            dict for {side plan} $plans {
                lassign $plan name offsets rates segments ends
                if {![dict exists $ring::done $name]} {
                    dict set failed $side "run did not finish"
                    puts "# $name did not finish"
                    continue
                }
                if {[catch {lock_sweep::judge [spice::path $name.txt] $segments $ends [expr {0.5 * [pll::parameter vdd]}]} states]} {
                    dict set failed $side "not judged"
                    puts "# $name: $states"
                    continue
                }
                foreach segment $segments state $states {
                    puts "# $name: ring [lock_sweep::mhz [expr {[dict get $state f_osc] / 2.0}]] MHz\
                        ([lock_sweep::mhz [expr {[lindex $segment 0] / 2.0}]] asked), locked [dict get $state locked],\
                        spread [format %.3f [dict get $state slip_cycles]], ratio [format %.4f [dict get $state ratio]],\
                        node 1 at its mean [dict get $state plain_locked], ph0 [dict get $state phase_locked]"
                }
                if {![dict get [lindex $states 0] locked]} {
                    dict set failed $side "no lock at the free-running rate"
                    continue
                }
                dict set known $side [lock_sweep::merge [dict get $known $side] $offsets $rates [lrange $states 1 end]]
            }
        }
        set found [dict create]
        foreach side {low high} {
            set locked [dict get $known $side locked]
            set unlocked [dict get $known $side unlocked]
            if {[dict exists $failed $side]} {
                set status [dict get $failed $side]
            } elseif {$locked ne "" && $unlocked ne ""} {
                set status [expr {[lindex $unlocked 0] > [lindex $locked 0] ? "edge" : "unlocked inside the locked run"}]
            } elseif {$locked ne ""} {
                set status open
            } elseif {$unlocked ne ""} {
                set status "below the first level"
            } else {
                set status failed
            }
            set last [expr {$locked eq "" ? "" : [lindex $locked 1] / 2.0}]
            set next [expr {$unlocked eq "" ? "" : [lindex $unlocked 1] / 2.0}]
            dict set found $side [list $status $last $next]
            if {$status ne "edge"} {
                incr failures
            }
            if {$locked ne ""} {
                dict set expected $side [lindex $locked 0]
            }
            puts "lock_${side}_[format %.3f $amplitude] = $status, [lock_sweep::mhz $last] MHz, not [lock_sweep::mhz $next] MHz"
        }
        lappend results $amplitude $found
    }

    # results table
    set lines [list "| amplitude, each side | lower edge | not locked | upper edge | not locked | lower edge, % of 600 MHz | upper edge, % of 600 MHz | narrower side, % of the free-running rate |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {amplitude found} $results {
        lassign [dict get $found low] low_status low low_next
        lassign [dict get $found high] high_status high high_next
        set narrow "-"
        if {$low ne "" && $high ne "" && ![catch {lock_sweep::narrower $free $low $high} side]} {
            set narrow "[lindex $side 0], [format %.2f [expr {100.0 * [lindex $side 1] / $free}]] %"
        }
        set cells [list "$amplitude V" "[lock_sweep::mhz $low] MHz" "[lock_sweep::mhz $low_next] MHz" \
            "[lock_sweep::mhz $high] MHz" "[lock_sweep::mhz $high_next] MHz"]
        foreach edge [list $low $high] status [list $low_status $high_status] {
            lappend cells [expr {$edge eq "" ? $status : "[lock_sweep::percent $edge] %"}]
        }
        lappend cells $narrow
        lappend lines "| [join $cells { | }] |"
    }
    set channel [open [spice::path lock_sweep.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "sweep_failures = $failures"
    puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
    exit [expr {$failures > 0}]
}
