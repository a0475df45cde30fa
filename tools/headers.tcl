#!/usr/bin/env tclsh
# corner headers for runs outside the sign-off tool (swap study, crossings, block sweeps)
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set folder [lindex $argv 0]
file mkdir $folder

# name process res/cap/hbt temperature vdd vddh
set corners {
    tt       tt typ  27 1.2  2.5
    slow     ss wcs 125 1.14 2.375
    fast     ff bcs -40 1.26 2.625
    slowcold ss wcs -40 1.14 2.375
    fasthot  ff bcs 125 1.14 2.375
    slowpassfast ss bcs 27 1.2 2.5
    fastpassslow ff wcs 27 1.2 2.5
}
foreach {name process spread temperature vdd vddh} $corners {
    set channel [open [file join $folder $name.header] w]
    puts $channel "* $name"
    puts $channel ".lib $models/cornerMOSlv.lib mos_$process"
    puts $channel ".lib $models/cornerMOShv.lib mos_$process"
    puts $channel ".lib $models/cornerRES.lib res_$spread"
    puts $channel ".lib $models/cornerCAP.lib cap_$spread"
    puts $channel ".lib $models/cornerHBT.lib hbt_$spread"
    puts $channel ".lib $models/cornerDIO.lib dio_$process"
    puts $channel ".option seed=1"
    puts $channel ".temp $temperature"
    puts $channel ".param vdd=$vdd"
    puts $channel ".param vddh=$vddh"
    close $channel
}
