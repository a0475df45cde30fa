# behavioural loop decks from the fitted parameters
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval loopmodel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable vdd 1.2
    variable scalars {
        f_ref ring_lock_rel pump_unit_a pump_offset_s pump_vlow pump_vhigh vpre pre_r
        pfd_reset_s pfd_wide_s filter_r1 filter_c1 filter_c2 div_delay_s ok_s
    }
    variable tables {vco_f06 vco_f12 vco_f18 ring_f}

    # d_cosim takes the first node of each vector as the wrapper's leftmost field
    variable logic_inputs {
        ref_d rst_d fb_d ok_d wide_d write_d addr3 addr2 addr1 addr0
        data7 data6 data5 data4 data3 data2 data1 data0
    }
    variable logic_outputs {
        en_d vco_en_d pfd_en_d pre_d sel_d div_rst_d m1_d m0_d b4_d b3_d b2_d b1_d b0_d
        t4_d t3_d t2_d t1_d t0_d c3_d c2_d c1_d c0_d locked_d loss_d error_d busy_d
    }
    variable ratio_address 1

    # fixed delays of the model's own glue, small against the fitted ones
    variable glue_delay 1e-12
    variable dff_delay 20e-12
    variable logic_delay 200e-12
    variable max_step 1e-9
}

proc loopmodel::check {params {needed ""}} {
    variable scalars
    variable tables
    if {$needed eq ""} {
        set needed $scalars
    }
    foreach key $needed {
        if {![dict exists $params $key]} {
            error "loopmodel: parameter $key is missing"
        }
        if {![string is double -strict [dict get $params $key]]} {
            error "loopmodel: parameter $key is not a number: [dict get $params $key]"
        }
    }
    foreach key $tables {
        if {![dict exists $params $key]} {
            error "loopmodel: parameter $key is missing"
        }
        set values [dict get $params $key]
        if {[llength $values] != 32} {
            error "loopmodel: $key has [llength $values] entries instead of 32"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0.0} {
                error "loopmodel: $key holds '$value', not a positive frequency"
            }
        }
    }
    foreach key {f_ref pump_unit_a pre_r pfd_reset_s pfd_wide_s filter_r1 filter_c1 filter_c2 div_delay_s ok_s} {
        if {$key in $needed && [dict get $params $key] <= 0.0} {
            error "loopmodel: parameter $key must be positive"
        }
    }
    if {"pump_vlow" in $needed && [dict get $params pump_vlow] >= [dict get $params pump_vhigh]} {
        error "loopmodel: pump_vlow is not below pump_vhigh"
    }
}

proc loopmodel::number {value} {
    return [format %.9e $value]
}

# .model line split over continuation lines
proc loopmodel::model_line {name type values} {
    set lines [list ".model $name $type"]
    set row {}
    foreach {key value} $values {
        lappend row "$key=$value"
        if {[llength $row] == 6} {
            lappend lines "+ [join $row { }]"
            set row {}
        }
    }
    if {[llength $row] > 0} {
        lappend lines "+ [join $row { }]"
    }
    return [join $lines \n]
}

# counter by 6, 7 or 8 with its reset. The cell samples rst on its own clock, so the first
# clock edge after release is not counted and the first rising output comes on edge M + 1;
# the reset state leads through one more low state into the low half of the cycle.
proc loopmodel::counter_states {} {
    set lines {}
    set next [dict create]
    set outputs [dict create 0 0]
    foreach {m1 m0 count} {0 0 6 0 1 7 1 0 8} {
        set high [expr {$count / 2}]
        set base [expr {$count * 100}]
        for {set s 0} {$s < $count} {incr s} {
            dict set outputs [expr {$base + $s}] [expr {$s < $high ? 1 : 0}]
            dict set next [expr {$base + $s}] $m1$m0 [expr {$base + ($s + 1) % $count}]
        }
        # reset state, the missed edge's state and high - 1 counting states, then the cycle's
        # first low state
        set chain [list 0]
        for {set j 1} {$j <= $high} {incr j} {
            lappend chain [expr {$base + 50 + $j}]
            dict set outputs [expr {$base + 50 + $j}] 0
        }
        lappend chain [expr {$base + $high}]
        for {set j 0} {$j < [llength $chain] - 1} {incr j} {
            dict set next [lindex $chain $j] $m1$m0 [lindex $chain [expr {$j + 1}]]
        }
    }
    foreach state [lsort -integer [dict keys $outputs]] {
        set level [dict get $outputs $state]
        foreach combination {00 01 10 11} {
            set target 0
            if {[dict exists $next $state $combination]} {
                set target [dict get $next $state $combination]
            }
            lappend lines "$state ${level}s [join [split $combination {}] { }] -> $target"
        }
    }
    return [join $lines \n]
}

# the deck; setup holds mode (cold or preset), run_time, release and the mode's own keys
proc loopmodel::deck {params setup} {
    variable vdd
    variable glue_delay
    variable logic_delay
    variable dff_delay
    variable max_step
    variable logic_inputs
    variable logic_outputs
    variable ratio_address
    variable root
    set mode [dict get $setup mode]
    if {$mode ni {cold preset}} {
        error "loopmodel: deck mode '$mode' is not cold or preset"
    }
    set cells [expr {[dict exists $setup cells] ? [dict get $setup cells] : ""}]
    if {$cells eq ""} {
        loopmodel::check $params
    } else {
        if {$mode ne "preset"} {
            error "loopmodel: transistor cells are placed in preset decks only"
        }
        loopmodel::check $params {f_ref ring_lock_rel div_delay_s}
        foreach key {header netlist stdcells vdd vctrl_load max_step nodeset options} {
            if {![dict exists $cells $key]} {
                error "loopmodel: transistor cells need $key"
            }
        }
    }
    set run_time [dict get $setup run_time]
    set f_ref [dict get $params f_ref]
    set period [expr {1.0 / $f_ref}]
    set half [expr {$vdd / 2.0}]
    set n [namespace current]::number

    if {$cells eq ""} {
        set lines [list "mekringphase loop model, behavioural"]
    } else {
        set lines [list "mekringphase loop model, pfd, charge_pump, loop_filter and bias on transistors"]
        foreach key {header netlist stdcells} {
            lappend lines ".include [dict get $cells $key]"
        }
    }

    set values {}
    foreach {key prefix} {vco_f06 f06 vco_f12 f12 vco_f18 f18} {
        set k 0
        foreach f [dict get $params $key] {
            lappend values ${prefix}_$k [$n $f]
            incr k
        }
    }
    lappend values vlogic $vdd
    if {[dict exists $setup start]} {
        lappend values f_offset [$n [dict get $setup start f_offset]]
    }
    if {[dict exists $params vco_tau]} {
        lappend values tau [$n [dict get $params vco_tau]]
    }
    lappend lines "** oscillator"
    lappend lines "nvco vctrl b0 b1 b2 b3 b4 vco_on osc_emit vco_phi osc_half vco_freq vco_outp vco_outn oscillator"
    lappend lines [loopmodel::model_line oscillator vco_phase $values]

    set values {}
    set k 0
    foreach f [dict get $params ring_f] {
        lappend values ring_f_$k [$n $f]
        incr k
    }
    lappend values lock_rel [$n [dict get $params ring_lock_rel]] vlogic $vdd
    lappend lines "** divider ring"
    lappend lines "nring vco_phi vco_on en_a t0 t1 t2 t3 t4 ring_emit ring_phi ring_half divider_ring"
    lappend lines [loopmodel::model_line divider_ring ilfd_adler $values]

    # logic levels into the Verilog-A blocks
    lappend lines "** bridges"
    lappend lines "aanalog \[en_d vco_en_d sel_d nsel_d b0_d b1_d b2_d b3_d b4_d t0_d t1_d t2_d t3_d t4_d\]"
    lappend lines "+ \[en_a vco_on osc_emit ring_emit b0 b1 b2 b3 b4 t0 t1 t2 t3 t4\] to_analog"
    lappend lines "adigital \[osc_half ring_half\] \[osc_d ring_d\] to_digital"
    lappend lines ".model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=0 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)"
    lappend lines ".model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=$glue_delay fall_delay=$glue_delay)"
    lappend lines ".model gate_and d_and(rise_delay=$glue_delay fall_delay=$glue_delay input_load=1e-15)"
    lappend lines ".model gate_or d_or(rise_delay=$glue_delay fall_delay=$glue_delay input_load=1e-15)"
    lappend lines ".model gate_not d_inverter(rise_delay=$glue_delay fall_delay=$glue_delay input_load=1e-15)"
    lappend lines "alow low tie_low" ".model tie_low d_pulldown(load=1e-15)"
    lappend lines "ahigh high tie_high" ".model tie_high d_pullup(load=1e-15)"

    # selector of cml_div2; each Verilog-A block emits only while selected
    lappend lines "** cml_div2"
    lappend lines "ansel sel_d nsel_d gate_not"
    lappend lines "aosc_path \[osc_d sel_d\] osc_path gate_and"
    lappend lines "aring_path \[ring_d nsel_d\] ring_path gate_and"
    lappend lines "adiv2 \[osc_path ring_path\] div2_d gate_or"

    lappend lines "** tspc_div"
    set delay [$n [dict get $params div_delay_s]]
    lappend lines "acount \[m1_d m0_d\] div2_d div_rst_d \[fb_d\] counter"
    lappend lines ".model counter d_state(clk_delay=$delay reset_delay=$delay state_file=\"counter.states\" reset_state=0 input_load=1e-15 clk_load=1e-15 reset_load=1e-15)"

    if {$cells eq ""} {
        lappend lines "** pfd"
        set reset [$n [dict get $params pfd_reset_s]]
        set wide [$n [dict get $params pfd_wide_s]]
        lappend lines "aup high ref_d low clear up_d up_n edge"
        lappend lines "adn high fb_d low clear dn_d dn_n edge"
        lappend lines ".model edge d_dff(clk_delay=$dff_delay set_delay=$dff_delay reset_delay=$dff_delay ic=0 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15 rise_delay=$glue_delay fall_delay=$glue_delay)"
        lappend lines "aboth \[up_d dn_d\] both both_high"
        lappend lines ".model both_high d_and(rise_delay=$reset fall_delay=$glue_delay input_load=1e-15)"
        lappend lines "apfd_off pfd_en_d pfd_off gate_not"
        lappend lines "aclear \[both pfd_off\] clear gate_or"
        lappend lines "aref_late ref_d ref_late late" "afb_late fb_d fb_late late"
        lappend lines ".model late d_buffer(rise_delay=$wide fall_delay=$wide input_load=1e-15)"
        lappend lines "aup_long up_d ref_late low low up_long up_long_n edge"
        lappend lines "adn_long dn_d fb_late low low dn_long dn_long_n edge"
        lappend lines "awide \[up_long dn_long\] wide_d gate_or"

        # The static offset is a current mismatch over the reset pulse, the time that both sides
        # conduct: the side that starts first is weaker by overlap / (overlap + |offset|). A delay
        # on one side would settle its edge onto the other's, and ngspice stalls on two events a
        # few attoseconds apart, so offsets below 2 ps are taken as 2 ps (fb early) for the same reason.
        lappend lines "** charge_pump"
        set offset [dict get $params pump_offset_s]
        if {abs($offset) < 2e-12} {
            set offset -2e-12
        }
        set overlap [expr {[dict get $params pfd_reset_s] + $dff_delay + $glue_delay}]
        set weaker [expr {$overlap / ($overlap + abs($offset))}]
        set up_share [expr {$offset > 0.0 ? $weaker : 1.0}]
        set dn_share [expr {$offset < 0.0 ? $weaker : 1.0}]
        lappend lines "apump \[up_d dn_d pre_d c0_d c1_d c2_d c3_d\] \[up_a dn_a pre_a c0 c1 c2 c3\] to_analog"
        set unit [$n [dict get $params pump_unit_a]]
        set vpre [$n [dict get $params vpre]]
        set pre_r [$n [dict get $params pre_r]]
        set code "(1 + u(v(c0)-$half) + 2*u(v(c1)-$half) + 4*u(v(c2)-$half) + 8*u(v(c3)-$half))"
        lassign [loopmodel::pump_curves $params] up_curve dn_curve
        lappend lines "bpump 0 vctrl i=$unit*$code*("
        lappend lines "+ [$n $up_share]*v(up_a)/$vdd*$up_curve"
        lappend lines "+ - [$n $dn_share]*v(dn_a)/$vdd*$dn_curve)"
        lappend lines "+ + v(pre_a)/$vdd*($vpre-v(vctrl))/$pre_r"

        lappend lines "** loop_filter"
        lappend lines "r1 vctrl filter_mid [$n [dict get $params filter_r1]]"
        lappend lines "c1 filter_mid 0 [$n [dict get $params filter_c1]]"
        lappend lines "c2 vctrl 0 [$n [dict get $params filter_c2]]"
    } else {
        lappend lines {*}[loopmodel::cell_lines $setup $cells]
    }

    lappend lines "** reference"
    # a digital clock, because ngspice can drop the breakpoint at the end of a source's fast edge
    set start [dict get $setup ref_start]
    set fraction [expr {$start / $period - floor($start / $period)}]
    set phase [expr {360.0 * (0.5 - $fraction)}]
    lappend lines "vref_control ref_control 0 0"
    lappend lines "aref ref_control ref_d reference"
    lappend lines ".model reference d_osc(cntl_array=\[-1 1\] freq_array=\[[$n $f_ref] [$n $f_ref]\] duty_cycle=0.5 init_phase=[format %.6f $phase] rise_delay=$glue_delay fall_delay=$glue_delay)"

    if {$mode eq "cold"} {
        lappend lines "** bias"
        lappend lines "aok en_d ok_d bias_ok"
        lappend lines ".model bias_ok d_buffer(rise_delay=[$n [dict get $params ok_s]] fall_delay=$glue_delay input_load=1e-15)"

        # reset released between reference edges, then one write of the ratio on the next edge
        lappend lines "** pll_ctrl"
        set release [dict get $setup release]
        set write_start [expr {$release + 0.2 * $period}]
        set write_end [expr {$write_start + $period}]
        lappend lines "vrst rst 0 pwl(0 0 [$n $release] 0 [$n [expr {$release + 1e-12}]] $vdd)"
        lappend lines "vwrite write 0 pwl(0 0 [$n $write_start] 0 [$n [expr {$write_start + 1e-12}]] $vdd [$n $write_end] $vdd [$n [expr {$write_end + 1e-12}]] 0)"
        lappend lines "acontrol \[rst write\] \[rst_d write_d\] to_digital"
        set ratio [dict get $setup ratio]
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($ratio_address >> $bit) & 1 ? "tie_high" : "tie_low"}]
            lappend lines "aaddr$bit addr$bit $level"
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {($ratio >> $bit) & 1 ? "tie_high" : "tie_low"}]
            lappend lines "adata$bit data$bit $level"
        }
        lappend lines "alogic \[[join $logic_inputs]\]"
        lappend lines "+ \[[join $logic_outputs]\] control"
        set library [file join $root build model pll_ctrl_cosim.so]
        lappend lines ".model control d_cosim(simulation=\"$library\" delay=$logic_delay queue_size=256)"
        # a charge into the oscillator's phase node advances it by kick_cycles without a change of frequency
        if {[dict exists $setup kick_time]} {
            set kick_start [dict get $setup kick_time]
            set current [expr {[dict get $setup kick_cycles] * 1e-12 / 10e-9}]
            set corners [list 0 0 $kick_start 0 [expr {$kick_start + 1e-12}] $current \
                [expr {$kick_start + 10e-9 + 1e-12}] $current [expr {$kick_start + 10e-9 + 2e-12}] 0]
            lappend lines "ikick 0 vco_phi pwl([join [lmap value $corners {$n $value}]])"
        }
        set ic ".ic v(vctrl)=0 v(filter_mid)=0"
        set events {ref_d fb_d locked_d loss_d error_d pfd_en_d sel_d pre_d wide_d
            b4_d b3_d b2_d b1_d b0_d t4_d t3_d t2_d t1_d t0_d c3_d c2_d c1_d c0_d}
    } else {
        # preset codes, vctrl at vpre; pre falls and the detector is enabled at release
        lappend lines "** preset codes"
        set ratio [dict get $setup ratio]
        set band [dict get $setup band]
        set trim [dict get $setup trim]
        set pump [dict get $setup pump]
        set sel [expr {[dict exists $setup sel] ? [dict get $setup sel] : 0}]
        set vco_en [expr {[dict exists $setup vco_en] ? [dict get $setup vco_en] : 1}]
        set settings [list en_d 1 vco_en_d $vco_en sel_d $sel div_rst_d 0 m1_d [expr {$ratio >> 1 & 1}] m0_d [expr {$ratio & 1}]]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend settings b${bit}_d [expr {$band >> $bit & 1}] t${bit}_d [expr {$trim >> $bit & 1}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend settings c${bit}_d [expr {$pump >> $bit & 1}]
        }
        foreach {node level} $settings {
            lappend lines "aset_$node $node [expr {$level ? {tie_high} : {tie_low}}]"
        }
        set release [dict get $setup release]
        set after [expr {$release + 1e-12}]
        lappend lines "vpfd_en pfd_en 0 pwl(0 0 [$n $release] 0 [$n $after] $vdd)"
        lappend lines "vpre_on pre_on 0 pwl(0 $vdd [$n $release] $vdd [$n $after] 0)"
        lappend lines "acontrol \[pfd_en pre_on\] \[pfd_en_d pre_d\] to_digital"
        set events {ref_d fb_d pfd_en_d wide_d}
        if {$cells eq ""} {
            set ic ".ic v(vctrl)=$vpre v(filter_mid)=$vpre"
        } else {
            # pre holds vctrl at the bias cell's own vpre, so the operating point starts the run
            # there, unless the run starts in lock from a given filter state with pre low
            set ic ".options [dict get $cells options]\n[dict get $cells nodeset]"
            if {[dict exists $setup start]} {
                set start [dict get $setup start]
                append ic "\n.ic v(vctrl)=[$n [dict get $start vctrl]] v(xfilter.r1_mid)=[$n [dict get $start r1_mid]]"
                append ic " v(xfilter.c1_top)=[$n [dict get $start c1]]"
            }
        }
    }

    lappend lines $ic
    lappend lines ".options method=trap"
    lappend lines ".control"
    set step $max_step
    if {$cells ne ""} {
        set step [dict get $cells max_step]
    }
    lappend lines "tran 10n [$n $run_time] 0 [$n $step]"
    lappend lines "eprint [join $events] > events.txt"
    if {$cells ne ""} {
        lappend lines "wrdata pfd_inputs.txt v(ref) v(fb) v(vctrl)"
        lappend lines "wrdata filter_state.txt v(xfilter.r1_mid) v(xfilter.c1_top)"
    }
    if {$mode eq "cold"} {
        lappend lines "eprint div_rst_d div2_d > divider.txt"
    }
    lappend lines "linearize v(vctrl)"
    lappend lines "wrdata vctrl.txt v(vctrl)"
    lappend lines "rusage all"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# the pump's up and dn current against vctrl, relative to 1.2 V, as B-source expressions; pwl
# extrapolates its end segments, so vctrl is held inside the fitted span
proc loopmodel::pump_curves {params} {
    foreach key {pump_curve_v pump_curve_up pump_curve_dn} {
        if {![dict exists $params $key]} {
            error "loopmodel: parameter $key is missing"
        }
        foreach value [dict get $params $key] {
            if {![string is double -strict $value] || $value < 0.0} {
                error "loopmodel: $key holds '$value', not a level or share of current"
            }
        }
    }
    set levels [dict get $params pump_curve_v]
    if {[llength $levels] < 2} {
        error "loopmodel: the pump curve needs two vctrl levels"
    }
    foreach left [lrange $levels 0 end-1] right [lrange $levels 1 end] {
        if {$right <= $left} {
            error "loopmodel: the pump curve's vctrl levels do not rise"
        }
    }
    if {[lindex $levels 0] > 0.4 || [lindex $levels end] < 2.0} {
        error "loopmodel: the pump curve spans [lindex $levels 0] to [lindex $levels end] V, not 0.4 to 2.0 V"
    }
    set clamped "min(max(v(vctrl), [lindex $levels 0]), [lindex $levels end])"
    set result {}
    foreach side {up dn} {
        set shares [dict get $params pump_curve_$side]
        if {[llength $shares] != [llength $levels]} {
            error "loopmodel: pump_curve_$side has [llength $shares] entries for [llength $levels] levels"
        }
        set pairs [lmap level $levels share $shares {format "%s, %.5f" $level $share}]
        lappend result "pwl($clamped, [join $pairs {, }])"
    }
    return $result
}

# the pfd, charge_pump, loop_filter and bias cells from the schematic netlist in place of the
# behavioural detector, pump and filter; ref and fb leave the event domain through a dac bridge
# and reach the detector through 200 Ohm and a kit buffer, as the reference does on the loop bench
proc loopmodel::cell_lines {setup cells} {
    set supply [dict get $cells vdd]
    set release [dict get $setup release]
    set after [format %.9e [expr {$release + 100e-12}]]
    set release [format %.9e $release]
    set lines {}
    lappend lines "** bias" "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"
    lappend lines "vsource_en source_en 0 {vdd}" "xdrive_en en source_en drive 0 sg13g2_buf_1"
    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"

    # receivers of the bias outputs whose blocks are behavioural here
    lappend lines "xivco_load ivco ivco 0 0 npn13G2 Nx=1" "xicml_load icml icml 0 0 sg13_hv_nmos w=20u l=1u"
    lappend lines "rvddr_load vddr 0 1.1k" "cvddr_load vddr 0 2p" "cvinj_load vinj 0 50f" "cok_load ok 0 5f"

    lappend lines "** pfd"
    lappend lines "acells \[ref_d fb_d\] \[ref_source fb_source\] to_cells"
    lappend lines ".model to_cells dac_bridge(out_low=0 out_high=$supply out_undef=0 input_load=1e-15 t_rise=50e-12 t_fall=50e-12)"
    foreach net {ref fb} {
        lappend lines "r${net}_source ${net}_source ${net}_in 200" "x${net}_driver $net ${net}_in drive 0 sg13g2_buf_2"
    }
    lappend lines "vsource_pfd_en source_pfd_en 0 pwl(0 0 $release 0 $after {vdd})"
    lappend lines "xdrive_pfd_en pfd_enable source_pfd_en drive 0 sg13g2_buf_1"
    lappend lines "xpfd vdd 0 ref fb pfd_enable up upb dn dnb wide pfd"
    lappend lines "awide \[wide\] \[wide_d\] to_digital"

    lappend lines "** charge_pump"
    set pump [dict get $setup pump]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit c$bit 0 [expr {$pump >> $bit & 1 ? {{vdd}} : 0}]"
    }
    if {[dict exists $setup start]} {
        lappend lines "vsource_pre source_pre 0 0"
    } else {
        lappend lines "vsource_pre source_pre 0 pwl(0 {vdd} $release {vdd} $after 0)"
    }
    lappend lines "xdrive_pre pre source_pre drive 0 sg13g2_buf_1"
    lappend lines "xpump vddh vdd 0 up upb dn dnb icp c0 c1 c2 c3 pre vpre vctrl charge_pump"

    lappend lines "** loop_filter"
    lappend lines "xfilter vctrl 0 loop_filter"
    lappend lines "cvctrl_load vctrl 0 [format %.6e [dict get $cells vctrl_load]]"

    # the whole deck's 1e8 Ohm shunts on the filter nodes, which the run's own 1e12 Ohm leaves out,
    # and the current that the transistor loop draws from vctrl beyond this deck's
    if {[dict exists $setup start]} {
        foreach node {vctrl xfilter.r1_mid xfilter.c1_top} {
            lappend lines "rshunt_[string map {. _} $node] $node 0 1e8"
        }
        lappend lines "ileak vctrl 0 [format %.6e [dict get [dict merge {leak 0.0} [dict get $setup start]] leak]]"
    }

    lappend lines "** wire loads"
    foreach {net load} {fb 15f up 8f upb 8f dn 8f dnb 8f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    return $lines
}

# start-up file, counter states and deck in the folder; any ngspice error is an error here
proc loopmodel::run {folder name text {kit_osdi {}}} {
    variable root
    file mkdir $folder
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach path $kit_osdi {
        if {![file exists $path]} {
            error "loopmodel: missing kit model $path"
        }
        lappend lines "osdi $path"
    }
    foreach model {vco_phase ilfd_adler} {
        set path [file join $root build model $model.osdi]
        if {![file exists $path]} {
            error "loopmodel: missing $path (make model)"
        }
        lappend lines "osdi $path"
    }
    set library [file join $root build model pll_ctrl_cosim.so]
    if {[string match *d_cosim* $text] && ![file exists $library]} {
        error "loopmodel: missing $library (make model)"
    }
    foreach {file content} [list .spiceinit [join $lines \n] counter.states [loopmodel::counter_states] $name.sp $text] {
        set channel [open [file join $folder $file] w]
        puts $channel $content
        close $channel
    }
    foreach stale {events.txt vctrl.txt divider.txt pfd_inputs.txt filter_state.txt} {
        file delete [file join $folder $stale]
    }
    lassign [spice::launch $folder $name] status message seconds
    set log [file join $folder $name.log]
    if {![file exists $log]} {
        error "loopmodel: $name left no log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    loopmodel::judge_log $name $output $log
    if {$status} {
        error "loopmodel: $name failed: $message (see $log)"
    }
    foreach file {events.txt} {
        if {![file exists [file join $folder $file]]} {
            error "loopmodel: $name wrote no $file (see $log)"
        }
    }
    return $seconds
}

# transitions of the digital nodes printed by eprint: a dict of node to {time level} pairs
proc loopmodel::read_events {file} {
    if {![file exists $file]} {
        error "loopmodel: no event file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\nTime or Step\n(.*?)\n\n(.*)$} $text -> header body]} {
        error "loopmodel: no event table in $file"
    }
    set nodes [regexp -all -inline {\S+} $header]
    set changes [dict create]
    set previous [dict create]
    foreach node $nodes {
        dict set changes $node {}
    }
    set rows 0
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[string match {\*\*\*\* *} $line]} break
        if {![string is double -strict [lindex $words 0]] || [llength $words] != [llength $nodes] + 1} {
            error "loopmodel: unparsed event line '$line' in $file"
        }
        set time [lindex $words 0]
        foreach node $nodes state [lrange $words 1 end] {
            if {![regexp {^([01U])[srzu]$} $state -> level]} {
                error "loopmodel: unparsed state '$state' in $file"
            }
            if {![dict exists $previous $node] || [dict get $previous $node] ne $level} {
                dict lappend changes $node [list $time $level]
            }
            dict set previous $node $level
        }
        incr rows
    }
    if {$rows == 0} {
        error "loopmodel: no events in $file"
    }
    return $changes
}

proc loopmodel::rising {changes node} {
    if {![dict exists $changes $node]} {
        error "loopmodel: no events of $node"
    }
    set result {}
    set level ""
    foreach change [dict get $changes $node] {
        lassign $change time new
        if {$level ne "" && $level ne "1" && $new eq "1"} {
            lappend result $time
        }
        set level $new
    }
    return $result
}

# level of a node at the end of the run
proc loopmodel::final {changes node} {
    if {![dict exists $changes $node] || [llength [dict get $changes $node]] == 0} {
        error "loopmodel: no events of $node"
    }
    return [lindex [dict get $changes $node] end 1]
}

proc loopmodel::code {changes prefix width} {
    set value 0
    for {set bit 0} {$bit < $width} {incr bit} {
        if {[loopmodel::final $changes $prefix${bit}_d] eq "1"} {
            incr value [expr {1 << $bit}]
        }
    }
    return $value
}

# first reference edge after which the phase error stays inside the window, and the edge that
# enabled the detector; an error outside the window at the end is an error
proc loopmodel::settled {changes {window 100e-12}} {
    set enabled [loopmodel::rising $changes pfd_en_d]
    if {[llength $enabled] == 0} {
        error "loopmodel: the detector was never enabled"
    }
    set reference {}
    foreach edge [loopmodel::rising $changes ref_d] {
        if {$edge > [lindex $enabled end]} {
            lappend reference $edge
        }
    }
    set errors [wave::phase_errors $reference [loopmodel::rising $changes fb_d]]
    if {[llength $errors] < 2 || abs([lindex $errors end]) >= $window} {
        error "loopmodel: the phase error is not inside [expr {$window * 1e12}] ps at the end of the run"
    }
    set settled [lindex $reference 0]
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) >= $window} {
            set settled [lindex $reference [expr {$k + 1}]]
            break
        }
    }
    return [list $settled [lindex $enabled end]]
}

# time from release until locked is asserted with the phase error inside the window for good
proc loopmodel::lock_time {changes release {window 100e-12}} {
    if {[llength [loopmodel::rising $changes error_d]] > 0 || [loopmodel::final $changes error_d] eq "1"} {
        error "loopmodel: cal_error was asserted"
    }
    set locked [loopmodel::rising $changes locked_d]
    if {[llength $locked] == 0 || [loopmodel::final $changes locked_d] ne "1"} {
        error "loopmodel: locked is not asserted at the end of the run"
    }
    set settled [lindex [loopmodel::settled $changes $window] 0]
    return [expr {(max([lindex $locked end], $settled) - $release) * 1e6}]
}

# lowest and highest vctrl after a time, from the run's vctrl.txt
proc loopmodel::vctrl_range {file after} {
    if {![file exists $file]} {
        error "loopmodel: no vctrl file $file"
    }
    set channel [open $file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set low ""
    set high ""
    foreach row $rows {
        lassign [regexp -all -inline {\S+} $row] time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "loopmodel: unparsed vctrl line '$row' in $file"
        }
        if {$time < $after} continue
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "loopmodel: no vctrl after [expr {$after * 1e6}] us in $file"
    }
    return [list $low $high]
}

# cold start from reset with vctrl at 0 V, both searches by the logic
proc loopmodel::cold_start {folder params ratio args} {
    set options [dict merge {run_time 60e-6 release 100e-9 ref_start 7e-9 name cold} $args]
    loopmodel::check_code ratio $ratio 2
    set setup [dict merge $options [dict create mode cold ratio $ratio]]
    set name [dict get $options name]
    set seconds [loopmodel::run $folder $name [loopmodel::deck $params $setup]]
    set changes [loopmodel::read_events [file join $folder events.txt]]
    set lock_us [loopmodel::lock_time $changes [dict get $options release]]
    lassign [loopmodel::settled $changes] settled enabled
    lassign [loopmodel::vctrl_range [file join $folder vctrl.txt] $enabled] low high
    set summary [dict create lock_us [format %.3f $lock_us] ratio $ratio \
        band [loopmodel::code $changes b 5] trim [loopmodel::code $changes t 5] \
        pump [loopmodel::code $changes c 4] closing_error_ps [format %.1f [expr {[lindex [loopmodel::first_edges $changes] 1] * 1e12}]] \
        settle_us [format %.3f [expr {($settled - $enabled) * 1e6}]] \
        vctrl_low [format %.3f $low] vctrl_high [format %.3f $high] ngspice_s $seconds]
    set channel [open [file join $folder $name.summary] w]
    dict for {key value} $summary {
        puts $channel "$key = $value"
    }
    close $channel
    return $lock_us
}

# figures of a run's summary file, as a dict of the keys asked for; each must be a number
proc loopmodel::summary {file keys} {
    if {![file exists $file]} {
        error "loopmodel: no summary $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "loopmodel: no number for $key in $file"
        }
        dict set result $key $value
    }
    return $result
}

proc loopmodel::check_code {name value limit} {
    if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
        error "loopmodel: $name $value is not a code from 0 to $limit"
    }
}

# closed loop from preset codes with vctrl at vpre: pre falls and the detector is enabled
# 3 ns before a reference edge that leads a fb edge by start_error; returns pairs of
# reference edge time (from that edge) and phase error, both in seconds.
# With transistor cells the error is planted and read at the detector's inputs. A start state
# (vctrl, r1_mid, c1 and the oscillator's f_offset) then replaces the preset: the filter's initial
# condition and a current drawn from vctrl are corrected by what the slice misses at the enable,
# and the slice runs again until the filter holds that state there.
proc loopmodel::step {folder params band trim pump ratio start_error run_time {cells ""} {start ""}} {
    loopmodel::check_code band $band 31
    loopmodel::check_code trim $trim 31
    loopmodel::check_code pump $pump 15
    loopmodel::check_code ratio $ratio 2
    if {![string is double -strict $start_error] || ![string is double -strict $run_time] || $run_time <= 0.0} {
        error "loopmodel: start error '$start_error' or run time '$run_time' is not usable"
    }
    set codes [dict create mode preset ratio $ratio band $band trim $trim pump $pump]
    set kit_osdi {}
    if {$cells ne ""} {
        dict set codes cells $cells
        set kit_osdi [dict get $cells osdi]
    }
    if {$start ne ""} {
        if {$cells eq ""} {
            error "loopmodel: a start from a given state needs the transistor cells"
        }
        foreach key {vctrl r1_mid c1 f_offset} {
            if {![dict exists $start $key] || ![string is double -strict [dict get $start $key]]} {
                error "loopmodel: the start state gives no number for $key"
            }
        }
        dict set codes start [dict merge {leak 0.0} $start]
    }

    # fb edges with the detector off
    set after [expr {100e-9 + abs($start_error)}]
    set slice [dict merge $codes [dict create run_time [expr {$after + 40e-9}] ref_start 0 release 1]]
    for {set attempt 1} {1} {incr attempt} {
        loopmodel::run $folder slice [loopmodel::deck $params $slice] $kit_osdi
        set changes [loopmodel::read_events [file join $folder events.txt]]
        if {$cells eq ""} {
            set feedback [loopmodel::rising $changes fb_d]
            set delay 0.0
        } else {
            set half [expr {0.5 * [dict get $cells vdd]}]
            lassign [wave::read [file join $folder pfd_inputs.txt] 3] time ref fb
            set feedback [wave::crossings $time $fb $half rise]
            set buffered [wave::crossings $time $ref $half rise]
            set delays {}
            foreach edge [loopmodel::rising $changes ref_d] {
                set index [lsearch -real -sorted -bisect $buffered $edge]
                set next [lindex $buffered [expr {$index + 1}]]
                if {$edge > 20e-9 && $next ne ""} {
                    lappend delays [expr {$next - $edge}]
                }
            }
            if {[llength $delays] == 0} {
                error "loopmodel: no reference edge reaches the detector in the slice"
            }
            set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        }
        set index [lsearch -real -sorted -bisect $feedback $after]
        set fb_edge [lindex $feedback [expr {$index + 1}]]
        if {$fb_edge eq ""} {
            error "loopmodel: no fb edge after 100 ns in the slice"
        }
        set ref_start [expr {$fb_edge - $start_error - $delay}]
        if {$start eq ""} break

        # C1's voltage at the enable against the start state. vctrl and r1_mid settle onto C1 through
        # R1 within about 10 ns, whatever their initial condition, so they follow C1's correction,
        # and vctrl's drop below C1 is set by a current drawn from vctrl. The step takes R1 as
        # 20 kOhm, which sets only how fast that current converges.
        set enable [expr {$ref_start - 3e-9}]
        lassign [wave::read [file join $folder filter_state.txt] 2] time r1_mid c1
        lassign [wave::read [file join $folder pfd_inputs.txt] 3] vtime ref fb vctrl
        set miss [expr {[dict get $start c1] - [wave::at $time $c1 $enable]}]
        set vctrl_miss [expr {[dict get $start vctrl] - [wave::at $vtime $vctrl $enable]}]
        if {abs($miss) < 20e-6 && abs($vctrl_miss) < 50e-6} break
        if {$attempt == 5} {
            error "loopmodel: C1 and vctrl miss their start state by [format %.3g [expr {$miss * 1e3}]] and\
                [format %.3g [expr {$vctrl_miss * 1e3}]] mV after $attempt slices"
        }
        foreach key {vctrl r1_mid c1} {
            dict set slice start $key [expr {[dict get $slice start $key] + $miss}]
        }
        dict set slice start leak [expr {[dict get $slice start leak] - ($vctrl_miss - $miss) / 20e3}]
    }

    set closed [dict merge $slice [dict create run_time [expr {$ref_start + $run_time}] \
        ref_start $ref_start release [expr {$ref_start - 3e-9}]]]
    set seconds [loopmodel::run $folder step [loopmodel::deck $params $closed] $kit_osdi]
    if {$cells eq ""} {
        set changes [loopmodel::read_events [file join $folder events.txt]]
        set reference {}
        foreach edge [loopmodel::rising $changes ref_d] {
            if {$edge > $ref_start - 0.5e-9} {
                lappend reference $edge
            }
        }
        set feedback [loopmodel::rising $changes fb_d]
    } else {
        lassign [wave::read [file join $folder pfd_inputs.txt] 3] time ref fb
        set reference {}
        foreach edge [wave::crossings $time $ref $half rise] {
            if {$edge > $ref_start - 3e-9} {
                lappend reference $edge
            }
        }
        set feedback [wave::crossings $time $fb $half rise]
    }
    set errors [wave::phase_errors $reference $feedback]
    set result {}
    set channel [open [file join $folder step.phase.csv] w]
    puts $channel "ref_edge_ns,phase_error_ps"
    set first [lindex $reference 0]
    foreach edge $reference error $errors {
        lappend result [list [expr {$edge - $first}] $error]
        puts $channel "[format %.4f [expr {($edge - $first) * 1e9}]],[format %.2f [expr {$error * 1e12}]]"
    }
    close $channel
    set channel [open [file join $folder step.summary] w]
    puts $channel "ngspice_s = $seconds"
    if {$start ne ""} {
        puts $channel "slices = $attempt"
        puts $channel "vctrl_miss_mv = [expr {$vctrl_miss * 1e3}]"
        puts $channel "leak_na = [expr {[dict get $slice start leak] * 1e9}]"
    }
    close $channel
    return $result
}

# first reference edge that the enabled detector sees, and the fb edge nearest to it
proc loopmodel::first_edges {changes} {
    set enabled [loopmodel::rising $changes pfd_en_d]
    if {[llength $enabled] == 0} {
        error "loopmodel: the detector was never enabled"
    }
    set start [lindex $enabled end]
    foreach edge [loopmodel::rising $changes ref_d] {
        if {$edge > $start} {
            set error [lindex [wave::phase_errors [list $edge] [loopmodel::rising $changes fb_d]] 0]
            return [list $edge $error]
        }
    }
    error "loopmodel: no reference edge after the detector was enabled"
}

# Cold start with the worst closing error on one side (early or late). A first run finds
# where cml_div2's first edge falls after tspc_div's release, and a second run advances the
# oscillator's phase during the closing hold so that this edge comes 100 ps after the release
# (early) or 100 ps before the next one (late), the two ends of the range that closing leaves.
proc loopmodel::closing {folder params ratio side args} {
    loopmodel::check_code ratio $ratio 2
    if {$side ni {early late}} {
        error "loopmodel: closing side '$side' is not early or late"
    }
    set margin 100e-12
    set options [dict merge {run_time 60e-6 release 100e-9 ref_start 7e-9} $args]
    set setup [dict merge $options [dict create mode cold ratio $ratio]]
    loopmodel::run $folder closing_free [loopmodel::deck $params $setup]
    set changes [loopmodel::read_events [file join $folder events.txt]]
    set free_error [lindex [loopmodel::first_edges $changes] 1]
    set enabled [lindex [loopmodel::rising $changes pfd_en_d] end]

    set divider [loopmodel::read_events [file join $folder divider.txt]]
    set release ""
    foreach change [dict get $divider div_rst_d] {
        lassign $change time level
        if {$level eq "0" && $time < $enabled} {
            set release $time
        }
    }
    if {$release eq ""} {
        error "loopmodel: tspc_div was never released before closing"
    }
    set edges {}
    foreach edge [loopmodel::rising $divider div2_d] {
        if {$edge > $release} {
            lappend edges $edge
        }
        if {[llength $edges] == 2} break
    }
    if {[llength $edges] < 2} {
        error "loopmodel: no cml_div2 edges after the release"
    }
    lassign $edges first second
    set period [expr {$second - $first}]
    set offset [expr {$first - $release}]
    set target [expr {$side eq "early" ? $margin : $period - $margin}]
    set shift [expr {$offset - $target}]
    set shift [expr {$shift - $period * floor($shift / $period)}]

    # cml_div2 runs at a quarter of the oscillator in the closed loop
    set kicked [dict merge $setup [dict create kick_time [expr {$release - 45e-9}] kick_cycles [expr {4.0 * $shift / $period}]]]
    set seconds [loopmodel::run $folder closing [loopmodel::deck $params $kicked]]
    set changes [loopmodel::read_events [file join $folder events.txt]]
    set lock_us [loopmodel::lock_time $changes [dict get $options release]]
    set closing_error [lindex [loopmodel::first_edges $changes] 1]
    lassign [loopmodel::settled $changes] settled enabled
    lassign [loopmodel::vctrl_range [file join $folder vctrl.txt] $enabled] low high
    set summary [dict create lock_us [format %.3f $lock_us] ratio $ratio side $side \
        closing_error_ps [format %.1f [expr {$closing_error * 1e12}]] \
        settle_us [format %.3f [expr {($settled - $enabled) * 1e6}]] \
        vctrl_low [format %.3f $low] vctrl_high [format %.3f $high] \
        free_closing_error_ps [format %.1f [expr {$free_error * 1e12}]] \
        cml_period_ps [format %.1f [expr {$period * 1e12}]] ngspice_s $seconds]
    set channel [open [file join $folder closing.summary] w]
    dict for {key value} $summary {
        puts $channel "$key = $value"
    }
    close $channel
    return $lock_us
}

# a run's log; the operating point's stepping warnings stand only where the transient operating
# point did not finish after them, since ngspice falls back to it (fast corner, pump code 9)
proc loopmodel::judge_log {name output log} {
    if {[regexp -line {^Note: Transient op finished successfully} $output]} {
        regsub -all -line {^.*(gmin|source) stepping failed.*$} $output "" output
    }
    foreach pattern {
        {timestep too small}
        {transient op failed}
        {simulation interrupted}
        {\merror\M}
        {failed}
        {no such vector}
        {is not available}
        {cannot open}
        {unknown model}
    } {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $output hit]} {
            error "loopmodel: $name: [string trim $hit] (see $log)"
        }
    }
}
