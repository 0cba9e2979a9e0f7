# figures of the OpenROAD flow from metrics with known answers
source [file join [file dirname [info script]] checks.tcl]
set script [file normalize [file join [file dirname [info script]] .. flow flow.tcl]]
source $script
set scratch [file join [pwd] build tests flow]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global cases
    flow::read_text [file join $cases $name]
}

# worst corner in both orders, and a negative slack
set figures [flow::figures [file join $cases flow_report.json] [file join $cases flow_route.json]]
check setup_worst_slow {[dict get $figures setup_slack_ns] == 7.5}
check hold_worst_fast {[dict get $figures hold_slack_ns] == 0.12}
check violations_last {[dict get $figures violations] == 3}
set swapped [read_case flow_report_swapped.json]
check setup_worst_fast {[flow::worst $swapped finish__timing__setup__ws {slow fast}] == -1.5}
check hold_worst_slow {[flow::worst $swapped finish__timing__hold__ws {fast slow}] == 0.3}

# missing, repeated, garbled or untimed
set missing [read_case flow_report_missing.json]
check missing_other_key {[flow::worst $missing finish__timing__setup__ws {slow fast}] == 7.5}
fails missing_corner {flow::worst $missing finish__timing__hold__ws {slow fast}}
fails no_corners {flow::worst $missing finish__timing__hold__ws {}}
set garbled [read_case flow_report_garbled.json]
fails garbled_setup {flow::worst $garbled finish__timing__setup__ws {slow fast}}
fails garbled_hold {flow::worst $garbled finish__timing__hold__ws {slow fast}}
fails repeated_key {flow::metric [read_case flow_report.json] finish__design__instance__count}
set untimed "{\"finish__timing__setup__ws\": 1e+39}"
fails untimed {flow::metric $untimed finish__timing__setup__ws}
set drc detailedroute__route__drc_errors
set truncated "{\"$drc\": 0,"
fails truncated {flow::count $truncated $drc}
set fractional "{\"$drc\": 2.5}"
fails fractional_count {flow::count $fractional $drc}
set negative "{\"$drc\": -1}"
fails negative_count {flow::count $negative $drc}
fails missing_file {flow::figures [file join $cases no_such_report.json] [file join $cases flow_route.json]}

# the script against stand-in flows that copy the metrics in place
proc stand_in {name rule} {
    global cases scratch script
    set home [file join $scratch $name]
    set logs {$(WORK_HOME)/logs/ihp-sg13g2/ennaf_cal/base}
    file mkdir $home
    set channel [open [file join $home Makefile] w]
    puts $channel "all:"
    puts $channel "\tmkdir -p $logs"
    puts $channel "\tcp [file normalize [file join $cases flow_report.json]] $logs/6_report.json"
    puts $channel "\tcp [file normalize [file join $cases flow_route.json]] $logs/5_2_route.json"
    puts $channel "\t$rule"
    close $channel
    set status [catch {
        exec env -u SIGNOFF_DIR FLOW_HOME=$home tclsh $script [file join $scratch run_$name] 2>/dev/null
    } output]
    list $status $output
}
lassign [stand_in passing true] status output
check script_figures {$status == 0 && $output eq "setup_slack_ns = 7.5\nhold_slack_ns = 0.12\nviolations = 3"}
lassign [stand_in failing {exit 1}] status output
check script_failing {$status == 1 && ![regexp {=} $output]}
lassign [stand_in no_metrics {rm $(WORK_HOME)/logs/ihp-sg13g2/ennaf_cal/base/6_report.json}] status output
check script_no_metrics {$status == 1 && ![regexp {=} $output]}

totals
