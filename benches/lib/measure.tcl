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

package provide measure 1.0
