# Tests of char/constraint.tcl
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char constraint.tcl]
set env(OMP_NUM_THREADS) 1
set scratch [makeDirectory constraint_cases]

# Runs a plain deck with the search's ngspice settings; a failed .meas only
# leaves its figure out, so the caller can tell Q that never moved
proc run_plain {name deck} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# One point searched

# sh_dffr, setup of D rising, data and clock slew 0.15 ns, tt
set point {1 1}
set cell sh_dffr
set corner tt_025C_1v80
set vdd 1.8

proc searched {} {
    global point cell corner scratch
    if {![info exists ::searched]} {
        set deck [::constraint::deck $cell $corner setup_D [list $point] rise]
        set figures [::char::run [file join $scratch search] $deck]
        set results [::constraint::results $figures rise [list $point]]
        lassign $point i j
        set ::searched [dict get $results rise $i $j]
    }
    return $::searched
}

# A separate deck: four flip-flops on one clock, D rising at the settled
# offset, the stated setup, the failure edge and 30% short of the stated
# setup, each into its own 2 fF
proc checked {} {
    global point cell corner vdd
    if {[info exists ::checked]} {
        return $::checked
    }
    set found [searched]
    lassign $point i j
    set data_ramp [expr {[lindex $::char::constraint_slews $i] / 0.6}]
    set clock_ramp [expr {[lindex $::char::constraint_slews $j] / 0.6}]
    set offsets [dict create \
        settled [expr {$data_ramp / 2 + $clock_ramp / 2 + 0.5}] \
        stated [expr {[dict get $found value] * 1e9}] \
        edge [expr {[dict get $found edge] * 1e9}] \
        short [expr {0.7 * [dict get $found value] * 1e9}]]
    set clock_ns 4.0
    set netlist [::char::netlist $cell]
    set ports [::char::ports $netlist]

    set deck "* $cell setup of D rising at one point, $corner\n"
    append deck [::char::models tt] \n ".temp 25\n.include \"$netlist\"\n"
    append deck "vvdd vdd 0 $vdd\n"
    append deck [format "vclk clk 0 pwl(0 0 0.1n 0 0.12n %s 1.62n %s 1.64n 0 %.5fn 0 %.5fn %s)\n" \
        $vdd $vdd [expr {$clock_ns - $clock_ramp / 2}] [expr {$clock_ns + $clock_ramp / 2}] $vdd]
    append deck "eclkb clkb 0 vdd clk 1\n"
    dict for {name offset} $offsets {
        set edge [expr {$clock_ns - $offset}]
        append deck [format "vd_%s d_%s 0 pwl(0 0 %.5fn 0 %.5fn %s)\n" $name $name \
            [expr {$edge - $data_ramp / 2}] [expr {$edge + $data_ramp / 2}] $vdd]
        set nodes [dict create CLK clk CLKB clkb D d_$name Q q_$name RESET_B vdd VGND 0 VNB 0 VPWR vdd VPB vdd]
        append deck "x_$name [lmap port $ports {dict get $nodes $port}] $cell\ncq_$name q_$name 0 2f\n"
    }
    append deck ".tran 5p 7n 0 10p\n"
    dict for {name offset} $offsets {
        append deck ".meas tran end_$name find v(q_$name) at=6.9n\n"
        append deck ".meas tran cross_$name when v(q_$name)=[expr {$vdd / 2}] cross=LAST\n"
    }
    append deck ".end\n"
    set figures [run_plain check $deck]

    set ::checked [dict create]
    dict for {name offset} $offsets {
        set right [expr {[dict exists $figures end_$name] && [dict get $figures end_$name] > 0.9 * $vdd}]
        set delay ""
        if {$right && [dict exists $figures cross_$name]} {
            set delay [expr {([dict get $figures cross_$name] * 1e9 - $clock_ns) * 1e3}]
        }
        dict set ::checked $name [dict create offset_ps [expr {$offset * 1e3}] right $right delay_ps $delay]
    }
    return $::checked
}

proc pushout {name} {
    set checked [checked]
    set delay [dict get $checked $name delay_ps]
    if {$delay eq ""} {
        return ""
    }
    return [expr {$delay / [dict get $checked settled delay_ps] - 1}]
}

proc shown {name} {
    set checked [checked]
    set pushout [pushout $name]
    return [format "%s at %.1f ps: Q %s, pushout %s" $name [dict get $checked $name offset_ps] \
        [expr {[dict get $checked $name right] ? "right" : "wrong"}] \
        [expr {$pushout eq "" ? "none" : [format %.1f%% [expr {$pushout * 100}]]}]]
}

test constraint-1.1 {the separate deck's settled CLK to Q is the search's within 0.5 ps} -body {
    set search [expr {[dict get [searched] settled] * 1e12}]
    set deck [dict get [checked] settled delay_ps]
    list [expr {abs($search - $deck) <= 0.5}] [format "search %.2f ps, deck %.2f ps" $search $deck]
} -match glob -result {1 *}

test constraint-1.2 {at the stated setup Q is right and CLK to Q is at most 10% over settled} -body {
    set pushout [pushout stated]
    list [dict get [checked] stated right] [expr {$pushout ne "" && $pushout <= 0.10}] [shown stated]
} -match glob -result {1 1 *}

test constraint-1.3 {at the failure edge Q is wrong or CLK to Q is over 50% late} -body {
    set pushout [pushout edge]
    list [expr {![dict get [checked] edge right] || $pushout > 0.5}] [shown edge]
} -match glob -result {1 *}

# signoff's arcs check expects the cell disturbed 30% short of the stated value
test constraint-1.4 {30% short of the stated setup Q is wrong or CLK to Q is over 10% late} -body {
    set pushout [pushout short]
    list [expr {![dict get [checked] short right] || $pushout > 0.10}] [shown short]
} -match glob -result {1 *}

test constraint-1.5 {the stated setup lies 1 ps or less above a trial over 10%, the edge 1 ps or less below a right one} -body {
    set found [searched]
    list [expr {[dict get $found width] <= 1.001e-12}] [expr {[dict get $found edge_width] <= 1.001e-12}] \
        [dict get $found seen]
} -result {1 1 1}

# The secant's pick, run alone in ngspice

# Two trials (x in ps, pushout) into the search's secant and pick, inside the
# bracket low to high; returns the estimate and the pick in ps
proc pick {low high first second} {
    global scratch
    set deck "* secant pick\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nsetplot const\n"
    append deck "let tol = 1p\nlet lo = ${low}p\nlet hi = ${high}p\nlet xmin = -1n\nlet xfar = 1n\n"
    append deck "let ka = 2\nlet have_guess = 0\nlet guess = 0\nlet jump = 20p\nlet slope = -3.33e10\n"
    append deck "let creep = 0\nlet side = 0\nlet near = 0\nlet np = 2\n"
    foreach trial [list $second $first] index {2 1} {
        lassign $trial x badness
        append deck "let x$index = ${x}p\nlet h$index = ln($badness/0.1)\n"
    }
    append deck [::constraint::secant_text] [::constraint::pick_text lo hi]
    append deck "let est_ps = est*1e12\nlet pick_ps = xt*1e12\necho est_ps = \$&est_ps\necho pick_ps = \$&pick_ps\n"
    append deck ".endc\n.end\n"
    set figures [::char::run [file join $scratch pick] $deck]
    return [list [format %.3f [dict get $figures est_ps]] [format %.3f [dict get $figures pick_ps]]]
}

test constraint-2.1 {pushouts of 20% and 5% around 10% give the same crossing in both orders} -body {
    list [pick 90 120 {100 0.2} {120 0.05}] [pick 90 120 {120 0.05} {100 0.2}]
} -result {{110.000 109.550} {110.000 109.550}}

test constraint-2.2 {pushouts of 40% and 20%, both over 10%, extend to the same crossing in both orders} -body {
    list [pick 105 200 {100 0.4} {105 0.2}] [pick 105 200 {105 0.2} {100 0.4}]
} -result {{110.000 110.450} {110.000 110.450}}

test constraint-2.3 {a crossing within 0.9 ps of an end of the bracket is picked 0.9 ps inside that end} -body {
    list [pick 109.5 120 {100 0.2} {120 0.05}] [pick 90 110.5 {120 0.05} {100 0.2}]
} -result {{110.000 110.400} {110.000 109.600}}

test constraint-2.4 {a crossing outside the bracket gives way to its midpoint} -body {
    pick 111 121 {100 0.2} {120 0.05}
} -result {110.000 116.000}

# Bad results

set edges {rise fall}
set grid $::constraint::snake

proc complete {{changes {}}} {
    global edges grid
    set figures [dict create transients 300 bad_start 0 bad_settled 0 long_window 0]
    foreach edge $edges {
        foreach point $grid {
            lassign $point i j
            set index [expr {$i * 3 + $j}]
            dict set figures ${edge}_value_$index [expr {(100 + $index) * 1e-12}]
            dict set figures ${edge}_edge_$index [expr {(80 + $index) * 1e-12}]
            dict set figures ${edge}_width_$index 0.8e-12
            dict set figures ${edge}_edge_width_$index 0.6e-12
            dict set figures ${edge}_seen_$index 1
            dict set figures ${edge}_trials_$index 9
            dict set figures ${edge}_settled_$j 2.0e-10
        }
    }
    return [dict merge $figures $changes]
}

test constraint-3.1 {a complete result gives a value and a failure edge at every point} -body {
    set results [::constraint::results [complete] $edges $grid]
    list [::constraint::grid $results fall value] [::constraint::grid $results rise edge]
} -result {{{0.1000 0.1010 0.1020} {0.1030 0.1040 0.1050} {0.1060 0.1070 0.1080}} {{0.0800 0.0810 0.0820} {0.0830 0.0840 0.0850} {0.0860 0.0870 0.0880}}}

test constraint-3.2 {a missing value fails} -body {
    ::constraint::results [dict remove [complete] fall_value_4] $edges $grid
} -returnCodes error -result {ngspice gave no fall_value_4}

test constraint-3.3 {a garbled value fails} -body {
    ::constraint::results [complete {rise_edge_7 1.2.3e-10}] $edges $grid
} -returnCodes error -result {ngspice gave rise_edge_7 = 1.2.3e-10}

test constraint-3.4 {a missing count fails} -body {
    ::constraint::results [dict remove [complete] bad_start] $edges $grid
} -returnCodes error -result {ngspice gave no bad_start}

test constraint-3.5 {a trial that started from the wrong state fails} -body {
    ::constraint::results [complete {bad_start 2}] $edges $grid
} -returnCodes error -result {2 trials did not start from the intended state}

test constraint-3.6 {a search that stopped before closing its bracket fails} -body {
    ::constraint::results [complete {rise_width_5 3e-12}] $edges $grid
} -returnCodes error -result {rise edge at point 1 2: the search stopped with a 3.00 ps bracket}

test constraint-3.7 {a point where Q never ended wrong fails} -body {
    ::constraint::results [complete {fall_seen_0 0}] $edges $grid
} -returnCodes error -match glob -result {fall edge at point 0 0: Q never ended wrong*}

# A stand-in ngspice on PATH prints what a test gives it
proc with_ngspice {text script} {
    global scratch env
    set bin [file join $scratch bin]
    file mkdir $bin
    set printed [file join $scratch printed.txt]
    set channel [open $printed w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\ncat '$printed'"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set saved_out $::constraint::out
    set env(PATH) $bin:$env(PATH)
    set ::constraint::out [file join $scratch out]
    file delete -force $::constraint::out
    set failed [catch {uplevel 1 $script} result]
    set env(PATH) $saved_path
    set ::constraint::out $saved_out
    return -code [expr {$failed ? "error" : "ok"}] $result
}

proc printed {figures} {
    return [join [lmap {key value} $figures {string cat "$key = $value"}] \n]\n
}

set json_file [file join $scratch out sh_dffr tt_025C_1v80 setup_D.json]

test constraint-4.1 {a whole table from a complete run is written with the schema's fields} -body {
    with_ngspice [printed [complete]] {::constraint::run_table sh_dffr tt_025C_1v80 setup_D}
    set channel [open $json_file]
    set text [read $channel]
    close $channel
    list [regexp {"kind": "constraint", "related": "CLK", "pin": "D", "timing_type": "setup_rising"} $text] \
        [regexp {"index_1": \[0.01, 0.15, 1.0\], "index_2": \[0.01, 0.15, 1.0\]} $text] \
        [regexp {"rise_constraint": \[\[0.1000, 0.1010, 0.1020\]} $text] \
        [regexp {"criterion": "10% CLK to Q pushout"} $text] \
        [regexp {"failure_edge": \{"rise_constraint": \[\[0.0800, } $text]
} -result {1 1 1 1 1}

test constraint-4.2 {an ngspice error line fails the table and writes no file} -body {
    list [catch {with_ngspice "[printed [complete]]Error: measure tq when(WHEN) : out of interval\n" \
        {::constraint::run_table sh_dffr tt_025C_1v80 setup_D}} message] \
        [string match "ngspice failed in *out of interval*" $message] [file exists $json_file]
} -result {1 1 0}

test constraint-4.3 {a run cut short writes no file} -body {
    list [catch {with_ngspice [printed [dict remove [complete] fall_settled_2 transients]] \
        {::constraint::run_table sh_dffr tt_025C_1v80 setup_D}} message] $message [file exists $json_file]
} -result {1 {ngspice gave no transients} 0}

test constraint-4.4 {the command exits 1 when a table fails} -body {
    set out [file join $scratch out]
    catch {with_ngspice "garbage\n" {exec [info nameofexecutable] [file join $root char constraint.tcl] -out $out -jobs 2 sh_dffr}} message
    list [regexp {FAIL sh_dffr tt_025C_1v80 setup_D} $message] [regexp {failed: .*sh_dffr\.ss_100C_1v60\.removal_RESET_B} $message]
} -result {1 1}

# Stated values from a settled start

# Each stated value is run in a deck of its own: CLK high for 1.5 ns to set
# the state, then low for at least 2.2 ns before the measured rise, with the
# value to capture in place over 2 ns before it. The values are read from
# the committed Liberty.
source [file join $root char specify.tcl]

set start_clock_ns 4.0

# A value of a constraint table of the committed Liberty, ns
proc stated {corner cell pin type edge data_slew clock_slew} {
    global root
    set library [::specify::read_liberty [file join $root lib shale_$corner.lib]]
    set found [::specify::groups $library cell $cell]
    if {[llength $found] != 1} {
        error "no cell $cell in the $corner Liberty"
    }
    set timing [::specify::timing $library [lindex $found 0] $pin CLK $type]
    set table [::specify::groups $timing ${edge}_constraint]
    if {[llength $table] != 1} {
        error "$cell $type of $pin: no ${edge}_constraint table"
    }
    set point [dict create data $data_slew slew $clock_slew]
    return [::specify::value $library [lindex $table 0] $point "$cell $type of $pin"]
}

# A deck of one cell with one flip-flop an entry of sources, each entry
# {name {pin source ...}}, every flip-flop on the same clock into its own
# 2 fF; returns its figures, Q's peak and last value from the clock ramp on
# and Q's last crossing of the half supply
proc start_deck {name cell corner clock_slew entries} {
    global start_clock_ns
    set settings [::char::corner $corner]
    set vdd [dict get $settings vdd]
    set ramp [expr {$clock_slew / 0.6}]
    set from [expr {$start_clock_ns - $ramp / 2}]
    set netlist [::char::netlist $cell]
    set ports [::char::ports $netlist]

    set deck "* $cell from a settled start, $corner\n"
    append deck [::char::models [dict get $settings process]] \n
    append deck ".temp [dict get $settings temp]\n.include \"$netlist\"\n"
    append deck "vvdd vdd 0 $vdd\n"
    append deck [format "vclk clk 0 pwl(0 0 0.1n 0 0.12n %s 1.62n %s 1.64n 0 %.5fn 0 %.5fn %s)\n" \
        $vdd $vdd $from [expr {$start_clock_ns + $ramp / 2}] $vdd]
    append deck "eclkb clkb 0 vdd clk 1\n"
    foreach entry $entries {
        lassign $entry instance sources
        set nodes [dict create CLK clk CLKB clkb Q q_$instance VGND 0 VNB 0 VPWR vdd VPB vdd \
            D vdd RESET_B vdd SET_B vdd]
        dict for {pin source} $sources {
            dict set nodes $pin ${pin}_$instance
            append deck "v[string tolower $pin]_$instance ${pin}_$instance 0 $source\n"
        }
        append deck "x_$instance [lmap port $ports {dict get $nodes $port}] $cell\n"
        append deck "cq_$instance q_$instance 0 2f\n"
    }
    append deck ".tran 5p 7n 0 10p\n"
    foreach entry $entries {
        set instance [lindex $entry 0]
        append deck [format ".meas tran high_%s max v(q_%s) from=%.5fn to=6.9n\n" $instance $instance $from]
        append deck ".meas tran end_$instance find v(q_$instance) at=6.9n\n"
        append deck ".meas tran cross_$instance when v(q_$instance)=[expr {$vdd / 2.0}] cross=LAST\n"
    }
    append deck ".end\n"
    return [run_plain $name $deck]
}

# A straight ramp between two levels with its 50% point at at_ns
proc ramp {from to at_ns slew} {
    set half [expr {$slew / 0.6 / 2}]
    format "pwl(0 %s %.5fn %s %.5fn %s)" $from [expr {$at_ns - $half}] $from [expr {$at_ns + $half}] $to
}

# sh_dffr at ss, RESET_B released with D high at the stated removal, and
# 1 ns before and 0.5 ns after the clock, data and clock slew 0.15 ns
proc removal_start {} {
    global start_clock_ns
    if {[info exists ::removal_start]} {
        return $::removal_start
    }
    set corner ss_100C_1v60
    set vdd [dict get [::char::corner $corner] vdd]
    set value [expr {[stated $corner sh_dffr RESET_B removal_rising rise 0.15 0.15] * 1e3}]
    set entries {}
    foreach {instance offset} [list stated [expr {$value / 1e3}] before -1.0 after 0.5] {
        lappend entries [list $instance [list RESET_B [ramp 0 $vdd [expr {$start_clock_ns + $offset}] 0.15]]]
    }
    set figures [start_deck removal_start sh_dffr $corner 0.15 $entries]
    set ::removal_start [dict create value_ps $value vdd $vdd figures $figures]
    return $::removal_start
}

# sh_dffsr at ss, D rising at the stated hold after falling to the value to
# capture over 2 ns before the clock ramp, beside one whose D stays low
proc hold_start {data_slew clock_slew} {
    global start_clock_ns
    set key $data_slew,$clock_slew
    if {[info exists ::hold_start($key)]} {
        return $::hold_start($key)
    }
    set corner ss_100C_1v60
    set vdd [dict get [::char::corner $corner] vdd]
    set value [expr {[stated $corner sh_dffsr D hold_rising rise $data_slew $clock_slew] * 1e3}]
    set half [expr {$data_slew / 0.6 / 2}]
    set at [expr {$start_clock_ns + $value / 1e3}]
    set held [format "pwl(0 %s 1.7n %s 1.72n 0 %.5fn 0 %.5fn %s)" $vdd $vdd [expr {$at - $half}] [expr {$at + $half}] $vdd]
    set entries [list [list stated [list D $held]] [list settled [list D "pwl(0 $vdd 1.7n $vdd 1.72n 0)"]]]
    set figures [start_deck hold_start_$key sh_dffsr $corner $clock_slew $entries]
    set ::hold_start($key) [dict create value_ps $value vdd $vdd end low figures $figures]
    return $::hold_start($key)
}

# sh_dffsr at ss, RESET_B released with D high at the stated recovery, beside
# one released 2 ns before the clock, data slew 0.01 ns and clock slew 0.15 ns
proc recovery_start {} {
    global start_clock_ns
    if {[info exists ::recovery_start]} {
        return $::recovery_start
    }
    set corner ss_100C_1v60
    set vdd [dict get [::char::corner $corner] vdd]
    set value [expr {[stated $corner sh_dffsr RESET_B recovery_rising rise 0.01 0.15] * 1e3}]
    set entries {}
    foreach {instance offset} [list stated [expr {-$value / 1e3}] settled -2.0] {
        lappend entries [list $instance [list RESET_B [ramp 0 $vdd [expr {$start_clock_ns + $offset}] 0.01]]]
    }
    set figures [start_deck recovery_start sh_dffsr $corner 0.15 $entries]
    set ::recovery_start [dict create value_ps $value vdd $vdd end high figures $figures]
    return $::recovery_start
}

# A figure of a deck, or "none" where its .meas found nothing
proc start_figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        return none
    }
    return [dict get $figures $name]
}

# CLK to Q of a flip-flop that captures, ps, or "" where Q did not end at
# the captured level
proc capture_delay {run instance} {
    global start_clock_ns
    set last [start_figure $run end_$instance]
    set cross [start_figure $run cross_$instance]
    if {$last eq "none" || $cross eq "none"} {
        return ""
    }
    set vdd [dict get $run vdd]
    set target [expr {[dict get $run end] eq "high" ? $vdd : 0}]
    if {abs($last - $target) > 0.1 * $vdd} {
        return ""
    }
    return [expr {$cross * 1e12 - $start_clock_ns * 1e3}]
}

proc capture_shown {run kind} {
    set stated [capture_delay $run stated]
    set settled [capture_delay $run settled]
    format "%s %.1f ps, CLK to Q %s ps against %s ps settled" $kind [dict get $run value_ps] \
        [expr {$stated eq "" ? "none (Q ended wrong)" : [format %.1f $stated]}] \
        [expr {$settled eq "" ? "none" : [format %.1f $settled]}]
}

proc capture_within {run} {
    set stated [capture_delay $run stated]
    set settled [capture_delay $run settled]
    expr {$stated ne "" && $settled ne "" && $stated <= 1.1 * $settled}
}

test constraint-5.1 {sh_dffr at ss, RESET_B released at the stated removal (0.15, 0.15) leaves Q within 10% of cleared} -body {
    set run [removal_start]
    set peak [start_figure $run high_stated]
    list [expr {$peak ne "none" && $peak <= 0.1 * [dict get $run vdd]}] \
        [format "removal %.1f ps, Q peak %s V" [dict get $run value_ps] $peak]
} -match glob -result {1 *}

test constraint-5.2 {the removal deck captures D when RESET_B is released 1 ns before the clock and not 0.5 ns after} -body {
    set run [removal_start]
    set vdd [dict get $run vdd]
    set before [start_figure $run end_before]
    set after [start_figure $run high_after]
    list [expr {$before ne "none" && $before >= 0.9 * $vdd}] [expr {$after ne "none" && $after <= 0.1 * $vdd}]
} -result {1 1}

test constraint-5.3 {sh_dffsr at ss, D rising at the stated hold (1.0, 0.01), CLK to Q within 10% of settled} -body {
    set run [hold_start 1.0 0.01]
    list [capture_within $run] [capture_shown $run hold]
} -match glob -result {1 *}

test constraint-5.4 {sh_dffsr at ss, D rising at the stated hold (1.0, 0.15), CLK to Q within 10% of settled} -body {
    set run [hold_start 1.0 0.15]
    list [capture_within $run] [capture_shown $run hold]
} -match glob -result {1 *}

test constraint-5.5 {sh_dffsr at ss, D rising at the stated hold (0.01, 0.15), CLK to Q within 10% of settled} -body {
    set run [hold_start 0.01 0.15]
    list [capture_within $run] [capture_shown $run hold]
} -match glob -result {1 *}

test constraint-5.6 {sh_dffsr at ss, RESET_B released at the stated recovery (0.01, 0.15), CLK to Q within 10% of settled} -body {
    set run [recovery_start]
    list [capture_within $run] [capture_shown $run recovery]
} -match glob -result {1 *}

cleanupTests
