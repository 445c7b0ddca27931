# scant block: floorplan to routed database

proc step {message} {
    puts "== block: $message"
}

foreach name {BLOCK VIEWS PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "block/flow.tcl: $name is not set"
        exit 1
    }
}
set block $::env(BLOCK)
set views $::env(VIEWS)
source $block/settings.tcl

# flow settings
set seed 1
set tap_distance 14
set strap_width 1.2
set strap_pitch 6.9
set strap_offset 1.5
set density 0.5

# read the kit's technology and the library
step "read the technology LEF, the library and the netlist"
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $views/lef/$site.lef
foreach lef [lsort [glob $views/lef/*.lef]] {
    if {[file tail $lef] ne "$site.lef"} {
        read_lef $lef
    }
}
read_liberty $views/lib/scant_tt_025C_1v80.lib
read_verilog $block/$top.v
link_design $top
read_sdc [file dirname [info script]]/block.sdc

# floorplan on the library's rows, tracks as in the kit's LEF
step "floorplan: die $die_area, core $core_area on $site rows"
initialize_floorplan -site $site -die_area $die_area -core_area $core_area
make_tracks
foreach layer {li1 met1 met2 met3 met4 met5} {
    set grid [[ord::get_db_block] findTrackGrid [[ord::get_db_tech] findLayer $layer]]
    set line "== block:   $layer tracks:"
    foreach axis {X Y} {
        lassign [$grid getGridPattern$axis 0] origin count step
        append line " [string tolower $axis] [ord::dbu_to_microns $origin] + [ord::dbu_to_microns $step] k,"
    }
    puts [string trimright $line ,]
}

# taps
# A row narrower than the tap distance gets no tap from tapcell's checkerboard, so every row also
# takes a tap at each end.
step "taps: $tap_cell at both ends of each row and every $tap_distance um between"
tapcell -tapcell_master $tap_cell -endcap_master $tap_cell -distance $tap_distance -tap_prefix TAP_ -endcap_prefix TAP_END_

# power grid: met1 rails joined by met4 straps, which are the block's supply pins
step "power grid"
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# place the cells, then the pins beside them, then the cells again
step "global placement without pins"
global_placement -density $density -skip_io
step "pins"
place_pins -hor_layers met3 -ver_layers met2
step "global placement"
global_placement -density $density
step "detailed placement"
detailed_placement
check_placement -verbose

# route
step "global route"
set_routing_layers -signal met1-met5
global_route -verbose
step "detailed route"
detailed_route -or_seed $seed -output_drc $block/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
puts "== block:   routing violations: $violations"
if {$violations != 0} {
    puts stderr "block/flow.tcl: the detailed router left $violations violations, see $block/route_drc.rpt"
    exit 1
}

# fill the gaps of every row
step "fillers: $fill_cells"
filler_placement -prefix FILLER_ $fill_cells
check_placement -verbose

# write the database and the DEF
step "write $block/6_final.odb and $block/6_final.def"
write_db $block/6_final.odb
write_def $block/6_final.def
write_verilog $block/6_final.v

set count 0
set masters {}
foreach inst [[ord::get_db_block] getInsts] {
    incr count
    dict incr masters [[$inst getMaster] getName]
}
step "done: $count instances ([join [lmap {name number} $masters {string cat "$number $name"}] {, }])"
