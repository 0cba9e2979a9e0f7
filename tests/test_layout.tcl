# layout measurements against extractions with known answers
source [file join [file dirname [info script]] checks.tcl]
set script [file join [file dirname [info script]] .. layout parasitics.tcl]

# cpl counts every net but the bus and the lsb plates, cc the bus in either order
set output [exec tclsh $script [file join $cases extracted_bridge.spice]]
regexp {cpl_wiring_ff = ([-0-9.e]+)} $output -> cpl
regexp {cc_ff = ([-0-9.e]+)} $output -> cc
check parasitics_cpl {abs($cpl - 12.5) < 0.001}
check parasitics_cc {abs($cc - 0.3) < 0.001}
fails parasitics_garbled {exec tclsh $script [file join $cases extracted_garbled.spice]}
fails parasitics_no_bridge {exec tclsh $script [file join $cases extracted_no_bridge.spice]}
fails parasitics_missing {exec tclsh $script [file join $cases no_such_extraction.spice]}

totals
