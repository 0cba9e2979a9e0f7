# kT/C noise at 10 MHz from the block capacitances, all four switch events summed
source [file join [file dirname [info script]] ennaf_meas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder capacitance.txt]}]
if {![info exists env(SIGNOFF_TEMP)]} {
    ennaf::fail "SIGNOFF_TEMP is not set"
}
if {![file readable $path]} {
    ennaf::fail "no capacitance table $path"
}

# name = value lines printed by the deck
set values [dict create]
set channel [open $path r]
while {[gets $channel line] >= 0} {
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
        close $channel
        ennaf::fail "$path: '$line' is no name = number"
    }
    dict set values $name $value
}
close $channel

foreach name {cs_f ci1_f ci2_f ci3_f} {
    if {![dict exists $values $name]} {
        ennaf::fail "no $name in $path"
    }
    set value [dict get $values $name]
    if {$value < 0.1e-12 || $value > 100e-12} {
        ennaf::fail "$name = $value is outside 0.1 to 100 pF"
    }
}
# a reset switch left on adds no net current over a ramp up and down
if {![dict exists $values reset_v] || [dict get $values reset_v] > 0.1} {
    ennaf::fail "the ci reset was not held off in $path"
}
set cs [dict get $values cs_f]

# every stage at the pole of each bank in turn, keeping the worst
set worst {}
foreach name {ci1_f ci2_f ci3_f} {
    set ci [dict get $values $name]
    set pole [expr {$ci / ($ci + $cs)}]
    set noise [ennaf::share_noise $pole $cs $env(SIGNOFF_TEMP) 10e6 25e6 0.4]
    if {$worst eq {} || [dict get $noise noise_dbc_hz] > [dict get $worst noise_dbc_hz]} {
        set worst $noise
        set worst_pole $pole
    }
}

puts [format "noise_dbc_hz = %.2f" [dict get $worst noise_dbc_hz]]
foreach {event level} [dict get $worst parts] {
    puts [format "noise_%s_dbc_hz = %.2f" $event $level]
}
puts [format "pole = %.5f" $worst_pole]
puts [format "cs_pf = %.4f" [expr {$cs * 1e12}]]
puts [format "ci_pf = %.4f" [expr {[dict get $worst ci] * 1e12}]]
foreach name {ci1 ci2 ci3} {
    puts [format "%s_pf = %.4f" $name [expr {[dict get $values ${name}_f] * 1e12}]]
}
