# cutoff, attenuation, fit error and calibration length of a step bench table
source [file join [file dirname [info script]] ennaf_meas.tcl]

if {$argc < 1} {
    ennaf::fail "usage: step.tcl TABLE \[RECORDS\]"
}
set records [expr {$argc > 1 ? [lindex $argv 1] : $ennaf::step_samples}]
set figures [ennaf::calibrated_step [ennaf::read_table [lindex $argv 0]] $records]

puts [join [ennaf::calibrated_step_lines $figures] \n]
