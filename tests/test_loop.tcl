#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pll.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases loop]

# transistors only
check "a netlist of kit devices and passives is accepted" {
    pll::require_transistors [file join $cases transistors.spice]
    expr 1
}
foreach {stub kind} {b_source B e_source E f_source F g_source G h_source H a_device A n_device N} {
    fails "an element of kind $kind is refused" "line \\d+ holds a behavioural or XSPICE element" {
        pll::require_transistors [file join $cases $stub.spice]
    }
}
fails "a netlist with a digital model is refused" {line 3 holds an XSPICE model: \.model latch d_dlatch} {
    pll::require_transistors [file join $cases d_model.spice]
}
fails "a behavioural element in an included file is refused" {g_source.spice line 2} {
    pll::require_transistors [file join $cases nested.spice]
}
fails "a missing netlist is refused" {missing netlist} {
    pll::require_transistors [file join $cases no_such_netlist.spice]
}
check "the loop bench refuses a behavioural netlist before any simulation" {
    set folder [file join $root build tests loop]
    file delete -force $folder
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases transistors.spice]
    set env(SIGNOFF_NETLIST) [file join $cases e_source.spice]
    set env(SIGNOFF_DIR) $folder
    set refused [catch {exec tclsh [file join $root benches loop.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    expr {$refused && [regexp {behavioural or XSPICE element} $output] && ![file exists $folder]}
}

# pump table
set table [file join $cases pump_table.svh]
check "ratio 2 at band 20 takes code 10" {
    expr {[pll::pump_code $table 2 20] == 10}
}
check "the ratio and band are not swapped or shared" {
    expr {[pll::pump_code $table 1 20] == 7 && [pll::pump_code $table 2 19] == 9 && [pll::pump_code $table 2 21] == 11}
}
fails "a band the table lacks is refused" {no pump code for ratio 2 band 25} {pll::pump_code $table 2 25}
fails "a table without entries is refused" {no pump code entries} {pll::pump_code [file join $cases pump_table_empty.svh] 2 20}
fails "a missing table is refused" {missing pump table} {pll::pump_code [file join $cases no_such_table.svh] 2 20}

# model against transistors
set measured {}
set offset {}
set time_shifted {}
for {set k 0} {$k < 40} {incr k} {
    set t [expr {$k / 37.5e6}]
    set error [expr {2.5e-9 * exp(-$k / 8.0) * cos($k / 5.0)}]
    lappend measured [list $t $error]
    lappend offset [list $t [expr {$error + 0.25e-9}]]
}
set one_late $measured
lset one_late 17 1 [expr {[lindex $measured 17 1] - 0.5e-9}]
check "equal step responses differ by 0%" {
    expr {[pll::step_error $measured $measured 2.5e-9] == 0.0}
}
check "a constant offset of 10% of the start gives 10%" {
    expr {abs([pll::step_error $measured $offset 2.5e-9] - 10.0) < 1e-9
        && abs([pll::step_error $offset $measured -2.5e-9] - 10.0) < 1e-9}
}
check "one edge 0.5 ns apart in 2.5 ns gives 20%, in either order" {
    expr {abs([pll::step_error $measured $one_late 2.5e-9] - 20.0) < 1e-9
        && abs([pll::step_error $one_late $measured 2.5e-9] - 20.0) < 1e-9}
}
fails "step responses of unequal length are refused" {unequal length, 40 against 39} {
    pll::step_error $measured [lrange $measured 0 end-1] 2.5e-9
}
fails "a zero start error is refused" {nonzero number} {pll::step_error $measured $measured 0}
fails "a garbled step response is refused" {holds} {
    pll::step_error $measured [lreplace $measured 3 3 {1e-7 x}] 2.5e-9
}

# circuits that share an operating point
set trim_deck "trim code 7\n.include header.spice\nvsupply vdd 0 {vdd}\nvt0 t0 0 {vdd}\nvt1 t1 0 0
xilfd vddr vdd 0 inj inj vinj t0 t1 ilfd\ncload_p fbp 0 50f\nikick inj 0 pulse(0 0.5m 0 20p 20p 100p 1)
.nodeset v(xbias.a)=0.7\n.options method=trap\nSOLVER\n.control\nsave v(fbp)\ntran 5p 30n 0 16.7p
wrdata trim_7.txt v(fbp)\n.endc\n.end"
set other_codes [string map {"vt0 t0 0 {vdd}" "vt0 t0 0 0" "vt1 t1 0 0" "vt1 t1 0 {vdd}" "trim code 7" "trim code 24"
    "tran 5p 30n" "tran 5p 40n" "pulse(0 0.5m" "pulse(0 0.7m" "v(xbias.a)=0.7" "v(xbias.a)=0.8"} $trim_deck]
check "decks that differ in title, codes, source levels, nodesets and analysis share a circuit" {
    expr {[pll::circuit $trim_deck] eq [pll::circuit $other_codes]}
}
check "a changed load, a moved source or another header is another circuit" {
    set circuit [pll::circuit $trim_deck]
    expr {[pll::circuit [string map {50f 45f} $trim_deck]] ne $circuit
        && [pll::circuit [string map {"vt1 t1 0" "vt1 t0 0"} $trim_deck]] ne $circuit
        && [pll::circuit [string map {header.spice header_slow.spice} $trim_deck]] ne $circuit}
}
check "a deck's own options belong to its circuit" {
    expr {[pll::circuit [string map {method=trap method=gear} $trim_deck]] ne [pll::circuit $trim_deck]}
}
check "sources to ground and .ic nodes are the deck's own, other nodes are not" {
    set fixed [pll::fixed_nodes "title\nvsupply vdd 0 1.2\nvflip 0 neg 1\nvfloat a b 0\nr1 vdd x 1k\n.ic v(vctrl)=1.1 v(xfilter.c1_top)=1.1"]
    expr {[lsort $fixed] eq [lsort {vdd neg vctrl xfilter.c1_top}]}
}
check "a written point gives every node voltage and its time" {
    lassign [pll::read_point [file join $cases point_good.txt]] time point
    expr {$time == 5e-13 && [dict size $point] == 5 && [dict get $point xilfd.xring.n1] == -3.5e-07
        && [dict get $point fbp] == 0.61234}
}
fails "a point with a voltage that is not a number is refused" {holds '\.ic v\(fbp\) = nan'} {
    pll::read_point [file join $cases point_nan.txt]
}
fails "a point without its time is refused" {gives no simulation time} {
    pll::read_point [file join $cases point_untimed.txt]
}
fails "a missing point file is refused" {no operating point file} {
    pll::read_point [file join $cases no_such_point.txt]
}
check "the capture stops after the last transient's first step and writes the nodes" {
    set deck "t\nr1 a 0 1k\n.control\ntran 1p 1n\nalter r1 2k\ntran 5p 30n 0 16.7p\nwrdata x.txt v(a)\n.endc\n.end"
    set lines [split [pll::capture $deck trim_7] \n]
    set at [lsearch -exact $lines "tran 5p 30n 0 16.7p"]
    expr {[lindex $lines $at-1] eq "stop after 2" && [lindex $lines $at+1] eq "wrnodev trim_7.point"
        && [lindex $lines $at+2] eq "resume" && [lsearch -all $lines "stop after 2"] == $at-1}
}
check "a deck with an analysis after its last transient, or without one, is left alone" {
    set after "t\nr1 a 0 1k\n.control\ntran 1p 1n\nac lin 2 1meg 2meg\n.endc\n.end"
    set none "t\nr1 a 0 1k\n.control\nop\nprint all\n.endc\n.end"
    expr {[pll::capture $after x] eq $after && [pll::capture $none x] eq $none}
}
check "a transient whose first step is 100 ps is left alone, one of 5 ps is not" {
    set long "t\nr1 a 0 1k\n.control\ntran 1000p 2000000p 0 1000p\n.endc\n.end"
    set edge "t\nr1 a 0 1k\n.control\ntran 50p 2u\n.endc\n.end"
    expr {[pll::capture $long x] eq $long && [pll::capture $edge x] ne $edge}
}
check "SPICE numbers with scale factors" {
    set pairs {16.7p 16.7e-12 30n 30e-9 1meg 1e6 2.5e-9 2.5e-9 5ps 5e-12 3m 3e-3}
    expr {[llength [lmap {text value} $pairs {if {abs([pll::spice_number $text] / $value - 1.0) < 1e-12} continue; set text}]] == 0}
}
fails "a garbled number is refused" {'1x5p' is not a number} {pll::spice_number 1x5p}
check "a deck from a point keeps no nodeset of its own and none on a node that it holds" {
    lassign [pll::read_point [file join $cases point_good.txt]] time point
    set deck [pll::warm_deck $trim_deck $point "rshunt=1e8 gmin=1e-10 noopiter klu"]
    expr {![string match "*v(xbias.a)=0.7\n*" $deck] && [string match "*v(xbias.a)=0.728499 *" $deck]
        && ![string match "*v(vdd)=*" $deck] && [string match "*v(xilfd.xring.n1)=-3.5e-07*" $deck]
        && [string match "*\n.options rshunt=1e8 gmin=1e-10 klu itl1=50\n*" $deck] && [string match "*\n.control\noptran 1 0 0 0 0 0\n*" $deck]
        && ![string match "*SOLVER*" $deck] && ![string match "*noopiter*" $deck]}
}

# solver retries, with ngspice stood in for by a stub
set spice::folder [file join $root build tests loop_points]
file delete -force $spice::folder
file mkdir $spice::folder
rename spice::run spice::real_run
proc spice::run {name deck} {
    lappend ::decks $deck
    if {[string match *itl4=100* $deck] && $::stall_until eq "itl4"} {
        return 1.0
    }
    if {[regexp {tran 5p 90n 0 10p} $deck] && $::stall_until eq "fallback"} {
        return 2.0
    }
    error $::stall_message
}
set stall_message "spice: x: doAnalyses: TRAN:  Timestep too small; time = 6.35e-09"
set slice_deck "slice\n.options method=trap\nSOLVER\n.control\ntran 5p 90n 0 16.7p\n.endc\n.end"
set decks {}
set stall_until itl4
check "a stalled run is tried at 10 ps, then with the next solver set" {
    expr {[pll::simulate slice $slice_deck] == 1.0 && [llength $decks] == 5
        && [string match "*tran 5p 90n 0 10p*" [lindex $decks 1]] && !$pll::stepped_down}
}
check "the first attempt takes KLU and the next set the default solver" {
    expr {[string match "*\n.options rshunt=1e8 gmin=1e-10 noopiter klu\n*" [lindex $decks 0]]
        && ![string match "*klu*" [lindex $decks 2]]}
}
set decks {}
set stall_until fallback
check "a run that goes through at 10 ps keeps that step for the next decks" {
    expr {[pll::simulate slice $slice_deck] == 2.0 && [llength $decks] == 2 && $pll::stepped_down
        && [pll::simulate slice $slice_deck] == 2.0 && [llength $decks] == 3}
}
set pll::stepped_down 0
set decks {}
set stall_until never
fails "a deck that stalls every time is refused" {stalls with every solver set} {pll::simulate slice $slice_deck}
check "after trying every set at both steps" {
    expr {[llength $decks] == 2 * [llength $pll::solvers]}
}
set stall_message "spice: x: unknown subckt"
set decks {}
fails "an error other than a stall is not tried again" {unknown subckt} {pll::simulate slice $slice_deck}
check "and stops at the first attempt" {
    expr {[llength $decks] == 1}
}

# stored points, with a stub that writes the point of a capture and fails a start from one on request
proc spice::run {name deck} {
    lappend ::decks $deck
    if {[string match "*wrnodev $name.point*" $deck]} {
        file copy -force [file join $::cases point_good.txt] [spice::path $name.point]
    }
    if {[string match "*optran 1 0 0 0 0 0*" $deck] && $::warm_fails} {
        error "spice: $name: Transient op failed"
    }
    return 3.0
}
set pll::stepped_down 0
set warm_fails 0
set decks {}
check "the first deck of a circuit runs on the first set and keeps its point" {
    pll::simulate trim_7 $trim_deck
    expr {[llength $decks] == 1 && [string match "*noopiter*" [lindex $decks 0]]
        && [dict size [pll::stored_point [pll::circuit $trim_deck]]] == 5}
}
check "the next deck of the circuit starts from that point, once" {
    set decks {}
    pll::simulate trim_24 $other_codes
    set deck [lindex $decks 0]
    expr {[llength $decks] == 1 && [string match "*v(fbp)=0.61234*" $deck] && [string match "*optran 1 0 0 0 0 0*" $deck]
        && ![string match "*wrnodev*" $deck] && [string match "*vt1 t1 0 {vdd}*" $deck]}
}
check "a deck of another circuit does not take it" {
    set decks {}
    pll::simulate trim_load [string map {50f 45f} $trim_deck]
    expr {[llength $decks] == 1 && ![string match "*optran 1 0 0 0 0 0*" [lindex $decks 0]]}
}
check "a start from the point that fails runs again on the solver sets" {
    set decks {}
    set warm_fails 1
    pll::simulate trim_25 $other_codes
    set warm_fails 0
    expr {[llength $decks] == 2 && [string match "*optran 1 0 0 0 0 0*" [lindex $decks 0]]
        && [string match "*noopiter klu*" [lindex $decks 1]] && [string match "*v(xbias.a)=0.8*" [lindex $decks 1]]}
}
check "after that failure the circuit runs on the solver sets alone and keeps no new point" {
    set decks {}
    pll::simulate trim_27 $other_codes
    expr {[llength $decks] == 1 && ![string match "*optran 1 0 0 0 0 0*" [lindex $decks 0]]
        && [dict size [pll::stored_point [pll::circuit $trim_deck]]] == 0}
}
file delete -force [spice::path points]
pll::simulate trim_7 $trim_deck
check "a deck that sets noopiter itself is neither started from a point nor captured" {
    set decks {}
    pll::simulate trim_26 [string map {".options method=trap" ".options method=trap\n.options noopiter klu"} $other_codes]
    expr {[llength $decks] == 1 && ![string match "*optran 1 0 0 0 0 0*" [lindex $decks 0]]
        && ![string match "*wrnodev*" [lindex $decks 0]]}
}
check "two circuits of one checksum do not share a point" {
    set path [pll::point_path [pll::circuit $trim_deck]]
    set channel [open $path.circuit w]
    puts -nonewline $channel "another circuit"
    close $channel
    expr {[dict size [pll::stored_point [pll::circuit $trim_deck]]] == 0}
}
check "a point taken later than the first step is not kept" {
    set decks {}
    rename spice::run spice::stub_run
    proc spice::run {name deck} {
        lappend ::decks $deck
        file copy -force [file join $::cases point_late.txt] [spice::path $name.point]
        return 3.0
    }
    file delete -force [spice::path points]
    pll::simulate trim_8 $trim_deck
    rename spice::run {}
    rename spice::stub_run spice::run
    expr {[dict size [pll::stored_point [pll::circuit $trim_deck]]] == 0}
}
rename spice::run {}
rename spice::real_run spice::run
check "a bench's folder starts without stored points" {
    set saved $spice::folder
    file mkdir [file join $saved points]
    spice::init $saved
    expr {![file exists [file join $saved points]]}
}

finish
