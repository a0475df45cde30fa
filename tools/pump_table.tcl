#!/usr/bin/env tclsh
# usage: tclsh tools/pump_table.tcl TT_BANDS SLOW_BANDS FAST_BANDS OUTPUT
namespace eval pump {
    variable corners {tt slow fast}
    variable ratios {0 0.9 1 1.05 2 1.2}
    variable codes 32
    variable unit_current 12.5e-6
    variable nominal_current 150e-6
    variable nominal_gain 0.11
}

# one band table of the vco bench: code f0.6 f1.1 f1.3 f1.8 kvco overlap
proc pump::load {path} {
    variable codes
    if {![file readable $path]} {
        error "no band table $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set origin ""
    set header 0
    set table {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match "ngspice seconds:*" $line]} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$origin eq ""} {
                set origin [string trim [string range $line 1 end]]
            }
            continue
        }
        if {!$header} {
            if {[regexp {^code\s+f0\.6\s+f1\.1\s+f1\.3\s+f1\.8\s+kvco\s+overlap$} $line]} {
                set header 1
                continue
            }
            error "$path: no column header before \"$line\""
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "$path: expected 7 columns in \"$line\""
        }
        lassign $fields code f06 f11 f13 f18 kvco
        if {![string is integer -strict $code] || $code != [llength $table]} {
            error "$path: code out of order in \"$line\""
        }
        foreach value [list $f06 $f11 $f13 $f18 $kvco] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: not a positive number \"$value\" in \"$line\""
            }
        }
        lappend table [list $f11 $f13 $kvco]
    }
    if {!$header} {
        error "$path: no column header"
    }
    if {[llength $table] != $codes} {
        error "$path: [llength $table] bands instead of $codes"
    }
    return [list $origin $table]
}

# the band the search settles on: nearest frequency at vpre (1.2 V, midway between 1.1 and 1.3 V)
proc pump::pick {table target_ghz} {
    set best -1
    set best_distance 0
    set code 0
    foreach row $table {
        lassign $row f11 f13
        set distance [expr {abs(($f11 + $f13) / 2.0 - $target_ghz)}]
        if {$best < 0 || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
        incr code
    }
    return $best
}

# The code follows the oscillator's gain alone. Icp comes from a voltage over rppd and so tracks
# R1, and a correction for the pump's own charge would undo that tracking.
proc pump::code_for {gain} {
    variable unit_current
    variable nominal_current
    variable nominal_gain
    set code [expr {round($nominal_current * $nominal_gain / ($gain * $unit_current)) - 1}]
    return [expr {max(0, min(15, $code))}]
}

# gain at any band, linear in band code between the corners' picks and clamped outside
proc pump::gain_at {points band} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first_band first_gain
    lassign [lindex $points end] last_band last_gain
    if {$band <= $first_band} {
        return $first_gain
    }
    if {$band >= $last_band} {
        return $last_gain
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low band_low gain_low
        lassign $high band_high gain_high
        if {$band <= $band_high} {
            return [expr {$gain_low + ($gain_high - $gain_low) * double($band - $band_low) / ($band_high - $band_low)}]
        }
    }
    error "band $band outside the picks"
}

# tables: dict corner -> band table; returns dict with picks and codes
proc pump::build {tables} {
    variable corners
    variable ratios
    variable codes
    set result [dict create]
    foreach {ratio target} $ratios {
        set points {}
        foreach corner $corners {
            set table [dict get $tables $corner]
            set band [pump::pick $table $target]
            set gain [lindex $table $band 2]
            dict set result pick $ratio $corner [list $band $gain]
            lappend points [list $band $gain]
        }

        # a slower corner needs a faster, higher band, so the picks must fall from slow to fast
        set slow_band [lindex [dict get $result pick $ratio slow] 0]
        set tt_band [lindex [dict get $result pick $ratio tt] 0]
        set fast_band [lindex [dict get $result pick $ratio fast] 0]
        if {!($slow_band > $tt_band && $tt_band > $fast_band)} {
            error "ratio $ratio: bands slow $slow_band, tt $tt_band, fast $fast_band do not fall from slow to fast"
        }

        for {set band 0} {$band < $codes} {incr band} {
            dict set result code $ratio $band [pump::code_for [pump::gain_at $points $band]]
        }
    }
    return $result
}

proc pump::residual {code gain} {
    variable unit_current
    variable nominal_current
    variable nominal_gain
    return [expr {($code + 1) * $unit_current * $gain / ($nominal_current * $nominal_gain) - 1.0}]
}

proc pump::lines {result} {
    variable ratios
    variable codes
    set lines {}
    foreach {ratio target} $ratios {
        for {set band 0} {$band < $codes} {incr band} {
            lappend lines [format "            {2'd%d, 5'd%d}: pump_code = 4'd%d;" $ratio $band \
                [dict get $result code $ratio $band]]
        }
    }
    return $lines
}

proc pump::main {arguments} {
    variable corners
    variable ratios
    if {[llength $arguments] != 4} {
        error "usage: tclsh tools/pump_table.tcl TT_BANDS SLOW_BANDS FAST_BANDS OUTPUT"
    }
    set tables [dict create]
    set origins {}
    foreach corner $corners path [lrange $arguments 0 2] {
        lassign [pump::load $path] origin table
        if {$origin eq ""} {
            error "$path: no first line naming the run"
        }
        dict set tables $corner $table
        lappend origins "[file tail $path] ($origin)"
    }
    set result [pump::build $tables]

    set channel [open [lindex $arguments 3] w]
    puts $channel "// generated by tools/pump_table.tcl from [join $origins {, }], do not edit"
    puts $channel [join [pump::lines $result] "\n"]
    close $channel

    foreach {ratio target} $ratios {
        foreach corner $corners {
            lassign [dict get $result pick $ratio $corner] band gain
            set code [dict get $result code $ratio $band]
            puts [format "ratio %d %s: band %d, kvco %.4f /V, pump code %d, residual %+.1f %%" \
                $ratio $corner $band $gain $code [expr {100.0 * [pump::residual $code $gain]}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pump::main $argv} message]} {
        puts stderr "pump_table: $message"
        exit 1
    }
}
