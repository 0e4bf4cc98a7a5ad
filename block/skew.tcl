# CLK to CLKB skew at every flip-flop of the routed block, in OpenSTA
#   tclsh block/skew.tcl, from the project root, on build/block or BLOCK_DIR
#   tclsh block/skew.tcl ?-work DIR? -corner C -netlist FILE.v -top NAME -spef FILE.spef
# Exit 1 where a flip-flop fails, 2 where the check cannot run.

namespace eval ::routed_skew {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the RC corner whose extraction goes with each library corner
    variable rc_of {tt_025C_1v80 nom ss_100C_1v60 max}
    # CK input transitions in ns: the characterisation's slew grid, with its
    # top point at 0.9 ns, because the CK wire's own RC takes a 1.0 ns ramp
    # just past the head's max_transition
    variable slews {0.01 0.05 0.15 0.4 0.9}
    # a period long enough that each CK edge's arrivals stay in their half
    variable period 20.0
    # the specification row that the limit is half of
    variable margin_row dffr_race_margin
}

# Half the minimum of the specification row, in ps
proc ::routed_skew::limit {toml} {
    variable margin_row
    if {![file isfile $toml]} {
        error "cannot read $toml"
    }
    set channel [open $toml]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
        if {[regexp -line "^\\s*name\\s*=\\s*\"$margin_row\"\\s*$" $block]} {
            lappend found $block
        }
    }
    if {[llength $found] != 1} {
        error "$toml has [llength $found] spec rows named $margin_row, not one"
    }
    if {![regexp -line {^\s*min\s*=\s*([0-9.eE+-]+)\s*$} [lindex $found 0] -> margin]
            || ![string is double -strict $margin] || $margin <= 0} {
        error "the spec row $margin_row in $toml has no positive min"
    }
    if {![regexp -line {^\s*unit\s*=\s*"ps"\s*$} [lindex $found 0]]} {
        error "the spec row $margin_row in $toml is not in ps"
    }
    return [expr {$margin / 2.0}]
}

# The OpenSTA script: the Liberty of the corner, the netlist linked on the
# committed LEFs, the parasitics, a clock on every port that drives a
# column head, and each flip-flop's arrivals at every CK input transition
proc ::routed_skew::sta_script {corner netlist top spef} {
    variable root
    variable slews
    variable period
    set liberty [file join $root lib shale_$corner.lib]
    set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set lefs [concat [list $tech_lef [file join $root lef shale_site.lef]] \
        [lsort [glob -nocomplain [file join $root lef sh_*.lef]]]]
    foreach path [concat [list $liberty $netlist $spef] $lefs] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $path"
        }
    }
    return [string map [list @LIBERTY@ [list $liberty] @LEFS@ [list $lefs] @NETLIST@ [list $netlist] \
        @TOP@ [list $top] @SPEF@ [list $spef] @SLEWS@ [list $slews] @PERIOD@ $period] {
proc stop {text} {
    puts "skew-sta: $text"
    exit 1
}
foreach lef @LEFS@ {
    if {[catch {read_lef $lef} message]} { stop "read_lef $lef: $message" }
}
if {[catch {read_liberty @LIBERTY@} message]} { stop "read_liberty: $message" }
if {[catch {read_verilog @NETLIST@} message]} { stop "read_verilog: $message" }
if {[catch {link_design @TOP@} message]} { stop "link_design: $message" }
if {[catch {read_spef @SPEF@} message]} { stop "read_spef: $message" }

set heads {}
set flops {}
# a head drives CLK and CLKB, a flip-flop takes them
foreach cell [get_cells *] {
    set master [get_property $cell ref_name]
    set name [get_full_name $cell]
    set directions {}
    foreach pin {CLK CLKB} {
        set found [get_pins -quiet $name/$pin]
        lappend directions [expr {[llength $found] ? [get_property $found direction] : ""}]
    }
    if {$directions eq {output output}} {
        lappend heads $name
    } elseif {$directions eq {input input}} {
        lappend flops [list $name $master]
    }
}
if {![llength $heads]} { stop "no column head with CLK and CLKB outputs in @TOP@" }
if {![llength $flops]} { stop "no flip-flop with CLK and CLKB inputs in @TOP@" }

set ports {}
foreach head $heads {
    set net [get_nets -quiet -of_objects [get_pins $head/CK]]
    if {![llength $net]} { stop "$head/CK is not connected" }
    set port [get_ports -quiet [get_full_name $net]]
    if {![llength $port]} { stop "$head/CK is not driven by a port of @TOP@" }
    lappend ports [get_full_name $port]
}
set ports [lsort -unique $ports]
create_clock -name ck -period @PERIOD@ [get_ports $ports]
set_propagated_clock [all_clocks]
puts "skew-sta: heads [llength $heads] flip-flops [llength $flops]"

set violators [file join [file dirname [file normalize [info script]]] violators.txt]
foreach slew @SLEWS@ {
    set_input_transition $slew [get_ports $ports]
    report_checks -path_delay max -group_path_count 1 > /dev/null
    # the worst slacks, since the violation counts let a small overshoot pass
    set capacitance [sta::max_capacitance_check_slack]
    set transition [sta::max_slew_check_slack]
    puts "skew-sta: limits $slew $capacitance $transition"
    if {$capacitance < 0 || $transition < 0} {
        # the worst pin of each kind, then every pin that the violator list
        # names, which leaves out some small overshoots
        report_check_types -max_slew -max_capacitance -verbose -digits 5 > $violators
        report_check_types -max_slew -max_capacitance -violators -digits 5 >> $violators
        set channel [open $violators]
        set kind ""
        set pin ""
        set named {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^max (capacitance|slew)$} $line -> kind]} {
                continue
            }
            if {[regexp {^Pin (\S+)} $line -> pin]} {
                continue
            }
            if {[regexp {^Slack\s+(\S+) \(VIOLATED\)} $line -> value]
                    || [regexp {^(\S+)\s+\S+\s+\S+\s+(\S+) \(VIOLATED\)$} $line -> pin value]} {
                if {"$pin $kind" ni $named} {
                    lappend named "$pin $kind"
                    puts "skew-sta: violator $slew $pin max_$kind slack $value"
                }
            }
        }
        close $channel
    }
    foreach flop $flops {
        lassign $flop name master
        foreach pin {CLK CLKB} {
            set values {}
            foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {
                lappend values [get_property [get_pins $name/$pin] $property]
            }
            puts "skew-sta: arrival $slew $name $master $pin [join $values { }]"
        }
    }
}
report_parasitic_annotation
puts "skew-sta: end"
}]
}

# Runs OpenSTA (in openroad) in folder on the script; returns its output
proc ::routed_skew::run_sta {folder script} {
    file mkdir $folder
    set path [file join $folder skew_sta.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set openroad [expr {[info exists ::env(OPENROAD)] ? $::env(OPENROAD) : "openroad"}]
    set failed [catch {exec $openroad -no_splash -exit -threads 1 $path 2>@1} output]
    set channel [open [file join $folder skew_sta.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        set lines [lsearch -all -inline -regexp [split $output \n] {skew-sta:|Error|ERROR}]
        error "OpenSTA failed, see [file join $folder skew_sta.log]:\n[join [lrange $lines 0 9] \n]"
    }
    return $output
}

# Reads the script's output into a dict: arrivals, slew -> flip-flop ->
# {master M CLK {max_rise max_fall min_rise min_fall} CLKB {...}} in ps;
# limits, slew -> {worst max_capacitance slack pF, worst max_transition slack ns};
# violators, slew -> OpenSTA's lines. Fails on a line it does not read, on
# a missing value or end, and on any net left without parasitics.
proc ::routed_skew::parse {output} {
    variable slews
    set arrivals [dict create]
    set limits [dict create]
    set violators [dict create]
    set count ""
    set ended 0
    set unannotated ""
    set partial ""
    foreach line [split $output \n] {
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> number]} {
            set unannotated $number
            continue
        }
        if {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> number]} {
            set partial $number
            continue
        }
        if {![string match skew-sta:* $line]} {
            continue
        }
        if {$ended} {
            error "output after its end: $line"
        }
        set tokens [lrange [regexp -all -inline {\S+} $line] 1 end]
        switch -- [lindex $tokens 0] {
            heads {
                if {[llength $tokens] != 4 || [lindex $tokens 2] ne "flip-flops"
                        || ![string is integer -strict [lindex $tokens 3]]} {
                    error "unread line: $line"
                }
                set count [lindex $tokens 3]
            }
            arrival {
                if {[llength $tokens] != 9} {
                    error "unread line: $line"
                }
                lassign $tokens - slew name master pin
                set values [lrange $tokens 5 end]
                if {$pin ni {CLK CLKB}} {
                    error "unread line: $line"
                }
                # an unreached pin reads as INF or about 1e30
                foreach value $values {
                    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e3}} finite] || !$finite} {
                        error "no arrival at $name/$pin: $line"
                    }
                }
                if {[dict exists $arrivals $slew $name $pin]} {
                    error "$name/$pin twice at slew $slew"
                }
                dict set arrivals $slew $name master $master
                dict set arrivals $slew $name $pin [lmap value $values {expr {$value * 1000.0}}]
            }
            limits {
                if {[llength $tokens] != 4 || ![string is double -strict [lindex $tokens 2]]
                        || ![string is double -strict [lindex $tokens 3]]} {
                    error "unread line: $line"
                }
                lassign $tokens - slew capacitance transition
                dict set limits $slew [list $capacitance $transition]
            }
            violator {
                if {[llength $tokens] < 3} {
                    error "unread line: $line"
                }
                dict lappend violators [lindex $tokens 1] [join [lrange $tokens 2 end]]
            }
            end {
                set ended 1
            }
            default {
                error "unread line: $line"
            }
        }
    }
    if {!$ended} {
        error "OpenSTA's output has no end"
    }
    if {$count eq ""} {
        error "OpenSTA's output has no count of flip-flops"
    }
    if {$unannotated eq "" || $partial eq ""} {
        error "OpenSTA's output has no parasitic annotation report"
    }
    if {$unannotated != 0 || $partial != 0} {
        error "$unannotated drivers without parasitics and $partial partly without: the extraction does not cover the netlist"
    }
    if {[lsort -real [dict keys $arrivals]] ne [lsort -real $slews]} {
        error "arrivals at slews [dict keys $arrivals], not $slews"
    }
    if {[lsort -real [dict keys $limits]] ne [lsort -real $slews]} {
        error "Liberty limit slacks at slews [dict keys $limits], not $slews"
    }
    dict for {slew slacks} $limits {
        if {min([lindex $slacks 0], [lindex $slacks 1]) < 0 && ![dict exists $violators $slew]} {
            error "a negative limit slack at slew $slew, but no violator named"
        }
    }
    dict for {slew flops} $arrivals {
        if {[dict size $flops] != $count} {
            error "[dict size $flops] flip-flops at slew $slew, not $count"
        }
        dict for {name entry} $flops {
            foreach pin {CLK CLKB} {
                if {![dict exists $entry $pin]} {
                    error "no $pin arrival at $name, slew $slew"
                }
            }
        }
    }
    return [dict create arrivals $arrivals limits $limits violators $violators]
}

# The skew of one CK edge from the arrivals (ps) of the two pins that it
# launches, CLK rise with CLKB fall or CLK fall with CLKB rise: the larger of
# CLKB late (its latest against CLK's earliest) and CLKB early, signed, + for
# CLKB late. Both arrivals must lie in the edge's half period.
proc ::routed_skew::edge_skew {clk clkb edge} {
    variable period
    set half [expr {$period * 500.0}]
    # indices into {max_rise max_fall min_rise min_fall}
    if {$edge eq "rise"} {
        set a_max [lindex $clk 0]; set a_min [lindex $clk 2]
        set b_max [lindex $clkb 1]; set b_min [lindex $clkb 3]
        set low 0.0
    } else {
        set a_max [lindex $clk 1]; set a_min [lindex $clk 3]
        set b_max [lindex $clkb 0]; set b_min [lindex $clkb 2]
        set low $half
    }
    foreach value [list $a_max $a_min $b_max $b_min] {
        if {$value < $low || $value >= $low + $half} {
            error "an arrival of [format %.1f $value] ps lies outside the half period of the CK $edge edge"
        }
    }
    set late [expr {$b_max - $a_min}]
    set early [expr {$a_max - $b_min}]
    return [expr {$late >= $early ? $late : -$early}]
}

# One row a flip-flop: {name master rise_skew fall_skew worst worst_edge worst_slew},
# the worst being the largest size over both edges and every slew
proc ::routed_skew::rows {arrivals} {
    set rows [dict create]
    foreach slew [lsort -real [dict keys $arrivals]] {
        dict for {name entry} [dict get $arrivals $slew] {
            set rise [edge_skew [dict get $entry CLK] [dict get $entry CLKB] rise]
            set fall [edge_skew [dict get $entry CLK] [dict get $entry CLKB] fall]
            set edge [expr {abs($fall) > abs($rise) ? "fall" : "rise"}]
            set skew [set $edge]
            if {![dict exists $rows $name] || abs($skew) > abs([lindex [dict get $rows $name] 4])} {
                dict set rows $name [list $name [dict get $entry master] $rise $fall $skew $edge $slew]
            }
        }
    }
    return [lmap name [lsort -dictionary [dict keys $rows]] {dict get $rows $name}]
}

# The row with the largest size of skew
proc ::routed_skew::worst {rows} {
    if {![llength $rows]} {
        error "no flip-flops"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 4]) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# Rows whose skew passes the limit (ps) in either direction. A pin past a
# Liberty limit fails the run as well (see report), since OpenSTA then
# extrapolates the arrivals.
proc ::routed_skew::past {rows limit} {
    lsearch -all -inline -exact -not [lmap row $rows {
        expr {abs([lindex $row 4]) > $limit ? $row : ""}
    }] {}
}

# The report of one corner; returns {text flip-flops_past slews_past_a_Liberty_limit}
proc ::routed_skew::report {corner spef measured limit} {
    set rows [rows [dict get $measured arrivals]]
    set lines {}
    lappend lines "routed skew at $corner, parasitics [file tail $spef]"
    lappend lines [format "limit %.1f ps: half the specification's dffr_race_margin" $limit]
    lappend lines "skew = CLKB arrival - CLK arrival at the flip-flop's pins, + for CLKB late;"
    lappend lines "each flip-flop's row is at the CK input transition of its worst skew"
    lappend lines [format "  %-12s %-10s %9s %9s %9s %6s %9s" flip-flop master {rise ps} {fall ps} {worst ps} {ck ns} {margin ps}]
    foreach row $rows {
        lassign $row name master rise fall skew edge slew
        lappend lines [format "  %-12s %-10s %+9.1f %+9.1f %9.1f %6s %+9.1f" $name $master \
            $rise $fall [expr {abs($skew)}] $slew [expr {$limit - abs($skew)}]]
    }
    lassign [worst $rows] name master rise fall skew edge slew
    lappend lines [format "worst: %s (%s), %.1f ps with CLKB %s at the CK %s edge, CK transition %s ns" \
        $name $master [expr {abs($skew)}] [expr {$skew >= 0 ? "late" : "early"}] $edge $slew]
    set past [past $rows $limit]
    if {![llength $past]} {
        lappend lines [format "past the limit: none; the worst is %.1f ps inside" [expr {$limit - abs($skew)}]]
    } else {
        lappend lines "past the limit: [llength $past] of [llength $rows] flip-flops"
        foreach row $past {
            lassign $row name master rise fall skew edge slew
            lappend lines [format "  %s (%s) by %.1f ps" $name $master [expr {abs($skew) - $limit}]]
        }
    }
    # arrivals that OpenSTA took from beyond a table's edge
    set outside 0
    lappend lines "worst slack to the Liberty's limits, by CK transition:"
    lappend lines [format "  %6s %22s %21s" {ck ns} {max_capacitance (pF)} {max_transition (ns)}]
    foreach slew [lsort -real [dict keys [dict get $measured limits]]] {
        lassign [dict get $measured limits $slew] capacitance transition
        lappend lines [format "  %6s %+22.5f %+21.4f" $slew $capacitance $transition]
        if {$capacitance < 0 || $transition < 0} {
            incr outside
        }
    }
    if {$outside} {
        lappend lines "past a Liberty limit, so those arrivals are extrapolated from the tables:"
        foreach slew [lsort -real [dict keys [dict get $measured violators]]] {
            foreach line [dict get $measured violators $slew] {
                lappend lines "  at $slew ns: $line"
            }
        }
    }
    return [list [join $lines \n] [llength $past] $outside]
}

# Arrivals and Liberty limit counts of one corner: runs OpenSTA in folder
# and reads its output
proc ::routed_skew::measure {folder corner netlist top spef} {
    variable rc_of
    if {![dict exists $rc_of $corner]} {
        error "unknown corner \"$corner\": expected one of [join [dict keys $rc_of] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [parse [run_sta $folder [sta_script $corner $netlist $top $spef]]]
}

proc ::routed_skew::arrivals {folder corner netlist top spef} {
    dict get [measure $folder $corner $netlist $top $spef] arrivals
}

proc ::routed_skew::main {argv} {
    variable root
    variable rc_of
    set folder [file join $root build block]
    if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
        set folder [file normalize $::env(BLOCK_DIR)]
    }
    set usage "usage: tclsh block/skew.tcl ?-work DIR? ?-corner C -netlist FILE.v -top NAME -spef FILE.spef?"
    if {[llength $argv] % 2} {
        error $usage
    }
    set options [dict create]
    foreach {key value} $argv {
        if {$key ni {-corner -netlist -top -spef -work} || $value eq "" || [dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    set work [file join $folder skew]
    if {[dict exists $options -work]} {
        set work [file normalize [dict get $options -work]]
        dict unset options -work
    }
    if {[dict size $options] == 0} {
        set runs {}
        dict for {corner rc} $rc_of {
            lappend runs [list $corner [file join $folder shale_block.v] shale_block \
                [file join $folder shale_block_$rc.spef]]
        }
    } elseif {[dict size $options] == 4} {
        set runs [list [lmap key {-corner -netlist -top -spef} {dict get $options $key}]]
    } else {
        error $usage
    }
    set limit [limit [file join $root signoff shale.toml]]
    set failed {}
    foreach run $runs {
        lassign $run corner netlist top spef
        set measured [measure [file join $work $corner] $corner $netlist $top $spef]
        lassign [report $corner $spef $measured $limit] text past outside
        puts $text
        puts ""
        if {$past} {
            lappend failed "flip-flops past the limit at $corner"
        }
        if {$outside} {
            lappend failed "pins past a Liberty limit at $corner"
        }
    }
    if {[llength $failed]} {
        puts "skew: FAIL, [join $failed {; }]"
        exit 1
    }
    puts "skew: pass"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::routed_skew::main $::argv} message]} {
        puts "skew: ERROR: $message"
        exit 2
    }
}
