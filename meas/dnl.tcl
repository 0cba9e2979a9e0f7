# DNL at the segment transitions and bridge carries from the bus level of each code
source [file join [file dirname [info script]] ennaf_meas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set wave [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder dnl.txt]}]
set log [expr {$argc > 1 ? [lindex $argv 1] : [file join $folder codes.txt]}]

set levels [ennaf::dnl_levels $wave $log]
set transitions [ennaf::transitions]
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
