# decks around ip/pll_top.spice for the loop benches
package require Tcl 8.6
namespace eval pll {
    variable header ""
    variable netlist ""
    variable top_ports {}
    variable top_body ""
    variable f_ref 37.5e6
    variable nodesets [dict create]

    # the whole deck is numerically fragile: the counter's dynamic nodes have no DC path with the
    # clock high, and the bias core's HBTs stall Newton or the time step at some codes and corners,
    # so every node gets a shunt to ground and a run that stalls is tried again with the next set
    variable solvers {
        "rshunt=1e8 gmin=1e-10 itl1=500"
        "rshunt=1e8 gmin=1e-10 itl1=500 reltol=5e-4"
        "rshunt=1e9 itl1=500"
        "rshunt=1e9 itl1=500 reltol=5e-4"
    }
}

proc pll::setup {header_file netlist_file top_file} {
    variable header
    variable netlist
    variable top_ports
    variable top_body
    foreach file [list $header_file $netlist_file $top_file] {
        if {![file exists $file]} {
            error "pll: missing $file"
        }
    }
    set header [file normalize $header_file]
    set netlist [file normalize $netlist_file]

    # the top level is placed flat so that its block supplies can be probed
    set channel [open $top_file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+pll_top\s+(.*)$} $text -> ports]} {
        error "pll: no .subckt pll_top in $top_file"
    }
    if {![regexp {\n\.subckt\s+pll_top[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "pll: pll_top in $top_file has no .ends"
    }
    set top_ports [regexp -all -inline {\S+} $ports]
    set top_body $body
    foreach needed {ref en vco_en pfd_en pre sel ph0 fb vctrl} {
        if {$needed ni $top_ports} {
            error "pll: pll_top has no port $needed"
        }
    }
}

# the bias core's operating point alone, as nodesets that guide the whole deck's one;
# with the oscillator off its reference pin is held low, which moves the core
proc pll::bias_nodesets {} {
    variable header
    variable netlist
    variable nodesets
    set nodesets [dict create]
    foreach {mode load} {1 "xvco_diode ivco ivco 0 0 npn13G2 Nx=1" 0 "rvco_off ivco 0 1k"} {
        set lines [list "bias operating point" ".include $header" ".include $netlist"]
        lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}"
        lappend lines "xbias vddh vdd 0 vdd ivco icml icp vinj vpre vddr ok bias" $load
        lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u"
        lappend lines "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u" "iring vddr 0 0.66m"
        lappend lines ".options rshunt=1e8 gmin=1e-10" ".control" "op" "print all > bias_op$mode.txt" ".endc" ".end"
        spice::run bias_op$mode [join $lines \n]
        dict set nodesets $mode [pll::read_nodesets [spice::path bias_op$mode.txt]]
    }
}

proc pll::read_nodesets {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result {}
    set outputs 0
    foreach {-> node value} [regexp -all -inline -line {^([A-Za-z0-9_.]+)\s*=\s*(\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "pll: bias operating point gives '$value' for $node"
        }
        if {$node in {ivco icml icp vinj vpre vddr}} {
            incr outputs
        } elseif {[string match xbias.* $node]} {
            lappend result "v($node)=$value"
        }
    }
    if {$outputs != 6} {
        error "pll: the bias operating point gives $outputs of its six outputs"
    }
    return $result
}

proc pll::bits {prefix value width} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        set level [expr {($value >> $k) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$k $prefix$k 0 $level"
    }
    return [join $lines \n]
}

# every deck: supplies, codes, lane loads on the phases, the reference driver
proc pll::deck {title band trim controls ref_start} {
    variable header
    variable netlist
    variable top_body
    variable f_ref
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set period [expr {1.0 / $f_ref}]
    set lines [list $title ".include $header" ".include $netlist" ".include $cells"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"

    # codes: ratio 2 (m1 m0 = 10), pump code 5
    lappend lines [pll::bits b $band 5] [pll::bits t $trim 5] [pll::bits c 5 4]
    lappend lines "vm0 m0 0 0" "vm1 m1 0 {vdd}"
    dict for {name level} $controls {
        lappend lines "vsource_$name source_$name 0 $level"
        lappend lines "xdrive_$name $name source_$name drive 0 sg13g2_buf_1"
    }

    # reference through a kit buffer with a real source impedance
    if {$ref_start eq ""} {
        lappend lines "vrefsource refsource 0 0"
    } else {
        set high [expr {$period / 2.0}]
        lappend lines "vrefsource refsource 0 pulse(0 {vdd} [format %.6e $ref_start] 100p 100p [format %.6e $high] [format %.6e $period])"
    }
    lappend lines "rrefsource refsource refin 200" "xrefdriver ref refin drive 0 sg13g2_buf_2"

    # one lane load on every phase
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }
    # the ring oscillator is symmetric, so a short pull on one output stands for the noise that starts it
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines "* pll_top, placed flat" $top_body
    lappend lines ".probe i(xilfd,1)"
    variable nodesets
    set mode [expr {[dict get $controls vco_en] eq "0" ? 0 : 1}]
    if {[dict exists $nodesets $mode] && [llength [dict get $nodesets $mode]] > 0} {
        lappend lines ".nodeset [join [dict get $nodesets $mode] { }]"
    }
    lappend lines ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# frequency of a preset state: band search at vpre, or the free ring
proc pll::frequency {kind code} {
    if {$kind eq "band"} {
        set band $code
        set trim 16
        set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en 0 pre {{vdd}} sel {{vdd}}]
        set probe "v(outp)-v(outn)"
        set level 0.0
        set length 20n
    } elseif {$kind eq "trim"} {
        set band 16
        set trim $code
        set controls [dict create en {{vdd}} vco_en 0 pfd_en 0 pre {{vdd}} sel 0]
        set probe "v(ph0)"
        set level [expr {0.5 * [pll::parameter vdd]}]
        set length 30n
    } else {
        error "pll: unknown code kind $kind"
    }
    set name ${kind}_$code
    set text [pll::deck "$kind code $code" $band $trim $controls ""]
    append text "\n.control\ntran 5p $length 0 10p\nwrdata $name.txt $probe\nrusage all\n.endc\n.end\n"
    pll::simulate $name $text
    lassign [measure::read_wave [spice::path $name.txt]] time values
    if {$level != 0.0} {
        set values [lmap value $values {expr {$value - $level}}]
    }
    return [measure::frequency $time $values 6e-9]
}

# run a deck, trying the solver sets in turn while the operating point or the time step stalls
proc pll::simulate {name text} {
    variable solvers
    foreach solver $solvers {
        set deck [string map [list "\nSOLVER\n" "\n.options $solver\n"] $text]
        if {![catch {spice::run $name $deck} result]} {
            return $result
        }
        if {![regexp -nocase {transient op failed|operating point could not|timestep too small} $result]} {
            error $result
        }
    }
    error "pll: $name stalls with every solver set: $result"
}

proc pll::parameter {name} {
    variable header
    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "pll: no numeric $name parameter in $header"
    }
    return $value
}

# bisection over a monotonic 5-bit code, then the nearer of the two neighbours
proc pll::search {measure target} {
    set measured [dict create]
    foreach code {0 31} {
        dict set measured $code [{*}$measure $code]
    }
    set rising [expr {[dict get $measured 31] > [dict get $measured 0]}]
    set low 0
    set high 31
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set f [{*}$measure $middle]
        dict set measured $middle $f
        if {($f < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set best $low
    if {abs([dict get $measured $high] - $target) < abs([dict get $measured $low] - $target)} {
        set best $high
    }
    return [list $best $measured]
}

proc pll::nearest_code {kind target} {
    lassign [pll::search [list pll::frequency $kind] $target] best measured
    foreach code [lsort -integer [dict keys $measured]] {
        puts "${kind}_f$code\_ghz = [format %.4f [expr {[dict get $measured $code] / 1e9}]]"
    }
    return $best
}

proc pll::slice {band trim} {
    set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en 0 pre {{vdd}} sel 0]
    set text [pll::deck "slice of the loop" $band $trim $controls ""]
    append text "\n.control\ntran 5p 100n 0 10p\nwrdata slice.txt v(fb)\nrusage all\n.endc\n.end\n"
    return [pll::simulate slice $text]
}

proc pll::edges {name node} {
    lassign [wave::read [spice::path $name.txt] 1] time values
    return [wave::crossings $time $values [expr {0.5 * [pll::parameter vdd]}] rise]
}

# the whole run: preset released and detector enabled 3 ns before the first reference edge
proc pll::closed {band trim ref_start run_time} {
    set release [format %.6e [expr {$ref_start - 3e-9}]]
    set after [format %.6e [expr {$ref_start - 2.9e-9}]]
    set rise "pwl(0 0 $release 0 $after {vdd})"
    set fall "pwl(0 {vdd} $release {vdd} $after 0)"
    set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en $rise pre $fall sel 0]
    set text [pll::deck "closed loop" $band $trim $controls $ref_start]
    append text "\n.control\ntran 5p [format %.6e $run_time] 0 10p\n"
    append text "wrdata closed.txt v(ref) v(fb) v(outp)-v(outn) v(vctrl) i(vsupply) i(vsupplyh) xilfd:vddr#branch v(vddr)\n"
    append text "rusage all\n.endc\n.end\n"
    return [pll::simulate closed $text]
}

# phase error at the detector, oscillator count and power over the last ten reference cycles
proc pll::lock_figures {name ratio} {
    lassign [wave::read [spice::path $name.txt] 8] time ref fb osc vctrl i_vdd i_vddh i_ring v_ring
    set half [expr {0.5 * [pll::parameter vdd]}]
    set ref_edges [wave::crossings $time $ref $half rise]
    set fb_edges [wave::crossings $time $fb $half rise]
    set osc_edges [wave::crossings $time $osc 0.0 rise]
    if {[llength $ref_edges] < 12} {
        error "pll: only [llength $ref_edges] reference edges"
    }
    set errors [wave::phase_errors $ref_edges $fb_edges]
    pll::write_errors $name $ref_edges $errors $time $vctrl
    set t1 [lindex $ref_edges end]
    set t0 [lindex $ref_edges end-10]
    set worst [wave::worst [lrange $errors end-9 end]]
    set cycles [wave::cycles $osc_edges $t0 $t1]
    set vdd_level [pll::parameter vdd]
    set vddh_level [pll::parameter vddh]
    set power [expr {-($vdd_level * [wave::average $time $i_vdd $t0 $t1] + $vddh_level * [wave::average $time $i_vddh $t0 $t1])}]
    set products {}
    foreach i $i_ring v $v_ring {
        lappend products [expr {$i * $v}]
    }
    set ring_power [wave::average $time $products $t0 $t1]
    return [dict create \
        lock_error_ps [expr {$worst * 1e12}] \
        count_error [expr {abs($cycles - 10 * $ratio)}] \
        start_error_ps [expr {abs([lindex $errors 0]) * 1e12}] \
        power_mw [expr {$power * 1e3}] \
        ilfd_ring_mw [expr {$ring_power * 1e3}]]
}


proc pll::write_errors {name edges errors time vctrl} {
    set channel [open [spice::path $name.phase.csv] w]
    puts $channel "ref_edge_ns,phase_error_ps,vctrl_v"
    foreach edge $edges error $errors {
        set level [wave::at $time $vctrl $edge]
        puts $channel "[format %.4f [expr {$edge * 1e9}]],[format %.2f [expr {$error * 1e12}]],[format %.5f $level]"
    }
    close $channel
}

package provide pll 1.0
