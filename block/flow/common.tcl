# Paths, the template and the kit's rules, read by every step of the block flow
package require json

set project [file normalize [file join [file dirname [info script]] .. ..]]
set block_dir [file normalize $::env(BLOCK_DIR)]
set top hs_block
set kit $::env(PDK_ROOT)/ihp-sg13g2

proc read_json {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

set template [read_json [file join $project template hs_template.json]]
set kit_rules [dict get [read_json $kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json] drc_rules]

proc template {key} {
    global template
    if {![dict exists $template $key]} {
        error "template/hs_template.json has no $key"
    }
    return [dict get $template $key]
}

proc kit_rule {name} {
    global kit_rules
    if {![dict exists $kit_rules $name]} {
        error "the kit's sg13g2_tech_default.json has no rule $name"
    }
    return [dict get $kit_rules $name]
}

# Block settings, in sites and rows so that every edge stays on the template's grid
set rows 4
set core_sites 110
set margin_sites 12
set margin_rows 1
set strap_layer TopMetal1
set strap_width 1.8
set strap_spacing 1.8
set strap_pitch 40.32
set strap_offset 8.64
set signal_layers Metal2-Metal4

proc read_views {} {
    global kit
    read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    # The site first, because every cell's LEF names it
    read_lef $::env(LEF_DIR)/hs_site.lef
    foreach lef [lsort [glob $::env(LEF_DIR)/hs_*.lef]] {
        if {[file tail $lef] ne "hs_site.lef"} {
            read_lef $lef
        }
    }
    read_liberty $::env(LIBERTY)
}

proc read_step {name} {
    global block_dir
    read_db [file join $block_dir $name.odb]
    read_liberty $::env(LIBERTY)
}

proc write_step {name} {
    global block_dir
    write_db [file join $block_dir $name.odb]
}

# Units and boxes
proc microns {value} {
    return [expr {double($value) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

proc dbu {microns} {
    return [expr {round($microns * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

proc row_box {row} {
    set box [$row getBBox]
    return [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
}

proc box_microns {box} {
    return [join [lmap value $box {microns $value}] " "]
}

# Instances per cell, and the boxes of one cell's instances
proc instance_counts {} {
    set counts {}
    foreach inst [[ord::get_db_block] getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    return $counts
}

proc instance_boxes {master} {
    set boxes {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] ne $master} continue
        set box [$inst getBBox]
        lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
    return $boxes
}

# Boxes in database units that a cell's Metal2 must keep clear of: every via stack under a strap,
# grown by the Metal2 space (Mn.b). A cell's Metal2 under a stack's pad is shorted to the strap's
# net, and detailed_route does not report it, nor a bridge that ends closer than Mn.b to the pad.
proc strap_footprints {} {
    global strap_layer
    set block [ord::get_db_block]
    set space [dbu [kit_rule Mn_b]]
    set boxes {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} continue
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {![$box isVia]} continue
                set via [expr {[$box getTechVia] ne "NULL" ? [$box getTechVia] : [$box getBlockVia]}]
                if {[[$via getTopLayer] getName] eq $strap_layer} continue
                lappend boxes [list [expr {[$box xMin] - $space}] [expr {[$box yMin] - $space}] \
                    [expr {[$box xMax] + $space}] [expr {[$box yMax] + $space}] [$net getName]]
            }
        }
    }
    return $boxes
}

# Parts of a box left after taking out other boxes, cut in x only: cells stand in whole rows
proc subtract_boxes {box others} {
    set pieces [list $box]
    foreach other $others {
        lassign $other ox0 oy0 ox1 oy1
        set next {}
        foreach piece $pieces {
            lassign $piece x0 y0 x1 y1
            if {$ox1 <= $x0 || $x1 <= $ox0 || $oy1 <= $y0 || $y1 <= $oy0} {
                lappend next $piece
                continue
            }
            if {$x0 < $ox0} {
                lappend next [list $x0 $y0 $ox0 $y1]
            }
            if {$ox1 < $x1} {
                lappend next [list $ox1 $y0 $x1 $y1]
            }
        }
        set pieces $next
    }
    return $pieces
}

proc stop {message} {
    puts stderr "FLOW STOP: $message"
    exit 1
}

source [file join [file dirname [info script]] checks.tcl]
