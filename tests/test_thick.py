import json

import klayout.db as db
import pytest

from conftest import KIT, REPO

TEMPLATE = json.loads((REPO / "template" / "hs_template.json").read_text())
RULES = json.loads((KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]

ACTIV, POLY, PSD, NWELL, THICK_OXIDE, CONT, METAL1 = (1, 0), (5, 0), (14, 0), (31, 0), (44, 0), (6, 0), (8, 0)


def nm(um):
    return round(um * 1000)


def regions(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    return {layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            for layer in (ACTIV, POLY, PSD, NWELL, THICK_OXIDE, CONT, METAL1)}


def band(shapes):
    return shapes & db.Region(db.Box(-10**6, nm(TEMPLATE["nwell_bottom"]), 10**6, 10**6))


def island(shapes):
    return shapes - band(shapes)


@pytest.fixture(scope="module")
def lsup(compile_cell, tmp_path_factory):
    gds = tmp_path_factory.mktemp("lsup") / "hs_lsup_1.gds"
    result = compile_cell(REPO / "cells" / "hs_lsup_1.stick", "--gds", gds)
    assert result.returncode == 0, result.stderr
    return regions(gds)


def gates(shapes):
    return (shapes[POLY] & shapes[ACTIV]).each()


# Gate length sorts the devices: 0.13 um thin, 0.40 um and more thick
def test_thick_gates_lie_inside_the_oxide_and_thin_gates_outside(lsup):
    oxide = lsup[THICK_OXIDE]
    margin = nm(RULES["TGO_c"])
    thick, thin = 0, 0
    for gate in gates(lsup):
        length = gate.bbox().width()
        if length == 130:
            thin += 1
            assert not (db.Region(gate) & oxide), f"thin gate at {gate.bbox()} under ThickGateOx"
        else:
            thick += 1
            assert length >= nm(RULES["Gat_a4"])
            grown = db.Region(gate).sized(margin)
            assert (grown - oxide).is_empty(), f"thick gate at {gate.bbox()} less than TGO.c inside ThickGateOx"
    assert (thin, thick) == (2, 9)


def test_gate_lengths_follow_the_stick(lsup):
    lengths = sorted(gate.bbox().width() for gate in gates(lsup))
    assert lengths == [130, 130, 400, 450, 450, 450, 450, 450, 450, 2400, 2400]


def test_island_sits_between_its_template_edges_with_its_inset(lsup):
    wells = island(lsup[NWELL])
    assert wells.count() == 1
    box = wells.bbox()
    assert (box.bottom, box.top) == (nm(TEMPLATE["island_bottom"]), nm(TEMPLATE["island_top"]))
    width = lsup[NWELL].bbox().right - nm(0.24)
    assert box.left >= nm(TEMPLATE["side_insets"]["island_NWell"])
    assert box.right <= width - nm(TEMPLATE["side_insets"]["island_NWell"])
    assert nm(TEMPLATE["nwell_bottom"]) - box.top >= nm(RULES["NW_b1"])


def test_island_encloses_its_pmos_and_its_tie_by_nw_c1(lsup):
    wells = island(lsup[NWELL])
    inside = lsup[ACTIV] & wells
    assert not inside.is_empty()
    assert (inside.sized(nm(RULES["NW_c1"])) - wells).is_empty()


def test_island_has_one_n_plus_tie_with_contacts(lsup):
    wells = island(lsup[NWELL])
    ties = (lsup[ACTIV] & wells) - lsup[PSD]
    assert ties.count() == 1
    assert not (lsup[CONT] & ties).is_empty()


def test_island_pmos_carry_psd_and_every_nmos_none(lsup):
    wells = island(lsup[NWELL])
    pmos = (lsup[ACTIV] & wells).interacting(lsup[POLY])
    assert pmos.count() == 2
    assert (pmos - lsup[PSD]).is_empty()
    nmos = (lsup[ACTIV] - wells - band(lsup[ACTIV])).interacting(lsup[POLY])
    assert nmos.count() == 3
    assert (nmos & lsup[PSD]).is_empty()


def test_thick_nmos_start_at_their_own_row(lsup):
    wells = island(lsup[NWELL])
    nmos = (lsup[ACTIV] - wells - band(lsup[ACTIV])).interacting(lsup[POLY])
    bottoms = sorted({shape.bbox().bottom for shape in nmos.each()})
    assert bottoms == [nm(TEMPLATE["nmos_bottom"]), nm(TEMPLATE["hv_nmos_bottom"])]
    assert island(lsup[THICK_OXIDE]).bbox().bottom == nm(TEMPLATE["tgo_bottom_inset"])


def test_thick_pmos_in_the_band_start_at_hv_pmos_bottom(compile_cell, cases, tmp_path):
    gds = tmp_path / "out.gds"
    result = compile_cell(cases / "stick" / "thick_inverter.stick", "--gds", gds)
    assert result.returncode == 0, result.stderr
    shapes = regions(gds)
    pmos = band(shapes[ACTIV])
    assert pmos.bbox().bottom == nm(TEMPLATE["hv_pmos_bottom"])
    oxide = band(shapes[THICK_OXIDE])
    assert oxide.bbox().top == nm(TEMPLATE["height"] - TEMPLATE["tgo_top_inset"])
    assert sorted(gate.bbox().width() for gate in gates(shapes)) == [400, 450]


# A wider gate line that ends just short of a contact pad must not leave a neck under Gat.b
@pytest.mark.parametrize("case", ["mixed_gate_lengths.stick", "thick_inverter.stick"])
def test_gate_lines_of_two_lengths_leave_no_notch(compile_cell, cases, tmp_path, case):
    gds = tmp_path / "out.gds"
    result = compile_cell(cases / "stick" / case, "--gds", gds)
    assert result.returncode == 0, result.stderr
    poly = regions(gds)[POLY]
    assert poly.notch_check(nm(RULES["Gat_b"])).is_empty()
    assert poly.space_check(nm(RULES["Gat_b"])).is_empty()


# Each limit, once just inside and once just past it
@pytest.mark.parametrize("case, message", [
    ("island_latch.stick", None),
    ("island_pmos_too_wide.stick", ":13: island PMOS are at most 0.68 um wide"),
    ("thick_inverter.stick", None),
    ("band_pmos_too_wide.stick", ":12: thick PMOS in the NWell band are at most 1.55 um wide"),
    ("hv_gate_too_short.stick", ":10: l is under the kit's least gate length for sg13_hv_nmos (0.45 um)"),
    ("island_within_latch_up.stick", None),
    ("island_past_latch_up.stick", ":13: island PMOS reach farther than LU.a (20 um) from the island's tie"),
])
def test_thick_rows_hold_their_limits(compile_cell, cases, tmp_path, case, message):
    result = compile_cell(cases / "stick" / case, "--gds", tmp_path / "out.gds")
    if message is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert message in result.stderr


@pytest.mark.parametrize("case, message", [
    ("thin_island_pmos.stick", ":13: irow takes sg13_hv_pmos"),
    ("nrow_with_pmos.stick", ":10: nrow takes an NMOS model"),
    ("contact_in_unknown_group.stick", ":17: no group latches above this line"),
    ("two_rows_below_strip.stick", ":12: a second row below the VDDH strip in group pulldown"),
    ("rows_before_group.stick", ":11: the rows above this line belong to no group"),
    ("empty_group.stick", ":12: group latch has no rows"),
    ("pin_on_supply_strip.stick", ":17: the pin bar comes closer than M1.b to Metal1 of VDD"),
])
def test_bad_group_or_row_is_named(compile_cell, cases, tmp_path, case, message):
    result = compile_cell(cases / "stick" / case, "--gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out.gds").exists()
