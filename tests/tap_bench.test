# Tests of the tap_sh_tap bench: its measures on known elements between the rails
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests spice.tcl]

# the bench with its tap replaced by the given elements
proc run_tap_bench {elements} {
    set channel [open [file join $::root bench tap.sp]]
    set text [read $channel]
    close $channel
    if {![regsub -line {^xtap .*$} $text [join $elements \n] deck]} {
        error "no xtap line in the bench"
    }
    set deck [string map {"\n.end" "\n.param vdd=1.8\n.end"} $deck]
    lassign [run_deck $deck] figures
    return $figures
}

test leak-gigaohm {1 Gohm between the rails reads 1.8 nA} -body {
    set figures [run_tap_bench {"r1 vpwr vgnd 1G" "c1 vpwr vgnd 1f"}]
    expr {abs([dict get $figures leak_na] - 1.8) < 0.01}
} -result 1

test leak-past-row {a leak just past the 0.001 nA row reads above it} -body {
    set figures [run_tap_bench {"r1 vpwr vgnd 1.5T" "c1 vpwr vgnd 1f"}]
    expr {[dict get $figures leak_na] > 0.001 && [dict get $figures leak_na] < 0.0013}
} -result 1

test rail-capacitance {5 fF between the rails reads 5 fF} -body {
    set figures [run_tap_bench {"c1 vpwr vgnd 5f"}]
    list [expr {abs([dict get $figures rail_cap_ff] - 5.0) < 0.05}] [expr {[dict get $figures leak_na] < 1e-6}]
} -result {1 1}

cleanupTests
