# Magic batch: the routed block's GDS from its DEF and the cell layouts
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/gds.tcl
set root [pwd]
foreach folder [lsort [glob -type d $root/cells/*]] {
    addpath $folder
}
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
def read $root/build/block/shale_block.def
load shale_block
select top cell
gds write $root/build/block/shale_block.gds
quit -noprompt
