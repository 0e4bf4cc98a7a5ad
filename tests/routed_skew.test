# The routed skew check (block/skew.tcl): its limit, its pairing of edges,
# its picks of the worst, its reading of OpenSTA, and whole runs on one head
# and one flip-flop with parasitics that put the skew either side of the limit
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases skew]
source [file join $root block skew.tcl]
source [file join $cases pair.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the check from the project root; returns exit status and output
proc run_check {args} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] block/skew.tcl {*}$args 2>@1} output options]
    cd $here
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A whole run on the pair at tt with a SPEF from pair.tcl
proc run_pair {name ohms {omit ""} {clk_wire_ff 1.0}} {
    global cases
    set folder [makeDirectory $name]
    set spef [write_file [file join $folder pair.spef] [pair_spef $ohms $omit $clk_wire_ff]]
    run_check -work [file join $folder work] -corner tt_025C_1v80 \
        -netlist [file join $cases pair.v] -top pair -spef $spef
}

proc worst_of {output} {
    if {![regexp -line {^worst: \S+ \(\S+\), ([0-9.]+) ps} $output -> value]} {
        error "no worst line in:\n$output"
    }
    return $value
}

proc spec_file {name text} {
    write_file [file join [makeDirectory spec] $name] $text
}

set openroad [expr {[info exists env(OPENROAD)] ? $env(OPENROAD) : "openroad"}]
testConstraint openroad [expr {[auto_execok $openroad] ne ""}]

# limit
test skew-1.1 {the limit is half the specification's race margin} -body {
    ::routed_skew::limit [file join $root signoff shale.toml]
} -result 175.0

test skew-1.2 {a missing configuration fails} -body {
    ::routed_skew::limit [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {cannot read *none.toml}

test skew-1.3 {a configuration without the row fails} -body {
    ::routed_skew::limit [spec_file none.toml "\[\[spec\]\]\nname = \"other\"\nmin = 350\nunit = \"ps\"\n"]
} -returnCodes error -match glob -result {*has 0 spec rows named dffr_race_margin*}

test skew-1.4 {two rows of that name fail} -body {
    set row "\[\[spec\]\]\nname = \"dffr_race_margin\"\nmin = 350\nunit = \"ps\"\n\n"
    ::routed_skew::limit [spec_file two.toml $row$row]
} -returnCodes error -match glob -result {*has 2 spec rows*}

test skew-1.5 {a row with a max and no min fails} -body {
    ::routed_skew::limit [spec_file max.toml "\[\[spec\]\]\nname = \"dffr_race_margin\"\nmax = 350\nunit = \"ps\"\n"]
} -returnCodes error -match glob -result {*has no positive min}

test skew-1.6 {a garbled min fails} -body {
    ::routed_skew::limit [spec_file garbled.toml "\[\[spec\]\]\nname = \"dffr_race_margin\"\nmin = 35O\nunit = \"ps\"\n"]
} -returnCodes error -match glob -result {*has no positive min}

test skew-1.7 {a row in ns fails} -body {
    ::routed_skew::limit [spec_file ns.toml "\[\[spec\]\]\nname = \"dffr_race_margin\"\nmin = 0.35\nunit = \"ns\"\n"]
} -returnCodes error -match glob -result {*is not in ps}

# edges: arrivals in ps as {max_rise max_fall min_rise min_fall}, CK falls at 10000
test skew-2.1 {CLK rise pairs with CLKB fall, CLK fall with CLKB rise} -body {
    set clk {100.0 10050.0 100.0 10050.0}
    set clkb {10090.0 130.0 10090.0 130.0}
    list [::routed_skew::edge_skew $clk $clkb rise] [::routed_skew::edge_skew $clk $clkb fall]
} -result {30.0 40.0}

test skew-2.2 {CLKB early gives a negative skew} -body {
    ::routed_skew::edge_skew {130.0 10050.0 130.0 10050.0} {10040.0 100.0 10040.0 100.0} rise
} -result -30.0

test skew-2.3 {the larger of late and early: early larger} -body {
    # late = 120 - 90 = 30, early = 100 - 50 = 50
    ::routed_skew::edge_skew {100.0 10000.0 90.0 10000.0} {10000.0 120.0 10000.0 50.0} rise
} -result -50.0

test skew-2.4 {the larger of late and early: late larger} -body {
    # late = 160 - 90 = 70, early = 100 - 50 = 50
    ::routed_skew::edge_skew {100.0 10000.0 90.0 10000.0} {10000.0 160.0 10000.0 50.0} rise
} -result 70.0

test skew-2.5 {an arrival in the other edge's half fails} -body {
    # CLKB's fall given at the CK fall: a swapped edge
    ::routed_skew::edge_skew {100.0 10050.0 100.0 10050.0} {130.0 10090.0 130.0 10090.0} rise
} -returnCodes error -match glob -result {*outside the half period of the CK rise edge}

test skew-2.6 {the worst row, larger size last} -body {
    ::routed_skew::worst {{a sh_dffr 10 5 10 rise 0.15} {b sh_dffr -20 5 -20 rise 0.15}}
} -result {b sh_dffr -20 5 -20 rise 0.15}

test skew-2.7 {the worst row, larger size first} -body {
    ::routed_skew::worst {{b sh_dffr -20 5 -20 rise 0.15} {a sh_dffr 10 5 10 rise 0.15}}
} -result {b sh_dffr -20 5 -20 rise 0.15}

test skew-2.8 {no rows fail} -body {
    ::routed_skew::worst {}
} -returnCodes error -result {no flip-flops}

proc arrivals_at {slew clk clkb} {
    dict create $slew [dict create ff [dict create master sh_dffr CLK $clk CLKB $clkb]]
}

test skew-2.9 {each flip-flop's row is at its worst slew, worst at the second} -body {
    set arrivals [dict merge \
        [arrivals_at 0.01 {100.0 10050.0 100.0 10050.0} {10060.0 120.0 10060.0 120.0}] \
        [arrivals_at 1.0 {300.0 10250.0 300.0 10250.0} {10400.0 420.0 10400.0 420.0}]]
    ::routed_skew::rows $arrivals
} -result {{ff sh_dffr 120.0 150.0 150.0 fall 1.0}}

test skew-2.10 {each flip-flop's row is at its worst slew, worst at the first} -body {
    set arrivals [dict merge \
        [arrivals_at 0.01 {100.0 10050.0 100.0 10050.0} {10210.0 270.0 10210.0 270.0}] \
        [arrivals_at 1.0 {300.0 10250.0 300.0 10250.0} {10400.0 420.0 10400.0 420.0}]]
    ::routed_skew::rows $arrivals
} -result {{ff sh_dffr 170.0 160.0 170.0 rise 0.01}}

test skew-2.11 {past the limit: just past fails, at the limit holds, both signs} -body {
    set rows {{a m 0 0 175.1 rise 0.15} {b m 0 0 175.0 rise 0.15} {c m 0 0 -175.1 fall 0.15} {d m 0 0 -175.0 fall 0.15}}
    lmap row [::routed_skew::past $rows 175.0] {lindex $row 0}
} -result {a c}

# reading OpenSTA's output
set good_output [join {
    {skew-sta: heads 1 flip-flops 1}
    {skew-sta: limits 0.01 0.0142 0.65}
    {skew-sta: arrival 0.01 ff sh_dffr CLK 0.1 10.05 0.1 10.05}
    {skew-sta: arrival 0.01 ff sh_dffr CLKB 10.09 0.13 10.09 0.13}
    {skew-sta: limits 0.05 0.0142 0.65}
    {skew-sta: arrival 0.05 ff sh_dffr CLK 0.1 10.05 0.1 10.05}
    {skew-sta: arrival 0.05 ff sh_dffr CLKB 10.09 0.13 10.09 0.13}
    {skew-sta: limits 0.15 0.0142 0.65}
    {skew-sta: arrival 0.15 ff sh_dffr CLK 0.1 10.05 0.1 10.05}
    {skew-sta: arrival 0.15 ff sh_dffr CLKB 10.09 0.13 10.09 0.13}
    {skew-sta: limits 0.4 0.0142 0.65}
    {skew-sta: arrival 0.4 ff sh_dffr CLK 0.1 10.05 0.1 10.05}
    {skew-sta: arrival 0.4 ff sh_dffr CLKB 10.09 0.13 10.09 0.13}
    {skew-sta: limits 0.9 0.0142 0.65}
    {skew-sta: arrival 0.9 ff sh_dffr CLK 0.1 10.05 0.1 10.05}
    {skew-sta: arrival 0.9 ff sh_dffr CLKB 10.09 0.13 10.09 0.13}
    {Found 0 unannotated drivers.}
    {Found 0 partially unannotated drivers.}
    {skew-sta: end}
} \n]

test skew-3.1 {OpenSTA's output is read in ps} -body {
    set parsed [::routed_skew::parse $good_output]
    list [dict get $parsed arrivals 0.15 ff CLKB] [dict get $parsed limits 0.9]
} -result {{10090.0 130.0 10090.0 130.0} {0.0142 0.65}}

test skew-3.2 {a line it does not read fails} -body {
    ::routed_skew::parse [string map {{arrival 0.4 ff sh_dffr CLK 0.1} {arrival 0.4 ff sh_dffr CLK}} $good_output]
} -returnCodes error -match glob -result {unread line: *}

test skew-3.3 {an output without its end fails} -body {
    ::routed_skew::parse [string map {{skew-sta: end} {}} $good_output]
} -returnCodes error -result {OpenSTA's output has no end}

test skew-3.4 {an output without the annotation report fails} -body {
    ::routed_skew::parse [string map {{Found 0 partially unannotated drivers.} {}} $good_output]
} -returnCodes error -result {OpenSTA's output has no parasitic annotation report}

test skew-3.5 {a net without parasitics fails} -body {
    ::routed_skew::parse [string map {{Found 0 unannotated} {Found 1 unannotated}} $good_output]
} -returnCodes error -match glob -result {1 drivers without parasitics*}

test skew-3.6 {an arrival that is not a number fails} -body {
    ::routed_skew::parse [string map {{CLKB 10.09 0.13 10.09 0.13} {CLKB 10.09 INF 10.09 0.13}} $good_output]
} -returnCodes error -match glob -result {no arrival at ff/CLKB*}

test skew-3.7 {a flip-flop missing at one slew fails} -body {
    ::routed_skew::parse [string map {{heads 1 flip-flops 1} {heads 1 flip-flops 2}} $good_output]
} -returnCodes error -match glob -result {1 flip-flops at slew *, not 2}

test skew-3.8 {a slew missing fails} -body {
    set lines [lsearch -all -inline -not -glob [split $good_output \n] {*arrival 0.4 *}]
    ::routed_skew::parse [join $lines \n]
} -returnCodes error -match glob -result {arrivals at slews *, not *}

test skew-3.9 {a pin given twice fails} -body {
    ::routed_skew::parse [string map {{arrival 0.4 ff sh_dffr CLKB} {arrival 0.4 ff sh_dffr CLK}} $good_output]
} -returnCodes error -match glob -result {ff/CLK twice at slew 0.4}

test skew-3.10 {output after the end fails} -body {
    ::routed_skew::parse "$good_output\nskew-sta: end"
} -returnCodes error -match glob -result {output after its end*}

test skew-3.11 {a slew without its limit slacks fails} -body {
    ::routed_skew::parse [string map {{skew-sta: limits 0.4 0.0142 0.65} {}} $good_output]
} -returnCodes error -match glob -result {Liberty limit slacks at slews *, not *}

test skew-3.12 {a garbled limit line fails} -body {
    ::routed_skew::parse [string map {{limits 0.4 0.0142 0.65} {limits 0.4 0.0142 VIOLATED}} $good_output]
} -returnCodes error -match glob -result {unread line: *}

test skew-3.13 {a negative slack with no pin named fails} -body {
    ::routed_skew::parse [string map {{limits 0.4 0.0142 0.65} {limits 0.4 -0.0001 0.65}} $good_output]
} -returnCodes error -result {a negative limit slack at slew 0.4, but no violator named}

test skew-3.14 {a negative slack with its pin is read} -body {
    set output [string map {{skew-sta: limits 0.4 0.0142 0.65} "skew-sta: limits 0.4 -0.0001 0.65\nskew-sta: violator 0.4 head/CLK max_capacitance slack -0.0001"} $good_output]
    set parsed [::routed_skew::parse $output]
    list [dict get $parsed limits 0.4] [dict get $parsed violators]
} -result {{-0.0001 0.65} {0.4 {{head/CLK max_capacitance slack -0.0001}}}}

# whole runs: 50 950 ohm on CLK gives 176.1 ps and 50 300 ohm 174.0 ps at tt
# (CLKB early at the CK fall, CK transition 0.01 ns), with the committed
# Liberty; a Liberty rebuilt from changed cells moves them, and then these
# resistances are found again with the check
test skew-4.1 {a skew just past the limit fails and names the flip-flop} -constraints openroad -body {
    lassign [run_pair past 66000] status output
    list $status [expr {[worst_of $output] > 175.0 && [worst_of $output] < 178.0}] \
        [regexp -line {^  ff \(sh_dffr\) by [0-9.]+ ps$} $output] [lindex [split $output \n] end]
} -result {1 1 1 {skew: FAIL, flip-flops past the limit at tt_025C_1v80}}

test skew-4.2 {a skew just inside the limit passes} -constraints openroad -body {
    lassign [run_pair inside 65000] status output
    list $status [expr {[worst_of $output] > 172.0 && [worst_of $output] < 175.0}] \
        [regexp -line {^past the limit: none} $output] [lindex [split $output \n] end]
} -result {0 1 1 {skew: pass}}

# sh_clkdrv's CLK output with 4.40 fF of flip-flop pin and 28.08 or 28.10 fF
# of wire, against the Liberty's 32.50 fF max_capacitance at tt
test skew-4.8 {a head load just inside max_capacitance passes} -constraints openroad -body {
    lassign [run_pair cap_inside 5 "" 28.08] status output
    list $status [lindex [split $output \n] end]
} -result {0 {skew: pass}}

test skew-4.9 {a head load just past max_capacitance fails and names the pin} -constraints openroad -body {
    lassign [run_pair cap_past 5 "" 28.10] status output
    list $status [regexp -line {^past the limit: none} $output] \
        [regexp -line {^  at 0.15 ns: head/CLK max_capacitance slack -0.0000[0-9]$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 1 {skew: FAIL, pins past a Liberty limit at tt_025C_1v80}}

test skew-4.3 {a missing parasitics file fails} -constraints openroad -body {
    set folder [makeDirectory missing]
    run_check -work [file join $folder work] -corner tt_025C_1v80 \
        -netlist [file join $cases pair.v] -top pair -spef [file join $folder none.spef]
} -match glob -result {2 {skew: ERROR: cannot read *none.spef}}

test skew-4.4 {parasitics without the CLKB net fail} -constraints openroad -body {
    run_pair no_clkb 5 CLKB
} -match glob -result {2 {skew: ERROR: 1 drivers without parasitics*}}

test skew-4.5 {a garbled parasitics file fails} -constraints openroad -body {
    set folder [makeDirectory garbled]
    set text [string map {{*RES} {*RESISTANCE 1 2}} [pair_spef 5]]
    set spef [write_file [file join $folder pair.spef] $text]
    run_check -work [file join $folder work] -corner tt_025C_1v80 \
        -netlist [file join $cases pair.v] -top pair -spef $spef
} -match glob -result {2 {skew: ERROR: *}}

test skew-4.6 {an unknown corner fails} -body {
    run_check -corner nocorner -netlist [file join $cases pair.v] -top pair -spef [file join $cases pair.v]
} -match glob -result {2 {skew: ERROR: unknown corner "nocorner"*}}

test skew-4.7 {an option without its value fails} -body {
    run_check -corner tt_025C_1v80 -netlist
} -match glob -result {2 {skew: ERROR: usage: *}}

# make routed-skew: the gate that make test runs, with its listed miss
set block_spefs [list [file join $root build block shale_block_nom.spef] [file join $root build block shale_block_max.spef]]
set problem ""
if {[llength [lmap path $block_spefs {if {[file isfile $path]} continue; set path}]]} {
    if {[catch {exec make -C $root {*}$block_spefs 2>@1} output]} {
        set problem "make of the block's parasitics failed:\n$output"
    }
}
testConstraint built [expr {$problem eq ""}]

test skew-5.0 {the block's parasitics are built} -body {
    set problem
} -result {}

# Runs make routed-skew with a pending list holding the rows given and the
# check's inputs from block_dir (the routed block where empty); returns
# exit status and the last line
proc run_gate {name rows {block_dir ""}} {
    global root
    set folder [makeDirectory $name]
    set pending [write_file [file join $folder pending] "[join $rows \n]\n"]
    set failed [catch {exec env BLOCK_DIR=$block_dir make -s -C $root routed-skew PENDING=$pending 2>@1} output]
    set lines [lsearch -all -inline -not -regexp [split [string trim $output] \n] {^make(\[[0-9]+\])?: |^child process exited abnormally$}]
    list $failed [lindex $lines end]
}

# the pair standing in for a block: its netlist and one SPEF for both
# corners, with CLK's resistance setting the skew
proc pair_block {name ohms} {
    global cases
    set folder [makeDirectory $name]
    set channel [open [file join $cases pair.v]]
    set text [read $channel]
    close $channel
    write_file [file join $folder shale_block.v] [string map {{module pair} {module shale_block}} $text]
    foreach rc {nom max} {
        write_file [file join $folder shale_block_$rc.spef] [pair_spef $ohms]
    }
    return $folder
}

proc passing_block {} {
    pair_block passing_block 5
}

proc failing_block {} {
    pair_block failing_block 66000
}

set miss_row "plan:miss:routed_skew    the routed block fails its limits"

test skew-5.1 {a failing block fails the gate without its row} -constraints {built openroad} -body {
    run_gate unlisted {} [failing_block]
} -result {1 {skew: FAIL, flip-flops past the limit at tt_025C_1v80}}

test skew-5.2 {a failing block passes the gate as a listed miss} -constraints {built openroad} -body {
    run_gate listed [list $miss_row] [failing_block]
} -match glob -result {0 {routed skew: fails its limits, a listed miss*}}

test skew-5.2a {the routed block passes the gate without the row} -constraints {built openroad} -body {
    run_gate routed {}
} -result {0 {skew: pass}}

test skew-5.3 {a passing block with the row left in fails the gate} -constraints {built openroad} -body {
    run_gate stale [list $miss_row] [passing_block]
} -match glob -result {1 {routed skew: the check passes, so plan:miss:routed_skew must leave*}}

test skew-5.4 {a passing block without the row passes the gate} -constraints {built openroad} -body {
    run_gate clean {} [passing_block]
} -result {0 {skew: pass}}

test skew-5.5 {a check that cannot run fails the gate, row or not} -constraints {built openroad} -body {
    run_gate broken [list $miss_row] [makeDirectory empty_block]
} -match glob -result {1 {skew: ERROR: cannot read *}}

test skew-5.6 {a missing pending list fails the gate} -constraints built -body {
    set failed [catch {exec make -s -C $root routed-skew PENDING=[file join [temporaryDirectory] none] 2>@1} output]
    list $failed [lindex [split [string trim $output] \n] 0]
} -match glob -result {1 {routed skew: cannot read *none}}

# a failed test fails the file, for the planted fault that runs it alone
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
