#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow report.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases flow]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# detailed routing
check "a clean route counts 0 after passes with violations" {
    expr {[flow::route_violations [case route_clean.log] [case drc_empty.rpt]] == 0}
}
check "the last pass counts, not the first or the largest" {
    expr {[flow::route_violations [case route_two.log] [case drc_two.rpt]] == 2}
}
fails "a count that the DRC report does not list is refused" {counted 0 violations but .* lists 2} {
    flow::route_violations [case route_clean.log] [case drc_two.rpt]
}
fails "a log without the router's count is refused" {no violation count} {
    flow::route_violations [case route_none.log] [case drc_empty.rpt]
}
fails "a garbled count is refused" {unparsed violation count 'many.'} {
    flow::route_violations [case route_garbled.log] [case drc_empty.rpt]
}
fails "a router that did not finish is refused" {does not show the detailed router finishing} {
    flow::route_violations [case route_unfinished.log] [case drc_two.rpt]
}
fails "a missing route log is refused" {no report} {
    flow::route_violations [case no_such.log] [case drc_empty.rpt]
}
fails "a missing DRC report is refused" {no report} {
    flow::route_violations [case route_clean.log] [case no_such.rpt]
}

# slack at each corner
check "worst setup and hold at each corner, read from every path group" {
    set slacks [flow::corner_slacks [case corners_good.rpt]]
    expr {[dict get $slacks slow setup] == 3.4209 && [dict get $slacks fast setup] == 4.8572
        && [dict get $slacks slow hold] == 0.3511 && [dict get $slacks fast hold] == 0.1182}
}
check "setup is worst at slow and hold at fast" {
    set slacks [flow::corner_slacks [case corners_good.rpt]]
    expr {[flow::worst_slack $slacks setup {slow fast}] == 3.4209
        && [flow::worst_slack $slacks hold {slow fast}] == 0.1182}
}
check "setup worst at fast and hold at slow, worse path listed first" {
    set slacks [flow::corner_slacks [case corners_swapped.rpt]]
    expr {[flow::worst_slack $slacks setup {slow fast}] == 1.2001
        && [flow::worst_slack $slacks hold {slow fast}] == 0.0412
        && [dict get $slacks slow setup] == 3.4209}
}
check "a violated path gives its negative slack" {
    set slacks [flow::corner_slacks [case corners_violated.rpt]]
    expr {[flow::worst_slack $slacks setup {slow fast}] == -0.2154}
}
fails "a corner without its hold paths is refused" {no hold slack at corner fast} {
    flow::worst_slack [flow::corner_slacks [case corners_no_fast_hold.rpt]] hold {slow fast}
}
fails "a section without any path is refused" {no hold path at corner fast} {
    flow::corner_slacks [case corners_no_path.rpt]
}
fails "a garbled slack is refused" {unparsed slack '3.4209x'} {
    flow::corner_slacks [case corners_garbled.rpt]
}
fails "a slack whose sign disagrees with its verdict is refused" {marks a slack of 0.1182 as VIOLATED} {
    flow::corner_slacks [case corners_sign.rpt]
}
fails "a path of another corner is refused" {shows a fast path under corner slow} {
    flow::corner_slacks [case corners_wrong_corner.rpt]
}
fails "a missing slack report is refused" {no report} {
    flow::corner_slacks [case no_such.rpt]
}
fails "no corner to judge is refused" {no corner} {
    flow::worst_slack [flow::corner_slacks [case corners_good.rpt]] setup {}
}

# derate
check "early 0.95 and late 1.05 read back as 5 %" {
    expr {[flow::derate_pct [case derate_good.sdc]] == 5.0}
}
check "the smaller side counts, early or late" {
    expr {[flow::derate_pct [case derate_late_small.sdc]] == 2.0
        && [flow::derate_pct [case derate_early_small.sdc]] == 3.0}
}
fails "a derate on cell delays alone is refused" {no early and late derate on every delay} {
    flow::derate_pct [case derate_cells_only.sdc]
}
fails "constraints without a late derate are refused" {no early and late derate} {
    flow::derate_pct [case derate_early_only.sdc]
}
fails "a garbled derate is refused" {unparsed derate} {
    flow::derate_pct [case derate_garbled.sdc]
}
fails "missing constraints are refused" {no report} {
    flow::derate_pct [case no_such.sdc]
}

finish
