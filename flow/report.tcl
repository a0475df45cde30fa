# figures from the reports of the OpenROAD flow
package require Tcl 8.6
namespace eval flow {}

proc flow::read_text {file} {
    if {![file exists $file]} {
        error "flow: no report $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# violations left by the last pass of the detailed router, which the DRC report must list
proc flow::route_violations {log drc_report} {
    set last ""
    set finished 0
    foreach line [split [flow::read_text $log] "\n"] {
        if {[regexp {DRT-0198\] Complete detail routing} $line]} {
            set finished 1
        } elseif {[regexp {DRT-0199\]\s+Number of violations\s*=\s*(\S+)} $line -> count]} {
            if {![string is digit -strict [string trimright $count .]]} {
                error "flow: $log holds an unparsed violation count '$count'"
            }
            set last [string trimright $count .]
        } elseif {[regexp {Number of violations} $line]} {
            error "flow: $log holds an unparsed line \"$line\""
        }
    }
    if {$last eq ""} {
        error "flow: $log has no violation count from the detailed router"
    }
    if {!$finished} {
        error "flow: $log does not show the detailed router finishing"
    }
    set listed [regexp -all -line {^\s*violation type:} [flow::read_text $drc_report]]
    if {$listed != $last} {
        error "flow: the router counted $last violations but $drc_report lists $listed"
    }
    return $last
}

# worst slack of each check at each corner: a dict of corner, then setup or hold
proc flow::corner_slacks {report} {
    set slacks [dict create]
    set corner ""
    foreach line [split [flow::read_text $report] "\n"] {
        if {[regexp {^corner (\S+) (\S+)$} $line -> corner check]} {
            if {$check ni {setup hold}} {
                error "flow: $report has an unknown check '$check'"
            }
            if {[dict exists $slacks $corner $check]} {
                error "flow: $report has $corner $check twice"
            }
            dict set slacks $corner $check ""
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            if {$corner eq ""} {
                error "flow: $report has a slack before any corner"
            }
            if {![string is double -strict $value]} {
                error "flow: $report holds an unparsed slack '$value'"
            }
            if {($value < 0) != ($verdict eq "VIOLATED")} {
                error "flow: $report marks a slack of $value as $verdict"
            }
            set worst [dict get $slacks $corner $check]
            if {$worst eq "" || $value < $worst} {
                dict set slacks $corner $check $value
            }
        } elseif {[regexp {slack} $line] && ![regexp {^\s*-+\s*$} $line]} {
            error "flow: $report holds an unparsed line \"$line\""
        } elseif {[regexp {^Corner: (\S+)} $line -> named] && $named ne $corner} {
            error "flow: $report shows a $named path under corner $corner"
        }
    }
    dict for {corner checks} $slacks {
        dict for {check value} $checks {
            if {$value eq ""} {
                error "flow: $report has no $check path at corner $corner"
            }
        }
    }
    return $slacks
}

# worst of one check over the corners named, each of which must be present
proc flow::worst_slack {slacks check corners} {
    if {[llength $corners] == 0} {
        error "flow: no corner to take the worst of"
    }
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "flow: no $check slack at corner $corner"
        }
        set value [dict get $slacks $corner $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# derate in percent from the constraints that the flow wrote out: the smaller of the early and
# late sides, counting only derates on every cell and net delay (no edge, type or object given)
proc flow::derate_pct {sdc} {
    set early ""
    set late ""
    foreach line [split [flow::read_text $sdc] "\n"] {
        if {![regexp {^\s*set_timing_derate\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set side ""
        set value ""
        set partial 0
        foreach word [lrange $words 1 end] {
            switch -- $word {
                -early - -late {
                    set side [string range $word 1 end]
                }
                -rise - -fall - -clock - -data - -cell_delay - -net_delay - -cell_check {
                    set partial 1
                }
                default {
                    if {$value eq "" && [string is double -strict $word]} {
                        set value $word
                    } else {
                        set partial 1
                    }
                }
            }
        }
        if {$side eq "" || $value eq ""} {
            error "flow: $sdc holds an unparsed derate \"$line\""
        }
        if {$partial} continue
        set $side $value
    }
    if {$early eq "" || $late eq ""} {
        error "flow: $sdc has no early and late derate on every delay"
    }
    set early_pct [expr {(1.0 - $early) * 100.0}]
    set late_pct [expr {($late - 1.0) * 100.0}]
    return [expr {round(min($early_pct, $late_pct) * 1000.0) / 1000.0}]
}

package provide flowreport 1.0
