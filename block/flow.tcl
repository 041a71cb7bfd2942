# Place and route a block of brickslice row cells on the bs10 template.
# Called from the Makefile with DESIGN, NETLIST, OUT, TECH_LEF, LIBERTY and CELL_LEFS in the environment.

set design $::env(DESIGN)
set out $::env(OUT)
file mkdir $out

# inputs
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $design

# template numbers
set site_width 0.48
set row_height 4.2
set rail_width 0.26
set bit_pitch [expr {36 * $site_width}]
set tap_pitch [expr {2 * $bit_pitch}]

# floorplan: margins of whole sites and rows keep every track on the template grid
set rows $::env(ROWS)
set sites $::env(SITES)
set margin_x [expr {4 * $site_width}]
set margin_y $row_height
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site bs_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# tracks as the template states them
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# taps: one bs_tap at every second bit boundary of each row
set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster bs_tap]
set count 0
foreach row [$block getRows] {
    set origin [$row getOrigin]
    set row_x [lindex $origin 0]
    set row_y [lindex $origin 1]
    set row_end [[$row getBBox] xMax]
    set dbu [$block getDbUnitsPerMicron]
    for {set x $row_x} {$x + [$tap_master getWidth] <= $row_end} {set x [expr {$x + round($tap_pitch * $dbu)}]} {
        set tap [odb::dbInst_create $block $tap_master "tap_$count"]
        $tap setOrient [$row getOrient]
        $tap setLocation $x $row_y
        $tap setPlacementStatus FIRM
        incr count
    }
}
puts "placed $count taps"

# pins on Metal2 and Metal3 at the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement
global_placement -density 0.7
detailed_placement
filler_placement bs_fill_x1
check_placement -verbose

# power grid: Metal1 followpins as wide as the rails, Metal2 straps over the tap columns
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal2}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal2 -width 0.2 -spacing 0.28 -pitch $tap_pitch \
    -offset [expr {$site_width / 2 - 0.1}] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -or_seed 1 -output_drc $out/$design.route_drc.rpt
set violations [detailed_route_num_drvs]
puts "detailed route: $violations violations"

write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
if {$violations != 0} {
    puts stderr "detailed route left $violations violations"
    exit 1
}
