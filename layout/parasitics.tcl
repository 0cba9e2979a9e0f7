# wiring capacitance of the bridge node from the extracted core
set path [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/ennaf_dac_core.spice"}]
if {[catch {open $path} channel]} {
    puts stderr "no extraction: $path"
    exit 1
}
set text [read $channel]
close $channel

proc farads {value} {
    set scale {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $value -> number unit]} {
        error "garbled capacitance: $value"
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# The lsb plates are the bridge's own array, so every other net counts towards CpL. The
# bridge capacitor's fringe to its own bottom plate is part of Cc.
set unit 29.74e-15
set loads 0.0
set coupling 0.0
set seen 0
foreach line [split $text \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
    if {$first ne "bridge" && $second ne "bridge"} continue
    set other [expr {$first eq "bridge" ? $second : $first}]
    set farad [farads $value]
    incr seen
    if {$other eq "bus"} {
        set coupling [expr {$coupling + $farad}]
    } elseif {![string match plate_lsb* $other]} {
        set loads [expr {$loads + $farad}]
    }
}
if {$seen == 0} {
    puts stderr "no bridge capacitance in $path"
    exit 1
}
puts [format "cpl_wiring_ff = %.3f" [expr {$loads * 1e15}]]
puts [format "cpl_wiring_cu = %.3f" [expr {$loads / $unit}]]
puts [format "cc_ff = %.3f" [expr {$coupling * 1e15}]]
