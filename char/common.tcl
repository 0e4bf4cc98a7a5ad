# Shared pieces of the characterisation: corners, netlists, ngspice runs, JSON

namespace eval ::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # name process vdd temp, as in the specification's corners
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
    }

    # index grids, ns and pF
    variable slews {0.01 0.05 0.15 0.4 1.0}
    variable loads {0.0005 0.002 0.005 0.01 0.02}
    variable constraint_slews {0.01 0.15 1.0}

    # Each head has its own load grid, wide enough for its rated load. A
    # worker sets the grid of its cell before it builds a deck.
    variable head_loads {
        sh_clkdrv   {0.002 0.005 0.01 0.02 0.05}
        sh_clkdrv_2 {0.005 0.01 0.02 0.05 0.1}
    }

    # thresholds, as in the kit's Liberty
    variable delay_pct 50
    variable slew_low_pct 20
    variable slew_high_pct 80
}

# The load grid of a cell, pF: a head's own, else the common one
proc ::char::load_index {cell} {
    variable loads
    variable head_loads
    if {[dict exists $head_loads $cell]} {
        return [dict get $head_loads $cell]
    }
    return $loads
}

proc ::char::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

proc ::char::is_head {cell} {
    variable head_loads
    return [dict exists $head_loads $cell]
}

proc ::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\": expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# The kit's combined models, one section per process
# The kit's section for the process, with its includes made absolute. A
# deck that names the section with .lib takes ngspice about 9 s to read,
# and the same files included directly well under 1 s.
proc ::char::models {process {library ""}} {
    global env
    if {$library eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {![file isfile $library]} {
        error "no kit library at $library"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[string tolower [lindex $words 0]] eq ".lib" && [llength $words] == 2
                && [lindex $words 1] eq $process}]
            continue
        }
        switch -- [string tolower [lindex $words 0]] {
            .endl {
                return [join $lines \n]
            }
            .include {
                set path [string trim [lindex $words 1] {"'}]
                if {[file pathtype $path] ne "absolute"} {
                    set path [file join [file dirname $library] $path]
                }
                if {![file isfile $path]} {
                    error "$library, section $process: no model file $path"
                }
                lappend lines ".include \"$path\""
            }
            .param {
                lappend lines [string trim $line]
            }
            "" - "*" {
            }
            default {
                if {![string match {\**} [lindex $words 0]]} {
                    error "$library, section $process: cannot read \"$line\""
                }
            }
        }
    }
    if {$inside} {
        error "$library, section $process: no .endl"
    }
    error "no section $process in $library"
}

# Title line, models, temperature and the netlists of a deck
proc ::char::header {title corner args} {
    set setting [corner $corner]
    set text "* $title\n"
    append text [models [dict get $setting process]] \n
    append text ".temp [dict get $setting temp]\n"
    foreach netlist $args {
        append text ".include \"$netlist\"\n"
    }
    return $text
}

# signoff's extraction of a cell, made when it is missing or older than the layout
proc ::char::netlist {cell} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    set layout [file join $root cells $cell $cell.mag]
    if {![file isfile $layout]} {
        error "no layout for $cell at cells/$cell/$cell.mag"
    }
    if {![file isfile $netlist] || [file mtime $layout] > [file mtime $netlist]} {
        extract $cell $netlist
    }
    return $netlist
}

# signoff's extraction of a kit cell from the kit's own layout, made once
proc ::char::kit_netlist {cell} {
    variable root
    if {![string match sky130_fd_sc_hd__* $cell]} {
        error "$cell is not a cell of sky130_fd_sc_hd"
    }
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        extract $cell $netlist
    }
    return $netlist
}

proc ::char::extract {cell netlist} {
    variable root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/shale.toml $cell 2>@1} output]
    cd $here
    if {$failed || ![file isfile $netlist]} {
        error "signoff extract signoff/shale.toml $cell wrote no netlist:\n$output"
    }
}

# A finite decimal number; Tcl's own test takes nan and inf
proc ::char::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# A variable of the environment, or "" where it is not set
proc ::char::environment {name} {
    global env
    if {[info exists env($name)]} {
        return $env($name)
    }
    return ""
}

# Ports of a subcircuit of a netlist, in order: the first one, or the one
# named. Continuation lines are joined and parameters dropped.
proc ::char::ports {netlist {cell ""}} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] ne ".subckt"} {
            continue
        }
        if {$cell eq "" || [lindex $tokens 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $tokens 2 end] *=*]
        }
    }
    if {$cell eq ""} {
        error "no subcircuit in $netlist"
    }
    error "no .subckt $cell in $netlist"
}

# Runs one deck with one thread in its own folder; returns the "name = value"
# lines as a dict
proc ::char::run {folder deck} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    return [log_figures $folder $failed]
}

# Writes a deck and its one-thread .spiceinit into a folder of its own
proc ::char::prepare {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
}

# The figures of a finished run from its log. Any error or warning line
# fails the run, since ngspice drops some unreadable lines with only a
# warning.
proc ::char::log_figures {folder failed} {
    set log [file join $folder ngspice.log]
    if {![file isfile $log]} {
        error "ngspice left no log in $folder"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    set complaints [lsearch -all -inline -regexp [split $output \n] {(?i)\m(error|warning)\M}]
    if {$failed || [llength $complaints]} {
        error "ngspice failed in $folder:\n[join [lrange $complaints 0 9] \n]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

# Runs decks in parallel, at most workers at a time, one thread each. jobs
# is a list of {key folder deck}; returns a dict of key to {ok figures} or
# {error message}, so that one failed run does not hide the others.
proc ::char::run_all {jobs workers} {
    variable batch
    array unset batch
    set batch(waiting) $jobs
    set batch(running) 0
    set batch(results) [dict create]
    for {set count 0} {$count < $workers} {incr count} {
        start_next
    }
    while {$batch(running)} {
        vwait ::char::batch(running)
    }
    return $batch(results)
}

proc ::char::start_next {} {
    variable batch
    if {![llength $batch(waiting)]} {
        return
    }
    set batch(waiting) [lassign $batch(waiting) job]
    lassign $job key folder deck
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set channel [open |[list env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set batch(log,$channel) ""
    fileevent $channel readable [list ::char::finish_one $channel $key $folder]
    incr batch(running)
}

proc ::char::finish_one {channel key folder} {
    variable batch
    append batch(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $batch(log,$channel)
    close $log
    unset batch(log,$channel)
    if {[catch {log_figures $folder $failed} result]} {
        dict set batch(results) $key [list error $result]
    } else {
        dict set batch(results) $key [list ok $result]
    }
    start_next
    incr batch(running) -1
}

# Minimal JSON writer for dicts, lists of numbers and nested lists
proc ::char::json {value {kind auto}} {
    switch -- $kind {
        string { return "\"[string map {\\ \\\\ \" \\\"} $value]\"" }
        number {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
            return $value
        }
    }
    error "use ::char::json_object or ::char::json_list for structures"
}

proc ::char::json_numbers {values} {
    return "\[[join [lmap v $values {::char::json $v number}] {, }]\]"
}

proc ::char::json_table {rows} {
    return "\[[join [lmap row $rows {::char::json_numbers $row}] {, }]\]"
}

# fields: list of {key kind value}, kind string | number | numbers | table | raw
proc ::char::json_object {fields} {
    set parts {}
    foreach field $fields {
        lassign $field key kind value
        switch -- $kind {
            string  { set text [json $value string] }
            number  { set text [json $value number] }
            numbers { set text [json_numbers $value] }
            table   { set text [json_table $value] }
            raw     { set text $value }
            default { error "unknown JSON kind $kind" }
        }
        lappend parts "[json $key string]: $text"
    }
    return "\{[join $parts {, }]\}"
}

proc ::char::write_json {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}
