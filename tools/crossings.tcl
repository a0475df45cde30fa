#!/usr/bin/env tclsh
# each block's shortest bench at the corner crossings: tclsh tools/crossings.tcl [BENCH ...] [CROSSING ...]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches drift.tcl]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 1
}

set crossings {slowcold fasthot slowpassfast fastpassslow}
set passive_crossings {slowpassfast fastpassslow}
set decks [list benches/bias_startup.sp benches/tspc_div_range.sp]
foreach deck [lsort [concat [glob -nocomplain -directory [file join $root benches] pump_*.sp] \
        [glob -nocomplain -directory [file join $root benches] pfd_*.sp]]] {
    lappend decks [file join benches [file tail $deck]]
}
lappend decks benches/cml_div2_range.sp benches/ilfd_phase_spacing.sp benches/ilfd_trim_codes.sp

# the oscillator's bands and the ring's trim range come first, from the loop bench's block decks
set benches [concat bands $decks]
set chosen_benches {}
set chosen_crossings {}
foreach argument $argv {
    if {$argument in $crossings} {
        lappend chosen_crossings $argument
    } else {
        lappend chosen_benches $argument
    }
}
if {[llength $chosen_benches] > 0} {
    set benches $chosen_benches
}
if {[llength $chosen_crossings] > 0} {
    set crossings $chosen_crossings
}
set output [file join $root build crossings]
file mkdir $output

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cell_includes {} {
    global root
    set lines {}
    foreach file [lsort [glob [file join $root ip *.spice]]] {
        if {[file tail $file] ne "pll_top.spice"} {
            lappend lines ".include $file"
        }
    }
    return $lines
}

# the header gives models, temperature and supplies, so a deck's own copies give way as under
# sign-off; a kept .temp or .param vdd would quietly move the crossing back to the typical corner
proc deck_text {deck header} {
    set lines [split [read_file $deck] \n]
    set header_params [regexp -all -inline -line {^\.param\s+(\w+)} [read_file $header]]
    set names {}
    foreach {-> name} $header_params {
        lappend names [string tolower $name]
    }
    set body {}
    set dropped {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]
            || [regexp -nocase {^\s*\.include\s+(\S*ip/\S+\.spice|\$SIGNOFF_HEADER)} $line]
            || [regexp -nocase {^\s*\.temp\s} $line]} {
            lappend dropped [string trim $line]
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            set kept {}
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $assignments] {
                if {[string tolower $name] in $names} {
                    lappend dropped ".param $name=$value"
                } else {
                    lappend kept "$name=$value"
                }
            }
            if {[llength $kept] == 0} continue
            set line ".param [join $kept]"
        }
        lappend body [string map [list {${PDK_ROOT}} $::env(PDK_ROOT) {$PDK_ROOT} $::env(PDK_ROOT)] $line]
    }
    set text [join [list [lindex $lines 0] ".include $header" {*}[cell_includes] {*}$body] \n]
    return [list $text $dropped]
}

# figures as printed: name = value, and the tagged echo lines of the divider ring decks
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^([A-Za-z_][\w.]*)\s+=\s+(\S+)$} $line -> name value]} {
            lappend result $line
        } elseif {[regexp {^(TRIM|PHASE|SPACING|POWER)\s} $line]} {
            lappend result $line
        }
    }
    return $result
}

# a deck whose cells hold no kit resistor, capacitor or HBT has nothing for the passive crossings
proc has_passives {deck} {
    global root
    set text [read_file [file join $root $deck]]
    foreach file [glob [file join $root ip *.spice]] {
        set cell [file rootname [file tail $file]]
        if {[regexp -line -nocase "^x\\S*(\\s+\\S+)+\\s+$cell\\s*\$" $text]
            && [regexp {rppd|cap_cmim|npn13G2} [read_file $file]]} {
            return 1
        }
    }
    return 0
}

# band ends and the carry steps at both ends of the vctrl window, with vctrl through 20 kohm as
# in the drift bench and 16 ns for the lowest band, and the ring's free-running frequency at both trim ends on the bias cell's vddr
proc run_bands {crossing} {
    global root output env
    set folder [file join $output $crossing bands]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach cell {vco bias ilfd cml_div2 tspc_div} {
        puts $channel [read_file [file join $root ip $cell.spice]]
    }
    close $channel
    set header [file join $root build dev $crossing.header]
    if {![regexp -line {^\.temp\s+(\S+)} [read_file $header] -> temperature]} {
        error "no .temp in $header"
    }
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $folder
    set start [clock milliseconds]
    drift::enter $temperature
    pll::bias_nodesets
    set figures {}
    foreach code {0 1 7 8 15 16 23 24 30 31} {
        foreach vctrl {0.6 1.8} {
            set f($code,$vctrl) [drift::oscillator $code $vctrl 16e-9]
            lappend all $f($code,$vctrl)
        }
    }
    lappend figures "f_low_ghz = [format %.4f [expr {[tcl::mathfunc::min {*}$all] / 1e9}]]"
    lappend figures "f_high_ghz = [format %.4f [expr {[tcl::mathfunc::max {*}$all] / 1e9}]]"
    foreach {a b} {0 1 7 8 15 16 23 24 30 31} {
        set overlap [measure::overlap_pct $f($a,0.6) $f($a,1.8) $f($b,0.6) $f($b,1.8)]
        lappend figures "band_overlap_pct_${a}_$b = [format %.2f $overlap]"
    }
    foreach code {0 31} {
        lappend figures "trim_f${code}_mhz = [format %.2f [expr {[drift::frequency trim $code] / 1e6}]]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $seconds $figures {}]
}

proc run_deck {deck crossing} {
    global root output
    set header [file join $root build dev $crossing.header]
    if {![file exists $header]} {
        error "no header $header (make headers)"
    }
    set name [file rootname [file tail $deck]]
    lassign [deck_text [file join $root $deck] $header] text dropped
    spice::init [file join $output $crossing $name]
    set seconds [spice::run $name $text]
    set result [figures [read_file [spice::path $name.log]]]
    if {[llength $result] == 0} {
        error "$name printed no figures"
    }
    return [list $seconds $result $dropped]
}

# the oscillator's command bench, given what sign-off would give it
proc run_vco {crossing} {
    global root output env
    set folder [file join $output $crossing vco]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach cell {vco bias} {
        puts $channel [read_file [file join $root ip $cell.spice]]
    }
    close $channel
    set env(SIGNOFF_HEADER) [file join $root build dev $crossing.header]
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $folder
    set start [clock milliseconds]
    set text [exec tclsh [file join $root benches vco.tcl] 2>@1]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $seconds [figures $text] {}]
}

# bench by bench, so that an interrupted run still has every crossing of a block
set failures 0
set table [open [file join $output figures.txt] w]
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit "unknown, not a git checkout"
}
puts $table "generated by tools/crossings.tcl at commit $commit"
foreach bench $benches {
    foreach crossing $crossings {
        puts "== $crossing $bench"
        if {$bench ne "bands" && $crossing in $passive_crossings && ![has_passives $bench]} {
            puts $table "$crossing $bench not run, its cells hold no kit passives or HBTs"
            continue
        }
        if {$bench eq "vco"} {
            set status [catch {run_vco $crossing} result]
        } elseif {$bench eq "bands"} {
            set status [catch {run_bands $crossing} result]
        } else {
            set status [catch {run_deck $bench $crossing} result]
        }
        if {$status} {
            incr failures
            puts "FAILED: $result"
            puts $table "$crossing $bench FAILED [string map {\n { }} $result]"
            flush $table
            continue
        }
        lassign $result seconds figures dropped
        puts $table "$crossing $bench [format %.0f $seconds] s"
        foreach line $dropped {
            puts $table "$crossing $bench dropped $line"
        }
        foreach line $figures {
            puts $table "$crossing $bench $line"
            puts $line
        }
        flush $table
    }
}
close $table
puts "table in [file join $output figures.txt], $failures failed"
exit [expr {$failures > 0}]
