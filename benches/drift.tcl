#!/usr/bin/env tclsh
# band and trim found at one temperature extreme, held at the other
set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib pll.tcl]

namespace eval drift {
    variable f_vco 1.2e9
    variable window {0.6 1.8}
    variable lock_start 20e-9
    variable lock_stop 45e-9

    # at 16.7 ps the ring deck stalls in cml_div2's HBTs during start-up (125 C)
    variable max_step 12.5p
    variable slip_limit 0.05
    variable minimum_ring_edges 8
    variable header ""
    variable measured [dict create]
}

# vctrl at which the oscillator reaches the target, from {vctrl frequency} points: linear between
# the neighbours that bracket it, or from the two nearest points beyond the measured range
proc drift::interpolate {points target} {
    measure::positive $target target
    if {[llength $points] < 2} {
        error "drift: [llength $points] points, at least two needed"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "drift: '$point' is not a vctrl and frequency pair"
        }
        measure::number [lindex $point 0] vctrl
        measure::positive [lindex $point 1] frequency
    }
    set sorted [lsort -real -index 0 $points]
    set slopes {}
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set dv [expr {[lindex $b 0] - [lindex $a 0]}]
        set df [expr {[lindex $b 1] - [lindex $a 1]}]
        if {$dv == 0} {
            error "drift: vctrl [lindex $a 0] measured twice"
        }
        if {$df == 0} {
            error "drift: equal frequencies at vctrl [lindex $a 0] and [lindex $b 0]"
        }
        lappend slopes [expr {$df > 0}]
    }
    if {[llength [lsort -unique $slopes]] > 1} {
        error "drift: frequency is not monotonic in vctrl: $sorted"
    }
    set pair ""
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {($target - [lindex $a 1]) * ($target - [lindex $b 1]) <= 0} {
            set pair [list $a $b]
            break
        }
    }
    if {$pair eq ""} {
        set low [lindex $sorted 0 1]
        set high [lindex $sorted end 1]
        if {abs($target - $low) < abs($target - $high)} {
            set pair [lrange $sorted 0 1]
        } else {
            set pair [lrange $sorted end-1 end]
        }
    }
    lassign $pair a b
    lassign $a v0 f0
    lassign $b v1 f1
    return [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
}

# the ring's phase against half the injection over the window, in ring cycles; locked when its
# whole spread stays under slip_limit
proc drift::lock_state {time oscillator ring ring_level start stop} {
    variable slip_limit
    variable minimum_ring_edges
    if {$stop <= $start} {
        error "drift: empty lock window"
    }
    if {$stop > [lindex $time end]} {
        error "drift: lock window ends at $stop s, after the wave's end at [lindex $time end] s"
    }
    set inside [list apply {{edges start stop} {
        set result {}
        foreach edge $edges {
            if {$edge >= $start && $edge <= $stop} {
                lappend result $edge
            }
        }
        return $result
    }}]
    set osc_edges [{*}$inside [wave::crossings $time $oscillator 0.0 rise] $start $stop]
    set ring_edges [{*}$inside [wave::crossings $time $ring $ring_level rise] $start $stop]
    if {[llength $osc_edges] < 2 * $minimum_ring_edges} {
        error "drift: [llength $osc_edges] injection edges in the lock window, [expr {2 * $minimum_ring_edges}] needed"
    }
    set f_osc [expr {([llength $osc_edges] - 1) / ([lindex $osc_edges end] - [lindex $osc_edges 0])}]
    if {[llength $ring_edges] < $minimum_ring_edges} {
        return [dict create locked 0 slip_cycles inf ratio 0 f_osc $f_osc f_ring 0]
    }
    set f_ring [expr {([llength $ring_edges] - 1) / ([lindex $ring_edges end] - [lindex $ring_edges 0])}]

    # injection phase at each ring edge, in injection cycles
    set phases {}
    set k 0
    foreach edge $ring_edges {
        set index [lsearch -real -sorted -bisect $osc_edges $edge]
        if {$index < 0 || $index >= [llength $osc_edges] - 1} {
            incr k
            continue
        }
        set e0 [lindex $osc_edges $index]
        set e1 [lindex $osc_edges $index+1]
        set injection [expr {$index + ($edge - $e0) / ($e1 - $e0)}]
        lappend phases [expr {$injection / 2.0 - $k}]
        incr k
    }
    if {[llength $phases] < $minimum_ring_edges - 2} {
        error "drift: only [llength $phases] ring edges fall between injection edges"
    }
    set spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
    return [dict create locked [expr {$spread < $slip_limit}] slip_cycles $spread \
        ratio [expr {$f_osc / $f_ring}] f_osc $f_osc f_ring $f_ring]
}

# the corner's header with the bench's own temperature after it. The last .temp line wins, while
# a later .options temp leaves the header's .temp in force, so a .temp line is appended.
proc drift::enter {temperature} {
    variable header
    set name [string map {- m} $temperature]
    set folder [file join $::env(SIGNOFF_DIR) t$name]
    spice::init $folder
    set channel [open $::env(SIGNOFF_HEADER)]
    set text [read $channel]
    close $channel
    set header [file join $folder t$name.header]
    set channel [open $header w]
    puts $channel $text
    puts $channel ".temp $temperature"
    close $channel
    pll::setup $header $::env(SIGNOFF_NETLIST) [file join [file dirname $::here] ip pll_top.spice]
}

# every log of the current folder must report analysis at the bench's temperature
proc drift::check_temperature {temperature} {
    set logs [glob -nocomplain [spice::path *.log]]
    if {[llength $logs] == 0} {
        error "drift: no logs at $temperature C"
    }
    foreach log $logs {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set seen [regexp -all -inline {TEMP = (-?[0-9.]+)} $text]
        if {[llength $seen] == 0} {
            error "drift: $log reports no analysis temperature"
        }
        foreach {-> value} $seen {
            if {abs($value - $temperature) > 0.01} {
                error "drift: $log ran at $value C, not $temperature C"
            }
        }
    }
}

# a preset state's frequency from the loop bench's block decks, cut to what one number needs:
# the oscillator settles within 3 ns and the free ring within 5 ns to 0.5%, and three whole
# periods of the slowest code are enough to place it. A state already run under this header
# and temperature is taken from the earlier run.
proc drift::frequency {kind code} {
    variable header
    variable measured
    set key [list $header $kind $code]
    if {[dict exists $measured $key]} {
        return [dict get $measured $key]
    }
    set floor ""
    if {$kind eq "band"} {
        set probe "v(outp)-v(outn)"
        set level 0.0
        set length 10e-9
        set step 12p
        set start 4e-9

        # the band table rises with the code, so the nearest lower code already run bounds the period
        set below -1
        dict for {other f} $measured {
            lassign $other other_header other_kind other_code
            if {$other_header eq $header && $other_kind eq "band" && $other_code < $code && $other_code > $below} {
                set below $other_code
                set floor $f
            }
        }
    } elseif {$kind eq "trim"} {
        set probe "v(fbp)"
        set level [expr {0.5 * [pll::parameter vdd]}]
        set length 20e-9
        set step 25p
        set start 5e-9
    } else {
        error "drift: unknown code kind $kind"
    }
    set name ${kind}_$code
    set f [drift::measured_run $name [pll::block_deck $kind $code] $probe $level $step $start 3 $length $floor]
    dict set measured $key $f
    return $f
}

# run length for a wave that needs periods whole periods after start: from a frequency that the
# wave is known to reach (floor), with half a period to spare, or the full length without one
proc drift::run_length {start periods length floor} {
    if {$floor eq ""} {
        return $length
    }
    measure::positive $floor "frequency floor"
    return [expr {min($length, $start + ($periods + 1.5) / $floor)}]
}

# one block run and its mean frequency; a run cut short by a floor that the wave did not reach
# is run again at the full length
proc drift::measured_run {name text probe level step start periods length floor} {
    set short [drift::run_length $start $periods $length $floor]
    foreach stop [lsort -unique -real [list $short $length]] {
        set deck "$text\n.options noopiter\n.control\ntran 5p [format %.4g $stop] 0 $step\nwrdata $name.txt $probe\nrusage all\n.endc\n.end\n"
        pll::simulate $name $deck
        lassign [measure::read_wave [spice::path $name.txt]] time values
        set values [lmap value $values {expr {$value - $level}}]
        if {![catch {measure::frequency $time $values $start $periods} f]} {
            return $f
        }
        if {![string match "*whole periods*" $f] || $stop >= $length} {
            error $f
        }
        puts "# $name: the [format %.2f [expr {$stop * 1e9}]] ns run is short, run again at [format %.2f [expr {$length * 1e9}]] ns"
    }
}

# nearest code to the target by single steps from a start code, for a table that rises or falls
# with the code; the bracket and the choice between its two codes are those of pll::search, so a
# monotonic table gives the same code
proc drift::walk {measure target start rising} {
    pll::check_start $target $start $rising
    set measured [dict create]
    set code $start
    set f [measure::positive [{*}$measure $code] "frequency of code $code"]
    dict set measured $code $f
    set step [expr {($f < $target) == $rising ? 1 : -1}]
    while {1} {
        set next [expr {$code + $step}]
        if {$next < 0 || $next > 31} {
            return [list $code $measured]
        }
        set f_next [measure::positive [{*}$measure $next] "frequency of code $next"]
        dict set measured $next $f_next
        if {($target - $f) * ($target - $f_next) <= 0} {
            break
        }
        set code $next
        set f $f_next
    }
    return [list [pll::nearer $measured [expr {min($code, $next)}] [expr {max($code, $next)}] $target] $measured]
}

# the calibration's codes at ratio 2: band at vpre nearest the oscillator target, trim nearest half
# of it. With the other extreme's codes given, the search walks from them, which takes two to four
# runs where the full search takes six or seven. Without them the trim search starts at the
# typical corner's code. The band search keeps its probes from both ends, because a band run's
# length comes from the lower codes already run, and another order would change the run itself.
proc drift::codes {temperature {from {}}} {
    variable f_vco
    drift::enter $temperature
    pll::bias_nodesets
    set targets [dict create band $f_vco trim [expr {$f_vco / 2.0}]]
    set result [dict create]
    foreach kind {band trim} {
        set target [dict get $targets $kind]
        if {[dict size $from] == 0 && $kind eq "band"} {
            lassign [pll::search [list drift::frequency $kind] $target] code points
            set rising [expr {[dict get $points 31] > [dict get $points 0]}]
        } elseif {[dict size $from] == 0} {
            lassign [pll::code_search [list drift::frequency $kind] $kind $target] code points
            set rising [dict get $pll::rising_codes $kind]
        } else {
            set rising [dict get $from ${kind}_rising]
            lassign [drift::walk [list drift::frequency $kind] $target [dict get $from $kind] $rising] code points
        }
        dict set result $kind $code
        dict set result f_$kind [dict get $points $code]
        dict set result ${kind}_rising $rising
    }
    drift::check_temperature $temperature
    return $result
}

# oscillator and bias as the band search sees them, with vctrl from a source through 20 kohm
proc drift::band_deck {band vctrl} {
    set text [pll::block_deck band $band]
    if {[regsub -line {^(xvco(\s+\S+){3}\s+)vpre\s} $text {\1vctrl } text] != 1} {
        error "drift: the band deck has no oscillator on vpre"
    }
    append text "\nvcontrol control 0 $vctrl\nrcontrol control vctrl 20k\n"
    return $text
}

proc drift::oscillator {band vctrl {length 10e-9} {floor ""}} {
    set name band${band}_[format %.4f $vctrl]
    return [drift::measured_run $name [drift::band_deck $band $vctrl] "v(outp)-v(outn)" 0.0 12p 4e-9 4 $length $floor]
}

# vctrl for the target: both window ends, then one secant step
proc drift::vctrl_needed {band} {
    variable f_vco
    variable window
    set points {}
    set floor ""
    foreach vctrl $window {
        set f [drift::oscillator $band $vctrl 10e-9 $floor]
        lappend points [list $vctrl $f]
        set floor $f
    }
    set limit [expr {[pll::parameter vddh] - 0.3}]
    set vctrl [expr {min(max([drift::interpolate $points $f_vco], 0.1), $limit)}]
    if {[lsearch -real -index 0 $points $vctrl] < 0} {
        set floor [tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]]
        lappend points [list $vctrl [drift::oscillator $band $vctrl 10e-9 $floor]]
    }
    return [list [drift::interpolate $points $f_vco] $points]
}

# instance line from the cell's own port names, so that a reordered port list still connects
proc drift::instance {name cell nets} {
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "drift: the netlist holds no .subckt $cell"
    }
    set line [list $name]
    foreach port [regexp -all -inline {\S+} $ports] {
        if {[string match *=* $port]} break
        if {![dict exists $nets $port]} {
            error "drift: no net for port $port of $cell"
        }
        lappend line [dict get $nets $port]
    }
    lappend line $cell
    return [join $line]
}

# oscillator injecting the divider ring, which feeds cml_div2 and the counter as in the loop
proc drift::ring_deck {band trim vctrl} {
    variable header
    set lines [list "divider ring injected by the oscillator" ".include $header" ".include $::env(SIGNOFF_NETLIST)" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"
    lappend lines "vsource_en source_en 0 {vdd}" "xdrive_en en source_en drive 0 sg13g2_buf_1"
    lappend lines "vsource_sel source_sel 0 0" "xdrive_sel sel source_sel drive 0 sg13g2_buf_1"
    lappend lines "vsource_rst source_rst 0 0" "xdrive_rst rst source_rst drive 0 sg13g2_buf_1"
    lappend lines [pll::bits b $band 5] [pll::bits t $trim 5] "vm0 m0 0 0" "vm1 m1 0 {vdd}"
    lappend lines "vcontrol control 0 $vctrl" "rcontrol control vctrl 20k"

    set common {vddh vddh vdd vdd gnd 0 en en}
    lappend lines [drift::instance xbias bias [dict merge $common {ivco ivco icml icml icp icp vinj vinj vpre vpre vddr vddr ok ok}]]
    lappend lines [drift::instance xvco vco [dict merge $common {vctrl vctrl ibias ivco outp outp outn outn b0 b0 b1 b1 b2 b2 b3 b3 b4 b4}]]
    set ring_nets [dict merge $common {vddr vddr injp outp injn outn vinj vinj fbp fbp fbn fbn}]
    for {set k 0} {$k < 6} {incr k} {
        dict set ring_nets ph$k ph$k
    }
    for {set k 0} {$k < 5} {incr k} {
        dict set ring_nets t$k t$k
    }
    lappend lines [drift::instance xilfd ilfd $ring_nets]
    lappend lines [drift::instance xdiv2 cml_div2 [dict merge $common {fip fbp fin fbn vip outp vin outn sel sel ibias icml out half}]]
    lappend lines [drift::instance xcount tspc_div {vdd vdd gnd 0 clk half m0 m0 m1 m1 rst rst out fb}]

    # pump bias, wire between blocks, lane loads, counter output
    lappend lines "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u"
    foreach {net load} {outp 25f outn 25f fbp 15f fbn 15f half 10f fb 15f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }
    lappend lines "xfb_load fb_out fb drive 0 sg13g2_buf_1"
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER"
    return [join $lines \n]
}

proc drift::ring {band trim vctrl label} {
    variable lock_start
    variable lock_stop
    variable max_step
    set name ring_$label
    set text [drift::ring_deck $band $trim $vctrl]
    append text "\n.options noopiter\n.control\ntran 5p [format %.4g $lock_stop] 0 $max_step\nwrdata $name.txt v(outp)-v(outn) v(fbp)\nrusage all\n.endc\n.end\n"
    pll::simulate $name $text
    lassign [wave::read [spice::path $name.txt] 2] time oscillator ring
    return [drift::lock_state $time $oscillator $ring [expr {0.5 * [pll::parameter vdd]}] $lock_start $lock_stop]
}

# codes from one extreme, then vctrl and ring lock at the other
proc drift::direction {from to codes} {
    set label [string map {- m} "${from}_to_$to"]
    dict with codes {}
    puts "band_code_$label = $band"
    puts "trim_code_$label = $trim"
    puts "band_f_ghz_$label = [format %.4f [expr {$f_band / 1e9}]]"
    puts "trim_f_mhz_$label = [format %.2f [expr {$f_trim / 1e6}]]"

    drift::enter $to
    pll::bias_nodesets
    lassign [drift::vctrl_needed $band] vctrl points
    foreach point $points {
        puts "# $label vctrl [format %.4f [lindex $point 0]] V: [format %.4f [expr {[lindex $point 1] / 1e9}]] GHz"
    }
    set state [drift::ring $band $trim $vctrl $label]
    set f_free [drift::frequency trim $trim]
    drift::check_temperature $to
    set detune [expr {100.0 * ([dict get $state f_osc] / 2.0 - $f_free) / $f_free}]
    puts "vctrl_needed_v = [format %.4f $vctrl]"
    puts "ring_locked = [dict get $state locked]"
    puts "ring_slip_cycles_$label = [format %.4f [dict get $state slip_cycles]]"
    puts "injection_ghz_$label = [format %.4f [expr {[dict get $state f_osc] / 1e9}]]"
    puts "ring_mhz_$label = [format %.2f [expr {[dict get $state f_ring] / 1e6}]]"
    puts "ring_free_mhz_$label = [format %.2f [expr {$f_free / 1e6}]]"
    puts "ring_detune_pct_$label = [format %.2f $detune]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set started [clock milliseconds]
    if {[catch {
        spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
        pll::require_transistors $env(SIGNOFF_NETLIST)
        set cold [drift::codes -40]
        set hot [drift::codes 125 $cold]
        drift::direction -40 125 $cold
        drift::direction 125 -40 $hot
    } message]} {
        puts stderr "drift: $message"
        spice::report_processor_time
        exit 1
    }
    puts "ngspice_min = [format %.1f [expr {$spice::seconds / 60.0}]]"
    puts "wall_min = [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]"
    spice::report_processor_time
}
