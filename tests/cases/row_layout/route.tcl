# Row cell routing case

# Run by tests/test_row_layout.tcl in OpenROAD, in its run folder, with the
# LEF of the row cell in ROW_LEF and route_top.v copied beside it.

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
read_lef $::env(ROW_LEF)
read_verilog route_top.v
link_design route_top

# Floorplan on the platform's tracks
initialize_floorplan -die_area "0 0 50.4 37.8" -core_area "4.8 7.56 45.6 30.24" -site CoreSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2

# Placement
global_placement -density 0.6
detailed_placement
check_placement
foreach inst [[ord::get_db_block] getInsts] {
    puts "placed [$inst getName] [[$inst getMaster] getName] [$inst getOrient]"
}

# Routing
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc route_drc.rpt -verbose 1
puts "route: done"
