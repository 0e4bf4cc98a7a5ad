# Tests of bench/vectors.tcl: vector files, judging, and whole sessions of sh_clkdrv
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases vectors]
source [file join $root tests spice.tcl]
source [file join $root bench vectors.tcl]

# Headers and netlists

proc write_file {name text} {
    return [makeFile $text $name [temporaryDirectory]]
}

# Ideal test netlists need no models, only the cycle length for their bumps
set ideal_header [write_file ideal_header.spice ".temp 25\n.param cycle=${::vectors::cycle_ps}p"]

proc kit_header {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no kit library at $library"
    }
    return [write_file tt_header.spice ".lib $library tt\n.temp 25"]
}

# signoff's own extraction of sh_clkdrv, made once
proc extracted {} {
    global root
    set netlist [file join $root build extracted sh_clkdrv.spice]
    if {![info exists ::extracted_once]} {
        set here [pwd]
        cd $root
        set failed [catch {exec signoff extract signoff/shale.toml sh_clkdrv 2>@1} output]
        cd $here
        if {$failed || ![file isfile $netlist]} {
            error "signoff extract failed: $output"
        }
        set ::extracted_once 1
    }
    return $netlist
}

# the model with a patch from the cases applied, in the temporary folder
proc patched_model {patch} {
    global root cases
    set copy [makeFile {} [file rootname $patch].v]
    exec patch -s -o $copy [file join $root cells sh_clkdrv sh_clkdrv.v] [file join $cases $patch]
    return $copy
}

# judged cycles of a vector file, counted by the session's own reader
proc judged_cycles {path} {
    set channel [open $path]
    set table [::vectors::parse_vectors [read $channel]]
    close $channel
    return [llength [lsearch -all -index 0 [dict get $table rows] 1]]
}

# Sessions

set vdd 1.8

# Runs the session from the project root; returns {status figures mismatch_lines output}
proc session {cell header netlist args} {
    global env root
    set env(SIGNOFF_DIR) [makeDirectory run[incr ::run_count]]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_CORNER) tt_025C_1v80
    set env(SIGNOFF_VDD) $::vdd
    set here [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] bench/vectors.tcl {*}$args $cell 2>@1} output options]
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
    set figures [dict create]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "mismatch in *" $line]} {
            lappend lines $line
        }
    }
    return [list $status $figures $lines $output]
}

# status and the error line of a session that must stop
proc refused {run} {
    lassign $run status figures lines output
    return [list $status [lsearch -all -inline [split $output \n] "vectors: *"]]
}

# Vector files

test vectors-1.1 {a header, comments, blank lines and a ? cycle} -body {
    ::vectors::parse_vectors "# two pins\n\nA  B\n0 1   # first\n? 1 1\n1 0\n"
} -result {columns {A B} rows {{1 {0 1}} {0 {1 1}} {1 {1 0}}}}

test vectors-1.2 {a pin named twice in the header} -body {
    ::vectors::parse_vectors "A B A\n0 1 0\n" test.vec
} -returnCodes error -result {test.vec:1: pin A is named twice in the header}

test vectors-1.3 {a value of 2} -body {
    ::vectors::parse_vectors "A B\n0 1\n1 2\n" test.vec
} -returnCodes error -result {test.vec:3: value '2' for B is not 0 or 1}

test vectors-1.4 {a ? with no values} -body {
    ::vectors::parse_vectors "A\n0\n?\n" test.vec
} -returnCodes error -result {test.vec:3: 0 values for 1 columns}

test vectors-1.5 {a ? glued to its value} -body {
    ::vectors::parse_vectors "A\n0\n?1\n" test.vec
} -returnCodes error -result {test.vec:3: value '?1' for A is not 0 or 1}

test vectors-1.6 {a header with no cycles} -body {
    ::vectors::parse_vectors "# only a header\nA B\n" test.vec
} -returnCodes error -result {test.vec: no cycles}

test vectors-1.7 {an empty file} -body {
    ::vectors::parse_vectors "# nothing\n\n" test.vec
} -returnCodes error -result {test.vec: no header line}

test vectors-1.8 {a header entry that is not a pin name} -body {
    ::vectors::parse_vectors "A 0\n0 1\n" test.vec
} -returnCodes error -result {test.vec:1: '0' in the header is not a pin name}

# Pins

test vectors-2.1 {pins of the preprocessed sh_dffr model, supplies left out} -body {
    set text [exec iverilog -E -o - [file join $root cells sh_dffr sh_dffr.v]]
    ::vectors::verilog_pins $text sh_dffr
} -result {{CLK input} {CLKB input} {D input} {RESET_B input} {Q output}}

test vectors-2.2 {a bus pin is refused} -body {
    ::vectors::verilog_pins "module m (input wire \[1:0\] A, output wire Y); endmodule" m
} -returnCodes error -result {bus pins are not supported (module m, [1:0])}

test vectors-2.3 {an inout that is no supply is refused} -body {
    ::vectors::verilog_pins "module m (inout wire A, output wire Y); endmodule" m
} -returnCodes error -result {inout pin A of m is not supported}

test vectors-2.4 {pins declared in the body} -body {
    ::vectors::verilog_pins "module m (A, B, Y);\n  input A, B; // two\n  output Y;\n  reg Y;\nendmodule" m
} -result {{A input} {B input} {Y output}}

test vectors-2.5 {port order from a continued subckt line} -body {
    ::vectors::subckt_ports ".subckt other A Y\n.ends\n.SUBCKT cell A B\n+ Y VGND VPWR w=1\n.ends\n" cell
} -result {A B Y VGND VPWR}

# Judging, at 1.8 V, where 10% is 0.18 V. Model entries are {value changes}.

set one_cycle [dict create 0 {Y {0 1}}]

proc end_at {volts} {
    return [dict create 0 [dict create Y [dict create end $volts]]]
}

test vectors-3.1 {a low end just inside and just past 0.18 V} -body {
    list [::vectors::judge 1.8 Y 1 $one_cycle [end_at 0.179]] [::vectors::judge 1.8 Y 1 $one_cycle [end_at 0.181]]
} -result {{1 {}} {1 {{mismatch in cycle 0: Y model 0, circuit 0.181 V at the end}}}}

test vectors-3.2 {a high end just inside and just past 1.62 V} -body {
    set model [dict create 0 {Y {1 1}}]
    list [::vectors::judge 1.8 Y 1 $model [end_at 1.621]] [::vectors::judge 1.8 Y 1 $model [end_at 1.619]]
} -result {{1 {}} {1 {{mismatch in cycle 0: Y model 1, circuit 1.619 V at the end}}}}

# two cycles, Y low and held in the second
set held_low [dict create 0 {Y {0 1}} 1 {Y {0 0}}]

proc held_at {high low} {
    return [dict create 0 {Y {end 0.0}} 1 [dict create Y [dict create end 0.0 max $high min $low]]]
}

test vectors-3.3 {a held low output rising just inside and just past 0.18 V} -body {
    list [::vectors::judge 1.8 Y {1 1} $held_low [held_at 0.179 0.0]] \
        [::vectors::judge 1.8 Y {1 1} $held_low [held_at 0.181 0.0]]
} -result {{2 {}} {2 {{mismatch in cycle 1: Y model 0 held, circuit reached 0.181 V within the cycle}}}}

test vectors-3.4 {the worse excursion is reported, rise larger} -body {
    ::vectors::judge 1.8 Y {1 1} $held_low [held_at 0.25 -0.10]
} -result {2 {{mismatch in cycle 1: Y model 0 held, circuit reached 0.250 V within the cycle}}}

test vectors-3.5 {the worse excursion is reported, undershoot larger} -body {
    ::vectors::judge 1.8 Y {1 1} $held_low [held_at 0.10 -0.25]
} -result {2 {{mismatch in cycle 1: Y model 0 held, circuit reached -0.250 V within the cycle}}}

test vectors-3.6 {a held high output, dip larger and then overshoot larger} -body {
    set model [dict create 0 {Y {1 1}} 1 {Y {1 0}}]
    set dip [dict create 0 {Y {end 1.8}} 1 {Y {end 1.8 max 1.85 min 1.55}}]
    set over [dict create 0 {Y {end 1.8}} 1 {Y {end 1.8 max 2.05 min 1.75}}]
    list [::vectors::judge 1.8 Y {1 1} $model $dip] [::vectors::judge 1.8 Y {1 1} $model $over]
} -result {{2 {{mismatch in cycle 1: Y model 1 held, circuit reached 1.550 V within the cycle}}} {2 {{mismatch in cycle 1: Y model 1 held, circuit reached 2.050 V within the cycle}}}}

test vectors-3.7 {two failing outputs in one cycle are one mismatch} -body {
    set model [dict create 0 {Y {0 1} Z {1 1}}]
    set circuit [dict create 0 {Y {end 1.8} Z {end 0.0}}]
    ::vectors::judge 1.8 {Y Z} 1 $model $circuit
} -result {1 {{mismatch in cycle 0: Y model 0, circuit 1.800 V at the end; Z model 1, circuit 0.000 V at the end}}}

test vectors-3.8 {a model x or z is a mismatch} -body {
    set model [dict create 0 {Y {x 1} Z {z 0}}]
    ::vectors::judge 1.8 {Y Z} 1 $model [dict create]
} -result {1 {{mismatch in cycle 0: Y model x; Z model z}}}

test vectors-3.9 {a ? cycle is neither judged nor counted} -body {
    set model [dict create 0 {Y {0 1}} 1 {Y {1 1}} 2 {Y {1 0}}]
    set circuit [dict create 0 {Y {end 0.0}} 2 {Y {end 1.8 max 1.8 min 1.8}}]
    ::vectors::judge 1.8 Y {1 0 1} $model $circuit
} -result {2 {}}

test vectors-3.10 {held needs the same level at the end of the cycle before} -body {
    set model [dict create 0 {Y {0 1}} 1 {Y {0 0}} 2 {Y {1 1}} 3 {Y {0 1}}]
    lmap cycle {0 1 2 3} {::vectors::held $model $cycle Y}
} -result {0 1 0 0}

# Tool output

test vectors-4.1 {a measure that ngspice did not print} -body {
    ::vectors::read_measures "m0 = 1.0e+00\n" {{0 Y end} {1 Y end}}
} -returnCodes error -result {ngspice gave no value for m1 (end of Y in cycle 1)}

test vectors-4.2 {a measure that ngspice printed as failed} -body {
    ::vectors::read_measures "m0 = failed\n" {{0 Y end}}
} -returnCodes error -result {ngspice gave no value for m0 (end of Y in cycle 0)}

test vectors-4.3 {a max with its time} -body {
    ::vectors::read_measures "m0                  =  1.904850e+00 at=  2.027500e-09\n" {{3 Y max}}
} -result {3 {Y {max 1.904850e+00}}}

test vectors-4.4 {a transient that stopped, with its measures printed} -body {
    ::vectors::read_measures "Error: Transient op failed, timestep too small\nm0 = 1.0e+00\n" {{0 Y end}}
} -returnCodes error -result {ngspice did not finish: Error: Transient op failed, timestep too small}

test vectors-4.5 {a model run that stops early} -body {
    ::vectors::read_model "model 0 Y 1 1\n" Y 1
} -returnCodes error -result {the model run stopped before its last cycle}

test vectors-4.6 {a model run with an output missing in a cycle} -body {
    ::vectors::read_model "model 0 Y 1 1\nmodel 1 Z 0 0\nmodel done\n" {Y Z} 2
} -returnCodes error -result {the model run gave no value for Z in cycle 0}

# Sessions on ideal netlists

test vectors-5.1 {bumps on ideal outputs: just past each limit fails, just inside passes} -body {
    lrange [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases clkdrv_bumps.vec]] 0 2
} -result {0 {mismatches 5 cycles 12} {{mismatch in cycle 1: CLKB model 1 held, circuit reached 1.400 V within the cycle} {mismatch in cycle 3: CLKB model 0 held, circuit reached 0.400 V within the cycle} {mismatch in cycle 6: CLKB model 1 held, circuit reached 1.610 V within the cycle} {mismatch in cycle 8: CLK model 1, circuit 1.610 V at the end} {mismatch in cycle 11: CLK model 0, circuit 0.190 V at the end}}}

test vectors-5.2 {a netlist port that the model does not have} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_extra_port.spice]]
} -result {1 {{vectors: port EN of the netlist's sh_clkdrv is neither a pin of the Verilog model nor a supply}}}

test vectors-5.3 {a simulation that fails stops the session} -body {
    lassign [refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_sqrt.spice]]] status lines
    list $status [string match "vectors: ngspice failed (*" [lindex $lines 0]]
} -result {1 1}

test vectors-5.4 {no netlist} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases nothing.spice]]
} -result {1 {{vectors: no netlist at tests/cases/vectors/nothing.spice}}}

test vectors-5.5 {a supply that is no voltage} -setup {
    set vdd 1.8V
} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice]]
} -cleanup {
    set vdd 1.8
} -result {1 {{vectors: SIGNOFF_VDD is '1.8V', not a voltage}}}

test vectors-5.6 {no iverilog on the path} -setup {
    set saved $env(PATH)
    set tools [makeDirectory tools]
    file link -symbolic [file join $tools ngspice] [auto_execok ngspice]
    set env(PATH) $tools
} -body {
    lassign [refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice]]] status lines
    list $status [string match "vectors: iverilog failed (*" [lindex $lines 0]]
} -cleanup {
    set env(PATH) $saved
} -result {1 1}

test vectors-5.7 {two cells named} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] sh_tap]
} -result {1 {{vectors: usage: tclsh bench/vectors.tcl ?-vectors FILE? ?-model FILE? CELL}}}

# Vector files and models that stop a session

test vectors-6.1 {a missing input column} -body {
    refused [session sh_dffr $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases missing_column.vec]]
} -result {1 {{vectors: no column for input RESET_B of sh_dffr}}}

test vectors-6.2 {a garbled line} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases garbled.vec]]
} -result {1 {{vectors: tests/cases/vectors/garbled.vec:5: 2 values for 1 columns}}}

test vectors-6.3 {an unknown pin} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases unknown_pin.vec]]
} -result {1 {{vectors: unknown pin EN: the inputs of sh_clkdrv are CK}}}

test vectors-6.4 {a level that is not 0 or 1} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases bad_value.vec]]
} -result {1 {{vectors: tests/cases/vectors/bad_value.vec:5: value 'x' for CK is not 0 or 1}}}

test vectors-6.5 {no vector file} -body {
    refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -vectors [file join $cases nothing.vec]]
} -result {1 {{vectors: no vector file at tests/cases/vectors/nothing.vec}}}

test vectors-6.6 {a model that does not compile} -body {
    lassign [refused [session sh_clkdrv $ideal_header [file join $cases clkdrv_bumps.spice] \
        -model [patched_model clkdrv_no_semicolon.patch]]] status lines
    list $status [string match "vectors: the Verilog model of sh_clkdrv does not compile: *" [lindex $lines 0]]
} -result {1 1}

# The committed vector files

test vectors-7.1 {sh_clkdrv vectors: at least 8 judged cycles, both levels held, both edges} -body {
    set channel [open [file join $cases sh_clkdrv.vec]]
    set rows [dict get [::vectors::parse_vectors [read $channel]] rows]
    close $channel
    set levels [lmap row $rows {lindex $row 1 0}]
    list [expr {[judged_cycles [file join $cases sh_clkdrv.vec]] >= 8}] \
        [string match "*0 0*" $levels] [string match "*1 1*" $levels] \
        [string match "*0 1*" $levels] [string match "*1 0*" $levels]
} -result {1 1 1 1 1}

test vectors-7.2 {sh_dffr vectors: at least 32 judged cycles, CLKB the complement of CLK in every line} -body {
    set channel [open [file join $cases sh_dffr.vec]]
    set table [::vectors::parse_vectors [read $channel]]
    close $channel
    set columns [dict get $table columns]
    set clk [lsearch $columns CLK]
    set clkb [lsearch $columns CLKB]
    set unpaired {}
    foreach row [dict get $table rows] {
        if {[lindex $row 1 $clk] == [lindex $row 1 $clkb]} {
            lappend unpaired $row
        }
    }
    list [expr {[judged_cycles [file join $cases sh_dffr.vec]] >= 32}] $unpaired
} -result {1 {}}

# Sessions on the extracted sh_clkdrv at tt

test vectors-8.1 {the extracted sh_clkdrv agrees with its model in every cycle} -body {
    set vectors [file join $cases sh_clkdrv.vec]
    lassign [session sh_clkdrv [kit_header] [extracted]] status figures lines
    list $status [dict get $figures mismatches] $lines [expr {[dict get $figures cycles] == [judged_cycles $vectors]}]
} -result {0 0 {} 1}

test vectors-8.2 {a model with CLKB equal to CK mismatches in every cycle} -body {
    lassign [session sh_clkdrv [kit_header] [extracted] -model [patched_model clkdrv_clkb_follows_ck.patch]] \
        status figures lines
    set mismatches [dict get $figures mismatches]
    list $status [expr {$mismatches > 0}] [expr {$mismatches == [dict get $figures cycles]}] \
        [lsearch -all -inline -not $lines "mismatch in cycle *: CLKB model ?, circuit * V at the end"]
} -result {0 1 1 {}}

# The sh_dffr schematic with the kit's devices, until its layout is drawn

proc schematic {cell {replace {}}} {
    global root
    set text [string map $replace [cdl_as_spice [file join $root cells $cell $cell.cdl]]]
    return [write_file $cell.schematic.spice $text]
}

test vectors-8.3 {the sh_dffr schematic agrees with its model in every judged cycle at tt} -body {
    set vectors [file join $cases sh_dffr.vec]
    lassign [session sh_dffr [kit_header] [schematic sh_dffr]] status figures lines
    list $status [dict get $figures mismatches] $lines [expr {[dict get $figures cycles] == [judged_cycles $vectors]}]
} -result {0 0 {} 1}

# R12: NAND2 forward gates in both latches send the slave the wrong way on reset
set nand_slave {
    "XMNO1 sb s VGND" "XMNO1 sb s ns"
    "XMNO2 sb RESET VGND" "XMNO2 ns RESET_B VGND"
    "XMPO1 sb s no" "XMPO1 sb s VPWR"
    "XMPO2 no RESET VPWR" "XMPO2 sb RESET_B VPWR"
}

test vectors-8.4 {the schematic with a NAND2 slave gate mismatches where reset is held} -body {
    lassign [session sh_dffr [kit_header] [schematic sh_dffr $nand_slave]] status figures lines
    list $status [expr {[dict get $figures mismatches] > 0}] [lsearch -all -inline -not $lines "mismatch in cycle *"]
} -result {0 1 {}}

test vectors-8.5 {the sh_dffsr schematic agrees with its model in every judged cycle at tt} -body {
    set vectors [file join $cases sh_dffsr.vec]
    lassign [session sh_dffsr [kit_header] [schematic sh_dffsr]] status figures lines
    list $status [dict get $figures mismatches] $lines [expr {[dict get $figures cycles] == [judged_cycles $vectors]}]
} -result {0 0 {} 1}

# Set winning instead of reset: SET_B and RESET_B swapped inside the schematic
set set_wins {
    "XMNR RESET RESET_B" "XMNR RESET SET_B"
    "XMPR RESET RESET_B" "XMPR RESET SET_B"
    "XMNSI SET SET_B" "XMNSI SET RESET_B"
    "XMPSI SET SET_B" "XMPSI SET RESET_B"
    "XMNA2 mb RESET_B" "XMNA2 mb SET_B"
    "XMPA2 mb RESET_B" "XMPA2 mb SET_B"
    "XMNO3 w SET_B" "XMNO3 w RESET_B"
    "XMPO3 z SET_B" "XMPO3 z RESET_B"
}

test vectors-8.6 {the sh_dffsr schematic with set and reset swapped mismatches} -body {
    lassign [session sh_dffsr [kit_header] [schematic sh_dffsr $set_wins]] status figures lines
    list $status [expr {[dict get $figures mismatches] > 0}]
} -result {0 1}

cleanupTests
