# openroad_pnr.tcl: place and route of one synthesized block in OpenROAD. flow/digital.tcl writes a run.tcl that
# sets `params` (a dict: block, tech_lef cell_lef liberty netlist, site die core, tap_cell tap_distance, fillers,
# supplies {net {cell pins}}, strap_pitch strap_offset, rc_corners {{rc rules} ...}, out) and sources this file
# in `openroad -exit`. It writes into `out`: <block>.def, <block>.route.v (no supply pins, for simulation and
# timing), <block>.route.pg.v (with them, for the SPICE view), <block>.<rc>.spef, route_drc.rpt and
# pnr_report.txt (key value lines). Any error stops openroad with a non-zero exit.
foreach key {block tech_lef cell_lef liberty netlist site die core tap_cell tap_distance fillers supplies
             strap_pitch strap_offset rc_corners out} {
    set $key [dict get $params $key]
}

read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $block

initialize_floorplan -die_area $die -core_area $core -site $site
# routing tracks from the pitch and offset of every routing layer of the tech LEF
make_tracks

# Taps at fixed distance in every row before placement, so cells are placed around them.
tapcell -distance $tap_distance -tapcell_master $tap_cell

# Supplies: the first net is power, the second ground; every cell pin of a supply joins its net.
lassign [dict keys $supplies] power ground
foreach net [list $power $ground] kind {-power -ground} {
    foreach pin [dict get $supplies $net] { add_global_connection -net $net -pin_pattern "^$pin\$" $kind }
}
global_connect
set_voltage_domain -power $power -ground $ground
# met1 rails on the rows, joined by vertical met4 straps that reach the die edge and are the supply pins
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
filler_placement $fillers
# the fillers came after the first connection: their supply pins join the nets now
global_connect
set placement_ok [expr {[catch {check_placement -verbose} err] ? 0 : 1}]
if {!$placement_ok} { puts "check_placement: $err" }

set_routing_layers -signal met1-met3
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -verbose 0
# an empty report is not written by every version: no file means no violation
if {![file exists [file join $out route_drc.rpt]]} { close [open [file join $out route_drc.rpt] w] }

write_def [file join $out $block.def]
write_verilog [file join $out $block.route.v]
write_verilog -include_pwr_gnd [file join $out $block.route.pg.v]

foreach corner $rc_corners {
    lassign $corner rc rules
    define_process_corner -ext_model_index 0 $rc
    extract_parasitics -ext_model_file $rules
    write_spef [file join $out $block.$rc.spef]
}

# Figures of the routed block: die and core in um, the logic cells (what the netlist asked for) apart from the
# physical ones (taps, fillers), their areas in um2.
set tech_block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set die_box [$tech_block getDieArea]
set core_box [$tech_block getCoreArea]
set logic 0
set logic_area 0.0
set physical 0
set physical_area 0.0
foreach inst [$tech_block getInsts] {
    set master [$inst getMaster]
    set a [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    if {[$inst isPhysicalOnly] || [regexp {__(tap|fill|decap)} [$master getName]]} {
        incr physical
        set physical_area [expr {$physical_area + $a}]
    } else {
        incr logic
        set logic_area [expr {$logic_area + $a}]
    }
}
set w [expr {double([$die_box dx]) / $dbu}]
set h [expr {double([$die_box dy]) / $dbu}]
set core_area [expr {double([$core_box dx]) * [$core_box dy] / $dbu / $dbu}]
set fh [open [file join $out pnr_report.txt] w]
puts $fh "die_w_um [format %.3f $w]"
puts $fh "die_h_um [format %.3f $h]"
puts $fh "die_area_um2 [format %.2f [expr {$w * $h}]]"
puts $fh "core_area_um2 [format %.2f $core_area]"
puts $fh "logic_cells $logic"
puts $fh "logic_area_um2 [format %.2f $logic_area]"
puts $fh "utilisation [format %.3f [expr {$logic_area / $core_area}]]"
puts $fh "physical_cells $physical"
puts $fh "physical_area_um2 [format %.2f $physical_area]"
puts $fh "placement_ok $placement_ok"
close $fh
