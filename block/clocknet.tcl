# Clock arrivals at one flip-flop of the routed block, by transient on the SPEF's clock nets
#   tclsh block/clocknet.tcl CORNER SPEF INSTANCE SLEW_NS ?WORKDIR?

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval ::clocknet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nets {CK CLK CLKB}

    # SI value of each SPEF unit
    variable units {
        T_UNIT {NS 1e-9 PS 1e-12}
        C_UNIT {PF 1e-12 FF 1e-15}
        R_UNIT {OHM 1.0 KOHM 1e3}
        L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}
    }

    # Pins off the clock nets. Q is left open, since its load barely
    # reaches the clock pins.
    variable ties {
        VPWR vdd VPB vdd VGND 0 VNB 0
        D 0 RESET_B vdd SET_B vdd Q open
    }

    # stimulus, ns: the first CK edge, then each edge this long after the
    # previous ramp ends
    variable settle_ns 1.0
    variable hold_ns 5.0

    # A limit of 0.25 ps gave the same arrivals to 0.1 ps.
    variable step_max_ps 5
}

# A number of a SPEF line, scaled to SI
proc ::clocknet::value {text scale where} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: \"$text\" is not a value"
    }
    return [expr {$text * $scale}]
}

# A SPEF node name: *N and *N:pin resolved through the name map, escapes removed
proc ::clocknet::node {token names delimiter where} {
    if {[regexp {^\*([0-9]+)(.*)$} $token -> index rest]} {
        if {![dict exists $names $index]} {
            error "$where: *$index is not in the name map"
        }
        if {$rest ne "" && [string index $rest 0] ne $delimiter} {
            error "$where: cannot read the node \"$token\""
        }
        set token [dict get $names $index]$rest
    } elseif {[string index $token 0] eq "*"} {
        error "$where: cannot read the node \"$token\""
    }
    return [string map {\\ {}} $token]
}

# The nets named, from a SPEF as OpenRCX writes it: a dict {delimiter D nets
# {net {pins {node {type P|I direction D master M}} ground {{node farads} ...}
# coupling {{node other farads} ...} resistors {{node node ohms} ...} total
# farads} ...}}, the node of a coupling capacitor being the one on the net.
proc ::clocknet::read_spef {path {wanted ""}} {
    variable nets
    variable units
    if {$wanted eq ""} {
        set wanted $nets
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read SPEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set names [dict create]
    set scale [dict create]
    set delimiter :
    set section ""
    set net ""
    set result [dict create]
    set number 0
    set started 0
    foreach line [split $text \n] {
        incr number
        set where "[file tail $path] line $number"
        regsub {//.*$} $line {} line
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} {
            continue
        }
        set key [lindex $tokens 0]
        if {!$started} {
            if {$key ne "*SPEF"} {
                error "$path is not SPEF: it does not begin with *SPEF"
            }
            set started 1
            continue
        }

        # header
        if {$key in {*DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER *BUS_DELIMITER}} {
            if {$section ne ""} {
                error "$where: $key after the header"
            }
            continue
        }
        if {$key eq "*DELIMITER"} {
            if {$section ne "" || [llength $tokens] != 2 || [string length [lindex $tokens 1]] != 1} {
                error "$where: cannot read the delimiter"
            }
            set delimiter [lindex $tokens 1]
            continue
        }
        if {[regexp {^\*([TCRL]_UNIT)$} $key -> unit]} {
            if {$section ne "" || [llength $tokens] != 3} {
                error "$where: cannot read $key"
            }
            lassign $tokens - multiplier name
            set known [dict get $units $unit]
            if {![dict exists $known [string toupper $name]]} {
                error "$where: unknown unit \"$name\" in $key, expected one of [join [dict keys $known] {, }]"
            }
            if {![string is double -strict $multiplier] || $multiplier <= 0} {
                error "$where: \"$multiplier\" is not a multiplier"
            }
            dict set scale $unit [expr {$multiplier * [dict get $known [string toupper $name]]}]
            continue
        }

        # sections of the file
        if {$key in {*NAME_MAP *PORTS}} {
            if {$net ne "" || [llength $tokens] != 1} {
                error "$where: cannot read $key"
            }
            set section $key
            continue
        }
        if {$key eq "*D_NET"} {
            if {$net ne "" || [llength $tokens] != 3} {
                error "$where: cannot read $key"
            }
            foreach unit {C_UNIT R_UNIT} {
                if {![dict exists $scale $unit]} {
                    error "$where: a net before *$unit"
                }
            }
            set net [node [lindex $tokens 1] $names $delimiter $where]
            set total [value [lindex $tokens 2] [dict get $scale C_UNIT] $where]
            set keep [expr {$net in $wanted}]
            if {$keep && [dict exists $result $net]} {
                error "$where: a second *D_NET $net"
            }
            set entry [dict create pins {} ground {} coupling {} resistors {} total $total]
            set section *D_NET
            continue
        }
        if {$key in {*CONN *CAP *RES}} {
            if {$net eq "" || [llength $tokens] != 1} {
                error "$where: cannot read $key"
            }
            set section $key
            continue
        }
        if {$key eq "*END"} {
            if {$net eq "" || [llength $tokens] != 1} {
                error "$where: *END outside a net"
            }
            if {$keep} {
                dict set result $net [close_net $net $entry $delimiter $path]
            }
            set net ""
            set section ""
            continue
        }

        # lines of a section
        if {[regexp {^\*[A-Z][A-Z_]*$} $key] && !($section eq "*CONN" && $key in {*P *I})} {
            error "$where: $key is not read"
        }
        switch -- $section {
            *NAME_MAP {
                if {[llength $tokens] != 2 || ![regexp {^\*([0-9]+)$} $key -> index]} {
                    error "$where: cannot read the name map line \"$line\""
                }
                if {[dict exists $names $index]} {
                    error "$where: *$index mapped twice"
                }
                dict set names $index [lindex $tokens 1]
            }
            *PORTS {
                if {[llength $tokens] < 2 || [lindex $tokens 1] ni {I O B}} {
                    error "$where: cannot read the port line \"$line\""
                }
            }
            *CONN {
                if {$key ni {*P *I} || [llength $tokens] < 3 || [lindex $tokens 2] ni {I O B}} {
                    error "$where: cannot read the connection \"$line\""
                }
                set pin [node [lindex $tokens 1] $names $delimiter $where]
                set attributes [dict create type [string index $key 1] direction [lindex $tokens 2]]
                set rest [lrange $tokens 3 end]
                while {[llength $rest]} {
                    switch -- [lindex $rest 0] {
                        *C { set count 3 }
                        *L { set count 2 }
                        *D {
                            set count 2
                            dict set attributes master [lindex $rest 1]
                        }
                        default { set count 0 }
                    }
                    if {!$count || [llength $rest] < $count} {
                        error "$where: cannot read the connection \"$line\""
                    }
                    set rest [lrange $rest $count end]
                }
                if {$key eq "*I" && [string first $delimiter $pin] < 1} {
                    error "$where: the instance pin \"$pin\" has no delimiter $delimiter"
                }
                dict set entry pins $pin $attributes
            }
            *CAP {
                if {[llength $tokens] == 3} {
                    lassign $tokens id first farads
                    dict lappend entry ground [list [node $first $names $delimiter $where] \
                        [value $farads [dict get $scale C_UNIT] $where]]
                } elseif {[llength $tokens] == 4} {
                    lassign $tokens id first second farads
                    dict lappend entry coupling [list [node $first $names $delimiter $where] \
                        [node $second $names $delimiter $where] [value $farads [dict get $scale C_UNIT] $where]]
                } else {
                    error "$where: cannot read the capacitor \"$line\""
                }
                if {![string is integer -strict $id]} {
                    error "$where: cannot read the capacitor \"$line\""
                }
            }
            *RES {
                if {[llength $tokens] != 4 || ![string is integer -strict [lindex $tokens 0]]} {
                    error "$where: cannot read the resistor \"$line\""
                }
                lassign $tokens id first second ohms
                dict lappend entry resistors [list [node $first $names $delimiter $where] \
                    [node $second $names $delimiter $where] [value $ohms [dict get $scale R_UNIT] $where]]
            }
            default {
                error "$where: cannot read \"$line\""
            }
        }
    }

    if {!$started} {
        error "$path is empty"
    }
    if {$net ne ""} {
        error "$path ends inside the net $net"
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$path has no net $name"
        }
    }
    return [dict create delimiter $delimiter nets $result]
}

# Checks one net once read: every capacitor and resistor on its nodes, the
# coupling capacitors turned so that their first node is the net's own
proc ::clocknet::close_net {net entry delimiter path} {
    set own [dict create]
    foreach pin [dict keys [dict get $entry pins]] {
        dict set own $pin 1
    }
    foreach resistor [dict get $entry resistors] {
        foreach end [lrange $resistor 0 1] {
            dict set own $end 1
        }
    }
    set mine [list apply {{net delimiter own name} {
        expr {[dict exists $own $name] || [string first $net$delimiter $name] == 0}
    }} $net $delimiter $own]

    if {![dict size [dict get $entry pins]]} {
        error "$path: the net $net has no *CONN"
    }
    foreach capacitor [dict get $entry ground] {
        if {![{*}$mine [lindex $capacitor 0]]} {
            error "$path: a capacitor of the net $net is on [lindex $capacitor 0], which is not on the net"
        }
    }
    set turned {}
    foreach capacitor [dict get $entry coupling] {
        lassign $capacitor first second farads
        if {[{*}$mine $first]} {
            lappend turned [list $first $second $farads]
        } elseif {[{*}$mine $second]} {
            lappend turned [list $second $first $farads]
        } else {
            error "$path: a coupling capacitor of the net $net joins $first and $second, neither on the net"
        }
    }
    dict set entry coupling $turned
    return $entry
}

# SPICE name of a SPEF node, unique within names (a dict kept by the caller)
proc ::clocknet::spice_name {namesVar node} {
    upvar 1 $namesVar names
    if {[dict exists $names $node]} {
        return [dict get $names $node]
    }
    set base n_[string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]
    set name $base
    set count 1
    while {$name in [dict values $names]} {
        set name ${base}_[incr count]
    }
    dict set names $node $name
    return $name
}

# Instances on the nets and their masters, from the *D of each connection
proc ::clocknet::instances {spef delimiter} {
    set masters [dict create]
    dict for {net entry} $spef {
        dict for {pin attributes} [dict get $entry pins] {
            if {[dict get $attributes type] ne "I"} {
                continue
            }
            if {![dict exists $attributes master]} {
                error "the connection $pin of the net $net has no master (*D)"
            }
            set instance [string range $pin 0 [expr {[string last $delimiter $pin] - 1}]]
            set master [dict get $attributes master]
            if {[dict exists $masters $instance] && [dict get $masters $instance] ne $master} {
                error "$instance is [dict get $masters $instance] on one net and $master on another"
            }
            dict set masters $instance $master
        }
    }
    return $masters
}

# Every resistor-connected node of a net reaches its first pin; a node left
# out would float in the deck
proc ::clocknet::check_connected {net entry} {
    set nodes [dict keys [dict get $entry pins]]
    foreach resistor [dict get $entry resistors] {
        lappend nodes {*}[lrange $resistor 0 1]
    }
    foreach capacitor [dict get $entry ground] {
        lappend nodes [lindex $capacitor 0]
    }
    set nodes [lsort -unique $nodes]
    set reached [dict create [lindex [dict keys [dict get $entry pins]] 0] 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second
            if {[dict exists $reached $first] != [dict exists $reached $second]} {
                dict set reached $first 1
                dict set reached $second 1
                set grown 1
            }
        }
    }
    foreach node $nodes {
        if {![dict exists $reached $node]} {
            error "the net $net has no resistor path to $node"
        }
    }
}

# The deck: kit models, extracted cells, the nets' RC, every instance on the
# nets, a CK ramp with one rise and one fall, and the measures at instance
proc ::clocknet::deck {corner spef_path instance slew_ns} {
    variable ties
    variable settle_ns
    variable hold_ns
    variable step_max_ps
    set settings [::char::corner $corner]
    set vdd [dict get $settings vdd]
    if {![string is double -strict $slew_ns] || $slew_ns <= 0} {
        error "the CK transition \"$slew_ns\" is not a time in ns"
    }
    set spef [read_spef $spef_path]
    set delimiter [dict get $spef delimiter]
    set spef [dict get $spef nets]
    set masters [instances $spef $delimiter]
    if {![dict exists $masters $instance]} {
        error "$instance is not on the clock nets, which connect [join [lsort -dictionary [dict keys $masters]] {, }]"
    }

    # the CK port
    set ports {}
    dict for {pin attributes} [dict get $spef CK pins] {
        if {[dict get $attributes type] eq "P" && [dict get $attributes direction] eq "I"} {
            lappend ports $pin
        }
    }
    if {[llength $ports] != 1} {
        error "the net CK has [llength $ports] input ports, not one"
    }
    set port [lindex $ports 0]

    set nodes [dict create]
    foreach master [lsort -unique [dict values $masters]] {
        set netlist($master) [::char::netlist $master]
    }
    set deck [::char::header "clock nets of [file tail $spef_path] at $corner, CK transition $slew_ns ns" \
        $corner {*}[lmap master [lsort [array names netlist]] {set netlist($master)}]]
    append deck "vvdd vdd 0 $vdd\n"

    # CK ramp, 20 to 80% in the slew
    set ramp [expr {$slew_ns / 0.6}]
    set rise $settle_ns
    set fall [expr {$rise + $ramp + $hold_ns}]
    set stop [expr {$fall + $ramp + $hold_ns}]
    set ck [spice_name nodes $port]
    append deck "vck $ck 0 pwl(0 0 ${rise}n 0 [expr {$rise + $ramp}]n $vdd ${fall}n $vdd [expr {$fall + $ramp}]n 0)\n"

    # RC of the nets
    append deck "* Coupling capacitors to other nets, the clock nets among them, go to ground here.\n"
    set resistors 0
    set capacitors 0
    foreach net [dict keys $spef] {
        set entry [dict get $spef $net]
        check_connected $net $entry
        append deck "* net $net\n"
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second ohms
            append deck "r[incr resistors] [spice_name nodes $first] [spice_name nodes $second] [format %.6g $ohms]\n"
        }
        foreach capacitor [dict get $entry ground] {
            lassign $capacitor node farads
            if {$farads > 0} {
                append deck "c[incr capacitors] [spice_name nodes $node] 0 [format %.6g $farads]\n"
            }
        }
        foreach capacitor [dict get $entry coupling] {
            lassign $capacitor node other farads
            if {$farads > 0} {
                append deck "c[incr capacitors] [spice_name nodes $node] 0 [format %.6g $farads]\n"
            }
        }
    }

    # instances at their pin nodes
    append deck "* Flip-flop outputs are left open.\n"
    set pins [dict create]
    dict for {net entry} $spef {
        foreach pin [dict keys [dict get $entry pins]] {
            dict set pins $pin $net
        }
    }
    set elements {}
    foreach name [lsort -dictionary [dict keys $masters]] {
        set master [dict get $masters $name]
        set connections {}
        set ports [::char::ports $netlist($master) $master]
        foreach pin $ports {
            set node $name$delimiter$pin
            if {[dict exists $pins $node]} {
                lappend connections [spice_name nodes $node]
                dict unset pins $node
            } elseif {![dict exists $ties $pin]} {
                error "$name ($master) has the pin $pin, which is on none of the nets read and has no tie"
            } elseif {[dict get $ties $pin] eq "open"} {
                lappend connections [spice_name nodes $node]
            } else {
                lappend connections [dict get $ties $pin]
            }
        }
        set element x_[string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
        if {$element in $elements} {
            error "two instances make the element $element"
        }
        lappend elements $element
        append deck "$element [join $connections] $master\n"
    }
    dict for {pin net} $pins {
        if {[dict get $spef $net pins $pin type] eq "I"} {
            error "$pin of the net $net is not a pin of its master"
        }
    }

    # measures at the instance, from the CK port's 50% crossing
    foreach pin {CLK CLKB} {
        if {![dict exists $nodes $instance$delimiter$pin]} {
            error "$instance has no $pin on the nets read"
        }
    }
    set clk [dict get $nodes $instance${delimiter}CLK]
    set clkb [dict get $nodes $instance${delimiter}CLKB]
    set half [format %.6g [expr {$vdd / 2.0}]]
    append deck ".control\n"
    append deck "tran 1p ${stop}n 0 ${step_max_ps}p\n"
    append deck "meas tran ck_slew trig v($ck) val=[format %.6g [expr {0.2 * $vdd}]] rise=1 targ v($ck) val=[format %.6g [expr {0.8 * $vdd}]] rise=1\n"
    foreach {name edge node direction start} [list \
            clk_rise rise $clk rise $rise clkb_fall rise $clkb fall $rise \
            clk_fall fall $clk fall $fall clkb_rise fall $clkb rise $fall] {
        append deck "meas tran $name trig v($ck) val=$half $edge=1 targ v($node) val=$half td=${start}n $direction=1\n"
    }
    foreach name {ck_slew clk_rise clk_fall clkb_rise clkb_fall} {
        append deck "echo $name = \$&$name\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Arrivals at instance in ps: clk_rise and clkb_fall from the CK rise,
# clk_fall and clkb_rise from the CK fall, with ck_slew the ramp's 20 to 80%
proc ::clocknet::arrivals {folder corner spef instance slew_ns} {
    set figures [::char::run $folder [deck $corner $spef $instance $slew_ns]]
    set result [dict create]
    foreach name {ck_slew clk_rise clk_fall clkb_rise clkb_fall} {
        if {![dict exists $figures $name]} {
            error "ngspice gave no $name, see [file join $folder ngspice.log]"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "ngspice gave $name = $value"
        }
        dict set result $name [expr {$value * 1e12}]
    }
    return $result
}

proc ::clocknet::main {arguments} {
    variable root
    if {[llength $arguments] ni {4 5}} {
        error "usage: tclsh block/clocknet.tcl CORNER SPEF INSTANCE SLEW_NS ?WORKDIR?"
    }
    lassign $arguments corner spef instance slew folder
    if {$folder eq ""} {
        set folder [file join $root build block clocknet ${corner}_${instance}_$slew]
    }
    set result [arrivals [file normalize $folder] $corner [file normalize $spef] $instance $slew]
    puts "clocknet: $instance at $corner, [file tail $spef], CK transition $slew ns"
    foreach name {clk_rise clk_fall clkb_rise clkb_fall} {
        puts [format "%s_ps = %.1f" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::clocknet::main $argv} message]} {
        puts stderr "clocknet: $message"
        exit 1
    }
}
