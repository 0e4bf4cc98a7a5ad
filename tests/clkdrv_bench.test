# Tests of the clkdrv_column bench: its measure lines on waveforms we know
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests spice.tcl]
set bench [file join $root bench clkdrv_column.sp]

# the bench's own .param and .meas lines, so the test follows any change to them
proc bench_lines {} {
    set channel [open $::bench]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.(param|meas) } $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Ideal CLK and CLKB at the far end with midpoints placed by hand (ps after
# the CK midpoint of the second period) and 20 to 80% slews in ps. The head
# outputs drive an ideal capacitor through the charge-counting sources.
proc run_ideal {clk_rise clk_fall clkb_fall clkb_rise slews {load 10f} {stuck 0}} {
    set vdd 1.8
    lassign $slews s_clk_r s_clk_f s_clkb_f s_clkb_r
    set deck "* ideal waveforms for the clkdrv_column measures\n.param vdd=$vdd\n"
    append deck [join [bench_lines] \n] \n
    append deck "vdd vpwr 0 {vdd}\nvss vgnd 0 0\n"
    append deck "vck ck 0 pulse(0 {vdd} 1n {tslew} {tslew} {tperiod/2 - tslew} {tperiod})\n"
    set edges {}
    foreach {name rise fall srise sfall} [list clk8 $clk_rise $clk_fall $s_clk_r $s_clk_f \
            clkb8 $clkb_rise $clkb_fall $s_clkb_r $s_clkb_f] {
        set points {}
        foreach period {0 1} {
            set base [expr {1.025e-9 + 4e-9 * $period}]
            # full swing takes slew / 0.6
            set t_r [expr {$base + $rise * 1e-12}]
            set t_f [expr {$base + 2e-9 + $fall * 1e-12}]
            set w_r [expr {$srise * 1e-12 / 0.6}]
            set w_f [expr {$sfall * 1e-12 / 0.6}]
            if {$name eq "clk8"} {
                lappend points [expr {$t_r - $w_r / 2}] 0 [expr {$t_r + $w_r / 2}] $vdd \
                    [expr {$t_f - $w_f / 2}] $vdd [expr {$t_f + $w_f / 2}] 0
            } else {
                set t_f [expr {$base + $fall * 1e-12}]
                set t_r [expr {$base + 2e-9 + $rise * 1e-12}]
                lappend points [expr {$t_f - $w_f / 2}] $vdd [expr {$t_f + $w_f / 2}] 0 \
                    [expr {$t_r - $w_r / 2}] 0 [expr {$t_r + $w_r / 2}] $vdd
            }
        }
        set start [expr {$name eq "clk8" ? 0 : $vdd}]
        if {$stuck && $name eq "clkb8"} {
            append deck "v$name $name 0 $vdd\n"
        } else {
            append deck "v$name $name 0 pwl(0 $start [join $points { }])\n"
        }
    }
    foreach head {clk_head clkb_head} phase {clk clkb} {
        append deck "vr$phase $head 0 pwl(0 0 5.1n 0 5.2n {vdd} 6.9n {vdd} 7n 0 7.1n 0 7.2n {vdd})\n"
    }
    append deck "vqclk clk_head clk0 0\nvqclkb clkb_head clkb0 0\n"
    append deck "c1 clk0 0 $load\nc2 clkb0 0 $load\n"
    append deck ".tran 1p 10n\n.end\n"
    return [run_deck $deck]
}

proc near {value expected {tolerance 0.5}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test skew-lagging-clk {CLK rising 40 ps after CLKB falls reads 40 ps} -body {
    lassign [run_ideal 150 120 110 140 {100 100 100 100}] figures
    list [near [dict get $figures skew_ckrise_ps] 40] [near [dict get $figures skew_ckfall_ps] 20]
} -result {1 1}

test skew-leading-clk {CLK rising 40 ps before CLKB falls reads 40 ps too} -body {
    lassign [run_ideal 110 140 150 120 {100 100 100 100}] figures
    list [near [dict get $figures skew_ckrise_ps] 40] [near [dict get $figures skew_ckfall_ps] 20]
} -result {1 1}

test skew-past-limit {a skew of 31 ps reads above the 30 ps row} -body {
    lassign [run_ideal 141 120 110 120 {100 100 100 100}] figures
    expr {[dict get $figures skew_ckrise_ps] > 30.0}
} -result 1

test delay-worst-rise {the CLK delay is the later of its two edges, rise later} -body {
    lassign [run_ideal 150 120 110 140 {100 100 100 100}] figures
    near [dict get $figures delay_clk_ps] 150
} -result 1

test delay-worst-fall {the CLK delay is the later of its two edges, fall later} -body {
    lassign [run_ideal 120 150 110 140 {100 100 100 100}] figures
    near [dict get $figures delay_clk_ps] 150
} -result 1

test slew-worst-first {the worst slew is found on CLK rise} -body {
    lassign [run_ideal 150 120 110 140 {180 90 100 110}] figures
    near [dict get $figures slew_max_ps] 180 1.0
} -result 1

test slew-worst-last {the worst slew is found on CLKB rise} -body {
    lassign [run_ideal 150 120 110 140 {90 100 110 180}] figures
    near [dict get $figures slew_max_ps] 180 1.0
} -result 1

test load-charge {a 10 fF load reads 10 fF from the charge it takes} -body {
    lassign [run_ideal 150 120 110 140 {100 100 100 100} 10f] figures
    list [near [dict get $figures load_clk_ff] 10 0.1] [near [dict get $figures load_clkb_ff] 10 0.1]
} -result {1 1}

test stuck-phase {a phase that never switches leaves no skew figure} -body {
    lassign [run_ideal 150 120 110 140 {100 100 100 100} 10f 1] figures output
    list [dict exists $figures skew_ckrise_ps] [string match "*failed*" $output]
} -result {0 1}

cleanupTests
