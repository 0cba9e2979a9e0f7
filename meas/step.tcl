# cutoff, attenuation, fit error and calibration length of a step bench table
source [file join [file dirname [info script]] ennaf_meas.tcl]

if {$argc < 1} {
    ennaf::fail "usage: step.tcl TABLE \[RECORDS\]"
}
set records [expr {$argc > 1 ? [lindex $argv 1] : $ennaf::step_samples}]
set figures [ennaf::calibrated_step [ennaf::read_table [lindex $argv 0]] $records]

puts [format "cal_samples = %d" [dict get $figures cal_samples]]
puts [format "cutoff_khz = %.3f" [expr {[dict get $figures cutoff_hz] / 1e3}]]
puts [format "atten_db = %.3f" [dict get $figures atten_db]]
puts [format "error_lsb = %.4f" [dict get $figures error_lsb]]
puts [format "trim_code = %d" [dict get $figures trim]]
puts [format "pole = %.5f" [dict get $figures pole]]
puts [format "sample_rate_mhz = %.4f" [expr {[dict get $figures rate] / 1e6}]]
