# datasheet plots from a CI build and an SFDR record
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_bench.tcl]

set corners {typical slow_cold fast_hot}
set gnuplot /usr/bin/gnuplot

# measurement

# pairs of code and signed DNL in LSB
proc transition_dnl {levels} {
    set result {}
    foreach code [ennaf::transitions] {
        lappend result $code [dict get [ennaf::dnl $levels [list $code]] signed]
    }
    return $result
}

# magnitude of the first difference of a step in dB against its value at the reference frequency
proc response_db {step rate frequencies {reference 10e3}} {
    if {[llength $step] < 16} {
        ennaf::fail "step record too short"
    }
    set difference {}
    foreach previous [lrange $step 0 end-1] value [lrange $step 1 end] {
        lappend difference [expr {$value - $previous}]
    }
    set scale [ennaf::dtft $difference [expr {$reference / $rate}]]
    if {$scale <= 0} {
        ennaf::fail "step has no response at $reference Hz"
    }
    lmap frequency $frequencies {
        expr {20.0 * log10(max([ennaf::dtft $difference [expr {$frequency / $rate}]] / $scale, 1e-15))}
    }
}

# bins in dBc of the carrier's main lobe, with the figures of ennaf::sfdr
proc spectrum_dbc {record} {
    set result [ennaf::sfdr $record]
    set tone [dict get $result tone_power]
    set levels [lmap power [ennaf::spectrum $record] {
        expr {10.0 * log10(max($power / $tone, 1e-30))}
    }]
    dict set result levels $levels
    return $result
}

# the calibrated step of one corner, its trim and its figures read over the fitted tail
proc corner_step {path} {
    set reads [ennaf::step_reads [ennaf::read_table $path]]
    dict merge $reads [ennaf::extended_step_figures [dict get $reads step] [dict get $reads rate]]
}

proc ideal_step {pole low high count} {
    ennaf::three_pole $pole [concat $low [lrepeat [expr {$count - 1}] $high]] $low
}

# which ennaf blocks a run took from their layout, from the netlist it included
proc netlist_view {cells} {
    if {![file readable $cells]} {
        ennaf::fail "no netlist $cells"
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    set blocks [lsort -unique [regexp -all -inline -line {^\.subckt ennaf_\w+} $text]]
    set blocks [lmap block $blocks {lindex $block 1}]
    if {"ennaf_dac_core" ni $blocks} {
        ennaf::fail "$cells holds no ennaf_dac_core"
    }
    set extracted [lmap line [regexp -all -inline -line {^\* ennaf_\w+, extracted by } $text] {
        string trimright [lindex $line 1] ,
    }]
    set view [expr {"ennaf_dac_core" in $extracted ? "extracted core" : "schematic core"}]
    set others [lsearch -all -inline -not -exact $blocks ennaf_dac_core]
    set drawn [lmap block $others {expr {$block in $extracted ? $block : [continue]}}]
    if {[llength $others] == 0} {
        return $view
    } elseif {[llength $drawn] == 0} {
        return "$view, other blocks schematic"
    } elseif {[llength $drawn] == [llength $others]} {
        return "$view, other blocks extracted"
    }
    return "$view, [join $drawn {, }] extracted, other blocks schematic"
}

proc same_view {paths} {
    set views [lsort -unique [lmap path $paths {netlist_view $path}]]
    if {[llength $views] != 1} {
        ennaf::fail "the corners ran different netlists: [join $views {; }]"
    }
    return [lindex $views 0]
}

proc options {arguments} {
    set names {--ci --ci-label --dnl --dnl-label --sfdr --sfdr-label}
    if {[llength $arguments] % 2} {
        ennaf::fail "usage: plots.tcl --ci BUILD --ci-label TEXT --dnl BUILD --dnl-label TEXT --sfdr RECORD --sfdr-label TEXT"
    }
    set values [dict create]
    foreach {name value} $arguments {
        if {$name ni $names} {
            ennaf::fail "unknown option $name"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name] || [string trim [dict get $values $name]] eq ""} {
            ennaf::fail "$name is missing"
        }
    }
    return $values
}

# gnuplot

proc quoted {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc render {name script} {
    global folder gnuplot
    set path [file join $folder $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo noenhanced size 640,400 font \",9\""
    puts $channel "set output [quoted [file join $folder $name.png]]"
    puts $channel $script
    close $channel

    # a warning, such as a skipped data file, leaves a wrong plot, so any output fails
    if {[catch {exec $gnuplot $path 2>@1} message] || $message ne ""} {
        ennaf::fail "gnuplot on $path: $message"
    }
}

# plots

proc step_plot {build label} {
    global folder corners
    set curves {}
    set view [same_view [lmap corner $corners {
        file join $build signoff ennaf spec step $corner cells.spice
    }]]
    foreach corner $corners {
        set reads [corner_step [file join $build signoff ennaf spec step $corner step.txt]]
        set step [dict get $reads step]
        set data [file join $folder step_$corner.dat]
        set n -1
        write_data $data [lmap value $step {list [incr n] $value}]
        lappend curves [format "%s using 1:2 with linespoints pointsize 0.4 title %s" [quoted $data] \
            [quoted [format "%s, trim %d, %.1f kHz" $corner [dict get $reads trim] \
            [expr {[dict get $reads cutoff_hz] / 1e3}]]]]
    }
    set last [expr {[llength $step] - 1}]
    set data [file join $folder step_ideal.dat]
    set n -1
    write_data $data [lmap value [ideal_step [expr {8.0 / 9.0}] 0.2 1.0 [llength $step]] {list [incr n] $value}]
    lappend curves "[quoted $data] using 1:2 with lines dashtype 2 linecolor black title \"ideal, pole 8/9\""
    render step_corners [join [list \
        "set title [quoted "Calibrated step at Ci/Cs = 8\n$label, $view"]" \
        "set xlabel \"sample\"" \
        "set ylabel \"out (V)\"" \
        "set xrange \[0:$last\]" \
        "set key bottom right" \
        "set grid" \
        "plot [join $curves {, }]"] \n]
}

proc dnl_plot {build label} {
    global folder corners
    set view [same_view [lmap corner $corners {
        file join $build signoff ennaf_dac_core spec dnl $corner cells.spice
    }]]
    set bridge {}
    set segments {}
    set values {0.0}
    foreach corner $corners shape {7 5 9} {
        set run [file join $build signoff ennaf_dac_core spec dnl $corner]
        set pairs [transition_dnl [ennaf::dnl_levels [file join $run dnl.txt] [file join $run codes.txt]]]
        set low {}
        set high {}
        foreach {code value} $pairs {
            lappend [expr {$code < 32 ? "low" : "high"}] [list $code $value]
            lappend values $value
        }
        write_data [file join $folder dnl_bridge_$corner.dat] $low
        write_data [file join $folder dnl_segments_$corner.dat] $high
        lappend bridge "[quoted [file join $folder dnl_bridge_$corner.dat]] using 1:2 with points pointtype $shape notitle"
        lappend segments "[quoted [file join $folder dnl_segments_$corner.dat]] using 1:2 with points pointtype $shape title [quoted $corner]"
    }

    # one scale for both panels
    set bottom [expr {0.05 * floor([tcl::mathfunc::min {*}$values] / 0.05 - 1.0)}]
    set top [expr {0.05 * ceil([tcl::mathfunc::max {*}$values] / 0.05 + 1.0)}]
    render dnl_transitions [join [list \
        "set multiplot title [quoted "DNL at the transitions\n$label, $view, no mismatch"]" \
        "set ylabel \"DNL (LSB)\"" \
        "set yrange \[$bottom:$top\]" \
        "set grid" \
        "set xzeroaxis" \
        "set size 0.3,0.9" \
        "set origin 0,0" \
        "set logscale x 2" \
        "set xrange \[0.7:23\]" \
        "set xtics (1, 2, 4, 8, 16)" \
        "set xlabel \"code (LSB array)\"" \
        "plot [join $bridge {, }]" \
        "unset logscale x" \
        "set size 0.7,0.9" \
        "set origin 0.3,0" \
        "unset ylabel" \
        "set xrange \[0:1024\]" \
        "set xtics 0,128,1024" \
        "set xlabel \"code (segments)\"" \
        "set key bottom left" \
        "plot [join $segments {, }]" \
        "unset multiplot"] \n]
}

proc filter_plot {} {
    global folder root rate
    set frequencies {}
    for {set k 0} {$k <= 160} {incr k} {
        lappend frequencies [expr {1e3 * pow(12.5e3, $k / 160.0)}]
    }
    set curves {}
    set marks {}
    set include [file join $root model typical]
    set trim [dict get [model_calibration $include] trim_code]
    foreach ratio {4 8 16} {
        set path [file join $folder filter_$ratio.txt]
        file delete $path
        model_run $include [list +record=$path +samples=2048 +ratio=$ratio +trim=$trim]
        set step [read_record $path 2049]
        set cutoff [dict get [ennaf::extended_step_figures $step $rate] cutoff_hz]
        set data [file join $folder filter_$ratio.dat]
        write_data $data [lmap frequency $frequencies level [response_db $step $rate $frequencies] {
            list $frequency $level
        }]
        lappend curves [format "%s using 1:2 with lines title %s" [quoted $data] \
            [quoted [format "Ci/Cs = %d, -3 dB at %.1f kHz" $ratio [expr {$cutoff / 1e3}]]]]
        lappend marks [list $cutoff [lindex [response_db $step $rate [list $cutoff]] 0]]
    }
    set data [file join $folder filter_marks.dat]
    write_data $data $marks
    lappend curves "[quoted $data] using 1:2 with points pointtype 7 linecolor black notitle"
    render filter_response [join [list \
        "set title \"Filter response at trim code $trim, calibrated at Ci/Cs = 8\\nmodel, committed typical parameters\"" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"magnitude (dB, 0 dB at 10 kHz)\"" \
        "set logscale x" \
        "set xrange \[1e3:12.5e6\]" \
        "set format x \"%.0s%c\"" \
        "set grid" \
        "set key bottom left" \
        "set arrow from 1e3,-3 to 12.5e6,-3 nohead dashtype 2 linecolor rgb \"gray40\"" \
        "set label \"-3 dB\" at 1.2e3,-3 offset 0,0.6" \
        "plot [join $curves {, }]"] \n]
}

# labels left of a point in the upper decade, so they stay inside the frame
proc point_label {text x y} {
    set side [expr {$x > 1e6 ? "right offset -1,0.5" : "left offset 1,0.5"}]
    format "set label %s at %g,%g %s" [quoted $text] $x $y $side
}

proc sfdr_plot {path label} {
    global folder rate
    set record [read_record $path 8192]
    set result [spectrum_dbc $record]
    set bin_hz [expr {$rate / 8192.0}]

    # bins within the main lobe of DC count for neither carrier nor spur, so they are left out
    set first [expr {[ennaf::lobe_bins blackman_harris] + 1}]
    set levels [lrange [dict get $result levels] $first end]
    set bin [expr {$first - 1}]
    write_data [file join $folder sfdr.dat] [lmap level $levels {list [expr {[incr bin] * $bin_hz}] $level}]

    set tone_hz [expr {[dict get $result tone_bin] * $bin_hz}]
    set spur_hz [expr {[dict get $result spur_bin] * $bin_hz}]
    set sfdr [dict get $result sfdr_dbc]
    write_data [file join $folder sfdr_marks.dat] [list [list $tone_hz 0.0] [list $spur_hz [expr {-$sfdr}]]]
    set floor [expr {max(-200.0, 10.0 * floor([tcl::mathfunc::min {*}$levels] / 10.0))}]
    render sfdr_spectrum [join [list \
        "set title [quoted [format "SFDR %.1f dBc to 12.5 MHz, model with unit weights drawn from the MIM mismatch\n%s" $sfdr $label]]" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"level (dBc)\"" \
        "set logscale x" \
        "set xrange \[10e3:12.5e6\]" \
        "set yrange \[$floor:10\]" \
        "set format x \"%.0s%c\"" \
        "set grid" \
        [point_label [format "carrier %.1f kHz" [expr {$tone_hz / 1e3}]] $tone_hz 0.0] \
        [point_label [format "largest spur %.1f kHz, %.1f dBc" [expr {$spur_hz / 1e3}] [expr {-$sfdr}]] $spur_hz [expr {-$sfdr}]] \
        "plot [quoted [file join $folder sfdr.dat]] using 1:2 with lines linecolor rgb \"#1f4e99\" notitle, \\" \
        "    [quoted [file join $folder sfdr_marks.dat]] using 1:2 with points pointtype 7 linecolor rgb \"red\" notitle"] \n]
}

# run

proc plots {arguments} {
    global root folder
    set values [options $arguments]
    set build [dict get $values --ci]
    set dnl_build [dict get $values --dnl]
    set record [dict get $values --sfdr]
    foreach folder_given [list $build $dnl_build] {
        if {![file isdirectory [file join $folder_given signoff]]} {
            ennaf::fail "no signoff results under $folder_given"
        }
    }

    # every PNG is drawn under build/plots and copied to doc only when all four are drawn
    set folder [file join $root build plots]
    file mkdir $folder
    set names {step_corners dnl_transitions filter_response sfdr_spectrum}
    foreach name $names {
        file delete [file join $folder $name.png]
    }
    sfdr_plot $record [dict get $values --sfdr-label]
    step_plot $build [dict get $values --ci-label]
    dnl_plot $dnl_build [dict get $values --dnl-label]
    filter_plot
    foreach name $names {
        file copy -force [file join $folder $name.png] [file join $root doc $name.png]
        puts [format "%s.png %d bytes" $name [file size [file join $root doc $name.png]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
