#!/usr/bin/env tclsh
# block measurements at this corner, the fitted loop parameters, and the open loop at each ratio
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib fit.tcl]
source [file join $here lib pll.tcl]
source [file join $here lib loopmodel.tcl]
source [file join $here lib split.tcl]

proc fail {message} {
    puts stderr "model: $message"
    catch {spice::report_processor_time}
    exit 1
}

if {[catch {spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}} message]} {
    fail $message
}
set header_path [file normalize $env(SIGNOFF_HEADER)]
set netlist_path [file normalize $env(SIGNOFF_NETLIST)]
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file readable $stdcells]} {
    fail "missing kit cells $stdcells"
}

# every block as transistors, ports as the netlist declares them
set channel [open $netlist_path]
set netlist [read $channel]
close $channel
set cells {bias vco ilfd cml_div2 tspc_div pfd charge_pump loop_filter}
foreach cell $cells {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $netlist -> ports]} {
        fail "the netlist holds no .subckt $cell"
    }
    set cell_ports($cell) [regexp -all -inline {\S+} $ports]
}
if {[regexp -nocase -line {^\s*[abefghu]\S*\s} $netlist hit] || [regexp -nocase {\.model\s+\S+\s+d_} $netlist]} {
    fail "the netlist holds a behavioural element: [string trim $hit]"
}

set channel [open $header_path]
set header [read $channel]
close $channel
foreach name {vdd vddh} {
    if {![regexp -line "^\\s*\\.param\\s+$name\\s*=\\s*(\[0-9.eE+-\]+)\\s*$" $header -> supply($name)]} {
        fail "the header sets no .param $name"
    }
}
set vdd $supply(vdd)
set half_vdd [expr {$vdd / 2.0}]

set f_ref 37.5e6
set period [expr {1.0 / $f_ref}]
set ratios {0 24 1 28 2 32}
set ratio_bits {0 {0 0} 1 {1 0} 2 {0 1}}
set pump_table [file join $root rtl pump_table.svh]
if {![file exists $pump_table]} {
    set pump_table ""
}
set trim_offset {0 0.0 1 0.0 2 0.0}
set started [clock milliseconds]

if {[catch {spice::init $env(SIGNOFF_DIR)} message]} {
    fail $message
}

# runs in child processes
# Each child tclsh runs one deck through pll::simulate, up to spice::lanes at once, and its
# follow-up script runs here when it ends. After a failure no job starts, the running ones are
# waited for, and the first failure fails the bench.
if {[catch {spice::lanes} lanes]} {
    fail $lanes
}
set job_queue {}
set job_running [dict create]
set job_failures {}

proc queue_job {label name script {then ""} {first 0}} {
    global job_queue
    set job [list $label $name $script $then]
    if {$first} {
        set job_queue [linsert $job_queue 0 $job]
    } else {
        lappend job_queue $job
    }
}

proc queue_deck {label name text {then ""} {first 0}} {
    queue_job $label $name [list pll::simulate $name $text] "set deck_seconds($name) \$job_result($name)\n$then" $first
}

proc child_script {script} {
    global here
    set lines {}
    foreach library {spice.tcl pll.tcl loopmodel.tcl} {
        lappend lines [list source [file join $here lib $library]]
    }
    lappend lines [list set spice::folder $spice::folder]
    lappend lines "if {\[catch [list $script] result\]} {" {    puts $result} {    exit 1} "}" {puts "job_result $result"}
    return [join $lines \n]
}

proc start_jobs {} {
    global job_queue job_running job_failures lanes
    while {[llength $job_queue] > 0 && [dict size $job_running] < $lanes && [llength $job_failures] == 0} {
        set job_queue [lassign $job_queue job]
        lassign $job label name script then
        if {[catch {open |[list [info nameofexecutable] << [child_script $script] 2>@1] r} channel]} {
            lappend job_failures "$label: $name: $channel"
            return
        }
        fconfigure $channel -blocking 0
        dict set job_running $channel [list $label $name $then ""]
        fileevent $channel readable [list job_read $channel]
    }
}

proc job_read {channel} {
    global job_running job_failures job_result
    lassign [dict get $job_running $channel] label name then text
    append text [read $channel]
    if {![eof $channel]} {
        dict set job_running $channel [list $label $name $then $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset job_running $channel
    set lines [split [string trimright $text \n] \n]
    if {$status || ![regexp {^job_result (.*)$} [lindex $lines end] -> result]} {
        set reason [string trim $text]
        if {$reason eq ""} {
            set reason $message
        }
        lappend job_failures "$label: $reason"
    } else {
        foreach line [lrange $lines 0 end-1] {
            puts $line
        }
        set job_result($name) $result
        if {[catch {uplevel #0 $then} message]} {
            lappend job_failures "$label: $message"
        }
    }
    set ::job_event $name
}

proc run_jobs {} {
    global job_queue job_running job_failures
    start_jobs
    while {[dict size $job_running] > 0} {
        vwait ::job_event
        start_jobs
    }
    if {[llength $job_failures] > 0} {
        set first [lindex $job_failures 0]
        set job_failures {}
        set job_queue {}
        error $first
    }
}

# one cell instance; every port of the cell must be named, and names the cell lacks are dropped
proc place {instance cell connections} {
    global cell_ports
    set nets {}
    foreach port $cell_ports($cell) {
        if {![dict exists $connections $port]} {
            error "no net for port $port of $cell"
        }
        lappend nets [dict get $connections $port]
    }
    return "$instance [join $nets] $cell"
}

proc has_port {cell port} {
    global cell_ports
    return [expr {$port in $cell_ports($cell)}]
}

proc deck_head {title} {
    global header_path netlist_path stdcells
    return [list "* $title" ".include $header_path" ".include $netlist_path" ".include $stdcells" \
        "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"]
}

# a logic input through a kit buffer; level is a number, {vdd}, 0 or a pwl
proc logic {net level} {
    return [list "vsource_$net source_$net 0 $level" "xdrive_$net $net source_$net drive 0 sg13g2_buf_1"]
}

proc bits {prefix value width} {
    global vdd
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines {*}[logic $prefix$k [expr {($value >> $k) & 1 ? $vdd : 0}]]
    }
    return $lines
}

proc alter_bits {prefix value width} {
    global vdd
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "alter vsource_$prefix$k dc=[expr {($value >> $k) & 1 ? $vdd : 0}]"
    }
    return $lines
}

# stand-ins for the receivers of bias outputs whose block is not in a deck
proc bias_loads {skip} {
    set lines {}
    if {"ivco" ni $skip} {
        lappend lines "xload_ivco ivco ivco 0 0 npn13G2 Nx=1"
    }
    if {"icml" ni $skip} {
        lappend lines "xload_icml icml icml 0 0 sg13_hv_nmos w=20u l=1u ng=4"
    }
    if {"icp" ni $skip} {
        lappend lines "xload_icp icp icp 0 0 sg13_hv_nmos w=16u l=4u ng=2"
    }
    if {"vddr" ni $skip} {
        lappend lines "rload_vddr vddr 0 1.1k" "cload_vddr vddr 0 2p"
    }
    if {"vinj" ni $skip} {
        lappend lines "cload_vinj vinj 0 50f"
    }
    return $lines
}

proc bias_instance {{en en}} {
    return [place xbias bias [dict create vddh vddh vdd vdd gnd 0 en $en ivco ivco icml icml icp icp \
        vinj vinj vpre vpre vddr vddr ok ok]]
}

proc lane_loads {} {
    set lines {"vlane lane 0 {vdd}"}
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }
    return $lines
}

# The bias core's own operating point guides every deck's, and a deck that stalls is tried again
# with the loop bench's solver sets and then at its fallback step. Each deck starts again at its
# own step, because the walk at the fallback step would take five times as long. KLU comes with
# the first set alone: at slow the walk's operating point ran into a NaN in the bias core's HBT
# with KLU and every set, and converged with the default solver.
proc finish_deck {lines control} {
    global bias_nodesets
    if {[info exists bias_nodesets] && [llength $bias_nodesets] > 0} {
        lappend lines ".nodeset [join $bias_nodesets { }]"
    }
    lappend lines ".options method=trap" "SOLVER" ".control" {*}$control ".endc" ".end"
    return [join $lines \n]
}

proc run_deck {name text} {
    global deck_seconds
    set pll::stepped_down 0
    set deck_seconds($name) [pll::simulate $name $text]
    return $deck_seconds($name)
}

# A stop time off the step grid left a last step of about 1e-23 s, at which the bias cell's
# HBTs stalled the time step (ring, fast corner). Every stop is therefore a whole number of
# steps, of the fallback step too.
proc transient {step stop {maximum ""}} {
    if {$maximum eq ""} {
        set maximum $step
    }
    set step_ps [expr {round($step * 1e12)}]
    set maximum_ps [expr {round($maximum * 1e12)}]
    set grid 10
    foreach value [list $step_ps $maximum_ps] {
        set a $grid
        set b $value
        while {$b != 0} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        set grid [expr {$grid * $value / $a}]
    }
    set count [expr {entier(ceil($stop * 1e12 / $grid - 1e-6))}]
    return "tran ${step_ps}p [expr {$count * $grid}]p 0 ${maximum_ps}p"
}

proc read_columns {name count} {
    return [wave::read [spice::path $name] $count]
}

proc edges {time values level direction {after 0.0} {before 1.0}} {
    set result {}
    foreach edge [wave::crossings $time $values $level $direction] {
        if {$edge >= $after && $edge <= $before} {
            lappend result $edge
        }
    }
    return $result
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "nothing to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# mean period from rising crossings inside a window
proc window_frequency {time values level after before {minimum 2}} {
    set found [edges $time $values $level rise $after $before]
    set periods [expr {[llength $found] - 1}]
    if {$periods < $minimum} {
        error "$periods whole periods between $after and $before s, need $minimum"
    }
    return [expr {$periods / ([lindex $found end] - [lindex $found 0])}]
}

# oscillator
# Each output carries an estimate of the ring's injection coupling and the divider's follower
# input here, because the real stages cost twice the time. The chain decks below run the
# picked band into the real stages, and their ratio corrects every band.
set vco_settle 1.5e-9
set vco_step 12e-12
set vctrl_points {0.6 1.2 1.8}

# Band 0 runs near 0.55 GHz at the slow corner and needs 10.5 ns for three periods. Every other
# band runs four and a half periods of its interpolated rate at 0.6 V, less 5%, which moved no
# frequency by more than 0.05% at tt or slow against 8 ns runs.
set vco_stops [dict create 0 10.5e-9 31 6e-9]
proc vco_stop_time {band} {
    global vco_stops
    return [dict get $vco_stops $band]
}

proc vco_set_stop {band f_low} {
    global vco_stops vco_settle
    measure::positive $f_low "rate of band $band at 0.6 V"
    set stop [expr {$vco_settle + 4.5 / (0.95 * $f_low)}]
    dict set vco_stops $band [expr {max(5e-9, min(10.5e-9, $stop))}]
}

proc vco_deck {title bands} {
    global vco_step vctrl_points
    set lines [deck_head $title]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {ivco}]
    lappend lines "vvctrl vctrl_source 0 1.2" "rvctrl vctrl_source vctrl 1k"
    lappend lines {*}[bits b 0 5] {*}[logic vco_en {vdd}]
    lappend lines [place xvco vco [dict create vddh vddh vdd vdd gnd 0 vctrl vctrl b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 \
        en vco_en ibias ivco outp outp outn outn]]
    lappend lines "cload_outp outp 0 75f" "cload_outn outn 0 75f"
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    set control {}
    foreach band $bands {
        lappend control {*}[alter_bits b $band 5]
        foreach vctrl $vctrl_points {
            lappend control "alter vvctrl dc=$vctrl" [transient $vco_step [vco_stop_time $band]] \
                "wrdata [vco_wave $band $vctrl] v(outp)-v(outn)" "destroy all"
        }
    }
    return [finish_deck $lines $control]
}

proc vco_wave {band vctrl} {
    return [format "vco_%02d_%s.txt" $band $vctrl]
}

proc vco_read {bands} {
    global vco_f vctrl_points vco_settle
    foreach band $bands {
        foreach vctrl $vctrl_points {
            lassign [read_columns [vco_wave $band $vctrl] 1] time values
            set vco_f($band,$vctrl) [window_frequency $time $values 0.0 $vco_settle [vco_stop_time $band] 3]
        }
    }
}

proc vco_tables {} {
    global vco_f vctrl_points
    set tables {}
    foreach vctrl $vctrl_points {
        set measured {}
        foreach key [array names vco_f *,$vctrl] {
            dict set measured [lindex [split $key ,] 0] $vco_f($key)
        }
        lappend tables [fit::fill $measured 32]
    }
    return $tables
}

# vpre comes from the bias cell's operating point
if {[catch {
    set lines [deck_head "bias operating point"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {}]
    run_deck bias_op [finish_deck $lines {"op" "print all > bias_op.txt"}]
    set bias_nodesets [pll::read_nodesets [spice::path bias_op.txt]]
    set channel [open [spice::path bias_op.txt]]
    set text [read $channel]
    close $channel
    foreach name {vpre vinj vddr} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> bias_level($name)]} {
            error "no $name in the operating point"
        }
        measure::positive $bias_level($name) $name
    }
    set vpre $bias_level(vpre)
} message]} {
    fail "bias operating point: $message"
}

set coarse_bands {0 31}

# the band the search picks at vpre, from the interpolated table, then measured exactly
proc vco_curve {tables band} {
    global vctrl_points
    set ys {}
    foreach table $tables {
        lappend ys [lindex $table $band]
    }
    return [fit::quadratic $vctrl_points $ys]
}

proc pick_bands {tables vpre} {
    global ratios f_ref
    set picks {}
    foreach {ratio n} $ratios {
        set at_vpre {}
        for {set band 0} {$band < 32} {incr band} {
            lappend at_vpre [fit::polynomial [vco_curve $tables $band] $vpre]
        }
        dict set picks $ratio [fit::nearest $at_vpre [expr {$n * $f_ref}]]
    }
    return $picks
}

# The period is close to linear in code, so bands 0 and 31 place the picks within a band. The
# picks are then measured, and a pick that moves to a band not yet measured is measured too.
# Each round queues the next at the head of the queue, since the chain waits for the picks.
proc vco_round {round} {
    global measured_bands vco_tables_light picks vpre
    set vco_tables_light [vco_tables]
    set picks [pick_bands $vco_tables_light $vpre]
    if {$round > 2} {
        return
    }
    set fine_bands {}
    foreach band [lsort -integer -unique [dict values $picks]] {
        if {$band ni $measured_bands} {
            lappend fine_bands $band
            vco_set_stop $band [lindex $vco_tables_light 0 $band]
        }
    }
    if {[llength $fine_bands] == 0} {
        return
    }
    queue_deck "picked bands" vco_picked$round [vco_deck "oscillator, picked bands" $fine_bands] \
        [list vco_read $fine_bands]\n[list lappend measured_bands {*}$fine_bands]\n[list vco_round [expr {$round + 1}]] 1
}

# divider ring, free running with the injection at its dc bias, one run a trim code
# Stepping the code inside one run stalled the time step at a code change at the slow corner,
# so each code starts from its own operating point. The ring there takes up to 10 ns to start.
set trim_codes {0 6 12 18 24 31}
set ring_settle 11e-9
# at 16 ps the bias cell's HBTs stalled the time step at tt with every solver set
set ring_step 10e-12
proc ring_stop {code} {
    # period with its loads at the slow corner, about 1.8 ns at code 0 and 3.7 ns at code 31
    set slow_period [expr {1.9e-9 + $code * (4.0e-9 - 1.9e-9) / 31.0}]
    return [expr {11.5e-9 + 2.8 * $slow_period}]
}

proc ring_deck {code} {
    global vdd ring_step
    set lines [deck_head "divider ring, free running, trim $code"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {vddr vinj icml}]
    lappend lines {*}[logic ring_en "pwl(0 0 0.2n 0 0.25n $vdd)"] {*}[bits t $code 5]
    # oscillator off: its outputs rest near vddh behind the load resistors
    lappend lines "vosc osc_rest 0 {vddh}" "rosc_p osc_rest outp 300" "rosc_n osc_rest outn 300"
    lappend lines [place xilfd ilfd [dict create vddr vddr vdd vdd gnd 0 injp outp injn outn vinj vinj \
        t0 t0 t1 t1 t2 t2 t3 t3 t4 t4 en ring_en ph0 ph0 ph1 ph1 ph2 ph2 ph3 ph3 ph4 ph4 ph5 ph5 fbp fbp fbn fbn]]
    lappend lines {*}[logic sel 0]
    lappend lines [place xdiv2 cml_div2 [dict create vddh vddh vdd vdd gnd 0 fip fbp fin fbn vip outp vin outn \
        sel sel ibias icml out half]]
    lappend lines "chalf half 0 20f" {*}[lane_loads]
    return [finish_deck $lines [list [transient $ring_step [ring_stop $code]] "wrdata ring_$code.txt v(fbp)"]]
}

proc ring_read {code} {
    global ring_measured half_vdd ring_settle
    lassign [read_columns ring_$code.txt 1] time values
    dict set ring_measured $code [window_frequency $time $values $half_vdd $ring_settle [ring_stop $code] 2]
}

# bias start: ok after en rises with the supplies up
proc ok_deck {} {
    global vdd
    set lines [deck_head "bias start"]
    lappend lines {*}[logic en "pwl(0 0 20n 0 20.1n $vdd)"] [bias_instance] {*}[bias_loads {}] "cload_ok ok 0 10f"
    return [finish_deck $lines [list [transient 1e-9 2e-6] "wrdata bias_ok.txt v(en) v(ok)"]]
}

proc ok_read {} {
    global half_vdd ok_time
    lassign [read_columns bias_ok.txt 2] time en ok
    set en_rise [lindex [edges $time $en $half_vdd rise] 0]
    set ok_rise [lindex [edges $time $ok $half_vdd rise] 0]
    if {$en_rise eq "" || $ok_rise eq ""} {
        error "ok never rises within 2 us of en"
    }
    set ok_time [expr {$ok_rise - $en_rise}]
}

# oscillator bands, then the picked bands, beside the ring's trim codes and the bias start;
# the longest trim codes go first
set measured_bands $coarse_bands
set ring_measured {}
queue_deck "oscillator bands" vco_coarse [vco_deck "oscillator, coarse bands" $coarse_bands] \
    "vco_read \$coarse_bands\nvco_round 1"
foreach code [lsort -integer -decreasing $trim_codes] {
    queue_deck "divider ring" ring_[format %02d $code] [ring_deck $code] [list ring_read $code]
}
queue_deck "bias start" bias_ok [ok_deck] ok_read
if {[catch run_jobs message]} {
    fail $message
}

if {[catch {
    set ring_f [fit::fill $ring_measured 32]
    set trims {}
    foreach {ratio n} $ratios {
        set target [expr {$n * $f_ref / 2.0 * (1.0 + [dict get $trim_offset $ratio])}]
        dict set trims $ratio [fit::nearest $ring_f $target]
    }
} message]} {
    fail "divider ring: $message"
}

# oscillator into the ring, cml_div2 and tspc_div at ratio 2: divider delays with sel high,
# and the ring's phase in lock at two injected rates with sel low
set chain_ratio 2
set chain_band [dict get $picks $chain_ratio]
set chain_trim [dict get $trims $chain_ratio]
set chain_curve [vco_curve $vco_tables_light $chain_band]
set chain_target [expr {[dict get $ratios $chain_ratio] * $f_ref}]
if {[catch {
    set chain_vctrl [fit::solve $chain_curve $chain_target 0.3 2.1 1.2]
} message]} {
    fail "the band picked at ratio $chain_ratio does not reach its rate: $message"
}
set lock_points [list [expr {$chain_vctrl - 0.15}] [expr {$chain_vctrl + 0.15}]]
set chain_stop 15.5e-9
set chain_step 10e-12
set lock_stop 40e-9
set lock_window 18e-9

# one deck a run, so that the three run side by side: sel high at vpre for the delays, then
# sel low at each lock point
proc chain_deck {part} {
    global chain_band chain_trim chain_ratio ratio_bits chain_stop chain_step lock_stop vdd vpre lock_points
    if {$part eq "direct"} {
        set vctrl $vpre
        set sel {vdd}
    } else {
        set vctrl [lindex $lock_points [lsearch {low high} $part]]
        set sel 0
    }
    set lines [deck_head "oscillator, ring and dividers, $part"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {ivco icml vddr vinj}]
    lappend lines "vvctrl vctrl_source 0 $vctrl" "rvctrl vctrl_source vctrl 1k"
    lappend lines {*}[bits b $chain_band 5] {*}[bits t $chain_trim 5] {*}[logic vco_en {vdd}] {*}[logic sel $sel]
    lassign [dict get $ratio_bits $chain_ratio] m0 m1
    lappend lines {*}[logic m0 [expr {$m0 ? $vdd : 0}]] {*}[logic m1 [expr {$m1 ? $vdd : 0}]]
    lappend lines {*}[logic low 0]
    lappend lines [place xvco vco [dict create vddh vddh vdd vdd gnd 0 vctrl vctrl b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 \
        en vco_en ibias ivco outp outp outn outn]]
    lappend lines [place xilfd ilfd [dict create vddr vddr vdd vdd gnd 0 injp outp injn outn vinj vinj \
        t0 t0 t1 t1 t2 t2 t3 t3 t4 t4 en en ph0 ph0 ph1 ph1 ph2 ph2 ph3 ph3 ph4 ph4 ph5 ph5 fbp fbp fbn fbn]]
    lappend lines [place xdiv2 cml_div2 [dict create vddh vddh vdd vdd gnd 0 fip fbp fin fbn vip outp vin outn \
        sel sel ibias icml out half]]
    lappend lines [place xcount tspc_div [dict create vdd vdd gnd 0 clk half m0 m0 m1 m1 rst low out fb]]
    lappend lines [place xpfd pfd [dict create vdd vdd gnd 0 ref low fb fb en low up up upb upb dn dn dnb dnb wide wide]]
    lappend lines {*}[lane_loads]
    foreach {net load} {outp 25f outn 25f fbp 15f fbn 15f half 10f fb 15f vctrl 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    if {$part eq "direct"} {
        set control [list [transient $chain_step $chain_stop] "wrdata chain_direct.txt v(outp)-v(outn) v(half) v(fb)"]
    } else {
        set control [list [transient $chain_step $lock_stop] "wrdata chain_$part.txt v(outp)-v(outn) v(fbp)"]
    }
    return [finish_deck $lines $control]
}

# latest edge of a sorted list at or before t
proc latest_before {list t} {
    set index [lsearch -real -sorted -bisect $list $t]
    if {$index < 0} {
        return ""
    }
    return [lindex $list $index]
}

# delays from each output edge back to the latest input edge of either direction
proc stage_delay {input_edges output_edges} {
    set delays {}
    foreach edge $output_edges {
        set before [latest_before $input_edges $edge]
        if {$before ne ""} {
            lappend delays [expr {$edge - $before}]
        }
    }
    if {[llength $delays] == 0} {
        error "no output edge follows an input edge"
    }
    return [mean $delays]
}

# detector, pump and filter: fb walks through offsets around the reference, one offset a cycle
# The offsets of 50 and 100 ps place three or more within 0.1 ns of the zero-charge point at
# every corner, and those of 0.4 and 0.5 ns resolve the wide threshold to 50 ps.
set walk_offsets {0 0 -0.05 0.05 -0.1 0.1 -0.3 0.3 -0.4 0.4 -0.5 0.5 -0.6 0.6 -0.9 0.9}
set walk_first 20e-9
# each offset's charge is averaged from 0.4 of a period before its edge to this share after it
set walk_charge_end 0.6
# The walk, the ac and the ramp run beside the chain at the pump code of the band picked before
# the chain gives the load factor. They run again if the fitted band's code differs.
if {[catch {
    set walk_code [fit::pump_code $pump_table $chain_ratio $chain_band]
} message]} {
    fail "pump code: $message"
}

proc walk_deck {} {
    global walk_offsets walk_first walk_charge_end period vdd walk_code vpre
    set lines [deck_head "detector, pump and filter"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {icp}]
    lappend lines {*}[bits c $walk_code 4]
    lappend lines {*}[logic pre "pwl(0 $vdd 8n $vdd 8.1n 0)"] {*}[logic pfd_en "pwl(0 0 12n 0 12.1n $vdd)"]
    set edge 100e-12
    set high [expr {$period / 2.0 - $edge}]
    lappend lines "vref_source ref_source 0 pulse(0 $vdd [format %.4e $walk_first] 100p 100p [format %.4e $high] [format %.4e $period])"
    set points "0 0"
    set k 0
    foreach offset $walk_offsets {
        set rise [expr {$walk_first + $k * $period + $offset * 1e-9}]
        set fall [expr {$rise + $edge + $high}]
        append points [format " %.5e 0 %.5e %s %.5e %s %.5e 0" $rise [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}]]
        incr k
    }
    lappend lines "vfb_source fb_source 0 pwl($points)"
    lappend lines "rref_source ref_source ref_in 200" "xref_driver ref ref_in drive 0 sg13g2_buf_2"
    lappend lines "rfb_source fb_source fb_in 200" "xfb_driver fb fb_in drive 0 sg13g2_buf_2"
    lappend lines [place xpfd pfd [dict create vdd vdd gnd 0 ref ref fb fb en pfd_en up up upb upb dn dn dnb dnb wide wide]]
    lappend lines [place xpump charge_pump [dict create vddh vddh vdd vdd gnd 0 up up upb upb dn dn dnb dnb iref icp \
        c0 c0 c1 c1 c2 c2 c3 c3 pre pre vpre vpre vctrl vctrl]]
    lappend lines [place xfilter loop_filter [dict create vctrl vctrl gnd 0]]
    if {![has_port pfd wide]} {
        lappend lines "cwide wide 0 1f" "rwide wide 0 1meg"
    }
    foreach {net load} {up 8f upb 8f dn 8f dnb 8f vctrl 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    lappend lines ".probe i(xfilter,1)"
    # the preset buffer holds vctrl at vpre, and without this guess its operating point failed at slow
    lappend lines ".nodeset v(vctrl)=[format %.4f $vpre]"
    set stop [expr {$walk_first + ([llength $walk_offsets] - 1 + $walk_charge_end + 0.1) * $period}]
    set control [list [transient 20e-12 $stop 50e-12] \
        "wrdata walk.txt xfilter:vctrl#branch v(up) v(dn) v(wide) v(vctrl)"]
    return [finish_deck $lines $control]
}

proc pulse_width {time values start stop} {
    global half_vdd
    set rises [edges $time $values $half_vdd rise $start $stop]
    set falls [edges $time $values $half_vdd fall $start $stop]
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        return 0.0
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls [lsearch -real -sorted -bisect $falls $rise]+1]
    if {$fall eq ""} {
        error "a pulse at $rise s never ends"
    }
    return [expr {$fall - $rise}]
}

# small signal on vctrl: filter, idle pump and oscillator, then the pump in preset
# One bias cell feeds the pump and the oscillator, as in the loop. Five bias cells in one deck,
# one for each pump state, found no operating point at slow or fast.
proc ac_deck {} {
    global walk_code chain_band vdd
    set lines [deck_head "filter, pump and oscillator on vctrl"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {ivco icp}]
    lappend lines {*}[bits c $walk_code 4] {*}[bits b $chain_band 5] {*}[logic vco_en {vdd}]
    lappend lines {*}[logic up 0] {*}[logic upb {vdd}] {*}[logic dn 0] {*}[logic dnb {vdd}] {*}[logic pre 0]
    lappend lines [place xpump charge_pump [dict create vddh vddh vdd vdd gnd 0 up up upb upb dn dn dnb dnb \
        iref icp c0 c0 c1 c1 c2 c2 c3 c3 pre pre vpre vpre vctrl vctrl_pump]]
    lappend lines "vac_pump vctrl_pump 0 dc 1.2 ac 1"
    lappend lines [place xvco vco [dict create vddh vddh vdd vdd gnd 0 vctrl vctrl_vco b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 \
        en vco_en ibias ivco outp outp outn outn]]
    lappend lines "cload_outp outp 0 75f" "cload_outn outn 0 75f" "vac_vco vctrl_vco 0 dc 1.2 ac 1"
    lappend lines [place xfilter loop_filter [dict create vctrl vctrl_filter gnd 0]] "vac_filter vctrl_filter 0 dc 1.2 ac 1"
    set control [list "ac dec 1 1e4 1e8" "let filter_g = -real(i(vac_filter))" "let filter_b = -imag(i(vac_filter))" \
        "let pump_b = -imag(i(vac_pump))" "let vco_b = -imag(i(vac_vco))" \
        "print filter_g > ac_filter_g.txt" "print filter_b > ac_filter_b.txt" "print pump_b > ac_pump_b.txt" \
        "print vco_b > ac_vco_b.txt" "destroy all"]
    lappend control "alter vsource_pre dc=$vdd" "ac dec 1 1e4 1e8" "let pre_g = -real(i(vac_pump))" "print pre_g > ac_pre_g.txt"
    return [finish_deck $lines $control]
}

# pump compliance: vctrl ramped under the pump held up, then held down
# a slow ramp stands in for a dc sweep, which stalls on the bias cell at every point
proc ramp_deck {} {
    global walk_code vdd
    set lines [deck_head "pump compliance"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {icp}]
    lappend lines {*}[bits c $walk_code 4]
    lappend lines {*}[logic up {vdd}] {*}[logic upb 0] {*}[logic dn 0] {*}[logic dnb {vdd}] {*}[logic pre 0]
    lappend lines [place xpump charge_pump [dict create vddh vddh vdd vdd gnd 0 up up upb upb dn dn dnb dnb \
        iref icp c0 c0 c1 c1 c2 c2 c3 c3 pre pre vpre vpre vctrl vctrl]]
    lappend lines "vsweep sweep 0 pwl(0 1.2 10n 1.2 30n 0.2 40n 0.2 440n 2.3)" "vmeter sweep vctrl 0"
    set control [list [transient 1e-9 440e-9] "wrdata pump_up.txt v(sweep) i(vmeter)" "destroy all"]
    lappend control "alter vsource_up dc=0" "alter vsource_upb dc=$vdd" "alter vsource_dn dc=$vdd" "alter vsource_dnb dc=0" \
        [transient 1e-9 440e-9] "wrdata pump_dn.txt v(sweep) i(vmeter)"
    return [finish_deck $lines $control]
}

# one row a decade from 10 kHz: the ac sources measure current out of their positive node,
# so each load's admittance is its negative
set ac_frequencies {1e4 1e5 1e6 1e7 1e8}
proc ac_rows {} {
    global ac_frequencies
    set columns {}
    foreach name {filter_g filter_b pump_b vco_b pre_g} {
        set channel [open [spice::path ac_$name.txt]]
        set text [read $channel]
        close $channel
        set column {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {[^\s,]+} $line]
            if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} continue
            lappend column [measure::number [lindex $fields end] $name]
        }
        if {[llength $column] != [llength $ac_frequencies]} {
            error "ac gives [llength $column] values of $name, expected [llength $ac_frequencies]"
        }
        lappend columns $column
    }
    set rows {}
    for {set k 0} {$k < [llength $ac_frequencies]} {incr k} {
        lappend rows [lmap column $columns {lindex $column $k}]
    }
    return $rows
}

# vctrl where a current first falls below 90% of its value at 1.2 V, going away from 1.2 V
proc compliance {levels currents direction} {
    set index [lsearch -real -sorted -bisect $levels 1.2]
    set reference [lindex $currents $index]
    measure::positive [expr {abs($reference)}] "current at 1.2 V"
    set step [expr {$direction eq "up" ? 1 : -1}]
    for {set k $index} {$k >= 0 && $k < [llength $levels]} {incr k $step} {
        set current [lindex $currents $k]
        if {$current / $reference < 0.9} {
            set previous [expr {$k - $step}]
            set share [expr {(0.9 - [lindex $currents $previous] / $reference) / (($current - [lindex $currents $previous]) / $reference)}]
            return [expr {[lindex $levels $previous] + $share * ([lindex $levels $k] - [lindex $levels $previous])}]
        }
    }
    error "the current holds 90% over the whole sweep"
}

# oscillator lag: vctrl steps at the chain's band, with the loads of the band decks, so that
# the band decks' curve gives the static gain of the same step
proc lag_deck {} {
    global chain_band
    set lines [deck_head "oscillator lag, band $chain_band"]
    lappend lines {*}[logic en {vdd}] [bias_instance] {*}[bias_loads {ivco}]
    lappend lines "vvctrl vctrl_base 0 1.2" "vstep vctrl_source vctrl_base pulse([split::step_pulse])" "rvctrl vctrl_source vctrl 1k"
    lappend lines {*}[bits b $chain_band 5] {*}[logic vco_en {vdd}]
    lappend lines [place xvco vco [dict create vddh vddh vdd vdd gnd 0 vctrl vctrl b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 \
        en vco_en ibias ivco outp outp outn outn]]
    lappend lines "cload_outp outp 0 75f" "cload_outn outn 0 75f"
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    return [finish_deck $lines [split::step_control lag_step.txt]]
}

# the chain's three runs beside the walk, the lag, the ac and the ramp, the longest first
queue_deck "oscillator, ring and dividers" chain_low [chain_deck low]
queue_deck "oscillator, ring and dividers" chain_high [chain_deck high]
queue_deck "detector and pump" walk [walk_deck]
queue_deck "oscillator, ring and dividers" chain_direct [chain_deck direct]
queue_deck "oscillator lag" lag [lag_deck]
queue_deck "pump compliance and vctrl loads" ramp [ramp_deck]
queue_deck "pump compliance and vctrl loads" ac [ac_deck]
if {[catch run_jobs message]} {
    fail $message
}

if {[catch {
    # delays, sel high
    lassign [read_columns chain_direct.txt 3] time oscillator half fb
    set osc_edges [lsort -real [concat [edges $time $oscillator 0.0 rise 5e-9 $chain_stop] \
        [edges $time $oscillator 0.0 fall 5e-9 $chain_stop]]]
    set half_edges [edges $time $half $half_vdd rise 5.5e-9 $chain_stop]
    set fb_edges [edges $time $fb $half_vdd rise 6e-9 $chain_stop]
    set cml_delay [stage_delay $osc_edges $half_edges]
    set tspc_delay [stage_delay $half_edges $fb_edges]
    set div_delay [expr {$cml_delay + $tspc_delay}]

    # ring phase after the oscillator's rising edge, sel low
    set ring_free [lindex $ring_f $chain_trim]
    set detunings {}
    set delays {}
    set outputs {}
    set injected {}
    foreach name {low high} {
        lassign [read_columns chain_$name.txt 2] time oscillator phase
        set f_injected [window_frequency $time $oscillator 0.0 $lock_window $lock_stop 6]
        set f_output [window_frequency $time $phase $half_vdd $lock_window $lock_stop 2]
        if {abs($f_output / ($f_injected / 2.0) - 1.0) > 2e-3} {
            error "the ring runs at [format %.4g $f_output] Hz against [format %.4g [expr {$f_injected / 2.0}]] Hz, not locked"
        }
        set rising [edges $time $oscillator 0.0 rise]
        set taus {}
        foreach edge [edges $time $phase $half_vdd rise $lock_window $lock_stop] {
            set before [latest_before $rising $edge]
            if {$before ne ""} {
                lappend taus [expr {$edge - $before}]
            }
        }
        # keep the delays on one branch when they straddle an injected period
        set injected_period [expr {1.0 / $f_injected}]
        set first [lindex $taus 0]
        set taus [lmap tau $taus {expr {$tau - $first > $injected_period / 2 ? $tau - $injected_period : ($first - $tau > $injected_period / 2 ? $tau + $injected_period : $tau)}}]
        lappend delays [mean $taus]
        lappend detunings [expr {$f_injected / 2.0 - $ring_free}]
        lappend outputs [expr {$f_injected / 2.0}]
        lappend injected $f_injected
    }
    if {abs([lindex $delays 1] - [lindex $delays 0]) > 0.5 / [lindex $injected 0]} {
        set delays [list [lindex $delays 0] [expr {[lindex $delays 1] - ([lindex $delays 1] > [lindex $delays 0] ? 1 : -1) / [lindex $injected 1]}]]
    }
    # the whole delay counts as the ring's phase, which gives the lower, safer pole
    set phases [lmap tau $delays f_output $outputs {expr {2.0 * $fit::pi * $f_output * $tau}}]
    lassign [fit::ring_lock $detunings $phases] ring_pole ring_half_range
    set ring_lock_rel [expr {$ring_half_range / $ring_free}]

    # the real stages against the estimate, at the same band and vctrl
    set light [list [fit::polynomial $chain_curve [lindex $lock_points 0]] [fit::polynomial $chain_curve [lindex $lock_points 1]]]
    set load_factor [mean [list [expr {[lindex $injected 0] / [lindex $light 0]}] [expr {[lindex $injected 1] / [lindex $light 1]}]]]
} message]} {
    fail "oscillator, ring and dividers: $message"
}

# the fitted oscillator with the real load, and the bands and vctrl where each ratio locks
set vco_tables_fit [lmap table $vco_tables_light {lmap f $table {expr {$f * $load_factor}}}]
lassign $vco_tables_fit vco_f06 vco_f12 vco_f18
if {[catch {
    set picks [pick_bands $vco_tables_fit $vpre]
    foreach {ratio n} $ratios {
        set band [dict get $picks $ratio]
        set curve [vco_curve $vco_tables_fit $band]
        set lock_vctrl($ratio) [fit::solve $curve [expr {$n * $f_ref}] 0.3 2.1 1.2]
        set kvco($ratio) [fit::slope $curve $lock_vctrl($ratio)]
        measure::positive $kvco($ratio) "oscillator gain at ratio $ratio"
        set pump_codes($ratio) [fit::pump_code $pump_table $ratio $band]
    }
} message]} {
    fail "lock points: $message"
}

if {$pump_codes($chain_ratio) != $walk_code} {
    puts stderr "model: the fitted band at ratio $chain_ratio takes pump code $pump_codes($chain_ratio), not $walk_code, so the walk, the ac and the ramp run again"
    set walk_code $pump_codes($chain_ratio)
    queue_deck "detector and pump" walk [walk_deck]
    queue_deck "pump compliance and vctrl loads" ramp [ramp_deck]
    queue_deck "pump compliance and vctrl loads" ac [ac_deck]
    if {[catch run_jobs message]} {
        fail $message
    }
}

if {[catch {
    lassign [read_columns walk.txt 5] time current up dn wide vctrl_wave
    set programmed [expr {($walk_code + 1) * 12.5e-6}]
    set offsets {}
    set charges {}
    set k 0
    foreach offset $walk_offsets {
        set edge [expr {$walk_first + $k * $period}]
        set t0 [expr {$edge - 0.4 * $period}]
        set t1 [expr {$edge + $walk_charge_end * $period}]
        if {$k >= 1} {
            set charge [expr {[wave::average $time $current $t0 $t1] * $period}]
            lappend offsets [expr {$offset * 1e-9}]
            lappend charges $charge
            set charge_at($k) $charge
            set up_width($k) [pulse_width $time $up [expr {$edge - 2e-9}] [expr {$edge + 4e-9}]]
            set dn_width($k) [pulse_width $time $dn [expr {$edge - 2e-9}] [expr {$edge + 4e-9}]]
            set wide_next($k) [expr {[wave::at $time $wide [expr {$edge + 0.55 * $period}]] > $half_vdd}]
        }
        incr k
    }
    set pump [fit::pump $offsets $charges $programmed]
    set pump_up [dict get $pump up]
    set pump_dn [dict get $pump dn]
    set pump_offset [dict get $pump offset]
    set pump_gain [fit::worst_gain [list $pump_up $pump_dn]]
    set pump_gain_large [expr {($pump_up + $pump_dn) / 2.0}]
    set pump_small [fit::pump_small $offsets $charges $programmed]
    set pump_gain_small [dict get $pump_small gain]
    set pfd_reset [mean [list $up_width(1) $dn_width(1)]]
    measure::positive $pfd_reset "pulse width at zero offset"

    # wide threshold on each side, midway between the last short and the first long pulse
    set wide_limits {}
    if {[has_port pfd wide]} {
        foreach sign {1 -1} {
            set short 0.0
            set long ""
            set k 0
            foreach offset $walk_offsets {
                if {$k >= 1 && $sign * $offset > 0} {
                    set size [expr {abs($offset) * 1e-9}]
                    if {$wide_next($k)} {
                        if {$long eq "" || $size < $long} {
                            set long $size
                        }
                    } elseif {$size > $short} {
                        set short $size
                    }
                }
                incr k
            }
            if {$long eq ""} {
                error "wide never rises for offsets up to [lindex $walk_offsets end] ns of sign $sign"
            }
            if {$long < $short} {
                error "wide rises at [format %.2g $long] s but not at [format %.2g $short] s of sign $sign"
            }
            # the model samples up or dn that long after its own edge, so the reset pulse counts too
            lappend wide_limits [expr {($short + $long) / 2.0 + $pfd_reset}]
        }
    }
} message]} {
    fail "detector and pump: $message"
}

if {[catch {
    # the meter sits between the ramp and the pump, so the up current flows out of it negative
    foreach side {up dn} sign {-1 1} {
        lassign [read_columns pump_$side.txt 2] ramp_time ramp current
        set levels($side) {}
        set currents($side) {}
        foreach t $ramp_time ramp_level $ramp value $current {
            if {$t > 41e-9 && ([llength $levels($side)] == 0 || $ramp_level > [lindex $levels($side) end])} {
                lappend levels($side) $ramp_level
                lappend currents($side) [expr {$sign * $value}]
            }
        }
    }
    set pump_vhigh [compliance $levels(up) $currents(up) up]
    set pump_vlow [compliance $levels(dn) $currents(dn) down]

    # large-signal curve, a little wider than the 0.4 to 2.0 V that closing reaches at slow
    set pump_curve_v {}
    for {set k 3} {$k <= 22} {incr k} {
        lappend pump_curve_v [expr {$k / 10.0}]
    }
    set pump_curve_up [fit::pump_curve $levels(up) $currents(up) $pump_curve_v]
    set pump_curve_dn [fit::pump_curve $levels(dn) $currents(dn) $pump_curve_v]

    set rows [ac_rows]
    set admittances {}
    foreach index {0 2 4} {
        lassign [lindex $rows $index] real imaginary
        lappend admittances [list $real $imaginary]
    }
    lassign [fit::filter [lmap index {0 2 4} {lindex $ac_frequencies $index}] $admittances] filter_r1 filter_c1 filter_c2_cell
    lassign [lindex $rows 2] - - pump_imaginary vco_imaginary
    set pump_c [expr {$pump_imaginary / (2.0 * $fit::pi * 1e6)}]
    set vco_c [expr {$vco_imaginary / (2.0 * $fit::pi * 1e6)}]
    set pre_conductance [lindex $rows 0 4]
    measure::positive $pre_conductance "preset conductance"
    set pre_r [expr {1.0 / $pre_conductance}]
    measure::positive $pump_c "pump capacitance at vctrl"
    measure::positive $vco_c "oscillator capacitance at vctrl"

    # the top level's wire estimate on vctrl
    set wire_c 0.0
    set top [file join $root ip pll_top.spice]
    if {[file exists $top]} {
        set channel [open $top]
        set text [read $channel]
        close $channel
        if {[regexp -line {^c\S*\s+vctrl\s+gnd\s+(\d+(?:\.\d+)?)f\s*$} $text -> femto]} {
            set wire_c [expr {$femto * 1e-15}]
        }
    }
    set filter_c2 [expr {$filter_c2_cell + $pump_c + $vco_c + $wire_c}]
} message]} {
    fail "pump compliance and vctrl loads: $message"
}

if {[catch {
    set vco_lag [split::step_lag [spice::path lag_step.txt] $chain_curve $vco_c]
} message]} {
    fail "oscillator lag: $message"
}

# fitted parameters: the behavioural pump takes the large-signal fit, L(s) the small-signal one
set unit_current [expr {12.5e-6 * $pump_gain_large}]
set unit_current_small [expr {12.5e-6 * $pump_gain_small}]
set parameters [dict create \
    f_ref $f_ref vco_f06 $vco_f06 vco_f12 $vco_f12 vco_f18 $vco_f18 ring_f $ring_f ring_lock_rel $ring_lock_rel \
    pump_unit_a $unit_current pump_offset_s $pump_offset pump_vlow $pump_vlow pump_vhigh $pump_vhigh \
    pump_curve_v $pump_curve_v pump_curve_up $pump_curve_up pump_curve_dn $pump_curve_dn \
    vpre $vpre pre_r $pre_r pfd_reset_s $pfd_reset filter_r1 $filter_r1 filter_c1 $filter_c1 filter_c2 $filter_c2 \
    div_delay_s $div_delay ok_s $ok_time vco_tau $vco_lag]
if {[llength $wide_limits] == 2} {
    dict set parameters pfd_wide_s [mean $wide_limits]
}

set printed {
    fit_pump_gain_small $pump_gain_small ratio
    fit_pump_offset_small_s [dict get $pump_small offset] s
    fit_pump_gain_large $pump_gain_large ratio
    fit_pump_gain_up $pump_up ratio
    fit_pump_gain_dn $pump_dn ratio
    fit_pump_unit_a $unit_current A
    fit_pump_unit_small_a $unit_current_small A
    fit_pump_offset_s $pump_offset s
    fit_pump_vlow $pump_vlow V
    fit_pump_vhigh $pump_vhigh V
    fit_vpre $vpre V
    fit_pre_r $pre_r Ohm
    fit_pfd_reset_s $pfd_reset s
    fit_filter_r1 $filter_r1 Ohm
    fit_filter_c1 $filter_c1 F
    fit_filter_c2_cell $filter_c2_cell F
    fit_pump_c $pump_c F
    fit_vco_c $vco_c F
    fit_wire_c $wire_c F
    fit_filter_c2 $filter_c2 F
    fit_cml_div2_delay_s $cml_delay s
    fit_tspc_div_delay_s $tspc_delay s
    fit_div_delay_s $div_delay s
    fit_ring_pole_hz $ring_pole Hz
    fit_ring_lock_rel $ring_lock_rel ratio
    fit_vco_load_factor $load_factor ratio
    fit_vco_lag_ns [expr {$vco_lag * 1e9}] ns
    fit_ok_s $ok_time s
}
foreach {name value unit} [subst $printed] {
    puts "$name = [format %.5g $value]"
}
if {[llength $wide_limits] == 2} {
    puts "fit_pfd_wide_up_s = [format %.5g [lindex $wide_limits 0]]"
    puts "fit_pfd_wide_dn_s = [format %.5g [lindex $wide_limits 1]]"
    puts "fit_pfd_wide_s = [format %.5g [dict get $parameters pfd_wide_s]]"
} else {
    puts stderr "model: the pfd has no wide port, so pfd_wide_s is not fitted"
}
for {set code 0} {$code < 32} {incr code} {
    foreach name {f06 f12 f18} {
        puts [format "fit_vco_band%02d_%s_hz = %.5g" $code $name [lindex [set vco_$name] $code]]
    }
}
for {set code 0} {$code < 32} {incr code} {
    puts [format "fit_ring_trim%02d_hz = %.5g" $code [lindex $ring_f $code]]
}
foreach level $pump_curve_v up $pump_curve_up dn $pump_curve_dn {
    set tag [format %02d [expr {round($level * 10)}]]
    puts "fit_pump_up_v$tag = [format %.4f $up]"
    puts "fit_pump_dn_v$tag = [format %.4f $dn]"
}
puts "pump_gain = [format %.4f $pump_gain]"

# open loop at each ratio
set channel [open [spice::path model_parameters.tcl] w]
puts $channel "# written by benches/model.tcl at this corner"
puts $channel [list set parameters $parameters]
close $channel
if {[catch {
    foreach {ratio n} $ratios {
        set band [dict get $picks $ratio]
        set trim [dict get $trims $ratio]
        set icp [expr {($pump_codes($ratio) + 1) * $unit_current_small}]
        set f_output [expr {$n * $f_ref / 2.0}]
        set loop [dict create icp $icp kvco $kvco($ratio) n $n r1 $filter_r1 c1 $filter_c1 c2 $filter_c2 \
            period $period pole [expr {$ring_lock_rel * $f_output}] lag $vco_lag]
        lassign [fit::crossover $loop] crossover margin
        puts "ratio${n}_band = $band"
        puts "ratio${n}_trim = $trim"
        puts "ratio${n}_pump_code = $pump_codes($ratio)"
        puts "ratio${n}_lock_vctrl = [format %.4f $lock_vctrl($ratio)]"
        puts "ratio${n}_kvco_rel = [format %.4f [expr {$kvco($ratio) / ($n * $f_ref)}]]"
        puts "bandwidth_mhz = [format %.4f [expr {$crossover / 1e6}]]"
        puts "phase_margin_deg = [format %.3f $margin]"
    }
} message]} {
    fail "open loop: $message"
}

puts "block_minutes = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"

# cold starts on the fitted model: from vctrl at 0 V at every ratio, and at ratio 0, whose first
# pulse is the longest, from the worst closing error of either sign
# A start that fails leaves every cold_lock_us unprinted, so that the row fails as a missing
# figure while the rows already printed are still judged.
# Every start runs in a process of its own, two at once, the closing errors first since they
# take two runs each.
# The runs end 45 us after reset release in place of 60: a lock at the row's 40 us limit is still
# seen held through a whole 128-cycle lock window (3.4 us), and no start locked later than 30.4 us.
set cold_run_time 45e-6

# first phase error and vctrl's extremes from the detector's enable on, from a run's summary
proc closing_figures {prefix file} {
    set figures [loopmodel::summary $file {closing_error_ps vctrl_low vctrl_high}]
    return [list "${prefix}_first_error_ps = [dict get $figures closing_error_ps]" \
        "${prefix}_vctrl_low_v = [dict get $figures vctrl_low]" "${prefix}_vctrl_high_v = [dict get $figures vctrl_high]"]
}

set cold_lines {}
if {[catch {
    if {![dict exists $parameters pfd_wide_s]} {
        error "no cold start without the detector's wide threshold"
    }
    foreach side {late early} {
        queue_job "closing $side" closing_$side [list loopmodel::closing [spice::path closing_$side] $parameters 0 $side run_time $cold_run_time]
    }
    foreach ratio {0 2 1} {
        queue_job "cold start at ratio $ratio" cold_$ratio [list loopmodel::cold_start [spice::path cold_$ratio] $parameters $ratio run_time $cold_run_time]
    }
    run_jobs
    foreach {ratio n} $ratios {
        set lock_us $job_result(cold_$ratio)
        lappend cold_lines "ratio${n}_cold_lock_us = [format %.3f $lock_us]" "cold_lock_us = [format %.3f $lock_us]"
        lappend cold_lines {*}[closing_figures ratio${n}_cold [file join [spice::path cold_$ratio] cold.summary]]
    }
    foreach side {early late} {
        set lock_us $job_result(closing_$side)
        lappend cold_lines "ratio24_closing_${side}_lock_us = [format %.3f $lock_us]" "cold_lock_us = [format %.3f $lock_us]"
        lappend cold_lines {*}[closing_figures ratio24_closing_$side [file join [spice::path closing_$side] closing.summary]]
    }
} message]} {
    puts stderr "model: cold start: $message"
    set cold_lines {}
}
foreach line $cold_lines {
    puts $line
}

set channel [open [spice::path model_times.txt] w]
foreach name [lsort [array names deck_seconds]] {
    puts $channel [format "%-12s %7.1f s" $name $deck_seconds($name)]
}
puts $channel [format "%-12s %7.1f s" total [expr {([clock milliseconds] - $started) / 1000.0}]]
close $channel
puts "bench_minutes = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
spice::report_processor_time
