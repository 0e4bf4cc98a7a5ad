# CLK and CLKB pin capacitance of the extracted flip-flops against a hand count
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char common.tcl]
set scratch [makeDirectory pincap_cases]
set env(OMP_NUM_THREADS) 1

set vdd 1.8
set low 0.7
set high 1.4

# Runs one deck through the characterisation's runner, one thread, in a
# folder of its own under the test's directory
proc run_ngspice {deck} {
    global scratch
    return [::char::run [file join $scratch run[incr ::run_count]] $deck]
}

proc require {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice gave no $name"
        }
    }
}

# signoff's extraction, made again when it is missing or older than the layout
proc extracted_netlist {{cell sh_dffr}} {
    return [::char::netlist $cell]
}

proc read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sum of the Cw elements from the pin to every other net, in fF
proc wire_ff {path pin} {
    set total 0.0
    foreach line [split [read_netlist $path] \n] {
        if {[string match -nocase {cw*} $line]} {
            lassign $line name first second value
            if {[string equal -nocase $first $pin] || [string equal -nocase $second $pin]} {
                set total [expr {$total + $value * 1e15}]
            }
        }
    }
    return $total
}

# Gate charge over the full swing of one minimum device of each type, with
# source, drain and body at 0 for the nfet and at VDD for the pfet. That is
# how every clocked gate sits in the pin bench below, so the channel inverts
# over the swing as it does in the cell.
proc gate_figures {} {
    global vdd
    if {[info exists ::gate_once]} {
        return $::gate_once
    }
    set deck "* gate charge of minimum nfet_01v8 and pfet_01v8, tt\n"
    append deck "[::char::models tt]\n.temp 25\n"
    append deck "vdd vdd 0 $vdd\n"
    foreach gate {gn gp} {
        append deck "v$gate $gate 0 pwl(0 0 0.2n 0 0.4n $vdd)\n"
    }
    append deck "xn 0 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    append deck "xp vdd gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
    append deck ".tran 10p 2n\n"
    append deck ".meas tran qn integ i(vgn) from=0 to=2n\n.meas tran qp integ i(vgp) from=0 to=2n\n"
    append deck ".meas tran nfet_ff param='-qn / $vdd * 1e15'\n.meas tran pfet_ff param='-qp / $vdd * 1e15'\n"
    append deck ".end\n"
    set figures [run_ngspice $deck]
    require $figures {nfet_ff pfet_ff}
    set ::gate_once $figures
    return $figures
}

# Each pin ramps from 0 to VDD with the other phase held at VDD and
# RESET_B high. D is 1 for CLK and 0 for CLKB, so that in both the clocked
# transmission gates have an nfet with source and drain at 0 and a pfet with
# both at VDD, as in the hand count.
set bench_levels {
    CLK  {CLKB high D high RESET_B high SET_B high}
    CLKB {CLK high D vgnd RESET_B high SET_B high}
}

# First subcircuit and its ports
proc subckt_of {path} {
    if {![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} [read_netlist $path] -> name ports]} {
        error "no subcircuit in $path"
    }
    return [list $name [string toupper $ports]]
}

# Returns one dict of pin figures in fF per netlist, all from one ngspice
# run, so the netlists must define subcircuits of different names.
proc pin_figures {paths} {
    global vdd bench_levels
    set deck "* CLK and CLKB pin charge of the flip-flops, tt\n"
    append deck "[::char::models tt]\n.temp 25\n"
    append deck "vpwr vpwr 0 $vdd\nvgnd vgnd 0 0\nvhigh high 0 $vdd\n"
    set names {}
    set index 0
    foreach path $paths {
        lassign [subckt_of $path] subckt ports
        if {[string tolower $subckt] in $names} {
            error "two netlists define $subckt"
        }
        lappend names [string tolower $subckt]
        append deck ".include \"$path\"\n"

        # one instance per pin
        foreach {pin levels} $bench_levels {
            set node [string tolower $pin]$index
            set nets [dict merge [list VGND vgnd VNB vgnd VPB vpwr VPWR vpwr Q q$node] $levels [list $pin $node]]
            set line "x$node"
            foreach port $ports {
                if {![dict exists $nets $port]} {
                    error "$subckt has a port $port that the bench does not drive"
                }
                append line " " [dict get $nets $port]
            }
            append deck "$line $subckt\n"
            append deck "v$node $node 0 pwl(0 0 0.2n 0 0.4n $vdd)\n"
            append deck ".meas tran q_$node integ i(v$node) from=0 to=2n\n"
            append deck ".meas tran ${node}_ff param='-q_$node / $vdd * 1e15'\n"
        }
        incr index
    }
    append deck ".tran 10p 2n\n.end\n"
    set figures [run_ngspice $deck]

    set results {}
    for {set index 0} {$index < [llength $paths]} {incr index} {
        set result [dict create]
        foreach pin [dict keys $bench_levels] {
            set name [string tolower $pin]${index}_ff
            require $figures $name
            dict set result $pin [dict get $figures $name]
        }
        lappend results $result
    }
    return $results
}

# Edited copies of the live extraction, made in the test's own directory:
# every Cw on CLK doubled, two more minimum nfet gates on CLK, and one Cw
# line on CLK with its value missing.
proc edited_copy {name edit} {
    global scratch
    set text [read_netlist [extracted_netlist]]
    regsub -nocase -line {^(\.subckt\s+)sh_dffr\M} $text "\\1sh_dffr_$name" text
    set out {}
    set done 0
    foreach line [split $text \n] {
        switch -- $edit {
            double {
                if {[regexp -nocase {^cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]
                        && "CLK" in [list [string toupper $first] [string toupper $second]]} {
                    set line [lreplace $line 3 3 [expr {2 * $value}]]
                }
            }
            gates {
                if {[string match -nocase .ends* $line]} {
                    foreach extra {1 2} {
                        lappend out "Xextra$extra VGND CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
                    }
                }
            }
            garble {
                if {!$done && [regexp -nocase {^cw\S*\s+(\S+)\s+(\S+)\s+\S+} $line -> first second]
                        && "CLK" in [list [string toupper $first] [string toupper $second]]} {
                    set line [lrange $line 0 2]
                    set done 1
                }
            }
        }
        lappend out $line
    }
    set path [file join $scratch sh_dffr_$name.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $path
}

# The extraction and its copies share one run, which saves loads of the
# kit's models (about 4 s each).
proc bench_figures {} {
    if {![info exists ::bench_once]} {
        set ::bench_once [pin_figures [list [extracted_netlist] [extracted_netlist sh_dffsr] \
            [edited_copy doubled double] [edited_copy gates gates]]]
    }
    return $::bench_once
}

# Prints the figures and returns whether the ratio lies in the band
proc compare {pin extracted wire {cell sh_dffr}} {
    global low high
    set gates [gate_figures]
    set hand [expr {2 * [dict get $gates nfet_ff] + 2 * [dict get $gates pfet_ff] + $wire}]
    set ratio [expr {$extracted / $hand}]
    puts [format "pincap: %s %s hand %.3f fF (nfet %.3f, pfet %.3f, wire %.3f), extracted %.3f fF, ratio %.3f" \
        $cell $pin $hand [dict get $gates nfet_ff] [dict get $gates pfet_ff] $wire $extracted $ratio]
    return [list [expr {$ratio >= $low && $ratio <= $high}] [format %.3f $ratio]]
}

test pincap-1.1 {CLK of the extracted sh_dffr is within 0.7 to 1.4 of the hand count} -body {
    compare CLK [dict get [lindex [bench_figures] 0] CLK] [wire_ff [extracted_netlist] CLK]
} -match glob -result {1 *}

test pincap-1.2 {CLKB of the extracted sh_dffr is within 0.7 to 1.4 of the hand count} -body {
    compare CLKB [dict get [lindex [bench_figures] 0] CLKB] [wire_ff [extracted_netlist] CLKB]
} -match glob -result {1 *}

test pincap-1.3 {CLK of the extracted sh_dffsr is within 0.7 to 1.4 of the hand count} -body {
    compare CLK [dict get [lindex [bench_figures] 1] CLK] [wire_ff [extracted_netlist sh_dffsr] CLK] sh_dffsr
} -match glob -result {1 *}

test pincap-1.4 {CLKB of the extracted sh_dffsr is within 0.7 to 1.4 of the hand count} -body {
    compare CLKB [dict get [lindex [bench_figures] 1] CLKB] [wire_ff [extracted_netlist sh_dffsr] CLKB] sh_dffsr
} -match glob -result {1 *}

test pincap-2.1 {a netlist with every Cw on CLK doubled falls outside the band} -body {
    compare CLK [dict get [lindex [bench_figures] 2] CLK] [wire_ff [extracted_netlist] CLK]
} -match glob -result {0 *}

# A listed miss (signoff/pending, plan:miss:pincap_extra_gates): the band is
# set to catch a factor of 2, and two more gates out of four stay inside it.
test pincap-2.2 {two more nfet gates on CLK stay inside the band} -body {
    compare CLK [dict get [lindex [bench_figures] 3] CLK] [wire_ff [extracted_netlist] CLK]
} -match glob -result {1 *}

test pincap-2.3 {a missing netlist fails before ngspice runs} -body {
    pin_figures [list [file join $scratch sh_dffr_absent.spice]]
} -returnCodes error -match glob -result {no netlist at *sh_dffr_absent.spice}

test pincap-2.4 {a netlist with a line ngspice cannot read fails the run} -body {
    pin_figures [list [edited_copy garbled garble]]
} -returnCodes error -match regexp -result {(?i)^ngspice failed in [^\n]*:\n.*cw}

removeDirectory pincap_cases
cleanupTests
