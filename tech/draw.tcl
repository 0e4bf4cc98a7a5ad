# Drawing library: a cell table turned into boxes, and (in Magic) painted
#
# The table commands build a model of the cell. ::draw::shapes turns the model
# into boxes {type x1 y1 x2 y2} in um on Magic's layer types. tech/tracks.tcl
# reads the same model in plain tclsh; only ::draw::paint needs Magic.

source [file join [file dirname [info script]] rules.tcl]

namespace eval ::draw {
    namespace import ::shale::R ::shale::x ::shale::y ::shale::level
    variable model
    variable line 0
    variable file ""
}

# Table loading

# Each line of a table is one command. It is evaluated in a safe interpreter
# that knows only the table commands, so a stray word is reported with its line.
proc ::draw::load_table {path} {
    variable model
    variable line
    variable file
    if {![file readable $path]} {
        error "table $path: no such file"
    }
    set file $path
    set model [dict create name "" sites 0 class core rows {} devices {} nodes {} \
        items {} stitches {} pins {} nocontact {} taps {}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    foreach command {cell row device dummy tap nocontact pc bar wire via strap stitch pin} {
        $child alias $command ::draw::cmd_$command
    }
    set line 0
    foreach text_line [split $text \n] {
        incr line
        set trimmed [string trim $text_line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![info complete $trimmed]} {
            interp delete $child
            error "$path:$line: unbalanced braces or quotes"
        }
        if {[catch {$child eval $trimmed} message]} {
            interp delete $child
            if {[string match "$path:*" $message]} {
                error $message
            }
            error "$path:$line: $message"
        }
    }
    interp delete $child
    set line 0
    if {[dict get $model name] eq ""} {
        error "$path: no cell line"
    }
    resolve_nodes
    return $model
}

proc ::draw::fail {message} {
    variable file
    variable line
    error "$file:$line: $message"
}

# options -key value, all of them known
proc ::draw::options {words allowed {required {}}} {
    set result [dict create]
    if {[llength $words] % 2} {
        fail "options must come in pairs: $words"
    }
    foreach {key value} $words {
        if {[string index $key 0] ne "-" || [string range $key 1 end] ni $allowed} {
            fail "unknown option $key (expected [join [lmap a $allowed {string cat - $a}] {, }])"
        }
        dict set result [string range $key 1 end] $value
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            fail "missing -$key"
        }
    }
    return $result
}

proc ::draw::integer {value what} {
    if {![string is integer -strict $value]} {
        fail "$what must be an integer, not \"$value\""
    }
    return $value
}

proc ::draw::net {value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        fail "bad net name \"$value\""
    }
    return $value
}

proc ::draw::check_level {name} {
    if {[catch {level $name} value]} {
        fail $value
    }
    return $value
}

proc ::draw::cmd_cell {name args} {
    variable model
    set opt [options $args {sites class control} {sites}]
    set sites [integer [dict get $opt sites] "-sites"]
    if {$sites < 2} {
        fail "a cell needs at least 2 sites"
    }
    dict set model name [net $name]
    dict set model sites $sites
    if {[dict exists $opt class]} {
        if {[dict get $opt class] ni {core welltap}} {
            fail "class must be core or welltap"
        }
        dict set model class [dict get $opt class]
    }
    dict set model control 0
    if {[dict exists $opt control]} {
        if {[dict get $opt control] ni {yes no}} {
            fail "-control must be yes or no"
        }
        dict set model control [expr {[dict get $opt control] eq "yes"}]
    }
}

proc ::draw::cmd_row {name args} {
    variable model
    set opt [options $args {w} {w}]
    set width [dict get $opt w]
    if {![string is double -strict $width]} {
        fail "row width must be a number"
    }
    switch -- $name {
        n0 {
            if {$width < [R device.wmin] || $width > [R n0.wmax]} {
                fail "n0 width $width is outside [R device.wmin] to [R n0.wmax]"
            }
        }
        p0 {
            if {$width < [R device.wmin] || $width > [R p0.wmax]} {
                fail "p0 width $width is outside [R device.wmin] to [R p0.wmax]"
            }
        }
        default {
            fail "row must be n0 or p0, not \"$name\""
        }
    }
    dict set model rows $name $width
}

proc ::draw::gate_column {column} {
    variable model
    set column [integer $column "column"]
    set sites [dict get $model sites]
    if {$sites == 0} {
        fail "cell line must come first"
    }
    if {$column < 1 || $column > $sites - 2} {
        fail "gate column $column is outside 1 to [expr {$sites - 2}]: the edge columns hold no gate"
    }
    return $column
}

# A device occupies nf gate columns from its column on. R0 puts the source on
# the left, MY the drain. Diffusion nodes alternate source and drain.
proc ::draw::add_device {name row column nf orient gate source drain dummy} {
    variable model
    if {![dict exists $model rows $row]} {
        fail "row $row is not declared"
    }
    if {$nf < 1} {
        fail "-nf must be at least 1"
    }
    if {$orient ni {R0 MY}} {
        fail "orientation must be R0 or MY, not \"$orient\""
    }
    if {[dict exists $model devices $name]} {
        fail "device $name is declared twice"
    }
    set ends [expr {$orient eq "R0" ? [list $source $drain] : [list $drain $source]}]
    for {set f 0} {$f < $nf} {incr f} {
        set c [gate_column [expr {$column + $f}]]
        if {[dict exists $model gates $row $c]} {
            fail "column $c of $row already holds [dict get $model gates $row $c device]"
        }
        dict set model gates $row $c [dict create device $name net $gate]
        set left [lindex $ends [expr {$f % 2}]]
        set right [lindex $ends [expr {($f + 1) % 2}]]
        set_node $row $c $left
        set_node $row [expr {$c + 1}] $right
    }
    dict set model devices $name [dict create row $row column $column nf $nf orient $orient \
        gate $gate source $source drain $drain dummy $dummy line $::draw::line]
}

proc ::draw::set_node {row k net} {
    variable model
    if {[dict exists $model nodes $row $k] && [dict get $model nodes $row $k] ne $net} {
        fail "diffusion node $k of $row is [dict get $model nodes $row $k] on one side and $net on the other"
    }
    dict set model nodes $row $k $net
}

proc ::draw::cmd_device {name row column args} {
    set opt [options $args {g s d nf orient} {g s d}]
    set nf [expr {[dict exists $opt nf] ? [integer [dict get $opt nf] "-nf"] : 1}]
    set orient [expr {[dict exists $opt orient] ? [dict get $opt orient] : "R0"}]
    add_device [net $name] $row [integer $column "column"] $nf $orient \
        [net [dict get $opt g]] [net [dict get $opt s]] [net [dict get $opt d]] 0
}

proc ::draw::cmd_dummy {name row column args} {
    set opt [options $args {g left right} {g left right}]
    add_device [net $name] $row [integer $column "column"] 1 R0 \
        [net [dict get $opt g]] [net [dict get $opt left]] [net [dict get $opt right]] 1
}

# Well taps: a contacted ptap in n0 or ntap in p0 on diffusion column k.
proc ::draw::cmd_tap {row k args} {
    variable model
    set opt [options $args {net} {net}]
    set k [integer $k "diffusion column"]
    if {$row ni {n0 p0}} {
        fail "tap row must be n0 or p0"
    }
    if {$k < 1 || $k > [dict get $model sites] - 1} {
        fail "diffusion column $k is outside the cell"
    }
    dict lappend model taps [list $row $k [net [dict get $opt net]]]
}

proc ::draw::cmd_nocontact {row k} {
    variable model
    dict lappend model nocontact [list $row [integer $k "diffusion column"]]
}

proc ::draw::half_column {m} {
    variable model
    set m [integer $m "half column"]
    set limit [expr {2 * [dict get $model sites]}]
    if {$m < 0 || $m > $limit} {
        fail "half column $m is outside 0 to $limit"
    }
    return $m
}

proc ::draw::cmd_pc {m lev net args} {
    variable model
    set opt [options $args {gate}]
    set m [half_column $m]
    check_level $lev
    if {$lev ni {pc.n pc.g pc.p}} {
        fail "a gate contact sits on pc.n, pc.g or pc.p, not $lev"
    }
    set item [dict create kind pc m $m level $lev net [net $net] line $::draw::line]
    if {[dict exists $opt gate]} {
        dict set item gate [gate_column [dict get $opt gate]]
    } elseif {$m % 2} {
        dict set item gate [gate_column [expr {($m - 1) / 2}]]
    } else {
        fail "a gate contact on a diffusion column needs -gate"
    }
    dict lappend model items $item
}

proc ::draw::cmd_bar {lev first last net} {
    variable model
    check_level $lev
    if {$lev ni {pc.n pc.g pc.p}} {
        fail "a poly bar runs on pc.n, pc.g or pc.p, not $lev"
    }
    set first [gate_column $first]
    set last [gate_column $last]
    if {$last <= $first} {
        fail "a poly bar runs from a lower to a higher gate column"
    }
    dict lappend model items [dict create kind bar level $lev first $first last $last \
        net [net $net] line $::draw::line]
}

# Tracks are named LAYER + v or h + index: li1v.6, m1v.7, li1h.4, m1h.2, m2h.3.
# li1 also runs along the contact lines of the rows, li1h.ncon and li1h.pcon,
# to join contacts and gates of one net over the diffusion.
proc ::draw::parse_track {name} {
    if {[regexp {^li1h\.(ncon|pcon)$} $name -> index]} {
        return [list li1 h $index]
    }
    if {![regexp {^(li1|m1|m2)([vh])\.([0-9]+)$} $name -> layer direction index]} {
        fail "bad track name \"$name\": expected li1v.M, li1h.J, li1h.ncon, li1h.pcon, m1v.M, m1h.J or m2h.J"
    }
    if {$layer eq "m2" && $direction eq "v"} {
        fail "met2 runs horizontally only"
    }
    if {$direction eq "h"} {
        if {$index > [R track.count] - 1} {
            fail "horizontal track $index is outside 0 to [expr {[R track.count] - 1}]"
        }
        if {$layer eq "m2" && $index in [R rail.keepout]} {
            fail "met2 track $index is kept out beside a rail"
        }
        if {$layer eq "m2" && $index ni [R signal.tracks]} {
            fail "met2 track $index is a rail"
        }
    } else {
        half_column $index
    }
    return [list $layer $direction $index]
}

proc ::draw::cmd_wire {track from to net} {
    variable model
    lassign [parse_track $track] layer direction index
    if {$direction eq "v"} {
        set a [check_level $from]
        set b [check_level $to]
    } else {
        set a [x [half_column $from]]
        set b [x [half_column $to]]
    }
    if {$b <= $a} {
        fail "a wire runs from a lower to a higher coordinate"
    }
    dict lappend model items [dict create kind wire layer $layer direction $direction \
        index $index from $from to $to net [net $net] line $::draw::line]
}

proc ::draw::cmd_via {kind m lev net} {
    variable model
    if {$kind ni {mcon via1}} {
        fail "via must be mcon or via1, not \"$kind\""
    }
    dict lappend model items [dict create kind $kind m [half_column $m] level $lev \
        y [check_level $lev] net [net $net] line $::draw::line]
}

proc ::draw::cmd_strap {layer first last from to net} {
    variable model
    if {$layer ni {li1 m1}} {
        fail "a strap is li1 or m1, not \"$layer\""
    }
    set first [half_column $first]
    set last [half_column $last]
    if {$last < $first} {
        fail "a strap runs from a lower to a higher half column"
    }
    if {[check_level $to] <= [check_level $from]} {
        fail "a strap runs from a lower to a higher level"
    }
    dict lappend model items [dict create kind strap layer $layer first $first last $last \
        from $from to $to net [net $net] line $::draw::line]
}

proc ::draw::cmd_stitch {m} {
    variable model
    set m [half_column $m]
    if {$m in [dict get $model stitches]} {
        fail "stitch $m is declared twice"
    }
    dict lappend model stitches $m
}

# A pin is a met1 strap with a label; -dir input or output. With -track
# m2h.J it is a met2 wire on that track instead, and -access gives the half
# column of the via2 site where a router reaches it.
proc ::draw::cmd_pin {name first last args} {
    variable model
    set opt [options $args {dir track access} {dir}]
    if {[dict get $opt dir] ni {input output}} {
        fail "-dir must be input or output"
    }
    net $name
    if {[dict exists $model pins $name]} {
        fail "pin $name is declared twice"
    }
    if {![dict exists $opt track]} {
        if {[dict exists $opt access]} {
            fail "-access belongs to a met2 pin with -track"
        }
        cmd_strap m1 $first $last pin.lo pin.hi $name
        dict set model pins $name [dict create layer m1 first $first last $last dir [dict get $opt dir]]
        return
    }
    lassign [parse_track [dict get $opt track]] layer direction index
    if {$layer ne "m2"} {
        fail "a pin track is a met2 track (m2h.J), not [dict get $opt track]"
    }
    foreach {data rule} {D data.d Q data.q} {
        if {$name eq $data && $index != [R $rule]} {
            fail "$data runs on met2 track [R $rule] in every flip-flop, not $index"
        }
    }
    cmd_wire [dict get $opt track] $first $last $name
    set access ""
    if {[dict exists $opt access]} {
        set access [half_column [dict get $opt access]]
        if {$access % 2 == 0} {
            fail "access site $access is on a diffusion column; via2 sites sit on gate columns"
        }
        if {$access < $first || $access > $last} {
            fail "access site $access is off the pin, which runs from $first to $last"
        }
    }
    dict set model pins $name [dict create layer m2 track $index first $first last $last \
        access $access dir [dict get $opt dir]]
}

# Every diffusion node of a stack carries a contact unless it is listed
# under nocontact. Nodes with no device on either side do not exist.
proc ::draw::resolve_nodes {} {
    variable model
    foreach row {n0 p0} {
        if {![dict exists $model nodes $row]} {
            continue
        }
        dict for {k net} [dict get $model nodes $row] {
            if {[list $row $k] in [dict get $model nocontact]} {
                continue
            }
            dict set model contacts $row $k $net
        }
    }
}

# Geometry

proc ::draw::box {type x1 y1 x2 y2} {
    return [list $type [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc ::draw::snap {value} {
    set grid [R grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ::draw::row_span {row width} {
    if {$row eq "n0"} {
        set bottom [R n0.bottom]
        return [list $bottom [expr {$bottom + $width}]]
    }
    set top [R p0.top]
    return [list [expr {$top - $width}] $top]
}

proc ::draw::gate_x {c} {
    return [expr {[R column.gate0] + $c * [R column.pitch]}]
}

proc ::draw::node_x {k} {
    return [expr {$k * [R column.pitch]}]
}

# Where a gate's poly must reach at each end, per row and column
proc ::draw::poly_reach {row c} {
    variable model
    set width [dict get $model rows $row]
    lassign [row_span $row $width] bottom top
    return [list [expr {$bottom - [R poly.endcap]}] [expr {$top + [R poly.endcap]}]]
}

proc ::draw::shapes {} {
    variable model
    set out {}
    set sites [dict get $model sites]
    set width [expr {$sites * [R site.width]}]
    set height [R site.height]
    set half_l [expr {[R poly.width] / 2.0}]
    set contact [expr {[R contact.size] / 2.0}]
    set licon_diff 0.145

    # rails, strips, wells
    set rail [expr {[R rail.width] / 2.0}]
    set strip [expr {[R rail.strip] / 2.0}]
    foreach yy [list 0.0 $height] {
        lappend out [box metal2 0 [expr {$yy - $rail}] $width [expr {$yy + $rail}]]
        lappend out [box locali 0 [expr {$yy - $strip}] $width [expr {$yy + $strip}]]
    }
    lappend out [box nwell 0 [R nwell.edge] $width $height]
    lappend out [box pwell 0 0 $width [R nwell.edge]]

    # diffusion, one box per finger
    dict for {name device} [dict get $model devices] {
        set row [dict get $device row]
        lassign [row_span $row [dict get $model rows $row]] bottom top
        set type [expr {$row eq "n0" ? "ndiff" : "pdiff"}]
        for {set f 0} {$f < [dict get $device nf]} {incr f} {
            set c [expr {[dict get $device column] + $f}]
            lappend out [box $type [expr {[node_x $c] - $licon_diff}] $bottom \
                [expr {[node_x [expr {$c + 1}]] + $licon_diff}] $top]
        }
    }

    # gates: each row's own poly, joined across the rows where both carry one net
    set poly_extent [dict create]
    foreach row {n0 p0} {
        if {![dict exists $model gates $row]} {
            continue
        }
        dict for {c gate} [dict get $model gates $row] {
            dict set poly_extent $row $c [poly_reach $row $c]
        }
    }
    set rowgates [expr {[dict exists $model gates] ? [dict get $model gates] : {}}]
    for {set c 1} {$c < $sites - 1} {incr c} {
        set n_net [expr {[dict exists $rowgates n0 $c] ? [dict get $rowgates n0 $c net] : ""}]
        set p_net [expr {[dict exists $rowgates p0 $c] ? [dict get $rowgates p0 $c net] : ""}]
        if {$n_net ne "" && $n_net eq $p_net} {
            set low [lindex [dict get $poly_extent n0 $c] 0]
            set high [lindex [dict get $poly_extent p0 $c] 1]
            dict set poly_extent n0 $c [list $low $high]
            dict set poly_extent p0 $c [list $low $high]
        }
    }

    # bars and contacts stretch the poly of the gates they serve
    foreach item [dict get $model items] {
        set kind [dict get $item kind]
        if {$kind ni {pc bar}} {
            continue
        }
        set yy [level [dict get $item level]]
        set pad_y [expr {$contact + [R pc.poly.y]}]
        if {$kind eq "pc"} {
            set columns [list [dict get $item gate]]
        } else {
            set columns {}
            for {set c [dict get $item first]} {$c <= [dict get $item last]} {incr c} {
                lappend columns $c
            }
        }
        foreach c $columns {
            set served 0
            foreach row {n0 p0} {
                if {![dict exists $rowgates $row $c]} {
                    continue
                }
                if {[dict get $rowgates $row $c net] ne [dict get $item net]} {
                    continue
                }
                lassign [dict get $poly_extent $row $c] low high
                set low [expr {min($low, $yy - $pad_y)}]
                set high [expr {max($high, $yy + $pad_y)}]
                dict set poly_extent $row $c [list $low $high]
                set served 1
            }
            if {!$served} {
                error "$::draw::file:[dict get $item line]: no gate of net [dict get $item net] in column $c"
            }
        }
    }
    set drawn {}
    dict for {row columns} $poly_extent {
        dict for {c span} $columns {
            if {[list $c $span] in $drawn} {
                continue
            }
            lappend drawn [list $c $span]
            lassign $span low high
            lappend out [box poly [expr {[gate_x $c] - $half_l}] $low [expr {[gate_x $c] + $half_l}] $high]
        }
    }

    # diffusion contacts with their li1 pads
    if {[dict exists $model contacts]} {
        dict for {row nodes} [dict get $model contacts] {
            set yy [expr {$row eq "n0" ? [R ncon] : [R pcon]}]
            set type [expr {$row eq "n0" ? "ndiffc" : "pdiffc"}]
            dict for {k net} $nodes {
                set xx [node_x $k]
                lappend out [box $type [expr {$xx - $contact}] [expr {$yy - $contact}] \
                    [expr {$xx + $contact}] [expr {$yy + $contact}]]
                set pad [expr {$contact + [R contact.li]}]
                lappend out [box locali [expr {$xx - $contact}] [expr {$yy - $pad}] \
                    [expr {$xx + $contact}] [expr {$yy + $pad}]]
            }
        }
    }

    # well taps
    set half_tap [expr {[R tap.width] / 2.0}]
    foreach tap [dict get $model taps] {
        lassign $tap row k net
        set xx [node_x $k]
        lassign [row_span $row [R device.wmin]] bottom top
        set yy [expr {$row eq "n0" ? [R ncon] : [R pcon]}]
        set diff [expr {$row eq "n0" ? "psubdiff" : "nsubdiff"}]
        set cont [expr {$row eq "n0" ? "psubdiffcont" : "nsubdiffcont"}]
        lappend out [box $diff [expr {$xx - $half_tap}] $bottom [expr {$xx + $half_tap}] $top]
        lappend out [box $cont [expr {$xx - $contact}] [expr {$yy - $contact}] \
            [expr {$xx + $contact}] [expr {$yy + $contact}]]
        set pad [expr {$contact + [R contact.li]}]
        lappend out [box locali [expr {$xx - $contact}] [expr {$yy - $pad}] \
            [expr {$xx + $contact}] [expr {$yy + $pad}]]
    }

    # routing items
    foreach item [dict get $model items] {
        lappend out {*}[item_shapes $item]
    }

    # rail stitches
    foreach m [dict get $model stitches] {
        set xx [x $m]
        foreach yy [list 0.0 $height] {
            lappend out [box viali [expr {$xx - $contact}] [expr {$yy - $contact}] \
                [expr {$xx + $contact}] [expr {$yy + $contact}]]
            lappend out [box metal1 [expr {$xx - [R stitch.padx] / 2.0}] [expr {$yy - [R stitch.pady] / 2.0}] \
                [expr {$xx + [R stitch.padx] / 2.0}] [expr {$yy + [R stitch.pady] / 2.0}]]
            set via [expr {[R via1.size] / 2.0}]
            lappend out [box via1 [expr {$xx - $via}] [expr {$yy - $via}] [expr {$xx + $via}] [expr {$yy + $via}]]
        }
    }
    return $out
}

proc ::draw::item_shapes {item} {
    set out {}
    set contact [expr {[R contact.size] / 2.0}]
    switch -- [dict get $item kind] {
        pc {
            set xx [x [dict get $item m]]
            set yy [level [dict get $item level]]
            set px [expr {$contact + [R pc.poly.x]}]
            set py [expr {$contact + [R pc.poly.y]}]
            lappend out [box polycont [expr {$xx - $contact}] [expr {$yy - $contact}] \
                [expr {$xx + $contact}] [expr {$yy + $contact}]]
            set gx [gate_x [dict get $item gate]]
            set half_l [expr {[R poly.width] / 2.0}]
            set left [expr {min($xx - $px, $gx - $half_l)}]
            set right [expr {max($xx + $px, $gx + $half_l)}]
            lappend out [box poly $left [expr {$yy - $py}] $right [expr {$yy + $py}]]
            set lx [expr {$contact + [R pc.li.x]}]
            lappend out [box locali [expr {$xx - $lx}] [expr {$yy - $contact}] \
                [expr {$xx + $lx}] [expr {$yy + $contact}]]
        }
        bar {
            set yy [level [dict get $item level]]
            set py [expr {$contact + [R pc.poly.y]}]
            set half_l [expr {[R poly.width] / 2.0}]
            lappend out [box poly [expr {[gate_x [dict get $item first]] - $half_l}] [expr {$yy - $py}] \
                [expr {[gate_x [dict get $item last]] + $half_l}] [expr {$yy + $py}]]
        }
        wire {
            set layer [dict get $item layer]
            set type [dict get {li1 locali m1 metal1 m2 metal2} $layer]
            set half_w [expr {[R [dict get {li1 li1.width m1 met1.width m2 met2.width} $layer]] / 2.0}]
            if {[dict get $item direction] eq "v"} {
                set xx [x [dict get $item index]]
                set a [level [dict get $item from]]
                set b [level [dict get $item to]]
                lappend out [box $type [expr {$xx - $half_w}] [expr {$a - $half_w}] \
                    [expr {$xx + $half_w}] [expr {$b + $half_w}]]
            } else {
                set index [dict get $item index]
                set yy [expr {[string is integer -strict $index] ? [y $index] : [level $index]}]
                set a [x [dict get $item from]]
                set b [x [dict get $item to]]
                lappend out [box $type [expr {$a - $half_w}] [expr {$yy - $half_w}] \
                    [expr {$b + $half_w}] [expr {$yy + $half_w}]]
            }
        }
        mcon {
            set xx [x [dict get $item m]]
            set yy [dict get $item y]
            lappend out [box viali [expr {$xx - $contact}] [expr {$yy - $contact}] \
                [expr {$xx + $contact}] [expr {$yy + $contact}]]
            set mx [expr {$contact + [R mcon.m1.x]}]
            set my [expr {$contact + [R mcon.m1.y]}]
            lappend out [box metal1 [expr {$xx - $mx}] [expr {$yy - $my}] [expr {$xx + $mx}] [expr {$yy + $my}]]
        }
        via1 {
            set xx [x [dict get $item m]]
            set yy [dict get $item y]
            set via [expr {[R via1.size] / 2.0}]
            set ext [expr {$via + [R via1.ext]}]
            lappend out [box via1 [expr {$xx - $via}] [expr {$yy - $via}] [expr {$xx + $via}] [expr {$yy + $via}]]
            lappend out [box metal1 [expr {$xx - $via}] [expr {$yy - $ext}] [expr {$xx + $via}] [expr {$yy + $ext}]]
            lappend out [box metal2 [expr {$xx - $ext}] [expr {$yy - $via}] [expr {$xx + $ext}] [expr {$yy + $via}]]
        }
        strap {
            set layer [dict get $item layer]
            set type [dict get {li1 locali m1 metal1} $layer]
            # wide enough to cover a contact pad on either end column
            set half [expr {$layer eq "m1" ? $contact + [R mcon.m1.x] : $contact}]
            lappend out [box $type [expr {[x [dict get $item first]] - $half}] [level [dict get $item from]] \
                [expr {[x [dict get $item last]] + $half}] [level [dict get $item to]]]
        }
    }
    return $out
}

# Labels: {name type x1 y1 x2 y2 direction use}
proc ::draw::labels {} {
    variable model
    set width [expr {[dict get $model sites] * [R site.width]}]
    set height [R site.height]
    set rail [expr {[R rail.width] / 2.0}]
    set out {}
    lappend out [list VGND metal2 0 [expr {-$rail}] $width $rail inout ground]
    lappend out [list VPWR metal2 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power]
    # a tap's wells are its rails, so it has no VPB or VNB of its own
    if {[dict get $model class] ne "welltap"} {
        lappend out [list VPB nwell 0 [R nwell.edge] $width $height inout power]
        lappend out [list VNB pwell 0 0 $width [R nwell.edge] inout ground]
    }
    set contact [expr {[R contact.size] / 2.0}]
    set half [expr {$contact + [R mcon.m1.x]}]
    set half_m2 [expr {[R met2.width] / 2.0}]
    dict for {name pin} [dict get $model pins] {
        if {[dict get $pin layer] eq "m2"} {
            set yy [y [dict get $pin track]]
            lappend out [list $name metal2 [expr {[x [dict get $pin first]] - $half_m2}] [expr {$yy - $half_m2}] \
                [expr {[x [dict get $pin last]] + $half_m2}] [expr {$yy + $half_m2}] [dict get $pin dir] signal]
            continue
        }
        lappend out [list $name metal1 [expr {[x [dict get $pin first]] - $half}] [level pin.lo] \
            [expr {[x [dict get $pin last]] + $half}] [level pin.hi] [dict get $pin dir] signal]
    }
    # port numbers follow the names, as the CDL and LEF list them
    return [lsort -index 0 $out]
}

# Magic side

proc ::draw::label_area_compare {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    set difference [expr {($ax2 - $ax1) * ($ay2 - $ay1) - ($bx2 - $bx1) * ($by2 - $by1)}]
    return [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
}

proc ::draw::paint_cell {table magpath} {
    variable model
    load_table $table
    set name [dict get $model name]
    set width [expr {[dict get $model sites] * [R site.width]}]
    ::magic::load $name -force
    if {[::magic::cellname list self] ne $name} {
        error "Magic could not open cell $name"
    }
    ::magic::snap internal
    ::magic::select top cell
    ::magic::erase *
    foreach shape [shapes] {
        lassign $shape type x1 y1 x2 y2
        ::magic::box ${x1}um ${y1}um ${x2}um ${y2}um
        ::magic::paint $type
    }
    # Port numbers follow the sorted names. Labels are made largest first,
    # because "select area label" also takes every older label inside the
    # box, and a pin inside a well label would otherwise strip the well's port.
    set sorted [labels]
    set order [lsort -decreasing -command ::draw::label_area_compare $sorted]
    foreach label $order {
        lassign $label text type x1 y1 x2 y2 direction use
        set index [expr {[lsearch -exact $sorted $label] + 1}]
        ::magic::box ${x1}um ${y1}um ${x2}um ${y2}um
        ::magic::label $text FreeSans 0.1um 0 0 0 c $type
        ::magic::select area label
        ::magic::port make $index
        ::magic::port class [dict get {input input output output inout bidirectional} $direction]
        ::magic::port use $use
    }
    ::magic::box 0um 0um ${width}um [R site.height]um
    ::magic::property FIXED_BBOX "[::magic::box values]"
    ::magic::property LEFclass [expr {[dict get $model class] eq "welltap" ? "CORE WELLTAP" : "CORE"}]
    ::magic::property LEFsite [R site.name]
    ::magic::property LEFsymmetry "X Y"
    ::magic::property generator "tech/draw.tcl from [file tail $table]"
    ::magic::select clear
    ::magic::save $magpath
}
