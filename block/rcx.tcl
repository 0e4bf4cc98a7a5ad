# OpenROAD: parasitics of the routed block, extracted by OpenRCX with the
# kit's rules, written as SPEF beside the database
#   openroad -exit block/rcx.tcl, from the project root, with RC_CORNER set to
#   nom, min or max; reads build/block/shale_block.odb, or the one in BLOCK_DIR,
#   and writes shale_block_$RC_CORNER.spef there

proc fail {text} {
    puts "rcx: $text"
    exit 1
}

set root [pwd]
set folder $root/build/block
if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
    set folder [file normalize $::env(BLOCK_DIR)]
}
if {![info exists ::env(RC_CORNER)] || $::env(RC_CORNER) ni {nom min max}} {
    fail "RC_CORNER must be nom, min or max"
}
set rc $::env(RC_CORNER)
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
# the kit's OpenRCX rules for its Calibre-fitted corners
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
foreach path [list $folder/shale_block.odb $rules] {
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
}

read_db $folder/shale_block.odb
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rules
write_spef $folder/shale_block_$rc.spef
