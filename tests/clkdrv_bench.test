# Tests of bench/clkdrv_column.tcl: its measures on waveforms we know, the worst over slews, the judgement
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench clkdrv_column.tcl]
set scratch [makeDirectory clkdrv_cases]
set vdd 1.8

# Ideal far-end waveforms

# Midpoints in ps after the CK midpoint of their edge (CLK rise and CLKB
# fall after the CK rise, the others after the CK fall), 20 to 80% slews in
# ps in the same order. The head outputs charge ideal capacitors through the
# bench's charge sources. high is the level CLK reaches.
proc ideal_run {name midpoints slews args} {
    global scratch vdd
    set options [dict merge {load_ff 10 stuck 0 high {} slew 0.15} $args]
    set slew [dict get $options slew]
    lassign [::column::timing $slew] rise fall stop ramp
    set ck_rise [expr {$rise + $ramp / 2.0}]
    set ck_fall [expr {$fall + $ramp / 2.0}]
    set high [dict get $options high]
    if {$high eq ""} {
        set high $vdd
    }

    # one edge: {centre_ns full_ns from to}
    set edges [dict create]
    foreach edge {clk_rise clk_fall clkb_fall clkb_rise} at $midpoints width $slews \
            base [list $ck_rise $ck_fall $ck_rise $ck_fall] {
        dict set edges $edge [list [expr {$base + $at / 1000.0}] [expr {$width / 600.0}]]
    }
    set clk [ramps 0 [list [dict get $edges clk_rise] $high [dict get $edges clk_fall] 0]]
    set clkb [ramps $vdd [list [dict get $edges clkb_fall] 0 [dict get $edges clkb_rise] $vdd]]

    set deck "* ideal far-end waveforms through the column bench's measures\n"
    append deck "vck ck 0 pwl([::column::ck_points $slew $vdd])\n"
    append deck "vclkfar clk_far 0 pwl($clk)\n"
    if {[dict get $options stuck]} {
        append deck "vclkbfar clkb_far 0 $vdd\n"
    } else {
        append deck "vclkbfar clkb_far 0 pwl($clkb)\n"
    }
    append deck "vclkhead clk_head 0 pwl([ramps 0 [list [list [expr {$rise + 0.3}] 0.1] $vdd [list [expr {$fall + 0.3}] 0.1] 0]])\n"
    append deck "vclkbhead clkb_head 0 pwl([ramps $vdd [list [list [expr {$rise + 0.3}] 0.1] 0 [list [expr {$fall + 0.3}] 0.1] $vdd]])\n"
    append deck "vqclk clk_head clk0 0\nvqclkb clkb_head clkb0 0\n"
    append deck "cclk clk0 0 [dict get $options load_ff]f\ncclkb clkb0 0 [dict get $options load_ff]f\n"
    append deck ".control\n[::column::transient 0 $slew $vdd clk_far clkb_far].endc\n.end\n"
    set figures [::char::run [file join $scratch $name] $deck]
    return [::column::summary $figures [list $slew] $vdd]
}

# PWL points: a level, then at each {centre_ns full_ns} a ramp to the next level
proc ramps {initial moves} {
    set points [list 0 $initial]
    set level $initial
    foreach {edge target} $moves {
        lassign $edge centre width
        lappend points [::char::seconds [expr {$centre - $width / 2}]] $level \
            [::char::seconds [expr {$centre + $width / 2}]] $target
        set level $target
    }
    return $points
}

proc near {value expected {tolerance 0.5}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc worst {run name} {
    return [dict get [lindex $run 1] $name]
}

test bench-1.1 {CLK rising 40 ps after CLKB falls reads 40 ps, CLKB leading} -body {
    set run [ideal_run late_clk {150 120 110 140} {100 100 100 100}]
    list [near [worst $run skew_ckrise_ps] 40] [near [worst $run skew_ckfall_ps] 20] \
        [near [dict get [lindex $run 0 0] clkb_lead_ckrise_ps] 40]
} -result {1 1 1}

test bench-1.2 {CLK rising 40 ps before CLKB falls reads 40 ps too, CLKB lagging} -body {
    set run [ideal_run early_clk {110 140 150 120} {100 100 100 100}]
    list [near [worst $run skew_ckrise_ps] 40] [near [worst $run skew_ckfall_ps] 20] \
        [near [dict get [lindex $run 0 0] clkb_lead_ckrise_ps] -40]
} -result {1 1 1}

test bench-1.3 {a skew of 31 ps at CK fall reads past the limit} -body {
    set run [ideal_run fall_past {120 151 120 120} {100 100 100 100}]
    list [near [worst $run skew_ckfall_ps] 31] [::column::holds [lindex $run 1]]
} -result {1 0}

test bench-1.4 {the CLK delay is the later of its two edges, rise later} -body {
    set run [ideal_run rise_later {150 120 110 140} {100 100 100 100}]
    list [near [worst $run delay_clk_ps] 150] [near [worst $run delay_clkb_ps] 140]
} -result {1 1}

test bench-1.5 {the CLK delay is the later of its two edges, fall later} -body {
    set run [ideal_run fall_later {120 150 140 110} {100 100 100 100}]
    list [near [worst $run delay_clk_ps] 150] [near [worst $run delay_clkb_ps] 140]
} -result {1 1}

test bench-1.6 {the worst slew is found on CLK rise} -body {
    near [worst [ideal_run slew_first {150 120 110 140} {180 90 100 110}] slew_max_ps] 180 1.0
} -result 1

test bench-1.7 {the worst slew is found on CLKB rise} -body {
    near [worst [ideal_run slew_last {150 120 110 140} {90 100 110 180}] slew_max_ps] 180 1.0
} -result 1

test bench-1.8 {a 10 fF load reads 10 fF on each phase from the charge it takes} -body {
    set run [ideal_run load {150 120 110 140} {100 100 100 100} load_ff 10]
    list [near [worst $run load_clk_ff] 10 0.05] [near [worst $run load_clkb_ff] 10 0.05] \
        [near [worst $run load_ff] 10 0.05]
} -result {1 1 1}

test bench-1.9 {the measures hold at the slowest CK slew} -body {
    set run [ideal_run slow_ck {150 120 110 140} {100 100 100 100} slew 1.0]
    list [near [worst $run skew_ckrise_ps] 40] [near [worst $run delay_clk_ps] 150]
} -result {1 1}

test bench-1.10 {a phase that never switches fails the run} -body {
    ideal_run stuck {150 120 110 140} {100 100 100 100} stuck 1
} -returnCodes error -match glob -result {ngspice failed in *clkb_fall_0*}

test bench-1.11 {a phase that stops short of its rail fails the run} -body {
    ideal_run short {150 120 110 140} {100 100 100 100} high 1.5
} -returnCodes error -result {clk_high_0 is 1.500 V, not at the high rail}

# Worst over slews, from measures as ngspice prints them

# One slew's raw measures: CLKB's lead at CK rise and fall (ps), slews of
# CLK rise, CLK fall, CLKB fall, CLKB rise (ps), charge of each phase (fC)
proc raw_slew {suffix lead_rise lead_fall slews charges} {
    global vdd
    set raw [dict create ck_rise_$suffix 1e-9 ck_fall_$suffix 4e-9]
    dict set raw clk_rise_$suffix [expr {1.15e-9}]
    dict set raw clkb_fall_$suffix [expr {1.15e-9 - $lead_rise * 1e-12}]
    dict set raw clk_fall_$suffix [expr {4.15e-9}]
    dict set raw clkb_rise_$suffix [expr {4.15e-9 - $lead_fall * 1e-12}]
    foreach name {clk_slew_rise clk_slew_fall clkb_slew_fall clkb_slew_rise} value $slews {
        dict set raw ${name}_$suffix [expr {$value * 1e-12}]
    }
    lassign $charges q_clk q_clkb
    dict set raw q_clk_$suffix [expr {$q_clk * 1e-15}]
    dict set raw q_clkb_$suffix [expr {$q_clkb * 1e-15}]
    dict set raw clk_high_$suffix $vdd
    dict set raw clkb_low_$suffix 0
    dict set raw clk_low_$suffix 0
    dict set raw clkb_high_$suffix $vdd
    return $raw
}

proc two_slews {first second} {
    return [dict merge [raw_slew 0 {*}$first] [raw_slew 1 {*}$second]]
}

test bench-2.1 {the worst skew at CK rise is taken from the first slew} -body {
    set worst [lindex [::column::summary [two_slews {-25 5 {100 100 100 100} {43.2 43.2}} \
        {12 8 {100 100 100 100} {43.2 43.2}}] {0.01 1.0} $vdd] 1]
    list [format %.3f [dict get $worst skew_ckrise_ps]] [format %.3f [dict get $worst skew_ckfall_ps]]
} -result {25.000 8.000}

test bench-2.2 {the worst skew at CK fall is taken from the last slew} -body {
    set worst [lindex [::column::summary [two_slews {12 -8 {100 100 100 100} {43.2 43.2}} \
        {-5 27 {100 100 100 100} {43.2 43.2}}] {0.01 1.0} $vdd] 1]
    list [format %.3f [dict get $worst skew_ckrise_ps]] [format %.3f [dict get $worst skew_ckfall_ps]]
} -result {12.000 27.000}

test bench-2.3 {the worst slew is taken from either slew} -body {
    set one [lindex [::column::summary [two_slews {0 0 {100 210 100 100} {43.2 43.2}} \
        {0 0 {100 100 150 100} {43.2 43.2}}] {0.01 1.0} $vdd] 1]
    set other [lindex [::column::summary [two_slews {0 0 {100 150 100 100} {43.2 43.2}} \
        {0 0 {100 100 100 210} {43.2 43.2}}] {0.01 1.0} $vdd] 1]
    list [format %.3f [dict get $one slew_max_ps]] [format %.3f [dict get $other slew_max_ps]]
} -result {210.000 210.000}

test bench-2.4 {the column load is the least of both phases and both slews, either way round} -body {
    set clkb_light [lindex [::column::summary [two_slews {0 0 {100 100 100 100} {43.2 43.0}} \
        {0 0 {100 100 100 100} {43.3 43.2}}] {0.01 1.0} $vdd] 1]
    set clk_light [lindex [::column::summary [two_slews {0 0 {100 100 100 100} {43.2 43.3}} \
        {0 0 {100 100 100 100} {42.9 43.2}}] {0.01 1.0} $vdd] 1]
    list [format %.3f [dict get $clkb_light load_ff]] [format %.3f [dict get $clk_light load_ff]]
} -result {23.889 23.833}

test bench-2.5 {a missing measure fails and is named} -body {
    ::column::summary [dict remove [two_slews {0 0 {100 100 100 100} {43.2 43.2}} \
        {0 0 {100 100 100 100} {43.2 43.2}}] clkb_rise_1] {0.01 1.0} $vdd
} -returnCodes error -result {ngspice gave no clkb_rise_1}

test bench-2.6 {a garbled measure fails} -body {
    set raw [two_slews {0 0 {100 100 100 100} {43.2 43.2}} {0 0 {100 100 100 100} {43.2 43.2}}]
    ::column::summary [dict replace $raw clk_slew_fall_0 1.2e-1.0] {0.01 1.0} $vdd
} -returnCodes error -result {ngspice gave clk_slew_fall_0 = 1.2e-1.0, which is not a number}

test bench-2.7 {nan is not a measure} -body {
    set raw [two_slews {0 0 {100 100 100 100} {43.2 43.2}} {0 0 {100 100 100 100} {43.2 43.2}}]
    ::column::summary [dict replace $raw q_clkb_1 nan] {0.01 1.0} $vdd
} -returnCodes error -result {ngspice gave q_clkb_1 = nan, which is not a number}

test bench-2.8 {a charge that flows back out of the column fails} -body {
    ::column::summary [two_slews {0 0 {100 100 100 100} {43.2 -43.2}} \
        {0 0 {100 100 100 100} {43.2 43.2}}] {0.01 1.0} $vdd
} -returnCodes error -match glob -result {q_clkb_0 is -4.32*e-14, expected above zero}

# Judgement against the rows

proc judged {rise fall slew} {
    ::column::holds [dict create skew_ckrise_ps $rise skew_ckfall_ps $fall slew_max_ps $slew]
}

test bench-3.1 {each figure just past its limit fails, and at the limit holds} -body {
    list [judged 30.01 10 200] [judged 10 30.01 200] [judged 10 10 250.01] [judged 30 30 250]
} -result {0 0 0 1}

test bench-3.2 {a judgement without its figures fails} -body {
    ::column::holds [dict create skew_ckrise_ps 10 slew_max_ps 100]
} -returnCodes error -result {no figure skew_ckfall_ps to judge}

# Deck and command line

test bench-4.1 {each slew's figures are named after it} -body {
    lmap slew $::char::slews {::column::prefix $slew}
} -result {ck0p01_ ck0p05_ ck0p15_ ck0p4_ ck1_}

test bench-4.2 {the last slew is the Liberty max_transition of CK} -body {
    lindex $::char::slews end
} -result 1.0

test bench-4.3 {each head has its own column} -body {
    list [::column::slice_count sh_clkdrv] [::column::slice_count sh_clkdrv_2]
} -result {8 16}

test bench-4.4 {a cell without a column is refused} -body {
    ::column::slice_count sh_dffr
} -returnCodes error -result {no column for sh_dffr: expected one of sh_clkdrv, sh_clkdrv_2}

test bench-4.5 {a head with a port the bench does not drive is refused} -body {
    ::column::deck sh_clkdrv "" [file join $root tests cases vectors clkdrv_extra_port.spice] 1.8 {0.01}
} -returnCodes error -result {sh_clkdrv has port EN, which the column bench does not drive}

test bench-4.6 {under signoff, a netlist without its header fails} -body {
    set status [catch {exec env SIGNOFF_NETLIST=none.spice SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.8 \
        SIGNOFF_CORNER=tt_025C_1v80 [info nameofexecutable] [file join $root bench clkdrv_column.tcl] sh_clkdrv} message]
    list $status $message
} -result {1 {column: SIGNOFF_NETLIST is set but SIGNOFF_HEADER is not}}

test bench-4.7 {a missing cell name is refused} -body {
    catch {exec [info nameofexecutable] [file join $root bench clkdrv_column.tcl] -schematic} message
    set message
} -result {column: usage: tclsh bench/clkdrv_column.tcl CELL ?-corner NAME? ?-schematic?}

# The rated-load search judges with the bench's own limits, so they must be
# the specification's rows for both heads.
proc spec_max {name} {
    set channel [open [file join $::root signoff shale.toml]]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        if {[regexp -line "^name = \"$name\"$" $block] && [regexp -line {^max = ([0-9.]+)$} $block -> value]} {
            lappend found $value
        }
    }
    return $found
}

test bench-6.1 {the bench's skew and slew limits are the specification's rows of both heads} -body {
    set result {}
    foreach prefix {clkdrv clkdrv_2} {
        lappend result [spec_max ${prefix}_skew_ck_rise] [spec_max ${prefix}_skew_ck_fall] [spec_max ${prefix}_slew]
    }
    set result
} -result [list $::column::skew_limit $::column::skew_limit $::column::slew_limit \
    $::column::skew_limit $::column::skew_limit $::column::slew_limit]

removeDirectory clkdrv_cases
cleanupTests
