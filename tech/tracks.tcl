# Track check: li1, met1 and met2 of each committed .mag against its table, and met2 pin access

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::tracks {
    # Magic types by routing layer; a contact type counts on both of its layers
    variable groups {
        li1  {locali ndiffc pdiffc polycont psubdiffcont nsubdiffcont viali}
        met1 {metal1 viali via1}
        met2 {metal2 via1 via2}
    }
    variable prefix {li1 li1 met1 m1 met2 m2}
}

# Coordinates are integers in 0.005 um from here on
proc ::tracks::units {um} {
    set value [expr {$um * 200.0}]
    if {abs($value - round($value)) > 1e-6} {
        error "$um um is off the 0.005 um grid"
    }
    return [expr {round($value)}]
}

proc ::tracks::um {units} {
    return [format %.3f [expr {$units / 200.0}]]
}

proc ::tracks::show {box} {
    return [join [lmap value $box {um $value}]]
}

proc ::tracks::groups_of {type} {
    variable groups
    set out {}
    dict for {group types} $groups {
        if {$type in $types} {
            lappend out $group
        }
    }
    return $out
}

# Layout file

proc ::tracks::read_mag {path} {
    if {![file readable $path]} {
        error "layout $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set numerator 1
    set denominator 1
    set tech ""
    set section ""
    set ended 0
    set rects {}
    set number 0
    foreach text_line [split $text \n] {
        incr number
        set trimmed [string trim $text_line]
        if {$trimmed eq ""} {
            continue
        }
        set where "$path:$number"
        if {$ended} {
            error "$where: text after << end >>"
        }
        if {[regexp {^<< ([A-Za-z0-9_.+-]+) >>$} $trimmed -> section]} {
            set ended [expr {$section eq "end"}]
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set keyword [lindex $words 0]
        switch -- $section {
            "" {
                if {$keyword eq "magic" && [llength $words] == 1} {
                    continue
                }
                if {$keyword eq "tech" && [llength $words] == 2} {
                    set tech [lindex $words 1]
                    continue
                }
                if {$keyword eq "timestamp" && [llength $words] == 2
                        && [string is integer -strict [lindex $words 1]]} {
                    continue
                }
                if {[regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $trimmed -> numerator denominator]} {
                    continue
                }
            }
            labels {
                if {$keyword in {flabel rlabel label port}} {
                    continue
                }
            }
            properties {
                if {$keyword eq "string" && [llength $words] >= 2} {
                    continue
                }
            }
            default {
                if {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} \
                        [join $words] -> x1 y1 x2 y2] && $x1 < $x2 && $y1 < $y2} {
                    # a file unit is 0.01 um times magscale, two of ours at magscale 1 1
                    set box {}
                    foreach value [list $x1 $y1 $x2 $y2] {
                        set scaled [expr {2 * $value * $numerator}]
                        if {$scaled % $denominator} {
                            error "$where: $value at magscale $numerator $denominator is off the 0.005 um grid"
                        }
                        lappend box [expr {$scaled / $denominator}]
                    }
                    lappend rects [list $section {*}$box $number]
                    continue
                }
            }
        }
        error "$where: cannot parse \"$trimmed\" in section [expr {$section eq {} ? {header} : $section}]"
    }
    if {!$ended} {
        error "$path: no << end >> line"
    }
    if {$tech ne "sky130A"} {
        error "$path: tech is \"$tech\", expected sky130A"
    }
    return $rects
}

# Region arithmetic

proc ::tracks::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc ::tracks::subtract {pieces cut} {
    lassign $cut cx1 cy1 cx2 cy2
    set out {}
    foreach piece $pieces {
        if {![overlaps $piece $cut]} {
            lappend out $piece
            continue
        }
        lassign $piece x1 y1 x2 y2
        if {$y1 < $cy1} {
            lappend out [list $x1 $y1 $x2 $cy1]
        }
        if {$cy2 < $y2} {
            lappend out [list $x1 $cy2 $x2 $y2]
        }
        set low [expr {max($y1, $cy1)}]
        set high [expr {min($y2, $cy2)}]
        if {$x1 < $cx1} {
            lappend out [list $x1 $low $cx1 $high]
        }
        if {$cx2 < $x2} {
            lappend out [list $cx2 $low $x2 $high]
        }
    }
    return $out
}

# what of box lies outside the union of cover, as its bounding box, or {}
proc ::tracks::outside {box cover} {
    set pieces [list $box]
    foreach cut $cover {
        if {[overlaps $box $cut]} {
            set pieces [subtract $pieces $cut]
            if {![llength $pieces]} {
                return {}
            }
        }
    }
    set bound [lindex $pieces 0]
    foreach piece $pieces {
        lassign $bound x1 y1 x2 y2
        lassign $piece px1 py1 px2 py2
        set bound [list [expr {min($x1, $px1)}] [expr {min($y1, $py1)}] \
            [expr {max($x2, $px2)}] [expr {max($y2, $py2)}]]
    }
    return $bound
}

# Track names

# A declared box lies along its longer side (met2 always horizontally).
# Its track is the one under its centre line, and its reach is that line
# shortened by half the box width at each end. Values are doubled so that
# centres stay integers.
proc ::tracks::track_of {group box} {
    variable prefix
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set pitch_x [expr {2 * [units [::shale::R track.x]]}]
    set pitch_y [expr {2 * [units [::shale::R track.y]]}]
    if {$group ne "met2" && $height > $width} {
        set center [expr {$x1 + $x2}]
        set index [expr {round(double($center) / $pitch_x)}]
        set line [list $center [expr {2 * $y1 + $width}] $center [expr {2 * $y2 - $width}]]
        return [list "[dict get $prefix $group]v.$index" $line]
    }
    set center [expr {$y1 + $y2}]
    set index [expr {round(double($center) / $pitch_y)}]
    set line [list [expr {2 * $x1 + $height}] $center [expr {2 * $x2 - $height}] $center]
    if {[lindex $line 0] > [lindex $line 2]} {
        set middle [expr {$x1 + $x2}]
        set line [list $middle $center $middle $center]
    }
    return [list "[dict get $prefix $group]h.$index" $line]
}

# squared distance from a point to a segment, doubled units
proc ::tracks::reach {px py line} {
    lassign $line x1 y1 x2 y2
    set dx [expr {$px < $x1 ? $x1 - $px : ($px > $x2 ? $px - $x2 : 0)}]
    set dy [expr {$py < $y1 ? $y1 - $py : ($py > $y2 ? $py - $y2 : 0)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# The nearest declared track to the centre of box. On a tie the track
# declared first wins.
proc ::tracks::nearest {box tracks} {
    lassign $box x1 y1 x2 y2
    set px [expr {$x1 + $x2}]
    set py [expr {$y1 + $y2}]
    set best ""
    set best_distance ""
    foreach {name line} $tracks {
        set distance [reach $px $py $line]
        if {$best eq "" || $distance < $best_distance} {
            set best $name
            set best_distance $distance
        }
    }
    return $best
}

# One cell

proc ::tracks::check_cell {table} {
    variable groups
    set findings {}

    set model [::draw::load_table $table]
    set channel [open $table]
    set table_lines [split [read $channel] \n]
    close $channel

    # declared boxes, with the table line of each routing item
    if {[catch {::draw::shapes} shapes]} {
        if {[regexp {^[0-9]+:} $shapes]} {
            set shapes "$table:$shapes"
        }
        error $shapes
    }
    set origin [dict create]
    foreach item [dict get $model items] {
        set number [dict get $item line]
        foreach shape [::draw::item_shapes $item] {
            set key [list [lindex $shape 0] {*}[lmap value [lrange $shape 1 4] {units $value}]]
            if {![dict exists $origin $key]} {
                dict set origin $key "$table:$number ([string trim [lindex $table_lines $number-1]])"
            }
        }
    }
    set declared [dict create]
    foreach shape $shapes {
        set type [lindex $shape 0]
        set box [lmap value [lrange $shape 1 4] {units $value}]
        foreach group [groups_of $type] {
            dict set declared $group [list $type {*}$box] {}
        }
    }

    set drawn [dict create]
    foreach rect [read_mag [file rootname $table].mag] {
        lassign $rect type x1 y1 x2 y2 number
        foreach group [groups_of $type] {
            dict lappend drawn $group [list $type $x1 $y1 $x2 $y2 $number]
        }
    }

    foreach group [dict keys $groups] {
        set want [expr {[dict exists $declared $group] ? [dict keys [dict get $declared $group]] : {}}]
        set have [expr {[dict exists $drawn $group] ? [dict get $drawn $group] : {}}]
        set want_boxes [lmap shape $want {lrange $shape 1 4}]
        set have_boxes [lmap shape $have {lrange $shape 1 4}]
        set tracks {}
        foreach box $want_boxes {
            lappend tracks {*}[track_of $group $box]
        }

        # drawn but not declared
        foreach shape $have {
            lassign $shape type
            set box [lrange $shape 1 4]
            set extra [outside $box $want_boxes]
            if {$extra ne ""} {
                set track [nearest $box $tracks]
                set near [expr {$track eq "" ? "with nothing declared on $group" : "near $track"}]
                lappend findings "stray $group $near: $type [show $box] um\
                    (.mag line [lindex $shape 5], undeclared [show $extra])"
            }
        }

        # declared but not drawn
        foreach shape $want {
            lassign $shape type
            set box [lrange $shape 1 4]
            set lack [outside $box $have_boxes]
            if {$lack eq ""} {
                continue
            }
            set source ""
            if {[dict exists $origin $shape]} {
                set source " from [dict get $origin $shape]"
            }
            lappend findings "missing $group$source: $type [show $box] um (undrawn [show $lack])"
        }
    }

    # via2 access of met2 pins
    set met2 [expr {[dict exists $drawn met2] ? [dict get $drawn met2] : {}}]
    lassign [pin_access $model $met2] access sites

    # control columns of a flip-flop
    set control {}
    if {[dict get $model control]} {
        set control [control_columns $model [met1_by_net $model]]
    }
    return [list [concat $findings $access $control] $sites]
}

# Declared met1 with its net: {net type x1 y1 x2 y2}, in units
proc ::tracks::met1_by_net {model} {
    set out {}
    foreach item [dict get $model items] {
        foreach shape [::draw::item_shapes $item] {
            lassign $shape type x1 y1 x2 y2
            if {$type eq "metal1"} {
                lappend out [list [dict get $item net] $type \
                    [units $x1] [units $y1] [units $x2] [units $y2]]
            }
        }
    }
    set height [::shale::R site.height]
    set half_x [expr {[::shale::R stitch.padx] / 2.0}]
    set half_y [expr {[::shale::R stitch.pady] / 2.0}]
    foreach m [dict get $model stitches] {
        set xx [::shale::x $m]
        foreach {net yy} [list VGND 0.0 VPWR $height] {
            lappend out [list $net metal1 [units [expr {$xx - $half_x}]] [units [expr {$yy - $half_y}]] \
                [units [expr {$xx + $half_x}]] [units [expr {$yy + $half_y}]]]
        }
    }
    return $out
}


# Data pin access

# Every met2 pin needs a via2 site, and met2 on the tracks beside the pin must
# keep data.via2.keepout from that site along the track. Shapes come from the
# .mag. Findings are sorted by pin, track and box, so the report does not
# follow the order of the .mag.
proc ::tracks::pin_access {model shapes} {
    set pitch_x [units [::shale::R track.x]]
    set pitch_y [units [::shale::R track.y]]
    set width [units [::shale::R met2.width]]
    set limit [units [::shale::R data.via2.keepout]]
    set findings {}
    set sites {}
    dict for {name pin} [dict get $model pins] {
        set layer [dict get $pin layer]
        if {$layer eq "m1"} {
            continue
        }
        if {$layer ne "m2"} {
            error "pin $name is on layer \"$layer\", expected m1 or m2"
        }
        set track [dict get $pin track]
        set access [dict get $pin access]
        if {![string is integer -strict $track]} {
            error "pin $name has track \"$track\", expected an integer"
        }
        if {$access eq ""} {
            lappend findings "pin $name on m2h.$track has no via2 access site"
            continue
        }
        if {![string is integer -strict $access]} {
            error "pin $name has access site \"$access\", expected a half column"
        }
        lappend sites $name
        set site [expr {$access * $pitch_x}]

        foreach side [list [expr {$track - 1}] [expr {$track + 1}]] {
            # band edges doubled, so that an odd width stays exact
            set low [expr {2 * $side * $pitch_y - $width}]
            set high [expr {2 * $side * $pitch_y + $width}]
            set near {}
            foreach shape $shapes {
                lassign $shape type x1 y1 x2 y2
                if {2 * $y2 <= $low || 2 * $y1 >= $high} {
                    continue
                }
                if {$x2 < $site} {
                    set distance [expr {$site - $x2}]
                } elseif {$x1 > $site} {
                    set distance [expr {$x1 - $site}]
                } else {
                    set distance 0
                }
                if {$distance < $limit} {
                    lappend near [list $type $x1 $y1 $x2 $y2 $distance]
                }
            }
            set near [lsort -index 0 $near]
            foreach index {4 3 2 1} {
                set near [lsort -integer -index $index $near]
            }
            foreach hit $near {
                lassign $hit type x1 y1 x2 y2 distance
                lappend findings "keep-out of pin $name on m2h.$side: $type\
                    [show [list $x1 $y1 $x2 $y2]] um is [um $distance] um from\
                    the via2 site at x = [um $site] (keep-out [um $limit])"
            }
        }
    }
    return [list $findings $sites]
}

# Control columns

# The column straps of reg8 run on fixed gate columns through every flip-flop,
# as wide as a met1 pin and from pin.lo to pin.hi. A flip-flop's own control
# pin must sit on its column, and no met1 of any other net may come within
# met1 spacing of a strap, whether the cell has that pin or only keeps the
# column free for the tiler.
proc ::tracks::control_columns {model shapes} {
    set findings {}
    set space [units [::shale::R met1.space]]
    set half [units [expr {[::shale::R contact.size] / 2.0 + [::shale::R mcon.m1.x]}]]
    set low [expr {[units [::shale::level pin.lo]] - $space}]
    set high [expr {[units [::shale::level pin.hi]] + $space}]
    set pins [dict get $model pins]
    foreach line {RESET_B SET_B CLK CLKB DE DEB} {
        set column [::shale::R control.$line]
        set m [expr {2 * $column + 1}]
        if {[dict exists $pins $line]} {
            set pin [dict get $pins $line]
            if {[dict get $pin layer] ne "m1" || [dict get $pin first] != $m || [dict get $pin last] != $m} {
                lappend findings "control pin $line is not on its column $column (m1v.$m)"
            }
        }
        set center [units [::shale::x $m]]
        set left [expr {$center - $half}]
        set right [expr {$center + $half}]
        foreach shape $shapes {
            lassign $shape net type x1 y1 x2 y2
            if {$net eq $line && [dict exists $pins $line]} {
                continue
            }
            if {$y2 <= $low || $y1 >= $high} {
                continue
            }
            if {$x2 <= $left} {
                set distance [expr {$left - $x2}]
            } elseif {$x1 >= $right} {
                set distance [expr {$x1 - $right}]
            } else {
                set distance 0
            }
            if {$distance < $space} {
                lappend findings "control column $line ($column, m1v.$m): met1 of $net\
                    [show [list $x1 $y1 $x2 $y2]] um is [um $distance] um from its strap\
                    (met1 spacing [um $space])"
            }
        }
    }
    return $findings
}

# "a", "a and b", "a, b and c"
proc ::tracks::enumerate {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Main

proc ::tracks::main {tables} {
    if {![llength $tables]} {
        puts stderr "usage: tclsh tech/tracks.tcl TABLE..."
        return 2
    }
    set failed 0
    foreach table $tables {
        set name [file rootname [file tail $table]]
        if {[catch {check_cell $table} result]} {
            puts "$name: error: $result"
            puts "$name: FAIL, not checked"
            set failed 1
            continue
        }
        lassign $result findings sites
        foreach finding $findings {
            puts "$name: $finding"
        }
        set counts [list \
            "[llength [lsearch -all $findings stray*]] stray" \
            "[llength [lsearch -all $findings missing*]] missing"]
        set keepout [llength [lsearch -all $findings keep-out*]]
        if {$keepout} {
            lappend counts "$keepout keep-out"
        }
        set columns [llength [lsearch -all $findings control*]]
        if {$columns} {
            lappend counts "$columns control"
        }
        set unreached [llength [lsearch -all $findings {pin * has no via2 access site}]]
        if {$unreached} {
            lappend counts "$unreached [expr {$unreached == 1 ? {pin} : {pins}}] without access"
        }
        if {[llength $findings]} {
            puts "$name: FAIL, [enumerate $counts]"
            set failed 1
        } elseif {[llength $sites]} {
            set clear [expr {[dict get $::draw::model control] ? ", control columns clear" : ""}]
            puts "$name: pass, li1 met1 met2 match the table, via2 keep-out clear for [enumerate $sites]$clear"
        } else {
            puts "$name: pass, li1 met1 met2 match the table"
        }
    }
    return $failed
}

# The procedures can be sourced by tests; only a direct run checks cells
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::tracks::main $argv]
}
