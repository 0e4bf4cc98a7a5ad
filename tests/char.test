# char/char.tcl on small grids at tt, against second calculations
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
source [file join $root char char.tcl]
set scratch [makeDirectory char_cases]
set corner tt_025C_1v80
set vdd 1.8

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One value of a written table; python3 also proves the file is JSON
proc json_value {path expression} {
    return [exec python3 -c {import json, sys; d = json.load(open(sys.argv[1])); print(eval(sys.argv[2]))} \
        $path $expression]
}

# Runs one table on a grid of its own into the scratch folder
proc char_table {cell table slews loads args} {
    global scratch corner
    set ::char::slews $slews
    set ::char::loads $loads
    ::char::job $cell $corner $table -output [file join $scratch out] -run [file join $scratch run] {*}$args
    return [file join $scratch out $cell $corner $table.json]
}

proc once {name command} {
    if {![info exists ::once($name)]} {
        set ::once($name) [{*}$command]
    }
    return $::once($name)
}

# Second calculations

# Written by hand, without the driver's code: sh_dffr CLK to Q on the
# extracted netlist at two grid points off the diagonal, and on the
# schematic; the head's supply charge over a CK rise and a CK fall; the
# charge of one minimum gate of each type; the charge into CLK and CLKB of
# sh_dffr over a CLK rise at each stored state; and the four leakage states
# of sh_dffr, set by a transient and read after 3 us.
set points {
    far       0.05 0.02  sh_dffr
    slow      0.4  0.005 sh_dffr
    schematic 0.05 0.005 sh_dffr_schematic
}

proc reference_deck {} {
    global root env points vdd
    set flop [::char::netlist sh_dffr]
    set head [::char::netlist sh_clkdrv]
    if {[string toupper [::char::ports $flop]] ne "CLK CLKB D Q RESET_B VGND VNB VPB VPWR"
            || [string toupper [::char::ports $head]] ne "CK CLK CLKB VGND VNB VPB VPWR"} {
        error "the extracted ports are not in the order this deck wires"
    }
    set schematic [cdl_as_spice [file join $root cells sh_dffr sh_dffr.cdl]]
    regsub -nocase -all {(\.subckt|\.ends)\s+sh_dffr\M} $schematic {\1 sh_dffr_schematic} schematic

    set deck "* second calculations for the characterisation tests, tt\n"
    append deck ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 25\n"
    append deck ".include \"$flop\"\n.include \"$head\"\n$schematic\n"
    append deck "vpwr vpwr 0 $vdd\nvhigh high 0 $vdd\n"
    append deck "vreset reset_b 0 pwl(0 0 0.1n 0 0.15n $vdd)\n"
    append deck "vd d 0 pwl(0 $vdd 5n $vdd 5.05n 0)\n"

    # Q rises at the CLK rise at 1 ns and falls at the one at 6 ns
    foreach {name slew load subckt} $points {
        set ramp [expr {$slew / 0.6}]
        set clock {}
        set inverse {}
        foreach {start level} {1 1 4 0 6 1} {
            set end [expr {$start + $ramp}]
            lappend clock ${start}n [expr {(1 - $level) * $vdd}] ${end}n [expr {$level * $vdd}]
            lappend inverse ${start}n [expr {$level * $vdd}] ${end}n [expr {(1 - $level) * $vdd}]
        }
        append deck "vclk_$name clk_$name 0 pwl(0 0 $clock)\n"
        append deck "vclkb_$name clkb_$name 0 pwl(0 $vdd $inverse)\n"
        append deck "x$name clk_$name clkb_$name d q_$name reset_b 0 0 vpwr vpwr $subckt\n"
        append deck "c$name q_$name 0 ${load}p\n"
    }

    # the head, with 5 fF on each output and its own supply
    append deck "vhead vhead 0 $vdd\nvck ck 0 pwl(0 0 1n 0 1.25n $vdd 4n $vdd 4.25n 0)\n"
    append deck "xhead ck hclk hclkb 0 0 vhead vhead sh_clkdrv\nchclk hclk 0 5f\nchclkb hclkb 0 5f\n"

    # gate charge of minimum devices, source, drain and body at their rail
    append deck "vgn gn 0 pwl(0 0 0.2n 0 0.4n $vdd)\nvgp gp 0 pwl(0 0 0.2n 0 0.4n $vdd)\n"
    append deck "xgn 0 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    append deck "xgp vpwr gp vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"

    # clock pins with D low and D high: a CLK pulse loads D, then CLK rises
    # at 2 ns as CLKB falls
    foreach state {0 1} data {0 high} {
        append deck "vpin$state pin$state 0 pwl(0 0 0.3n 0 0.35n $vdd 0.8n $vdd 0.85n 0 2n 0 2.2n $vdd)\n"
        append deck "vpinb$state pinb$state 0 pwl(0 $vdd 0.3n $vdd 0.35n 0 0.8n 0 0.85n $vdd 2n $vdd 2.2n 0)\n"
        append deck "xpin$state pin$state pinb$state $data pq$state reset_b 0 0 vpwr vpwr sh_dffr\n"
    }

    # leakage: CLK low, D = Q = 0; CLK low after a pulse, D = Q = 1;
    # CLK high, D = Q = 0; CLK high, D = Q = 1
    append deck "vpulse pulse 0 pwl(0 0 1n 0 1.05n $vdd 2n $vdd 2.05n 0)\n"
    append deck "vpulseb pulseb 0 pwl(0 $vdd 1n $vdd 1.05n 0 2n 0 2.05n $vdd)\n"
    append deck "vstep step 0 pwl(0 0 1n 0 1.05n $vdd)\nvstepb stepb 0 pwl(0 $vdd 1n $vdd 1.05n 0)\n"
    foreach index {0 1 2 3} clock {0 pulse step step} clockb {high pulseb stepb stepb} data {0 high 0 high} {
        append deck "vleak$index leak$index 0 $vdd\n"
        append deck "xleak$index $clock $clockb $data ql$index reset_b 0 0 leak$index leak$index sh_dffr\n"
    }

    append deck ".control\ntran 10p 10n\n"
    set names {}
    foreach {name slew load subckt} $points {
        append deck "meas tran rise_$name trig v(clk_$name) val=0.9 rise=1 targ v(q_$name) val=0.9 rise=1\n"
        append deck "meas tran fall_$name trig v(clk_$name) val=0.9 rise=2 targ v(q_$name) val=0.9 fall=1\n"
        append deck "meas tran rslew_$name trig v(q_$name) val=0.36 rise=1 targ v(q_$name) val=1.44 rise=1\n"
        append deck "meas tran fslew_$name trig v(q_$name) val=1.44 fall=1 targ v(q_$name) val=0.36 fall=1\n"
        lappend names rise_$name fall_$name rslew_$name fslew_$name
    }
    append deck "meas tran head_rise integ i(vhead) from=0.5n to=3.9n\n"
    append deck "meas tran head_fall integ i(vhead) from=3.9n to=7n\n"
    append deck "meas tran gate_n integ i(vgn) from=0 to=2n\nmeas tran gate_p integ i(vgp) from=0 to=2n\n"
    foreach state {0 1} {
        append deck "meas tran pin_$state integ i(vpin$state) from=1.9n to=4n\n"
        append deck "meas tran pinb_$state integ i(vpinb$state) from=1.9n to=4n\n"
        lappend names pin_$state pinb_$state
    }
    append deck "print [join $names] head_rise head_fall gate_n gate_p\ndestroy all\n"
    append deck "tran 1n 3u 0 1n\n"
    foreach index {0 1 2 3} {
        append deck "meas tran leak_$index avg i(vleak$index) from=2.5u to=3u\nprint leak_$index\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Started at once and read when first needed, so that it runs beside the
# driver's own processes
proc start_reference {} {
    global scratch
    set folder [file join $scratch reference]
    write_file [file join $folder deck.sp] [reference_deck]
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set here [pwd]
    cd $folder
    set channel [open "|[list env OMP_NUM_THREADS=1 ngspice -b deck.sp] 2>@1" r]
    cd $here
    return $channel
}

proc read_reference {} {
    global reference_channel
    set output [read $reference_channel]
    set failed [catch {close $reference_channel}]
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)\m(error|warning)\M}]
    if {$failed || [llength $complaints]} {
        error "the reference deck failed:\n[join [lrange $complaints 0 9] \n]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc reference {} {
    return [once reference read_reference]
}

proc figure {name} {
    return [::char::figure [reference] $name]
}

set reference_channel [start_reference]

# Sum of the extracted Cw elements on a pin, fF
proc wire_ff {cell pin} {
    set total 0.0
    foreach line [split [read_file [::char::netlist $cell]] \n] {
        if {[string match -nocase {cw*} $line]} {
            lassign $line name first second value
            if {[string equal -nocase $first $pin] || [string equal -nocase $second $pin]} {
                set total [expr {$total + $value * 1e15}]
            }
        }
    }
    return $total
}

proc ratio {measured expected} {
    return [format %.3f [expr {$measured / $expected}]]
}

# CLK to Q

set clk_q_slews {0.05 0.4}
set clk_q_loads {0.005 0.02}

proc clk_q_table {} {
    return [once clk_q [list char_table sh_dffr clk_q $::clk_q_slews $::clk_q_loads]]
}

test char-1.1 {the CLK to Q file of a 2 by 2 grid has its kind, arc and four tables} -body {
    set path [clk_q_table]
    list [json_value $path {d["kind"], d["related"], d["pin"], d["timing_sense"], d["timing_type"]}] \
        [json_value $path {[len(d[k]) * 10 + len(d[k][0]) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]}]
} -result {{('delay', 'CLK', 'Q', 'non_unate', 'rising_edge')} {[22, 22, 22, 22]}}

# The two points off the diagonal catch rows and columns swapped, and rise
# against fall differs by more than the band at both.
test char-1.2 {CLK to Q delays and transitions lie within 2% of the hand-written deck at two points} -body {
    set path [clk_q_table]
    set result {}
    foreach {name row column} {far 0 1 slow 1 0} {
        foreach {table reference} {cell_rise rise cell_fall fall rise_transition rslew fall_transition fslew} {
            set value [json_value $path "d\['$table'\]\[$row\]\[$column\]"]
            set expected [expr {[figure ${reference}_$name] * 1e9}]
            set share [expr {abs($value / $expected - 1)}]
            puts [format "char: %s\[%d\]\[%d\] %.4f ns, deck %.4f ns" $table $row $column $value $expected]
            if {$share > 0.02} {
                lappend result "$table\[$row\]\[$column\] $value ns against $expected ns"
            }
        }
    }
    set result
} -result {}

# The schematic has no wiring and no diffusion areas, so the extracted cell
# is slower: 1.5 times on the rise and 1.7 on the fall, which waits for the
# slave's transmission gate to charge s, the node with the most wire. A
# factor of 2 either way falls outside 1 to 1.8. Q falls later than it
# rises in both, so a swapped edge shows as well.
test char-1.3 {CLK to Q at 0.05 ns and 5 fF is 1 to 1.8 times the schematic's, with the fall later in both} -body {
    set path [clk_q_table]
    set rise [json_value $path {d["cell_rise"][0][0]}]
    set fall [json_value $path {d["cell_fall"][0][0]}]
    set rise_ratio [ratio $rise [expr {[figure rise_schematic] * 1e9}]]
    set fall_ratio [ratio $fall [expr {[figure fall_schematic] * 1e9}]]
    puts "char: CLK to Q at 0.05 ns, 5 fF: rise $rise ns ($rise_ratio of the schematic), fall $fall ns ($fall_ratio)"
    list [expr {$rise_ratio >= 1 && $rise_ratio <= 1.8}] [expr {$fall_ratio >= 1 && $fall_ratio <= 1.8}] \
        [expr {$fall > $rise}] [expr {[figure fall_schematic] > [figure rise_schematic]}]
} -result {1 1 1 1}

# Pin capacitance

proc capacitance_table {} {
    return [once capacitance {char_table sh_dffr capacitance {} {}}]
}

# The clock pin hand count: two nfet and two pfet gates a phase and the
# pin's extracted wire. RESET_B drives the two fingers a side of the reset
# inverter and one gate of each type in the master's NAND2.
proc hand_ff {pin} {
    set nfet [expr {-[figure gate_n] / $::vdd * 1e15}]
    set pfet [expr {-[figure gate_p] / $::vdd * 1e15}]
    set gates [dict get {CLK 2 CLKB 2 RESET_B 3} $pin]
    return [expr {$gates * ($nfet + $pfet) + [wire_ff sh_dffr $pin]}]
}

# CLK and CLKB differ by 15%, so the 10% band also catches the two swapped
test char-2.1 {CLK and CLKB of sh_dffr lie within 0.9 to 1.1 of the clock pin hand count} -body {
    set path [capacitance_table]
    set result {}
    foreach pin {CLK CLKB} {
        set value [expr {[json_value $path "d\['pins'\]\['$pin'\]"] * 1e3}]
        set share [ratio $value [hand_ff $pin]]
        puts "char: sh_dffr $pin [format %.3f $value] fF, [format %.3f [hand_ff $pin]] fF by hand, ratio $share"
        lappend result [expr {$share >= 0.9 && $share <= 1.1}]
    }
    set result
} -result {1 1}

test char-2.2 {RESET_B of sh_dffr lies within 0.85 to 1.3 of its hand count, and every input has a figure} -body {
    set path [capacitance_table]
    set value [expr {[json_value $path {d["pins"]["RESET_B"]}] * 1e3}]
    set share [ratio $value [hand_ff RESET_B]]
    puts "char: sh_dffr RESET_B [format %.3f $value] fF, [format %.3f [hand_ff RESET_B]] fF by hand, ratio $share"
    list [expr {$share >= 0.85 && $share <= 1.3}] [json_value $path {sorted(d["pins"])}]
} -result {1 {['CLK', 'CLKB', 'D', 'RESET_B']}}

# A stand-in with 2 fF on CLK and 3 fF on CLKB, 1 Mohm from CLK to VPWR and
# 2 Mohm from CLKB to D. A resistor adds to a window's charge for as long as
# the pin is away from the resistor's far end, at 1 fF for 1 ns over 1 Mohm.
# Each window is 2.1 ns long, and a pin is high for 1.9 ns of its rise window
# and 0.2 ns of its fall window. CLK therefore rises at 2 - 0.2 = 1.8 fF and
# falls at 2 + 1.9 = 3.9 fF in both states, and CLKB with D low rises at
# 3 + 1.9 / 2 = 3.95 fF and falls at 3 - 0.2 / 2 = 2.9 fF, the other way
# round with D high.
test char-2.3 {the clock pin bench on a stand-in gives each pin, edge and stored state within 1% of the hand figures} -body {
    set output [file join $scratch out_standin]
    ::char::job sh_dffr $corner capacitance -netlist [file join $root tests cases char clock_pins.spice] \
        -output $output -run [file join $scratch run_standin]
    set path [file join $output sh_dffr $corner capacitance.json]
    set result {}
    foreach {name expected} {
        switching.CLK.rise.Q0 1.8 switching.CLK.rise.Q1 1.8 switching.CLK.fall.Q0 3.9 switching.CLK.fall.Q1 3.9
        switching.CLKB.rise.Q0 3.95 switching.CLKB.rise.Q1 2.9 switching.CLKB.fall.Q0 2.9 switching.CLKB.fall.Q1 3.95
        pins.CLK 3.9 pins.CLKB 3.95
    } {
        set keys [join [lmap key [split $name .] {string cat {["} $key {"]}}] ""]
        set value [expr {[json_value $path d$keys] * 1e3}]
        if {abs($value / $expected - 1) > 0.01} {
            lappend result "$name [format %.3f $value] fF against $expected fF"
        }
    }
    set result
} -result {}

# D high and D low differ by 10% on each clock pin, so swapped states fall
# out, and so do swapped pins. A settled pin gives back on its fall the
# charge it took on its rise, so the two edges must agree as well.
test char-2.4 {sh_dffr's clock pins lie within 1% of the hand-written deck at each stored state, with rise and fall within 1%} -body {
    set path [capacitance_table]
    set result {}
    foreach state {0 1} {
        foreach pin {CLK CLKB} edge {rise fall} other {fall rise} reference {pin pinb} {
            set value [expr {[json_value $path "d\['switching'\]\['$pin'\]\['$edge'\]\['Q$state'\]"] * 1e3}]
            set opposite [expr {[json_value $path "d\['switching'\]\['$pin'\]\['$other'\]\['Q$state'\]"] * 1e3}]
            set charge [figure ${reference}_$state]
            set expected [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e15}]
            puts [format "char: sh_dffr %s at Q = %d: %s %.3f fF, %s %.3f fF, deck %.3f fF" \
                $pin $state $edge $value $other $opposite $expected]
            if {abs($value / $expected - 1) > 0.01 || abs($opposite / $value - 1) > 0.01} {
                lappend result "$pin Q$state"
            }
        }
    }
    set result
} -result {}

# Leakage

# The transient approaches the settled figure from above (a node in the
# master takes microseconds), so the figure may lie up to 10% below it and
# 3% above. Q = 0 and Q = 1 differ by 19% and more in each clock phase, so
# swapped states fall out.
test char-3.1 {each of the four leakage states lies within -10% to +3% of a transient read at 3 us} -body {
    set path [once leakage {char_table sh_dffr leakage {} {}}]
    set result {}
    foreach index {0 1 2 3} when {
        "!CLK & CLKB & !D & !Q & RESET_B" "!CLK & CLKB & D & Q & RESET_B"
        "CLK & !CLKB & !D & !Q & RESET_B" "CLK & !CLKB & D & Q & RESET_B"
    } {
        set written [json_value $path "d\['states'\]\[$index\]\['when'\]"]
        set value [json_value $path "d\['states'\]\[$index\]\['value'\]"]
        set expected [expr {-[figure leak_$index] * $vdd * 1e9}]
        set share [expr {$value / $expected - 1}]
        puts [format "char: sh_dffr leakage %-34s %.4f nW, transient %.4f nW" $when $value $expected]
        if {$written ne $when || $share < -0.10 || $share > 0.03} {
            lappend result "$written: $value nW against $expected nW"
        }
    }
    set result
} -result {}

# Energy

proc head_energy {} {
    return [once head_energy {char_table sh_clkdrv energy 0.15 0.005}]
}

# The deck's windows take the supply's whole charge over each edge; the
# head's leakage over them is below 0.01 fJ and is left in. CLK rises with
# CK and CLKB falls, so CLKB's tables are CLK's with rise and fall swapped.
test char-4.1 {the head's energy at a CK rise and a CK fall lies within 0.5 fJ of the hand-written deck} -body {
    set path [head_energy]
    set swing [expr {0.005 * $vdd * $vdd}]
    set result {}
    foreach edge {rise fall} other {fall rise} {
        set value [json_value $path "d\['internal_power'\]\[0\]\['${edge}_power'\]\[0\]\[0\]"]
        set mirror [json_value $path "d\['internal_power'\]\[1\]\['${other}_power'\]\[0\]\[0\]"]
        set expected [expr {-[figure head_$edge] * $vdd * 1e12 - $swing}]
        puts [format "char: sh_clkdrv CK %s energy %.2f fJ, deck %.2f fJ" $edge [expr {$value * 1e3}] [expr {$expected * 1e3}]]
        if {abs($value - $expected) > 0.0005 || $mirror != $value} {
            lappend result "$edge: $value and $mirror pJ against $expected pJ"
        }
    }
    list [json_value $path {[(e["pin"], e["related"]) for e in d["internal_power"]]}] $result
} -result {{[('CLK', 'CK'), ('CLKB', 'CK')]} {}}

# On a CK rise the supply charges CKP and CLK inside the head, on a fall CKN
# and CLKB, so neither edge is free. The two differ by far more than
# char-4.1's 0.5 fJ, so a table with the edges swapped fails there.
test char-4.2 {the head's CK rise and fall each cost energy and lie more than 2 fJ apart} -body {
    set path [head_energy]
    set rise [json_value $path {d["internal_power"][0]["rise_power"][0][0]}]
    set fall [json_value $path {d["internal_power"][0]["fall_power"][0][0]}]
    expr {$rise > 0 && $fall > 0 && abs($rise - $fall) > 0.002}
} -result 1

# Failures

test char-5.1 {a missing netlist fails before ngspice runs and writes no file} -body {
    set absent [file join $scratch absent sh_dffr.spice]
    set failed [catch {char_table sh_dffr capacitance {} {} -netlist $absent} message]
    list $failed $message [file exists [file join $scratch absent]]
} -result [list 1 "no netlist at [file join $scratch absent sh_dffr.spice]" 0]

# A stand-in ngspice that prints a fixed log in place of the real one
proc fake_ngspice {name log} {
    global scratch env
    set folder [file join $scratch fake_$name]
    write_file [file join $folder log] $log
    write_file [file join $folder ngspice] "#!/bin/sh\ncat '[file join $folder log]'\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

proc with_fake {folder script} {
    global env
    set path $env(PATH)
    set env(PATH) $folder:$path
    set failed [catch {uplevel 1 $script} message]
    set env(PATH) $path
    return [list $failed $message]
}

# The clock pin figures of sh_dffr and D's, with Q held at each state
set good_log ""
foreach state {0 1} {
    append good_log "clk_high_q${state}_pins = [expr {$state * $vdd}]\nclk_low_q${state}_pins = [expr {$state * $vdd}]\n"
    foreach pin {clk clkb} {
        append good_log "q_${pin}_rise_q${state}_pins = -7.3e-15\nq_${pin}_fall_q${state}_pins = 7.3e-15\n"
    }
}
append good_log "q_d_pin_pins = -1.1e-14\n"

test char-5.2 {a garbled figure in ngspice's output fails the table and leaves no file, not even an old one} -body {
    set folder [fake_ngspice garbled "$good_log\nq_reset_b_pin_pins = -1.0.9e-14\n"]
    set output [file join $scratch out_garbled]
    set old [write_file [file join $output sh_dffr $corner capacitance.json] "{}\n"]
    set result [with_fake $folder {
        ::char::job sh_dffr $corner capacitance -output $output -run [file join $scratch run_garbled]
    }]
    lappend result [file exists $old]
} -result {1 {ngspice gave q_reset_b_pin_pins = -1.0.9e-14, which is not a number} 0}

test char-5.3 {a figure missing from ngspice's output fails the table and writes no file} -body {
    set folder [fake_ngspice missing $good_log]
    set output [file join $scratch out_missing]
    set result [with_fake $folder {
        ::char::job sh_dffr $corner capacitance -output $output -run [file join $scratch run_missing]
    }]
    lappend result [file exists $output]
} -result {1 {ngspice gave no q_reset_b_pin_pins} 0}

# With the output pfet gone Q never rises, so ngspice itself cannot take
# the CLK to Q rise and reports it.
test char-5.4 {a CLK to Q measure that ngspice cannot take fails the table and writes no file} -body {
    set text [read_file [::char::netlist sh_dffr]]
    set cut [regsub -line -nocase {^X\S+ Q s VPWR VPB sky130_fd_pr__pfet_01v8 .*$} $text {} text]
    set netlist [write_file [file join $scratch cut sh_dffr.spice] $text]
    set output [file join $scratch out_cut]
    set failed [catch {
        set ::char::slews {0.05}
        set ::char::loads {0.005}
        ::char::job sh_dffr $corner clk_q -netlist $netlist -output $output -run [file join $scratch run_cut]
    } message]
    list $cut $failed [regexp {ngspice failed in .*rise_delay_0_0} $message] [file exists $output]
} -result {1 1 1 0}

test char-5.5 {the driver refuses a cell it does not know} -body {
    catch {exec [info nameofexecutable] [file join $root char char.tcl] sh_nocell 2>@1} message
    set message
} -match glob -result {char: usage: tclsh char/char.tcl*}

test char-5.6 {a clock pin bench that does not hold its stored state fails the table} -body {
    set folder [fake_ngspice lost [string map {"clk_low_q1_pins = 1.8" "clk_low_q1_pins = 1.6"} $good_log]]
    with_fake $folder {
        ::char::job sh_dffr $corner capacitance -output [file join $scratch out_lost] -run [file join $scratch run_lost]
    }
} -result {1 {the clock pin bench for Q = 1 has Q = 1.6 V with CLK low}}

# Clock pin capacitance in the Liberty

# Runs the Liberty writer on the made-up tables with sh_dffr's capacitance
# at tt replaced; returns {pin {attribute value ...} ...} of CLK and CLKB,
# or the writer's error
proc clock_pin_lines {switching {pins {"CLK": 0.0046, "CLKB": 0.0045, "D": 0.00118, "RESET_B": 0.00203}}} {
    global root scratch
    set folder [file join $scratch writer]
    file delete -force $folder
    file copy [file join $root tests cases char good] $folder
    write_file [file join $folder sh_dffr tt_025C_1v80 capacitance.json] [string map [list @PINS@ $pins @SWITCHING@ $switching] \
        {{"cell": "sh_dffr", "corner": "tt_025C_1v80", "vdd": 1.8, "temp": 25, "kind": "capacitance", "pins": {@PINS@}, "switching": {@SWITCHING@}}}]
    set lib [file join $scratch writer.lib]
    if {[catch {exec [info nameofexecutable] [file join $root char liberty.tcl] -char $folder tt_025C_1v80 $lib 2>@1} message]} {
        return [regsub {\nchild process exited abnormally$} $message {}]
    }
    set text [read_file $lib]
    set text [string range $text [string first {cell ("sh_dffr")} $text] end]
    set result {}
    foreach pin {CLK CLKB} next {CLKB D} {
        set start [string first "pin (\"$pin\")" $text]
        set body [string range $text $start [string first "pin (\"$next\")" $text]]
        lappend result $pin [concat {*}[lmap {- name value} [regexp -all -inline {(\w*capacitance) : ([0-9.]+);} $body] {
            list $name [format %g $value]
        }]]
    }
    return $result
}

# The larger state differs between the edges of each pin, so a writer that
# reads one state only, or the smaller, is caught as well.
test char-6.1 {the writer gives rise and fall capacitance, the larger state of each, for CLK rising larger and CLKB falling larger} -body {
    clock_pin_lines {
        "CLK": {"rise": {"Q0": 0.0044, "Q1": 0.0046}, "fall": {"Q0": 0.0042, "Q1": 0.0041}},
        "CLKB": {"rise": {"Q0": 0.0040, "Q1": 0.0038}, "fall": {"Q0": 0.0043, "Q1": 0.0045}}
    }
} -result {CLK {capacitance 0.0046 rise_capacitance 0.0046 fall_capacitance 0.0042} CLKB {capacitance 0.0045 rise_capacitance 0.004 fall_capacitance 0.0045}}

test char-6.2 {rise and fall 2.02% apart are both written, and 1.99% apart are not} -body {
    clock_pin_lines {
        "CLK": {"rise": {"Q0": 0.0041, "Q1": 0.0041}, "fall": {"Q0": 0.004019, "Q1": 0.004019}},
        "CLKB": {"rise": {"Q0": 0.00402, "Q1": 0.00402}, "fall": {"Q0": 0.0041, "Q1": 0.0041}}
    } {"CLK": 0.0041, "CLKB": 0.0041, "D": 0.00118, "RESET_B": 0.00203}
} -result {CLK {capacitance 0.0041 rise_capacitance 0.0041 fall_capacitance 0.004019} CLKB {capacitance 0.0041}}

test char-6.3 {a missing state, a figure that is not a number, a missing pin and a capacitance above every edge fail the writer} -body {
    set agreed {"rise": {"Q0": 0.0045, "Q1": 0.0046}, "fall": {"Q0": 0.0045, "Q1": 0.0046}}
    list [clock_pin_lines "\"CLK\": {$agreed}, \"CLKB\": {\"rise\": {\"Q0\": 0.0045}, \"fall\": {\"Q0\": 0.0045, \"Q1\": 0.0044}}"] \
        [clock_pin_lines "\"CLK\": {$agreed}, \"CLKB\": {\"rise\": {\"Q0\": 0.0045, \"Q1\": \"n/a\"}, \"fall\": {\"Q0\": 0.0045, \"Q1\": 0.0044}}"] \
        [clock_pin_lines "\"CLK\": {$agreed}"] \
        [clock_pin_lines "\"CLK\": {$agreed}, \"CLKB\": {$agreed}" {"CLK": 0.0046, "CLKB": 0.0047, "D": 0.00118, "RESET_B": 0.00203}]
} -match glob -result {{*: the rise capacitance of CLKB has states Q0, expected Q0 Q1} {*: the rise capacitance of CLKB at Q1 is string, expected a number} {*: no switching capacitance for CLKB} {*: the capacitance of CLKB is 0.0047, and its largest switching figure is 0.0046}}

# Model reader

# One nfet's drain current at 1.8 V on its gate and drain, in uA, with the
# models given
proc nfet_current {folder models} {
    set deck "* one nfet\n$models\n.temp 25\nvd d 0 1.8\n"
    append deck "xn d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    append deck ".control\nop\necho id = \$&i(vd)\n.endc\n.end\n"
    set figures [::char::run $folder $deck]
    return [expr {-[dict get $figures id] * 1e6}]
}

test char-8.1 {the kit's tt section read into includes gives the nfet the current the .lib line gives} -body {
    set direct [nfet_current [file join $scratch models_direct] [::char::models tt]]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set listed [nfet_current [file join $scratch models_lib] ".lib \"$library\" tt"]
    list [expr {$direct > 50}] [expr {abs($direct - $listed) <= 1e-6 * $listed}]
} -result {1 1}

test char-8.2 {a section the kit does not have fails} -body {
    ::char::models nokit
} -returnCodes error -match glob -result {no section nokit in *sky130.lib.spice}

test char-8.3 {a line the reader cannot take fails with the line} -body {
    ::char::models tt [file join $root tests cases char garbled_models.lib]
} -returnCodes error -match glob -result {*garbled_models.lib, section tt: cannot read ".incldue continuous/models_fet.spice"}

test char-8.4 {a section without its end fails} -body {
    ::char::models tt [file join $root tests cases char unclosed_models.lib]
} -returnCodes error -match glob -result {*unclosed_models.lib, section tt: no .endl}

# the reference must be read before its folder goes
reference
removeDirectory char_cases
cleanupTests
