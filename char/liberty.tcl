# Liberty of the column head and the flip-flops at one corner, from the characterisation's JSON

source [file join [file dirname [info script]] common.tcl]

namespace eval ::liberty {
    variable cells {sh_clkdrv sh_clkdrv_2 sh_dffr sh_dffsr}

    # pin direction, in the order written
    variable pins {
        sh_clkdrv   {CK input CLK output CLKB output}
        sh_clkdrv_2 {CK input CLK output CLKB output}
        sh_dffr     {CLK input CLKB input D input RESET_B input Q output}
        sh_dffsr    {CLK input CLKB input D input RESET_B input SET_B input Q output}
    }

    # pin related timing_type timing_sense tables
    variable delays {
        sh_clkdrv {
            {CLK CK combinational positive_unate {cell_rise cell_fall rise_transition fall_transition}}
            {CLKB CK combinational negative_unate {cell_rise cell_fall rise_transition fall_transition}}
        }
        sh_clkdrv_2 {
            {CLK CK combinational positive_unate {cell_rise cell_fall rise_transition fall_transition}}
            {CLKB CK combinational negative_unate {cell_rise cell_fall rise_transition fall_transition}}
        }
        sh_dffr {
            {Q CLK rising_edge non_unate {cell_rise cell_fall rise_transition fall_transition}}
            {Q RESET_B clear positive_unate {cell_fall fall_transition}}
        }
        sh_dffsr {
            {Q CLK rising_edge non_unate {cell_rise cell_fall rise_transition fall_transition}}
            {Q RESET_B clear positive_unate {cell_fall fall_transition}}
            {Q SET_B preset negative_unate {cell_rise rise_transition}}
        }
    }

    # pin related timing_type tables
    variable constraints {
        sh_clkdrv {}
        sh_clkdrv_2 {}
        sh_dffr {
            {D CLK setup_rising {rise_constraint fall_constraint}}
            {D CLK hold_rising {rise_constraint fall_constraint}}
            {RESET_B CLK recovery_rising {rise_constraint}}
            {RESET_B CLK removal_rising {rise_constraint}}
        }
        sh_dffsr {
            {D CLK setup_rising {rise_constraint fall_constraint}}
            {D CLK hold_rising {rise_constraint fall_constraint}}
            {RESET_B CLK recovery_rising {rise_constraint}}
            {RESET_B CLK removal_rising {rise_constraint}}
            {SET_B CLK recovery_rising {rise_constraint}}
            {SET_B CLK removal_rising {rise_constraint}}
        }
    }

    # Both flip-flops store IQ and clear it with RESET_B. With set and reset
    # both asserted, IQ is 0 and IQN is 1, as the circuit does (reset wins).
    variable storage {
        sh_clkdrv {}
        sh_clkdrv_2 {}
        sh_dffr {
            clocked_on CLK next_state D clear !RESET_B
        }
        sh_dffsr {
            clocked_on CLK next_state D clear !RESET_B preset !SET_B
            clear_preset_var1 L clear_preset_var2 H
        }
    }
    variable functions {
        sh_clkdrv   {CLK CK CLKB !CK}
        sh_clkdrv_2 {CLK CK CLKB !CK}
        sh_dffr     {Q IQ}
        sh_dffsr    {Q IQ}
    }

    # Both phases are clock pins, so power analysis toggles CLKB in every cycle
    # as it does CLK. Only CLK is in the ff group and CLKB carries no arc. With
    # clocked_on_also signoff would simulate no constraint, and its legal rule
    # (CLK ^ CLKB) already drives the two together.
    variable clocks {
        sh_clkdrv   {CK}
        sh_clkdrv_2 {CK}
        sh_dffr     {CLK CLKB}
        sh_dffsr    {CLK CLKB}
    }

    # the clock whose energy every output must have
    variable clock_energy {
        sh_clkdrv   CK
        sh_clkdrv_2 CK
        sh_dffr     CLK
        sh_dffsr    CLK
    }

    # A clock pin gets rise_capacitance and fall_capacitance where the two
    # differ by more than this share of the smaller. A settled pin gives back
    # on its fall the charge it took on its rise, and the clock pins' edges
    # agree within 0.2% at each stored state, so a wider split is a real one
    # and not the integration's scatter.
    variable edge_split 0.02

    variable site_width 0.46
    variable site_height 3.40
    variable places 10
}

# JSON reader

# Values come back tagged: {object DICT} {array LIST} {number TEXT}
# {string TEXT} {boolean 0|1} {null}.
proc ::liberty::parse_json {text} {
    set position 0
    set value [json_value $text position]
    json_space $text position
    if {$position < [string length $text]} {
        json_fail $text $position "text after the end of the value"
    }
    return $value
}

proc ::liberty::json_fail {text position message} {
    set before [string range $text 0 [expr {$position - 1}]]
    set line [expr {[regexp -all \n $before] + 1}]
    error "garbled JSON at line $line: $message"
}

proc ::liberty::json_space {text positionName} {
    upvar 1 $positionName position
    while {[string index $text $position] in {" " "\t" "\r" "\n"}} {
        incr position
    }
}

proc ::liberty::json_value {text positionName} {
    upvar 1 $positionName position
    json_space $text position
    set rest [string range $text $position end]
    switch -- [string index $rest 0] {
        "\{" {
            incr position
            set members [dict create]
            json_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return [list object $members]
            }
            while 1 {
                json_space $text position
                if {[string index $text $position] ne "\""} {
                    json_fail $text $position "expected a quoted key"
                }
                set key [lindex [json_value $text position] 1]
                json_space $text position
                if {[string index $text $position] ne ":"} {
                    json_fail $text $position "expected ':' after \"$key\""
                }
                incr position
                if {[dict exists $members $key]} {
                    json_fail $text $position "\"$key\" given twice"
                }
                dict set members $key [json_value $text position]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\}"} {
                    return [list object $members]
                }
                if {$next ne ","} {
                    json_fail $text [expr {$position - 1}] "expected ',' or '\}' in an object"
                }
            }
        }
        "\[" {
            incr position
            set items {}
            json_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return [list array $items]
            }
            while 1 {
                lappend items [json_value $text position]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\]"} {
                    return [list array $items]
                }
                if {$next ne ","} {
                    json_fail $text [expr {$position - 1}] "expected ',' or '\]' in a list"
                }
            }
        }
        "\"" {
            if {![regexp {\A"((?:[^"\\\x00-\x1f]|\\["\\/bfnrt]|\\u[0-9a-fA-F]{4})*)"} $rest whole body]} {
                json_fail $text $position "unterminated or bad string"
            }
            incr position [string length $whole]
            return [list string [subst -nocommands -novariables $body]]
        }
        default {
            if {[regexp {\A-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?} $rest number] && $number ne ""} {
                incr position [string length $number]
                return [list number $number]
            }
            foreach {word value} {true {boolean 1} false {boolean 0} null {null}} {
                if {[string match $word* $rest]} {
                    incr position [string length $word]
                    return $value
                }
            }
            if {$rest eq ""} {
                json_fail $text $position "the file ends inside a value"
            }
            json_fail $text $position "unexpected \"[string range $rest 0 9]\""
        }
    }
}

# Table checks

# One file's fields, with the file named in every complaint
proc ::liberty::field {source object key {type any}} {
    lassign $object tag members
    if {$tag ne "object"} {
        error "$source: expected an object"
    }
    if {![dict exists $members $key]} {
        error "$source: no \"$key\""
    }
    set value [dict get $members $key]
    if {$type ne "any" && [lindex $value 0] ne $type} {
        error "$source: \"$key\" is [lindex $value 0], expected $type"
    }
    if {$type in {number string boolean}} {
        return [lindex $value 1]
    }
    return $value
}

proc ::liberty::has {object key} {
    return [dict exists [lindex $object 1] $key]
}

proc ::liberty::number {source value what} {
    if {[lindex $value 0] ne "number"} {
        error "$source: $what is [lindex $value 0], expected a number"
    }
    if {!(abs(double([lindex $value 1])) < 1e30)} {
        error "$source: $what is [lindex $value 1], out of range"
    }
    return [lindex $value 1]
}

proc ::liberty::vector {source value what count} {
    if {[lindex $value 0] ne "array"} {
        error "$source: $what is [lindex $value 0], expected a list of $count numbers"
    }
    set items [lindex $value 1]
    if {[llength $items] != $count} {
        error "$source: $what has [llength $items] values, expected $count"
    }
    return [lmap item $items {number $source $item $what}]
}

proc ::liberty::matrix {source value what rows columns} {
    if {[lindex $value 0] ne "array"} {
        error "$source: $what is [lindex $value 0], expected $rows x $columns numbers"
    }
    set items [lindex $value 1]
    if {[llength $items] != $rows} {
        error "$source: $what has [llength $items] rows, expected $rows x $columns"
    }
    set row 0
    return [lmap item $items {
        incr row
        vector $source $item "row $row of $what" $columns
    }]
}

# An index must be its cell's grid of common.tcl. The templates hold the
# common grids, and a head's tables state their own loads over them.
proc ::liberty::index {source object key grid} {
    set values [vector $source [field $source $object $key] $key [llength $grid]]
    foreach value $values expected $grid {
        if {abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
            error "$source: $key is \[[join $values {, }]\], expected the grid \[[join $grid {, }]\]"
        }
    }
    return $values
}

proc ::liberty::known_pins {cell} {
    variable pins
    return [dict keys [dict get $pins $cell]]
}

proc ::liberty::input_pins {cell} {
    variable pins
    return [dict keys [dict filter [dict get $pins $cell] value input]]
}

# A Liberty boolean over the cell's own pins
proc ::liberty::condition {source cell text} {
    if {![regexp {^[A-Za-z0-9_!&|^()' ]+$} $text]} {
        error "$source: \"$text\" is not a Liberty boolean"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$name ni [known_pins $cell]} {
            error "$source: \"$text\" names $name, which is no pin of $cell"
        }
    }
    set depth 0
    foreach character [split $text ""] {
        if {$character eq "("} {
            incr depth
        } elseif {$character eq ")" && [incr depth -1] < 0} {
            break
        }
    }
    if {$depth != 0} {
        error "$source: \"$text\" has unbalanced parentheses"
    }
    return $text
}

# Reading a cell's files

proc ::liberty::read_cell {folder cell corner} {
    variable pins
    variable delays
    variable constraints
    variable clock_energy
    set settings [::char::corner $corner]
    set here [file join $folder $cell $corner]
    if {![file isdirectory $here]} {
        error "no characterisation of $cell at $corner: [relative $here] does not exist"
    }
    set files [lsort [glob -nocomplain -directory $here *.json]]
    if {![llength $files]} {
        error "no characterisation of $cell at $corner: no JSON file in [relative $here]"
    }

    set data [dict create delay {} constraint {} capacitance {} leakage {} energy {} max_capacitance {}]
    foreach path $files {
        set source [relative $path]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {parse_json $text} object]} {
            error "$source: $object"
        }
        if {[lindex $object 0] ne "object"} {
            error "$source: expected an object"
        }
        if {[field $source $object cell string] ne $cell} {
            error "$source: cell is \"[field $source $object cell string]\", expected $cell"
        }
        if {[field $source $object corner string] ne $corner} {
            error "$source: corner is \"[field $source $object corner string]\", expected $corner"
        }
        foreach key {vdd temp} {
            set value [number $source [field $source $object $key] $key]
            set expected [dict get $settings $key]
            if {abs($value - $expected) > 1e-6} {
                error "$source: $key is $value, and $corner has $expected"
            }
        }
        set kind [field $source $object kind string]
        switch -- $kind {
            delay       { read_delay $source $cell $object data }
            constraint  { read_constraint $source $cell $object data }
            capacitance { read_capacitance $source $cell $object data }
            leakage     { read_leakage $source $cell $object data }
            energy      { read_energy $source $cell $object data }
            default     { error "$source: unknown kind \"$kind\"" }
        }
    }

    # everything the cell needs
    set where [relative $here]
    foreach arc [dict get $delays $cell] {
        lassign $arc pin related
        if {![dict exists $data delay "$related $pin"]} {
            error "$where: no delay table for $related to $pin"
        }
    }
    foreach arc [dict get $constraints $cell] {
        lassign $arc pin related type
        if {![dict exists $data constraint "$type $pin"]} {
            error "$where: no $type table for $pin"
        }
    }
    foreach kind {capacitance leakage energy} {
        if {![llength [dict get $data $kind]]} {
            error "$where: no $kind file"
        }
    }
    set clock [dict get $clock_energy $cell]
    foreach {pin direction} [dict get $pins $cell] {
        set entries [lsearch -all -inline -index 0 -exact [dict get $data energy] $pin]
        if {$direction eq "output" && [lsearch -index 1 -exact $entries $clock] < 0} {
            error "$where: no internal power of $pin for $clock"
        }
    }
    return $data
}

proc ::liberty::read_delay {source cell object dataName} {
    upvar 1 $dataName data
    variable delays
    set related [field $source $object related string]
    set pin [field $source $object pin string]
    set sense [field $source $object timing_sense string]
    set type [field $source $object timing_type string]
    set arc [lsearch -inline -exact -index 0 \
        [lsearch -all -inline -exact -index 1 [dict get $delays $cell] $related] $pin]
    if {$arc eq ""} {
        error "$source: $cell has no delay arc from $related to $pin"
    }
    lassign $arc - - expected_type expected_sense tables
    if {$type ne $expected_type} {
        error "$source: timing_type is $type, expected $expected_type for $related to $pin"
    }
    if {$sense ne $expected_sense} {
        error "$source: timing_sense is $sense, expected $expected_sense for $related to $pin"
    }
    if {[dict exists $data delay "$related $pin"]} {
        error "$source: a second delay file for $related to $pin"
    }
    set rows [index $source $object index_1 $::char::slews]
    set columns [index $source $object index_2 [::char::load_index $cell]]
    set found [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {![has $object $name]} {
            continue
        }
        if {$name ni $tables} {
            error "$source: $name is given, but $related to $pin has only [join $tables {, }]"
        }
        set values [matrix $source [field $source $object $name] $name [llength $rows] [llength $columns]]
        if {[string match *_transition $name]} {
            foreach row $values {
                foreach value $row {
                    if {$value <= 0} {
                        error "$source: $name holds $value, and a slew must be above zero"
                    }
                }
            }
        }
        dict set found $name $values
    }
    foreach name $tables {
        if {![dict exists $found $name]} {
            error "$source: no $name for $related to $pin"
        }
    }

    # a head's outputs carry its rated load, which its own tables must cover
    if {[::char::is_head $cell]} {
        set rated [number $source [field $source $object max_capacitance] max_capacitance]
        if {$rated <= 0 || $rated > [lindex $columns end] * (1 + 1e-9)} {
            error "$source: max_capacitance is $rated pF, outside the table's loads up to [lindex $columns end] pF"
        }
        dict set data max_capacitance $pin $rated
    } elseif {[has $object max_capacitance]} {
        error "$source: max_capacitance is given, and only a head's outputs are rated"
    }
    dict set data delay "$related $pin" [dict create type $type sense $sense \
        index_1 $rows index_2 $columns tables $found]
}

proc ::liberty::read_constraint {source cell object dataName} {
    upvar 1 $dataName data
    variable constraints
    set related [field $source $object related string]
    set pin [field $source $object pin string]
    set type [field $source $object timing_type string]
    field $source $object criterion string
    set arc [lsearch -inline -exact -index 2 \
        [lsearch -all -inline -exact -index 0 [dict get $constraints $cell] $pin] $type]
    if {$arc eq ""} {
        error "$source: $cell has no $type check on $pin"
    }
    lassign $arc - expected_related - tables
    if {$related ne $expected_related} {
        error "$source: related is $related, expected $expected_related for the $type of $pin"
    }
    if {[dict exists $data constraint "$type $pin"]} {
        error "$source: a second $type file for $pin"
    }
    set rows [index $source $object index_1 $::char::constraint_slews]
    set columns [index $source $object index_2 $::char::constraint_slews]
    # the search's bound: one table, or one for each constraint table
    set bound [field $source $object failure_edge]
    if {[lindex $bound 0] eq "object"} {
        dict for {name table} [lindex $bound 1] {
            if {$name ni $tables} {
                error "$source: failure_edge has $name, and the $type of $pin has only [join $tables {, }]"
            }
            matrix $source $table "$name of failure_edge" [llength $rows] [llength $columns]
        }
    } else {
        matrix $source $bound failure_edge [llength $rows] [llength $columns]
    }
    set found [dict create]
    foreach name {rise_constraint fall_constraint} {
        if {![has $object $name]} {
            continue
        }
        if {$name ni $tables} {
            error "$source: $name is given, but the $type of $pin has only [join $tables {, }]"
        }
        dict set found $name [matrix $source [field $source $object $name] $name [llength $rows] [llength $columns]]
    }
    foreach name $tables {
        if {![dict exists $found $name]} {
            error "$source: no $name in the $type of $pin"
        }
    }
    dict set data constraint "$type $pin" [dict create related $related \
        index_1 $rows index_2 $columns tables $found]
}

proc ::liberty::read_capacitance {source cell object dataName} {
    upvar 1 $dataName data
    if {[dict size [dict get $data capacitance]]} {
        error "$source: a second capacitance file"
    }
    set given [field $source $object pins object]
    set values [dict create]
    foreach pin [input_pins $cell] {
        if {![dict exists [lindex $given 1] $pin]} {
            error "$source: no capacitance for $pin"
        }
        set value [number $source [dict get [lindex $given 1] $pin] "the capacitance of $pin"]
        if {$value <= 0} {
            error "$source: the capacitance of $pin is $value, expected above zero"
        }
        dict set values $pin $value
    }
    foreach pin [dict keys [lindex $given 1]] {
        if {$pin ni [input_pins $cell]} {
            error "$source: $pin is no input of $cell"
        }
    }
    dict set data capacitance $values
    dict set data edges [read_edges $source $cell $object $values]
}

# Rise and fall capacitance of each clock pin of a flip-flop, the larger of
# its two stored states: {pin {rise fall}}
proc ::liberty::read_edges {source cell object values} {
    set pins [lmap pin {CLK CLKB} {expr {$pin in [input_pins $cell] ? $pin : [continue]}}]
    if {![llength $pins]} {
        return {}
    }
    set given [lindex [field $source $object switching object] 1]
    foreach pin [dict keys $given] {
        if {$pin ni $pins} {
            error "$source: switching has $pin, which is no clock input of $cell"
        }
    }
    set edges [dict create]
    foreach pin $pins {
        if {![dict exists $given $pin]} {
            error "$source: no switching capacitance for $pin"
        }
        if {[lindex [dict get $given $pin] 0] ne "object"} {
            error "$source: the switching capacitance of $pin is [lindex [dict get $given $pin] 0], expected an object"
        }
        set found {}
        foreach edge {rise fall} {
            set states [field $source [dict get $given $pin] $edge object]
            if {[lsort [dict keys [lindex $states 1]]] ne {Q0 Q1}} {
                error "$source: the $edge capacitance of $pin has states [lsort [dict keys [lindex $states 1]]], expected Q0 Q1"
            }
            set largest 0.0
            foreach state {Q0 Q1} {
                set value [number $source [field $source $states $state] "the $edge capacitance of $pin at $state"]
                if {$value <= 0} {
                    error "$source: the $edge capacitance of $pin at $state is $value, expected above zero"
                }
                set largest [expr {max($largest, $value)}]
            }
            lappend found $largest
        }
        set stated [dict get $values $pin]
        set expected [expr {max([lindex $found 0], [lindex $found 1])}]
        if {abs($stated - $expected) > 1e-6 * $expected} {
            error "$source: the capacitance of $pin is $stated, and its largest switching figure is $expected"
        }
        dict set edges $pin $found
    }
    return $edges
}

proc ::liberty::read_leakage {source cell object dataName} {
    upvar 1 $dataName data
    if {[llength [dict get $data leakage]]} {
        error "$source: a second leakage file"
    }
    # at least three states, or every state of a cell with one input
    set states [field $source $object states array]
    set least [expr {min(3, 2 ** [llength [input_pins $cell]])}]
    if {[llength [lindex $states 1]] < $least} {
        error "$source: [llength [lindex $states 1]] leakage states, expected at least $least"
    }
    set found {}
    foreach state [lindex $states 1] {
        set when [condition $source $cell [field $source $state when string]]
        set value [number $source [field $source $state value] "leakage when $when"]
        if {$value < 0} {
            error "$source: leakage $value nW when $when, expected zero or more"
        }
        if {[lsearch -index 0 -exact $found $when] >= 0} {
            error "$source: two leakage states when $when"
        }
        lappend found [list $when $value]
    }
    dict set data leakage $found
}

# Entries: pin related when index_1 index_2 rise fall, where the two
# indices are lists or empty, and rise and fall match them in shape.
proc ::liberty::read_energy {source cell object dataName} {
    upvar 1 $dataName data
    set entries [field $source $object internal_power array]
    if {![llength [lindex $entries 1]]} {
        error "$source: internal_power is empty"
    }
    foreach entry [lindex $entries 1] {
        set pin [field $source $entry pin string]
        if {$pin ni [known_pins $cell]} {
            error "$source: internal power of $pin, which is no pin of $cell"
        }
        set related [field $source $entry related]
        if {[lindex $related 0] eq "null"} {
            set related ""
        } elseif {[lindex $related 0] eq "string"} {
            set related [lindex $related 1]
            if {$related ni [input_pins $cell]} {
                error "$source: internal power of $pin related to $related, which is no input of $cell"
            }
        } else {
            error "$source: related of $pin is [lindex $related 0], expected a pin or null"
        }
        if {$pin ni [input_pins $cell] && $related eq ""} {
            error "$source: internal power of the output $pin needs a related pin"
        }
        set when ""
        if {[has $entry when] && [lindex [field $source $entry when] 0] ne "null"} {
            set when [condition $source $cell [field $source $entry when string]]
        }
        set what "the internal power of $pin[expr {$related ne {} ? " for $related" : {}}][expr {$when ne {} ? " when $when" : {}}]"
        foreach other [dict get $data energy] {
            if {[lrange $other 0 2] eq [list $pin $related $when]} {
                error "$source: $what is given twice"
            }
        }
        set grids {}
        foreach key {index_1 index_2} grid [list $::char::slews [::char::load_index $cell]] {
            if {![has $entry $key] || [lindex [field $source $entry $key] 0] eq "null"} {
                lappend grids {}
            } else {
                lappend grids [index "$source ($what)" $entry $key $grid]
            }
        }
        lassign $grids rows columns
        if {$rows eq "" && $columns ne ""} {
            error "$source: $what has index_2 without index_1"
        }
        set values {}
        foreach name {rise_power fall_power} {
            set value [field $source $entry $name]
            if {$columns ne ""} {
                lappend values [matrix $source $value "$name of $what" [llength $rows] [llength $columns]]
            } elseif {$rows ne ""} {
                lappend values [vector $source $value "$name of $what" [llength $rows]]
            } else {
                lappend values [number $source $value "$name of $what"]
            }
        }
        dict lappend data energy [list $pin $related $when $rows $columns {*}$values]
    }
}

# Layout size

proc ::liberty::area {cell} {
    variable site_width
    variable site_height
    set path [file join $::char::root lef $cell.lef]
    if {![file isfile $path]} {
        error "no LEF for $cell at lef/$cell.lef"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "lef/$cell.lef has no SIZE"
    }
    if {abs($height - $site_height) > 1e-6} {
        error "lef/$cell.lef is $height um high, expected one row of $site_height um"
    }
    set sites [expr {$width / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "lef/$cell.lef is $width um wide, not a whole number of $site_width um sites"
    }
    return [expr {$width * $height}]
}

# Writing

proc ::liberty::relative {path} {
    set path [file normalize $path]
    set root $::char::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Every number in the file goes through here, so two runs agree to the byte.
proc ::liberty::figure {value} {
    variable places
    set text [format %.${places}f $value]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ::liberty::numbers {values} {
    return "\"[join [lmap value $values {figure $value}] {, }]\""
}

proc ::liberty::emit {linesName depth text} {
    upvar 1 $linesName lines
    lappend lines "[string repeat {    } $depth]$text"
}

proc ::liberty::table {linesName depth name template rows columns values} {
    upvar 1 $linesName lines
    emit lines $depth "$name (\"$template\") \{"
    if {$rows ne ""} {
        emit lines [expr {$depth + 1}] "index_1 ([numbers $rows]);"
    }
    if {$columns ne ""} {
        emit lines [expr {$depth + 1}] "index_2 ([numbers $columns]);"
    }
    if {$columns ne ""} {
        set text [lmap row $values {numbers $row}]
        emit lines [expr {$depth + 1}] "values ([join $text ", \\\n[string repeat {    } [expr {$depth + 2}]]"]);"
    } elseif {$rows ne ""} {
        emit lines [expr {$depth + 1}] "values ([numbers $values]);"
    } else {
        emit lines [expr {$depth + 1}] "values ([numbers [list $values]]);"
    }
    emit lines $depth "\}"
}

proc ::liberty::header {linesName corner folder} {
    upvar 1 $linesName lines
    set settings [::char::corner $corner]
    set vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    set process [dict get $settings process]
    set slews $::char::slews
    set loads $::char::loads
    set checks $::char::constraint_slews

    emit lines 0 "/* shale_$corner: sh_clkdrv, sh_clkdrv_2, sh_dffr and sh_dffsr at process $process, [format %.2f $vdd] V, $temp C."
    emit lines 0 "   Written by char/liberty.tcl from [relative $folder]; do not edit. */"
    emit lines 0 "library (\"shale_$corner\") \{"
    foreach line [list \
        "technology (\"cmos\");" \
        "delay_model : \"table_lookup\";" \
        "bus_naming_style : \"%s\[%d\]\";" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1mA\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "leakage_power_unit : \"1nW\";" \
        "capacitive_load_unit (1.0000000000, \"pf\");" \
        "revision : 1.0000000000;" \
        "default_cell_leakage_power : [figure 0];" \
        "default_fanout_load : [figure 1];" \
        "default_inout_pin_cap : [figure 0];" \
        "default_input_pin_cap : [figure 0];" \
        "default_output_pin_cap : [figure 0];" \
        "default_leakage_power_density : [figure 0];" \
        "default_max_transition : [figure [lindex $slews end]];" \
        "default_operating_conditions : \"$corner\";" \
        "input_threshold_pct_rise : [figure $::char::delay_pct];" \
        "input_threshold_pct_fall : [figure $::char::delay_pct];" \
        "output_threshold_pct_rise : [figure $::char::delay_pct];" \
        "output_threshold_pct_fall : [figure $::char::delay_pct];" \
        "slew_lower_threshold_pct_rise : [figure $::char::slew_low_pct];" \
        "slew_lower_threshold_pct_fall : [figure $::char::slew_low_pct];" \
        "slew_upper_threshold_pct_rise : [figure $::char::slew_high_pct];" \
        "slew_upper_threshold_pct_fall : [figure $::char::slew_high_pct];" \
        "slew_derate_from_library : [figure 1];" \
        "nom_process : [figure 1];" \
        "nom_temperature : [figure $temp];" \
        "nom_voltage : [figure $vdd];" \
    ] {
        emit lines 1 $line
    }

    # Liberty's process is a derating factor, which the kit sets to 1 at every corner.
    emit lines 1 "operating_conditions (\"$corner\") \{"
    emit lines 2 "process : [figure 1];"
    emit lines 2 "temperature : [figure $temp];"
    emit lines 2 "voltage : [figure $vdd];"
    emit lines 2 "tree_type : \"balanced_tree\";"
    emit lines 1 "\}"
    foreach {name volts} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        emit lines 1 "voltage_map (\"$name\", [figure $volts]);"
    }

    # templates of the two grids
    set delay_template "delay_[llength $slews]x[llength $loads]"
    set check_template "constraint_[llength $checks]x[llength $checks]"
    emit lines 1 "lu_table_template (\"$delay_template\") \{"
    emit lines 2 "variable_1 : \"input_net_transition\";"
    emit lines 2 "variable_2 : \"total_output_net_capacitance\";"
    emit lines 2 "index_1 ([numbers $slews]);"
    emit lines 2 "index_2 ([numbers $loads]);"
    emit lines 1 "\}"
    emit lines 1 "lu_table_template (\"$check_template\") \{"
    emit lines 2 "variable_1 : \"constrained_pin_transition\";"
    emit lines 2 "variable_2 : \"related_pin_transition\";"
    emit lines 2 "index_1 ([numbers $checks]);"
    emit lines 2 "index_2 ([numbers $checks]);"
    emit lines 1 "\}"
    emit lines 1 "power_lut_template (\"power_outputs_[llength $slews]x[llength $loads]\") \{"
    emit lines 2 "variable_1 : \"input_transition_time\";"
    emit lines 2 "variable_2 : \"total_output_net_capacitance\";"
    emit lines 2 "index_1 ([numbers $slews]);"
    emit lines 2 "index_2 ([numbers $loads]);"
    emit lines 1 "\}"
    emit lines 1 "power_lut_template (\"power_inputs_[llength $slews]\") \{"
    emit lines 2 "variable_1 : \"input_transition_time\";"
    emit lines 2 "index_1 ([numbers $slews]);"
    emit lines 1 "\}"
}

proc ::liberty::templates {} {
    set slews [llength $::char::slews]
    set loads [llength $::char::loads]
    set checks [llength $::char::constraint_slews]
    return [dict create delay delay_${slews}x$loads constraint constraint_${checks}x$checks \
        outputs power_outputs_${slews}x$loads inputs power_inputs_$slews]
}

proc ::liberty::write_cell {linesName cell data} {
    upvar 1 $linesName lines
    variable pins
    variable delays
    variable constraints
    variable storage
    variable functions
    variable clocks
    set names [templates]

    emit lines 1 "cell (\"$cell\") \{"
    emit lines 2 "area : [figure [area $cell]];"

    # leakage, and its mean over the stated states
    set total 0.0
    foreach state [dict get $data leakage] {
        lassign $state when value
        set total [expr {$total + $value}]
    }
    emit lines 2 "cell_leakage_power : [figure [expr {$total / [llength [dict get $data leakage]]}]];"
    foreach state [dict get $data leakage] {
        lassign $state when value
        emit lines 2 "leakage_power () \{"
        emit lines 3 "when : \"$when\";"
        emit lines 3 "value : [figure $value];"
        emit lines 2 "\}"
    }

    foreach {name type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        emit lines 2 "pg_pin (\"$name\") \{"
        emit lines 3 "pg_type : \"$type\";"
        emit lines 3 "voltage_name : \"$name\";"
        if {$bias ne ""} {
            emit lines 3 "related_bias_pin : \"$bias\";"
        } else {
            emit lines 3 "physical_connection : \"device_layer\";"
        }
        emit lines 2 "\}"
    }

    set controls [dict get $storage $cell]
    if {[llength $controls]} {
        emit lines 2 "ff (\"IQ\", \"IQN\") \{"
        foreach {key value} $controls {
            emit lines 3 "$key : \"$value\";"
        }
        emit lines 2 "\}"
    }

    foreach {pin direction} [dict get $pins $cell] {
        emit lines 2 "pin (\"$pin\") \{"
        emit lines 3 "direction : \"$direction\";"
        emit lines 3 "related_power_pin : \"VPWR\";"
        emit lines 3 "related_ground_pin : \"VGND\";"
        if {$direction eq "input"} {
            emit lines 3 "clock : \"[expr {$pin in [dict get $clocks $cell] ? {true} : {false}}]\";"
            emit lines 3 "capacitance : [figure [dict get $data capacitance $pin]];"
            if {[dict exists $data edges $pin]} {
                lassign [dict get $data edges $pin] rise fall
                if {max($rise, $fall) > (1 + $::liberty::edge_split) * min($rise, $fall)} {
                    emit lines 3 "rise_capacitance : [figure $rise];"
                    emit lines 3 "fall_capacitance : [figure $fall];"
                }
            }
            emit lines 3 "max_transition : [figure [lindex $::char::slews end]];"
        } else {
            emit lines 3 "function : \"[dict get $functions $cell $pin]\";"
            if {[::char::is_head $cell]} {
                emit lines 3 "max_capacitance : [figure [dict get $data max_capacitance $pin]];"
            } else {
                emit lines 3 "max_capacitance : [figure [lindex [::char::load_index $cell] end]];"
            }
        }

        foreach entry [lsort -index 1 [lsort -index 2 [lsearch -all -inline -index 0 -exact [dict get $data energy] $pin]]] {
            lassign $entry - related when rows columns rise fall
            emit lines 3 "internal_power () \{"
            if {$related ne ""} {
                emit lines 4 "related_pin : \"$related\";"
            }
            if {$when ne ""} {
                emit lines 4 "when : \"$when\";"
            }
            set template [expr {$columns ne "" ? [dict get $names outputs] : $rows ne "" ? [dict get $names inputs] : "scalar"}]
            table lines 4 rise_power $template $rows $columns $rise
            table lines 4 fall_power $template $rows $columns $fall
            emit lines 3 "\}"
        }

        foreach arc [dict get $delays $cell] {
            lassign $arc arc_pin related type sense order
            if {$arc_pin ne $pin} {
                continue
            }
            set found [dict get $data delay "$related $pin"]
            emit lines 3 "timing () \{"
            emit lines 4 "related_pin : \"$related\";"
            emit lines 4 "timing_sense : \"$sense\";"
            emit lines 4 "timing_type : \"$type\";"
            foreach name $order {
                table lines 4 $name [dict get $names delay] [dict get $found index_1] \
                    [dict get $found index_2] [dict get $found tables $name]
            }
            emit lines 3 "\}"
        }

        foreach arc [dict get $constraints $cell] {
            lassign $arc arc_pin related type order
            if {$arc_pin ne $pin} {
                continue
            }
            set found [dict get $data constraint "$type $pin"]
            emit lines 3 "timing () \{"
            emit lines 4 "related_pin : \"$related\";"
            emit lines 4 "timing_type : \"$type\";"
            foreach name $order {
                table lines 4 $name [dict get $names constraint] [dict get $found index_1] \
                    [dict get $found index_2] [dict get $found tables $name]
            }
            emit lines 3 "\}"
        }
        emit lines 2 "\}"
    }
    emit lines 1 "\}"
}

proc ::liberty::main {arguments} {
    variable cells
    set folder [file join $::char::root build char]
    if {[lindex $arguments 0] eq "-char"} {
        set folder [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh char/liberty.tcl ?-char FOLDER? CORNER OUT.lib"
    }
    lassign $arguments corner out
    ::char::corner $corner

    # every file is read and checked before a line is written
    set data [dict create]
    foreach cell $cells {
        dict set data $cell [read_cell $folder $cell $corner]
    }
    set lines {}
    header lines $corner $folder
    foreach cell $cells {
        emit lines 0 ""
        write_cell lines $cell [dict get $data $cell]
    }
    emit lines 0 "\}"

    # a finished library replaces the old one in one step
    file mkdir [file dirname [file normalize $out]]
    set partial $out.partial
    set channel [open $partial w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $out
}

if {[catch {::liberty::main $argv} message]} {
    puts stderr "char/liberty.tcl: $message"
    exit 1
}
