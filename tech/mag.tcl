# Magic batch: draw a cell's .mag from its table
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/mag.tcl TABLE OUT.mag
source [file join [file dirname [info script]] draw.tcl]
set arguments [lrange $argv [expr {[llength $argv] - 2}] end]
lassign $arguments table out
if {[catch {::draw::paint_cell $table [file rootname $out]} message]} {
    puts stderr "mag.tcl: $message"
    exit 1
}
drc style drc(full)
drc check
drc catchup
puts "drc: [drc listall count]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] [lrange $boxes 0 2]"
}
quit -noprompt
