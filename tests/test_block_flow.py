# The block flow's own checks: strap vias, census, fill, VDDH stripes and tap distance

import os
import re
import shutil
import subprocess

import pytest

from conftest import REPO, apply_patch

BLOCK = REPO / "build" / "block"
ENVIRONMENT = {
    "LEF_DIR": str(REPO / "build" / "views" / "lef"),
    "LIBERTY": str(REPO / "build" / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib"),
    "NETLIST": str(BLOCK / "hs_block.synth.v"),
    "SDC": str(REPO / "block" / "hs_block.sdc"),
}


@pytest.fixture(scope="module")
def block():
    for name in ("1_floorplan.odb", "2_place.odb", "hs_block.odb", "hs_block.synth.v"):
        assert (BLOCK / name).exists(), f"run make first: {BLOCK / name} is built by the block flow"
    return BLOCK


def openroad(script, folder, flow=REPO / "block" / "flow"):
    environment = dict(os.environ, BLOCK_DIR=str(folder), **ENVIRONMENT)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def check(tmp_path, database, body):
    # One check of common.tcl on a database, after the edits in body
    script = tmp_path / "check.tcl"
    script.write_text(f"source {REPO / 'block' / 'flow' / 'common.tcl'}\nread_db {database}\n{body}\nputs CHECKED\n")
    return openroad(script, tmp_path)


def stopped(result, pattern):
    code, output = result
    assert code != 0 and re.search(r"FLOW STOP: " + pattern, output), output


def passed(result):
    code, output = result
    assert code == 0 and "CHECKED" in output, output


def patched_flow(tmp_path, *patches):
    # A copy of the flow with a deliberate test bug or another case, run in its own folder
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "block", copy / "block")
    shutil.copytree(REPO / "template", copy / "template")
    for patch in patches:
        apply_patch(copy, REPO / "tests" / "cases" / "block" / patch)
    run = tmp_path / "run"
    run.mkdir()
    return copy / "block" / "flow", run


# Strap vias

# The VDDH via stack on the lowest strip, where a cell's Metal2 bridge crosses under it
PLACE_UNDER_STRAP = """
set footprint [lindex [lsort -integer -index 1 [lsearch -all -inline -index 4 [strap_footprints] VDDH]] 0]
set site [dbu [template site]]
set left [expr {[lindex $footprint 0] / $site * $site}]
set right [expr {([lindex $footprint 2] + $site - 1) / $site * $site}]
set row [lindex [lmap row [[ord::get_db_block] getRows] {
    if {[[$row getBBox] yMin] > [lindex $footprint 1] || [[$row getBBox] yMax] <= [lindex $footprint 1]} continue
    set row
}] 0]
set y [[$row getBBox] yMin]
"""


def test_cell_under_a_strap_stops_the_flow(block, tmp_path):
    # _3_ is an hs_inv_1, whose Y bridge crosses the strip in Metal2
    prepare = tmp_path / "prepare.tcl"
    prepare.write_text(f"source {REPO / 'block' / 'flow' / 'common.tcl'}\nread_db {block / '1_floorplan.odb'}\n"
                       + PLACE_UNDER_STRAP
                       + "place_inst -name _3_ -origin [list [microns [expr {$left + $site}]] [microns $y]] -orientation [$row getOrient] -status FIRM\n"
                       + f"write_db {tmp_path / '1_floorplan.odb'}\n")
    code, output = openroad(prepare, tmp_path)
    assert code == 0, output
    stopped(openroad(REPO / "block" / "flow" / "place.tcl", tmp_path), r"_3_ \(hs_inv_1\) comes within Mn.b of the VDDH strap via")


@pytest.mark.parametrize("sites, verdict", [(-1, "stop"), (0, "pass")])
def test_cell_beside_a_strap_via(block, tmp_path, sites, verdict):
    # From the first site right of the via with Mn.b around it, the cell clears it, and one site
    # further left it does not
    body = (PLACE_UNDER_STRAP
            + f"place_inst -name _3_ -origin [list [microns [expr {{$right + {sites} * $site}}]] [microns $y]] -orientation [$row getOrient]\n"
            + "check_strap_footprints")
    result = check(tmp_path, block / "2_place.odb", body)
    if verdict == "stop":
        stopped(result, r"_3_ \(hs_inv_1\) comes within Mn.b of the VDDH strap via")
    else:
        passed(result)


def test_straps_on_a_site_boundary(block, tmp_path):
    # A via stack's edge on a site boundary, and an hs_inv_1 that ends there: its Y bridge would
    # be 0.185 um from the stack's Metal2 pad, under Mn.b (0.21 um)
    flow, run = patched_flow(tmp_path, "straps_on_site_boundary.patch")
    code, output = openroad(flow / "floorplan.tcl", run, flow)
    assert code == 0, output
    prepare = run / "prepare.tcl"
    prepare.write_text(f"source {flow / 'common.tcl'}\nread_db {run / '1_floorplan.odb'}\n"
                       + "place_inst -name _3_ -origin {19.68 7.56} -orientation R0 -status FIRM\n"
                       + f"write_db {run / '1_floorplan.odb'}\n")
    code, output = openroad(prepare, run, flow)
    assert code == 0, output
    stopped(openroad(flow / "place.tcl", run, flow), r"_3_ \(hs_inv_1\) comes within Mn.b of the VDDH strap via, 20.91 ")


def test_every_vddh_via_is_kept_clear(block, tmp_path):
    # Each VDDH stack, with Mn.b around it, lies under placement blockages or taps
    body = """
set covers [lmap blockage [[ord::get_db_block] getBlockages] {
    set box [$blockage getBBox]
    list [$box xMin] [$box yMin] [$box xMax] [$box yMax]
}]
lappend covers {*}[instance_boxes hs_tap]
set count 0
foreach footprint [lsort -unique [lsearch -all -inline -index 4 [strap_footprints] VDDH]] {
    if {[subtract_boxes [lrange $footprint 0 3] $covers] ne {}} {
        error "VDDH via stack at [box_microns [lrange $footprint 0 3]] um is not covered"
    }
    incr count
}
puts "covered $count"
"""
    code, output = check(tmp_path, block / "1_floorplan.odb", body)
    assert code == 0 and "CHECKED" in output, output
    # One strap over four rows, each stack as one box
    assert re.search(r"^covered (\d+)$", output, re.M).group(1) == "4", output


def test_taps_and_fill_may_stand_under_a_strap(block, tmp_path):
    passed(check(tmp_path, block / "hs_block.odb", "check_strap_footprints"))


# Census

def test_block_without_hs_fill_2_stops(block, tmp_path):
    body = ("foreach inst [[ord::get_db_block] getInsts] {\n"
            "    if {[[$inst getMaster] getName] eq \"hs_fill_2\"} { odb::dbInst_destroy $inst }\n"
            "}\ncheck_census")
    stopped(check(tmp_path, block / "hs_block.odb", body), "the block has no hs_fill_2")


def test_block_without_a_tap_stops(block, tmp_path):
    body = ("foreach inst [[ord::get_db_block] getInsts] {\n"
            "    if {[[$inst getMaster] getName] eq \"hs_tap\"} { odb::dbInst_destroy $inst }\n"
            "}\ncheck_census")
    stopped(check(tmp_path, block / "hs_block.odb", body), "the block has no hs_tap")


def test_built_block_holds_every_row_cell(block, tmp_path):
    code, output = check(tmp_path, block / "hs_block.odb", "check_census")
    assert code == 0, output
    census = dict(re.findall(r"^census (\S+) +(\d+)$", output, re.M))
    lefs = {path.stem for path in (REPO / "build" / "views" / "lef").glob("hs_*.lef")} - {"hs_site"}
    assert set(census) == lefs


# Fill: an empty gap leaves the NWell band open (NW.b), as in the OpenROAD probe

def test_flow_without_fill_stops(block, tmp_path):
    flow, run = patched_flow(tmp_path, "no_fill.patch")
    shutil.copy(block / "1_floorplan.odb", run)
    stopped(openroad(flow / "place.tcl", run, flow), r"row ROW_\d+: no cell from x = ")


def test_one_empty_site_stops(block, tmp_path):
    body = ("set inst [lindex [lmap inst [[ord::get_db_block] getInsts] {\n"
            "    if {[[$inst getMaster] getName] ne \"hs_fill_1\"} continue\n"
            "    set inst\n"
            "}] end]\nodb::dbInst_destroy $inst\ncheck_filled")
    stopped(check(tmp_path, block / "hs_block.odb", body), r"row ROW_\d+: no cell from x = [\d.]+ to [\d.]+ um")


def test_built_block_is_filled(block, tmp_path):
    passed(check(tmp_path, block / "hs_block.odb", "check_filled"))


# VDDH stripes: one that ends short of a row's end meets a cell's strip end to end (M1.b)

def test_trimmed_stripes_stop_the_flow(block, tmp_path):
    # With one VDDH strap, pdngen removes every VDDH stripe
    flow, run = patched_flow(tmp_path, "trimmed_stripes.patch")
    stopped(openroad(flow / "floorplan.tcl", run, flow), r"row ROW_0: no VDDH stripe covers its strip")


def test_trimmed_stripes_on_a_wide_core_stop_the_flow(block, tmp_path):
    # With two VDDH straps, pdngen trims the stripes back to the straps
    flow, run = patched_flow(tmp_path, "trimmed_stripes.patch", "wide_core.patch")
    code, output = openroad(flow / "floorplan.tcl", run, flow)
    assert "PDN-0213" not in output
    stopped((code, output), r"row ROW_0: no VDDH stripe covers its strip \(y = 10.8 to 11.04 um\) from x = 5.76 to 101.76 um")


RESHAPE_STRIPE = """
set swire [lindex [[[ord::get_db_block] findNet VDDH] getSWires] 0]
foreach box [$swire getWires] {{
    if {{[$box isVia] || [[$box getTechLayer] getName] ne "Metal1"}} continue
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] x0 y0 x1 y1
    set layer [$box getTechLayer]
    set shape [$box getWireShapeType]
    odb::dbSBox_destroy $box
    odb::dbSBox_create $swire $layer [expr {{$x0 + {left}}}] [expr {{$y0 + {shift}}}] [expr {{$x1 + {right}}}] [expr {{$y1 + {shift}}}] $shape
    break
}}
check_vddh_stripes
"""


@pytest.mark.parametrize("left, right, shift", [(0, -5, 0), (5, 0, 0), (0, 0, 5), (0, 0, -5), (0, -140, 0)])
def test_stripe_one_step_off(block, tmp_path, left, right, shift):
    stopped(check(tmp_path, block / "1_floorplan.odb", RESHAPE_STRIPE.format(left=left, right=right, shift=shift)),
            r"row ROW_\d+: no VDDH stripe covers its strip")


def test_stripe_past_the_row_ends_passes(block, tmp_path):
    passed(check(tmp_path, block / "1_floorplan.odb", RESHAPE_STRIPE.format(left=-5, right=5, shift=0)))


# Taps: LU.a allows 20 um from P+ Activ in NWell to an NWell tie

def test_sparse_taps_stop_the_flow(block, tmp_path):
    flow, run = patched_flow(tmp_path, "sparse_taps.patch")
    stopped(openroad(flow / "floorplan.tcl", run, flow), r"the NWell band on the VDD rail at y = [\d.]+ um reaches x = ")


# Band of rows 0 and 1 left with two taps in row 0, at the given sites from the core's left edge.
# LU.a reaches 20 um along the band, 41.7 sites.
MOVE_TAPS = """
set block [ord::get_db_block]
set rows [lsort -integer -index 1 [lmap row [$block getRows] {{list $row [[$row getBBox] yMin]}}]]
set bottom [lindex $rows 0 1]
set top [[[lindex $rows 1 0] getBBox] yMax]
foreach inst [$block getInsts] {{
    set box [$inst getBBox]
    if {{[$box yMin] >= $bottom && [$box yMax] <= $top}} {{ odb::dbInst_destroy $inst }}
}}
set row [lindex $rows 0 0]
set site [dbu [template site]]
set index 0
foreach sites {{{first} {second}}} {{
    set tap [odb::dbInst_create $block [[ord::get_db] findMaster hs_tap] MOVED_TAP_[incr index]]
    $tap setOrient [$row getOrient]
    $tap setLocation [expr {{[[$row getBBox] xMin] + $sites * $site}}] $bottom
    $tap setPlacementStatus FIRM
}}
check_tap_distance
"""

# The core is 110 sites and a tap 2, so the second tap at site 108 ends at the right edge
@pytest.mark.parametrize("first, second, verdict", [
    (41, 108, "pass"),   # 19.68 um from the left edge, 15.6 um to halfway between the taps
    (42, 108, "stop"),   # 20.16 um from the left edge
    (0, 67, "pass"),     # 19.68 um from the right edge
    (0, 66, "stop"),     # 20.16 um from the right edge
    (0, 84, "pass"),     # 19.68 um from either tap, halfway between them
    (0, 85, "pass"),     # 19.92 um from either tap, halfway between them
    (0, 86, "stop"),     # 20.16 um from either tap, halfway between them
])
def test_tap_distance_along_a_band(block, tmp_path, first, second, verdict):
    result = check(tmp_path, block / "1_floorplan.odb", MOVE_TAPS.format(first=first, second=second))
    if verdict == "stop":
        stopped(result, r"the NWell band on the VDD rail at y = 15.12 um")
    else:
        passed(result)


# Antenna ratios after routing

def test_routed_block_meets_the_antenna_rules(block, tmp_path):
    passed(check(tmp_path, block / "hs_block.odb", f"check_antenna_ratios {tmp_path / 'antenna.rpt'}"))


# check_antennas stands in for OpenROAD's with a count given here, to test our reading of it
@pytest.mark.parametrize("count, verdict", [("0", None), ("1", "1 nets break the antenna rules"),
                                            ("3", "3 nets break the antenna rules"), ("many", "check_antennas returned 'many'")])
def test_antenna_count(block, tmp_path, count, verdict):
    result = check(tmp_path, block / "hs_block.odb",
                   f"rename check_antennas {{}}\nproc check_antennas {{args}} {{ return {count} }}\n"
                   f"check_antenna_ratios {tmp_path / 'antenna.rpt'}")
    if verdict:
        stopped(result, verdict)
    else:
        passed(result)
