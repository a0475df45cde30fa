# stands in for a bench script run as "script part NAME" by split::start_part
lassign $argv mode name
set folder [file join $env(SIGNOFF_DIR) $name]
set channel [open [file join $folder request.tcl]]
set request [read $channel]
close $channel

proc result {folder text} {
    set channel [open [file join $folder result.tcl] w]
    puts $channel $text
    close $channel
}

switch -- [dict get $request kind] {
    ok {
        puts "stub_attempt = 2"
        result $folder [dict create value [lindex [dict get $request arguments] 0] ngspice_seconds 1.5]
    }
    fail {
        puts "stub_attempt = 3"
        puts stderr "loop: $name: the deck stalls with every solver set"
        exit 1
    }
    silent {
    }
    garbled {
        result $folder "value [format %c 123]1"
    }
    head {
        after 300
        set channel [open [file join $folder head.txt] w]
        puts $channel done
        close $channel
        after 300
        result $folder [dict create value 7 ngspice_seconds 0.5]
    }
    sleep {
        after 30000
    }
}
exit 0
