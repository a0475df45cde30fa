#!/usr/bin/env tclsh
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root benches logic run.tcl]
source [file join $root tests harness.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases logic_runner $name]]
    set text [read $channel]
    close $channel
    return $text
}

check "a passing log gives 0 failures in 3 cases" {
    expr {[logic::bench_summary [case_text bench_pass.log]] eq {0 3}}
}
check "a log with two missed cases gives 3 failures in 3 cases" {
    expr {[logic::bench_summary [case_text bench_miss.log]] eq {3 3}}
}
check "the reset count is read, 0 and 3" {
    expr {[logic::reset_summary [case_text reset_pass.log]] == 0 && [logic::reset_summary [case_text reset_unknown.log]] == 3}
}
fails "an empty log is refused" {logic::bench_summary [case_text empty.log]}
fails "a log without failures is refused" {logic::bench_summary [case_text bench_no_failures.log]}
fails "a log that stops before its end is refused" {logic::bench_summary [case_text bench_unfinished.log]}
fails "a garbled case count is refused" {logic::bench_summary [case_text bench_garbled.log]}
fails "a garbled case line is refused" {logic::bench_summary [case_text bench_garbled_case.log]}
fails "a case count that disagrees with the case lines is refused" {logic::bench_summary [case_text bench_count_mismatch.log]}
fails "a summary printed twice is refused" {logic::bench_summary [case_text bench_twice.log]}
fails "missed cases with no failures counted are refused" {logic::bench_summary [case_text bench_miss_uncounted.log]}
fails "a garbled reset count is refused" {logic::reset_summary [case_text reset_garbled.log]}
fails "a reset log without its count is refused" {logic::reset_summary [case_text reset_missing.log]}
fails "a missing simulator is refused" {logic::require {iverilog no_such_simulator}}

set work [file join $root build test_logic_runner]
file mkdir $work
fails "a testbench that does not compile is refused" {
    logic::simulate $work broken broken_tb [list [file join $root tests cases logic_runner broken_tb.sv]]
}
fails "a testbench that stops on a fatal error is refused" {
    logic::simulate $work fatal fatal_tb [list [file join $root tests cases logic_runner fatal_tb.sv]]
}
check "the runner exits non-zero without the simulator on its path" {
    set bin [file join $work bin]
    file mkdir $bin
    file delete [file join $bin timeout]
    file link -symbolic [file join $bin timeout] [auto_execok timeout]
    set status [catch {exec env PATH=$bin [info nameofexecutable] [file join $root benches logic run.tcl] $work 2>@1} message]
    expr {$status == 1 && [string match "*iverilog is not installed*" $message]}
}

finish
