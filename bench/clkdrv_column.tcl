#!/usr/bin/env tclsh
# Column bench of a clock head: CLK and CLKB at the far end of its column, over the CK slews of the Liberty

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval ::column {
    variable script [file normalize [info script]]

    # slices of each head's column
    variable slices {sh_clkdrv 8 sh_clkdrv_2 16}

    # One slice on each phase: 3.40 um of met1 line at the bit pitch, the
    # four minimum clocked gates of a flip-flop and a linear capacitor. The
    # gates take 1.95 fF as charge over VDD from an ideal ramp at tt and
    # 1.8 V (0.53 fF a nfet, 0.45 fF a pfet), and the capacitor tops them up
    # to the 3.0 fF pin budget.
    variable line_ohm 3.0
    variable rest_ff 1.05
    variable gate_w 0.42
    variable gate_l 0.15

    # the rows of signoff/shale.toml, ps
    variable skew_limit 30
    variable slew_limit 250

    # ns; the step is also ngspice's largest internal step
    variable start 0.5
    variable settle 2.0
    variable step 0.005
}

# Slices of a head's column
proc ::column::slice_count {cell} {
    variable slices
    if {![dict exists $slices $cell]} {
        error "no column for $cell: expected one of [join [dict keys $slices] {, }]"
    }
    return [dict get $slices $cell]
}

# CK events of one slew: rise start, fall start, stop, full ramp (ns)
proc ::column::timing {slew} {
    variable start
    variable settle
    set ramp [expr {$slew * 100.0 / ($::char::slew_high_pct - $::char::slew_low_pct)}]
    set fall [expr {$start + $ramp + $settle}]
    set stop [expr {$fall + $ramp + $settle}]
    return [list $start $fall $stop $ramp]
}

proc ::column::ck_points {slew vdd} {
    lassign [timing $slew] rise fall stop ramp
    return [list 0 0 [::char::seconds $rise] 0 [::char::seconds [expr {$rise + $ramp}]] $vdd \
        [::char::seconds $fall] $vdd [::char::seconds [expr {$fall + $ramp}]] 0]
}

# The column model on both phases. The linear capacitor of a slice is the
# parameter rest_cap, so that a search can alter it.
proc ::column::circuit {count} {
    variable line_ohm
    variable gate_w
    variable gate_l
    set text ".subckt column_slice in out vpwr\n"
    append text "rline in out $line_ohm\n"
    append text "crest out 0 {rest_cap}\n"
    append text "xn 0 out 0 0 sky130_fd_pr__nfet_01v8 w=$gate_w l=$gate_l m=2\n"
    append text "xp vpwr out vpwr vpwr sky130_fd_pr__pfet_01v8 w=$gate_w l=$gate_l m=2\n"
    append text ".ends\n"

    # a zero-volt source at each head output counts the charge the column takes
    append text "vqclk clk_head clk0 0\nvqclkb clkb_head clkb0 0\n"
    foreach phase {clk clkb} {
        for {set index 1} {$index <= $count} {incr index} {
            append text "x${phase}$index ${phase}[expr {$index - 1}] ${phase}$index vpwr column_slice\n"
        }
    }
    return $text
}

# Measures of one slew, under names that end in its suffix. The levels are
# read at the end of each half period, where both phases must have settled.
proc ::column::measures {suffix slew vdd far_clk far_clkb} {
    lassign [timing $slew] rise fall stop ramp
    set mid [expr {$vdd * $::char::delay_pct / 100.0}]
    set low [expr {$vdd * $::char::slew_low_pct / 100.0}]
    set high [expr {$vdd * $::char::slew_high_pct / 100.0}]
    set lines [list \
        "ck_rise when v(ck)=$mid rise=1" \
        "ck_fall when v(ck)=$mid fall=1" \
        "clk_rise when v($far_clk)=$mid rise=1" \
        "clk_fall when v($far_clk)=$mid fall=1" \
        "clkb_fall when v($far_clkb)=$mid fall=1" \
        "clkb_rise when v($far_clkb)=$mid rise=1" \
        "clk_slew_rise trig v($far_clk) val=$low rise=1 targ v($far_clk) val=$high rise=1" \
        "clk_slew_fall trig v($far_clk) val=$high fall=1 targ v($far_clk) val=$low fall=1" \
        "clkb_slew_fall trig v($far_clkb) val=$high fall=1 targ v($far_clkb) val=$low fall=1" \
        "clkb_slew_rise trig v($far_clkb) val=$low rise=1 targ v($far_clkb) val=$high rise=1" \
        "q_clk integ i(vqclk) from=[::char::seconds $rise] to=[::char::seconds $fall]" \
        "q_clkb integ i(vqclkb) from=[::char::seconds $fall] to=[::char::seconds $stop]" \
        "clk_high find v($far_clk) at=[::char::seconds [expr {$fall - 0.01}]]" \
        "clkb_low find v($far_clkb) at=[::char::seconds [expr {$fall - 0.01}]]" \
        "clk_low find v($far_clk) at=[::char::seconds [expr {$stop - 0.01}]]" \
        "clkb_high find v($far_clkb) at=[::char::seconds [expr {$stop - 0.01}]]"]
    set text ""
    set names {}
    foreach line $lines {
        set name [lindex $line 0]_$suffix
        append text "meas tran $name [lrange $line 1 end]\n"
        lappend names $name
    }
    append text "print [join $names]\n"
    return $text
}

# The limits in ngspice's terms, for a search inside one process: clears
# const.ok where this slew's skews or slews are past them. The driver judges
# every trial again from the printed measures.
proc ::column::judgement {suffix} {
    variable skew_limit
    variable slew_limit
    set tests [list \
        "abs(clk_rise_$suffix - clkb_fall_$suffix) > ${skew_limit}e-12" \
        "abs(clk_fall_$suffix - clkb_rise_$suffix) > ${skew_limit}e-12"]
    foreach name {clk_slew_rise clk_slew_fall clkb_slew_fall clkb_slew_rise} {
        lappend tests "${name}_$suffix > ${slew_limit}e-12"
    }
    return [join [lmap test $tests {string cat "if $test\n  let const.ok = 0\nend"}] \n]\n
}

# One transient: the CK source altered for the slew, the measures, and the
# judgement where a search asks for it
proc ::column::transient {suffix slew vdd far_clk far_clkb {judged 0}} {
    variable step
    lassign [timing $slew] rise fall stop ramp
    set text "alter @vck\[pwl\] = \[ [ck_points $slew $vdd] \]\n"
    append text "tran [::char::seconds $step] [::char::seconds $stop] 0 [::char::seconds $step]\n"
    append text [measures $suffix $slew $vdd $far_clk $far_clkb]
    if {$judged} {
        append text [judgement $suffix]
    }
    append text "destroy all\n"
    return $text
}

# The head from its netlist and the column of its cell, without analyses;
# returns {text far_clk far_clkb}
proc ::column::circuit_deck {cell header_lines netlist vdd slew title {rest_ff ""}} {
    if {$rest_ff eq ""} {
        set rest_ff $::column::rest_ff
    }
    set count [slice_count $cell]
    set nets [dict create CK ck CLK clk_head CLKB clkb_head VPWR vpwr VPB vpwr VGND 0 VNB 0]
    set connections {}
    foreach port [::char::ports $netlist $cell] {
        set key [string toupper $port]
        if {![dict exists $nets $key]} {
            error "$cell has port $port, which the column bench does not drive"
        }
        lappend connections [dict get $nets $key]
    }
    set deck "* $title\n"
    append deck $header_lines \n
    append deck ".include \"$netlist\"\n"
    append deck ".param rest_cap=[format %.6g $rest_ff]f\n"
    append deck "vpwr vpwr 0 $vdd\n"
    append deck "vck ck 0 pwl([ck_points $slew $vdd])\n"
    append deck "xhead [join $connections] $cell\n"
    append deck [circuit $count]
    return [list $deck clk$count clkb$count]
}

# The bench's deck: one transient for each slew
proc ::column::deck {cell header_lines netlist vdd slews {rest_ff ""}} {
    set title "$cell into a column of [slice_count $cell] slices, CK slews [join $slews {, }] ns"
    lassign [circuit_deck $cell $header_lines $netlist $vdd [lindex $slews 0] $title $rest_ff] \
        deck far_clk far_clkb
    append deck ".control\n"
    set index 0
    foreach slew $slews {
        append deck [transient $index $slew $vdd $far_clk $far_clkb]
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Figures

proc ::column::value {figures name} {
    if {![dict exists $figures $name]} {
        error "ngspice gave no $name"
    }
    set value [dict get $figures $name]
    if {![::char::number $value]} {
        error "ngspice gave $name = $value, which is not a number"
    }
    return $value
}

# One slew's figures from the raw measures, ps and fF: skews at CK rise and
# fall, the signed lead of CLKB, worst slew, later delay of each phase, and
# each phase's column load
proc ::column::slew_figures {raw suffix vdd} {
    foreach name {ck_rise ck_fall clk_rise clk_fall clkb_fall clkb_rise
            clk_slew_rise clk_slew_fall clkb_slew_fall clkb_slew_rise
            q_clk q_clkb clk_high clkb_low clk_low clkb_high} {
        set $name [value $raw ${name}_$suffix]
    }
    foreach {name level} {clk_high 1 clkb_low 0 clk_low 0 clkb_high 1} {
        set volts [set $name]
        if {($level && $volts < 0.9 * $vdd) || (!$level && $volts > 0.1 * $vdd)} {
            error "${name}_$suffix is [format %.3f $volts] V, not at the [expr {$level ? {high} : {low}}] rail"
        }
    }
    foreach name {clk_slew_rise clk_slew_fall clkb_slew_fall clkb_slew_rise q_clk q_clkb} {
        if {[set $name] <= 0} {
            error "${name}_$suffix is [set $name], expected above zero"
        }
    }
    set lead_rise [expr {($clk_rise - $clkb_fall) * 1e12}]
    set lead_fall [expr {($clk_fall - $clkb_rise) * 1e12}]
    return [dict create \
        skew_ckrise_ps [expr {abs($lead_rise)}] \
        skew_ckfall_ps [expr {abs($lead_fall)}] \
        clkb_lead_ckrise_ps $lead_rise \
        clkb_lead_ckfall_ps $lead_fall \
        slew_max_ps [greatest [lmap name {clk_slew_rise clk_slew_fall clkb_slew_fall clkb_slew_rise} {
            expr {[set $name] * 1e12}}]] \
        delay_clk_ps [greatest [list [expr {($clk_rise - $ck_rise) * 1e12}] [expr {($clk_fall - $ck_fall) * 1e12}]]] \
        delay_clkb_ps [greatest [list [expr {($clkb_fall - $ck_rise) * 1e12}] [expr {($clkb_rise - $ck_fall) * 1e12}]]] \
        load_clk_ff [expr {$q_clk / $vdd * 1e15}] \
        load_clkb_ff [expr {$q_clkb / $vdd * 1e15}]]
}

proc ::column::greatest {values} {
    if {![llength $values]} {
        error "no values to compare"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![::char::number $value]} {
            error "not a number: \"$value\""
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::column::least {values} {
    return [expr {-[greatest [lmap value $values {expr {-$value}}]]}]
}

# Figures of every slew and the worst over them: {per worst}, where per is
# a list of dicts in the order of the slews. The worst load is the least of
# the two phases, so that a rating is never above what a phase carried.
proc ::column::summary {raw slews vdd {tag ""}} {
    set per {}
    for {set index 0} {$index < [llength $slews]} {incr index} {
        lappend per [slew_figures $raw $tag$index $vdd]
    }
    set worst [dict create]
    foreach name {skew_ckrise_ps skew_ckfall_ps slew_max_ps delay_clk_ps delay_clkb_ps} {
        dict set worst $name [greatest [lmap figures $per {dict get $figures $name}]]
    }
    foreach name {load_clk_ff load_clkb_ff} {
        dict set worst $name [least [lmap figures $per {dict get $figures $name}]]
    }
    dict set worst load_ff [least [list [dict get $worst load_clk_ff] [dict get $worst load_clkb_ff]]]
    return [list $per $worst]
}

# The least distance of the judged figures from their limits, ps
proc ::column::margin {worst} {
    variable skew_limit
    variable slew_limit
    holds $worst
    return [least [list [expr {abs([dict get $worst skew_ckrise_ps] - $skew_limit)}] \
        [expr {abs([dict get $worst skew_ckfall_ps] - $skew_limit)}] \
        [expr {abs([dict get $worst slew_max_ps] - $slew_limit)}]]]
}

# 1 where the worst figures hold the skew and slew limits
proc ::column::holds {worst} {
    variable skew_limit
    variable slew_limit
    foreach name {skew_ckrise_ps skew_ckfall_ps slew_max_ps} {
        if {![dict exists $worst $name] || ![::char::number [dict get $worst $name]]} {
            error "no figure $name to judge"
        }
    }
    return [expr {[dict get $worst skew_ckrise_ps] <= $skew_limit
        && [dict get $worst skew_ckfall_ps] <= $skew_limit
        && [dict get $worst slew_max_ps] <= $slew_limit}]
}

# Figure names of one slew: 0.01 ns is ck0p01_
proc ::column::prefix {slew} {
    return ck[string map {. p} [format %g $slew]]_
}

proc ::column::report {slews per worst} {
    set lines {}
    foreach slew $slews figures $per {
        dict for {name value} $figures {
            lappend lines [format "%s%s = %.2f" [prefix $slew] $name $value]
        }
    }
    dict for {name value} $worst {
        lappend lines [format "%s = %.2f" $name $value]
    }
    return $lines
}

# One run of the bench in its own folder: {per worst}
proc ::column::run {cell header_lines netlist vdd folder {rest_ff ""}} {
    set slews $::char::slews
    set raw [::char::run $folder [deck $cell $header_lines $netlist $vdd $slews $rest_ff]]
    return [summary $raw $slews $vdd]
}

# A hand CDL with the kit's devices, which are subcircuits, in place of its M lines
proc ::column::schematic {cell folder} {
    set path [file join $::char::root cells $cell $cell.cdl]
    if {![file isfile $path]} {
        error "no schematic for $cell at cells/$cell/$cell.cdl"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        expr {[string match {[Mm]*} $line] ? "X[string range $line 1 end]" : $line}
    }]
    file mkdir $folder
    set netlist [file join $folder $cell.schematic.spice]
    set channel [open $netlist w]
    puts $channel [join $lines \n]
    close $channel
    return $netlist
}

# Signoff's header and netlist when it runs the bench, else the kit's models
# with char's extraction or the schematic at one of the corners
proc ::column::main {arguments} {
    set usage "usage: tclsh bench/clkdrv_column.tcl CELL ?-corner NAME? ?-schematic?"
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error $usage
    }
    slice_count $cell
    set corner ""
    set schematic 0
    set options [lrange $arguments 1 end]
    while {[llength $options]} {
        set options [lassign $options option]
        switch -- $option {
            -corner {
                if {![llength $options]} {
                    error $usage
                }
                set options [lassign $options corner]
            }
            -schematic { set schematic 1 }
            default { error $usage }
        }
    }

    set netlist [::char::environment SIGNOFF_NETLIST]
    if {$netlist ne "" && $corner eq "" && !$schematic} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_CORNER} {
            if {[::char::environment $name] eq ""} {
                error "SIGNOFF_NETLIST is set but $name is not"
            }
        }
        set folder [file normalize [::char::environment SIGNOFF_DIR]]
        set netlist [file normalize $netlist]
        set vdd [::char::environment SIGNOFF_VDD]
        set corner [::char::environment SIGNOFF_CORNER]
        set header_lines ".include \"[file normalize [::char::environment SIGNOFF_HEADER]]\""
        set source "signoff's netlist"
    } else {
        if {$corner eq ""} {
            set corner tt_025C_1v80
        }
        set settings [::char::corner $corner]
        set folder [file join $::char::root build column $cell.$corner]
        if {$schematic} {
            set netlist [schematic $cell $folder]
            set source "the schematic"
        } else {
            set netlist [::char::netlist $cell]
            set source "the extracted netlist"
        }
        set vdd [dict get $settings vdd]
        set header_lines "[::char::models [dict get $settings process]]\n.temp [dict get $settings temp]"
    }
    if {![::char::number $vdd] || $vdd <= 0} {
        error "VDD is '$vdd', not a voltage"
    }
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }

    set started [clock milliseconds]
    lassign [run $cell $header_lines $netlist $vdd $folder] per worst
    foreach line [report $::char::slews $per $worst] {
        puts $line
    }
    puts [format "column: %s from %s at %s, %d slices, %d CK slews, %s, %.1f s" $cell $source $corner \
        [slice_count $cell] [llength $::char::slews] [expr {[holds $worst] ? "within the limits" : "past a limit"}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::column::script} {
    if {[catch {::column::main $::argv} message]} {
        puts stderr "column: $message"
        exit 1
    }
}
