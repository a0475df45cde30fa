# decks around ip/pll_top.spice for the loop benches
package require Tcl 8.6
namespace eval pll {
    variable header ""
    variable netlist ""
    variable top_ports {}
    variable top_body ""
    variable f_ref 37.5e6
    variable max_step 14p
    variable nodesets [dict create]

    # the whole deck is numerically fragile: the counter's dynamic nodes have no DC path with the
    # clock high, and the bias core's HBTs stall Newton or the time step at some codes and corners,
    # so every node gets a shunt to ground and a run that stalls is tried again with the next set.
    # KLU comes first: with the shunt every node has a diagonal entry, so it takes the .nodeset
    # lines, and on the ten-cycle deck at slow it gave the same waves to within 15 nV in 18% less
    # processor time; the default solver's sets follow it.
    # The first set skips Newton's direct run (noopiter): from the bias nodesets alone it did not
    # converge in 500 iterations on any loop, spur or drift deck, and dynamic gmin stepping sets
    # every node and state to zero before its first step, so it takes the same path without it.
    variable solvers {
        "rshunt=1e8 gmin=1e-10 itl1=500 noopiter klu"
        "rshunt=1e8 gmin=1e-10 itl1=500"
        "rshunt=1e8 gmin=1e-10 itl1=500 itl4=100"
        "rshunt=1e8 gmin=1e-10 itl1=500 reltol=5e-4"
        "rshunt=1e9 itl1=500"
        "rshunt=1e9 itl1=500 reltol=5e-4"
    }

    # At 16.7, 20 and 25 ps the bias core's xq1 went to a NaN self-heating temperature at a
    # start-up edge (typical, band 23, trim 8) with every solver set, and at 14 and 12.5 ps it did
    # not, so the whole deck runs at 14 ps; a run that stalls all the same is tried again at 10 ps,
    # and later decks start there
    variable fallback_step 10p
    variable stepped_down 0

    # code searches start at the typical corner's codes at ratio 2; the oscillator's frequency
    # rises with its band code and the divider ring's falls with its trim code
    variable start_codes {band 23 trim 7}
    variable rising_codes {band 1 trim 0}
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

# the sign-off loop judges transistors, so behavioural and XSPICE elements are refused
proc pll::require_transistors {file} {
    if {![file readable $file]} {
        error "pll: missing netlist $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] in {* +}} continue
        set first [string tolower [string index $text 0]]
        if {$first in {b e f g h a n}} {
            error "pll: $file line $number holds a behavioural or XSPICE element: $text"
        }
        if {[regexp -nocase {^\.model\s+\S+\s+(d_\w+|\w*hdl\w*)} $text]} {
            error "pll: $file line $number holds an XSPICE model: $text"
        }
        if {[regexp -nocase {^\.osdi\s} $text]} {
            error "pll: $file line $number loads a compiled model: $text"
        }
        if {[regexp -nocase {^\.(include|inc|lib)\s+['"]?([^'"\s]+)} $text -> -> name]} {
            set path [file join [file dirname $file] $name]
            set kit [file normalize $::env(PDK_ROOT)]
            if {[string first $kit/ [file normalize $path]] != 0} {
                pll::require_transistors $path
            }
        }
    }
}

# pump code for a ratio and band from the generated table
proc pll::pump_code {table ratio band} {
    if {![file readable $table]} {
        error "pll: missing pump table $table"
    }
    set channel [open $table]
    set text [read $channel]
    close $channel
    set found ""
    set entries 0
    foreach {-> row_ratio row_band code} [regexp -all -inline {\{2'd(\d), 5'd(\d+)\}: pump_code = 4'd(\d+);} $text] {
        incr entries
        if {$row_ratio == $ratio && $row_band == $band} {
            if {$found ne ""} {
                error "pll: $table gives ratio $ratio band $band twice"
            }
            set found $code
        }
    }
    if {$entries == 0} {
        error "pll: $table holds no pump code entries"
    }
    if {$found eq ""} {
        error "pll: $table has no pump code for ratio $ratio band $band"
    }
    return $found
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

proc pll::nodeset_line {mode} {
    variable nodesets
    if {[dict exists $nodesets $mode] && [llength [dict get $nodesets $mode]] > 0} {
        return ".nodeset [join [dict get $nodesets $mode] { }]"
    }
    return "* no nodesets"
}

proc pll::cells {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# every deck: supplies, codes, lane loads on the phases, the reference driver
proc pll::deck {title band trim pump controls ref_start} {
    variable header
    variable netlist
    variable top_body
    variable f_ref
    set period [expr {1.0 / $f_ref}]
    set lines [list $title ".include $header" ".include $netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"

    # codes, ratio 2 (m1 m0 = 10)
    lappend lines [pll::bits b $band 5] [pll::bits t $trim 5] [pll::bits c $pump 4]
    lappend lines "vm0 m0 0 0" "vm1 m1 0 {vdd}"
    lappend lines "vsource_rst source_rst 0 0" "xdrive_rst rst source_rst drive 0 sg13g2_buf_1"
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
    set mode [expr {[dict get $controls vco_en] eq "0" ? 0 : 1}]
    lappend lines [pll::nodeset_line $mode] ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# short block decks for the preset codes: the oscillator and bias cells at vpre, or the
# divider ring and bias cells with the injection input held at its bias
proc pll::block_deck {kind code} {
    variable header
    variable netlist
    set lines [list "$kind code $code" ".include $header" ".include $netlist" ".include [pll::cells]"]
    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"
    lappend lines "vsource_en source_en 0 {vdd}" "xdrive_en en source_en drive 0 sg13g2_buf_1"
    lappend lines "xbias vddh vdd 0 en ivco icml icp vinj vpre vddr ok bias"
    lappend lines "cw_ivco ivco 0 15f" "cw_icml icml 0 15f" "cw_icp icp 0 15f" "cw_vinj vinj 0 10f" "cw_vpre vpre 0 15f" "cw_vddr vddr 0 20f"

    # bias loads of the cells left out
    lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u" "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u"
    if {$kind eq "band"} {
        lappend lines [pll::bits b $code 5]
        lappend lines "iring vddr 0 0.66m"
        lappend lines "xvco vddh vdd 0 vpre b0 b1 b2 b3 b4 en ivco outp outn vco"

        # wire, divider ring injection and cml_div2 input on each output
        lappend lines "cload_p outp 0 45f" "cload_n outn 0 45f"
        lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    } elseif {$kind eq "trim"} {
        lappend lines [pll::bits t $code 5]
        lappend lines "xvco_diode ivco ivco 0 0 npn13G2 Nx=1"
        lappend lines "vinjection injection_bias 0 {vddh}" "rinjection injection_bias inj 500" "cw_inj inj 0 25f"
        lappend lines "xilfd vddr vdd 0 inj inj vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn ilfd"
        for {set k 0} {$k < 6} {incr k} {
            lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
        }

        # wire and cml_div2 input on each feedback output
        lappend lines "cload_p fbp 0 50f" "cload_n fbn 0 50f"
        lappend lines "ikick inj 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    } else {
        error "pll: unknown code kind $kind"
    }
    lappend lines [pll::nodeset_line 1] ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# frequency of a preset state: the oscillator at vpre, or the free divider ring
proc pll::frequency {kind code} {
    if {$kind eq "band"} {
        set probe "v(outp)-v(outn)"
        set saved "v(outp) v(outn)"
        set level 0.0
        set length 14n
        set step 10p
    } elseif {$kind eq "trim"} {
        set probe "v(fbp)"
        set saved "v(fbp)"
        set level [expr {0.5 * [pll::parameter vdd]}]
        set length 30n
        set step 16.7p
    } else {
        error "pll: unknown code kind $kind"
    }
    set name ${kind}_$code
    set text [pll::block_deck $kind $code]
    append text "\n.control\nsave $saved\ntran 5p $length 0 $step\n"
    append text "wrdata $name.txt $probe\nrusage all\n.endc\n.end\n"
    pll::simulate $name $text
    lassign [measure::read_wave [spice::path $name.txt]] time values
    if {$level != 0.0} {
        set values [lmap value $values {expr {$value - $level}}]
    }
    return [measure::frequency $time $values 6e-9]
}

# run a deck, trying the solver sets in turn while the operating point or the time step stalls;
# a set that stalls at the time step is tried again at the fallback step, which then stays
proc pll::simulate {name text} {
    variable solvers
    variable fallback_step
    variable stepped_down
    set slower [regsub -line {^(tran \S+ \S+ \S+) \S+$} $text "\\1 $fallback_step"]
    set attempts {}
    foreach solver $solvers {
        if {!$stepped_down} {
            lappend attempts [list $solver $text 0]
        }
        if {$slower ne $text} {
            lappend attempts [list $solver $slower 1]
        }
    }
    set attempt 0
    foreach entry $attempts {
        lassign $entry solver deck fallback
        incr attempt
        set deck [string map [list "\nSOLVER\n" "\n.options $solver\n"] $deck]
        if {![catch {spice::run $name $deck} result]} {
            if {$attempt > 1} {
                puts "${name}_attempt = $attempt"
            }
            if {$fallback} {
                set stepped_down 1
                puts "${name}_step_ps = [string trimright $fallback_step p]"
            }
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

# search over a monotonic 5-bit code: each probe is interpolated in log frequency between
# the codes that bracket the target, then the nearer of the two neighbours is taken
proc pll::search {measure target} {
    set measured [dict create]
    foreach code {0 31} {
        dict set measured $code [{*}$measure $code]
    }
    set rising [expr {[dict get $measured 31] > [dict get $measured 0]}]
    set low 0
    set high 31
    set last ""
    set streak 0
    while {$high - $low > 1} {
        set f_low [dict get $measured $low]
        set f_high [dict get $measured $high]

        # a curved code table pulls the probes to one side, so two moves of one side bring a bisection
        set bisect [expr {$streak >= 2}]
        if {$bisect} {
            set probe [expr {($low + $high) / 2}]
        } else {
            set fraction [expr {log($target / $f_low) / log($f_high / $f_low)}]
            set probe [expr {$low + round($fraction * ($high - $low))}]
            set probe [expr {min(max($probe, $low + 1), $high - 1)}]
        }
        set f [{*}$measure $probe]
        dict set measured $probe $f
        set side [expr {($f < $target) == $rising ? "low" : "high"}]
        set streak [expr {$bisect ? 0 : ($side eq $last ? $streak + 1 : 1)}]
        set last $side
        set $side $probe
    }
    return [list [pll::nearer $measured $low $high $target] $measured]
}

# a code search's target, start code and direction
proc pll::check_start {target start rising} {
    measure::positive $target target
    if {![string is integer -strict $start] || $start < 0 || $start > 31} {
        error "pll: start code '$start' is not within 0 to 31"
    }
    if {$rising ni {0 1}} {
        error "pll: rising must be 0 or 1, not '$rising'"
    }
}

# The same nearest code from a start code near the answer, for a table that rises or falls with
# the code as given: one step toward the target, then secant steps in log frequency from the two
# nearest codes until the target is bracketed, then the probes of pll::search inside the bracket.
# From the typical corner's codes this takes two to four runs where pll::search takes four to
# seven. A table that turns out not to be monotonic is refused, since the answer would then
# depend on the start.
proc pll::search_from {measure target start rising} {
    pll::check_start $target $start $rising
    set measured [dict create]
    set low -1
    set high 32
    set probe $start
    set last ""
    set streak 0
    set inside 0
    set bisect 0
    while {1} {
        dict set measured $probe [measure::positive [{*}$measure $probe] "frequency of code $probe"]
        set codes [lsort -integer [dict keys $measured]]
        foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
            set f_a [dict get $measured $a]
            set f_b [dict get $measured $b]
            if {$f_a == $f_b || ($f_b > $f_a) != $rising} {
                error "pll: the code table is not [expr {$rising ? "rising" : "falling"}]: code $a gives $f_a Hz, code $b $f_b Hz"
            }
        }
        if {([dict get $measured $probe] < $target) == $rising} {
            set side low
            set low [expr {max($low, $probe)}]
        } else {
            set side high
            set high [expr {min($high, $probe)}]
        }
        if {$inside} {
            set streak [expr {$bisect ? 0 : ($side eq $last ? $streak + 1 : 1)}]
            set last $side
        }

        # a target beyond an end code, once a second code has shown the table's direction
        if {($low < 0 && $high == 0) || ($high > 31 && $low == 31)} {
            if {[llength $codes] > 1} {
                return [list [expr {$high == 0 ? 0 : 31}] $measured]
            }
            set probe [expr {$probe == 0 ? 1 : 30}]
            continue
        }
        if {$high - $low == 1} {
            break
        }

        # inside a bracket as pll::search probes it
        set inside [expr {$low >= 0 && $high <= 31}]
        if {$inside} {
            set bisect [expr {$streak >= 2}]
            if {$bisect} {
                set probe [expr {($low + $high) / 2}]
            } else {
                set f_low [dict get $measured $low]
                set f_high [dict get $measured $high]
                set fraction [expr {log($target / $f_low) / log($f_high / $f_low)}]
                set probe [expr {min(max($low + round($fraction * ($high - $low)), $low + 1), $high - 1)}]
            }
            continue
        }

        # every code so far on one side: a step, then secant steps toward the target
        set up [expr {$low >= 0}]
        set near [expr {$up ? $low : $high}]
        set others [lsearch -all -inline -not -exact $codes $near]
        if {[llength $others] == 0} {
            set probe [expr {$up ? $near + 1 : $near - 1}]
            continue
        }
        set other [expr {$up ? [lindex $others end] : [lindex $others 0]}]
        set slope [expr {log([dict get $measured $near] / [dict get $measured $other]) / ($near - $other)}]
        set estimate [expr {$near + log($target / [dict get $measured $near]) / $slope}]
        if {$up} {
            set probe [expr {min(max(round($estimate), $near + 1), 31)}]
        } else {
            set probe [expr {max(min(round($estimate), $near - 1), 0)}]
        }
    }
    return [list [pll::nearer $measured $low $high $target] $measured]
}

proc pll::code_search {measure kind target} {
    variable start_codes
    variable rising_codes
    if {![dict exists $start_codes $kind]} {
        error "pll: unknown code kind $kind"
    }
    return [pll::search_from $measure $target [dict get $start_codes $kind] [dict get $rising_codes $kind]]
}

# of two measured codes, the one whose frequency lies nearer the target (the lower on a tie)
proc pll::nearer {measured low high target} {
    if {abs([dict get $measured $high] - $target) < abs([dict get $measured $low] - $target)} {
        return $high
    }
    return $low
}

proc pll::nearest_code {kind target} {
    lassign [pll::search [list pll::frequency $kind] $target] best measured
    foreach code [lsort -integer [dict keys $measured]] {
        puts "${kind}_f$code\_ghz = [format %.4f [expr {[dict get $measured $code] / 1e9}]]"
    }
    return $best
}

proc pll::slice {band trim pump} {
    variable max_step
    set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en 0 pre {{vdd}} sel 0]
    set text [pll::deck "slice of the loop" $band $trim $pump $controls ""]
    append text "\n.control\nsave v(fb)\ntran 5p 70n 0 $max_step\nwrdata slice.txt v(fb)\nrusage all\n.endc\n.end\n"
    return [pll::simulate slice $text]
}

proc pll::edges {name node} {
    lassign [wave::read [spice::path $name.txt] 1] time values
    return [wave::crossings $time $values [expr {0.5 * [pll::parameter vdd]}] rise]
}

# the whole run: preset released and detector enabled 3 ns before the first reference edge,
# then the given number of reference cycles and a little more, so the last edge is inside
proc pll::closed {band trim pump ref_start cycles} {
    variable f_ref
    variable max_step
    set run_time [expr {$ref_start + ($cycles + 0.25) / $f_ref}]
    set release [format %.6e [expr {$ref_start - 3e-9}]]
    set after [format %.6e [expr {$ref_start - 2.9e-9}]]
    set rise "pwl(0 0 $release 0 $after {vdd})"
    set fall "pwl(0 {vdd} $release {vdd} $after 0)"
    set controls [dict create en {{vdd}} vco_en {{vdd}} pfd_en $rise pre $fall sel 0]
    set text [pll::deck "closed loop" $band $trim $pump $controls $ref_start]
    append text "\n.control\nsave v(ref) v(fb) v(outp) v(outn) v(vctrl) vsupply#branch vsupplyh#branch xilfd:vddr#branch v(vddr)\n"
    append text "tran 5p [format %.6e $run_time] 0 $max_step\n"
    append text "wrdata closed.txt v(ref) v(fb) v(outp)-v(outn) v(vctrl) i(vsupply) i(vsupplyh) xilfd:vddr#branch v(vddr)\n"
    append text "rusage all\n.endc\n.end\n"
    return [pll::simulate closed $text]
}

# phase error at the detector over the last ten reference cycles and the ten before them,
# oscillator count and power over the last ten
proc pll::lock_figures {name ratio} {
    lassign [wave::read [spice::path $name.txt] 8] time ref fb osc vctrl i_vdd i_vddh i_ring v_ring
    set half [expr {0.5 * [pll::parameter vdd]}]
    set ref_edges [wave::crossings $time $ref $half rise]
    set fb_edges [wave::crossings $time $fb $half rise]
    set osc_edges [wave::crossings $time $osc 0.0 rise]
    if {[llength $ref_edges] < 21} {
        error "pll: only [llength $ref_edges] reference edges, 21 needed"
    }
    set errors [wave::phase_errors $ref_edges $fb_edges]
    pll::write_errors $name $ref_edges $errors $time $vctrl
    set t1 [lindex $ref_edges end]
    set t0 [lindex $ref_edges end-10]
    set worst [wave::worst [lrange $errors end-9 end]]
    set settle [wave::worst [lrange $errors end-19 end-10]]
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
        settle_error_ps [expr {$settle * 1e12}] \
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

# {reference edge, phase error} pairs of a run, in seconds, from its phase file
proc pll::phase_curve {name} {
    set file [spice::path $name.phase.csv]
    if {![file readable $file]} {
        error "pll: no phase file $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "ref_edge_ns,phase_error_ps,vctrl_v"} {
        error "pll: $file has no phase file heading"
    }
    set curve {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] edge error
        if {![string is double -strict $edge] || ![string is double -strict $error]} {
            error "pll: $file holds '$line'"
        }
        lappend curve [list [expr {$edge * 1e-9}] [expr {$error * 1e-12}]]
    }
    return $curve
}

# the closed loop at N = 32 from preset codes and a start error, as the swap study runs it;
# the pump code comes from the table, or is given
proc pll::loop {options} {
    variable f_ref
    set ratio 32
    set settings [dict merge {start_offset 1.25e-9 cycles 56 pump_table "" pump ""} $options]
    dict with settings {}
    pll::bias_nodesets

    # preset codes by short block decks
    set band [pll::nearest_code band [expr {$ratio * $f_ref}]]
    set trim [pll::nearest_code trim [expr {$ratio * $f_ref / 2.0}]]
    if {$pump eq ""} {
        set pump [pll::pump_code $pump_table 2 $band]
    }
    puts "band_code = $band"
    puts "trim_code = $trim"
    puts "pump_code = $pump"

    # 70 ns slice with the detector off, timed
    set slice_seconds [pll::slice $band $trim $pump]
    set run_time [expr {40e-9 + $cycles / $f_ref}]
    puts "slice_s = $slice_seconds"
    puts "estimate_min = [format %.1f [expr {$slice_seconds * $run_time / 70e-9 / 60.0}]]"

    # reference lands start_offset ahead of a feedback edge after 40 ns, when the oscillator
    # and the dividers run steadily
    set fb_edges [pll::edges slice fb]
    set fb_index [lsearch -real -sorted -bisect $fb_edges 40e-9]
    set fb_edge [lindex $fb_edges [expr {$fb_index + 1}]]
    if {$fb_edge eq ""} {
        error "pll: no feedback edge after 40 ns in the slice"
    }
    set ref_start [expr {$fb_edge - $start_offset}]
    set closed_seconds [pll::closed $band $trim $pump $ref_start $cycles]
    puts "closed_s = $closed_seconds"

    set result [pll::lock_figures closed $ratio]
    return [dict merge $result [dict create band $band trim $trim pump $pump ref_start $ref_start \
        start_offset $start_offset cycles $cycles]]
}

package provide pll 1.0
