# oscillator figures from ngspice waveforms
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval measure {}

proc measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "measure: $what is not a number: '$value'"
    }
    return $value
}

proc measure::positive {value what} {
    number $value $what
    if {$value <= 0} {
        error "measure: $what must be positive: $value"
    }
    return $value
}

# one vector as written by wrdata, with enough points to measure
proc measure::read_wave {path {minimum 100}} {
    lassign [wave::read $path 1] time values
    if {[llength $time] < $minimum} {
        error "measure: $path holds [llength $time] points, fewer than $minimum"
    }
    return [list $time $values]
}

# mean period between rising zero crossings after start
proc measure::period {time values start {minimum_periods 4}} {
    set edges {}
    foreach edge [wave::crossings $time $values 0.0 rise] {
        if {$edge >= $start} {
            lappend edges $edge
        }
    }
    set periods [expr {[llength $edges] - 1}]
    if {$periods < $minimum_periods} {
        error "measure: $periods whole periods after $start s, need $minimum_periods"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / $periods}]
}

proc measure::frequency {time values start {minimum_periods 4}} {
    return [expr {1.0 / [period $time $values $start $minimum_periods]}]
}

# overlap of two tuning ranges in percent of the upper band's lowest frequency;
# negative means a gap
proc measure::overlap_pct {low_a high_a low_b high_b} {
    foreach name {low_a high_a low_b high_b} {
        positive [set $name] $name
    }
    if {$high_a <= $low_a || $high_b <= $low_b} {
        error "measure: a band's high end must lie above its low end"
    }
    if {$low_a + $high_a <= $low_b + $high_b} {
        set lower_high $high_a
        set upper_low $low_b
    } else {
        set lower_high $high_b
        set upper_low $low_a
    }
    return [expr {($lower_high - $upper_low) / $upper_low * 100.0}]
}

# relative gain per volt, normalised to the mean of the two frequencies
proc measure::kvco_rel {f_minus f_plus step} {
    positive $f_minus f_minus
    positive $f_plus f_plus
    positive $step step
    return [expr {2.0 * ($f_plus - $f_minus) / ($step * ($f_plus + $f_minus))}]
}

# frequency of one wave written by wrdata, after start
proc measure::wave_frequency {path start {minimum_periods 4}} {
    lassign [read_wave $path] time values
    return [frequency $time $values $start $minimum_periods]
}

# end of a run that holds the given whole periods after start, from the crossings of a shorter run
proc measure::window {time values start periods} {
    positive $periods periods
    set edges {}
    foreach edge [wave::crossings $time $values 0.0 rise] {
        if {$edge >= $start} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "measure: [llength $edges] rising crossings after $start s, too few to size a window"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [expr {$start + ($periods + 1) * $period}]
}

# lowest and highest of a set of band frequencies
proc measure::band_range {frequencies} {
    if {[llength $frequencies] == 0} {
        error "measure: no band frequencies"
    }
    foreach value $frequencies {
        positive $value "band frequency"
    }
    return [list [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]]
}

# overlap of each band code with the next one, from the frequencies at both ends of the vctrl window
proc measure::band_overlaps {lows highs} {
    if {[llength $lows] != [llength $highs]} {
        error "measure: [llength $lows] low ends against [llength $highs] high ends"
    }
    if {[llength $lows] < 2} {
        error "measure: overlaps need two bands or more"
    }
    set overlaps {}
    for {set code 0} {$code < [llength $lows] - 1} {incr code} {
        set next [expr {$code + 1}]
        lappend overlaps [overlap_pct [lindex $lows $code] [lindex $highs $code] [lindex $lows $next] [lindex $highs $next]]
    }
    return $overlaps
}

# relative gain of every band code
proc measure::band_gains {minus plus step} {
    if {[llength $minus] != [llength $plus] || [llength $minus] == 0} {
        error "measure: [llength $minus] and [llength $plus] frequencies for the gains"
    }
    set gains {}
    foreach f_minus $minus f_plus $plus {
        lappend gains [kvco_rel $f_minus $f_plus $step]
    }
    return $gains
}

# period of any band code from the top code's period and the period that each bank bit adds when low
proc measure::bank_period {code top_period bit_steps} {
    set bits [llength $bit_steps]
    if {$bits == 0} {
        error "measure: no bank bits"
    }
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "measure: band code '$code' outside 0 to [expr {(1 << $bits) - 1}]"
    }
    set period [positive $top_period top_period]
    set bit 0
    foreach step $bit_steps {
        number $step "step of bit $bit"
        if {!(($code >> $bit) & 1)} {
            set period [expr {$period + $step}]
        }
        incr bit
    }
    return [positive $period "period of code $code"]
}

# rise of a band's frequency over the vctrl window, spread linearly over the codes between the first and last band
proc measure::band_rise {code last first_rise last_rise} {
    if {![string is integer -strict $code] || ![string is integer -strict $last] || $last < 1
            || $code < 0 || $code > $last} {
        error "measure: band code '$code' outside 0 to '$last'"
    }
    positive $first_rise first_rise
    positive $last_rise last_rise
    return [expr {$first_rise + ($last_rise - $first_rise) * $code / double($last)}]
}

# frequency at any vctrl from the one at the window's low end, taken as linear in vctrl over the window
proc measure::level_frequency {frequency rise vctrl low high} {
    positive $frequency frequency
    positive $rise rise
    number $vctrl vctrl
    number $low low
    number $high high
    if {$high <= $low} {
        error "measure: the window's high end $high must lie above its low end $low"
    }
    return [positive [expr {$frequency * (1.0 + ($rise - 1.0) * ($vctrl - $low) / ($high - $low))}] "level frequency"]
}

# largest value at or after start
proc measure::peak {time values start} {
    if {[llength $time] != [llength $values]} {
        error "measure: [llength $time] times against [llength $values] values"
    }
    set found 0
    set largest 0.0
    foreach t $time v $values {
        if {$t >= $start && (!$found || $v > $largest)} {
            set largest $v
            set found 1
        }
    }
    if {!$found} {
        error "measure: no points after $start s"
    }
    return $largest
}

# base-minus-collector expressions of every npn13G2 in a cell, named by device, for an instance
# whose ports connect to the bench nets given in port order
proc measure::hbt_probes {netlist cell outside instance} {
    set text [regsub -all {\n\+} $netlist " "]
    if {![regexp -nocase -indices -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports_at]
        || ![regexp -nocase -indices -line -start [lindex $ports_at 1] {^\s*\.ends} $text ends_at]} {
        error "measure: no .subckt $cell"
    }
    set ports [regexp -all -inline {\S+} [string range $text {*}$ports_at]]
    set body [string range $text [lindex $ports_at 1] [lindex $ends_at 0]]
    if {[llength $ports] != [llength $outside]} {
        error "measure: $cell has [llength $ports] ports, the bench wires [llength $outside]"
    }
    set node {}
    foreach port $ports net $outside {
        dict set node [string tolower $port] [expr {$net eq "0" ? "0" : "v($net)"}]
    }
    set probes {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+npn13g2\M} $line -> name collector base]} {
            set terminals {}
            foreach net [list $base $collector] {
                set net [string tolower $net]
                lappend terminals [expr {[dict exists $node $net] ? [dict get $node $net] : "v($instance.$net)"}]
            }
            dict set probes $name "[lindex $terminals 0]-[lindex $terminals 1]"
        }
    }
    if {[dict size $probes] == 0} {
        error "measure: no npn13G2 in $cell"
    }
    return $probes
}

# mean frequency over exactly the given whole periods, from the first rising zero crossing at or after start
proc measure::band_frequency {time values start periods} {
    if {![string is integer -strict $periods] || $periods < 1} {
        error "measure: periods must be a whole number above zero, not '$periods'"
    }
    number $start start
    set edges {}
    foreach edge [wave::crossings $time $values 0.0 rise] {
        if {$edge >= $start} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $periods + 1} {
        error "measure: [expr {max(0, [llength $edges] - 1)}] whole periods after $start s, need $periods"
    }
    return [positive [expr {$periods / ([lindex $edges $periods] - [lindex $edges 0])}] "band frequency"]
}

# node names, as ngspice prints them, of every net of a cell that reaches a transistor terminal,
# for an instance whose ports connect to the bench nets given in port order; nets in skip are left out
proc measure::device_nets {netlist cell outside instance {skip {}}} {
    set text [regsub -all {\n\+} $netlist " "]
    if {![regexp -nocase -indices -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports_at]
        || ![regexp -nocase -indices -line -start [lindex $ports_at 1] {^\s*\.ends} $text ends_at]} {
        error "measure: no .subckt $cell"
    }
    set ports [regexp -all -inline {\S+} [string range $text {*}$ports_at]]
    set body [string range $text [lindex $ports_at 1] [lindex $ends_at 0]]
    if {[llength $ports] != [llength $outside]} {
        error "measure: $cell has [llength $ports] ports, the bench wires [llength $outside]"
    }
    set node {}
    foreach port $ports net $outside {
        dict set node [string tolower $port] [string tolower $net]
    }
    set skip [string tolower $skip]
    set nets {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos|npn13g2)\M} $line \
                -> first second third fourth]} {
            continue
        }
        foreach net [list $first $second $third $fourth] {
            set net [string tolower $net]
            if {$net eq "0"} {
                continue
            }
            set name [expr {[dict exists $node $net] ? [dict get $node $net] : "$instance.$net"}]
            if {$name ne "0" && $name ni $skip && $name ni $nets} {
                lappend nets $name
            }
        }
    }
    if {[llength $nets] == 0} {
        error "measure: no transistor in $cell"
    }
    return $nets
}

# node voltages of an operating point printed by ngspice's print all, as a dict
proc measure::operating_point {path} {
    if {![file readable $path]} {
        error "measure: no operating point file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set point {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "measure: $path: unreadable line '$line'"
        }
        dict set point [string tolower $name] [number $value "voltage of $name"]
    }
    if {[dict size $point] == 0} {
        error "measure: $path holds no operating point"
    }
    return $point
}

package provide measure 1.0
