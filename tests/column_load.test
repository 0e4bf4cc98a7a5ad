# The column load of bench/clkdrv_column.tcl against a count by hand
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench clkdrv_column.tcl]
set scratch [makeDirectory column_cases]

# Charge-based gate capacitance of a minimum device at tt, 1.8 V, from the
# design review (R8): 0.53 fF a nfet gate, 0.45 fF a pfet gate. A slice
# puts two of each on a phase, beside the bench's linear capacitor.
set nfet_ff 0.53
set pfet_ff 0.45
proc hand_ff {slices} {
    expr {$slices * (2 * $::nfet_ff + 2 * $::pfet_ff + $::column::rest_ff)}
}

# The bench's slice, renamed, with an edit of its lines
proc slice {name edits} {
    if {![regexp {\.subckt column_slice .*?\.ends\n} [::column::circuit 1] text]} {
        error "no column_slice subcircuit in the bench's circuit"
    }
    set edited [string map [concat [list column_slice $name] $edits] $text]
    if {$edits ne "" && $edited eq [string map [list column_slice $name] $text]} {
        error "the edit $edits changed nothing in the slice"
    }
    return $edited
}

# Each column from an ideal ramp at tt, 1.8 V, 25 C in one run: {name fF}
proc column_loads {columns} {
    set deck "* column charge from an ideal ramp\n"
    append deck [::char::models tt] "\n.temp 25\n"
    append deck ".param rest_cap=${::column::rest_ff}f\n"
    append deck "vpwr vpwr 0 1.8\nvin in 0 pwl(0 0 1n 0 1.1n 1.8)\n"
    set names {}
    foreach {name subckt slices} $columns {
        append deck [slice $name $subckt]
        append deck "vq_$name in ${name}_0 0\n"
        for {set index 1} {$index <= $slices} {incr index} {
            append deck "x${name}_$index ${name}_[expr {$index - 1}] ${name}_$index vpwr $name\n"
        }
        lappend names q_$name
    }
    append deck ".control\ntran 5p 3n\n"
    foreach {name subckt slices} $columns {
        append deck "meas tran q_$name integ i(vq_$name) from=0.9n to=3n\n"
    }
    append deck "print [join $names]\n.endc\n.end\n"
    set figures [::char::run [file join $::scratch loads] $deck]
    set loads [dict create]
    foreach {name subckt slices} $columns {
        dict set loads $name [expr {[::column::value $figures q_$name] / 1.8 * 1e15}]
    }
    return $loads
}

proc loads {} {
    if {![info exists ::loads]} {
        set ::loads [column_loads [list \
            head [list] [::column::slice_count sh_clkdrv] \
            head_2 [list] [::column::slice_count sh_clkdrv_2] \
            gates {m=2 m=4} [::column::slice_count sh_clkdrv] \
            capacitor {{rest_cap} {2*rest_cap}} [::column::slice_count sh_clkdrv]]]
    }
    return $::loads
}

# within 10% of the hand count, so that one more minimum gate on a phase is
# already outside
proc within {simulated hand} {
    set ratio [expr {$simulated / $hand}]
    return [expr {$ratio > 0.9 && $ratio < 1.1}]
}

test column-1.1 {the 8-slice column loads each phase with about 3.0 fF a slice} -body {
    set simulated [dict get [loads] head]
    list [within $simulated [hand_ff 8]] [expr {abs($simulated / 8 - 3.0) < 0.1}]
} -result {1 1}

test column-1.2 {the 16-slice column of sh_clkdrv_2 agrees with the hand count} -body {
    set simulated [dict get [loads] head_2]
    list [within $simulated [hand_ff 16]] [expr {abs($simulated / 16 - 3.0) < 0.1}]
} -result {1 1}

test column-1.3 {slices with twice the gates fall outside the hand count} -body {
    within [dict get [loads] gates] [hand_ff 8]
} -result 0

test column-1.4 {slices with twice the linear capacitor fall outside the hand count} -body {
    within [dict get [loads] capacitor] [hand_ff 8]
} -result 0

test column-1.5 {an edit that misses the slice is refused} -body {
    slice wrong {m=3 m=6}
} -returnCodes error -result {the edit m=3 m=6 changed nothing in the slice}

removeDirectory column_cases
cleanupTests
