# DNL at the segment transitions and bridge carries from the bus level of each code
source [file join [file dirname [info script]] ennaf_meas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set wave [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder dnl.txt]}]
set log [expr {$argc > 1 ? [lindex $argv 1] : [file join $folder codes.txt]}]

set table [ennaf::read_table $wave]
set times [ennaf::column $table time]
set codes [ennaf::read_table $log]

# a code set on a rising edge of sample is converted in the next phase 1, 8 ns later, and held
# until the one after; it is read 26 ns after the edge
set levels {}
set seen {}
foreach time [ennaf::column $codes time_ns] code [ennaf::column $codes code] {
    set read [expr {$time * 1e-9 + 26e-9}]
    if {[dict exists $seen $code] || $read > [lindex $times end]} continue
    dict set seen $code 1
    lappend levels $code [lindex [ennaf::values_at $times [ennaf::column $table bus] [list $read]] 0]
}

set transitions {1 2 4 8 16}
for {set k 1} {$k < 32} {incr k} {
    lappend transitions [expr {32 * $k}]
}
set result [ennaf::dnl $levels $transitions]
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
puts [format "dnl_worst_code = %d" [dict get $result code]]
puts [format "lsb_mv = %.5f" [expr {[dict get $result lsb_v] * 1e3}]]

# mean over the msb transitions, which the bridge capacitor is sized to null
set sum 0.0
for {set k 1} {$k < 32} {incr k} {
    set sum [expr {$sum + [dict get [ennaf::dnl $levels [list [expr {32 * $k}]]] signed]}]
}
puts [format "dnl_msb_mean_lsb = %.4f" [expr {$sum / 31.0}]]
