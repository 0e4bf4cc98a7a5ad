# Tests of bench/race.tcl: the pick of the margins, bad ngspice results, one run at tt
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench race.tcl]
set env(OMP_NUM_THREADS) 1

# figures as ngspice echoes them, in seconds
proc figures {late early args} {
    set figures [dict create zero_wrong 0 trials 14 \
        late_pass [lindex $late 0] late_fail [lindex $late 1] \
        early_pass [lindex $early 0] early_fail [lindex $early 1]]
    return [dict merge $figures $args]
}

# Pick

test race-1.1 {the late side is picked when it is the smaller} -body {
    set result [::race::pick [figures {2.5e-10 2.54e-10} {4.1e-10 4.15e-10}]]
    list [dict get $result late] [dict get $result early] [dict get $result margin]
} -result {250.0 410.0 250.0}

test race-1.2 {the early side is picked when it is the smaller} -body {
    set result [::race::pick [figures {4.1e-10 4.15e-10} {2.5e-10 2.54e-10}]]
    list [dict get $result late] [dict get $result early] [dict get $result margin]
} -result {410.0 250.0 250.0}

test race-1.3 {smaller takes either order} -body {
    list [::race::smaller 359.4 1000.0] [::race::smaller 1000.0 359.4] [::race::smaller 12.5 12.5]
} -result {359.4 359.4 12.5}

test race-1.4 {a side that never failed keeps the bound and is flagged} -body {
    set result [::race::pick [figures {3.594e-10 3.625e-10} {1e-9 0}]]
    list [dict get $result early] [dict get $result early_found] [dict get $result late_found] \
        [dict get $result margin]
} -result {1000.0 0 1 359.4}

# Bad results

test race-2.1 {a missing figure fails} -body {
    ::race::pick [dict remove [figures {2.5e-10 2.54e-10} {4.1e-10 4.15e-10}] early_fail]
} -returnCodes error -result {ngspice gave no early_fail}

test race-2.2 {a garbled figure fails} -body {
    ::race::pick [figures {2.5e-10 2.54e-10} {4.1e-10 4.15e-10} late_pass 2.5e-1.0]
} -returnCodes error -result {ngspice gave late_pass = 2.5e-1.0}

test race-2.3 {a sign alone is not a number} -body {
    ::race::pick [figures {2.5e-10 2.54e-10} {- 4.15e-10}]
} -returnCodes error -result {ngspice gave early_pass = -}

test race-2.4 {a chain that fails at zero skew fails the run} -body {
    ::race::pick [figures {2.5e-10 2.54e-10} {4.1e-10 4.15e-10} zero_wrong 2]
} -returnCodes error -result {the chain fails with CLKB the exact complement of CLK}

test race-2.5 {an open bracket fails} -body {
    ::race::pick [figures {2.5e-10 3e-10} {4.1e-10 4.15e-10}]
} -returnCodes error -match glob -result {the late search ended with a bracket of 250.0* to 300.0* ps}

test race-2.6 {a search that stopped short of the bound without a failure fails} -body {
    ::race::pick [figures {2.5e-10 2.54e-10} {6e-10 0}]
} -returnCodes error -match glob -result {the early search stopped at 600.0* ps without a failure or the bound}

# One run at tt, as signoff runs the bench

proc tt_run {} {
    global env root
    set folder [makeDirectory race_tt]
    set header [makeFile "[::char::models tt]\n.temp 25" tt_header.spice]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [::char::netlist sh_dffr] SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt_025C_1v80]
    set here [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] bench/race.tcl 2>@1} output]
    cd $here
    array unset env SIGNOFF_*
    array set env $saved
    if {$failed} {
        error $output
    }
    return $output
}

test race-3.1 {the tt run prints both margins and the smaller} -body {
    set output [tt_run]
    foreach name {margin_late_ps margin_early_ps margin_ps} {
        if {![regexp -line "^$name = (\[0-9.\]+)\$" $output -> value($name)]} {
            error "no $name in:\n$output"
        }
    }
    list [expr {$value(margin_ps) == min($value(margin_late_ps), $value(margin_early_ps))}] \
        [expr {$value(margin_late_ps) > 100 && $value(margin_late_ps) < 1000}]
} -result {1 1}

cleanupTests
