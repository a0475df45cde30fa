# decks and measurements of the divider ring benches
package require Tcl 8.6
set ring_library [file normalize [info script]]
source [file join [file dirname $ring_library] spice.tcl]
source [file join [file dirname $ring_library] measure.tcl]
source [file join [file dirname $ring_library] pll.tcl]
source [file join [file dirname $ring_library] split.tcl]

namespace eval ring {
    variable library $::ring_library
    variable root [file dirname [file dirname [file dirname $::ring_library]]]
    variable includes {}
    variable ports [dict create]
    variable harness [file join $root build trim obj trim_search]

    # 12.5 ps as in the drift bench: at 16.7 ps cml_div2's HBTs stall at start-up
    variable max_step 12.5p

    # a window holds three or four ring edges, so the ratio is only good to a few percent; the
    # phase spread catches a slow slip
    variable slip_limit 0.05
    variable ratio_tolerance 0.03
    variable minimum_edges 3
    variable cores [spice::lanes]

    # runs that may wait, taken into a batch that leaves a core idle; names of runs done
    variable spare {}
    variable done [dict create]

    # trim codes whose feedback tap missed edges against the ring core, with both counts
    variable dropped [dict create]

    # The oscillator deck puts 36 fF on each output for the ring's injection input and cml_div2's
    # input. With it, codes 0 and 31 at 0.5, 1.1 and 2.3 V ran within 0.05% of the whole deck at
    # every corner, while 20 fF ran up to 0.3% slow.
    variable stand_in 36f
    variable ring_current 0.66m

    # the disabled oscillator on the free decks: its 0.6 kOhm loads and the collectors of its output
    # pair on outp and outn, with its own wire, and its mirror switch on ivco, whose gate the enable's
    # level shifter holds at vddh
    variable resting {
        "xrest_p vddh outp 0 rppd w=2u l=4.36u"
        "xrest_n vddh outn 0 rppd w=2u l=4.36u"
        "xrest_pair_p outp vddh vddh 0 npn13G2 Nx=2"
        "xrest_pair_n outn vddh vddh 0 npn13G2 Nx=2"
        "cw_rest_p outp 0 15f"
        "cw_rest_n outn 0 15f"
        "xrest_mirror ivco vddh 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
    }
}

# the corner's netlist, and the project's schematics of the cells it lacks where that is allowed
# a command bench's start: the run folder, the transistor netlist and the corner's decks
proc ring::start {} {
    spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
    spice::init $::env(SIGNOFF_DIR)
    pll::require_transistors $::env(SIGNOFF_NETLIST)
    ring::setup $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
}

proc ring::setup {header netlist {borrowed {}} {cells {ilfd bias vco cml_div2}}} {
    variable root
    variable includes
    variable ports
    pll::setup $header $netlist [file join $root ip pll_top.spice]
    set includes [list $netlist]
    set ports [dict create]
    ring::read_ports $netlist
    foreach cell $cells {
        if {[dict exists $ports $cell]} continue
        if {$cell ni $borrowed} {
            error "ring: the netlist holds no .subckt $cell"
        }
        set file [file join $root ip $cell.spice]
        lappend includes $file
        ring::read_ports $file
    }
}

proc ring::read_ports {file} {
    variable ports
    if {![file readable $file]} {
        error "ring: missing netlist $file"
    }
    set channel [open $file]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach {-> cell names} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)\s+(.*)$} $text] {
        set list {}
        foreach port [regexp -all -inline {\S+} $names] {
            if {[string match *=* $port]} break
            lappend list [string tolower $port]
        }
        dict set ports [string tolower $cell] $list
    }
}

# instance line from the cell's own port names, so that an extracted cell with its ports in
# another order still connects
proc ring::instance {name cell nets} {
    variable ports
    if {![dict exists $ports $cell]} {
        error "ring: no .subckt $cell"
    }
    set line [list $name]
    foreach port [dict get $ports $cell] {
        if {![dict exists $nets $port]} {
            error "ring: no net for port $port of $cell"
        }
        lappend line [dict get $nets $port]
    }
    lappend line $cell
    return [join $line]
}

# piecewise-linear source text from {time value} pairs, or a constant
proc ring::source_value {levels} {
    if {[llength $levels] == 1} {
        return [measure::number $levels level]
    }
    if {[llength $levels] % 2 != 0} {
        error "ring: a level list needs time and value pairs, not '$levels'"
    }
    set points {}
    foreach {time value} $levels {
        lappend points [format %.6e [measure::number $time time]] [format %.5f [measure::number $value level]]
    }
    return "pwl([join $points])"
}

# title, the corner's header, the netlists and the kit's standard cells
proc ring::head {title} {
    variable includes
    set lines [list $title ".include $pll::header"]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines ".include [pll::cells]"
    return $lines
}

# The kit draws each device's mismatch in the order the instances are expanded, so every ring deck
# places the ring first and the bias cell next: a sample then has the same ring and bias cell in
# each run of a bench.
proc ring::ring_cells {} {
    set common {vddh vddh vdd vdd gnd 0}
    set ring_nets [dict merge $common {vddr vddr injp outp injn outn vinj vinj en en fbp fbp fbn fbn}]
    for {set k 0} {$k < 6} {incr k} {
        dict set ring_nets ph$k ph$k
    }
    for {set k 0} {$k < 5} {incr k} {
        dict set ring_nets t$k t$k
    }
    return [list [ring::instance xilfd ilfd $ring_nets] \
        [ring::instance xbias bias [dict merge $common {en en ivco ivco icml icml icp icp vinj vinj vpre vpre vddr vddr ok ok}]]]
}

# cml_div2 on the feedback pair and a lane load on every phase
proc ring::next_stages {} {
    set nets {vddh vddh vdd vdd gnd 0 fip fbp fin fbn vip outp vin outn sel sel ibias icml out half}
    set lines [list [ring::instance xdiv2 cml_div2 $nets]]
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xlane$k lane_out$k ph$k lane 0 sg13g2_buf_4" "clane$k ph$k 0 50f" "clane_out$k lane_out$k 0 20f"
    }
    return $lines
}

# supplies, and controls through kit buffers
proc ring::controls {levels} {
    set lines [list "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vlane lane 0 {vdd}" "vdriver drive 0 {vdd}"]
    foreach {name level} $levels {
        lappend lines "vsource_$name source_$name 0 $level" "xdrive_$name $name source_$name drive 0 sg13g2_buf_1"
    }
    return $lines
}

# the ring with the bias cell, the oscillator, cml_div2 on the feedback pair and a lane load on
# every phase; settings: trim, band, vco_on, vctrl
proc ring::deck {title settings} {
    dict with settings {}
    set lines [ring::head $title]
    lappend lines {*}[ring::ring_cells]
    lappend lines [ring::instance xvco vco {vddh vddh vdd vdd gnd 0 vctrl vctrl en vco_en ibias ivco outp outp outn outn b0 b0 b1 b1 b2 b2 b3 b3 b4 b4}]
    lappend lines {*}[ring::next_stages]
    lappend lines {*}[ring::controls [list en "{vdd}" vco_en [expr {$vco_on ? "{vdd}" : 0}] sel 0]]
    lappend lines [pll::bits t $trim 5] [pll::bits b $band 5]

    # vctrl from a low impedance, so that a step settles within a ring cycle
    lappend lines "vcontrol control 0 [ring::source_value $vctrl]" "rcontrol control vctrl 1k"

    # pump bias, the counter's clock input and wire between blocks
    lappend lines "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u" "ccounter half 0 5f"
    foreach {net load} {outp 25f outn 25f fbp 15f fbn 15f half 10f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }

    # the oscillator is symmetric, so a short pull on one output starts it, or the ring through
    # the injection coupling while the oscillator is off
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# the free-running ring without the oscillator. What the disabled oscillator puts on the nets it
# shares with the ring stays: its output loads to vddh on outp and outn, and on ivco the switch
# that holds its mirror input low.
proc ring::free_deck {title trim} {
    variable resting
    set lines [ring::head $title]
    lappend lines {*}[ring::ring_cells]
    lappend lines {*}$resting
    lappend lines {*}[ring::next_stages]
    lappend lines {*}[ring::controls [list en "{vdd}" sel 0]]
    lappend lines [pll::bits t $trim 5]

    # pump bias, the counter's clock input and wire between blocks
    lappend lines "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u" "ccounter half 0 5f"
    foreach {net load} {outp 25f outn 25f fbp 15f fbn 15f half 10f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }

    # a short pull starts the ring through the injection coupling
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# the bias and oscillator cells alone, with loads for the cells left out: the ring's injection
# input and cml_div2's input on each output, the ring's current from vddr and cml_div2's mirror on
# icml. An iteration costs about a quarter of one of the ring decks.
proc ring::oscillator_deck {title band vctrl} {
    variable stand_in
    variable ring_current
    set lines [ring::head $title]
    set common {vddh vddh vdd vdd gnd 0}
    lappend lines [ring::instance xbias bias [dict merge $common {en en ivco ivco icml icml icp icp vinj vinj vpre vpre vddr vddr ok ok}]]
    lappend lines [ring::instance xvco vco [dict merge $common {vctrl vctrl en vco_en ibias ivco outp outp outn outn b0 b0 b1 b1 b2 b2 b3 b3 b4 b4}]]

    lappend lines "vsupply vdd 0 {vdd}" "vsupplyh vddh 0 {vddh}" "vdriver drive 0 {vdd}"
    foreach name {en vco_en} {
        lappend lines "vsource_$name source_$name 0 {vdd}" "xdrive_$name $name source_$name drive 0 sg13g2_buf_1"
    }
    lappend lines [pll::bits b $band 5]
    lappend lines "vcontrol control 0 [ring::source_value $vctrl]" "rcontrol control vctrl 1k"

    # cells left out
    lappend lines "cring_p outp 0 $stand_in" "cring_n outn 0 $stand_in" "iring vddr 0 $ring_current"
    lappend lines "xcml_diode icml icml 0 0 sg13_hv_nmos w=20u l=1u" "xpump_diode icp icp 0 0 sg13_hv_nmos w=4u l=1u"
    foreach {net load} {outp 25f outn 25f vctrl 20f ivco 15f icml 15f icp 15f vinj 10f vpre 15f vddr 20f} {
        lappend lines "cw_$net $net 0 $load"
    }
    lappend lines "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"
    lappend lines ".options method=trap" "SOLVER"
    return [join $lines \n]
}

# KLU solves these decks about 15% faster than the default solver, with the same waves to within
# 15 nV (free ring at trim 8, typical corner); the decks hold no .ic or .nodeset, which KLU refuses
proc ring::transient {text name length probes} {
    variable max_step
    append text "\n.options noopiter klu\n.control\ntran 5p [format %.4g $length] 0 $max_step\n"
    append text "wrdata $name.txt [join $probes]\nrusage all\n.endc\n.end\n"
    return $text
}

# decks in parallel, at most cores at once, each in its own tclsh through pll::simulate; a batch
# with a core left over takes a spare run
proc ring::simulate_all {runs} {
    variable cores
    variable library
    variable spare
    variable done
    set pending $runs
    set errors {}
    while {[llength $pending] > 0} {
        set batch [lrange $pending 0 [expr {$cores - 1}]]
        set pending [lrange $pending $cores end]
        while {[llength $batch] < $cores && [llength $spare] > 0} {
            lappend batch [lindex $spare 0]
            set spare [lrange $spare 1 end]
        }
        set channels {}
        foreach {name text} [concat {*}$batch] {
            set channel [open [spice::path $name.deck] w]
            puts $channel $text
            close $channel
            lappend channels $name [open [list | tclsh $library simulate $spice::folder $name 2>@1] r]
        }
        foreach {name channel} $channels {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                lappend errors "$name: [string trim $output]"
            } else {
                dict set done $name 1
            }
        }
    }
    if {[llength $errors] > 0} {
        error "ring: [join $errors {; }]"
    }
}

# mean frequency of a wave over whole periods after start, sliced at level
proc ring::wave_frequency {file level start periods} {
    lassign [measure::read_wave $file] time values
    set values [lmap value $values {expr {$value - $level}}]
    return [measure::frequency $time $values $start $periods]
}

# free-running ring at each trim code, oscillator off and the injection gate at its bias, as the
# calibration counts it. The ring core (node 1) settles within 4 ns of its start, while the slicer
# and duty correction ahead of fbp move its edges by a few percent from cycle to cycle, so the
# period is taken at node 1 and fbp is only counted: where fbp drops edges, the frequency is scaled
# to fbp's count, which is what the logic sees through cml_div2 and the counter. A run is sized from
# the code's estimate in the table measured so far, and one that holds too few periods is run again
# at twice the length.
proc ring::free_frequencies {codes {table {}}} {
    variable dropped
    set level [expr {0.5 * [pll::parameter vdd]}]
    set result [dict create]
    set todo $codes
    set lengths [dict create]
    foreach code $codes {
        dict set lengths $code [ring::free_length $table $code]
    }
    foreach round {first second} {
        set runs {}
        foreach code $todo {
            set name free_$code
            set text [ring::free_deck "free ring, trim $code" $code]
            lappend runs [list $name [ring::transient $text $name [dict get $lengths $code] "v(xilfd.n1) v(fbp)"]]
        }
        ring::simulate_all $runs
        set short {}
        foreach code $todo {
            if {[catch {ring::counted_frequency [spice::path free_$code.txt] $level 4e-9 3} counted]} {
                if {![string match "*whole periods*" $counted] || $round eq "second"} {
                    error "ring: trim $code: $counted"
                }
                lappend short $code
                dict set lengths $code [expr {2.0 * [dict get $lengths $code]}]
                continue
            }
            lassign $counted f core_edges tap_edges
            if {$core_edges != $tap_edges} {
                dict set dropped $code [list $core_edges $tap_edges]
            }
            dict set result $code $f
        }
        if {[llength $short] == 0} break
        set todo $short
    }
    return $result
}

# length of a free run from the code's estimate. Without one, codes above 16 get 26 ns at once:
# code 31 held fewer than three periods after 4 ns in 13 ns at every corner and was run again at
# 26 ns, while code 16, where every trim search starts, fits in 13 ns at tt and fast.
proc ring::free_length {table code} {
    set guess [ring::estimate $table $code]
    if {$guess eq ""} {
        return [expr {$code > 16 ? 26e-9 : 13e-9}]
    }
    return [expr {min(max(4e-9 + 4.5 / (0.9 * $guess), 9e-9), 20e-9)}]
}

# frequency of the ring core from node 1, sliced at its own mean, after start, and the rising
# edges of node 1 and of the tap in the same window; a tap that misses more than one edge
# scales the frequency to its own count
proc ring::counted_frequency {file tap_level start periods} {
    lassign [wave::read $file 2] time core tap
    if {[llength $time] < 100} {
        error "ring: $file holds [llength $time] points, fewer than 100"
    }
    set stop [lindex $time end]
    if {$stop <= $start} {
        error "ring: $file ends before $start s"
    }
    set mean [wave::average $time $core $start $stop]
    set f [measure::frequency $time [lmap value $core {expr {$value - $mean}}] $start $periods]
    set first [lindex [split::inside [wave::crossings $time $core $mean rise] $start $stop] 0]
    set core_edges [llength [split::inside [wave::crossings $time $core $mean rise] $first $stop]]
    set tap_edges [llength [split::inside [wave::crossings $time $tap $tap_level rise] $first $stop]]
    if {abs($core_edges - $tap_edges) > 1} {
        return [list [expr {$f * $tap_edges / double($core_edges)}] $core_edges $tap_edges]
    }
    return [list $f $core_edges $core_edges]
}

# oscillator runs at {band vctrl} pairs, on the whole deck with the ring at a middle code
# injected, or on the oscillator deck alone; a run holds five periods after 2 ns at the floor
# period of its band
proc ring::oscillator_runs {points {scale 1.0} {kind whole}} {
    set runs {}
    foreach point $points {
        lassign $point band vctrl
        set name [ring::oscillator_name $band $vctrl $kind]
        set length [expr {$scale * (2e-9 + 5.0 * [ring::floor_period $band])}]
        if {$kind eq "whole"} {
            set text [ring::deck "oscillator, band $band" [dict create trim 16 band $band vco_on 1 vctrl $vctrl]]
        } else {
            set text [ring::oscillator_deck "oscillator alone, band $band" $band $vctrl]
        }
        lappend runs [list $name [ring::transient $text $name $length v(outp)-v(outn)]]
    }
    return $runs
}

# a period longer than the oscillator's at any level from 0.5 V up, at every corner: 2 ns at
# band 0 and 0.91 ns at band 31, linear in the code between, as the period of a binary
# capacitor bank is; the vco bench's slowest band 0 ran at 0.559 GHz and band 31 at 1.209 GHz,
# both at slow and 0.5 V (CI run of commit e2144a2)
proc ring::floor_period {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} {
        error "ring: band '$band' outside 0 to 31"
    }
    return [expr {2e-9 + $band * (0.91e-9 - 2e-9) / 31.0}]
}

proc ring::oscillator_name {band vctrl {kind whole}} {
    if {![dict exists {whole osc alone vco} $kind]} {
        error "ring: unknown oscillator deck '$kind'"
    }
    return [dict get {whole osc alone vco} $kind]_${band}_[format %.4f $vctrl]
}

# oscillator frequency at each {band vctrl} pair, from spare runs already done or run now; a run
# that holds too few periods is run again at twice its length
proc ring::oscillator_frequencies {points {kind whole}} {
    variable spare
    variable done
    set runs {}
    foreach run [ring::oscillator_runs $points 1.0 $kind] {
        set name [lindex $run 0]
        if {[dict exists $done $name]} continue
        set spare [lsearch -all -inline -not -index 0 $spare $name]
        lappend runs $run
    }
    ring::simulate_all $runs
    set result {}
    foreach point $points {
        lassign $point band vctrl
        set file [spice::path [ring::oscillator_name $band $vctrl $kind].txt]
        if {[catch {ring::wave_frequency $file 0.0 2e-9 4} f]} {
            if {![string match "*periods*" $f]} {
                error "ring: oscillator at band $band, $vctrl V: $f"
            }
            ring::simulate_all [ring::oscillator_runs [list $point] 2.0 $kind]
            set f [ring::wave_frequency $file 0.0 2e-9 4]
        }
        lappend result $f
    }
    return $result
}

# the harness's words: visited codes, and either the code needed next or the code found
proc ring::harness_result {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(visited|need|code|off_target|cycles) =((?: \d+)*)$} $line -> key values]} {
            error "ring: unparsed harness line '$line'"
        }
        if {[dict exists $result $key]} {
            error "ring: the harness printed $key twice"
        }
        dict set result $key [string trim $values]
    }
    if {![dict exists $result visited] || [llength [dict get $result visited]] == 0} {
        error "ring: the harness visited no code"
    }
    if {[dict exists $result need] == [dict exists $result code]} {
        error "ring: the harness gave neither a needed code nor a result"
    }
    foreach key {need code off_target} {
        if {[dict exists $result $key] && [llength [dict get $result $key]] != 1} {
            error "ring: the harness gave '[dict get $result $key]' as $key"
        }
    }
    if {[dict exists $result code] && ![dict exists $result off_target]} {
        error "ring: the harness gave a code without off_target"
    }
    return $result
}

# pll_ctrl's trim search on a table of measured frequencies; the search is deterministic, so a
# code it needs is measured and the search run again from reset
proc ring::harness_run {table ratio file} {
    variable harness
    if {![file executable $harness]} {
        error "ring: no trim search harness $harness (make trim)"
    }
    set channel [open $file w]
    dict for {code f} $table {
        puts $channel "$code [format %.6e $f]"
    }
    close $channel
    return [ring::harness_result [exec $harness $file $ratio 2>@1]]
}

# codes the search picks at each ratio code, with the frequencies that it needed; measure gets
# a list of codes and the table so far, and returns a dict of their frequencies. Cores that the needed codes leave idle
# measure the code that the harness itself would ask for next if the needed one ran at its
# estimated frequency.
proc ring::trim_search {ratios measure folder} {
    variable cores
    set table [dict create]
    set results [dict create]
    for {set round 0} {$round < 33} {incr round} {
        set needed {}
        set asking {}
        foreach ratio $ratios {
            set result [ring::harness_run $table $ratio [file join $folder trim_table_$ratio.txt]]
            if {[dict exists $result need]} {
                lappend needed [dict get $result need]
                lappend asking $ratio [dict get $result need]
            } else {
                dict set results $ratio $result
            }
        }
        if {[llength $needed] == 0} {
            return [list $results $table]
        }
        set needed [lsort -unique -integer $needed]
        set codes $needed
        foreach {ratio code} $asking {
            if {[llength $codes] % $cores == 0} break
            set guess [ring::estimate $table $code]
            if {$guess eq ""} continue
            set next [ring::harness_run [dict merge $table [dict create $code $guess]] $ratio \
                [file join $folder trim_guess_$ratio.txt]]
            if {[dict exists $next need] && [dict get $next need] ni $codes && ![dict exists $table [dict get $next need]]} {
                lappend codes [dict get $next need]
            }
        }
        set fresh [{*}$measure $codes $table]
        dict for {code f} $fresh {
            dict set table $code [measure::positive $f "frequency of trim code $code"]
        }
        foreach code $needed {
            if {![dict exists $table $code]} {
                error "ring: trim code $code was asked for and not measured"
            }
        }
    }
    error "ring: the trim search still asks for codes after 33 rounds"
}

# frequency of a code from the measured ones, with the period linear in the code between or
# beyond the two nearest; from one code, 3% of period a code; nothing from none
proc ring::estimate {table code} {
    set known [lsort -integer [dict keys $table]]
    if {[llength $known] == 0} {
        return ""
    }
    if {[llength $known] == 1} {
        set other [lindex $known 0]
        return [expr {[dict get $table $other] / (1.0 + 0.03 * ($code - $other))}]
    }
    set nearest [lrange [lsort -integer -command [list apply {{code a b} {
        expr {abs($a - $code) - abs($b - $code)}
    }} $code] $known] 0 1]
    lassign [lsort -integer $nearest] a b
    set period_a [expr {1.0 / [dict get $table $a]}]
    set period_b [expr {1.0 / [dict get $table $b]}]
    set period [expr {$period_a + ($code - $a) * ($period_b - $period_a) / ($b - $a)}]
    if {$period <= 0} {
        return ""
    }
    return [expr {1.0 / $period}]
}

# the ring's phase against half the injection over a window, in ring cycles; locked when the ring
# runs at half the injected rate within ratio_tolerance and its phase spread stays under slip_limit
proc ring::lock_state {time oscillator ring ring_level start stop} {
    variable slip_limit
    variable ratio_tolerance
    variable minimum_edges
    if {$stop <= $start} {
        error "ring: empty lock window"
    }
    if {$stop > [lindex $time end] || $start < [lindex $time 0]} {
        error "ring: lock window $start to $stop s lies outside the wave"
    }
    set osc_edges [split::inside [wave::crossings $time $oscillator 0.0 rise] $start $stop]
    set ring_edges [split::inside [wave::crossings $time $ring $ring_level rise] $start $stop]
    if {[llength $osc_edges] < 2 * $minimum_edges} {
        error "ring: [llength $osc_edges] injection edges in the lock window, [expr {2 * $minimum_edges}] needed"
    }
    set f_osc [expr {([llength $osc_edges] - 1) / ([lindex $osc_edges end] - [lindex $osc_edges 0])}]
    if {[llength $ring_edges] < 2} {
        return [dict create locked 0 slip_cycles inf ratio inf f_osc $f_osc f_ring 0]
    }
    set f_ring [expr {([llength $ring_edges] - 1) / ([lindex $ring_edges end] - [lindex $ring_edges 0])}]

    # injection phase at each ring edge, in injection cycles, halved
    set phases {}
    set k 0
    foreach edge $ring_edges {
        set index [lsearch -real -sorted -bisect $osc_edges $edge]
        if {$index >= 0 && $index < [llength $osc_edges] - 1} {
            set e0 [lindex $osc_edges $index]
            set e1 [lindex $osc_edges $index+1]
            lappend phases [expr {($index + ($edge - $e0) / ($e1 - $e0)) / 2.0 - $k}]
        }
        incr k
    }
    set ratio [expr {$f_osc / $f_ring}]
    if {[llength $phases] < $minimum_edges - 1} {
        return [dict create locked 0 slip_cycles inf ratio $ratio f_osc $f_osc f_ring $f_ring]
    }
    set spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
    set locked [expr {$spread < $slip_limit && abs($ratio / 2.0 - 1.0) < $ratio_tolerance}]
    return [dict create locked $locked slip_cycles $spread ratio $ratio f_osc $f_osc f_ring $f_ring]
}


# the gaps between the rising edges of ph0 to ph5 and the next ph0, in degrees of the ph0
# period, averaged over every ph0 cycle of the window that holds all six phases
proc ring::gaps {edges start stop} {
    if {[llength $edges] != 6} {
        error "ring: [llength $edges] phases, six needed"
    }
    set phases {}
    foreach list $edges {
        lappend phases [split::inside $list $start $stop]
    }
    set first [lindex $phases 0]
    set sums [lrepeat 6 0.0]
    set cycles 0
    foreach t0 [lrange $first 0 end-1] t6 [lrange $first 1 end] {
        set times [list $t0]
        foreach list [lrange $phases 1 end] {
            set index [lsearch -real -sorted -bisect $list $t0]
            set next [lindex $list [expr {$index + 1}]]
            if {$next eq "" || $next >= $t6} {
                set times {}
                break
            }
            lappend times $next
        }
        if {[llength $times] != 6} continue
        lappend times $t6
        set period [expr {$t6 - $t0}]
        for {set k 0} {$k < 6} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + 360.0 * ([lindex $times $k+1] - [lindex $times $k]) / $period}]
        }
        incr cycles
    }
    if {$cycles < 2} {
        error "ring: $cycles ph0 cycles hold all six phases in order, two needed"
    }
    return [lmap sum $sums {expr {$sum / $cycles}}]
}

# worst distance of a gap from 60 degrees
proc ring::spacing_error {gaps} {
    if {[llength $gaps] != 6} {
        error "ring: [llength $gaps] gaps, six needed"
    }
    set worst 0.0
    foreach gap $gaps {
        set worst [expr {max($worst, abs([measure::number $gap gap] - 60.0))}]
    }
    return $worst
}

# band model from codes 0 and 31 at a few vctrl levels (v, f0 and f31, lists of equal length):
# the period is taken as linear in the code, since the bank is binary-weighted capacitance on a
# fixed one, and the frequency as piecewise linear in vctrl
proc ring::band_frequency {model band vctrl} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} {
        error "ring: band '$band' outside 0 to 31"
    }
    set levels [dict get $model v]
    set points {}
    foreach v $levels f0 [dict get $model f0] f31 [dict get $model f31] {
        set period [expr {1.0 / $f0 + $band * (1.0 / $f31 - 1.0 / $f0) / 31.0}]
        lappend points [list $v [expr {1.0 / $period}]]
    }
    set index [expr {min(max([lsearch -real -sorted -bisect $levels $vctrl], 0), [llength $levels] - 2)}]
    lassign [lindex $points $index] v0 f0
    lassign [lindex $points $index+1] v1 f1
    return [expr {$f0 + ($f1 - $f0) * ($vctrl - $v0) / ($v1 - $v0)}]
}

# vctrl that the model gives for a frequency at a band, from the segment that holds it or the
# nearer end segment
proc ring::band_vctrl {model band frequency} {
    set levels [dict get $model v]
    set values [lmap v $levels {ring::band_frequency $model $band $v}]
    set index [expr {[llength $levels] - 2}]
    for {set k 0} {$k < [llength $levels] - 1} {incr k} {
        if {$frequency <= [lindex $values $k+1]} {
            set index $k
            break
        }
    }
    set v0 [lindex $levels $index]
    set v1 [lindex $levels $index+1]
    set f0 [lindex $values $index]
    set f1 [lindex $values $index+1]
    return [expr {$v0 + ($frequency - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
}

# a deck written by the parent, run by pll::simulate in a process of its own
if {[info exists argv0] && [file normalize $argv0] eq $ring_library && [lindex $argv 0] eq "simulate"} {
    lassign $argv -> folder name
    set spice::folder $folder
    set channel [open [file join $folder $name.deck]]
    set text [read $channel]
    close $channel
    if {[catch {pll::simulate $name $text} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

package provide ring 1.0
