# the reads and figures behind the datasheet plots against known answers
source [file join [file dirname [info script]] checks.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots.tcl]

set folder [file join $root build tests plots]
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# step bench table: sample falls half way at 19.5 ns + 40 ns k, done rises at 101 ns, out 1 V/us,
# trim 19 from 301 ns; the reads fall 2 ns after each fall from 139.5 ns on
set rows {}
for {set t 0} {$t <= 600} {incr t} {
    set sample [expr {$t % 40 < 20 ? 1.2 : 0.0}]
    set done [expr {$t > 101 ? 1.2 : ($t == 101 ? 0.6 : 0.0)}]
    set bits [lmap bit {1 1 0 0 1} {expr {$t > 301 ? 1.2 * $bit : 1.2 * (1 - $bit)}}]
    lappend rows [concat $t $sample [expr {$t * 1e-3}] $done 1.2 $bits 0 0]
}
set rows [lmap row $rows {lreplace $row 0 0 [expr {[lindex $row 0] * 1e-9}]}]
set names {time v(sample) v(out) v(done_d) v(rst_source) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(compare) v(decision)}
set table [file join $folder step.txt]
write_table $table $names $rows
set reads [ennaf::step_reads [ennaf::read_table $table] 8]
set step [dict get $reads step]
check step_first_read {[near [lindex $step 0] 0.1415 1e-9]}
check step_last_read {[near [lindex $step end] 0.4615 1e-9]}
check step_reads {[llength $step] == 9}
check step_rate {[near [dict get $reads rate] 25e6 1]}
check step_trim {[dict get $reads trim] == 19}
fails step_short_record {ennaf::step_reads [ennaf::read_table $table] 20}
fails step_missing_table {ennaf::step_reads [ennaf::read_table [file join $folder no_such_step.txt]]}
write_table [file join $folder step_no_done.txt] [lreplace $names 3 3 v(ready)] $rows
fails step_no_done {ennaf::step_reads [ennaf::read_table [file join $folder step_no_done.txt]]}

# the same clocks with out stepping as three poles at 8/9 after done, moving 20 ns ahead of
# each read, to beyond the reads of the bench's count
set pole [expr {8.0 / 9.0}]
set response [ideal_step $pole 0.2 1.0 120]
set rows {}
for {set t 0} {$t <= 3600} {incr t} {
    set sample [expr {$t % 40 < 20 ? 1.2 : 0.0}]
    set done [expr {$t > 101 ? 1.2 : ($t == 101 ? 0.6 : 0.0)}]
    set bits [lmap bit {1 1 0 0 1} {expr {$t > 301 ? 1.2 * $bit : 1.2 * (1 - $bit)}}]
    set shares [expr {max(0, int(floor(($t - 121.5) / 40.0)))}]
    lappend rows [concat [expr {$t * 1e-9}] $sample [lindex $response $shares] $done 1.2 $bits 0 0]
}
set table [file join $folder step_ideal.txt]
write_table $table $names $rows
set reads [corner_step $table]
check corner_reads {[llength [dict get $reads step]] == $ennaf::step_samples + 1}
check corner_first_read {[near [lindex [dict get $reads step] 0] 0.2 1e-12]}
check corner_cutoff {[near [dict get $reads cutoff_hz] 239.10e3 0.05e3]}
check corner_atten {[near [dict get $reads atten_db] 42.65 0.05]}
check corner_trim {[dict get $reads trim] == 19}
fails corner_short_table {corner_step [file join $folder step.txt]}

# dnl bench: each code on the bus from 20 ns to 39 ns after it is set, +0.5 LSB at code 16 and -0.25 LSB at 512; a code set again later
# at another level is not read
set lsb 0.7e-3
proc bus_level {code} {
    global lsb
    expr {0.2 + $lsb * ($code + ($code >= 16 ? 0.5 : 0.0) - ($code >= 512 ? 0.25 : 0.0))}
}
set sequence {0 1023}
foreach code [ennaf::transitions] {
    lappend sequence [expr {$code - 1}] $code
}
lappend sequence 16
set waves {}
set log {}
set time 312.0
set previous 0.2
foreach code $sequence {
    set level [expr {[llength $log] == [llength $sequence] - 1 ? 0.9 : [bus_level $code]}]
    foreach offset {1.0 19.0 20.0 39.0} value [list $previous $previous $level $level] {
        lappend waves [list [expr {($time + $offset) * 1e-9}] [expr {$offset < 20.0 ? 1.2 : 0.0}] $value]
    }
    set previous $level
    lappend log [list $time $code 0]
    set time [expr {$time + 40.0}]
}
write_table [file join $folder dnl.txt] {time v(sample) v(bus)} $waves
write_table [file join $folder codes.txt] {time_ns code cireset} $log
check dnl_reads {![catch {transition_dnl [ennaf::dnl_levels [file join $folder dnl.txt] [file join $folder codes.txt]]} result]}
set full [expr {(1023.0 + 0.5 - 0.25) / 1023.0}]
check dnl_count {[llength $result] == 72}
foreach {code step} {16 1.5 512 0.75 8 1.0} {
    check "dnl_code$code" {[dict exists $result $code] && [near [dict get $result $code] [expr {$step / $full - 1.0}] 1e-9]}
}
fails dnl_missing_codes {ennaf::dnl_levels [file join $folder dnl.txt] [file join $folder no_such_codes.txt]}
write_table [file join $folder dnl_no_bus.txt] {time v(sample) v(out)} $waves
fails dnl_no_bus {ennaf::dnl_levels [file join $folder dnl_no_bus.txt] [file join $folder codes.txt]}
fails dnl_short_log {transition_dnl [lrange [ennaf::dnl_levels [file join $folder dnl.txt] [file join $folder codes.txt]] 0 39]}

# response of three equal poles at 8/9 against |(1 - a) / (1 - a z^-1)|^3
proc three_pole_db {pole frequency rate} {
    set omega [expr {2.0 * acos(-1.0) * $frequency / $rate}]
    set magnitude [expr {(1.0 - $pole) / hypot(1.0 - $pole * cos($omega), $pole * sin($omega))}]
    expr {60.0 * log10($magnitude)}
}
set pole [expr {8.0 / 9.0}]
set step [ideal_step $pole 0.2 1.0 400]
check ideal_start {[near [lindex $step 0] 0.2 1e-12]}
check ideal_first_share {[near [lindex $step 1] [expr {0.2 + 0.8 * (1.0 - $pole) ** 3}] 1e-12]}
set levels [response_db $step 25e6 {10e3 1e6 12.5e6}]
set reference [three_pole_db $pole 10e3 25e6]
check response_reference {[near [lindex $levels 0] 0.0 1e-9]}
check response_1mhz {[near [lindex $levels 1] [expr {[three_pole_db $pole 1e6 25e6] - $reference}] 0.01]}
check response_nyquist {[near [lindex $levels 2] [expr {[three_pole_db $pole 12.5e6 25e6] - $reference}] 0.01]}
check response_rate {[near [lindex [response_db $step 12.5e6 {0.5e6} 5e3] 0] [lindex $levels 1] 0.01]}
fails response_short {response_db {0.2 0.5 0.8} 25e6 {1e6}}

# carrier on bin 10, spurs 60 and 66 dB down on bins 30 and 50 in both orders
set count 1024
foreach {first second} {30 50 50 30} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * acos(-1.0) * $n / $count}]
        lappend record [expr {0.6 + 0.4 * sin(10 * $phase) + 0.4e-3 * sin($first * $phase) + 0.2e-3 * sin($second * $phase)}]
    }
    set result [spectrum_dbc $record]
    check "spectrum_tone_$first" {[dict get $result tone_bin] == 10}
    check "spectrum_spur_$first" {[dict get $result spur_bin] == $first}
    check "spectrum_sfdr_$first" {[near [dict get $result sfdr_dbc] 60.0 0.05]}
    check "spectrum_bins_$first" {[llength [dict get $result levels]] == $count / 2 + 1}
}

# a coherent tone under Blackman-Harris keeps a0^2 of a0^2 + 2 (a1^2 + a2^2 + a3^2) / 4 in its
# centre bin, -3.02 dB
check spectrum_carrier_bin {[near [lindex [dict get $result levels] 10] -3.02 0.01]}
check spectrum_spur_level {[near [lindex [dict get $result levels] 30] -69.04 0.02]}
fails spectrum_odd_length {spectrum_dbc [lrange $record 0 end-1]}
fails spectrum_missing_record {read_record [file join $folder no_such_record.txt] 8192}

# the netlist tells extracted blocks from schematic ones
set core ".subckt ennaf_dac_core bus vdd vss\n.ends"
set share ".subckt ennaf_share bus\n.ends"
set bank ".subckt ennaf_cibank top\n.ends"
set marked "* ennaf_dac_core, extracted by Magic\n$core"
foreach {name text} [list extracted $marked schematic $core none $share \
        block "$marked\n$share\n$bank" mixed "$marked\n* ennaf_share, extracted by Magic\n$share\n$bank"] {
    set channel [open [file join $folder cells_$name.spice] w]
    puts $channel $text
    close $channel
}
check view_extracted {[netlist_view [file join $folder cells_extracted.spice]] eq "extracted core"}
check view_schematic {[netlist_view [file join $folder cells_schematic.spice]] eq "schematic core"}
check view_blocks {[netlist_view [file join $folder cells_block.spice]] eq "extracted core, other blocks schematic"}
check view_share {[netlist_view [file join $folder cells_mixed.spice]] eq "extracted core, ennaf_share extracted, other blocks schematic"}
fails view_no_core {netlist_view [file join $folder cells_none.spice]}
fails view_missing {netlist_view [file join $folder no_such_cells.spice]}
fails view_different {same_view [list [file join $folder cells_extracted.spice] [file join $folder cells_schematic.spice]]}

# options
set values [options {--ci b --ci-label "run x" --dnl d --dnl-label "run z" --sfdr r --sfdr-label y}]
check options_label {[dict get $values --ci-label] eq "run x" && [dict get $values --dnl-label] eq "run z"}
fails options_missing {options {--ci b --ci-label x --dnl d --dnl-label z --sfdr r}}
fails options_missing_dnl {options {--ci b --ci-label x --sfdr r --sfdr-label y}}
fails options_empty {options {--ci b --ci-label "" --dnl d --dnl-label z --sfdr r --sfdr-label y}}
fails options_unknown {options {--ci b --ci-label x --dnl d --dnl-label z --sfdr r --sfdr-label y --out z}}
fails plots_no_build {plots [list --ci [file join $folder no_such_build] --ci-label x --dnl [file join $folder no_such_build] --dnl-label z --sfdr r --sfdr-label y]}
render good "plot sin(x)"
check render_good {[file size [file join $folder good.png]] > 1000}
fails render_error {render broken "plot no_such_function(x)"}
write_data [file join $folder empty.dat] {}
fails render_warning {render empty "plot [quoted [file join $folder empty.dat]] using 1:2, x"}

totals
