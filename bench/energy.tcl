#!/usr/bin/env tclsh
# Column energy bench: the head and eight sh_dffr beside eight dfrtp_1, with the switched C V² cross-check

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval ::energy {
    variable script [file normalize [info script]]

    variable bits 8
    variable period_ns 10
    variable edge_ns 0.1
    variable warmup 2
    variable measured 8
    variable load_ff 2
    variable reset_ns 1

    # reg8's head: sh_clkdrv_2 while eight sh_dffr load a phase past
    # sh_clkdrv's max_capacitance
    variable head sh_clkdrv_2
    variable flop sh_dffr
    variable kit_flop sky130_fd_sc_hd__dfrtp_1
    variable driver sky130_fd_sc_hd__buf_2

    variable activities {0 0.5 1}
    variable patterns [file join $::char::root tests cases energy]

    # A term is judged only where its switched C V² is at least this share
    # of its side's, because a term that barely switches (the data nodes at
    # activity 0) gives a ratio of two numbers near zero.
    variable judged_share 0.05

    # terms of each side, in print order
    variable terms {
        ours {clock head data inputs}
        kit  {cells inputs}
    }

    # charge runs of the device capacitances, ns
    variable charge_ramp_start 0.1
    variable charge_ramp 0.2
    variable charge_stop 1.0
}

# Data patterns

# Words of a pattern file, each a list of bits from bit 0 up. The name says
# the activity (activity_0.5.pat), and the words must give exactly that.
proc ::energy::read_pattern {path} {
    variable bits
    variable warmup
    variable measured
    if {![regexp {^activity_([0-9.]+)\.pat$} [file tail $path] -> named] || ![::char::number $named]} {
        error "[file tail $path]: a pattern file is named activity_A.pat"
    }
    if {![file isfile $path]} {
        error "no pattern file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^\[01\]{$bits}\$" $line]} {
            error "[file tail $path] line $number: \"$line\" is not $bits bits"
        }
        lappend words [lreverse [split $line ""]]
    }
    set wanted [expr {$warmup + $measured}]
    if {[llength $words] != $wanted} {
        error "[file tail $path]: [llength $words] words, expected $wanted ($warmup warm-up and $measured measured cycles)"
    }
    lassign [activity $words] data_activity q_activity
    foreach {pin value} [list D $data_activity Q $q_activity] {
        if {abs($value - $named) > 1e-9} {
            error "[file tail $path]: $pin toggles at activity $value over the measured cycles, not $named as its name says"
        }
    }
    return $words
}

# Activity of D and of Q over the measured cycles. Word k is set on D in
# cycle k and reaches Q at the next rise, so Q moves one cycle behind D.
proc ::energy::activity {words} {
    variable bits
    variable warmup
    variable measured
    set data 0
    set q 0
    for {set cycle $warmup} {$cycle < $warmup + $measured} {incr cycle} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[lindex $words $cycle $bit] != [lindex $words $cycle-1 $bit]} {
                incr data
            }
            if {[lindex $words $cycle-1 $bit] != [lindex $words $cycle-2 $bit]} {
                incr q
            }
        }
    }
    set count [expr {double($bits * $measured)}]
    return [list [expr {$data / $count}] [expr {$q / $count}]]
}

# Netlists

# A flat extracted netlist: {cell {ports LIST devices LIST caps LIST}}, a
# device {name drain gate source body model params}, a cap {a b farads}.
# Every line must be read; anything else is an error with its line.
proc ::energy::read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens] || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $tokens 0]]
        set where "[file tail $path] line $number"
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "$where: .subckt inside $cell"
            }
            set cell [lindex $tokens 1]
            set ports [lrange $tokens 2 end]
            if {$cell eq "" || [llength [lsearch -all $ports *=*]]} {
                error "$where: unreadable .subckt line"
            }
            set devices {}
            set caps {}
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} {
                error "$where: .ends outside a subcircuit"
            }
            dict set cells $cell [dict create ports $ports devices $devices caps $caps]
            set cell ""
            continue
        }
        if {$cell eq ""} {
            error "$where: \"$line\" outside a subcircuit"
        }
        switch -glob -- $first {
            x* {
                set nodes [lrange $tokens 1 4]
                set model [lindex $tokens 5]
                set params [dict create]
                foreach token [lrange $tokens 6 end] {
                    if {![regexp {^([a-z]+)=(\S+)$} [string tolower $token] -> key value] || ![::char::number $value]} {
                        error "$where: unreadable parameter \"$token\""
                    }
                    dict set params $key $value
                }
                if {![string match sky130_fd_pr__* $model] || [llength [lsearch -all $nodes *=*]] ||
                        ![dict exists $params w] || ![dict exists $params l]} {
                    error "$where: unreadable device \"$line\""
                }

                # a multiplier or finger count would change the capacitance
                # the bench counts for the device
                foreach key [dict keys $params] {
                    if {$key ni {w l ad pd as ps}} {
                        error "$where: device parameter $key, which the bench does not count"
                    }
                }
                lappend devices [list [lindex $tokens 0] {*}$nodes $model $params]
            }
            c* {
                lassign $tokens name a b value
                if {[llength $tokens] != 4 || ![::char::number $value] || $value < 0} {
                    error "$where: unreadable capacitor \"$line\""
                }
                lappend caps [list $a $b $value]
            }
            default {
                error "$where: unparsed line \"$line\""
            }
        }
    }
    if {$cell ne ""} {
        error "[file tail $path]: $cell has no .ends"
    }
    if {![dict size $cells]} {
        error "[file tail $path]: no subcircuit"
    }
    return $cells
}

# A figure of a run, which must be there and be a number
proc ::energy::figure {figures name {what "the run"}} {
    if {![dict exists $figures $name] || ![::char::number [dict get $figures $name]]} {
        error "$what gave no $name"
    }
    return [dict get $figures $name]
}

proc ::energy::subcircuit {cells cell path} {
    if {![dict exists $cells $cell]} {
        error "no .subckt $cell in [file tail $path]"
    }
    return [dict get $cells $cell]
}

# Circuit of one side

# Instances of a side: {name cell ports term}, ports a dict from each port of
# the cell to a node of the deck. term is the term of the instance's own
# inner nets.
proc ::energy::instances {side drive} {
    variable bits
    variable head
    variable flop
    variable kit_flop
    variable driver
    set list {}
    if {$side eq "ours"} {
        set supply vff
        lappend list [list xhead $head \
            {CK ck CLK clk_head CLKB clkb_head VGND 0 VNB 0 VPB vhead VPWR vhead} head]
    } else {
        set supply vcell
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set ports [list D d$bit Q q$bit RESET_B reset_b VGND 0 VNB 0 VPB $supply VPWR $supply]
        if {$side eq "ours"} {
            lappend list [list xff$bit $flop [list CLK clk CLKB clkb {*}$ports] data]
        } else {
            lappend list [list xff$bit $kit_flop [list CLK ck {*}$ports] cells]
        }
    }
    if {$drive eq "buffered"} {
        set inputs [list xbck ck_in ck]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend inputs xbd$bit d_in$bit d$bit
        }
        foreach {name in out} $inputs {
            lappend list [list $name $driver [list A $in X $out VGND 0 VNB 0 VPB vbuf VPWR vbuf] inputs]
        }
    }
    return $list
}

# Nodes of the deck that are held or driven by a source and switch nothing
# that a counted supply pays for
proc ::energy::held {side drive} {
    variable bits
    set nodes {0 vbuf vhead vff vcell reset_b}
    if {$drive eq "buffered"} {
        lappend nodes ck_in
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend nodes d_in$bit
        }
    }
    return $nodes
}

# Term of a node of the deck that no instance owns
proc ::energy::top_term {side node} {
    switch -regexp -- $node {
        {^(ck|d[0-9]+)$} { return inputs }
        {^(clk|clkb)$} { return clock }
        {^(clk_head|clkb_head)$} { return head }
        {^q[0-9]+$} { return [expr {$side eq "ours" ? "data" : "cells"}] }
    }
    error "the energy bench has no term for node $node"
}

# Every switching net of a side with its term and its pieces of
# capacitance: {net {term T wire F gates {KEY ...} diffusions {KEY ...}}}.
# A gate key is {model w l}, a diffusion key {model w l area perimeter}.
proc ::energy::nets {side drive cells paths} {
    variable load_ff
    variable bits
    set held [held $side $drive]
    set nets [dict create]
    set channels {}
    foreach instance [instances $side $drive] {
        lassign $instance name cell ports term
        set circuit [subcircuit $cells $cell [dict get $paths $cell]]
        foreach port [dict get $circuit ports] {
            if {![dict exists $ports $port]} {
                error "$cell has port $port, which the energy bench does not drive"
            }
        }
        foreach device [dict get $circuit devices] {
            lassign $device - drain gate source body model params
            lappend channels [list [net $name $ports $drain] [net $name $ports $source]]
            if {[net $name $ports $body] ni $held} {
                error "$cell [lindex $device 0] has its body on a signal, which the bench cannot count"
            }
            foreach {pin local} [list gate $gate drain $drain source $source] {
                set node [net $name $ports $local]
                if {$node in $held} {
                    continue
                }
                add_net nets $node $side $term
                set w [dict get $params w]
                set l [dict get $params l]
                if {$pin eq "gate"} {
                    dict set nets $node gates [linsert [dict get $nets $node gates] end [list $model $w $l]]
                } else {
                    set prefix [expr {$pin eq "drain" ? "d" : "s"}]
                    foreach key [list a$prefix p$prefix] {
                        if {![dict exists $params $key]} {
                            error "$cell [lindex $device 0] has no $key"
                        }
                    }
                    set key [list $model $w $l [dict get $params a$prefix] [dict get $params p$prefix]]
                    dict set nets $node diffusions [linsert [dict get $nets $node diffusions] end $key]
                }
            }
        }
        foreach cap [dict get $circuit caps] {
            lassign $cap a b farads
            set ends [list [net $name $ports $a] [net $name $ports $b]]
            if {[lindex $ends 0] eq [lindex $ends 1]} {
                continue
            }
            foreach node $ends {
                if {$node ni $held} {
                    add_net nets $node $side $term
                    dict set nets $node wire [expr {[dict get $nets $node wire] + $farads}]
                }
            }
        }
    }
    # An inner net that shares a channel with an input, such as a
    # flip-flop's master node behind its transmission gate, is charged by
    # that input's driver
    foreach pair $channels {
        lassign $pair first second
        foreach {outer inner} [list $first $second $second $first] {
            if {[dict exists $nets $outer] && [dict get $nets $outer term] eq "inputs" &&
                    [string first . $inner] >= 0 && [dict exists $nets $inner]} {
                dict set nets $inner term inputs
            }
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        add_net nets q$bit $side ""
        dict set nets q$bit wire [expr {[dict get $nets q$bit wire] + $load_ff * 1e-15}]
    }
    return $nets
}

# Node of the deck that a net of an instance is on
proc ::energy::net {instance ports local} {
    if {[dict exists $ports $local]} {
        return [dict get $ports $local]
    }
    return [string tolower $instance.$local]
}

proc ::energy::add_net {name node side term} {
    upvar 1 $name nets
    if {[dict exists $nets $node]} {
        return
    }
    if {[string first . $node] < 0} {
        set term [top_term $side $node]
    }
    dict set nets $node [dict create term $term wire 0.0 gates {} diffusions {}]
}

# Decks

# Lines that integrate over the measured window, on ngspice's own time
# points: each interval is weighed by its width and counted where it starts
# inside the window.
proc ::energy::window_lines {from_ns to_ns} {
    return [join [list \
        "let points = length(time)" \
        "let last = points - 1" \
        "let before = points - 2" \
        "let early = time\[0,\$&before\]" \
        "let late = time\[1,\$&last\]" \
        "let dt = late - early" \
        "let inside = (early ge ${from_ns}n) and (early lt ${to_ns}n)" \
        ""] \n]
}

# Integral of a vector expression over the intervals of a mask, printed as
# name
proc ::energy::integral_lines {name expression {mask inside}} {
    set text "let wave = $expression\n"
    append text "let mid = (wave\[0,\$&before\] + wave\[1,\$&last\]) / 2\n"
    append text "let $name = mean(mid * dt * $mask) * last\n"
    append text "echo $name = \$&$name\n"
    return $text
}

# Mask of the intervals within a quarter cycle of a CK edge, rise or fall,
# over the measured cycles
proc ::energy::edge_mask_lines {name edge} {
    variable period_ns
    variable warmup
    variable measured
    set at [expr {$period_ns * ($edge eq "rise" ? 0.25 : 0.75)}]
    set quarter [expr {$period_ns / 4.0}]
    set text "let $name = 0 * early\n"
    for {set cycle $warmup} {$cycle < $warmup + $measured} {incr cycle} {
        set centre [expr {$cycle * $period_ns + $at}]
        append text "let $name = $name + (early ge [expr {$centre - $quarter / 2}]n) * (early lt [expr {$centre + $quarter / 2}]n)\n"
    }
    return $text
}

# Upward swing of a node over the window, volts, printed as name: the sum
# of its rises from one point to the next
proc ::energy::swing_lines {name node} {
    set text "let wave = v($node)\n"
    append text "let move = wave\[1,\$&last\] - wave\[0,\$&before\]\n"
    append text "let $name = mean(move * (move gt 0) * inside) * last\n"
    append text "echo $name = \$&$name\n"
    return $text
}

proc ::energy::supplies {side drive} {
    set list [expr {$side eq "ours" ? {vhead vff} : {vcell}}]
    if {$drive eq "buffered"} {
        lappend list vbuf
    }
    return $list
}

# Ideal sources whose energy counts: only with ideal drive, where they
# stand in for the buffers
proc ::energy::counted_sources {drive} {
    variable bits
    if {$drive ne "ideal"} {
        return {}
    }
    set list {vck ck}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend list vd$bit d$bit
    }
    return $list
}

# Deck of one side at one activity; the switching nets are probed in the
# order of [dict keys $nets]
proc ::energy::deck {side drive words vdd header cells paths nets} {
    variable bits
    variable period_ns
    variable edge_ns
    variable warmup
    variable measured
    variable reset_ns
    variable load_ff
    set period $period_ns
    set from [expr {$warmup * $period}]
    set stop [expr {($warmup + $measured) * $period}]

    set deck "* column energy, $side side, [expr {$drive eq "ideal" ? "ideal sources" : "buffered inputs"}]\n"
    append deck $header \n
    foreach netlist [lsort -unique [dict values $paths]] {
        append deck ".include \"$netlist\"\n"
    }

    foreach supply [supplies $side $drive] {
        append deck "v$supply $supply 0 $vdd\n"
    }
    append deck "vreset reset_b 0 pwl(0 0 ${reset_ns}n 0 [expr {$reset_ns + $edge_ns}]n $vdd)\n"

    # CK rises a quarter into each cycle, and D moves at the middle
    set ck [expr {$drive eq "buffered" ? "ck_in" : "ck"}]
    set rise [expr {$period / 4.0}]
    set width [expr {$period / 2.0 - $edge_ns}]
    append deck "vck $ck 0 pulse(0 $vdd ${rise}n ${edge_ns}n ${edge_ns}n ${width}n ${period}n)\n"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set node [expr {$drive eq "buffered" ? "d_in$bit" : "d$bit"}]
        set level [lindex $words 0 $bit]
        set points [list "0 [expr {$level * $vdd}]"]
        for {set cycle 1} {$cycle < [llength $words]} {incr cycle} {
            set value [lindex $words $cycle $bit]
            if {$value != $level} {
                set time [expr {$cycle * $period + $period / 2.0}]
                lappend points "${time}n [expr {$level * $vdd}]" \
                    "[expr {$time + $edge_ns}]n [expr {$value * $vdd}]"
                set level $value
            }
        }
        append deck "vd$bit $node 0 pwl([join $points {  }])\n"
    }

    foreach instance [instances $side $drive] {
        lassign $instance name cell ports
        set order [dict get [subcircuit $cells $cell [dict get $paths $cell]] ports]
        append deck "$name [lmap port $order {dict get $ports $port}] $cell\n"
    }

    # the head reaches the column through ammeters, which split its energy
    # between its own nets and the flip-flops' clock pins
    if {$side eq "ours"} {
        append deck "vmclk clk_head clk 0\nvmclkb clkb_head clkb 0\n"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        append deck "cq$bit q$bit 0 ${load_ff}f\n"
    }

    # Output points every quarter cycle, each a while after an edge, so the
    # linearised plot holds only settled levels. Swings are counted there,
    # so that feedthrough and overshoot at an edge count for nothing.
    set sample [expr {$period / 4.0}]
    set offset [expr {$sample / 2.0}]
    append deck ".control\n"
    append deck "tran ${sample}n ${stop}n ${offset}n 50p\n"
    append deck [window_lines $from $stop]
    foreach supply [supplies $side $drive] {
        append deck [integral_lines e_$supply "-$vdd * i(v$supply)"]
    }
    foreach {source node} [counted_sources $drive] {
        append deck [integral_lines e_$source "-v($node) * i($source)"]
    }

    # CLK rises with CK and CLKB with its fall; the net charge into the
    # pins around that edge is what the head's supply pays for them, and
    # it does not count ringing as the positive part of the current would
    if {$side eq "ours"} {
        append deck [edge_mask_lines rising rise] [edge_mask_lines falling fall]
        append deck [integral_lines q_clk "i(vmclk)" rising]
        append deck [integral_lines q_clkb "i(vmclkb)" falling]
    }

    # linearize would also take every vector made above
    set made {points last before early late dt inside wave mid}
    foreach supply [supplies $side $drive] {
        lappend made e_$supply
    }
    foreach {source node} [counted_sources $drive] {
        lappend made e_$source
    }
    if {$side eq "ours"} {
        lappend made rising falling q_clk q_clkb
    }
    append deck "unlet $made\nlinearize\n"

    # settled points from the last one before the measured cycles to the
    # last one inside them
    set margin [expr {$offset * 1.1}]
    append deck [window_lines [expr {$from - $margin}] [expr {$stop - $margin}]]
    set index 0
    foreach node [dict keys $nets] {
        append deck [swing_lines up_$index $node]
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Charge-based device capacitance

# Keys of every gate and diffusion that the nets of the given sides touch
proc ::energy::device_keys {nets_list} {
    set gates {}
    set diffusions {}
    foreach nets $nets_list {
        dict for {node piece} $nets {
            lappend gates {*}[dict get $piece gates]
            lappend diffusions {*}[dict get $piece diffusions]
        }
    }
    return [list [lsort -unique $gates] [lsort -unique $diffusions]]
}

proc ::energy::polarity {model} {
    if {[string match *nfet* $model]} {
        return n
    }
    if {[string match *pfet* $model]} {
        return p
    }
    error "$model is neither an nfet nor a pfet"
}

# One transient takes every device through the full swing: a gate with its
# diffusions and body at the rail where it is off, a diffusion with the
# gate, the other diffusion and the body there. The charge over the swing
# divided by VDD is the device's capacitance on that net.
proc ::energy::charge_deck {gates diffusions vdd header} {
    variable charge_ramp_start
    variable charge_ramp
    variable charge_stop
    set end [expr {$charge_ramp_start + $charge_ramp}]
    set deck "* device charge over the full swing\n$header\n"
    append deck "vvdd vdd 0 $vdd\n"
    append deck "vrampn rampn 0 pwl(0 0 ${charge_ramp_start}n 0 ${end}n $vdd)\n"
    append deck "vrampp rampp 0 pwl(0 $vdd ${charge_ramp_start}n $vdd ${end}n 0)\n"
    set index 0
    foreach key $gates {
        lassign $key model w l
        set rest [expr {[polarity $model] eq "n" ? "0" : "vdd"}]
        append deck "vg$index ramp[polarity $model] g$index 0\n"
        append deck "xg$index $rest g$index $rest $rest $model w=$w l=$l ad=0 pd=0 as=0 ps=0\n"
        incr index
    }
    set index 0
    foreach key $diffusions {
        lassign $key model w l area perimeter
        set rest [expr {[polarity $model] eq "n" ? "0" : "vdd"}]
        append deck "vt$index ramp[polarity $model] t$index 0\n"
        append deck "xt$index t$index $rest $rest $rest $model w=$w l=$l ad=$area pd=$perimeter as=$area ps=$perimeter\n"
        incr index
    }
    append deck ".control\ntran 1p ${charge_stop}n\n"
    append deck [window_lines 0 $charge_stop]
    for {set index 0} {$index < [llength $gates]} {incr index} {
        append deck [integral_lines qg$index "abs(i(vg$index))"]
    }
    for {set index 0} {$index < [llength $diffusions]} {incr index} {
        append deck [integral_lines qt$index "abs(i(vt$index))"]
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Capacitance of every key from the charge run's figures, farads
proc ::energy::device_capacitance {gates diffusions figures vdd} {
    set result [dict create]
    foreach {kind keys prefix} [list gate $gates qg diffusion $diffusions qt] {
        set index 0
        foreach key $keys {
            set charge [figure $figures $prefix$index "the charge run"]
            dict set result [list $kind $key] [expr {$charge / $vdd}]
            incr index
        }
    }
    return $result
}

# Capacitance of each net, farads
proc ::energy::net_capacitance {nets devices} {
    set result [dict create]
    dict for {node piece} $nets {
        set total [dict get $piece wire]
        foreach kind {gate diffusion} list {gates diffusions} {
            foreach key [dict get $piece $list] {
                if {![dict exists $devices [list $kind $key]]} {
                    error "no charge measured for the $kind of [join $key]"
                }
                set total [expr {$total + [dict get $devices [list $kind $key]]}]
            }
        }
        dict set result $node $total
    }
    return $result
}

# Accounting

# Measured energy of each term of a side, joules over the window, from the
# figures of its run
proc ::energy::measured_terms {side drive figures vdd} {
    set get [list figure $figures]
    if {$drive eq "ideal"} {
        set total 0.0
        foreach supply [supplies $side $drive] {
            set total [expr {$total + [{*}$get e_$supply]}]
        }
        foreach {source node} [counted_sources $drive] {
            set total [expr {$total + [{*}$get e_$source]}]
        }
        return [dict create all $total]
    }
    if {$side eq "ours"} {
        foreach name {q_clk q_clkb} {
            if {[{*}$get $name] <= 0} {
                error "$name is [{*}$get $name]: the pins did not charge around the CK edge where they should rise"
            }
        }
        set clock [expr {$vdd * ([{*}$get q_clk] + [{*}$get q_clkb])}]
        return [dict create \
            clock $clock \
            head [expr {[{*}$get e_vhead] - $clock}] \
            data [{*}$get e_vff] \
            inputs [{*}$get e_vbuf]]
    }
    return [dict create cells [{*}$get e_vcell] inputs [{*}$get e_vbuf]]
}

# Switched C V² of each term over the window, joules: every net's
# capacitance times VDD times its upward swing
proc ::energy::switched_terms {nets capacitance figures vdd} {
    set result [dict create]
    set index 0
    dict for {node piece} $nets {
        set swing [figure $figures up_$index "the run, for $node,"]
        set term [dict get $piece term]
        set sum [expr {[dict exists $result $term] ? [dict get $result $term] : 0.0}]
        dict set result $term [expr {$sum + [dict get $capacitance $node] * $vdd * $swing}]
        incr index
    }
    return $result
}

# Ratio of measured to switched energy for every term and the whole side.
# Returns {side RATIO terms {TERM {ratio R judged 0|1}}}.
proc ::energy::crosscheck {measured switched} {
    variable judged_share
    set total_measured 0.0
    set total_switched 0.0
    foreach term [dict keys $measured] {
        if {![dict exists $switched $term]} {
            error "no switched C V² for the term $term"
        }
        set total_measured [expr {$total_measured + [dict get $measured $term]}]
        set total_switched [expr {$total_switched + [dict get $switched $term]}]
    }
    foreach term [dict keys $switched] {
        if {![dict exists $measured $term]} {
            error "no measured energy for the term $term"
        }
    }
    if {$total_switched <= 0} {
        error "nothing switched"
    }
    set terms [dict create]
    foreach term [dict keys $measured] {
        set cv2 [dict get $switched $term]
        set judged [expr {$cv2 >= $judged_share * $total_switched}]
        set ratio [expr {$cv2 > 0 ? [dict get $measured $term] / $cv2 : 0.0}]
        dict set terms $term [dict create ratio $ratio judged $judged]
    }
    return [dict create side [expr {$total_measured / $total_switched}] terms $terms]
}

# Least and greatest of the judged term ratios: a list of {label ratio}
proc ::energy::extremes {ratios} {
    if {![llength $ratios]} {
        error "no judged term"
    }
    lassign [lindex $ratios 0] least_label least
    set greatest_label $least_label
    set greatest $least
    foreach pair [lrange $ratios 1 end] {
        lassign $pair label ratio
        if {$ratio < $least} {
            set least $ratio
            set least_label $label
        }
        if {$ratio > $greatest} {
            set greatest $ratio
            set greatest_label $label
        }
    }
    return [list $least_label $least $greatest_label $greatest]
}

# The clock must have run and D must have moved as the pattern says. expected
# is the count of rises of a node over the window, swing its measured upward
# swing in volts; a node may be off by a tenth of a rise.
proc ::energy::check_swing {node expected swing vdd} {
    if {abs($swing / $vdd - $expected) > 0.1} {
        error [format "%s rose %.2f times over the window, not %d" $node [expr {$swing / $vdd}] $expected]
    }
}

proc ::energy::expected_rises {words bit} {
    variable warmup
    variable measured
    set count 0
    for {set cycle $warmup} {$cycle < $warmup + $measured} {incr cycle} {
        if {[lindex $words $cycle $bit] == 1 && [lindex $words $cycle-1 $bit] == 0} {
            incr count
        }
    }
    return $count
}

proc ::energy::check_stimulus {nets figures words vdd} {
    variable bits
    variable measured
    set index 0
    set wanted [dict create ck $measured]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set wanted d$bit [expected_rises $words $bit]
    }
    foreach node [dict keys $nets] {
        if {[dict exists $wanted $node]} {
            check_swing $node [dict get $wanted $node] [figure $figures up_$index] $vdd
            dict unset wanted $node
        }
        incr index
    }
    if {[dict size $wanted]} {
        error "no probe on [join [dict keys $wanted] {, }]"
    }
}

# Runs

proc ::energy::label {activity} {
    return a[string map {. ""} $activity]
}

# Every side at every activity, one ngspice process each, and the charge
# run. runs is a list of {side activity}. Returns a dict keyed by
# {side activity} of {measured DICT switched DICT}, switched empty with
# ideal drive.
proc ::energy::measure {runs drive vdd header paths folder workers} {
    variable measured
    variable patterns
    set cells [dict create]
    foreach path [lsort -unique [dict values $paths]] {
        set cells [dict merge $cells [read_netlist $path]]
    }
    set jobs {}
    set layout [dict create]
    foreach run $runs {
        lassign $run side activity
        if {$side ni {ours kit}} {
            error "unknown side $side"
        }
        set words [read_pattern [file join $patterns activity_$activity.pat]]
        set nets [nets $side $drive $cells $paths]
        dict set layout $run [dict create words $words nets $nets]
        lappend jobs [list $run [file join $folder $side.[label $activity]] \
            [deck $side $drive $words $vdd $header $cells $paths $nets]]
    }
    lassign [device_keys [lmap run $runs {dict get $layout $run nets}]] gates diffusions
    if {$drive eq "buffered"} {
        lappend jobs [list charge [file join $folder charge] [charge_deck $gates $diffusions $vdd $header]]
    }

    set outcomes [::char::run_all $jobs $workers]
    set failures {}
    foreach job $jobs {
        set key [lindex $job 0]
        set outcome [dict get $outcomes $key]
        if {[lindex $outcome 0] ne "ok"} {
            lappend failures "[join $key { at activity }]: [lindex $outcome 1]"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    if {$drive eq "buffered"} {
        set devices [device_capacitance $gates $diffusions [lindex [dict get $outcomes charge] 1] $vdd]
    }
    set results [dict create]
    foreach run $runs {
        lassign $run side activity
        set figures [lindex [dict get $outcomes $run] 1]
        set nets [dict get $layout $run nets]
        set terms [measured_terms $side $drive $figures $vdd]
        set switched {}
        if {$drive eq "buffered"} {
            check_stimulus $nets $figures [dict get $layout $run words] $vdd
            set switched [switched_terms $nets [net_capacitance $nets $devices] $figures $vdd]
        }
        dict set results $run [dict create measured $terms switched $switched]
    }
    return $results
}

# Report

proc ::energy::per_cycle_fj {joules} {
    variable measured
    return [format %.2f [expr {$joules / $measured * 1e15}]]
}

proc ::energy::total {terms} {
    set sum 0.0
    foreach value [dict values $terms] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Lines to print, "name = value" for every figure
proc ::energy::report {results drive} {
    variable activities
    variable terms
    set lines {}
    set judged {}
    foreach activity $activities {
        set tag [label $activity]
        foreach side {ours kit} {
            if {![dict exists $results [list $side $activity]]} {
                continue
            }
            set result [dict get $results [list $side $activity]]
            set measured [dict get $result measured]
            set energy($side) [total $measured]
            lappend lines "${side}_${tag}_fj = [per_cycle_fj $energy($side)]"
            if {$drive ne "buffered"} {
                continue
            }
            set switched [dict get $result switched]
            set check [crosscheck $measured $switched]
            lappend lines "${side}_${tag}_cv2_fj = [per_cycle_fj [total $switched]]"
            lappend lines [format "%s_%s_cv2_ratio = %.3f" $side $tag [dict get $check side]]
            foreach term [dict get $terms $side] {
                set entry [dict get $check terms $term]
                lappend lines "${side}_${tag}_${term}_fj = [per_cycle_fj [dict get $measured $term]]"
                lappend lines "${side}_${tag}_${term}_cv2_fj = [per_cycle_fj [dict get $switched $term]]"
                if {[dict get $entry judged]} {
                    lappend lines [format "%s_%s_%s_cv2_ratio = %.3f" $side $tag $term [dict get $entry ratio]]
                    lappend judged [list ${side}_${tag}_$term [dict get $entry ratio]]
                } else {
                    lappend lines "energy: ${side}_${tag}_$term is under [expr {$::energy::judged_share * 100}]% of the side's switched C V², so its ratio is not judged"
                }
                if {$side eq "ours"} {
                    lappend lines [format "%s_%s_%s_pct = %.1f" $side $tag $term \
                        [expr {100.0 * [dict get $measured $term] / $energy($side)}]]
                }
            }
        }
        if {[info exists energy(ours)] && [info exists energy(kit)]} {
            lappend lines [format "ratio_%s = %.3f" $tag [expr {$energy(ours) / $energy(kit)}]]
        }
        array unset energy
    }
    if {$drive eq "buffered"} {
        lassign [extremes $judged] least_label least greatest_label greatest
        lappend lines [format "cv2_term_ratio_least = %.3f" $least] "energy: least at $least_label"
        lappend lines [format "cv2_term_ratio_greatest = %.3f" $greatest] "energy: greatest at $greatest_label"
    }
    return $lines
}

# Netlists by cell: signoff's of the flip-flop where it passes one, else
# signoff's extraction made here
proc ::energy::netlists {} {
    variable head
    variable flop
    variable kit_flop
    variable driver
    set passed [::char::environment SIGNOFF_NETLIST]
    set paths [dict create]
    dict set paths $flop [expr {$passed ne "" ? [file normalize $passed] : [::char::netlist $flop]}]
    dict set paths $head [::char::netlist $head]
    dict set paths $kit_flop [::char::kit_netlist $kit_flop]
    dict set paths $driver [::char::kit_netlist $driver]
    return $paths
}

# Cores this process may use. nproc alone reports 1 under signoff, which
# sets OMP_NUM_THREADS=1; each ngspice run still has one thread.
proc ::energy::cores {} {
    return [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
}

proc ::energy::main {arguments} {
    variable activities
    variable head
    set heads [dict keys $::char::head_loads]
    set usage "usage: tclsh bench/energy.tcl ?-corner NAME? ?-drive buffered|ideal? ?-head NAME? ?-jobs N? ?-folder DIR?"
    set options [dict create -corner [::char::environment SIGNOFF_CORNER] -drive buffered \
        -head $head -jobs [cores] -folder [::char::environment SIGNOFF_DIR]]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            error $usage
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error $usage
    }
    set drive [dict get $options -drive]
    if {$drive ni {buffered ideal}} {
        error "-drive is buffered or ideal, not $drive"
    }
    if {[dict get $options -head] ni $heads} {
        error "-head is one of [join $heads {, }], not [dict get $options -head]"
    }
    set head [dict get $options -head]
    set workers [dict get $options -jobs]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "-jobs needs a whole number above 0"
    }
    set corner [dict get $options -corner]
    if {$corner eq ""} {
        set corner tt_025C_1v80
    }
    set setting [::char::corner $corner]

    set header [::char::environment SIGNOFF_HEADER]
    if {$header ne ""} {
        set header ".include \"[file normalize $header]\""
        set vdd [::char::environment SIGNOFF_VDD]
    } else {
        set header "[::char::models [dict get $setting process]]\n.temp [dict get $setting temp]"
        set vdd [dict get $setting vdd]
    }
    if {![::char::number $vdd] || $vdd <= 0} {
        error "VDD is '$vdd', not a voltage"
    }
    set folder [dict get $options -folder]
    if {$folder eq ""} {
        set folder [file join $::char::root build energy $corner $drive]
    }
    set folder [file normalize $folder]

    set runs {}
    foreach activity $activities {
        foreach side {ours kit} {
            lappend runs [list $side $activity]
        }
    }
    set started [clock milliseconds]
    set results [measure $runs $drive $vdd $header [netlists] $folder $workers]
    foreach line [report $results $drive] {
        puts $line
    }
    puts [format "energy: %s, %s drive, %s, %d runs in %.1f s" $corner $drive $head [llength $runs] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::energy::script} {
    if {[catch {::energy::main $::argv} message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
