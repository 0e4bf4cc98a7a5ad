# Tests of bench/skew.tcl: the pick of the largest shift, bad ngspice results, one run at tt
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench skew.tcl]
set scratch [makeDirectory skew_cases]

# A complete set of figures as the run prints them, every search closed,
# values in seconds
proc complete_run {} {
    set run [dict create]
    foreach name {zero early late} offset {0 -10e-12 20e-12} {
        foreach table {setup_d hold_d} base {150e-12 -120e-12} {
            set tag ${name}_${table}_
            dict set run ${tag}transients 40
            foreach key {bad_start bad_settled long_window} {
                dict set run $tag$key 0
            }
            foreach edge {rise fall} {
                dict set run ${tag}${edge}_value_4 [expr {$base + $offset}]
                dict set run ${tag}${edge}_edge_4 [expr {$base + $offset - 30e-12}]
                dict set run ${tag}${edge}_width_4 0.8e-12
                dict set run ${tag}${edge}_edge_width_4 0.9e-12
                dict set run ${tag}${edge}_seen_4 1
                dict set run ${tag}${edge}_trials_4 18
                dict set run ${tag}${edge}_settled_1 [expr {250e-12 + 2 * $offset}]
            }
        }
    }
    return $run
}

# Pick of the largest shift

test skew-1.1 {late moves more than early} -body {
    ::skew::shift 100 {90 115}
} -result 15

test skew-1.2 {early moves more than late} -body {
    ::skew::shift 100 {70 115}
} -result 30

test skew-1.3 {largest shift, the larger one last and then first} -body {
    list [::skew::largest {12.5 -40}] [::skew::largest {-40 12.5}]
} -result {40 40}

test skew-1.4 {largest shift, a positive and a negative of different sizes} -body {
    list [::skew::largest {31.5 -7}] [::skew::largest {-7 31.5}]
} -result {31.5 31.5}

test skew-1.5 {no shifts at all} -body {
    ::skew::largest {}
} -returnCodes error -result {no shifts to compare}

test skew-1.6 {a garbled shift} -body {
    ::skew::largest {12.5 1.2.3}
} -returnCodes error -result {not a number: "1.2.3"}

test skew-1.7 {a garbled skewed figure} -body {
    ::skew::shift 100 {90 nan}
} -returnCodes error -result {not a number: "nan"}

# Reading a run

test skew-2.1 {complete figures give every measure at every skew, ps} -body {
    set values [::skew::figures [complete_run]]
    lmap measure {clk_q_rise setup_fall hold_rise} {
        lmap value [dict get $values $measure] {format %.1f $value}
    }
} -result {{250.0 230.0 290.0} {150.0 140.0 170.0} {-120.0 -130.0 -100.0}}

test skew-2.2 {a value that ngspice did not print} -body {
    set run [complete_run]
    dict unset run late_hold_d_fall_value_4
    ::skew::figures $run
} -returnCodes error -result {hold_D with CLKB late: ngspice gave no fall_value_4}

test skew-2.3 {a garbled value} -body {
    set run [complete_run]
    dict set run early_setup_d_rise_settled_1 0.24e-9x
    ::skew::figures $run
} -returnCodes error -result {setup_D with CLKB early: ngspice gave rise_settled_1 = 0.24e-9x}

test skew-2.4 {a search that stopped with a wide bracket} -body {
    set run [complete_run]
    dict set run zero_setup_d_fall_width_4 3e-12
    ::skew::figures $run
} -returnCodes error -result {setup_D with CLKB zero: fall edge at point 1 1: the search stopped with a 3.00 ps bracket}

test skew-2.5 {a missing count of transients} -body {
    set run [complete_run]
    dict unset run early_hold_d_transients
    ::skew::figures $run
} -returnCodes error -result {hold_D with CLKB early: ngspice gave no transients}

# Deck

test skew-3.1 {every trial moves CLKB by the skew of its search} -body {
    set netlist [::char::netlist sh_dffr]
    set deck [::skew::deck sh_dffr tt_025C_1v80 "" $netlist {zero 0 late 30}]
    list [regexp -all {alter @vclk\[pulse\]} $deck] [regexp -all {alter @vclkb\[pulse\]} $deck] \
        [regexp -all -line {^let skew = (\S+)$} $deck] [regexp -all -inline -line {^let skew = \S+$} $deck] \
        [regexp -all {(?n)^eclkb} $deck]
} -result {8 8 4 {{let skew = 0.0} {let skew = 0.0} {let skew = 3e-11} {let skew = 3e-11}} 0}

# One run at tt: sh_dffr with CLKB exactly complementary and 30 ps late.
# A late CLKB holds the slave's pfet off, so Q falls later.
test skew-4.1 {sh_dffr at tt, CLKB late delays CLK to Q fall and moves hold} -body {
    set ::skew::cells sh_dffr
    set ::skew::skews {zero 0 late 30}
    set results [::skew::measure tt_025C_1v80 [file join $scratch tt]]
    set values [dict get $results sh_dffr]
    lassign [dict get $values clk_q_fall] zero late
    set lines [::skew::report $results]
    list [expr {$late - $zero > 5}] [expr {$zero > 50 && $zero < 1000}] \
        [llength [lsearch -all -regexp $lines {^shift_(clk_q|setup|hold)_ps = [0-9.]+$}]] \
        [expr {[::skew::shift {*}[dict get $values hold_fall]] > 5}]
} -result {1 1 3 1}

cleanupTests
