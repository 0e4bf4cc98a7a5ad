#!/usr/bin/env tclsh
# Skew-shift bench: CLK to Q, setup and hold of the flip-flops with CLKB early and late

source [file join [file dirname [file dirname [file normalize [info script]]]] char constraint.tcl]

namespace eval ::skew {
    variable script [file normalize [info script]]
    variable cells {sh_dffr sh_dffsr}

    # CLKB against the exact complement of CLK, ps, zero first (30 ps is
    # the head's column limit)
    variable skews {zero 0 early -30 late 30}

    # data and clock slew 0.15 ns, the middle of the constraint grid
    variable point {1 1}

    # measures: name, search table, edge, figure of the search
    variable measures {
        clk_q_rise setup_D rise settled
        clk_q_fall setup_D fall settled
        setup_rise setup_D rise value
        setup_fall setup_D fall value
        hold_rise  hold_D  rise value
        hold_fall  hold_D  fall value
    }
    variable kinds {clk_q setup hold}

    # netlists that signoff passed, by cell
    variable given [dict create]
}

# The search decks find their cell through ::char::netlist. Where signoff
# passed its own netlist of a cell, that one is used instead of ours.
rename ::char::netlist ::char::extracted
proc ::char::netlist {cell} {
    if {[dict exists $::skew::given $cell]} {
        return [dict get $::skew::given $cell]
    }
    return [::char::extracted $cell]
}

proc ::skew::subcircuits {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return [lmap {line name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $text] {set name}]
}

# Shift of one measure: the largest move from its zero-skew value, ps
proc ::skew::shift {zero skewed} {
    set moves {}
    foreach value [concat [list $zero] $skewed] {
        if {![::char::number $value]} {
            error "not a number: \"$value\""
        }
        lappend moves [expr {$value - $zero}]
    }
    return [largest [lrange $moves 1 end]]
}

# Largest of a list of shifts
proc ::skew::largest {shifts} {
    if {![llength $shifts]} {
        error "no shifts to compare"
    }
    set worst 0
    foreach value $shifts {
        if {![::char::number $value]} {
            error "not a number: \"$value\""
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Circuit of one cell: CLKB from its own sources, so that its edge can be
# moved against CLK's
proc ::skew::circuit {cell corner header netlist} {
    set settings [::char::corner $corner]
    set vdd [dict get $settings vdd]
    set ports [::char::ports $netlist]
    set deck "* $cell skew shift at $corner\n"
    if {$header ne ""} {
        append deck ".include \"$header\"\n"
    } else {
        append deck [::char::models [dict get $settings process]] \n
        append deck ".temp [dict get $settings temp]\n"
    }
    append deck ".options noinit\n"
    append deck ".include \"$netlist\"\n"
    append deck "vvdd vdd 0 $vdd\n"
    lassign $::constraint::init start edge width
    append deck "vinit clk0 0 pulse(0 $vdd ${start}n ${edge}n ${edge}n ${width}n 200n)\n"
    append deck "vclk clk clk0 pulse(0 $vdd 100n 10p 10p 100n 200n)\n"
    append deck "vinitb clkb0 0 pulse($vdd 0 ${start}n ${edge}n ${edge}n ${width}n 200n)\n"
    append deck "vclkb clkb clkb0 pulse(0 -$vdd 100n 10p 10p 100n 200n)\n"
    append deck "vdat d 0 pulse(0 $vdd 100n 10p 10p 100n 200n)\n"
    foreach pin {RESET_B SET_B} {
        if {$pin in $ports} {
            append deck "v[string tolower $pin] [dict get $::constraint::nodes $pin] 0 $vdd\n"
        }
    }
    set connections [lmap port $ports {
        if {![dict exists $::constraint::nodes $port]} {
            error "$cell has port $port, which the skew bench does not drive"
        }
        dict get $::constraint::nodes $port
    }]
    append deck "x1 [join $connections] $cell\n"
    append deck "cq q 0 ${::constraint::load_ff}f\n"
    return $deck
}

# One search's control text, taken from the constraint deck. Each trial moves
# CLKB's edge with CLK's, by skew, and every figure is echoed under tag_.
proc ::skew::search {cell corner table tag skew_ps} {
    variable point
    set deck [::constraint::deck $cell $corner $table [list $point] {rise fall}]
    if {![regexp {\n\.control\n(.*)\n\.endc\n} $deck -> control]} {
        error "the $table deck has no control section"
    }
    set clock {alter @vclk[pulse] = [ 0 $&vddv $&tc0 $&rc $&rc 100n 200n ]}
    set moved "$clock
    let tcb = tc0 + skew
    let vlow = -vddv
    alter @vclkb\[pulse\] = \[ 0 \$&vlow \$&tcb \$&rc \$&rc 100n 200n \]"
    set count [regexp -all ***=$clock $control]
    set control [string map [list $clock $moved] $control]
    if {$count != 2} {
        error "the $table deck sets the clock edge in $count places, not 2"
    }
    regsub -all -line {^(\s*echo\s+)(\w+ = )} $control "\\1${tag}_\\2" control
    return "setplot const\nlet skew = [expr {$skew_ps * 1e-12}]\n$control\n"
}

proc ::skew::deck {cell corner header netlist skews} {
    set deck [circuit $cell $corner $header $netlist]
    append deck ".control\n"
    dict for {name skew} $skews {
        foreach table {setup_D hold_D} {
            append deck [search $cell $corner $table ${name}_$table $skew]
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Figures of one cell's run, checked, in ps: {measure {zero early late}}
proc ::skew::figures {run} {
    variable skews
    variable measures
    variable point
    lassign $point i j
    set searched [dict create]
    dict for {name skew} $skews {
        foreach table {setup_D hold_D} {
            set tag [string tolower ${name}_${table}_]
            set figures [dict create]
            dict for {key value} $run {
                if {[string match $tag* $key]} {
                    dict set figures [string range $key [string length $tag] end] $value
                }
            }
            if {[catch {::constraint::results $figures {rise fall} [list $point]} results]} {
                error "$table with CLKB $name: $results"
            }
            dict set searched $name $table $results
        }
    }
    set values [dict create]
    foreach {measure table edge figure} $measures {
        dict set values $measure [lmap name [dict keys $skews] {
            expr {[dict get $searched $name $table $edge $i $j $figure] * 1e12}
        }]
    }
    return $values
}

# Worker: one cell's ngspice run; prints its figures as one Tcl list
proc ::skew::worker {cell corner header netlist folder skews} {
    set deck [deck $cell $corner $header $netlist $skews]
    puts [list figures [::char::run $folder $deck]]
}

# Runs every cell at once, each in its own worker; returns {cell figures}
proc ::skew::measure {corner folder} {
    variable cells
    variable skews
    variable given
    variable script
    variable running 0
    variable output
    variable status
    set header [::char::environment SIGNOFF_HEADER]
    if {$header ne ""} {
        set header [file normalize $header]
    }
    set passed [::char::environment SIGNOFF_NETLIST]
    if {$passed ne ""} {
        set passed [file normalize $passed]
        foreach cell [subcircuits $passed] {
            dict set given $cell $passed
        }
    }

    # netlists are found or extracted here, once, before the workers start
    set channels {}
    foreach cell $cells {
        set netlist [::char::netlist $cell]
        set arguments [list $cell $corner $header $netlist [file join $folder $cell] $skews]
        set channel [open |[list [info nameofexecutable] $script -worker {*}$arguments 2>@1] r]
        fconfigure $channel -blocking 0
        set output($channel) ""
        fileevent $channel readable [list ::skew::collect $channel]
        dict set channels $cell $channel
        incr running
    }
    while {$running} {
        vwait ::skew::running
    }

    set results [dict create]
    set failures {}
    dict for {cell channel} $channels {
        set text [string trim $output($channel)]
        if {$status($channel) || ![regexp {(?n)^figures (.*)$} $text -> figures]} {
            lappend failures "$cell: $text"
            continue
        }
        if {[catch {figures [lindex $figures 0]} values]} {
            lappend failures "$cell: $values"
            continue
        }
        dict set results $cell $values
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

proc ::skew::collect {channel} {
    variable running
    variable output
    variable status
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($channel) [catch {close $channel}]
    incr running -1
}

# Lines to print: per cell figures, then the largest shift of each kind
proc ::skew::report {results} {
    variable kinds
    variable skews
    set lines {}
    set worst [dict create]
    dict for {cell values} $results {
        dict for {measure figures} $values {
            foreach name [dict keys $skews] value $figures {
                lappend lines [format "%s_%s_%s_ps = %.2f" $cell $measure $name $value]
            }
        }
        foreach kind $kinds {
            set shifts {}
            foreach edge {rise fall} {
                set figures [dict get $values ${kind}_$edge]
                lappend shifts [shift [lindex $figures 0] [lrange $figures 1 end]]
            }
            set largest [largest $shifts]
            lappend lines [format "%s_shift_%s_ps = %.2f" $cell $kind $largest]
            dict lappend worst $kind $largest
        }
    }
    foreach kind $kinds {
        lappend lines [format "shift_%s_ps = %.2f" $kind [largest [dict get $worst $kind]]]
    }
    return $lines
}

proc ::skew::main {arguments} {
    if {[lindex $arguments 0] eq "-worker"} {
        worker {*}[lrange $arguments 1 end]
        return
    }
    if {[llength $arguments]} {
        error "usage: tclsh bench/skew.tcl (the corner comes from SIGNOFF_CORNER)"
    }
    set corner [::char::environment SIGNOFF_CORNER]
    if {$corner eq ""} {
        error "SIGNOFF_CORNER is not set; the bench runs under signoff"
    }
    ::char::corner $corner
    set folder [::char::environment SIGNOFF_DIR]
    if {$folder eq ""} {
        set folder [file join $::char::root build skew $corner]
    }
    set folder [file normalize $folder]
    set started [clock milliseconds]
    set results [measure $corner $folder]
    foreach line [report $results] {
        puts $line
    }
    puts [format "skew: %s, %s in %.1f s" $corner [join [dict keys $results] { and }] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::skew::script} {
    if {[catch {::skew::main $::argv} message]} {
        puts stderr "skew: $message"
        exit 1
    }
}
