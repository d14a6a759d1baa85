# Floorplan: rows of hs_site, tracks, power grid, strap blockages, taps and fixed fill
source [file join [file dirname [info script]] common.tcl]

read_views
read_verilog $::env(NETLIST)
link_design $top

# Rows
set site [template site]
set height [template height]
set pitch [template m1_pitch]
set left [expr {$margin_sites * $site}]
set bottom [expr {$margin_rows * $height}]
set right [expr {$left + $core_sites * $site}]
set top_edge [expr {$bottom + $rows * $height}]
initialize_floorplan -site hs_site \
    -die_area [list 0 0 [expr {$right + $left}] [expr {$top_edge + $bottom}]] \
    -core_area [list $left $bottom $right $top_edge]

# Tracks: Metal1 and Metal2 from the template, the rest from the technology LEF
make_tracks Metal1 -x_offset 0 -x_pitch $site -y_offset 0 -y_pitch $pitch
make_tracks Metal2 -x_offset [template m2_offset] -x_pitch $site -y_offset 0 -y_pitch $pitch
foreach layer {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    make_tracks $layer
}

# Power: VDD and VSS on the rails, VDDH on the strips, straps for all three above
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
define_pdn_grid -name grid -voltage_domains CORE -pins $strap_layer
add_pdn_stripe -grid grid -layer Metal1 -width [template rail_width] -followpins -nets {VDD VSS}

# The strip sits vddh_track tracks above VSS, so it lies at that height in R0 rows and as far
# below VDD in the flipped rows above them
set strip [expr {[template vddh_track] * $pitch}]
foreach offset [list $strip [expr {2 * $height - $strip}]] {
    add_pdn_stripe -grid grid -layer Metal1 -width [template vddh_width] -pitch [expr {2 * $height}] \
        -offset $offset -nets {VDDH}
}
add_pdn_stripe -grid grid -layer $strap_layer -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset $strap_offset -nets {VDD VSS VDDH}
add_pdn_connect -grid grid -layers [list Metal1 $strap_layer]

# Without -skip_trim, pdngen removes every VDDH shape when the core has one VDDH strap (PDN-0213)
pdngen -skip_trim
check_vddh_stripes

# Taps. tapcell puts them twice its distance apart in inner rows, offset by the distance from one
# row to the next, and at its distance in the top and bottom rows, so half the template's tap
# pitch keeps every row within that pitch.
tapcell -tapcell_master hs_tap -distance [expr {[template tap_pitch] / 2}]
check_tap_distance

# Keep cells out from under the strap vias. A tap holds no Metal2 and may stay under one, so the
# blockage leaves out the taps' own boxes.
set count 0
foreach footprint [strap_footprints] {
    foreach piece [subtract_boxes [lrange $footprint 0 3] [instance_boxes hs_tap]] {
        odb::dbBlockage_create [ord::get_db_block] {*}$piece
        incr count
    }
}
puts "placement blockages: $count over the strap vias"

# One fixed fill of every width at the left end of the top row, because filler_placement uses a
# width only where a gap needs it and every row cell must stand in the block
set block [ord::get_db_block]
set top_row [lindex [lsort -integer -index 1 [lmap row [$block getRows] {list $row [[$row getBBox] yMin]}]] end 0]
set x [[$top_row getBBox] xMin]
set y [[$top_row getBBox] yMin]
foreach width {1 2 4} {
    set master [[ord::get_db] findMaster hs_fill_$width]
    if {$master eq "NULL"} {
        stop "no LEF for hs_fill_$width"
    }
    set inst [odb::dbInst_create $block $master FILL_FIXED_$width]
    $inst setOrient [$top_row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set x [expr {$x + [$master getWidth]}]
}

# Pins on Metal3 and Metal4 at the die's edges, off Metal2 so that the cells keep it
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 1.68

write_step 1_floorplan
