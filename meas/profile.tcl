# cost of one sample from the two rusage reports of the profile bench, 20 samples apart
source [file join [file dirname [info script]] ennaf_meas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder run.log]}]
set samples [expr {$argc > 1 ? [lindex $argv 1] : 20}]

set report [ennaf::rusage_reports $path]
set cost [ennaf::sample_cost [lindex $report 0] [lindex $report 1] $samples]
puts [format "cpu_s_per_sample = %.3f" [dict get $cost seconds]]
puts [format "iterations_per_sample = %.1f" [dict get $cost iterations]]
puts [format "points_per_sample = %.1f" [dict get $cost accepted]]
puts [format "rejected_per_sample = %.1f" [dict get $cost rejected]]
