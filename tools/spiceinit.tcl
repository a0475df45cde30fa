#!/usr/bin/env tclsh
# start-up file for ngspice runs outside the sign-off tool: tclsh tools/spiceinit.tcl FOLDER [OSDI ...]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib spice.tcl]
spice::init [lindex $argv 0] [lrange $argv 1 end]
