# Tests of the rated load of the heads in char/char.tcl: the search checked from its figures, one run at tt
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [makeDirectory rating_cases]
set corner tt_025C_1v80
set vdd 1.8

# Search runs of a made-up head

# One slew's measures as ngspice prints them: CLKB's lead at CK rise and
# fall and the worst slew in ps, each phase's load in fF
proc raw_slew {suffix lead_rise lead_fall slew load_clk load_clkb} {
    global vdd
    set raw [dict create ck_rise_$suffix 1e-9 ck_fall_$suffix 4e-9 \
        clk_rise_$suffix 1.15e-9 clkb_fall_$suffix [expr {1.15e-9 - $lead_rise * 1e-12}] \
        clk_fall_$suffix 4.15e-9 clkb_rise_$suffix [expr {4.15e-9 - $lead_fall * 1e-12}] \
        clk_slew_rise_$suffix [expr {$slew * 1e-12}] clk_slew_fall_$suffix 100e-12 \
        clkb_slew_fall_$suffix 100e-12 clkb_slew_rise_$suffix 100e-12 \
        q_clk_$suffix [expr {$load_clk * $vdd * 1e-15}] q_clkb_$suffix [expr {$load_clkb * $vdd * 1e-15}] \
        clk_high_$suffix $vdd clkb_low_$suffix 0 clk_low_$suffix 0 clkb_high_$suffix $vdd]
    return $raw
}

# The figures of a whole search on a head whose figures follow the load
# a phase (fF) and the slew index: model is a lambda {load index} that
# returns {lead_rise lead_fall slew}. Each slice's gates take 1.95 fF, and
# CLKB's column takes clkb_extra fF more than CLK's. ngspice's verdicts
# come from the same limits, except at the steps listed in flipped; the
# trial of the step offset is moved by 1%.
proc search_run {cell model args} {
    set options [dict merge {clkb_extra 0 flipped {} offset -1} $args]
    lassign [::char::rating_bracket $cell] low high
    set slices [::column::slice_count $cell]
    set raw [dict create]
    for {set step 0} {$step <= $::char::rating_steps} {incr step} {
        set trial [expr {$step ? ($low + $high) / 2.0 : $low}]
        if {$step == [dict get $options offset]} {
            set trial [expr {$trial * 1.01}]
        }
        set load [expr {$slices * (1.95 + $trial)}]
        set holds 1
        for {set index 0} {$index < [llength $::char::slews]} {incr index} {
            lassign [apply $model $load $index] lead_rise lead_fall slew
            if {abs($lead_rise) > 30 || abs($lead_fall) > 30 || $slew > 250} {
                set holds 0
            }
            set raw [dict merge $raw [raw_slew ${step}_$index $lead_rise $lead_fall $slew \
                $load [expr {$load + [dict get $options clkb_extra]}]]]
        }
        set said [expr {$step in [dict get $options flipped] ? !$holds : $holds}]
        dict set raw rest_$step [format %.6g [expr {$trial * 1e-15}]]
        dict set raw holds_$step $said
        if {$step} {
            if {$said} {
                set low $trial
            } else {
                set high $trial
            }
        }
    }
    return $raw
}

# The limit where a made-up figure reaches its bound, fF a phase
set rise_limited {{load index} {list [expr {10.1 + 0.8 * ($load - 24) + $index}] -5 150}}
set rise_limit [expr {24 + (30 - 10.1 - 4) / 0.8}]
set fall_limited {{load index} {list 5 [expr {-12 - 0.6 * ($load - 24) - 0.5 * $index}] 150}}
set fall_limit [expr {24 + (30 - 12 - 2) / 0.6}]
set slew_limited {{load index} {list 5 5 [expr {150 + 3 * ($load - 24) + 2 * $index}]}}
set slew_limit [expr {24 + (250 - 150 - 8) / 3.0}]

proc rated {cell model args} {
    ::char::rating_result $cell $::corner [search_run $cell $model {*}$args]
}

# inside holds and lies below the limit, past fails and lies above it, and
# the two are one step of the bisection apart
proc brackets {rated limit} {
    lassign $rated inside past
    set step [expr {[dict get $past load_ff] - [dict get $inside load_ff]}]
    list [::column::holds $inside] [::column::holds $past] \
        [expr {[dict get $inside load_ff] <= $limit && $limit < [dict get $past load_ff]}] \
        [expr {$step > 0 && $step <= 0.5 + 1e-9}]
}

test rating-1.1 {a head limited by its skew at CK rise is rated just below that limit} -body {
    brackets [rated sh_clkdrv $rise_limited] $rise_limit
} -result {1 0 1 1}

test rating-1.2 {a head limited by its skew at CK fall, CLKB lagging, is rated just below that limit} -body {
    brackets [rated sh_clkdrv $fall_limited] $fall_limit
} -result {1 0 1 1}

test rating-1.3 {a head limited by its slew is rated just below that limit} -body {
    brackets [rated sh_clkdrv $slew_limited] $slew_limit
} -result {1 0 1 1}

test rating-1.4 {the 16-slice column of sh_clkdrv_2 is searched to the same step} -body {
    brackets [rated sh_clkdrv_2 {{load index} {list [expr {0.3 + 0.5 * ($load - 48) + $index}] 0 150}}] \
        [expr {48 + (30 - 4.3) / 0.5}]
} -result {1 0 1 1}

test rating-1.5 {the rated load is the lighter phase, CLKB lighter} -body {
    lassign [rated sh_clkdrv $rise_limited clkb_extra -0.3] inside
    expr {abs([dict get $inside load_ff] - [dict get $inside load_clkb_ff]) < 1e-9
        && [dict get $inside load_clkb_ff] < [dict get $inside load_clk_ff]}
} -result 1

test rating-1.6 {the rated load is the lighter phase, CLK lighter} -body {
    lassign [rated sh_clkdrv $rise_limited clkb_extra 0.3] inside
    expr {abs([dict get $inside load_ff] - [dict get $inside load_clk_ff]) < 1e-9
        && [dict get $inside load_clk_ff] < [dict get $inside load_clkb_ff]}
} -result 1

test rating-1.7 {max_capacitance is the load that held, in pF} -body {
    lassign [rated sh_clkdrv $rise_limited] inside past
    set fields [::char::json_object [::char::rating_fields [list $inside $past]]]
    regexp {^\{"max_capacitance": ([0-9.e-]+), "rating": } $fields -> value
    expr {abs($value * 1000 - [dict get $inside load_ff]) < 1e-3}
} -result 1

# Searches that went wrong

test rating-2.1 {a verdict of ngspice that the bench does not share fails} -body {
    rated sh_clkdrv $rise_limited flipped 3
} -returnCodes error -match glob -result {ngspice judged step 3 * the limits, the bench * them}

test rating-2.2 {a verdict of ngspice on a figure that sits on its limit is taken} -body {
    lassign [rated sh_clkdrv {{load index} {list [expr {$load < 40 ? 30.0 : 40.0}] 0 150}} flipped 3] inside past
    list [format %.2f [dict get $inside load_ff]] [format %.2f [dict get $past load_ff]]
} -result {31.50 32.00}

test rating-2.3 {a trial off the bisection fails} -body {
    rated sh_clkdrv $rise_limited offset 2
} -returnCodes error -match glob -result {step 2 of the search tried * fF a slice, where the bisection asks for * fF}

test rating-2.4 {a head that fails its own column cannot be rated} -body {
    rated sh_clkdrv {{load index} {list 35 0 150}}
} -returnCodes error -result {sh_clkdrv fails its own column at tt_025C_1v80: 35.0 and 0.0 ps of skew, 150.0 ps of slew with 24.00 fF a phase}

test rating-2.5 {a head that holds over the whole search is not rated at its top} -body {
    rated sh_clkdrv {{load index} {list 5 5 150}}
} -returnCodes error -match glob -result {sh_clkdrv still holds its limits with * fF a phase at tt_025C_1v80, near the top of the search}

test rating-2.6 {a missing verdict fails} -body {
    ::char::rating_result sh_clkdrv $corner [dict remove [search_run sh_clkdrv $rise_limited] holds_3]
} -returnCodes error -result {ngspice gave no holds_3}

test rating-2.7 {a garbled trial fails} -body {
    ::char::rating_result sh_clkdrv $corner [dict replace [search_run sh_clkdrv $rise_limited] rest_2 2.1e-1.5]
} -returnCodes error -result {ngspice gave rest_2 = 2.1e-1.5, which is not a number}

test rating-2.8 {a missing measure of one step fails} -body {
    ::char::rating_result sh_clkdrv $corner [dict remove [search_run sh_clkdrv $rise_limited] clkb_rise_4_2]
} -returnCodes error -result {ngspice gave no clkb_rise_4_2}

# The Liberty writer and the rating

proc write_liberty {name edit} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy [file join $root tests cases char good] $folder
    set path [file join $folder sh_clkdrv tt_025C_1v80 delay_CK_CLKB.json]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set edited [regsub {"max_capacitance": [0-9.]+,\n} $text $edit]
    if {$edited eq $text} {
        error "the edit changed nothing in [file tail $path]"
    }
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    catch {exec [info nameofexecutable] [file join $root char liberty.tcl] -char $folder \
        tt_025C_1v80 [file join $scratch $name.lib] 2>@1} message
    return $message
}

test rating-3.1 {a rated load past the head's own load grid is refused} -body {
    write_liberty past_grid "\"max_capacitance\": 0.0501,\n"
} -match glob -result {*delay_CK_CLKB.json: max_capacitance is 0.0501 pF, outside the table's loads up to 0.05 pF*}

test rating-3.2 {a head output without its rated load is refused} -body {
    write_liberty unrated ""
} -match glob -result {*delay_CK_CLKB.json: no "max_capacitance"*}

# One search at tt on the schematic of sh_clkdrv, three steps long: the
# column bench run apart at the trials on both sides of the last bracket
# must judge them as the search did, and read the same loads.
test rating-4.1 {the bench holds at the rated load and fails one step past it} -body {
    set netlist [::column::schematic sh_clkdrv [file join $scratch schematic]]
    set ::char::rating_steps 3
    lassign [::char::rating sh_clkdrv $corner $netlist [file join $scratch search]] rated count
    lassign $rated inside past
    set header "[::char::models tt]\n.temp 25"
    set results {}
    foreach {name figures} [list inside $inside past $past] {
        set worst [lindex [::column::run sh_clkdrv $header $netlist $vdd [file join $scratch $name] \
            [dict get $figures rest_ff]] 1]
        lappend results [::column::holds $worst] \
            [expr {abs([dict get $worst load_ff] - [dict get $figures load_ff]) < 0.05}]
    }
    lappend results $count
} -result {1 1 0 1 20}

# A listed miss (signoff/pending, plan:miss:head_light_load): CLKB's driver
# is the stronger, so it catches up the extra stage only under a heavy
# column, and a column half as long leaves CLKB late by more than 30 ps at
# ss. The rating bounds the load from above only.
test rating-5.1 {each head's column at half its length misses the skew limit at ss} -body {
    set setting [::char::corner ss_100C_1v60]
    set header "[::char::models [dict get $setting process]]\n.temp [dict get $setting temp]"
    set saved $::column::slices
    set results {}
    foreach {cell count} {sh_clkdrv 4 sh_clkdrv_2 8} {
        set ::column::slices [list $cell $count]
        set worst [lindex [::column::run $cell $header [::char::netlist $cell] [dict get $setting vdd] \
            [file join $scratch half_$cell]] 1]
        lappend results [::column::holds $worst]
    }
    set ::column::slices $saved
    set results
} -result {0 0}

removeDirectory rating_cases
cleanupTests
