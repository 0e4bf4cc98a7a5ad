# OpenROAD: place and route the block on rows of site shale
#   openroad -exit block/pnr.tcl, from the project root; writes build/block/,
#   or the folder in BLOCK_DIR

set root [pwd]
set out $root/build/block
if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
    set out [file normalize $::env(BLOCK_DIR)]
}
file mkdir $out
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# floorplan in um: five rows of 3.40 um and a margin for the pins
set die_area {0 0 52.44 30.60}
set core_area {4.60 6.80 47.84 23.80}

# the grid: met2 follow-pins on the cell rails, met4 stripes
set rail_width 0.28
set stripe_width 1.6
set stripe_pitch 13.8
set stripe_offset 4.6

set_thread_count 2

# the site first, then every committed cell
read_lef $tech_lef
read_lef $root/lef/shale_site.lef
foreach lef [lsort [glob $root/lef/sh_*.lef]] {
    read_lef $lef
}
read_verilog $root/block/shale_block.v
link_design shale_block

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}

initialize_floorplan -die_area $die_area -core_area $core_area -site shale
make_tracks

# taps within the kit's latch-up distance
tapcell -distance 13 -tapcell_master sh_tap
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met2 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $stripe_width -pitch $stripe_pitch \
    -offset $stripe_offset -extend_to_core_ring
add_pdn_connect -grid core -layers {met2 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2

global_placement -density 0.55 -skip_initial_place
detailed_placement
check_placement -verbose

set_routing_layers -signal met1-met4
global_route

# block/report.tcl reads the pin access and wire length figures that
# -verbose 1 puts in the log
detailed_route -verbose 1 \
    -output_drc $out/route_drc.rpt

write_db $out/shale_block.odb
write_def $out/shale_block.def
write_verilog $out/shale_block.v
