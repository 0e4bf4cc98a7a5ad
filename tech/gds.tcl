# Magic batch: write a cell's GDS from its .mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/gds.tcl CELL.mag OUT.gds
set arguments [lrange $argv [expr {[llength $argv] - 2}] end]
lassign $arguments mag out
addpath [file dirname [file normalize $mag]]
load [file rootname [file tail $mag]]
gds write $out
quit -noprompt
