# worst paths at each corner alone, beside the stock report's worst over both
set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $corner_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format full -digits 4 >> $corner_report
    }
}

# the constraints as this timing held them
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_corners.sdc]

# power in lock, where fb runs at the reference rate; the stock report counts fb at its 170 MHz
# constraint, which only the band search reaches. This comes last because it redefines fb.
set power_report [file join $::env(REPORTS_DIR) 6_power_lock.rpt]
close [open $power_report w]
create_clock -name fb -period [get_property [get_clocks ref] period] [get_ports fb]
set_propagated_clock [get_clocks fb]
foreach corner $::env(CORNERS) {
    set channel [open $power_report a]
    puts $channel "corner $corner"
    close $channel
    report_power -scene $corner >> $power_report
}
