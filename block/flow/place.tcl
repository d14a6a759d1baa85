# Placement, the strap check, fill and the census of row cells
source [file join [file dirname [info script]] common.tcl]

read_step 1_floorplan

# Not timing-driven: the library has no buffer yet, and timing-driven placement stops without
# one (RSZ-0022)
global_placement -density 0.6
detailed_placement
check_strap_footprints
check_placement -verbose

# Fill every gap, under the strap vias too: a fill holds no Metal2, and a gap would leave the
# NWell band open (NW.b between the bands of its neighbours)
foreach blockage [[ord::get_db_block] getBlockages] {
    odb::dbBlockage_destroy $blockage
}
filler_placement {hs_fill_4 hs_fill_2 hs_fill_1}
check_placement -verbose
check_filled
check_census

write_step 2_place
