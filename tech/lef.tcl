# Magic batch: write a cell's LEF abstract from its .mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/lef.tcl CELL.mag OUT.lef
set arguments [lrange $argv [expr {[llength $argv] - 2}] end]
lassign $arguments mag out
set directory [file dirname [file normalize $mag]]
addpath $directory
load [file rootname [file tail $mag]]
lef write [file rootname $out]
quit -noprompt
