# spurious-free dynamic range of the model's record of a 30.5 kHz tone
source [file join [file dirname [info script]] ennaf_meas.tcl]

set rate 25e6
set length 8192

if {$argc > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) sfdr_record.txt]
} else {
    ennaf::fail "no record given and no SIGNOFF_DIR"
}

set record [ennaf::read_record $path]
if {[llength $record] != $length} {
    ennaf::fail "$path holds [llength $record] samples, not $length"
}
set result [ennaf::sfdr $record]

puts [format "sfdr_dbc = %.2f" [dict get $result sfdr_dbc]]
puts [format "tone_bin = %d" [dict get $result tone_bin]]
puts [format "tone_mv = %.2f" [expr {sqrt(2.0 * [dict get $result tone_power]) * 1e3}]]
puts [format "spur_bin = %d" [dict get $result spur_bin]]
puts [format "spur_khz = %.3f" [expr {[dict get $result spur_bin] * $rate / $length / 1e3}]]
