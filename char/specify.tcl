# Specify blocks of the cells' Verilog models, from one Liberty at one grid point

namespace eval ::specify {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The middle of both slew grids, and a load of one flip-flop's D pin and a
    # short wire. Each head takes the point of its own load grid nearest its
    # column: 8 slices for sh_clkdrv, 16 for sh_clkdrv_2. Every point lies on
    # the grids of common.tcl, so no value is interpolated.
    variable slew 0.15
    variable loads {sh_clkdrv 0.02 sh_clkdrv_2 0.05}
    variable load 0.005

    variable models {
        sh_clkdrv cells/sh_clkdrv/sh_clkdrv.v
        sh_clkdrv_2 cells/sh_clkdrv_2/sh_clkdrv_2.v
        sh_dffr   cells/sh_dffr/sh_dffr.v
        sh_dffsr  cells/sh_dffsr/sh_dffsr.v
    }

    variable begin_marker "// begin specify (char/specify.tcl)"
    variable end_marker "// end specify (char/specify.tcl)"
}

# Liberty reader

# A group is a dict: kind, names, attributes (name -> list of values, one
# per occurrence) and groups (a list of groups).
proc ::specify::read_liberty {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t\r]*\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set position 0
    set found [liberty_body $path $tokens position 0]
    set libraries [lmap group $found {expr {[dict get $group kind] eq "library" ? $group : [continue]}}]
    if {[llength $libraries] != 1} {
        error "$path: expected one library group, found [llength $libraries]"
    }
    return [lindex $libraries 0]
}

proc ::specify::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::specify::liberty_body {path tokens positionName depth} {
    upvar 1 $positionName position
    set groups {}
    set attributes [dict create]
    while {$position < [llength $tokens]} {
        set word [lindex $tokens $position]
        if {$word eq "\}"} {
            if {$depth == 0} {
                error "$path: one \} too many"
            }
            break
        }
        if {$word eq ";"} {
            incr position
            continue
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set values {}
            incr position 2
            while {$position < [llength $tokens] && [lindex $tokens $position] ni {; \}}} {
                lappend values [unquote [lindex $tokens $position]]
                incr position
            }
            dict lappend attributes $word [join $values " "]
        } elseif {$next eq "("} {
            set end [lsearch -start $position -exact $tokens ")"]
            if {$end < 0} {
                error "$path: no ) after $word ("
            }
            set names [lmap token [lrange $tokens [expr {$position + 2}] [expr {$end - 1}]] {
                expr {$token eq "," ? [continue] : [unquote $token]}
            }]
            set position [expr {$end + 1}]
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set inner [liberty_body $path $tokens position [expr {$depth + 1}]]
                if {[lindex $tokens $position] ne "\}"} {
                    error "$path: $word ([join $names {, }]) is not closed"
                }
                incr position
                lappend groups [dict create kind $word names $names \
                    attributes [dict get $inner attributes] groups [dict get $inner groups]]
            } else {
                dict lappend attributes $word $names
            }
        } else {
            error "$path: unexpected \"$word\""
        }
    }
    if {$depth == 0} {
        return $groups
    }
    return [dict create attributes $attributes groups $groups]
}

proc ::specify::groups {group kind {name ""}} {
    set found {}
    foreach inner [dict get $group groups] {
        if {[dict get $inner kind] eq $kind && ($name eq "" || [lindex [dict get $inner names] 0] eq $name)} {
            lappend found $inner
        }
    }
    return $found
}

proc ::specify::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        return ""
    }
    return [lindex [dict get $group attributes $name] end]
}

proc ::specify::numbers {text} {
    set values {}
    foreach word [split [join $text ,] ", "] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "\"$word\" is not a number"
        }
        lappend values $word
    }
    return $values
}

# A table's value where each axis is at the wanted point: slew, load, and
# for a constraint the constrained pin's slew as data. The axes come from
# the table's template, so the order of index_1 and index_2 never matters.
proc ::specify::value {library table point what} {
    set template [lindex [dict get $table names] 0]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        lappend found {*}[groups $library $kind $template]
    }
    if {![llength $found]} {
        error "$what: no template $template"
    }
    set template [lindex $found 0]
    set axes {
        input_net_transition slew total_output_net_capacitance load
        constrained_pin_transition data related_pin_transition slew
    }
    set places {}
    set shape {}
    foreach at {1 2} {
        set variable [attribute $template variable_$at]
        if {$variable eq ""} {
            continue
        }
        if {![dict exists $axes $variable]} {
            error "$what: unknown axis $variable"
        }
        set index [attribute $table index_$at]
        if {$index eq ""} {
            set index [attribute $template index_$at]
        }
        if {[catch {numbers $index} index]} {
            error "$what: $index"
        }
        set wanted [dict get $point [dict get $axes $variable]]
        set place [lsearch -exact [lmap candidate $index {expr {abs($candidate - $wanted) <= 1e-9}}] 1]
        if {$place < 0} {
            error "$what: $variable $wanted is not on the grid [join $index {, }]"
        }
        lappend places $place
        lappend shape [llength $index]
    }
    if {[catch {numbers [attribute $table values]} values]} {
        error "$what: $values"
    }
    set expected [expr [join [concat 1 $shape] *]]
    if {[llength $values] != $expected} {
        error "$what: [llength $values] values for a table of [join $shape { x }]"
    }
    set at 0
    foreach place $places size $shape {
        set at [expr {$at * $size + $place}]
    }
    return [lindex $values $at]
}

proc ::specify::timing {library cell pin related type} {
    set found {}
    foreach group [groups $cell pin $pin] {
        foreach timing [groups $group timing] {
            if {[attribute $timing related_pin] eq $related && [attribute $timing timing_type] eq $type} {
                lappend found $timing
            }
        }
    }
    if {[llength $found] != 1} {
        error "[lindex [dict get $cell names] 0]: [llength $found] $type arcs from $related to $pin, expected one"
    }
    return [lindex $found 0]
}

proc ::specify::load_of {cell} {
    variable loads
    variable load
    set name [lindex [dict get $cell names] 0]
    if {[dict exists $loads $name]} {
        return [dict get $loads $name]
    }
    return $load
}

proc ::specify::lookup {library cell pin related type table} {
    variable slew
    set load [load_of $cell]
    set timing [timing $library $cell $pin $related $type]
    set found [groups $timing $table]
    set what "[lindex [dict get $cell names] 0] $related to $pin $type $table"
    if {[llength $found] != 1} {
        error "$what: not in the Liberty"
    }
    return [value $library [lindex $found 0] [dict create slew $slew data $slew load $load] $what]
}

# Specify block

proc ::specify::ns {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc ::specify::block {library cell source} {
    variable slew
    set load [load_of $cell]
    set lines {}
    lappend lines "    // Generated by char/specify.tcl from $source at $slew ns slew on every"
    lappend lines "    // input and $load pF on every output; do not edit."
    lappend lines "    specify"
    if {![llength [groups $cell ff]]} {
        foreach pin [groups $cell pin] {
            if {[attribute $pin direction] ne "output"} {
                continue
            }
            set output [lindex [dict get $pin names] 0]
            foreach timing [groups $pin timing] {
                set related [attribute $timing related_pin]
                set rise [lookup $library $cell $output $related combinational cell_rise]
                set fall [lookup $library $cell $output $related combinational cell_fall]
                lappend lines "        ($related => $output) = ([ns $rise], [ns $fall]);"
            }
        }
        lappend lines "    endspecify"
        return $lines
    }

    set rise [lookup $library $cell Q CLK rising_edge cell_rise]
    set fall [lookup $library $cell Q CLK rising_edge cell_fall]
    lappend lines "        (posedge CLK => (Q +: D)) = ([ns $rise], [ns $fall]);"
    set clear [lookup $library $cell Q RESET_B clear cell_fall]
    lappend lines "        (negedge RESET_B => (Q +: RESET_B)) = [ns $clear];"
    set preset [expr {[llength [groups $cell pin SET_B]] > 0}]
    if {$preset} {
        set set_delay [lookup $library $cell Q SET_B preset cell_rise]
        lappend lines "        (negedge SET_B => (Q -: SET_B)) = [ns $set_delay];"
    }

    # Hold and removal can be negative, which only the combined checks allow.
    foreach edge {posedge negedge} table {rise_constraint fall_constraint} {
        set setup [lookup $library $cell D CLK setup_rising $table]
        set hold [lookup $library $cell D CLK hold_rising $table]
        lappend lines "        \$setuphold(posedge CLK, $edge D, [ns $setup], [ns $hold]);"
    }
    foreach pin [expr {$preset ? {RESET_B SET_B} : {RESET_B}}] {
        set recovery [lookup $library $cell $pin CLK recovery_rising rise_constraint]
        set removal [lookup $library $cell $pin CLK removal_rising rise_constraint]
        lappend lines "        \$recrem(posedge $pin, posedge CLK, [ns $recovery], [ns $removal]);"
    }
    lappend lines "    endspecify"
    return $lines
}

# The model with the lines between the two markers replaced, and nothing else
proc ::specify::splice {path cell lines} {
    variable begin_marker
    variable end_marker
    set channel [open $path]
    set text [read $channel]
    close $channel
    set old [split $text \n]
    set begin [lsearch -all -exact [lmap line $old {string trim $line}] $begin_marker]
    set end [lsearch -all -exact [lmap line $old {string trim $line}] $end_marker]
    if {[llength $begin] != 1 || [llength $end] != 1} {
        error "$path: expected one \"$begin_marker\" and one \"$end_marker\" line, found [llength $begin] and [llength $end]"
    }
    set module [lsearch -regexp $old "^\\s*module\\s+$cell\\M"]
    set close [lsearch -regexp $old {^\s*endmodule\M}]
    if {$module < 0 || $close < 0 || !($module < $begin && $begin < $end && $end < $close)} {
        error "$path: the markers must stand in that order inside module $cell"
    }
    return [join [concat [lrange $old 0 $begin] $lines [lrange $old $end end]] \n]
}

proc ::specify::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

proc ::specify::main {arguments} {
    variable root
    variable models
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: tclsh char/specify.tcl LIB ?CELL MODEL.v ...?"
    }
    set path [lindex $arguments 0]
    set pairs [lrange $arguments 1 end]
    if {![llength $pairs]} {
        set pairs [concat {*}[lmap {cell model} $models {list $cell [file join $root $model]}]]
    }
    if {![file isfile $path]} {
        error "no Liberty at $path"
    }
    set library [read_liberty $path]

    # every model is made before any is written
    set texts {}
    foreach {name model} $pairs {
        set cell [groups $library cell $name]
        if {[llength $cell] != 1} {
            error "[shown $path] has no cell $name"
        }
        if {![file isfile $model]} {
            error "no Verilog model at $model"
        }
        lappend texts $model [splice $model $name [block $library [lindex $cell 0] [shown $path]]]
    }
    foreach {model text} $texts {
        set channel [open $model]
        set old [read $channel]
        close $channel
        if {$text eq $old} {
            continue
        }
        set channel [open $model.partial w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $model.partial $model
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::specify::main $argv} message]} {
        puts stderr "char/specify.tcl: $message"
        exit 1
    }
}
