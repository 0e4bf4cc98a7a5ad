# Writes a SPEF for tests/cases/skew/pair.v: every net a short wire of 1 fF,
# but for a resistance on CLK from the head to the flip-flop that delays CLK
# and so sets the CLKB - CLK skew that the check sees, and the capacitance of
# CLK's wire, which sets the head's load
#   tclsh tests/cases/skew/pair.tcl OHMS OUT.spef ?OMITTED-NET? ?CLK-WIRE-FF?

proc pair_spef {ohms {omit ""} {clk_wire_ff 1.0}} {
    set nets {
        CK      {{P CK I} {I head:CK I sh_clkdrv}}
        CLK     {{I head:CLK O sh_clkdrv} {I ff:CLK I sh_dffr}}
        CLKB    {{I head:CLKB O sh_clkdrv} {I ff:CLKB I sh_dffr}}
        D       {{P D I} {I ff:D I sh_dffr}}
        RESET_B {{P RESET_B I} {I ff:RESET_B I sh_dffr}}
        Q       {{I ff:Q O sh_dffr} {P Q O}}
    }
    set lines {
        {*SPEF "ieee 1481-1999"}
        {*DESIGN "pair"}
        {*DATE "none"}
        {*VENDOR "shale-slice tests"}
        {*PROGRAM "tests/cases/skew/pair.tcl"}
        {*VERSION "1"}
        {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"}
        {*DIVIDER /}
        {*DELIMITER :}
        {*BUS_DELIMITER []}
        {*T_UNIT 1 NS}
        {*C_UNIT 1 PF}
        {*R_UNIT 1 OHM}
        {*L_UNIT 1 HENRY}
        {}
        {*PORTS}
        {CK I}
        {D I}
        {RESET_B I}
        {Q O}
    }
    foreach {net ends} $nets {
        if {$net eq $omit} {
            continue
        }
        lassign $ends from to
        set from_node [lindex $from 1]
        set to_node [lindex $to 1]
        set resistance [expr {$net eq "CLK" ? $ohms : 5.0}]
        lappend lines {} "*D_NET $net 0.001" *CONN
        foreach end $ends {
            lassign $end kind node direction master
            if {$kind eq "P"} {
                lappend lines "*P $node $direction"
            } else {
                lappend lines "*I $node $direction *D $master"
            }
        }
        set half [expr {$net eq "CLK" ? $clk_wire_ff / 2000.0 : 0.0005}]
        lappend lines *CAP "1 $from_node $half" "2 $to_node $half" *RES "1 $from_node $to_node $resistance" *END
    }
    return "[join $lines \n]\n"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv ohms path omit clk_wire_ff
    if {$clk_wire_ff eq ""} {
        set clk_wire_ff 1.0
    }
    set channel [open $path w]
    puts -nonewline $channel [pair_spef $ohms $omit $clk_wire_ff]
    close $channel
}
