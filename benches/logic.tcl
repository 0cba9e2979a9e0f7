# logic bench and reset test of ennaf_cal; no figure unless both end with their totals
namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc logic::path {args} {
    variable root
    file join $root {*}$args
}

proc logic::build {image sources} {
    set command [list iverilog -g2012 -Wall -I [path model typical] -o $image {*}$sources]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

proc logic::simulate {image} {
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "vvp failed: $text"
    }
    return $text
}

# every line is a report of the bench or one of its totals, each total exactly once
proc logic::totals {text report names} {
    set figures [dict create]
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp $report $line]} {
            lappend lines $line
            continue
        }
        if {![regexp {^(\w+) = (\d+)$} $line -> name value] || $name ni $names} {
            error "unparsable line: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name given twice"
        }
        dict set figures $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no total $name"
        }
    }
    dict set figures lines $lines
    return $figures
}

proc logic::bench_totals {text} {
    set figures [totals $text {^FAIL \S+: \S} {checks failures}]
    set failures [dict get $figures failures]
    if {[llength [dict get $figures lines]] != $failures} {
        error "failures = $failures against [llength [dict get $figures lines]] failure lines"
    }
    if {[dict get $figures checks] < 1 || $failures > [dict get $figures checks]} {
        error "failures = $failures of [dict get $figures checks] checks"
    }
    return $figures
}

proc logic::reset_totals {text} {
    set figures [totals $text {^UNKNOWN \w+ at \d+ ps$} {unknown_outputs}]
    if {[llength [dict get $figures lines]] != [dict get $figures unknown_outputs]} {
        error "unknown_outputs = [dict get $figures unknown_outputs] against\
            [llength [dict get $figures lines]] unknown lines"
    }
    return $figures
}

proc logic::bench {rtl folder} {
    set image [file join $folder logic.vvp]
    build $image [list [path benches logic.sv] $rtl [path model ennaf_model.sv]]
    bench_totals [simulate $image]
}

proc logic::reset_test {rtl folder} {
    set image [file join $folder logic_reset.vvp]
    build $image [list [path benches logic_reset.sv] $rtl]
    reset_totals [simulate $image]
}

proc logic::main {} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [path build logic]}]
    file mkdir $folder
    set rtl [path rtl ennaf_cal.sv]
    set bench [bench $rtl $folder]
    set reset [reset_test $rtl $folder]
    foreach line [concat [dict get $bench lines] [dict get $reset lines]] {
        puts $line
    }
    puts "[dict get $bench checks] checks ran"
    puts "failures = [dict get $bench failures]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
