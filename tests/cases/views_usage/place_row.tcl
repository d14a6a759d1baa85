# One row of hs_site with every row cell, after the LEF files that LEF_SCRIPT reads
source $::env(LEF_SCRIPT)
read_verilog [file join [file dirname [info script]] one_row.v]
link_design one_row

# 80 sites, room for the 72 that the cells take
initialize_floorplan -site hs_site -die_area {0 0 38.4 7.56} -core_area {0 0 38.4 7.56}
set block [ord::get_db_block]
puts "rows [llength [$block getRows]]"
foreach row [$block getRows] {
    puts "row [[$row getSite] getName] [[$row getBBox] yMin] [$row getSiteCount]"
}

# Every cell starts at the row's left end and detailed placement spreads them
foreach inst [$block getInsts] {
    $inst setLocation 0 0
    $inst setPlacementStatus PLACED
}
detailed_placement
check_placement -verbose
foreach inst [$block getInsts] {
    puts "placed [$inst getName] [[$inst getMaster] getName] [$inst getLocation] [$inst getOrient]"
}
