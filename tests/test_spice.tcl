#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root tests harness.tcl]

set folder [file join $root build tests spice]
spice::init $folder

check "a good deck runs and leaves its output" {
    spice::run good "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrdata good.txt v(b)\n.endc\n.end"
    file exists [spice::path good.txt]
}
check "ngspice time adds up over runs" {
    set before $spice::seconds
    spice::run again "divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end"
    expr {$spice::seconds > $before}
}
fails "an unknown model is refused" {unknown: simulation interrupted} {
    spice::run unknown "bad model\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n.control\nop\n.endc\n.end"
}
fails "a measure that fails is refused" {measure: error: measure} {
    spice::run measure "failed measure\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 0.1n 20n\nmeas tran t1 when v(a)=2 rise=1\n.endc\n.end"
}
fails "a missing vector is refused" {vector nowhere is not available} {
    spice::run vector "missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end"
}
set stopped "stop and resume\nv1 a 0 pulse(0 1 15n 10p 10p 13n 26n)\nr1 a 0 1k\n.control
stop when time > 12n when v(a) < 0.1\ntran 10p 60n 0 10p\ndelete all\nstop when v(a) > 0.9\nresume
meas tran edge when v(a)=0.5 rise=1\nprint edge > stopped.txt\ndelete all\nresume\n.endc\n.end"
check "a deck's own stops are not taken for an interruption" {
    spice::run stopped $stopped
    regexp {edge\s*=\s*1\.50[0-9]*e-08} [read [open [spice::path stopped.txt]]]
}
fails "an interruption after a stop is still refused" {unknown: simulation interrupted} {
    spice::run unknown "bad model after a stop\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n.control\nstop when time > 1n\ntran 10p 5n\nresume\n.endc\n.end"
}
fails "a kit model folder that is missing is refused" {missing kit model} {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $folder nokit]
    set refused [catch {spice::init [file join $folder other]} message]
    set env(PDK_ROOT) $saved
    if {$refused} {
        error $message
    }
}

finish
