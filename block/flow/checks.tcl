# The flow's own checks, each of which stops the flow with the place named

# Stop when a cell with Metal2 comes within Mn.b of a strap via. Taps and fill hold no Metal2,
# so they may.
proc check_strap_footprints {} {
    set footprints [strap_footprints]
    foreach inst [[ord::get_db_block] getInsts] {
        if {![has_metal2 [$inst getMaster]]} continue
        set box [$inst getBBox]
        foreach footprint $footprints {
            lassign $footprint x0 y0 x1 y1 net
            if {[$box xMin] < $x1 && $x0 < [$box xMax] && [$box yMin] < $y1 && $y0 < [$box yMax]} {
                stop "[$inst getName] ([[$inst getMaster] getName]) comes within Mn.b of the $net strap via, [box_microns [lrange $footprint 0 3]] um with Mn.b around it"
            }
        }
    }
}

proc has_metal2 {master} {
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] eq "Metal2"} {
                    return 1
                }
            }
        }
    }
    foreach box [$master getObstructions] {
        if {[$box getTechLayer] ne "NULL" && [[$box getTechLayer] getName] eq "Metal2"} {
            return 1
        }
    }
    return 0
}

# Stop when the block lacks a row cell of our LEF: signoff's routed check only notes a missing
# cell that has no device, such as hs_tap or a fill
proc check_census {} {
    set used [instance_counts]
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            set name [$master getName]
            if {[$master getType] eq "CORE" || [string match "CORE_*" [$master getType]]} {
                if {![dict exists $used $name]} {
                    stop "the block has no $name"
                }
            }
        }
    }
    foreach name [lsort [dict keys $used]] {
        puts [format "census %-12s %d" $name [dict get $used $name]]
    }
}

# Stop when a row's VDDH strip has no Metal1 stripe exactly on it from one core edge to the other.
# A stripe that ends short leaves its end 0.14 um from a cell's strip (M1.b).
proc check_vddh_stripes {} {
    set block [ord::get_db_block]
    set net [$block findNet VDDH]
    if {$net eq "NULL"} {
        stop "the block has no net VDDH"
    }
    set stripes {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal1"} {
                lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }

    set strip [dbu [expr {[template vddh_track] * [template m1_pitch]}]]
    set half [expr {[dbu [template vddh_width]] / 2}]
    foreach row [$block getRows] {
        lassign [row_box $row] x0 y0 x1 y1
        set centre [expr {[$row getOrient] eq "MX" ? $y1 - $strip : $y0 + $strip}]
        set found 0
        foreach stripe $stripes {
            lassign $stripe sx0 sy0 sx1 sy1
            if {$sy0 == $centre - $half && $sy1 == $centre + $half && $sx0 <= $x0 && $sx1 >= $x1} {
                set found 1
            }
        }
        if {!$found} {
            stop "row [$row getName]: no VDDH stripe covers its strip (y = [microns [expr {$centre - $half}]] to [microns [expr {$centre + $half}]] um) from x = [microns $x0] to [microns $x1] um"
        }
    }
}

# Stop when a point of an NWell band lies farther from every tap than LU.a allows. Rows that share
# a VDD rail share their band, and a tap's tie Activ spans the tap's width. The kit's LU.a grows
# each tie inside NWell with square corners, so its reach along the band is the whole 20 um
# whatever the height of the P+ Activ in the band.
proc check_tap_distance {} {
    set block [ord::get_db_block]
    set limit [kit_rule LU_a]
    set reach [dbu $limit]

    set bands {}
    foreach row [$block getRows] {
        lassign [row_box $row] x0 y0 x1 y1
        set rail [expr {[$row getOrient] eq "MX" ? $y0 : $y1}]
        dict lappend bands $rail [list $x0 $y0 $x1 $y1]
    }
    dict for {rail rows} $bands {
        set left [tcl::mathfunc::min {*}[lmap box $rows {lindex $box 0}]]
        set right [tcl::mathfunc::max {*}[lmap box $rows {lindex $box 2}]]
        set taps {}
        foreach box [instance_boxes hs_tap] {
            lassign $box tap0 bottom tap1 top
            foreach row $rows {
                if {$bottom == [lindex $row 1] && $top == [lindex $row 3]} {
                    lappend taps [list $tap0 $tap1]
                }
            }
        }
        if {$taps eq {}} {
            stop "the NWell band on the VDD rail at y = [microns $rail] um has no tap"
        }

        # The farthest point lies at an end of the band or halfway between two taps
        set taps [lsort -integer -index 0 $taps]
        set worst [list [expr {[lindex $taps 0 0] - $left}] $left]
        set reached [lindex $taps 0 1]
        foreach tap [lrange $taps 1 end] {
            lassign $tap tap0 tap1
            if {$tap0 > $reached} {
                set distance [expr {($tap0 - $reached) / 2}]
                if {$distance > [lindex $worst 0]} {
                    set worst [list $distance [expr {$reached + $distance}]]
                }
            }
            set reached [expr {max($reached, $tap1)}]
        }
        if {$right - $reached > [lindex $worst 0]} {
            set worst [list [expr {$right - $reached}] $right]
        }
        lassign $worst distance x
        if {$distance > $reach} {
            stop "the NWell band on the VDD rail at y = [microns $rail] um reaches x = [microns $x] um, [microns $distance] um along the band from the nearest tap, past LU.a ($limit um)"
        }
    }
}

# Stop when a site of a row is empty: a gap leaves the NWell band open between its neighbours (NW.b)
proc check_filled {} {
    set block [ord::get_db_block]
    foreach row [$block getRows] {
        lassign [row_box $row] x0 y0 x1 y1
        set cells {}
        foreach inst [$block getInsts] {
            set box [$inst getBBox]
            if {[$box yMin] == $y0 && [$box yMax] == $y1 && [$box xMax] > $x0 && [$box xMin] < $x1} {
                lappend cells [list [$box xMin] [$box xMax]]
            }
        }
        set reached $x0
        foreach cell [lsort -integer -index 0 $cells] {
            lassign $cell cell0 cell1
            if {$cell0 > $reached} {
                stop "row [$row getName]: no cell from x = [microns $reached] to [microns $cell0] um"
            }
            set reached [expr {max($reached, $cell1)}]
        }
        if {$reached < $x1} {
            stop "row [$row getName]: no cell from x = [microns $reached] to [microns $x1] um"
        }
    }
}

# Stop when a routed net breaks the kit's antenna rules, with our pins' gate and diffusion areas
# from the LEF
proc check_antenna_ratios {report} {
    set nets [check_antennas -report_file $report]
    if {![string is integer -strict $nets]} {
        stop "check_antennas returned '$nets', not a count of nets"
    }
    if {$nets != 0} {
        stop "$nets nets break the antenna rules, listed in [file tail $report]"
    }
}
