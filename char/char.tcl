# Liberty tables of the column head and the flip-flops, one ngspice process a table

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench clkdrv_column.tcl]

namespace eval ::char {
    variable script [file normalize [info script]]
    variable cells {sh_clkdrv sh_clkdrv_2 sh_dffr sh_dffsr}
    variable output [file join $root build char]

    # ns; the step is also ngspice's largest internal step. The head's edges
    # are as short as 15 ps, where a 10 ps step puts its slews 2 ps out, and
    # the energy benches take 30 ps, which moves their figures by 1%.
    variable step 0.01
    variable head_step 0.002
    variable energy_step 0.03
    variable settle 2.0
    variable fast_ramp 0.05

    # capacitance bench, ns
    variable pin_start 1.5
    variable pin_ramp 0.2
    variable pin_lead 0.1
    variable pin_window 2.0

    # energy bench: figures over input slew are taken at the load nearest this
    variable energy_load 0.005
    variable quiet 0.5

    # rated load of a head: 64 fF in 7 bisection steps is 0.5 fF
    variable rating_span 64.0
    variable rating_steps 7
}

# Tables and pins

proc ::char::tables {cell} {
    switch -- $cell {
        sh_clkdrv   -
        sh_clkdrv_2 { return {ck capacitance leakage energy} }
        sh_dffr     { return {clk_q reset_q capacitance leakage energy} }
        sh_dffsr    { return {clk_q reset_q set_q capacitance leakage energy} }
    }
    error "unknown cell \"$cell\": expected one of [join $::char::cells {, }]"
}

proc ::char::inputs {cell} {
    switch -- $cell {
        sh_clkdrv   -
        sh_clkdrv_2 { return {CK} }
        sh_dffr     { return {CLK CLKB D RESET_B} }
        sh_dffsr    { return {CLK CLKB D RESET_B SET_B} }
    }
    error "unknown cell \"$cell\""
}

proc ::char::has_set {cell} {
    return [expr {"SET_B" in [inputs $cell]}]
}

# Deck pieces

proc ::char::farads {pf} {
    return [format %.6e [expr {$pf * 1e-12}]]
}

proc ::char::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# PWL points of a signal that starts at a level and moves at each event
# {start_ns ramp_ns level}
proc ::char::wave {initial events} {
    set points [list 0 $initial]
    set level $initial
    set last 0.0
    foreach event $events {
        lassign $event start ramp target
        if {$start <= $last || $ramp <= 0} {
            error "waveform events out of order at $start ns"
        }
        lappend points [seconds $start] $level [seconds [expr {$start + $ramp}]] $target
        set level $target
        set last [expr {$start + $ramp}]
    }
    return $points
}

# The same events with the levels mirrored, for CLKB
proc ::char::inverse {vdd events} {
    return [lmap event $events {
        lassign $event start ramp level
        list $start $ramp [expr {$vdd - $level}]
    }]
}

# One instance of the cell. nets maps each signal port to a node; the
# supplies go to the supply node and to ground.
proc ::char::instance {name netlist nets {supply vpwr}} {
    if {![regexp -nocase -line {^\.subckt\s+(\S+)} [read_text $netlist] -> subckt]} {
        error "no subcircuit in $netlist"
    }
    set line $name
    foreach port [ports $netlist] {
        set key [string toupper $port]
        if {[dict exists $nets $key]} {
            append line " " [dict get $nets $key]
        } elseif {$key in {VPWR VPB}} {
            append line " " $supply
        } elseif {$key in {VGND VNB}} {
            append line " 0"
        } else {
            error "the bench does not drive port $port of $subckt"
        }
    }
    return "$line $subckt"
}

# Sources written with a sweep's first waveforms and altered at every point
proc ::char::sources {waves} {
    set text ""
    foreach {name points} $waves {
        append text "$name [string range $name 1 end] 0 pwl($points)\n"
    }
    return $text
}

proc ::char::alters {waves} {
    return [lmap {name points} $waves {string cat "alter @$name\[pwl\] = \[ $points \]"}]
}

# Measures of one point, printed under names that carry the point
proc ::char::measures {suffix lines} {
    set text ""
    set names {}
    foreach line $lines {
        lassign $line name rest
        append text "meas tran ${name}_$suffix $rest\n"
        lappend names ${name}_$suffix
    }
    append text "print [join $names]\ndestroy all\n"
    return $text
}

# Control section over sweep points, each {alters stop_ns measures}
proc ::char::control {sweep {largest ""}} {
    variable step
    if {$largest eq ""} {
        set largest $step
    }
    set text ".control\n"
    foreach point $sweep {
        lassign $point alters stop measures
        append text [join $alters \n] \n
        append text "tran [seconds $step] [seconds $stop] 0 [seconds $largest]\n"
        append text $measures
    }
    append text ".endc\n.end\n"
    return [list $text [llength $sweep]]
}

# Thresholds in volts: delay, slew low, slew high
proc ::char::levels {corner} {
    variable delay_pct
    variable slew_low_pct
    variable slew_high_pct
    set vdd [dict get [corner $corner] vdd]
    return [list [expr {$vdd * $delay_pct / 100.0}] [expr {$vdd * $slew_low_pct / 100.0}] \
        [expr {$vdd * $slew_high_pct / 100.0}]]
}

# Full 0 to 100% ramp of an input with the given 20 to 80% slew
proc ::char::ramp {slew} {
    variable slew_low_pct
    variable slew_high_pct
    return [expr {$slew * 100.0 / ($slew_high_pct - $slew_low_pct)}]
}

# Delay and slew of one output edge after one input edge; edges are
# "rise N" or "fall N" (the Nth crossing)
proc ::char::edge_measures {prefix input in_edge output out_edge corner} {
    lassign [levels $corner] mid low high
    lassign $in_edge in_dir in_count
    lassign $out_edge out_dir out_count
    if {$out_dir eq "rise"} {
        set first $low
        set second $high
    } else {
        set first $high
        set second $low
    }
    return [list \
        [list ${prefix}_delay "trig v($input) val=$mid $in_dir=$in_count targ v($output) val=$mid $out_dir=$out_count"] \
        [list ${prefix}_slew "trig v($output) val=$first $out_dir=$out_count targ v($output) val=$second $out_dir=$out_count"]]
}

proc ::char::level_measure {name node at} {
    return [list $name "find v($node) at=[seconds $at]"]
}

# Figures

proc ::char::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "ngspice gave no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "ngspice gave $name = $value, which is not a number"
    }
    return $value
}

proc ::char::points {} {
    variable slews
    variable loads
    set points {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        for {set column 0} {$column < [llength $loads]} {incr column} {
            lappend points $row $column
        }
    }
    return $points
}

# A table over slews (rows) and loads (columns) from a figure per point
proc ::char::grid {figures script} {
    variable slews
    variable loads
    set rows {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            lappend values [format %.6g [apply [list {figures point} $script ::char] $figures ${row}_$column]]
        }
        lappend rows $values
    }
    return $rows
}

proc ::char::table {figures name} {
    return [grid $figures "expr {\[figure \$figures ${name}_\$point\] * 1e9}"]
}

# Each output must sit at its rail where the deck looks: {name 1|0}
proc ::char::check_rails {figures corner checks} {
    set vdd [dict get [corner $corner] vdd]
    foreach {row column} [points] {
        foreach {name level} $checks {
            set value [figure $figures ${name}_${row}_$column]
            if {($level && $value < 0.9 * $vdd) || (!$level && $value > 0.1 * $vdd)} {
                error "$name is $value V at point $row $column, not at the [expr {$level ? {high} : {low}}] rail"
            }
        }
    }
}

# JSON

proc ::char::common_fields {cell corner kind} {
    set setting [corner $corner]
    return [list [list cell string $cell] [list corner string $corner] \
        [list vdd number [dict get $setting vdd]] [list temp number [dict get $setting temp]] \
        [list kind string $kind]]
}

proc ::char::delay_json {cell corner related pin sense type tables {extra {}}} {
    variable slews
    variable loads
    set fields [common_fields $cell $corner delay]
    lappend fields [list related string $related] [list pin string $pin] \
        [list timing_sense string $sense] [list timing_type string $type] \
        [list index_1 numbers $slews] [list index_2 numbers $loads]
    foreach {name rows} $tables {
        lappend fields [list $name table $rows]
    }
    return [json_object [concat $fields $extra]]
}

# CLK to Q

# Q rises at the first CLK rise and falls at the second. D changes a whole
# nanosecond before each rise, and RESET_B and SET_B are high.
proc ::char::deck_clk_q {cell corner netlist} {
    variable slews
    variable loads
    variable settle
    variable fast_ramp
    set vdd [dict get [corner $corner] vdd]
    set deck [header "$cell CLK to Q, $corner" $corner $netlist]
    append deck "vpwr vpwr 0 $vdd\n"
    if {[has_set $cell]} {
        append deck "vset_b set_b 0 $vdd\n"
    }
    append deck [instance xdut $netlist {CLK clk CLKB clkb D d Q q RESET_B reset_b SET_B set_b}] \n
    append deck "cload q 0 1f\n"

    set sweep {}
    foreach {row column} [points] {
        set ramp [ramp [lindex $slews $row]]
        set first 0.5
        set fall [expr {$first + $ramp + $settle}]
        set data [expr {$fall + $ramp + 0.2}]
        set second [expr {$data + $fast_ramp + 1.0}]
        set stop [expr {$second + $ramp + $settle}]
        set clock [list [list $first $ramp $vdd] [list $fall $ramp 0] [list $second $ramp $vdd]]
        set waves [list vclk [wave 0 $clock] vclkb [wave $vdd [inverse $vdd $clock]] \
            vd [wave $vdd [list [list $data $fast_ramp 0]]] \
            vreset_b [wave 0 [list [list 0.1 $fast_ramp $vdd]]]]
        if {![llength $sweep]} {
            append deck [sources $waves]
        }
        set alters [alters $waves]
        lappend alters "alter cload [farads [lindex $loads $column]]"
        set lines [concat \
            [edge_measures rise clk {rise 1} q {rise 1} $corner] \
            [edge_measures fall clk {rise 2} q {fall 1} $corner] \
            [list [level_measure high q $fall] [level_measure low q [expr {$stop - 0.01}]]]]
        lappend sweep [list $alters $stop [measures ${row}_$column $lines]]
    }
    lassign [control $sweep] text count
    return [list $deck$text $count]
}

proc ::char::result_clk_q {cell corner figures} {
    check_rails $figures $corner {high 1 low 0}
    return [list clk_q [delay_json $cell $corner CLK Q non_unate rising_edge [list \
        cell_rise [table $figures rise_delay] cell_fall [table $figures fall_delay] \
        rise_transition [table $figures rise_slew] fall_transition [table $figures fall_slew]]]]
}

# RESET_B and SET_B to Q

# Each arc is measured in both clock phases: first with CLK low, then,
# after a CLK rise has loaded Q again, with CLK high. The table takes the
# slower phase at each point, with that phase's transition, because an arc
# without a when condition must hold for its slowest side state. SET_B low
# is one more side state of the clear arc of sh_dffsr, left out because it
# clears faster: at tt, 0.15 ns and 5 fF by 1.5% with CLK low and 2.3% with
# CLK high.
proc ::char::deck_async {cell corner netlist pin} {
    variable slews
    variable loads
    variable settle
    variable fast_ramp
    set vdd [dict get [corner $corner] vdd]
    set node [string tolower $pin]
    set deck [header "$cell $pin to Q, $corner" $corner $netlist]
    append deck "vpwr vpwr 0 $vdd\n"

    # clear: D = 1, a CLK pulse after the power-up reset loads Q = 1.
    # preset: D = 0, and Q = 0 from the power-up reset.
    if {$pin eq "RESET_B"} {
        append deck "vd d 0 $vdd\n"
        if {[has_set $cell]} {
            append deck "vset_b set_b 0 $vdd\n"
        }
        set clock [list [list 0.5 $fast_ramp $vdd] [list 1.5 $fast_ramp 0]]
        set control [list [list 0.1 $fast_ramp $vdd]]
        set initial 0
        set phase_low 2.5
        set out_dir fall
    } else {
        append deck "vd d 0 0\n"
        append deck "vreset_b reset_b 0 pwl([wave 0 [list [list 0.1 $fast_ramp $vdd]]])\n"
        set clock {}
        set control {}
        set initial $vdd
        set phase_low 1.0
        set out_dir rise
    }
    append deck [instance xdut $netlist {CLK clk CLKB clkb D d Q q RESET_B reset_b SET_B set_b}] \n
    append deck "cload q 0 1f\n"

    set sweep {}
    foreach {row column} [points] {
        set ramp [ramp [lindex $slews $row]]
        set release [expr {$phase_low + $ramp + $settle}]
        set capture [expr {$release + $fast_ramp + 1.0}]
        set phase_high [expr {$capture + $fast_ramp + $settle}]
        set stop [expr {$phase_high + $ramp + $settle}]
        set edges [concat $clock [list [list $capture $fast_ramp $vdd]]]
        set moves [concat $control [list [list $phase_low $ramp 0] [list $release $fast_ramp $vdd] \
            [list $phase_high $ramp 0]]]
        set waves [list vclk [wave 0 $edges] vclkb [wave $vdd [inverse $vdd $edges]] \
            v$node [wave $initial $moves]]
        if {![llength $sweep]} {
            append deck [sources $waves]
        }
        set alters [alters $waves]
        lappend alters "alter cload [farads [lindex $loads $column]]"
        set lines [concat \
            [edge_measures low $node {fall 1} q [list $out_dir 1] $corner] \
            [edge_measures high $node {fall 2} q [list $out_dir 2] $corner] \
            [list [level_measure before q [expr {$phase_low - 0.01}]] \
                [level_measure after q [expr {$release - 0.01}]] \
                [level_measure again q [expr {$phase_high - 0.01}]] \
                [level_measure last q [expr {$stop - 0.01}]]]]
        lappend sweep [list $alters $stop [measures ${row}_$column $lines]]
    }
    lassign [control $sweep] text count
    return [list $deck$text $count]
}

proc ::char::deck_reset_q {cell corner netlist} {
    return [deck_async $cell $corner $netlist RESET_B]
}

proc ::char::deck_set_q {cell corner netlist} {
    if {![has_set $cell]} {
        error "$cell has no SET_B"
    }
    return [deck_async $cell $corner $netlist SET_B]
}

proc ::char::slower {figures} {
    set delay [grid $figures {
        expr {max([figure $figures low_delay_$point], [figure $figures high_delay_$point]) * 1e9}
    }]
    set slew [grid $figures {
        set low [figure $figures low_delay_$point]
        set high [figure $figures high_delay_$point]
        expr {[figure $figures [expr {$low >= $high ? "low" : "high"}]_slew_$point] * 1e9}
    }]
    return [list $delay $slew]
}

proc ::char::result_reset_q {cell corner figures} {
    check_rails $figures $corner {before 1 after 0 again 1 last 0}
    lassign [slower $figures] delay slew
    return [list reset_q [delay_json $cell $corner RESET_B Q positive_unate clear \
        [list cell_fall $delay fall_transition $slew]]]
}

proc ::char::result_set_q {cell corner figures} {
    check_rails $figures $corner {before 0 after 1 again 0 last 1}
    lassign [slower $figures] delay slew
    return [list set_q [delay_json $cell $corner SET_B Q negative_unate preset \
        [list cell_rise $delay rise_transition $slew]]]
}

# CK to CLK and CLKB

# One process gives both tables, because every transient switches both
# outputs. Each output carries the index load while the other carries the
# same load, as a head does in its column.
proc ::char::deck_ck {cell corner netlist} {
    variable slews
    variable loads
    variable settle
    variable head_step
    set vdd [dict get [corner $corner] vdd]
    set deck [header "$cell CK to CLK and CLKB, $corner" $corner $netlist]
    append deck "vpwr vpwr 0 $vdd\n"
    append deck [instance xdut $netlist {CK ck CLK clk CLKB clkb}] \n
    append deck "cclk clk 0 1f\ncclkb clkb 0 1f\n"

    set sweep {}
    foreach {row column} [points] {
        set ramp [ramp [lindex $slews $row]]
        set rise 0.5
        set fall [expr {$rise + $ramp + $settle}]
        set stop [expr {$fall + $ramp + $settle}]
        set waves [list vck [wave 0 [list [list $rise $ramp $vdd] [list $fall $ramp 0]]]]
        if {![llength $sweep]} {
            append deck [sources $waves]
        }
        set alters [alters $waves]
        set load [farads [lindex $loads $column]]
        lappend alters "alter cclk $load" "alter cclkb $load"
        set lines [concat \
            [edge_measures clk_rise ck {rise 1} clk {rise 1} $corner] \
            [edge_measures clk_fall ck {fall 1} clk {fall 1} $corner] \
            [edge_measures clkb_fall ck {rise 1} clkb {fall 1} $corner] \
            [edge_measures clkb_rise ck {fall 1} clkb {rise 1} $corner] \
            [list [level_measure clk_high clk $fall] [level_measure clkb_low clkb $fall] \
                [level_measure clk_low clk [expr {$stop - 0.01}]] \
                [level_measure clkb_high clkb [expr {$stop - 0.01}]]]]
        lappend sweep [list $alters $stop [measures ${row}_$column $lines]]
    }
    lassign [control $sweep $head_step] text count
    return [list $deck$text $count]
}

# Each output's file also carries the head's rated load, where the driver
# found one, as its max_capacitance
proc ::char::result_ck {cell corner figures {rated {}}} {
    check_rails $figures $corner {clk_high 1 clkb_low 0 clk_low 0 clkb_high 1}
    set extra {}
    if {[llength $rated]} {
        set extra [rating_fields $rated]
    }
    set result {}
    foreach pin {CLK CLKB} sense {positive_unate negative_unate} {
        set prefix [string tolower $pin]
        lappend result ck_$prefix [delay_json $cell $corner CK $pin $sense combinational [list \
            cell_rise [table $figures ${prefix}_rise_delay] cell_fall [table $figures ${prefix}_fall_delay] \
            rise_transition [table $figures ${prefix}_rise_slew] \
            fall_transition [table $figures ${prefix}_fall_slew]] $extra]
    }
    return $result
}

# Rated load of a head

# The rated load is the largest column load a phase at which the head's
# column bench still holds its skew and slew limits at every CK slew. One
# ngspice process alters the linear capacitor of every slice: first the
# nominal column, which must hold, then a bisection over rating_span fF a
# phase above it. The loads are the measured charge over VDD.
proc ::char::rating_bracket {cell} {
    variable rating_span
    set low $::column::rest_ff
    return [list $low [expr {$low + $rating_span / double([::column::slice_count $cell])}]]
}

proc ::char::rating_deck {cell corner netlist} {
    variable slews
    variable rating_steps
    set setting [corner $corner]
    set vdd [dict get $setting vdd]
    set models "[models [dict get $setting process]]\n.temp [dict get $setting temp]"
    lassign [::column::circuit_deck $cell $models $netlist $vdd [lindex $slews 0] "$cell rated load, $corner"] \
        deck far_clk far_clkb
    lassign [rating_bracket $cell] low high
    append deck ".control\nsetplot const\n"
    append deck "let low = ${low}e-15\nlet high = ${high}e-15\nlet trial = low\n"
    for {set step 0} {$step <= $rating_steps} {incr step} {
        append deck "\n* step $step\n"
        if {$step} {
            append deck "let trial = (low + high) / 2\n"
        }
        append deck "let ok = 1\nalterparam rest_cap = \$&trial\nreset\n"
        set index 0
        foreach slew $slews {
            append deck [::column::transient ${step}_$index $slew $vdd $far_clk $far_clkb 1]
            incr index
        }
        append deck "setplot const\necho rest_$step = \$&trial\necho holds_$step = \$&ok\n"
        if {$step} {
            append deck "if ok = 1\n  let low = trial\nelse\n  let high = trial\nend\n"
        }
    }
    append deck ".endc\n.end\n"
    return [list $deck [expr {($rating_steps + 1) * [llength $slews]}]]
}

# The search again from its printed measures, judged by the bench: every
# trial must be the one the bisection asks for, and ngspice's verdict must
# be the bench's. Returns {inside past}, the worst figures of the largest
# load that held and of the least that did not.
proc ::char::rating_result {cell corner figures} {
    variable slews
    variable rating_steps
    set vdd [dict get [corner $corner] vdd]
    lassign [rating_bracket $cell] low high
    set past {}
    for {set step 0} {$step <= $rating_steps} {incr step} {
        set tried [expr {[::column::value $figures rest_$step] * 1e15}]
        set wanted [expr {$step ? ($low + $high) / 2.0 : $low}]
        if {abs($tried - $wanted) > 1e-4 * $wanted} {
            error "step $step of the search tried $tried fF a slice, where the bisection asks for $wanted fF"
        }
        set worst [lindex [::column::summary $figures $slews $vdd ${step}_] 1]
        dict set worst rest_ff $tried
        set holds [::column::holds $worst]
        set said [::column::value $figures holds_$step]

        # ngspice compares seconds and the bench picoseconds, so the two
        # may part by rounding where a figure sits on its limit
        if {$said != $holds && [::column::margin $worst] < 1e-6} {
            set holds $said
        }
        if {$said != $holds} {
            error "ngspice judged step $step [expr {$said ? {within} : {past}}] the limits, the bench [expr {$holds ? {within} : {past}}] them"
        }
        if {$step == 0} {
            if {!$holds} {
                error [format "%s fails its own column at %s: %.1f and %.1f ps of skew, %.1f ps of slew with %.2f fF a phase" \
                    $cell $corner [dict get $worst skew_ckrise_ps] [dict get $worst skew_ckfall_ps] \
                    [dict get $worst slew_max_ps] [dict get $worst load_ff]]
            }
            set inside $worst
        } elseif {$holds} {
            set low $tried
            set inside $worst
        } else {
            set high $tried
            set past $worst
        }
    }
    if {![llength $past]} {
        error [format "%s still holds its limits with %.2f fF a phase at %s, near the top of the search" \
            $cell [dict get $inside load_ff] $corner]
    }
    return [list $inside $past]
}

proc ::char::rating {cell corner netlist folder} {
    lassign [rating_deck $cell $corner $netlist] deck count
    set rated [rating_result $cell $corner [run $folder $deck]]
    return [list $rated $count]
}

# max_capacitance in pF, and the figures at both ends of the last bracket
proc ::char::rating_fields {rated} {
    lassign $rated inside past
    set parts {}
    foreach {name figures} [list inside $inside past $past] {
        set fields {}
        foreach key {load_ff load_clk_ff load_clkb_ff skew_ckrise_ps skew_ckfall_ps slew_max_ps rest_ff} {
            lappend fields [list $key number [format %.6g [dict get $figures $key]]]
        }
        lappend parts [list $name raw [json_object $fields]]
    }
    return [list [list max_capacitance number [format %.6g [expr {[dict get $inside load_ff] / 1000.0}]]] \
        [list rating raw [json_object $parts]]]
}

# Pin capacitance

# Quiet levels of the other inputs while a data or control pin ramps from 0
# to VDD. Every pin gets its own instance, and a flip-flop starts from a
# RESET_B pulse (pulse) or, for SET_B's own bench, from set held.
#   D: CLK low, so the master is open and D drives m.
#   RESET_B: released by its ramp with D low and CLK low, so nothing else moves.
#   SET_B: released by its ramp with D high and CLK low.
proc ::char::pin_levels {cell pin} {
    if {[is_head $cell]} {
        return {}
    }
    set levels [dict create CLK low CLKB high D high RESET_B pulse SET_B high]
    switch -- $pin {
        RESET_B { dict set levels D low }
        SET_B   { dict set levels RESET_B high }
    }
    if {![has_set $cell]} {
        dict unset levels SET_B
    }
    dict unset levels $pin
    return $levels
}

proc ::char::clock_pins {cell} {
    return [lmap pin [inputs $cell] {expr {$pin in {CLK CLKB} ? $pin : [continue]}}]
}

# A window around one edge that starts at begin, ns
proc ::char::pin_charge {name source begin} {
    variable pin_lead
    variable pin_window
    set from [seconds [expr {$begin - $pin_lead}]]
    set to [seconds [expr {$begin + $pin_window}]]
    return [list $name "integ i($source) from=$from to=$to"]
}

# CLK and CLKB are measured together, driven exactly opposite by one ramp
# as the head drives them, because capacitance between the two, in wire or
# through the transmission gates' channels, counts twice when they move
# opposite. Each stored state has its own instance with D held at its
# level: after the RESET_B pulse one fast CLK pulse loads it into both
# latches, and then CLK rises and falls once, each edge in its own window.
proc ::char::deck_capacitance {cell corner netlist} {
    variable pin_start
    variable pin_ramp
    variable pin_lead
    variable pin_window
    variable fast_ramp
    set vdd [dict get [corner $corner] vdd]
    set deck [header "$cell input pin capacitance, $corner" $corner $netlist]
    append deck "vpwr vpwr 0 $vdd\nvhigh high 0 $vdd\n"
    append deck "vpulse pulse 0 pwl([wave 0 [list [list 0.1 $fast_ramp $vdd]]])\n"
    set fall [expr {$pin_start + $pin_window + $pin_lead}]
    set stop [expr {$fall + $pin_window}]
    set lines {}

    # data and control pins
    foreach pin [inputs $cell] {
        if {$pin in [clock_pins $cell]} {
            continue
        }
        set node [string tolower $pin]_pin
        set nets [dict create Q q_$node CLK clk_$node CLKB clkb_$node]
        dict for {other level} [pin_levels $cell $pin] {
            dict set nets $other [dict get {low 0 high high pulse pulse} $level]
        }
        dict set nets $pin $node
        append deck [instance x$node $netlist $nets] \n
        append deck "v$node $node 0 pwl([wave 0 [list [list $pin_start $pin_ramp $vdd]]])\n"
        lappend lines [pin_charge q_$node v$node $pin_start]
    }

    # clock pins, one instance a stored state
    if {[llength [clock_pins $cell]]} {
        set events [list [list 0.3 $fast_ramp $vdd] [list 0.8 $fast_ramp 0] \
            [list $pin_start $pin_ramp $vdd] [list $fall $pin_ramp 0]]
        foreach state {0 1} {
            set suffix q$state
            set nets [dict create CLK clk_$suffix CLKB clkb_$suffix Q stored_$suffix \
                D [expr {$state ? "high" : 0}] RESET_B pulse SET_B high]
            append deck [instance xclock_$suffix $netlist $nets] \n
            append deck "vclk_$suffix clk_$suffix 0 pwl([wave 0 $events])\n"
            append deck "vclkb_$suffix clkb_$suffix 0 pwl([wave $vdd [inverse $vdd $events]])\n"
            foreach pin {clk clkb} first {rise fall} second {fall rise} {
                lappend lines [pin_charge q_${pin}_${first}_$suffix v${pin}_$suffix $pin_start] \
                    [pin_charge q_${pin}_${second}_$suffix v${pin}_$suffix $fall]
            }
            lappend lines [level_measure clk_high_$suffix stored_$suffix [expr {$fall - $pin_lead}]] \
                [level_measure clk_low_$suffix stored_$suffix [expr {$stop - 0.01}]]
        }
    }
    lassign [control [list [list {} $stop [measures pins $lines]]]] text count
    return [list $deck$text $count]
}

# pF from the charge in coulombs that a source gave over one edge
proc ::char::swing_capacitance {charge edge vdd} {
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    return [expr {-$charge / $swing * 1e12}]
}

# A pin's figure is its charge over its swing. A clock pin's is the largest
# of its four, which stay under switching for the Liberty writer to find
# rise and fall.
proc ::char::result_capacitance {cell corner figures} {
    set vdd [dict get [corner $corner] vdd]
    foreach state [expr {[llength [clock_pins $cell]] ? {0 1} : {}}] {
        foreach phase {high low} {
            set value [figure $figures clk_${phase}_q${state}_pins]
            if {abs($value - $state * $vdd) > 0.1 * $vdd} {
                error "the clock pin bench for Q = $state has Q = $value V with CLK $phase"
            }
        }
    }
    set pins {}
    set switching {}
    foreach pin [inputs $cell] {
        set node [string tolower $pin]
        if {$pin ni [clock_pins $cell]} {
            set charge [figure $figures q_${node}_pin_pins]
            lappend pins [list $pin number [format %.6g [swing_capacitance $charge rise $vdd]]]
            continue
        }
        set largest 0.0
        set edges {}
        foreach edge {rise fall} {
            set states {}
            foreach state {0 1} {
                set value [swing_capacitance [figure $figures q_${node}_${edge}_q${state}_pins] $edge $vdd]
                set largest [expr {max($largest, $value)}]
                lappend states [list Q$state number [format %.6g $value]]
            }
            lappend edges [list $edge raw [json_object $states]]
        }
        lappend pins [list $pin number [format %.6g $largest]]
        lappend switching [list $pin raw [json_object $edges]]
    }
    set fields [common_fields $cell $corner capacitance]
    lappend fields [list pins raw [json_object $pins]]
    if {[llength $switching]} {
        lappend fields [list switching raw [json_object $switching]]
    }
    return [list capacitance [json_object $fields]]
}

# Leakage

# Each state gets its own instance and supply, and the figure is the supply
# current of the settled state, from an operating point. A transient does
# not serve here: with D low, a floating node inside the master takes
# microseconds to reach its level, and the current with it. The latches are
# steered into their state with nodesets on the storage nodes, and an
# output is checked afterwards.
# States: {when {PIN level ...} {output level} {node level ...}}
proc ::char::leakage_states {cell vdd} {
    if {[is_head $cell]} {
        return [list "!CK" {CK 0} {CLK 0} {} "CK" [list CK $vdd] [list CLK $vdd] {}]
    }
    set states {}
    foreach clock {0 1} {
        foreach data {0 1} {
            set when [expr {$clock ? "CLK & !CLKB" : "!CLK & CLKB"}]
            append when [expr {$data ? " & D & Q" : " & !D & !Q"}] " & RESET_B"
            set high [expr {$data * $vdd}]
            set low [expr {$vdd - $high}]
            set levels [list CLK [expr {$clock * $vdd}] CLKB [expr {$vdd - $clock * $vdd}] \
                D $high RESET_B $vdd]
            if {[has_set $cell]} {
                append when " & SET_B"
                lappend levels SET_B $vdd
            }
            lappend states $when $levels [list Q $high] [list m $high mb $low s $low sb $high]
        }
    }
    return $states
}

proc ::char::deck_leakage {cell corner netlist} {
    set vdd [dict get [corner $corner] vdd]
    set deck [header "$cell leakage, $corner" $corner $netlist]
    set control ".control\nop\n"
    set index 0
    foreach {when levels output nodes} [leakage_states $cell $vdd] {
        set nets [dict create Q q$index CLK clk$index CLKB clkb$index]
        append deck "vpwr$index vpwr$index 0 $vdd\n"
        dict for {pin value} $levels {
            set node [string tolower $pin]$index
            dict set nets $pin $node
            append deck "v$node $node 0 $value\n"
        }
        append deck [instance xstate$index $netlist $nets vpwr$index] \n
        dict for {node value} $nodes {
            append deck ".nodeset v(xstate$index.$node)=$value\n"
        }
        set check [string tolower [lindex $output 0]]$index
        append control "let current_$index = i(vpwr$index)\nlet output_$index = v($check)\n"
        append control "print current_$index output_$index\n"
        incr index
    }
    append control ".endc\n.end\n"
    return [list $deck$control 0]
}

proc ::char::result_leakage {cell corner figures} {
    set vdd [dict get [corner $corner] vdd]
    set states {}
    set index 0
    foreach {when levels output nodes} [leakage_states $cell $vdd] {
        lassign $output pin level
        set value [figure $figures output_$index]
        if {abs($value - $level) > 0.1 * $vdd} {
            error "the operating point of $when has $pin = $value V"
        }
        set value [expr {-[figure $figures current_$index] * $vdd * 1e9}]
        lappend states [json_object [list [list when string $when] [list value number [format %.6g $value]]]]
        incr index
    }
    set fields [common_fields $cell $corner leakage]
    lappend fields [list states raw "\[[join $states {, }]\]"]
    return [list leakage [json_object $fields]]
}

# Internal energy

# A transient is cut into slots of equal length, with one input event near
# the start of each. A slot's internal energy is the supply's energy over it
# less the quiet current (the mean of the currents at the ends of this slot
# and of the one before) over its length, and less the load's C V^2 where
# the supply charged the load.
#   flip-flop: 0 reset, 1 CLK rise, 2 CLK fall (D = Q = 0), 3 D rise (CLK low),
#   4 CLK rise, Q rises, 5 CLK fall, 6 CLK rise (D = Q = 1), 7 D fall and
#   8 D rise (CLK high), 9 CLK fall, 10 D fall (CLK low), 11 CLK rise, Q falls
#   head: 0 quiet, 1 CK rise, 2 CK fall
proc ::char::slot_events {cell} {
    if {[is_head $cell]} {
        return {{} {CK 1} {CK 0}}
    }
    return {{RESET_B 1} {CLK 1} {CLK 0} {D 1} {CLK 1} {CLK 0} {CLK 1} {D 0} {D 1} {CLK 0} {D 0} {CLK 1}}
}

proc ::char::slot_length {slew} {
    variable settle
    return [expr {[ramp $slew] + $settle + 0.1}]
}

proc ::char::deck_energy {cell corner netlist} {
    variable slews
    variable loads
    variable fast_ramp
    variable quiet
    variable energy_step
    set vdd [dict get [corner $corner] vdd]
    set deck [header "$cell internal energy, $corner" $corner $netlist]
    append deck "vpwr vpwr 0 $vdd\n"
    if {[is_head $cell]} {
        append deck [instance xdut $netlist {CK ck CLK clk CLKB clkb}] \n
        append deck "cclk clk 0 1f\ncclkb clkb 0 1f\n"
        set initial {CK 0}
    } else {
        if {[has_set $cell]} {
            append deck "vset_b set_b 0 $vdd\n"
        }
        append deck [instance xdut $netlist {CLK clk CLKB clkb D d Q q RESET_B reset_b SET_B set_b}] \n
        append deck "cload q 0 1f\n"
        set initial {CLK 0 D 0 RESET_B 0}
    }
    set events [slot_events $cell]

    set sweep {}
    foreach {row column} [points] {
        set ramp [ramp [lindex $slews $row]]
        set slot [slot_length [lindex $slews $row]]
        set moves [dict create]
        for {set index 0} {$index < [llength $events]} {incr index} {
            lassign [lindex $events $index] pin level
            if {$pin eq ""} {
                continue
            }
            set length [expr {$pin eq "RESET_B" ? $fast_ramp : $ramp}]
            dict lappend moves $pin [list [expr {$index * $slot + 0.1}] $length [expr {$level * $vdd}]]
        }
        set waves {}
        foreach {pin level} $initial {
            set node [string tolower $pin]
            lappend waves v$node [wave $level [dict get $moves $pin]]
            if {$pin eq "CLK"} {
                lappend waves vclkb [wave $vdd [inverse $vdd [dict get $moves $pin]]]
            }
        }
        if {![llength $sweep]} {
            append deck [sources $waves]
        }
        set alters [alters $waves]
        set load [farads [lindex $loads $column]]
        if {[is_head $cell]} {
            lappend alters "alter cclk $load" "alter cclkb $load"
        } else {
            lappend alters "alter cload $load"
        }
        set lines {}
        for {set index 0} {$index < [llength $events]} {incr index} {
            set start [expr {$index * $slot}]
            set end [expr {$start + $slot}]
            lappend lines [list charge$index "integ i(vpwr) from=[seconds $start] to=[seconds $end]"] \
                [list current$index "avg i(vpwr) from=[seconds [expr {$end - $quiet}]] to=[seconds $end]"]
        }
        set stop [expr {[llength $events] * $slot}]
        lappend sweep [list $alters $stop [measures ${row}_$column $lines]]
    }
    lassign [control $sweep $energy_step] text count
    return [list $deck$text $count]
}

# Internal energy of each slot of one point, pJ
proc ::char::slot_energies {cell corner figures point} {
    variable slews
    set vdd [dict get [corner $corner] vdd]
    set slot [expr {[slot_length [lindex $slews [lindex [split $point _] 0]]] * 1e-9}]
    set energies {}
    set count [llength [slot_events $cell]]
    for {set index 1} {$index < $count} {incr index} {
        set supply [expr {-[figure $figures charge${index}_$point] * $vdd}]
        set before [figure $figures current[expr {$index - 1}]_$point]
        set after [figure $figures current${index}_$point]
        set quiet [expr {-($before + $after) / 2.0 * $vdd * $slot}]
        lappend energies [expr {($supply - $quiet) * 1e12}]
    }
    return [linsert $energies 0 {}]
}

proc ::char::nearest {values value} {
    set best 0
    for {set index 0} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index] - $value) < abs([lindex $values $best] - $value)} {
            set best $index
        }
    }
    return $best
}

# dimensions: 1 for a list over index_1, 2 for a table
proc ::char::power_json {pin related when dimensions rise fall} {
    variable slews
    variable loads
    set fields [list [list pin string $pin]]
    if {$related eq ""} {
        lappend fields {related raw null}
    } else {
        lappend fields [list related string $related]
    }
    if {$when ne ""} {
        lappend fields [list when string $when]
    }
    lappend fields [list index_1 numbers $slews]
    if {$dimensions == 2} {
        lappend fields [list index_2 numbers $loads] [list rise_power table $rise] [list fall_power table $fall]
    } else {
        lappend fields {index_2 raw null} [list rise_power numbers $rise] [list fall_power numbers $fall]
    }
    return [json_object $fields]
}

# Flip-flop inputs get tables over their own slew at the load nearest the
# nominal one, as the kit's input pins do: the CLK edges with D steady, the
# mean of Q = 0 and Q = 1, and D's edges in each clock phase. Q's energy at
# a CLK rise is a table over CLK slew and load, less the same point's CLK
# edge with D steady and less the load's C V^2.
#
# Every CK edge of the head switches both outputs, and each output's arc
# for CK carries the whole edge, less the C V^2 of the output that rises.
# That is the energy signoff's arcs check finds for either output, but a
# power tool that adds both outputs counts the head twice. CK gets no
# energy of its own, since none of its edges leaves the outputs still.
# A slot's energy over the grid, less the mean of the baseline slots and,
# where the supply charged the load in that slot, less the load's C V^2
proc ::char::slot_table {cell corner figures slot baseline charged} {
    variable slews
    variable loads
    set vdd [dict get [corner $corner] vdd]
    set rows {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            set energy [slot_energies $cell $corner $figures ${row}_$column]
            set value [lindex $energy $slot]
            foreach other $baseline {
                set value [expr {$value - [lindex $energy $other] / double([llength $baseline])}]
            }
            if {$charged} {
                set value [expr {$value - [lindex $loads $column] * $vdd * $vdd}]
            }
            lappend values [format %.6g $value]
        }
        lappend rows $values
    }
    return $rows
}

proc ::char::result_energy {cell corner figures} {
    variable slews
    variable loads
    variable energy_load
    if {[is_head $cell]} {
        set rise [slot_table $cell $corner $figures 1 {} 1]
        set fall [slot_table $cell $corner $figures 2 {} 1]
        set entries [list [power_json CLK CK "" 2 $rise $fall] [power_json CLKB CK "" 2 $fall $rise]]
    } else {
        # input edges over slew at the nominal load: name slots
        set nominal [nearest $loads $energy_load]
        set series [dict create]
        for {set row 0} {$row < [llength $slews]} {incr row} {
            set energy [slot_energies $cell $corner $figures ${row}_$nominal]
            foreach {name slots} {clk_rise {1 6} clk_fall {2 5} d_rise_low 3 d_fall_low 10
                    d_rise_high 8 d_fall_high 7} {
                set sum 0.0
                foreach slot $slots {
                    set sum [expr {$sum + [lindex $energy $slot]}]
                }
                dict lappend series $name [format %.6g [expr {$sum / [llength $slots]}]]
            }
        }
        set when [expr {[has_set $cell] ? " & RESET_B & SET_B" : " & RESET_B"}]
        set entries [list \
            [power_json CLK "" "" 1 [dict get $series clk_rise] [dict get $series clk_fall]] \
            [power_json D "" "!CLK & CLKB$when" 1 [dict get $series d_rise_low] [dict get $series d_fall_low]] \
            [power_json D "" "CLK & !CLKB$when" 1 [dict get $series d_rise_high] [dict get $series d_fall_high]] \
            [power_json Q CLK "" 2 [slot_table $cell $corner $figures 4 {1 6} 1] \
                [slot_table $cell $corner $figures 11 {1 6} 0]]]
    }
    set fields [common_fields $cell $corner energy]
    lappend fields [list internal_power raw "\[[join $entries {, }]\]"]
    return [list energy [json_object $fields]]
}

# Jobs

proc ::char::outputs {table} {
    return [expr {$table eq "ck" ? {ck_clk ck_clkb} : $table}]
}

# Runs one table's process in build/char/run/CELL.CORNER.TABLE and writes
# its JSON files; returns the number of transients. The files of an earlier
# run go first, so that a failed table leaves none behind.
proc ::char::job {cell corner table args} {
    variable root
    variable output
    set options [dict merge [list -netlist "" -output $output \
        -run [file join $root build char run]] $args]
    corner $corner
    if {$table ni [tables $cell]} {
        error "no table $table for $cell: expected one of [join [tables $cell] {, }]"
    }
    foreach name [outputs $table] {
        file delete [file join [dict get $options -output] $cell $corner $name.json]
    }
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [netlist $cell]
    }
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    lassign [deck_$table $cell $corner [file normalize $netlist]] deck count
    set figures [run [file join [dict get $options -run] $cell.$corner.$table] $deck]
    set arguments [list $cell $corner $figures]
    if {$table eq "ck"} {
        lassign [rating $cell $corner [file normalize $netlist] \
            [file join [dict get $options -run] $cell.$corner.rating]] rated steps
        lappend arguments $rated
        incr count $steps
    }
    foreach {name text} [result_$table {*}$arguments] {
        write_json [file join [dict get $options -output] $cell $corner $name.json] $text
    }
    return $count
}

# Runs every job in a pool of worker processes; returns {processes transients failures}
proc ::char::pool {jobs workers} {
    variable pool_state
    array unset pool_state
    set pool_state(waiting) $jobs
    set pool_state(running) 0
    set pool_state(processes) 0
    set pool_state(transients) 0
    set pool_state(failures) {}
    set pool_state(done) 0
    for {set count 0} {$count < $workers} {incr count} {
        launch
    }
    if {$pool_state(running)} {
        vwait ::char::pool_state(done)
    }
    return [list $pool_state(processes) $pool_state(transients) $pool_state(failures)]
}

proc ::char::launch {} {
    variable pool_state
    variable script
    if {![llength $pool_state(waiting)]} {
        return
    }
    set job [lindex $pool_state(waiting) 0]
    set pool_state(waiting) [lrange $pool_state(waiting) 1 end]
    set command [list [info nameofexecutable] $script -job {*}$job]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    set pool_state(text,$channel) ""
    set pool_state(start,$channel) [clock milliseconds]
    fileevent $channel readable [list ::char::collect $channel $job]
    incr pool_state(running)
    incr pool_state(processes)
}

proc ::char::collect {channel job} {
    variable pool_state
    append pool_state(text,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text [string trim $pool_state(text,$channel)]
    set seconds [expr {([clock milliseconds] - $pool_state(start,$channel)) / 1000.0}]
    unset pool_state(text,$channel) pool_state(start,$channel)
    if {!$failed && [regexp {^transients ([0-9]+)$} $text -> count]} {
        incr pool_state(transients) $count
        puts [format "char: %-32s %3d transients %6.1f s" [join $job] $count $seconds]
    } else {
        lappend pool_state(failures) $job
        puts "char: [join $job] FAILED after [format %.1f $seconds] s\n$text"
    }
    incr pool_state(running) -1
    launch
    if {!$pool_state(running)} {
        set pool_state(done) 1
    }
}

proc ::char::main {arguments} {
    variable cells
    variable corners
    if {[lindex $arguments 0] eq "-job"} {
        lassign $arguments - cell corner table
        variable loads
        set loads [load_index $cell]
        puts "transients [job $cell $corner $table]"
        return 0
    }
    set workers [exec nproc]
    set chosen {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-jobs"} {
            set workers [lindex $arguments [incr index]]
            if {![string is integer -strict $workers] || $workers < 1} {
                error "-jobs needs a whole number above 0"
            }
        } elseif {$argument in $cells} {
            lappend chosen $argument
        } else {
            error "usage: tclsh char/char.tcl ?-jobs N? ?CELL ...?, cells [join $cells {, }]"
        }
    }
    if {![llength $chosen]} {
        set chosen $cells
    }

    # Extraction runs here, once, so no two workers start it for one cell.
    # The longest tables go first, so that no long one starts last.
    set jobs {}
    foreach cell $chosen {
        netlist $cell
    }
    foreach table {ck energy reset_q set_q clk_q capacitance leakage} {
        foreach cell $chosen {
            if {$table ni [tables $cell]} {
                continue
            }
            foreach corner [dict keys $corners] {
                lappend jobs [list $cell $corner $table]
            }
        }
    }
    set start [clock milliseconds]
    lassign [pool $jobs $workers] processes transients failures
    puts [format "char: %d ngspice processes, %d transients, %d workers, %.1f s" \
        $processes $transients $workers [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $failures]} {
        puts "char: [llength $failures] failed"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq $::char::script} {
    if {[catch {::char::main $argv} status]} {
        puts stderr "char: $status"
        exit 1
    }
    exit $status
}
