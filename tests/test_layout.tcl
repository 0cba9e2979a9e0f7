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

# wide-line spacing on drawn boxes: exit status, violations, and each one's rule, space and run
set root [file dirname [file dirname [file normalize [info script]]]]
set drawn [file join $root build tests wide_space]
file mkdir $drawn

set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}

proc wide_space {case {gds {}} {kit {}}} {
    global cases drawn root env python
    if {$gds eq {}} {
        set gds [file join $drawn [file rootname $case].gds]
        file delete $gds
        set env(ENNAF_CASE) [file join $cases $case]
        set env(ENNAF_GDS) $gds
        exec $python [file join $root tests draw_boxes.py] 2>@1
    }
    set env(ENNAF_GDS) $gds
    set saved $env(PDK_ROOT)
    if {$kit ne {}} {
        set env(PDK_ROOT) $kit
    }
    set status [catch {exec $python [file join $root layout wide_space.py] 2>@1} output options]
    set env(PDK_ROOT) $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set found {}
    foreach {- rule space run} [regexp -all -inline -line \
            {^violation (\S+) at \S+ \S+ space ([0-9.]+) run ([0-9.]+)$} $output] {
        lappend found [list $rule $space $run]
    }
    if {![regexp -line {^wide_space .*: (\d+) violations$} $output -> total]} {
        set total none
    }
    return [list $code $total $found]
}

foreach {case condition} {
    plates {$code == 1 && $total == 1 && $found eq {{M5.e 0.210 5.600}}}
    plates_legal {$code == 0 && $total == 0}
    narrow {$code == 0 && $total == 0}
    half_micron {$code == 1 && $found eq {{M5.e 0.210 5.000}}}
    wide_narrow {$code == 1 && $found eq {{M5.e 0.210 5.000} {M5.e 0.210 5.000}}}
    short_run {$code == 0 && $total == 0}
    long_run {$code == 1 && $total == 1}
    notch {$code == 1 && $found eq {{M5.e 0.210 3.000}}}
    families {$code == 1 && [lsort $found] eq {{M1.e 0.200 5.000} {M2.e 0.230 5.000} {M4.f 0.500 12.000}}}
} {
    lassign [wide_space wide_space_$case.txt] code total found
    check wide_space_$case $condition
}

# the drawn core with its shields planted 0.21 um from the unit plates
set copy [file join $drawn shield_close]
file delete -force $copy
file mkdir [file join $copy layout] [file join $copy tmp]
file copy [file join $root layout ennaf_dac_core.py] [file join $copy layout]
exec git -C $copy apply [file join $root tests faults core_shield_close.patch]
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set env(TMPDIR) [file join $copy tmp]
set env(ENNAF_GDS) [file join $copy ennaf_dac_core.gds]
exec klayout -zz -r [file join $copy layout ennaf_dac_core.py] 2>@1
unset env(TMPDIR)
lassign [wide_space {} [file join $copy ennaf_dac_core.gds]] code total found
check wide_space_shield_close {$code == 1 && $total == 19 && [lsort -unique [lmap item $found {lrange $item 0 1}]] eq {{M5.e 0.210}}}

# a layout or rule file that can't be read stops the check
fails wide_space_garbled_case {wide_space wide_space_garbled.txt}
lassign [wide_space {} [file join $drawn no_such_layout.gds]] code total found
check wide_space_missing {$code == 2 && $total eq {none}}
lassign [wide_space {} [file join $cases wide_space_garbled.txt]] code total found
check wide_space_garbled_layout {$code == 2 && $total eq {none}}
lassign [wide_space {} [file join $drawn wide_space_plates.gds] /opt/nokit] code total found
check wide_space_no_kit {$code == 2 && $total eq {none}}

totals
