# Tests of bench/energy.tcl: patterns, netlists, the cross-check, and runs of the column at tt
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench energy.tcl]
set env(OMP_NUM_THREADS) 1
set cases [file join $root tests cases energy]
set scratch [makeDirectory energy_runs]
set vdd 1.8
set header "[::char::models tt]\n.temp 25"

# Patterns

test energy-1.1 {the committed patterns hold their named activity} -body {
    lmap activity {0 0.5 1} {
        ::energy::activity [::energy::read_pattern [file join $cases activity_$activity.pat]]
    }
} -result {{0.0 0.0} {0.5 0.5} {1.0 1.0}}

test energy-1.2 {one D toggle too many fails} -body {
    ::energy::read_pattern [file join $cases wrong_data activity_0.5.pat]
} -returnCodes error -result {activity_0.5.pat: D toggles at activity 0.515625 over the measured cycles, not 0.5 as its name says}

test energy-1.3 {one Q toggle too many fails though D holds its activity} -body {
    ::energy::read_pattern [file join $cases wrong_q activity_0.5.pat]
} -returnCodes error -result {activity_0.5.pat: Q toggles at activity 0.515625 over the measured cycles, not 0.5 as its name says}

test energy-1.4 {a garbled word fails with its line} -body {
    ::energy::read_pattern [file join $cases garbled activity_1.pat]
} -returnCodes error -result {activity_1.pat line 4: "1010x010" is not 8 bits}

test energy-1.5 {a missing cycle fails} -body {
    ::energy::read_pattern [file join $cases short activity_1.pat]
} -returnCodes error -result {activity_1.pat: 9 words, expected 10 (2 warm-up and 8 measured cycles)}

test energy-1.6 {a missing pattern file fails} -body {
    ::energy::read_pattern [file join $cases activity_0.25.pat]
} -returnCodes error -match glob -result {no pattern file at */activity_0.25.pat}

test energy-1.7 {a file that names no activity fails} -body {
    ::energy::read_pattern [file join $cases inverter.spice]
} -returnCodes error -result {inverter.spice: a pattern file is named activity_A.pat}

test energy-1.8 {bit 0 is the rightmost digit} -body {
    lindex [::energy::read_pattern [file join $cases activity_0.pat]] 0
} -result {1 0 1 0 0 1 0 1}

# Netlists

test energy-2.1 {continuation lines are joined and every element kept} -body {
    set cells [::energy::read_netlist [file join $cases inverter.spice]]
    set inverter [dict get $cells inv]
    list [dict get $inverter ports] [llength [dict get $inverter devices]] \
        [dict get [lindex [dict get $inverter devices] 0 end] ps] [dict get $inverter caps]
} -result {{A Y VGND VNB VPB VPWR} 2 0.73 {{A VGND 1.5e-16} {A Y 2e-17}}}

test energy-2.2 {a device without its length fails} -body {
    ::energy::read_netlist [file join $cases garbled_device.spice]
} -returnCodes error -match glob -result {garbled_device.spice line 3: unreadable device *}

test energy-2.3 {a garbled capacitance fails} -body {
    ::energy::read_netlist [file join $cases garbled_value.spice]
} -returnCodes error -result {garbled_value.spice line 4: unreadable capacitor "Cw0 A Y 1.2e-1.7"}

test energy-2.4 {an element the bench cannot count fails} -body {
    ::energy::read_netlist [file join $cases resistor.spice]
} -returnCodes error -result {resistor.spice line 4: unparsed line "R0 A Y 12.5"}

test energy-2.5 {a subcircuit without .ends fails} -body {
    ::energy::read_netlist [file join $cases no_ends.spice]
} -returnCodes error -result {no_ends.spice: cut has no .ends}

test energy-2.5.1 {a multiplied device fails} -body {
    ::energy::read_netlist [file join $cases multiplied.spice]
} -returnCodes error -result {multiplied.spice line 3: device parameter m, which the bench does not count}

test energy-2.6 {a missing netlist fails} -body {
    ::energy::read_netlist [file join $cases nothing.spice]
} -returnCodes error -match glob -result {no netlist at */nothing.spice}

test energy-2.7 {a net's capacitance is its wire, gates and diffusions} -body {
    set nets [dict create y [dict create term data wire 2e-17 \
        gates {{m 0.42 0.15}} diffusions {{m 0.42 0.15 0.0651 0.73} {m 0.42 0.15 0.0651 0.73}}]]
    set devices [dict create {gate {m 0.42 0.15}} 5e-16 {diffusion {m 0.42 0.15 0.0651 0.73}} 2e-16]
    format %.3e [dict get [::energy::net_capacitance $nets $devices] y]
} -result {9.200e-16}

test energy-2.8 {a device with no measured charge fails} -body {
    set nets [dict create y [dict create term data wire 0.0 gates {{m 0.5 0.15}} diffusions {}]]
    ::energy::net_capacitance $nets [dict create {gate {m 0.42 0.15}} 5e-16]
} -returnCodes error -result {no charge measured for the gate of m 0.5 0.15}

test energy-2.9 {a model that is neither nfet nor pfet fails} -body {
    ::energy::polarity sky130_fd_pr__res_generic_po
} -returnCodes error -result {sky130_fd_pr__res_generic_po is neither an nfet nor a pfet}

# Cross-check

test energy-3.1 {a term at 5.1% of its side is judged and one at 4.9% is not} -body {
    set result [::energy::crosscheck {a 51.0 b 49.0 c 900.0} {a 51.0 b 49.0 c 900.0}]
    list [dict get $result terms a judged] [dict get $result terms b judged] [dict get $result side]
} -result {1 0 1.0}

test energy-3.2 {the side ratio is measured over switched, not the reverse} -body {
    set result [::energy::crosscheck {a 110.0 b 20.0} {a 100.0 b 30.0}]
    list [dict get $result side] [format %.3f [dict get $result terms b ratio]]
} -result {1.0 0.667}

test energy-3.3 {a term missing from either method fails} -body {
    list [catch {::energy::crosscheck {a 1.0} {a 1.0 b 1.0}} first] $first \
        [catch {::energy::crosscheck {a 1.0 b 1.0} {a 1.0}} second] $second
} -result {1 {no measured energy for the term b} 1 {no switched C V² for the term b}}

test energy-3.4 {nothing switched fails} -body {
    ::energy::crosscheck {a 1.0} {a 0.0}
} -returnCodes error -result {nothing switched}

test energy-3.5 {least and greatest in one order} -body {
    ::energy::extremes {{ours_a0_head 1.30} {kit_a1_cells 0.90} {ours_a1_data 1.10}}
} -result {kit_a1_cells 0.90 ours_a0_head 1.30}

test energy-3.6 {least and greatest in the other order} -body {
    ::energy::extremes {{ours_a1_data 1.10} {ours_a0_head 0.90} {kit_a1_cells 1.30}}
} -result {ours_a0_head 0.90 kit_a1_cells 1.30}

test energy-3.7 {no judged term fails} -body {
    ::energy::extremes {}
} -returnCodes error -result {no judged term}

test energy-3.8 {a node a tenth of a rise off passes, and just past it fails} -body {
    list [catch {::energy::check_swing ck 8 [expr {8.09 * 1.8}] 1.8}] \
        [catch {::energy::check_swing ck 8 [expr {7.91 * 1.8}] 1.8}] \
        [catch {::energy::check_swing ck 8 [expr {8.11 * 1.8}] 1.8} message] $message \
        [catch {::energy::check_swing ck 8 [expr {7.89 * 1.8}] 1.8}]
} -result {0 0 1 {ck rose 8.11 times over the window, not 8} 1}

test energy-3.9 {rises of D follow the pattern} -body {
    set words [::energy::read_pattern [file join $cases activity_0.5.pat]]
    lmap bit {0 1 2 3} {::energy::expected_rises $words $bit}
} -result {2 2 2 2}

test energy-3.10 {a clock pin that does not charge around its edge fails} -body {
    ::energy::measured_terms ours buffered {e_vhead 2e-12 e_vff 1e-15 e_vbuf 4e-13 q_clk -4.7e-13 q_clkb 5.5e-13} 1.8
} -returnCodes error -result {q_clk is -4.7e-13: the pins did not charge around the CK edge where they should rise}

test energy-3.11 {the head's term is its supply less the pins' charge} -body {
    set terms [::energy::measured_terms ours buffered {e_vhead 2e-12 e_vff 1e-15 e_vbuf 4e-13 q_clk 4e-13 q_clkb 5e-13} 1.8]
    lmap term {clock head data inputs} {format %.3e [dict get $terms $term]}
} -result {1.620e-12 3.800e-13 1.000e-15 4.000e-13}

test energy-3.12 {a missing supply figure fails} -body {
    ::energy::measured_terms kit buffered {e_vcell 2e-12} 1.8
} -returnCodes error -result {the run gave no e_vbuf}

# Runs of the column at tt: the head's and the data term's ratios need
# activity 0 and 1 of our side, and the kit side is taken at activity 0

proc column_runs {} {
    global scratch vdd header
    if {![info exists ::column_results]} {
        set ::column_results [::energy::measure {{ours 0} {ours 1} {kit 0}} buffered $vdd $header \
            [::energy::netlists] [file join $scratch column] [::energy::cores]]
    }
    return $::column_results
}

# Ratio of a term after one of its two figures is doubled
proc doubled {run term which} {
    set result [dict get [column_runs] $run]
    set measured [dict get $result measured]
    set switched [dict get $result switched]
    dict set $which $term [expr {2 * [dict get [set $which] $term]}]
    set check [::energy::crosscheck $measured $switched]
    return [list [dict get $check terms $term judged] [dict get $check terms $term ratio]]
}

# A doubling is caught where the term is judged and its ratio leaves 0.7 to 1.4
proc caught {pair} {
    lassign $pair judged ratio
    return [expr {$judged && ($ratio < 0.7 || $ratio > 1.4)}]
}

test energy-4.1 {every term is judged where the doubling tests take it} -body {
    set list {}
    foreach {run term} {{ours 0} clock {ours 0} head {ours 1} data {ours 1} inputs {kit 0} cells {kit 0} inputs} {
        set check [::energy::crosscheck [dict get [column_runs] $run measured] [dict get [column_runs] $run switched]]
        lappend list [dict get $check terms $term judged]
    }
    set list
} -result {1 1 1 1 1 1}

foreach {number run term} {
    2 {ours 0} clock
    3 {ours 0} head
    4 {ours 1} data
    5 {ours 1} inputs
    6 {kit 0} cells
    7 {kit 0} inputs
} {
    test energy-4.$number "the $term term of [lindex $run 0] counted twice in switched C V² is caught" -body {
        caught [doubled $run $term switched]
    } -result 1
    test energy-4.$number.1 "the $term term of [lindex $run 0] measured twice is caught" -body {
        caught [doubled $run $term measured]
    } -result 1
}

# The clock pins' switched energy against the committed Liberty's CLK and
# CLKB pin capacitance of sh_dffr, a separate simulation: eight pins of each
# phase charged once a cycle
proc liberty_pin {cell pin} {
    global root
    set channel [open [file join $root lib shale_tt_025C_1v80.lib]]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    if {$start < 0 || ![regexp -start $start {capacitance : ([0-9.]+);} $text -> value]} {
        error "no capacitance of $cell $pin in the tt Liberty"
    }
    return [expr {$value * 1e-12}]
}

test energy-4.8 {the clock term at activity 0 is eight times the Liberty's clock pins within 10%} -body {
    set result [dict get [column_runs] {ours 0}]
    set hand [expr {8 * ([liberty_pin sh_dffr CLK] + [liberty_pin sh_dffr CLKB]) * $vdd * $vdd}]
    set figures {}
    foreach method {measured switched} {
        set joules [expr {[dict get $result $method clock] / $::energy::measured}]
        lappend figures [expr {abs($joules / $hand - 1) < 0.1}]
    }
    set figures
} -result {1 1}

test energy-4.9 {the report gives both sides, the ratio and the breakdown} -body {
    set lines [::energy::report [column_runs] buffered]
    set names [lmap line $lines {lindex [split $line =] 0}]
    list [lsearch -inline $names {ratio_a0 }] [lsearch -inline $names {ours_a0_cv2_ratio }] \
        [lsearch -inline $names {kit_a0_cv2_ratio }] [llength [lsearch -all $names {ours_a0_*_pct }]] \
        [lsearch -inline $names {ratio_a1 }]
} -result {{ratio_a0 } {ours_a0_cv2_ratio } {kit_a0_cv2_ratio } 4 {}}

# Failed runs

test energy-5.1 {a side whose simulation fails fails the bench} -body {
    set paths [::energy::netlists]
    set broken [file join $scratch broken.spice]
    set channel [open [dict get $paths sh_dffr]]
    set text [read $channel]
    close $channel
    set channel [open $broken w]
    puts $channel [regsub {sky130_fd_pr__nfet_01v8 } $text {sky130_fd_pr__nfet_nokit }]
    close $channel
    dict set paths sh_dffr $broken
    ::energy::measure {{ours 1}} buffered $vdd $header $paths [file join $scratch broken] 2
} -returnCodes error -match glob -result {ours at activity 1: ngspice failed in *}

test energy-5.2 {a missing netlist fails before any run} -body {
    set paths [::energy::netlists]
    dict set paths sky130_fd_sc_hd__dfrtp_1 [file join $scratch nothing.spice]
    ::energy::measure {{kit 0}} buffered $vdd $header $paths [file join $scratch missing] 2
} -returnCodes error -match glob -result {no netlist at */nothing.spice}

test energy-5.3 {a garbled netlist fails before any run} -body {
    set paths [::energy::netlists]
    dict set paths $::energy::head [file join $cases garbled_device.spice]
    ::energy::measure {{ours 0}} buffered $vdd $header $paths [file join $scratch garbled] 2
} -returnCodes error -match glob -result {garbled_device.spice line 3: unreadable device *}

test energy-5.4 {an unknown option fails with the usage} -body {
    ::energy::main {-corners tt_025C_1v80}
} -returnCodes error -match glob -result {usage: tclsh bench/energy.tcl *}

test energy-5.5 {an unknown drive fails} -body {
    ::energy::main {-drive ramp}
} -returnCodes error -result {-drive is buffered or ideal, not ramp}

cleanupTests
