# OpenROAD: figures of the routed block, from build/block/ or the folder in BLOCK_DIR
#   openroad -exit block/report.tcl, from the project root

set root [pwd]
set folder $root/build/block
if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
    set folder [file normalize $::env(BLOCK_DIR)]
}
set routing_layers {met1 met2 met3 met4}
set clock_nets {CLK CLKB}
set def_orients {R0 N MX FS MY FN R180 S}

proc fail {text} {
    puts "block report: $text"
    exit 1
}

proc need {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

proc read_text {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

proc um {value} {
    return [expr {double($value) / $::units}]
}

# every input first, so that a missing one stops the report before any figure
foreach file {shale_block.odb route_drc.rpt pnr.log} {
    need $folder/$file
}

# database
if {[catch {read_db $folder/shale_block.odb} error]} {
    fail "cannot read $folder/shale_block.odb: $error"
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "no block in $folder/shale_block.odb"
}
set units [$block getDbUnitsPerMicron]
puts "block = [$block getName], from $folder"

# rows and sites
set rows [$block getRows]
if {![llength $rows]} {
    fail "no rows"
}
set site_counts [lsort -unique -integer [lmap row $rows {$row getSiteCount}]]
puts "rows = [llength $rows]"
puts "sites per row = [join $site_counts {, }]"
puts "row orientations = [join [lmap row $rows {dict get $def_orients [$row getOrient]}] {, }]"

# area and utilisation
set core [$block getCoreArea]
set core_area [expr {[um [$core dx]] * [um [$core dy]]}]
if {$core_area <= 0} {
    fail "core area is empty"
}
set cell_area 0.0
set tap_area 0.0
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {[um [$master getWidth]] * [um [$master getHeight]]}]
    set cell_area [expr {$cell_area + $area}]
    if {[$master getType] eq "CORE_WELLTAP"} {
        set tap_area [expr {$tap_area + $area}]
    }
    dict incr masters [$master getName]
}
if {$cell_area <= 0} {
    fail "no placed cells"
}
puts [format "core area = %.3f um2 (%.2f by %.2f um)" $core_area [um [$core dx]] [um [$core dy]]]
puts [format "cell area = %.3f um2 with taps, %.3f um2 without" $cell_area [expr {$cell_area - $tap_area}]]
puts [format "utilisation with taps = %.3f" [expr {$cell_area / $core_area}]]
puts [format "utilisation without taps = %.3f" [expr {($cell_area - $tap_area) / $core_area}]]

# instances per master
puts "instances per master:"
puts [format "  %-12s %5s" master count]
foreach name [lsort [dict keys $masters]] {
    puts [format "  %-12s %5d" $name [dict get $masters $name]]
}
puts [format "  %-12s %5d" total [llength [$block getInsts]]]

# routed wire, read back from the database
set opcodes [dict create]
foreach name {PATH JUNCTION SHORT VWIRE POINT POINT_EXT VIA TECH_VIA RECT ITERM BTERM RULE END_DECODE} {
    dict set opcodes [set ::odb::dbWireDecoder_$name] $name
}

# Returns the centre-line segments {layer x1 y1 x2 y2} and the vias
# {x y bottom top} of a net's wire, with layer names.
proc decode_wire {net} {
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        fail "net [$net getName] is not routed"
    }
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set segments {}
    set vias {}
    set shapes [dict create]
    set layer ""
    set last ""
    while {1} {
        set opcode [dict get $::opcodes [$decoder next]]
        switch -- $opcode {
            END_DECODE {
                break
            }
            PATH {
                set layer [[$decoder getLayer] getName]
                set last ""
            }
            JUNCTION {
                set layer [[$decoder getLayer] getName]
                set last [lrange [dict get $shapes [$decoder getJunctionValue]] 1 2]
            }
            POINT - POINT_EXT {
                set point [$decoder getPoint]
                if {$last ne "" && $point ne $last} {
                    lassign $last x1 y1
                    lassign $point x2 y2
                    if {$x1 != $x2 && $y1 != $y2} {
                        fail "net [$net getName] has a diagonal wire on $layer at $last"
                    }
                    lappend segments [list $layer $x1 $y1 $x2 $y2]
                }
                set last $point
                dict set shapes [$decoder getJunctionId] [list $layer {*}$point]
            }
            VIA - TECH_VIA {
                set via [expr {$opcode eq "VIA" ? [$decoder getVia] : [$decoder getTechVia]}]
                set bottom [[$via getBottomLayer] getName]
                set top [[$via getTopLayer] getName]
                if {$last eq ""} {
                    fail "net [$net getName] has a via $bottom to $top with no point"
                }
                lappend vias [list {*}$last $bottom $top]
                set layer [expr {$layer eq $bottom ? $top : $bottom}]
                dict set shapes [$decoder getJunctionId] [list $layer {*}$last]
            }
            SHORT - VWIRE {
                fail "net [$net getName] has a $opcode wire, which this report does not read"
            }
        }
    }
    return [list $segments $vias]
}

set signal_nets {}
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    lappend signal_nets $net
}
if {![llength $signal_nets]} {
    fail "no signal nets"
}
set lengths [dict create]
set wires [dict create]
foreach net $signal_nets {
    set wire [decode_wire $net]
    dict set wires [$net getName] $wire
    foreach segment [lindex $wire 0] {
        lassign $segment layer x1 y1 x2 y2
        dict incr lengths $layer [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    }
}
foreach layer [dict keys $lengths] {
    if {$layer ni $routing_layers} {
        fail "signal wire on $layer, outside $routing_layers"
    }
}

# the detailed router's own sum, from its last report in the log
set log [read_text $folder/pnr.log]
set done [string last {Complete detail routing} $log]
if {$done < 0} {
    fail "pnr.log has no end of detailed routing"
}
set router_lengths [dict create]
foreach {match layer value} [regexp -all -inline -line \
        {^Total wire length on LAYER (\S+) = ([0-9]+) um\.$} [string range $log $done end]] {
    dict set router_lengths $layer $value
}
puts "signal wire per layer (um), centre lines from the database and the detailed router's log:"
puts [format "  %-6s %9s %6s" layer database log]
set total 0
foreach layer $routing_layers {
    if {![dict exists $router_lengths $layer]} {
        fail "pnr.log has no wire length on $layer after detailed routing"
    }
    set length [expr {[dict exists $lengths $layer] ? [dict get $lengths $layer] : 0}]
    incr total $length
    puts [format "  %-6s %9.2f %6d" $layer [um $length] [dict get $router_lengths $layer]]
}
puts [format "  %-6s %9.2f" total [um $total]]

# detailed router violations, read with OpenROAD's own reader of its report
set drc_report [need $folder/route_drc.rpt]
if {[catch {odb::dbMarkerCategory_fromTR [$block getChip] route_drc $drc_report} category]} {
    fail "cannot read $drc_report: $category"
}
puts "detailed router violations = [$category getMarkerCount]"

# clock wire from the head to every flip-flop

# Pin shapes of an instance terminal in block coordinates: {layer x1 y1 x2 y2}
proc pin_boxes {iterm} {
    set inst [$iterm getInst]
    lassign [$inst getOrigin] ox oy
    switch -- [$inst getOrient] {
        R0 { set sx 1; set sy 1 }
        MX { set sx 1; set sy -1 }
        MY { set sx -1; set sy 1 }
        R180 { set sx -1; set sy -1 }
        default { fail "[$inst getName] has orientation [$inst getOrient], which this report does not read" }
    }
    set boxes {}
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach box [$mpin getGeometry] {
            set layer [$box getTechLayer]
            if {$layer eq "NULL"} {
                continue
            }
            set xa [expr {$ox + $sx * [$box xMin]}]
            set xb [expr {$ox + $sx * [$box xMax]}]
            set ya [expr {$oy + $sy * [$box yMin]}]
            set yb [expr {$oy + $sy * [$box yMax]}]
            lappend boxes [list [$layer getName] [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
        }
    }
    return $boxes
}

proc on_segment {x y x1 y1 x2 y2} {
    return [expr {$x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)}]
}

proc add_edge {graph a b weight pin_of} {
    upvar $graph edges
    dict lappend edges $a [list $b $weight $pin_of]
    dict lappend edges $b [list $a $weight $pin_of]
}

# Graph of a wire: a node at every segment end, via and crossing on a layer,
# an edge of the wire's length between neighbours along a segment, and one of
# no length through each via.
proc wire_graph {segments vias} {
    set points [dict create]
    foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2
        dict lappend points $layer [list $x1 $y1] [list $x2 $y2]
    }
    foreach via $vias {
        lassign $via x y bottom top
        dict lappend points $bottom [list $x $y]
        dict lappend points $top [list $x $y]
    }
    foreach a $segments {
        foreach b $segments {
            lassign $a layer ax1 ay1 ax2 ay2
            lassign $b other bx1 by1 bx2 by2
            if {$layer ne $other || $ay1 != $ay2 || $bx1 != $bx2} {
                continue
            }
            if {[on_segment $bx1 $ay1 $ax1 $ay1 $ax2 $ay1] && [on_segment $bx1 $ay1 $bx1 $by1 $bx1 $by2]} {
                dict lappend points $layer [list $bx1 $ay1]
            }
        }
    }
    set edges [dict create]
    foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2
        set along {}
        foreach point [lsort -unique [dict get $points $layer]] {
            lassign $point x y
            if {($x1 == $x2 && $x == $x1 || $y1 == $y2 && $y == $y1) && [on_segment $x $y $x1 $y1 $x2 $y2]} {
                lappend along [list [expr {abs($x - $x1) + abs($y - $y1)}] $x $y]
            }
        }
        set previous ""
        foreach point [lsort -integer -index 0 $along] {
            lassign $point distance x y
            if {$previous ne ""} {
                lassign $previous before px py
                add_edge edges "$layer $px $py" "$layer $x $y" [expr {$distance - $before}] ""
            }
            set previous $point
        }
    }
    foreach via $vias {
        lassign $via x y bottom top
        add_edge edges "$bottom $x $y" "$top $x $y" 0 ""
    }
    return $edges
}

proc nodes_on_pin {edges boxes} {
    set nodes {}
    foreach node [dict keys $edges] {
        lassign $node layer x y
        foreach box $boxes {
            lassign $box pin_layer x1 y1 x2 y2
            if {$layer eq $pin_layer && [on_segment $x $y $x1 $y1 $x2 $y2]} {
                lappend nodes $node
                break
            }
        }
    }
    return $nodes
}

# Shortest distance from the driver's pin to every node. A path may leave
# one sink's pin at another point than it came in, and that stretch of pin
# metal is counted as the Manhattan distance between the two points.
proc clock_paths {net} {
    lassign [dict get $::wires [$net getName]] segments vias
    set edges [wire_graph $segments $vias]
    set driver ""
    set sinks {}
    foreach iterm [$net getITerms] {
        if {[$iterm getIoType] eq "OUTPUT"} {
            if {$driver ne ""} {
                fail "net [$net getName] has more than one driver"
            }
            set driver $iterm
        } else {
            lappend sinks $iterm
        }
    }
    if {$driver eq "" || [[$driver getMTerm] getName] ni {CLK CLKB}} {
        fail "net [$net getName] is not driven by a column head's CLK or CLKB output"
    }
    set sources [nodes_on_pin $edges [pin_boxes $driver]]
    if {![llength $sources]} {
        fail "the wire of [$net getName] does not reach the pin of [[$driver getInst] getName]"
    }
    set attached [dict create]
    foreach sink $sinks {
        set nodes [nodes_on_pin $edges [pin_boxes $sink]]
        if {![llength $nodes]} {
            fail "the wire of [$net getName] does not reach the pin of [[$sink getInst] getName]"
        }
        dict set attached $sink $nodes
        foreach a $nodes {
            foreach b $nodes {
                if {$a < $b} {
                    lassign $a - ax ay
                    lassign $b - bx by
                    add_edge edges $a $b [expr {abs($ax - $bx) + abs($ay - $by)}] [[$sink getInst] getName]
                }
            }
        }
    }

    set distance [dict create]
    set through [dict create]
    foreach node $sources {
        dict set distance $node 0
        dict set through $node {0 {}}
    }
    set open $sources
    while {[llength $open]} {
        set best [lindex $open 0]
        foreach node $open {
            if {[dict get $distance $node] < [dict get $distance $best]} {
                set best $node
            }
        }
        set open [lsearch -all -inline -exact -not $open $best]
        foreach edge [dict get $edges $best] {
            lassign $edge next weight pin_of
            set candidate [expr {[dict get $distance $best] + $weight}]
            if {![dict exists $distance $next] || $candidate < [dict get $distance $next]} {
                if {![dict exists $distance $next]} {
                    lappend open $next
                }
                dict set distance $next $candidate
                lassign [dict get $through $best] in_pins passed
                if {$pin_of ne ""} {
                    incr in_pins $weight
                    if {$pin_of ni $passed} {
                        lappend passed $pin_of
                    }
                }
                dict set through $next [list $in_pins $passed]
            }
        }
    }

    set result [dict create]
    foreach sink $sinks {
        set shortest ""
        foreach node [dict get $attached $sink] {
            if {[dict exists $distance $node] && ($shortest eq "" || [dict get $distance $node] < [lindex $shortest 0])} {
                set shortest [list [dict get $distance $node] {*}[dict get $through $node]]
            }
        }
        if {$shortest eq ""} {
            fail "no path on the wire of [$net getName] from the head to [[$sink getInst] getName]"
        }
        dict set result [[$sink getInst] getName] $shortest
    }
    return $result
}

set clock [dict create]
set net_lengths {}
foreach name $clock_nets {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        fail "no net $name"
    }
    dict set clock $name [clock_paths $net]
    set length 0
    foreach segment [lindex [dict get $wires $name] 0] {
        lassign $segment layer x1 y1 x2 y2
        incr length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    lappend net_lengths [format "%s %.2f" $name [um $length]]
}
set sinks [lsort [dict keys [dict get $clock [lindex $clock_nets 0]]]]
foreach name $clock_nets {
    if {[lsort [dict keys [dict get $clock $name]]] ne $sinks} {
        fail "CLK and CLKB reach different flip-flops"
    }
}
set notes {}
puts "clock wire from the head's pin to each flip-flop's pin, along the routed wire (um):"
puts [format "  %-10s %-10s %8s %8s" flip-flop master {*}$clock_nets]
foreach sink $sinks {
    set line [list $sink [[[$block findInst $sink] getMaster] getName]]
    foreach name $clock_nets {
        lassign [dict get $clock $name $sink] distance in_pins passed
        set cell [format %.2f [um $distance]]
        if {[llength $passed]} {
            append cell *
            lappend notes [format "%-16s %5.2f um in %s" "$name to $sink" [um $in_pins] [join $passed {, }]]
        }
        lappend line $cell
    }
    puts [format "  %-10s %-10s %8s %8s" {*}$line]
}
if {[llength $notes]} {
    puts "  * through the pin metal of other flip-flops, counted as the Manhattan distance"
    puts "    between the points where the wire meets each pin:"
    foreach note $notes {
        puts "    $note"
    }
}
puts "clock net length (um) = [join $net_lengths {, }]"

# Rail stitches against pins in the next row. A stitch pad on the cell edge
# reaches 0.13 um into the next row, so it comes closer than the pins'
# 0.27 um pull-back to any pin it faces there (R3).
set pull_back [expr {0.27 * $units}]
set stitch_cases {}
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] ni {POWER GROUND}} {
            continue
        }
        foreach pad [pin_boxes $iterm] {
            lassign $pad layer px1 py1 px2 py2
            if {$layer ne "met1"} {
                continue
            }
            foreach other [$block getInsts] {
                if {$other eq $inst || [lindex [$other getLocation] 1] == [lindex [$inst getLocation] 1]} {
                    continue
                }
                foreach pin [$other getITerms] {
                    if {[[$pin getMTerm] getSigType] in {POWER GROUND}} {
                        continue
                    }
                    foreach box [pin_boxes $pin] {
                        lassign $box layer x1 y1 x2 y2
                        if {$layer ne "met1" || min($x2, $px2) <= max($x1, $px1)} {
                            continue
                        }
                        set gap [expr {max($y1 - $py2, $py1 - $y2)}]
                        if {$gap < $pull_back} {
                            lappend stitch_cases [list $gap [$inst getName] [[$iterm getMTerm] getName] \
                                [$other getName] [[$pin getMTerm] getName] [expr {max($x1, $px1)}]]
                        }
                    }
                }
            }
        }
    }
}
puts "rail stitches closer to a pin in the next row than 0.27 um (met1):"
if {![llength $stitch_cases]} {
    puts "  none"
} else {
    puts [format "  %-26s %-18s %8s %8s" stitch pin {x (um)} {gap (um)}]
    foreach case [lsort -unique [lsort -index 0 -real $stitch_cases]] {
        lassign $case gap inst supply other pin x
        puts [format "  %-26s %-18s %8.3f %8.3f" "$inst/$supply" "$other/$pin" [um $x] [um $gap]]
    }
}

# pin access: the detailed router's totals from its log
set start [string first {Start pin access.} $log]
set end [string first {Complete pin access.} $log]
if {$start < 0 || $end < $start} {
    fail "pnr.log has no pin access statistics (detailed_route must run with -verbose 1)"
}
set figures [regexp -all -inline -line {^#(\S[^=]*?)\s*= ([0-9]+)$} [string range $log $start $end]]
if {![llength $figures]} {
    fail "pnr.log has no pin access statistics (detailed_route must run with -verbose 1)"
}
puts "pin access in the detailed router's log (all masters together):"
foreach {match name value} $figures {
    puts [format "  %-24s %6d" $name $value]
}

# pin access per master, from the access points the router kept in the database
set points [dict create]
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin ne "NULL"} {
        dict incr points [[[$mpin getMTerm] getMaster] getName]
    }
}
puts "access points per master in the database, over every orientation placed:"
puts [format "  %-12s %-12s %5s %7s  %s" master orientations pins points {pins with a preferred point}]
foreach name [lsort [dict keys $masters]] {
    set master [[ord::get_db] findMaster $name]
    set pins [llength [lmap mterm [$master getMTerms] {
        if {[$mterm getSigType] in {POWER GROUND}} continue
        set mterm
    }]]
    if {!$pins} {
        continue
    }
    set orients [dict create]
    set placed 0
    set preferred 0
    foreach inst [$block getInsts] {
        if {[$inst getMaster] ne $master} {
            continue
        }
        dict set orients [dict get $def_orients [$inst getOrient]] 1
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] in {POWER GROUND} || [$iterm getNet] eq "NULL"} {
                continue
            }
            incr placed
            if {[llength [$iterm getPrefAccessPoints]]} {
                incr preferred
            }
        }
    }
    if {![dict exists $points $name]} {
        fail "no access points for $name in the database"
    }
    puts [format "  %-12s %-12s %5d %7d  %d of %d" $name [join [lsort [dict keys $orients]] ,] \
        $pins [dict get $points $name] $preferred $placed]
}
