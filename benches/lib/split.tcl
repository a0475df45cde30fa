# the closed loop as two runs: settling on the model with transistor detector, pump, filter
# and bias (run S), and ten reference cycles on transistors alone from run S's vctrl (run T)
package require Tcl 8.6
namespace eval split {
    variable vctrl_points {0.6 1.2 1.8}
    variable chain_stop 15.5e-9
    # the drawn ring's feedback tap settles over its first 15 ns or so (slicer self-bias), so
    # the lock window starts after it, and it holds a dozen edges since the tap's edges still
    # wander by about 10 ps at slow
    variable lock_stop 40e-9
    variable lock_window 18e-9
    variable ratio 32

    # The model's oscillator and ring integrate their phase in whole cycles on a node. The whole
    # deck's 1e8 Ohm shunts pull that node to ground and slow the oscillator by 10 kHz a cycle,
    # and without shunts the bias cell has no operating point, so run S takes 1e12 Ohm (1 Hz a cycle).
    variable options "rshunt=1e12 gmin=1e-10 itl1=500"

    # parts of a bench that run in processes of their own: name to channel, folder and output
    variable parts [dict create]
}

proc split::mean {values what} {
    if {[llength $values] == 0} {
        error "split: no $what to average"
    }
    set sum 0.0
    foreach value $values {
        measure::number $value $what
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc split::sorted {edges what} {
    foreach edge $edges {
        measure::number $edge $what
    }
    if {$edges ne [lsort -real $edges]} {
        error "split: $what are not in time order"
    }
    return $edges
}

# edges of a list inside a window
proc split::inside {edges after before} {
    set result {}
    foreach edge $edges {
        if {$edge >= $after && $edge <= $before} {
            lappend result $edge
        }
    }
    return $result
}

# mean delay from each output edge back to the latest input edge before it
proc split::delay {input_edges output_edges} {
    split::sorted $input_edges "input edges"
    split::sorted $output_edges "output edges"
    set delays {}
    foreach edge $output_edges {
        set index [lsearch -real -sorted -bisect $input_edges $edge]
        if {$index >= 0} {
            lappend delays [expr {$edge - [lindex $input_edges $index]}]
        }
    }
    return [split::mean $delays "delays after an input edge"]
}

# ring phase in lock: mean delay from the oscillator's rising edge to fbp's, with the delays
# that straddle an injected period moved onto the branch of the first
proc split::ring_delay {oscillator_edges phase_edges injected_period} {
    split::sorted $oscillator_edges "oscillator edges"
    split::sorted $phase_edges "ring edges"
    measure::positive $injected_period "injected period"
    set delays {}
    foreach edge $phase_edges {
        set index [lsearch -real -sorted -bisect $oscillator_edges $edge]
        if {$index < 0} continue
        set delay [expr {$edge - [lindex $oscillator_edges $index]}]
        if {[llength $delays] > 0} {
            set first [lindex $delays 0]
            if {$delay - $first > $injected_period / 2.0} {
                set delay [expr {$delay - $injected_period}]
            } elseif {$first - $delay > $injected_period / 2.0} {
                set delay [expr {$delay + $injected_period}]
            }
        }
        lappend delays $delay
    }
    return [split::mean $delays "ring delays"]
}

# phase error at every reference edge from a start time on (positive: fb late)
proc split::errors {ref_edges fb_edges start} {
    split::sorted $ref_edges "reference edges"
    split::sorted $fb_edges "feedback edges"
    set reference [split::inside $ref_edges $start inf]
    if {[llength $reference] == 0} {
        error "split: no reference edge after $start s"
    }
    return [list $reference [wave::phase_errors $reference $fb_edges]]
}

# run S: start error, worst over the ten cycles before the last ten, worst over the last ten
proc split::settling {errors} {
    if {[llength $errors] < 21} {
        error "split: [llength $errors] reference edges in the settling run, 21 needed"
    }
    return [dict create \
        start_error_ps [expr {abs([lindex $errors 0]) * 1e12}] \
        settle_error_ps [expr {[wave::worst [lrange $errors end-19 end-10]] * 1e12}] \
        last_error_ps [expr {[wave::worst [lrange $errors end-9 end]] * 1e12}]]
}

# oscillator, both bias outputs it needs, at a forced vctrl through 1 kOhm with the loads of the band deck
proc split::oscillator_deck {band {step 0}} {
    variable vctrl_points
    set lines [list "oscillator at band $band" ".include $pll::header" ".include $pll::netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"
    lappend lines "vsource_en source_en 0 {vdd}" "xdrive_en en source_en drive 0 sg13g2_buf_1"
    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"
    lappend lines "cw_ivco ivco 0 15f" "cw_vpre vpre 0 15f" "cw_vddr vddr 0 20f"
    lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u" "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u"
    lappend lines "iring vddr 0 0.66m" [pll::bits b $band 5]
    if {$step} {
        lappend lines "vvctrl vctrl_base 0 dc 1.2 ac 1" "vstep vctrl_source vctrl_base pulse(0 0 16n 20p 20p 1 2)"
    } else {
        lappend lines "vvctrl vctrl_source 0 dc 1.2 ac 1"
    }
    lappend lines "rvctrl vctrl_source vctrl 1k"
    lappend lines "xvco vddh vdd 0 vctrl b0 b1 b2 b3 b4 en ivco outp outn vco"
    lappend lines "cload_p outp 0 45f" "cload_n outn 0 45f"
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER" ".control" "save v(outp) v(outn) v(vctrl) i(vvctrl)"
    lappend lines "ac lin 1 1meg 1meg" "let input_c = imag(-i(vvctrl) / v(vctrl)) / (2 * pi * 1e6)"
    lappend lines "print input_c > oscillator_input.txt" "destroy all"
    foreach level $vctrl_points {
        lappend lines "alter vvctrl dc=$level" "tran 5p 14n 0 10p" "wrdata oscillator_$level.txt v(outp)-v(outn)" "destroy all"
    }
    if {$step} {
        lappend lines "alter vvctrl dc=1.2" "alter @vstep\[pulse\] = \[ [split::step_pulse] \]"
        lappend lines {*}[split::step_control oscillator_step.txt] "destroy all"
    }
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# the step that the lag is timed on, 60 mV up from 1.2 V at 16 ns, and its run; the model
# bench takes the same step
proc split::step_pulse {} {
    return "0 0.06 16n 20p 20p 1 2"
}

proc split::step_control {file} {
    return [list "tran 5p 40n 0 10p" "wrdata $file v(outp)-v(outn)"]
}

# lag from the step run's wave, against the static curve (a quadratic in vctrl) of the same
# oscillator and loads, driven through 1 kOhm into its input capacitance
proc split::step_lag {file curve input_c} {
    lassign [measure::read_wave $file] time values
    return [split::lag [wave::crossings $time $values 0.0 rise] 6e-9 16e-9 22e-9 \
        [expr {[fit::polynomial $curve 1.26] - [fit::polynomial $curve 1.2]}] \
        [expr {1e3 * [measure::positive $input_c "oscillator input capacitance"]}]]
}

# lag of the oscillator's frequency behind a step of vctrl at step_at: the first-order time
# constant with which the fitted static gain (gain, Hz for the step) gains the same phase over
# the window after the step as the edges do. The rate before the step comes from start on, and
# the drive's RC is taken off.
proc split::lag {edges start step_at window gain drive_rc} {
    set edges [split::sorted $edges "oscillator edges"]
    measure::number $gain "gain"
    if {abs($gain) < 1e3} {
        error "split: a step that moves the model by [format %.3g $gain] Hz is too small to time"
    }
    set before [split::rate $edges $start $step_at]
    set end [expr {$step_at + [measure::positive $window "window"]}]
    if {[lindex $edges end] < $end} {
        error "split: the oscillator's edges end before the window does"
    }
    set gained [expr {([split::cycles_at $edges $end] - [split::cycles_at $edges $step_at]) - $before * $window}]

    # tau (1 - exp(-window / tau)) = window - gained / gain, which grows with tau
    set target [expr {$window - $gained / $gain}]
    if {$target <= 0.0} {
        return 0.0
    }
    if {$target >= $window} {
        error "split: the oscillator gains [format %.3g $gained] cycles against [format %.3g [expr {$gain * $window}]], no lag fits"
    }
    set low 0.0
    set high [expr {100.0 * $window}]
    for {set k 0} {$k < 80} {incr k} {
        set tau [expr {0.5 * ($low + $high)}]
        if {$tau * (1.0 - exp(-$window / $tau)) < $target} {
            set low $tau
        } else {
            set high $tau
        }
    }
    return [expr {max(0.0, 0.5 * ($low + $high) - [measure::number $drive_rc "drive time constant"])}]
}

# cycles since the first edge at time t, interpolated between edges
proc split::cycles_at {edges t} {
    set index [lsearch -real -sorted -bisect $edges $t]
    if {$index < 0 || $index >= [llength $edges] - 1} {
        error "split: [format %.4g $t] s lies outside the oscillator's edges"
    }
    set a [lindex $edges $index]
    set b [lindex $edges [expr {$index + 1}]]
    return [expr {$index + ($t - $a) / ($b - $a)}]
}

# frequencies at 0.6, 1.2 and 1.8 V and the input capacitance at vctrl
proc split::oscillator {band {step 0}} {
    variable vctrl_points
    pll::simulate oscillator [split::oscillator_deck $band $step]
    set result [dict create]
    foreach level $vctrl_points {
        lassign [measure::read_wave [spice::path oscillator_$level.txt]] time values
        dict set result $level [measure::frequency $time $values 6e-9]
    }
    dict set result input_c [split::read_value [spice::path oscillator_input.txt] input_c]
    if {!$step} {
        return $result
    }
    set curve [fit::quadratic $vctrl_points [lmap level $vctrl_points {dict get $result $level}]]
    dict set result lag [split::step_lag [spice::path oscillator_step.txt] $curve [dict get $result input_c]]
    return $result
}

# one value that ngspice's print wrote as name = value
proc split::read_value {file name} {
    if {![file readable $file]} {
        error "split: no file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "split: $file gives no $name"
    }
    return [measure::number $value $name]
}

# oscillator into the ring, cml_div2 and tspc_div at ratio 2 at a forced vctrl: the delays
# with sel high (run direct), or the ring's phase in lock with sel low (runs low and high)
proc split::chain_deck {band trim run level} {
    variable chain_stop
    variable lock_stop
    set vdd [pll::parameter vdd]
    if {$run eq "direct"} {
        set sel $vdd
        set stop $chain_stop
        set probes "v(outp)-v(outn) v(half) v(fb)"
    } elseif {$run in {low high}} {
        set sel 0
        set stop $lock_stop
        set probes "v(outp)-v(outn) v(fbp)"
    } else {
        error "split: unknown chain run $run"
    }
    set lines [list "oscillator, ring and dividers" ".include $pll::header" ".include $pll::netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}" "vlane lane 0 {vdd}"
    foreach {net source} [list en $vdd sel $sel low 0] {
        lappend lines "vsource_$net source_$net 0 $source" "xdrive_$net $net source_$net drive 0 sg13g2_buf_1"
    }
    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"
    lappend lines "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u"
    lappend lines [pll::bits b $band 5] [pll::bits t $trim 5] "vm0 m0 0 0" "vm1 m1 0 {vdd}"
    lappend lines "vvctrl vctrl_source 0 $level" "rvctrl vctrl_source vctrl 1k"
    lappend lines "xvco vddh vdd 0 vctrl b0 b1 b2 b3 b4 en ivco outp outn vco"
    lappend lines "xilfd vddr vdd 0 outp outn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn ilfd"
    lappend lines "xdiv2 vddh vdd 0 fbp fbn outp outn sel icml half cml_div2"
    lappend lines "xcount vdd 0 half m0 m1 low fb tspc_div"
    lappend lines "xpfd vdd 0 low fb low up upb dn dnb wide pfd"
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }
    foreach {net load} {outp 25f outn 25f fbp 15f fbn 15f half 10f fb 15f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER" ".control"
    lappend lines "save v(outp) v(outn) v(half) v(fb) v(fbp)"
    lappend lines "tran 5p $stop 0 10p" "wrdata chain_$run.txt $probes"
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]
}

# one run of the chain, in the present spice folder
proc split::chain_run {band trim run level} {
    pll::simulate chain_$run [split::chain_deck $band $trim $run $level]
    return [spice::path chain_$run.txt]
}

# divider delay from the direct run's wave, the ring's relative locking half-range from the two
# lock runs' waves at the levels given
proc split::chain {direct lock_files levels ring_free} {
    variable chain_stop
    variable lock_stop
    variable lock_window
    if {[llength $lock_files] != 2 || [llength $levels] != 2} {
        error "split: two lock runs needed, not [llength $lock_files] at [llength $levels] levels"
    }
    set half [expr {0.5 * [pll::parameter vdd]}]

    lassign [wave::read $direct 3] time oscillator divided fb
    set oscillator_edges [split::inside [lsort -real [concat [wave::crossings $time $oscillator 0.0 rise] \
        [wave::crossings $time $oscillator 0.0 fall]]] 5e-9 $chain_stop]
    set half_edges [split::inside [wave::crossings $time $divided $half rise] 5.5e-9 $chain_stop]
    set fb_edges [split::inside [wave::crossings $time $fb $half rise] 6e-9 $chain_stop]
    set delay [expr {[split::delay $oscillator_edges $half_edges] + [split::delay $half_edges $fb_edges]}]

    set detunings {}
    set phases {}
    set delays {}
    set injected {}
    foreach file $lock_files name {low high} {
        lassign [wave::read $file 2] time oscillator phase
        set rising [wave::crossings $time $oscillator 0.0 rise]
        set window [split::inside $rising $lock_window $lock_stop]
        if {[llength $window] < 2} {
            error "split: the oscillator gives [llength $window] edges in the lock window at vctrl $name"
        }
        set f_injected [expr {([llength $window] - 1) / ([lindex $window end] - [lindex $window 0])}]
        set ring_edges [split::inside [wave::crossings $time $phase $half rise] $lock_window $lock_stop]
        if {[llength $ring_edges] < 3} {
            error "split: the ring gives [llength $ring_edges] edges in the lock window at vctrl $name"
        }
        set f_output [expr {([llength $ring_edges] - 1) / ([lindex $ring_edges end] - [lindex $ring_edges 0])}]
        if {abs($f_output / ($f_injected / 2.0) - 1.0) > 2e-3} {
            error "split: the ring runs at [format %.4g $f_output] Hz against [format %.4g [expr {$f_injected / 2.0}]] Hz, not locked"
        }
        lappend delays [split::ring_delay $rising $ring_edges [expr {1.0 / $f_injected}]]
        lappend injected $f_injected
        lappend detunings [expr {$f_injected / 2.0 - $ring_free}]
        lappend phases [expr {2.0 * $fit::pi * $f_injected / 2.0 * [lindex $delays end]}]
    }
    lassign [fit::ring_lock $detunings $phases] pole half_range
    return [dict create div_delay_s $delay ring_lock_rel [expr {$half_range / $ring_free}] ring_pole_hz $pole \
        levels $levels injected $injected]
}

# loop model parameters for the runs with transistor detector, pump, filter and bias: this
# run's oscillator, ring and divider fits
proc split::parameters {f_ref band trim oscillator ring_free chain} {
    set params [dict create f_ref $f_ref]
    foreach level {0.6 1.2 1.8} key {vco_f06 vco_f12 vco_f18} {
        dict set params $key [lrepeat 32 [measure::positive [dict get $oscillator $level] "oscillator at $level V"]]
    }
    dict set params ring_f [lrepeat 32 [measure::positive $ring_free "free ring"]]
    if {[dict exists $oscillator lag]} {
        dict set params vco_tau [measure::number [dict get $oscillator lag] "oscillator lag"]
    }
    dict set params div_delay_s [dict get $chain div_delay_s]
    dict set params ring_lock_rel [dict get $chain ring_lock_rel]
    return $params
}

# the transistor cells of the fitted runs
proc split::cells {vctrl_load} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    return [dict create header $pll::header netlist $pll::netlist stdcells [pll::cells] \
        vdd [pll::parameter vdd] vctrl_load $vctrl_load max_step 200e-12 nodeset [pll::nodeset_line 1] \
        options $split::options osdi [lmap model {mosvar psp103 psp103_nqs r3_cmc} {file join $osdi $model.osdi}]]
}

# a fitted run from run T's state at its detector's enable (split::ten_start), over the same
# number of reference edges, with how far its vctrl starts from run T's and the current drawn
# from vctrl that holds it there
proc split::fitted_run {folder params band trim pump head edges vctrl_load} {
    set run_time [expr {($edges - 0.75) / [dict get $params f_ref]}]
    set start [dict create]
    foreach key {vctrl r1_mid c1 f_offset} {
        dict set start $key [dict get $head $key]
    }
    set curve [loopmodel::step $folder $params $band $trim $pump 2 [expr {[dict get $head start_error_ps] * 1e-12}] \
        $run_time [split::cells $vctrl_load] $start]
    if {[llength $curve] != $edges} {
        error "split: the fitted run gives [llength $curve] reference edges against $edges"
    }
    return [dict create reference [lmap pair $curve {lindex $pair 0}] errors [lmap pair $curve {lindex $pair 1}] \
        vctrl_miss_mv [split::read_value [file join $folder step.summary] vctrl_miss_mv] \
        leak_na [split::read_value [file join $folder step.summary] leak_na]]
}

# static phase offset at which the pump's net charge each reference period matches a current
# drawn from vctrl (positive: drawn, and fb late)
proc split::leak_offset {leak period current} {
    measure::number $leak "current drawn from vctrl"
    return [expr {$leak * [measure::positive $period "reference period"] / [measure::positive $current "pump current"]}]
}

# run S
proc split::settle {folder params band trim pump start_error cycles vctrl_load} {
    set f_ref [dict get $params f_ref]
    set run_time [expr {($cycles + 0.25) / $f_ref}]
    set cells [split::cells $vctrl_load]
    set started [clock milliseconds]
    set curve [loopmodel::step $folder $params $band $trim $pump 2 $start_error $run_time $cells]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    lassign [wave::read [file join $folder pfd_inputs.txt] 3] time ref fb vctrl
    set half [expr {0.5 * [pll::parameter vdd]}]
    set ref_edges [wave::crossings $time $ref $half rise]
    set fb_edges [wave::crossings $time $fb $half rise]
    set first [lindex [split::inside $ref_edges [expr {[lindex $time end] - $run_time - 0.5e-9}] inf] 0]
    lassign [split::errors $ref_edges $fb_edges $first] reference errors
    set figures [split::settling $errors]
    dict set figures vctrl_v [wave::average $time $vctrl [lindex $reference end-10] [lindex $reference end]]
    dict set figures curve $curve
    dict set figures seconds $seconds
    split::write_curve [file join $folder settle.phase.csv] $reference $errors \
        [lmap edge $reference {wave::at $time $vctrl $edge}]
    return $figures
}

# phase file of a run, with vctrl at each reference edge where it is given
proc split::write_curve {file edges errors {vctrl {}}} {
    set channel [open $file w]
    puts $channel "ref_edge_ns,phase_error_ps[expr {[llength $vctrl] ? {,vctrl_v} : {}}]"
    foreach edge $edges error $errors level $vctrl {
        set line "[format %.4f [expr {$edge * 1e9}]],[format %.2f [expr {$error * 1e12}]]"
        if {$level ne ""} {
            append line ",[format %.5f $level]"
        }
        puts $channel $line
    }
    close $channel
}

# the oscillator into the real ring and cml_div2 against the fitted curve at the same vctrl
proc split::load_factor {curve levels injected} {
    if {[llength $levels] != [llength $injected] || [llength $levels] == 0} {
        error "split: [llength $levels] vctrl levels against [llength $injected] frequencies"
    }
    set ratios {}
    foreach level $levels f $injected {
        lappend ratios [expr {[measure::positive $f "loaded oscillator"] / [measure::positive [fit::polynomial $curve $level] "fitted oscillator"]}]
    }
    return [split::mean $ratios "load ratios"]
}

# vctrl where the loaded oscillator runs at the target: the fitted curve scaled by the load
# ratio of the chain deck, taken as linear in vctrl between its two levels
proc split::preset_level {curve levels injected target} {
    if {[llength $levels] != 2 || [llength $injected] != 2} {
        error "split: two loaded levels needed, not [llength $levels] against [llength $injected]"
    }
    lassign $levels v0 v1
    lassign [lmap level $levels f $injected {
        expr {[measure::positive $f "loaded oscillator"] / [measure::positive [fit::polynomial $curve $level] "fitted oscillator"]}
    }] k0 k1
    if {$v1 == $v0} {
        error "split: the loaded levels are equal"
    }
    set low [expr {min($v0, $v1) - 0.3}]
    set high [expr {max($v0, $v1) + 0.3}]
    set loaded [list apply {{curve v0 v1 k0 k1 target v} {
        expr {[fit::polynomial $curve $v] * ($k0 + ($k1 - $k0) * ($v - $v0) / ($v1 - $v0)) - $target}
    }} $curve $v0 $v1 $k0 $k1 $target]
    set below [{*}$loaded $low]
    if {$below * [{*}$loaded $high] > 0.0} {
        error "split: the loaded oscillator does not reach [format %.6g $target] Hz between $low and $high V"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$loaded $middle]
        if {$value * $below > 0.0} {
            set low $middle
            set below $value
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# run T: the whole deck with vctrl and the filter's C1 node preset and pre low. The reference
# runs from 5 ns with the detector off, which gives its buffer's delay; the run stops after the
# first fb edge, moves the reference so that its buffered edge leads the next fb edge by the
# planted error, enables the detector 3 ns before it, and resumes for ten reference cycles and
# 2 ns, so that the fb edge nearest the last reference edge is in the wave.
# The counter's output can be high at the start, so the first stop waits for it to be low.
# 2 ns after the first enabled reference edge the wave so far goes to ten_head.txt, and
# ten_head_done.txt follows it, so the fitted run from the same start need not wait for the end.
# With the detector off the reference moves all the same and the detector is never enabled.
proc split::ten_deck {band trim pump vctrl plant {detector on}} {
    if {$detector ni {on off}} {
        error "split: the detector is on or off, not '$detector'"
    }
    set period [expr {1.0 / $pll::f_ref}]
    set vdd [pll::parameter vdd]
    set half [expr {0.5 * $vdd}]
    set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en "pulse(0 {vdd} 1 100p 100p 1 2)" pre 0 sel 0]
    set text [pll::deck "ten cycles on transistors" $band $trim $pump $controls 5e-9]
    set level [format %.6f $vctrl]
    append text "\n.ic v(vctrl)=$level v(xfilter.c1_top)=$level"
    set lines [list ".control"]
    lappend lines "save v(ref) v(fb) v(outp) v(outn) v(vctrl) v(xfilter.r1_mid) v(xfilter.c1_top) vsupply#branch vsupplyh#branch xilfd:vddr#branch v(vddr)"
    lappend lines "stop when time > 12n when v(fb) < [format %.4f [expr {0.1 * $vdd}]]"
    lappend lines "tran 5p 400n 0 $pll::max_step"
    lappend lines "delete all" "stop when v(fb) > [format %.4f [expr {0.9 * $vdd}]]" "resume"
    lappend lines "let ten_fb_edge = -1"
    lappend lines "meas tran ten_fb_edge when v(fb)=$half rise=1 td=12n"
    lappend lines "if ten_fb_edge < 0" "quit" "end"
    lappend lines "meas tran ten_ref_edge when v(ref)=$half rise=1"
    lappend lines "let ten_buffer = ten_ref_edge - 5.05n"
    lappend lines "let ten_ref_at = ten_fb_edge + [format %.9e $period] - ([format %.6e $plant]) - ten_buffer - 50p"
    lappend lines "let ten_enable_at = ten_ref_at - 3n"
    lappend lines "let ten_end = ten_ref_at + [format %.9e [expr {10.0 * $period + 2e-9}]]"
    lappend lines "print ten_fb_edge ten_ref_edge ten_buffer ten_ref_at ten_enable_at > ten_start.txt"
    lappend lines "alter @vrefsource\[pulse\] = \[ 0 $vdd \$&ten_ref_at 100p 100p [format %.9e [expr {$period / 2.0}]] [format %.9e $period] \]"
    if {$detector eq "on"} {
        lappend lines "alter @vsource_pfd_en\[pulse\] = \[ 0 $vdd \$&ten_enable_at 100p 100p 1 2 \]"
    }
    lappend lines "let ten_head_end = ten_ref_at + 2n"
    lappend lines "delete all" "stop when time > \$&ten_head_end" "resume"
    lappend lines "wrdata ten_head.txt v(ref) v(fb) v(outp)-v(outn) v(vctrl) v(xfilter.r1_mid) v(xfilter.c1_top)"
    lappend lines "print ten_head_end > ten_head_done.txt"
    lappend lines "delete all"
    lappend lines "stop when time > \$&ten_end"
    lappend lines "resume"
    lappend lines "wrdata ten.txt v(ref) v(fb) v(outp)-v(outn) v(vctrl) i(vsupply) i(vsupplyh) xilfd:vddr#branch v(vddr)"
    lappend lines "rusage all" ".endc" ".end"
    return "$text\n[join $lines \n]\n"
}

proc split::ten_cycles {band trim pump vctrl plant {detector on}} {
    variable ratio
    set started [clock milliseconds]
    pll::simulate ten [split::ten_deck $band $trim $pump $vctrl $plant $detector]
    set ref_at [split::read_value [spice::path ten_start.txt] ten_ref_at]
    set fb_edge [split::read_value [spice::path ten_start.txt] ten_fb_edge]
    # the oscillator's own rate at the start, from the slice's fb edge until the detector is enabled
    set figures [split::ten_figures [spice::path ten.txt] [pll::parameter vdd] [pll::parameter vddh] $ratio \
        [expr {$ref_at - 1e-9}] [list $fb_edge [expr {$ref_at - 3e-9}]]]
    split::write_ten_curve [spice::path ten.phase.csv] $figures
    dict set figures buffer_ps [expr {[split::read_value [spice::path ten_start.txt] ten_buffer] * 1e12}]
    dict set figures seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $figures
}

# run T's start from its head wave (ref, fb, oscillator, vctrl, r1_mid, c1): the error at the
# first reference edge from start on and the oscillator's rate in the free window, as
# split::ten_figures takes them from the whole wave, the rate's offset from the model's curve at
# the same vctrl, and the filter's state at the detector's enable
proc split::ten_start {file vdd start free enable curve} {
    if {[llength $free] != 2} {
        error "split: the free window needs a start and an end, not '$free'"
    }
    lassign [wave::read $file 6] time ref fb osc vctrl r1_mid c1
    set half [expr {0.5 * $vdd}]
    lassign [split::errors [wave::crossings $time $ref $half rise] [wave::crossings $time $fb $half rise] $start] \
        reference errors
    set osc_edges [wave::crossings $time $osc 0.0 rise]
    return [dict create start_error_ps [expr {[lindex $errors 0] * 1e12}] \
        start_frequency_hz [split::rate $osc_edges {*}$free] \
        f_offset [split::rate_offset $time $vctrl $osc_edges $free $curve] \
        vctrl [wave::at $time $vctrl $enable] r1_mid [wave::at $time $r1_mid $enable] c1 [wave::at $time $c1 $enable]]
}

# mean frequency of the edges between two times; at least ten periods are needed
proc split::rate {edges from to} {
    set edges [split::inside [split::sorted $edges "oscillator edges"] $from $to]
    if {[llength $edges] < 11} {
        error "split: [expr {max(0, [llength $edges] - 1)}] oscillator periods between [format %.4g $from] and [format %.4g $to] s, 10 needed"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# the oscillator's rate in the free window less the model's curve (a quadratic in vctrl, as in
# the Verilog-A oscillator) averaged over the same periods, so that a sagging vctrl is not
# taken for an offset
proc split::rate_offset {time vctrl osc_edges free curve} {
    set rate [split::rate $osc_edges {*}$free]
    set edges [split::inside $osc_edges {*}$free]
    set modelled [lmap level $vctrl {fit::polynomial $curve [measure::number $level vctrl]}]
    return [expr {$rate - [wave::average $time $modelled [lindex $edges 0] [lindex $edges end]]}]
}

# figures of one run T from its wave file (ref, fb, oscillator, vctrl, both supply currents, ring
# current and supply): the planted reference edge from start on and the ten after it with their
# errors, vctrl, and the oscillator's cycles since the planted edge, and power over the ten cycles.
# With a window {from to} for free, the oscillator's rate there is start_frequency_hz.
proc split::ten_figures {file vdd vddh ratio {start 0.0} {free {}}} {
    lassign [wave::read $file 8] time ref fb osc vctrl i_vdd i_vddh i_ring v_ring
    set half [expr {0.5 * $vdd}]
    lassign [split::errors [wave::crossings $time $ref $half rise] [wave::crossings $time $fb $half rise] $start] \
        reference errors
    if {[llength $reference] < 11} {
        error "split: [llength $reference] reference edges in run T, 11 needed"
    }
    set reference [lrange $reference 0 10]
    set errors [lrange $errors 0 10]
    set t0 [lindex $reference 0]
    set t1 [lindex $reference end]
    set osc_edges [wave::crossings $time $osc 0.0 rise]
    set cycles [list 0.0]
    foreach edge [lrange $reference 1 end] {
        lappend cycles [wave::cycles $osc_edges $t0 $edge]
    }
    set power [expr {-($vdd * [wave::average $time $i_vdd $t0 $t1] + $vddh * [wave::average $time $i_vddh $t0 $t1])}]
    set products [lmap i $i_ring v $v_ring {expr {$i * $v}}]
    set figures [dict create reference $reference errors $errors cycles $cycles \
        vctrl [lmap edge $reference {wave::at $time $vctrl $edge}] \
        start_error_ps [expr {[lindex $errors 0] * 1e12}] \
        count_error [expr {abs([lindex $cycles end] - 10 * $ratio)}] \
        power_mw [expr {$power * 1e3}] \
        ilfd_ring_mw [expr {[wave::average $time $products $t0 $t1] * 1e3}]]
    if {[llength $free] > 0} {
        if {[llength $free] != 2} {
            error "split: the free window needs a start and an end, not '$free'"
        }
        dict set figures start_frequency_hz [split::rate $osc_edges {*}$free]
    }
    return $figures
}

# phase file of run T: every judged reference edge with its error, vctrl and the oscillator's
# cycles since the planted edge
proc split::write_ten_curve {file figures} {
    set channel [open $file w]
    puts $channel "ref_edge_ns,phase_error_ps,vctrl_v,oscillator_cycles"
    foreach edge [dict get $figures reference] error [dict get $figures errors] \
            level [dict get $figures vctrl] cycles [dict get $figures cycles] {
        puts $channel [format %.4f,%.2f,%.5f,%.5f [expr {$edge * 1e9}] [expr {$error * 1e12}] $level $cycles]
    }
    close $channel
}

proc split::read_ten_curve {file} {
    if {![file readable $file]} {
        error "split: no phase file $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "ref_edge_ns,phase_error_ps,vctrl_v,oscillator_cycles"} {
        error "split: $file has no run T phase file heading"
    }
    set curve [dict create reference {} errors {} vctrl {} cycles {}]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "split: $file holds '$line'"
        }
        lassign $fields edge error level cycles
        foreach value $fields {
            measure::number $value "a value of $file"
        }
        dict lappend curve reference [expr {$edge * 1e-9}]
        dict lappend curve errors [expr {$error * 1e-12}]
        dict lappend curve vctrl $level
        dict lappend curve cycles $cycles
    }
    return $curve
}

# the plus run's curve starts with fb late and the minus run's with fb early, over equal edges
proc split::signs {plus minus} {
    set plus_errors [dict get $plus errors]
    set minus_errors [dict get $minus errors]
    if {[llength $plus_errors] != [llength $minus_errors] || [llength $plus_errors] < 11} {
        error "split: [llength $plus_errors] and [llength $minus_errors] reference edges in the two signs, 11 each needed"
    }
    foreach error [concat $plus_errors $minus_errors] {
        measure::number $error "a phase error"
    }
    if {[lindex $plus_errors 0] <= 0.0 || [lindex $minus_errors 0] >= 0.0} {
        error "split: the plus run starts at [format %.4g [expr {[lindex $plus_errors 0] * 1e12}]] ps and the minus run at\
            [format %.4g [expr {[lindex $minus_errors 0] * 1e12}]] ps, not late and early"
    }
}

# half-difference and half-sum of the two signs, edge by edge: the difference is the loop's
# response to the plant with offset and drift cancelled, the sum holds them. The half-difference
# at the last edge and the first correction, 1 - hd(1) / hd(0), are in percent of the plant and
# of hd(0); the half-sum gives the offset at the last edge and its drift over the ten edges after
# the planted one (oscillator slow: negative).
proc split::halves {plus minus plant} {
    measure::positive $plant "plant"
    split::signs $plus $minus
    set difference {}
    set sum {}
    foreach a [lrange [dict get $plus errors] 0 10] b [lrange [dict get $minus errors] 0 10] {
        lappend difference [expr {0.5 * ($a - $b)}]
        lappend sum [expr {0.5 * ($a + $b)}]
    }
    set times [lrange [dict get $plus reference] 1 10]
    foreach time $times {
        measure::number $time "a reference edge"
    }
    set values [lrange $sum 1 10]
    set mean_t [expr {[tcl::mathop::+ {*}$times] / 10.0}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / 10.0}]
    set products 0.0
    set squares 0.0
    foreach t $times v $values {
        set products [expr {$products + ($t - $mean_t) * ($v - $mean_v)}]
        set squares [expr {$squares + ($t - $mean_t) ** 2}]
    }
    if {$squares <= 0.0} {
        error "split: the reference edges do not advance"
    }
    return [dict create difference $difference sum $sum \
        end_error_pct [expr {100.0 * abs([lindex $difference 10]) / $plant}] \
        first_correction_pct [expr {100.0 * (1.0 - [lindex $difference 1] / [lindex $difference 0])}] \
        offset_ps [expr {[lindex $sum 10] * 1e12}] \
        rate_ppm [expr {-1e6 * $products / $squares}]]
}

# lock figures of the two signs of run T: the worst error and oscillator count over the ten
# edges after the planted one, and whether each sign's first correction moves its error toward
# zero by a tenth of it at least without passing it, and the ten stay below the start. The tenth
# keeps a dead loop out, whose errors move by drift and edge interpolation alone.
proc split::lock_figures {plus minus ratio} {
    split::signs $plus $minus
    set lock 0.0
    set count 0.0
    set correction 1
    foreach run [list $plus $minus] {
        set errors [lrange [dict get $run errors] 0 10]
        set cycles [dict get $run cycles]
        if {[llength $cycles] < 11} {
            error "split: [llength $cycles] oscillator counts in run T, 11 needed"
        }
        set lock [expr {max($lock, [wave::worst [lrange $errors 1 end]])}]
        set count [expr {max($count, abs([measure::number [lindex $cycles 10] "an oscillator count"] - 10 * $ratio))}]
        lassign $errors start next
        set toward [expr {($next - $start) * $start < 0.0 && abs($next - $start) >= 0.1 * abs($start) && abs($next) < abs($start)}]
        set ends [expr {[wave::worst [lrange $errors 1 end]] < abs($start)}]
        set correction [expr {$correction && $toward && $ends}]
    }
    return [dict create lock_error_ps [expr {$lock * 1e12}] count_error $count correction_ok $correction]
}

# run T's halves against the fitted runs': the largest difference of the half-differences as a
# share of the plant, and the gap between the first corrections relative to the model's
proc split::agreement {measured modelled plant} {
    measure::positive $plant "plant"
    set worst 0.0
    set a [dict get $measured difference]
    set b [dict get $modelled difference]
    if {[llength $a] != [llength $b]} {
        error "split: half-differences of [llength $a] and [llength $b] edges"
    }
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    set model [dict get $modelled first_correction_pct]
    if {$model <= 0.0} {
        error "split: the fitted runs give a first correction of [format %.4g $model]%, none to compare with"
    }
    return [dict create step_error_pct [expr {100.0 * $worst / $plant}] \
        correction_gap_pct [expr {100.0 * abs([dict get $measured first_correction_pct] - $model) / $model}]]
}

# a part of a bench in a process and folder of its own: the bench script is run as
# "script part NAME" and takes NAME/request.tcl (kind, arguments and the bias nodesets). The part
# runs beside the bench with three spice::lanes or more, or on an extra lane of the sign-off run
# while it has one free; otherwise it runs to its end here, so that the bench never has more
# ngspice runs going than lanes.
proc split::start_part {script base name kind arguments} {
    variable parts
    set folder [file join $base $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder request.tcl] w]
    puts $channel [dict create kind $kind arguments $arguments nodesets $pll::nodesets]
    close $channel
    set lane ""
    if {[spice::lanes] < 3} {
        set lane [spice::take_lane]
    }
    set channel [open |[list [info nameofexecutable] $script part $name 2>@1] r]
    dict set parts $name [dict create channel $channel folder $folder output "" lane $lane]
    if {[spice::lanes] < 3 && $lane eq ""} {
        dict set parts $name output [read $channel]
    }
}

# the result of a part once it has ended, with the keys needed; the lines it printed come
# back as output. A part that fails is an error that holds everything it printed.
proc split::finish_part {name needed} {
    variable parts
    if {![dict exists $parts $name]} {
        error "split: no part $name is running"
    }
    set channel [dict get $parts $name channel]
    set folder [dict get $parts $name folder]
    fconfigure $channel -blocking 1
    set output "[dict get $parts $name output][read $channel]"
    set failed [catch {close $channel} message]
    spice::give_lane [dict get $parts $name lane]
    dict unset parts $name
    if {$failed} {
        error "split: part $name failed ($message): [string trim $output]"
    }
    set file [file join $folder result.tcl]
    if {![file readable $file]} {
        error "split: part $name wrote no result"
    }
    set channel [open $file]
    set result [read $channel]
    close $channel
    if {[catch {dict size $result}]} {
        error "split: part $name gives no dictionary"
    }
    foreach key [concat $needed ngspice_seconds] {
        if {![dict exists $result $key]} {
            error "split: part $name gives no $key"
        }
    }
    return [dict create result $result output $output]
}

# wait while a part runs until it has written a file; a part that ends first is finished,
# so that its failure is the error
proc split::wait_for_file {name file} {
    variable parts
    set channel [dict get $parts $name channel]
    fconfigure $channel -blocking 0
    while {![file exists $file]} {
        dict set parts $name output "[dict get $parts $name output][read $channel]"
        if {[eof $channel]} {
            split::finish_part $name {}
            error "split: part $name ended without writing $file"
        }
        after 500
    }
}

# stop every part still running, with the simulator each may have started
proc split::stop_parts {} {
    variable parts
    dict for {name part} $parts {
        foreach process [pid [dict get $part channel]] {
            catch {exec pkill -P $process}
            catch {exec kill $process}
        }
        catch {close [dict get $part channel]}
        spice::give_lane [dict get $part lane]
    }
    set parts [dict create]
}

package provide split 1.0
