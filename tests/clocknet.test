# Tests of block/clocknet.tcl: the SPEF reader, the deck, and the transient against OpenSTA on the routed block
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block clocknet.tcl]
source [file join $root block skew.tcl]
set env(OMP_NUM_THREADS) 1
set cases [file join $root tests cases clocknet]
set built [file join $root build block]
set runs [makeDirectory clocknet_runs]

# second_2 is at the far end of one of the longest clock wires from the head
# (50 um of CLK in make block-report's table), so the wire adds most there.
set instance second_2
set corner tt_025C_1v80
set spef [file join $built shale_block_nom.spef]

# At tt with nom parasitics and a 0.15 ns CK transition the transient gave
# CLK rise 220.5, CLK fall 236.0, CLKB rise 249.5 and CLKB fall 228.6 ps, and
# OpenSTA 225.4, 240.9, 250.2 and 229.7 ps, so the worst gap is 4.9 ps on
# CLK. The balanced head brings the four arrivals within 30 ps of each
# other, so swapped edges and phases no longer leave the tolerance.
set tolerance_ps 30

proc arrival_names {} {
    return {clk_rise clk_fall clkb_rise clkb_fall}
}

# OpenSTA's arrivals at one flip-flop as the transient gives them: each from
# its own CK edge, {max min} in ps
proc sta_side {arrivals slew instance} {
    set half [expr {$::routed_skew::period * 500.0}]
    set entry [dict get $arrivals $slew $instance]
    set side [dict create]
    foreach name [arrival_names] {
        lassign [split $name _] pin edge
        set pin [string toupper $pin]
        set values [dict get $entry $pin]
        # {max_rise max_fall min_rise min_fall}
        set index [expr {$edge eq "rise" ? 0 : 1}]
        set offset [expr {($pin eq "CLK") == ($edge eq "fall") ? $half : 0.0}]
        dict set side $name [list [expr {[lindex $values $index] - $offset}] \
            [expr {[lindex $values $index+2] - $offset}]]
    }
    return $side
}

# Largest gap in ps between OpenSTA and the transient over the four
# arrivals; pairs maps each OpenSTA arrival to the transient one it is
# compared with
proc largest_gap {sta transient {pairs ""}} {
    if {$pairs eq ""} {
        foreach name [arrival_names] {
            lappend pairs $name $name
        }
    }
    set largest 0.0
    foreach {name other} $pairs {
        foreach value [dict get $sta $name] {
            set gap [expr {abs($value - [dict get $transient $other])}]
            if {$gap > $largest} {
                set largest $gap
            }
        }
    }
    return $largest
}

# The largest gap at one CK transition, with the Liberty that OpenSTA read
proc print_gap {slew gap} {
    puts [format "clocknet: largest gap at %s ns %.1f ps, %s the %s ps tolerance, OpenSTA on %s" $slew $gap \
        [expr {$gap <= $::tolerance_ps ? "inside" : "outside"}] $::tolerance_ps \
        [file join lib shale_$::corner.lib]]
}

proc record {title sta transient} {
    puts "clocknet: $title"
    puts [format "  %-10s %9s %9s %8s" arrival {sta ps} {spice ps} {gap ps}]
    foreach name [arrival_names] {
        set value [lindex [dict get $sta $name] 0]
        set spice [dict get $transient $name]
        puts [format "  %-10s %9.1f %9.1f %+8.1f" $name $value $spice [expr {$spice - $value}]]
    }
    foreach {edge clkb clk} {rise clkb_fall clk_rise fall clkb_rise clk_fall} {
        set sta_skew [expr {[lindex [dict get $sta $clkb] 0] - [lindex [dict get $sta $clk] 0]}]
        set spice_skew [expr {[dict get $transient $clkb] - [dict get $transient $clk]}]
        puts [format "  %-10s %9.1f %9.1f %+8.1f" "skew $edge" $sta_skew $spice_skew [expr {$spice_skew - $sta_skew}]]
    }
}

# the routed block and its parasitics, made here when they are missing
set problem ""
if {![file isfile $spef]} {
    if {[catch {exec make -C $root build/block/shale_block_nom.spef 2>@1} output]} {
        set problem "make build/block/shale_block_nom.spef failed:\n$output"
    }
}
foreach file [list shale_block.v [file tail $spef]] {
    if {$problem eq "" && ![file isfile [file join $built $file]]} {
        set problem "no $file in $built: run make block and make build/block/shale_block_nom.spef"
    }
}
testConstraint built [expr {$problem eq ""}]

test clocknet-0.1 {the block and its parasitics are there} -body {
    set problem
} -result {}

# SPEF reader

test clocknet-1.1 {a small SPEF gives its pins, capacitors in farads and resistors in ohms} -body {
    set read [::clocknet::read_spef [file join $cases small_pf.spef.txt]]
    set clkb [dict get $read nets CLKB]
    list [dict get $read delimiter] [lsort [dict keys [dict get $read nets]]] \
        [dict keys [dict get $clkb pins]] [dict get $clkb pins flop:CLKB master] \
        [dict get $clkb ground] [dict get $clkb coupling] [dict get $clkb resistors]
} -result {: {CK CLK CLKB} {head:CLKB flop:CLKB} sh_dffr {{head:CLKB 1e-15} {CLKB:1 1e-15} {flop:CLKB 1e-15}} {{CLKB:1 CLK:1 1e-15}} {{head:CLKB CLKB:1 12.0} {CLKB:1 flop:CLKB 18.0}}}

test clocknet-1.2 {*C_UNIT 1 FF gives capacitances 1000 times smaller than *C_UNIT 1 PF} -body {
    set pf [dict get [::clocknet::read_spef [file join $cases small_pf.spef.txt]] nets]
    set ff [dict get [::clocknet::read_spef [file join $cases small_ff.spef.txt]] nets]
    set ratios {}
    foreach net {CK CLK CLKB} {
        lappend ratios [expr {[dict get $pf $net total] / [dict get $ff $net total]}]
        foreach kind {ground coupling} {
            foreach a [dict get $pf $net $kind] b [dict get $ff $net $kind] {
                lappend ratios [expr {[lindex $a end] / [lindex $b end]}]
            }
        }
    }
    list [llength $ratios] [lsort -unique [lmap ratio $ratios {format %.9g $ratio}]] \
        [string equal [dict get $pf CLK resistors] [dict get $ff CLK resistors]]
} -result {14 1000 1}

test clocknet-1.3 {a missing file fails} -body {
    ::clocknet::read_spef [file join $cases nothing.spef.txt]
} -returnCodes error -match glob -result {cannot read SPEF */tests/cases/clocknet/nothing.spef.txt}

test clocknet-1.4 {a resistor line without its value fails} -body {
    ::clocknet::read_spef [file join $cases garbled.spef.txt]
} -returnCodes error -result {garbled.spef.txt line 51: cannot read the resistor "2 *2:1 *6:CLK"}

test clocknet-1.5 {a missing net fails} -body {
    ::clocknet::read_spef [file join $cases no_clkb.spef.txt]
} -returnCodes error -match glob -result {*/no_clkb.spef.txt has no net CLKB}

test clocknet-1.6 {an unknown unit fails} -body {
    ::clocknet::read_spef [file join $cases unknown_unit.spef.txt]
} -returnCodes error -result {unknown_unit.spef.txt line 12: unknown unit "UF" in *C_UNIT, expected one of PF, FF}

test clocknet-1.7 {a file that is not SPEF fails} -setup {
    set path [makeFile "module shale_block;\nendmodule" not_spef.spef.txt]
} -body {
    ::clocknet::read_spef $path
} -cleanup {
    removeFile not_spef.spef.txt
} -returnCodes error -match glob -result {*/not_spef.spef.txt is not SPEF: it does not begin with *SPEF}

test clocknet-1.8 {a SPEF cut off inside a net fails} -setup {
    set channel [open [file join $cases small_pf.spef.txt]]
    set text [read $channel]
    close $channel
    set path [makeFile [string range $text 0 [string last *RES $text]+3] cut.spef.txt]
} -body {
    ::clocknet::read_spef $path
} -cleanup {
    removeFile cut.spef.txt
} -returnCodes error -match glob -result {*/cut.spef.txt ends inside the net CLKB}

test clocknet-1.9 {the block's SPEF gives every instance on the clock nets with its master} -constraints built -body {
    set read [::clocknet::read_spef $spef]
    set masters [::clocknet::instances [dict get $read nets] [dict get $read delimiter]]
    lmap name [lsort -dictionary [dict keys $masters]] {list $name [dict get $masters $name]}
} -result {{first_0 sh_dffr} {first_1 sh_dffr} {first_2 sh_dffsr} {first_3 sh_dffsr} {head sh_clkdrv_2} {second_0 sh_dffr} {second_1 sh_dffsr} {second_2 sh_dffr} {second_3 sh_dffsr}}

# Deck

test clocknet-2.1 {the small SPEF's deck: both sides of the CLK to CLKB coupling grounded, Q open, ramp of slew/0.6} -body {
    set deck [::clocknet::deck tt_025C_1v80 [file join $cases small_pf.spef.txt] flop 0.15]
    list [regexp -all -line {^x_\S+ } $deck] \
        [regexp -inline -line {^x_flop .*$} $deck] \
        [regexp -all -line {^r[0-9]+ } $deck] \
        [regexp -all -line {^c[0-9]+ \S+ 0 } $deck] \
        [regexp -inline -line {^vck .*$} $deck] \
        [regexp -all -line {^\* Coupling capacitors .* go to ground} $deck]
} -result {2 {{x_flop n_flop_clk n_flop_clkb 0 n_flop_q vdd 0 0 vdd vdd sh_dffr}} 5 11 {{vck n_ck 0 pwl(0 0 1.0n 0 1.25n 1.8 6.25n 1.8 6.5n 0)}} 1}

test clocknet-2.2 {an instance off the clock nets fails} -body {
    ::clocknet::deck tt_025C_1v80 [file join $cases small_pf.spef.txt] stage 0.15
} -returnCodes error -result {stage is not on the clock nets, which connect flop, head}

test clocknet-2.3 {the block's deck holds every instance once and every resistor of the three nets} -constraints built -body {
    set deck [::clocknet::deck $corner $spef $instance 0.15]
    set resistors 0
    dict for {net entry} [dict get [::clocknet::read_spef $spef] nets] {
        incr resistors [llength [dict get $entry resistors]]
    }
    list [lsort [regexp -all -inline -line {^x_\S+} $deck]] \
        [expr {[regexp -all -line {^r[0-9]+ } $deck] == $resistors}]
} -result {{x_first_0 x_first_1 x_first_2 x_first_3 x_head x_second_0 x_second_1 x_second_2 x_second_3} 1}

# Transient against OpenSTA

if {[testConstraint built]} {
    set sta [::routed_skew::arrivals [file join $runs sta] $corner [file join $built shale_block.v] shale_block $spef]
}

test clocknet-3.1 {at 0.15 ns every arrival agrees with OpenSTA within the tolerance} -constraints built -body {
    set side(0.15) [sta_side $sta 0.15 $instance]
    set transient(0.15) [::clocknet::arrivals [file join $runs tt_0.15] $corner $spef $instance 0.15]
    record "$instance at $corner, nom, CK transition 0.15 ns" $side(0.15) $transient(0.15)
    set gap [largest_gap $side(0.15) $transient(0.15)]
    print_gap 0.15 $gap
    list [expr {abs([dict get $transient(0.15) ck_slew] - 150.0) < 0.5}] [expr {$gap <= $tolerance_ps}]
} -result {1 1}

proc swapped_gaps {} {
    global side transient
    list [largest_gap $side(0.15) [dict map {name value} $transient(0.15) {expr {2 * $value}}]] \
        [largest_gap $side(0.15) $transient(0.15) {clk_rise clkb_rise clk_fall clkb_fall clkb_rise clk_rise clkb_fall clk_fall}] \
        [largest_gap $side(0.15) $transient(0.15) {clk_rise clk_fall clk_fall clk_rise clkb_rise clkb_fall clkb_fall clkb_rise}] \
        [largest_gap $side(0.15) $transient(0.15) {clk_rise clkb_fall clk_fall clkb_rise clkb_rise clk_fall clkb_fall clk_rise}]
}

test clocknet-3.2 {the tolerance catches a factor of 2} -constraints built -body {
    set gaps [swapped_gaps]
    puts "clocknet: largest gaps with the transient doubled, phases swapped, edges swapped, both swapped: [lmap gap $gaps {format %.1f $gap}] ps"
    expr {[lindex $gaps 0] > $tolerance_ps}
} -result 1

# A listed miss (signoff/pending, plan:miss:clocknet_swaps): with the shared
# input stage the four arrivals at second_2 lie within 30 ps of each other,
# so swapped phases or edges stay inside the tolerance.
test clocknet-3.2a {swapped phases, swapped edges and both stay inside the tolerance} -constraints built -body {
    lmap gap [lrange [swapped_gaps] 1 end] {expr {$gap > $tolerance_ps}}
} -result {0 0 0}

# At the sweep's slowest CK. With sh_clkdrv, whose tables stopped at 20 fF,
# OpenSTA extrapolated the head past them and came out 74 to 81 ps late here;
# sh_clkdrv_2's tables cover the block's load.
test clocknet-3.3 {OpenSTA and the transient agree within the tolerance at a 0.9 ns CK transition} -constraints built -body {
    set side(0.9) [sta_side $sta 0.9 $instance]
    set transient(0.9) [::clocknet::arrivals [file join $runs tt_0.9] $corner $spef $instance 0.9]
    record "$instance at $corner, nom, CK transition 0.9 ns" $side(0.9) $transient(0.9)
    set gap [largest_gap $side(0.9) $transient(0.9)]
    print_gap 0.9 $gap
    list [expr {abs([dict get $transient(0.9) ck_slew] - 900.0) < 0.5}] [expr {$gap <= $tolerance_ps}]
} -result {1 1}

# The gap in two parts, from the same nets with each flip-flop's CLK and
# CLKB replaced by a plain capacitor of its Liberty pin capacitance. OpenSTA
# against that transient is its delay calculation of the head and the wire,
# and that transient against the flip-flops' is the pins' own load.
proc liberty_pin {cell pin} {
    global root corner
    set channel [open [file join $root lib shale_$corner.lib]]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    if {$start < 0 || ![regexp -start $start {\n\s*capacitance : ([0-9.]+);} $text -> value]} {
        error "no capacitance of $cell $pin in lib/shale_$corner.lib"
    }
    return $value
}

proc plain_arrivals {folder slew} {
    global corner spef instance
    set lines {}
    foreach line [split [::clocknet::deck $corner $spef $instance $slew] \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set master [lindex $tokens end]
        if {![string match x_* [lindex $tokens 0]] || ![string match sh_dff* $master]} {
            lappend lines $line
            continue
        }
        set ports [::char::ports [::char::netlist $master] $master]
        foreach pin {CLK CLKB} {
            set node [lindex $tokens [expr {[lsearch -exact $ports $pin] + 1}]]
            lappend lines "c[lindex $tokens 0]_[string tolower $pin] $node 0 [liberty_pin $master $pin]p"
        }
    }
    set figures [::char::run $folder [join $lines \n]]
    return [dict map {name value} $figures {expr {$value * 1e12}}]
}

test clocknet-3.4 {the gap is printed in two parts, with Liberty pin capacitors in place of the flip-flops} -constraints built -body {
    set result {}
    foreach slew {0.15 0.9} {
        set plain [plain_arrivals [file join $runs plain_$slew] $slew]
        puts "clocknet: $instance at $corner, CK transition $slew ns, flip-flop pins as Liberty capacitors"
        puts [format "  %-10s %9s %9s %9s" arrival {sta ps} {plain ps} {spice ps}]
        foreach name [arrival_names] {
            puts [format "  %-10s %9.1f %9.1f %9.1f" $name [lindex [dict get $side($slew) $name] 0] \
                [dict get $plain $name] [dict get $transient($slew) $name]]
        }
        puts [format "clocknet: largest gap at %s ns, OpenSTA to plain capacitors %.1f ps, plain capacitors to flip-flops %.1f ps" \
            $slew [largest_gap $side($slew) $plain] \
            [largest_gap [dict map {name value} $plain {list $value}] $transient($slew)]]
        lappend result [expr {abs([dict get $plain ck_slew] - $slew * 1000) < 0.5}]
    }
    set result
} -result {1 1}

cleanupTests
