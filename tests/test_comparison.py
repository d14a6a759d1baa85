import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import comparison  # noqa: E402
import liberty  # noqa: E402
import verilog_view  # noqa: E402

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
INVERTER = (("hs_inv_1", "sg13g2_inv_1", {"A": "A", "Y": "Y"}),)


@pytest.fixture(scope="module")
def kit():
    return liberty.read(Path(os.environ["PDK_ROOT"]) / KIT_LIB)


# Every document has the isolation section, so each test library of ours gets the two isolation cells
ISOLATION_LIB = "hasp_typ_1p20V_3p30V_25C.lib"


def with_isolation_cells(cases, source, folder):
    cells = (cases / "comparison" / ISOLATION_LIB).read_text()
    cells = cells[cells.index("  cell (") : cells.rindex("}")]
    text = source.read_text()
    path = folder / source.name
    path.write_text(text[: text.rindex("}")] + cells + "}\n")
    return path


@pytest.fixture(scope="module")
def ours_path(cases, tmp_path_factory):
    return with_isolation_cells(cases, cases / "liberty" / "hasp_typ_1p20V_3p30V_25C.lib", tmp_path_factory.mktemp("ours"))


@pytest.fixture(scope="module")
def ours(ours_path):
    return liberty.read(ours_path)


# The header, the shifter and both isolation cells of the sky130 typical Liberty; the older cut holds the shifter only
INSTALLED_LIB = "sky130_fd_sc_hd__tt_025C_1v80_lsbuf_inputiso.lib"
SHIFTER_ONLY_LIB = "sky130_fd_sc_hd__tt_025C_1v80_lsbuf_lh_isowell_tap_1.lib"


@pytest.fixture(scope="module")
def installed(repo):
    return liberty.read(repo / "tests" / "fixtures" / INSTALLED_LIB)


@pytest.fixture(scope="module")
def shifter(cases, tmp_path_factory):
    source = cases / "liberty" / "schematic" / "hasp_typ_1p20V_3p30V_25C.lib"
    return liberty.read(with_isolation_cells(cases, source, tmp_path_factory.mktemp("shifter")))


# FO4 point
def test_fo4_point_of_the_kit_inverter(kit):
    point = comparison.fo4_point(kit, liberty.cell(kit, "sg13g2_inv_1"))
    assert point == (0.0966, 0.0234)
    assert point == (verilog_view.SLEW_NS, verilog_view.LOAD_PF)


@pytest.mark.parametrize("indices", [[0.01, 0.04], [0.04, 0.01]])
def test_nearest_index_when_nearly_equally_near(indices):
    middle = math.sqrt(0.01 * 0.04)
    assert comparison.nearest(indices, middle * (1 + 1e-9)) == 0.04
    assert comparison.nearest(indices, middle * (1 - 1e-9)) == 0.01
    assert comparison.nearest(indices, 0.02) == 0.01


def test_nearest_index_is_on_a_log_scale():
    # 0.029 pF is nearer 0.02 pF on a linear scale and nearer 0.04 pF on a log scale
    assert comparison.nearest([0.02, 0.04], 0.029) == 0.04
    with pytest.raises(comparison.ComparisonError):
        comparison.nearest([0.02, 0.04], 0)


@pytest.mark.parametrize("cell", ["tc_nand_a_larger", "tc_nand_b_larger"])
def test_fo4_load_follows_the_larger_input(cases, cell):
    library = liberty.read(cases / "liberty" / "fo4_point.lib")
    assert comparison.fo4_point(library, liberty.cell(library, cell)) == (0.01, 0.04)


def test_cell_without_arcs_has_no_fo4_point(kit):
    assert comparison.fo4_point(kit, liberty.cell(kit, "sg13g2_tiehi")) is None


# Figures of a pair
def test_ratio_is_ours_over_the_kit(ours, kit, installed):
    rows, point = comparison.compare_pair(ours, kit, "hs_inv_1", "sg13g2_inv_1", INVERTER[0][2])
    assert point == (0.0966, 0.0234)
    figures = {row[0]: row for row in rows}
    assert figures["Area"][2:4] == (10.8864, 5.4432)
    assert comparison.ratio(10.8864, 5.4432) == pytest.approx(2.0)

    _, _, hasp, kit_value, exact = figures["A to Y delay rise"]
    assert (hasp, kit_value, exact) == (0.14255, 0.127379, True)
    assert comparison.ratio(hasp, kit_value) == pytest.approx(1.119101, rel=1e-6)
    assert comparison.ratio(1.0, 0.0) is None

    text = comparison.document(ours, kit, installed, fo4_missing="no bench yet.", counterparts=INVERTER)
    block = text[text.index("   * - A to Y delay rise (ps)") :].splitlines()[:4]
    assert [line.strip() for line in block] == [
        "* - A to Y delay rise (ps)", "- 142.6", "- 127.4", "- 1.12"
    ]


def test_point_off_our_grid_is_interpolated(ours, kit):
    pins = {"A": "A", "Y": "Y"}
    rows, point = comparison.compare_pair(ours, kit, "hs_inv_1", "sg13g2_inv_4", pins)
    assert point[1] not in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert [row[4] for row in rows if "delay" in row[0]] == [False, False]


def test_missing_kit_cell_fails(ours, kit, installed):
    missing = (("hs_inv_1", "nokit_inv_1", {"A": "A", "Y": "Y"}),)
    with pytest.raises(liberty.LibertyError, match="has no cell nokit_inv_1"):
        comparison.document(ours, kit, installed, fo4_missing="no bench yet.", counterparts=missing)


@pytest.mark.parametrize(
    "pins, words",
    [
        ({"A": "A", "Y": "Z"}, "sg13g2_inv_1 has no pin Z"),
        ({"A": "A", "Q": "Y"}, "hs_inv_1 has no pin Q"),
        ({"A": "A"}, "no pin for sg13g2_inv_1/Y"),
    ],
)
def test_missing_pin_fails(ours, kit, pins, words):
    with pytest.raises((liberty.LibertyError, comparison.ComparisonError), match=words):
        comparison.compare_pair(ours, kit, "hs_inv_1", "sg13g2_inv_1", pins)


# Document
def test_every_listed_cell_appears(ours, kit, installed):
    text = comparison.document(ours, kit, installed, fo4_missing="the fo4 bench is not written yet.")
    assert text.startswith(".. Generated by scripts/comparison.py")
    lines = [line.strip() for line in text.splitlines()]
    for our_name, kit_name, _ in comparison.COUNTERPARTS:
        row = lines.index(f"* - {our_name}")
        status = "- compared" if our_name in ("hs_inv_1", "hs_fill_1") else "- not built yet"
        assert lines[row + 1 : row + 3] == [f"- {kit_name}", status]
    flat = " ".join(text.split())
    assert ("HASP cells with no counterpart among the kit's standard cells: hs_tap, hs_isolo_1 and hs_isohi_1. "
            "hs_isolo_1 and hs_isohi_1 are set beside installed sky130 cells in the sections below.") in flat
    assert "sg13g2_fill_1 has no timing arc, so only area and leakage are compared." in text
    row = lines.index("* - hs_lsup_1")
    assert lines[row + 1 : row + 4] == ["- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
                                        "- at most 43 um2, both edges at most 500 ps", "- not built yet"]
    assert "twice the kit's height, so area is the figure to watch" in " ".join(text.split())
    assert "the fo4 bench is not written yet." in text


# Cells without a kit counterpart, from the library and the lists, whatever order they come in
@pytest.mark.parametrize(
    "cells, sentences",
    [
        (["hs_inv_1", "hs_tap", "hs_lsup_1", "hs_isolo_1", "hs_lsdn_2"],
         ["HASP cells with no counterpart among the kit's standard cells: hs_tap, hs_lsup_1, hs_isolo_1 and hs_lsdn_2.",
          "hs_lsup_1 and hs_isolo_1 are set beside installed sky130 cells in the sections below."]),
        (["hs_lsdn_2", "hs_isolo_1", "hs_inv_1"],
         ["HASP cells with no counterpart among the kit's standard cells: hs_lsdn_2 and hs_isolo_1.",
          "hs_isolo_1 is set beside installed sky130 cells in the sections below."]),
        (["hs_tap"], ["HASP cells with no counterpart among the kit's standard cells: hs_tap."]),
        (["hs_inv_1", "hs_fill_1"], []),
    ],
)
def test_cells_without_a_counterpart(cells, sentences):
    listed = {entry[0] for entry in comparison.COUNTERPARTS}
    assert comparison.without_counterpart(cells, listed) == sentences


# The built library: every shifter and isolation cell is listed, so no later section contradicts the list
def test_cells_without_a_counterpart_in_the_built_library(repo):
    library = liberty.read(repo / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib")
    cells = [group.name for group in library.groups("cell")]
    sentences = comparison.without_counterpart(cells, {entry[0] for entry in comparison.COUNTERPARTS})
    for cell in ("hs_tap", "hs_lsup_1", "hs_lsdn_2", "hs_isolo_1", "hs_isohi_1"):
        assert cell in sentences[0]
    assert "hs_lsdn_2" not in sentences[1]


# FO4 bench figures to the digits that the bench repeats, each just either side of a rounding boundary,
# with the ratio of the figures shown
def test_fo4_figures_are_rounded(cases, ours, kit, installed):
    figures = {"fo4.hs_inv_1_rise_ps": 70.05001, "fo4.hs_inv_1_fall_ps": 76.34999,
               "fo4.sg13g2_inv_1_rise_ps": 63.84999, "fo4.sg13g2_inv_1_fall_ps": 68.45001}
    text = comparison.document(ours, kit, installed, fo4=("run", "a made-up run", figures), counterparts=INVERTER)
    lines = [line.strip() for line in text[text.index("FO4 bench") :].splitlines()]
    row = lines.index("- rise")
    assert lines[row + 1 : row + 4] == ["- 70.1", "- 63.8", "- 1.10"]
    row = lines.index("- fall")
    assert lines[row + 1 : row + 4] == ["- 76.3", "- 68.5", "- 1.11"]
    assert "rounded to the 3 significant digits that the bench repeats" in " ".join(text.split())


def test_shifter_reasons_name_no_single_corner():
    reasons = [reason for shifter in comparison.SHIFTERS for reason in shifter.reasons.values()]
    assert reasons
    for reason in reasons:
        assert "sf -40 C" not in reason and "-40 C" not in reason


@pytest.mark.parametrize("name", ["fo4.csv", "fo4.json"])
def test_fo4_results_name_their_run(cases, ours, kit, installed, name):
    path = cases / "views" / name
    run, figures = comparison.read_fo4(path)
    assert run == "signoff run signoff/hasp.toml, bench fo4, corner typ_1p20V_3p30V_25C"
    assert figures["fo4.hs_inv_1_fall_ps"] == 27.25

    text = comparison.document(ours, kit, installed, fo4=(path, run, figures), counterparts=INVERTER)
    assert run in " ".join(text.split())
    lines = [line.strip() for line in text[text.index("FO4 bench") :].splitlines()]
    row = lines.index("- rise")
    assert lines[row + 1 : row + 4] == ["- 31.5", "- 24", "- 1.31"]


@pytest.mark.parametrize(
    "name, words",
    [
        ("fo4_no_run.csv", "no run is named"),
        ("fo4_garbled.csv", "fo4_garbled.csv:6: '24.0 ps' is not a number"),
        ("nokit.csv", "cannot read"),
    ],
)
def test_garbled_fo4_results_fail(cases, name, words):
    with pytest.raises(comparison.ComparisonError, match=words):
        comparison.read_fo4(cases / "views" / name)


def test_missing_fo4_figure_fails(cases, ours, kit, installed):
    path = cases / "views" / "fo4_no_kit_fall.csv"
    run, figures = comparison.read_fo4(path)
    with pytest.raises(comparison.ComparisonError, match="no figure fo4.sg13g2_inv_1_fall_ps"):
        comparison.document(ours, kit, installed, fo4=(path, run, figures), counterparts=INVERTER)


def test_command_line(repo, cases, ours_path, tmp_path):
    output = tmp_path / "comparison.rst"
    arguments = [
        str(ours_path),
        str(Path(os.environ["PDK_ROOT"]) / KIT_LIB),
        "-o", str(output), "--fo4", str(cases / "views" / "fo4.csv"),
        "--shifter-lib", str(repo / "tests" / "fixtures" / INSTALLED_LIB),
    ]
    assert comparison.main(arguments) == 0
    assert output.read_text().splitlines()[0].startswith(".. Generated by scripts/comparison.py")
    with pytest.raises(SystemExit):
        comparison.main(arguments[:3] + [str(output)])


def test_fo4_results_from_a_signoff_run(repo, cases, ours_path, tmp_path):
    # Invented figures in a signoff output folder; the slow corner's must not be taken
    out = tmp_path / "comparison.rst"
    status = comparison.main([str(ours_path), str(Path(os.environ["PDK_ROOT"]) / KIT_LIB), "-o", str(out),
                              "--run", str(cases / "views" / "run_fo4"), "--shifter-lib", str(repo / "tests" / "fixtures" / INSTALLED_LIB)])
    assert status == 0
    text = out.read_text()
    assert "signoff 1.6c run of hasp" in text and "corner typ_1p20V_3p30V_25C" in text
    assert "31.5" in text and "55.5" not in text


def test_signoff_run_without_values_fails(repo, cases, ours_path, tmp_path, capsys):
    out = tmp_path / "comparison.rst"
    status = comparison.main([str(ours_path), str(Path(os.environ["PDK_ROOT"]) / KIT_LIB), "-o", str(out),
                              "--run", str(tmp_path / "nothing"), "--shifter-lib", str(repo / "tests" / "fixtures" / INSTALLED_LIB)])
    assert status == 1
    assert "values.csv" in capsys.readouterr().err
    assert not out.exists()


# Level shifters beside the installed sky130 one
LSUP = comparison.SHIFTERS[0]
# The case Liberty's hs_lsup_1 is the first core, whose fall missed its aim, so it carries a reason
FIRST_CORE = dataclasses.replace(LSUP, reasons={
    **LSUP.reasons, "delay fall": "A falling input waits for the long latch PMOS to pull the inner node up to VDDH."})


def test_shifter_figures_at_the_aim_point(shifter, installed):
    rows = {row[0]: row for row in comparison.shifter_figures(shifter, installed, FIRST_CORE)}
    assert rows["Area"][1:5] == ("um2", 39.9168, 43, 35.0336)
    assert rows["Area"][5] == "met"

    # 96.6 ps and 10 fF lie between the table points of both libraries
    ours = liberty.arc(liberty.cell(shifter, "hs_lsup_1"), "Y", "A")
    theirs = liberty.arc(liberty.cell(installed, LSUP.kit_cell), "X", "A")
    for kind, figure in (("cell_rise", "A to Y delay rise"), ("cell_fall", "A to Y delay fall")):
        assert rows[figure][2] == liberty.table(shifter, ours, kind).interpolate(0.0966, 0.01)
        assert rows[figure][4] == liberty.table(installed, theirs, kind).interpolate(0.0966, 0.01)
    assert rows["A to Y delay rise"][5] == "met"
    assert rows["A to Y delay fall"][5] == "missed: " + FIRST_CORE.reasons["delay fall"]


# The rising edge takes 288.7 ps: an aim at that figure is met, one a hair under it is missed
@pytest.mark.parametrize("under, met", [(0, True), (1e-9, False)])
def test_shifter_delay_just_past_its_aim(shifter, installed, under, met):
    ours = liberty.arc(liberty.cell(shifter, "hs_lsup_1"), "Y", "A")
    rise = liberty.table(shifter, ours, "cell_rise").interpolate(0.0966, 0.01)
    aim = comparison.Shifter(LSUP.cell, LSUP.kit_cell, LSUP.pins, area_um2=43, delay_ns=rise - under,
                             reasons={"delay fall": "the test's reason."})
    if met:
        rows = comparison.shifter_figures(shifter, installed, aim)
        assert [row[5] for row in rows] == ["met", "met", "missed: the test's reason."]
    else:
        with pytest.raises(comparison.ComparisonError, match=r"misses its aim of 288\.7\d* ps for a to y delay rise"):
            comparison.shifter_figures(shifter, installed, aim)


def test_shifter_miss_without_a_reason_fails(shifter, installed):
    silent = comparison.Shifter(LSUP.cell, LSUP.kit_cell, LSUP.pins, area_um2=43, delay_ns=0.5)
    with pytest.raises(comparison.ComparisonError, match="for a to y delay fall .* and comparison.py records no reason"):
        comparison.shifter_figures(shifter, installed, silent)


def test_shifter_section_says_where_the_kit_is_read(ours, kit, shifter, installed):
    text = " ".join(comparison.document(shifter, kit, installed, fo4_missing="no bench yet.", counterparts=(),
                                        shifters=(FIRST_CORE,)).split())
    assert "library sky130_fd_sc_hd__tt_025C_1v80 with operating conditions tt_025C_1v80 (1.8 V, 25 C)" in text
    assert "voltage_map puts LOWLVPWR at 1.8 V and VPWR at 1.8 V" in text and "both supplies at one voltage" in text
    assert "supplies of 1.2 to 2.1 V (its input_voltage_range)" in text
    assert "* - Area (um2) - 39.9168 - at most 43 - met - 35.0336 - 1.14" in text

    # Without hs_lsup_1 in our library there is no section for it
    text = comparison.document(ours, kit, installed, fo4_missing="no bench yet.", counterparts=())
    assert "hs_lsup_1 and sky130" not in text


@pytest.mark.parametrize(
    "edit, words",
    [
        (lambda text: text.replace("input_voltage_range(1.2000000000, 2.1000000000);", ""), "no input_voltage_range"),
        (lambda text: text.replace('voltage_map("LOWLVPWR", 1.8000000000);', ""), "supply LOWLVPWR has no voltage_map"),
        (lambda text: text.replace('voltage_map("VPWR", 1.8000000000);', 'voltage_map("VPWR", "high");'),
         "voltage_map VPWR is not a number"),
    ],
)
def test_garbled_installed_library_fails(repo, tmp_path, edit, words, shifter):
    path = tmp_path / INSTALLED_LIB
    path.write_text(edit((repo / "tests" / "fixtures" / INSTALLED_LIB).read_text()))
    with pytest.raises(liberty.LibertyError, match=words):
        comparison.shifter_conditions(liberty.read(path), LSUP)


def test_missing_installed_library_fails(cases, ours_path, tmp_path, capsys):
    out = tmp_path / "comparison.rst"
    status = comparison.main([str(ours_path), str(Path(os.environ["PDK_ROOT"]) / KIT_LIB),
                              "-o", str(out), "--fo4-missing", "no bench yet.", "--shifter-lib", str(tmp_path / "nokit.lib")])
    assert status == 1
    assert "nokit.lib: cannot read" in capsys.readouterr().err
    assert not out.exists()


# Isolation cells beside the installed sky130 ones
ISOLO, ISOHI = comparison.ISOLATION
FIGURES = ["Area", "A to Y delay rise", "A to Y delay fall", "ISO to Y delay rise", "ISO to Y delay fall"]


@pytest.fixture(scope="module")
def isolation(cases):
    return liberty.read(cases / "comparison" / ISOLATION_LIB)


def edited_isolo(cases, folder, edit):
    """Our isolation test library with hs_isolo_1 edited and hs_isohi_1 as it is."""
    text = (cases / "comparison" / ISOLATION_LIB).read_text()
    isolo, isohi = text.split("  cell (hs_isohi_1)")
    path = folder / ISOLATION_LIB
    path.write_text(edit(isolo) + "  cell (hs_isohi_1)" + isohi)
    return liberty.read(path)


def without_cell(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + text[end:]


# The kit's figures, interpolated in this comment. 96.6 ps lies between sky130's slews 53.13 and 122.47 ps at a share of
# 43.47 / 69.34 = 0.6269. 10 fF lies between its loads 9.203 and 24.298 fF for inputiso0p_1 (share
# 0.797 / 15.095 = 0.0528) and between 9.078 and 23.858 fF for inputiso1p_1 (share 0.922 / 14.780 =
# 0.0624). The load step is taken at both slews, then the slew step between the two results (ps):
#
#                          at 53.13 ps       at 122.47 ps      at 10 fF          at 96.6 ps
#   inputiso0p_1 A rise    157.24  250.15    175.75  268.75    162.15  180.66    173.75
#                A fall    184.53  240.37    216.14  272.03    187.48  219.09    207.30
#            SLEEP rise    227.21  320.07    258.87  351.80    232.11  263.78    251.97
#            SLEEP fall    201.30  257.24    221.42  277.35    204.25  224.37    216.87
#   inputiso1p_1 A rise    132.03  226.65    154.37  248.41    137.93  160.24    151.91
#                A fall    242.28  305.56    269.05  332.51    246.23  273.01    263.01
#            SLEEP rise    133.32  226.62    157.11  250.52    139.14  162.94    154.06
#            SLEEP fall    260.50  324.13    286.46  349.87    264.47  290.42    280.74
#
# The areas are the Liberty's own, 7.5072 and 6.256 um2.
KIT_BY_HAND = {
    ISOLO.kit_cell: (7.5072, 173.75, 207.30, 251.97, 216.87),
    ISOHI.kit_cell: (6.256, 151.91, 263.01, 154.06, 280.74),
}

# Ours, interpolated in this comment. 96.6 ps is one of our slews, so only the load step is taken, from 1 to 23.4 fF at a
# share of 9 / 22.4. hs_isolo_1's A rise goes from 62.0 to 162.8 ps, so 62.0 + 100.8 x 9 / 22.4 =
# 102.5 ps. The other arcs, at 1 and 23.4 fF (ps):
#
#                A rise          A fall          ISO rise        ISO fall
#   hs_isolo_1   62.0  162.8     55.0  122.2     48.0  148.8     30.0   97.2
#   hs_isohi_1   58.0  136.4     71.0  127.0     44.0  122.4     77.0  133.0
#
# All eight figures differ, so a swapped edge or pin shows.
OURS_BY_HAND = {
    "hs_isolo_1": (18.144, 102.5, 82.0, 88.5, 57.0),
    "hs_isohi_1": (21.7728, 89.5, 93.5, 75.5, 99.5),
}


@pytest.mark.parametrize("entry", comparison.ISOLATION, ids=lambda entry: entry.cell)
def test_isolation_figures_by_hand(isolation, installed, entry):
    rows = comparison.isolation_figures(isolation, installed, entry)
    assert [row[0] for row in rows] == FIGURES
    assert [row[1] for row in rows] == ["um2", "ps", "ps", "ps", "ps"]

    area, *delays = KIT_BY_HAND[entry.kit_cell]
    assert rows[0][3] == area
    assert [row[3] * 1000 for row in rows[1:]] == pytest.approx(delays, abs=0.01)

    area, *delays = OURS_BY_HAND[entry.cell]
    assert rows[0][2] == area
    assert [row[2] * 1000 for row in rows[1:]] == pytest.approx(delays, abs=1e-9)


# The rows follow the tables: swapping hs_isolo_1's edges or its arcs' pins swaps its figures
@pytest.mark.parametrize(
    "edit, delays",
    [
        (lambda text: text, (102.5, 82.0, 88.5, 57.0)),
        (lambda text: text.replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise").replace("cell_swap", "cell_fall"),
         (82.0, 102.5, 57.0, 88.5)),
        (lambda text: text.replace('related_pin : "A"', 'related_pin : "SWAP"').replace('related_pin : "ISO"', 'related_pin : "A"')
         .replace('related_pin : "SWAP"', 'related_pin : "ISO"'), (88.5, 57.0, 102.5, 82.0)),
    ],
    ids=["as drawn", "edges swapped", "pins swapped"],
)
def test_isolation_rows_follow_the_tables(cases, installed, tmp_path, edit, delays):
    rows = comparison.isolation_figures(edited_isolo(cases, tmp_path, edit), installed, ISOLO)
    assert [row[2] * 1000 for row in rows[1:]] == pytest.approx(delays, abs=1e-9)
    assert [row[3] * 1000 for row in rows[1:]] == pytest.approx(KIT_BY_HAND[ISOLO.kit_cell][1:], abs=0.01)


def test_isolation_section_in_the_document(repo, ours, kit, installed):
    text = comparison.document(ours, kit, installed, fo4_missing="no bench yet.", counterparts=INVERTER)
    flat = " ".join(text.split())
    assert "an input slew of 96.6 ps and a load of 10 fF" in flat
    assert ("Ours are read at typ_1p20V_3p30V_25C (1.2 V, 25 C) and the kit's at tt_025C_1v80 (1.8 V, 25 C) from "
            f"{repo / 'tests' / 'fixtures' / INSTALLED_LIB}.") in flat
    assert "(sky130_fd_sc_hvl) is not installed under $PDK_ROOT, so hs_lsdn_2 is not set beside" in flat
    assert ("no counterpart among the kit's standard cells: hs_tap, hs_fill_1, hs_isolo_1 and hs_isohi_1. "
            "hs_isolo_1 and hs_isohi_1 are set beside installed sky130 cells") in flat
    assert flat.index("Level shifters") < flat.index("Isolation cells") < flat.index("FO4 bench")

    # 18.144 / 7.5072 = 2.42, 102.5 / 173.75 = 0.59, 82.0 / 207.30 = 0.40, 88.5 / 251.97 = 0.35, 57.0 / 216.87 = 0.26
    start = text.index(f"hs_isolo_1 and {ISOLO.kit_cell}")
    block = [line.strip() for line in text[start : text.index(f"hs_isohi_1 and {ISOHI.kit_cell}")].splitlines()]
    table = block[block.index("* - Figure") :]
    assert table[:20] == [
        "* - Figure", "- hs_isolo_1", f"- {ISOLO.kit_cell}", "- HASP/sky130",
        "* - Area (um2)", "- 18.1440", "- 7.5072", "- 2.42",
        "* - A to Y delay rise (ps)", "- 102.5", "- 173.8", "- 0.59",
        "* - A to Y delay fall (ps)", "- 82.0", "- 207.3", "- 0.40",
        "* - ISO to Y delay rise (ps)", "- 88.5", "- 252.0", "- 0.35",
    ]
    assert table[20:24] == ["* - ISO to Y delay fall (ps)", "- 57.0", "- 216.9", "- 0.26"]
    assert "* - Area (um2) - 21.7728 - 6.2560 - 3.48" in flat


@pytest.mark.parametrize("cell", ["hs_isolo_1", "hs_isohi_1"])
def test_our_library_without_an_isolation_cell_fails(repo, ours_path, kit, installed, tmp_path, capsys, cell):
    path = tmp_path / ours_path.name
    path.write_text(without_cell(ours_path.read_text(), cell))
    words = f"{path}: library hasp_typ_1p20V_3p30V_25C has no cell {cell}"
    with pytest.raises(liberty.LibertyError, match=re.escape(words)):
        comparison.document(liberty.read(path), kit, installed, fo4_missing="no bench yet.")

    out = tmp_path / "comparison.rst"
    status = comparison.main([str(path), str(Path(os.environ["PDK_ROOT"]) / KIT_LIB), "-o", str(out),
                              "--fo4-missing", "no bench yet.", "--shifter-lib", str(repo / "tests" / "fixtures" / INSTALLED_LIB)])
    assert status == 1
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_installed_library_without_the_isolation_cells_fails(repo, ours, kit):
    shifter_only = liberty.read(repo / "tests" / "fixtures" / SHIFTER_ONLY_LIB)
    with pytest.raises(liberty.LibertyError, match=f"has no cell {ISOLO.kit_cell}"):
        comparison.document(ours, kit, shifter_only, fo4_missing="no bench yet.", shifters=(LSUP,))


@pytest.mark.parametrize(
    "side, old, new, words",
    [
        ("ours", '"0.062, 0.1628,', '"0.062, 0.16z8,', "'0.16z8' is not a number"),
        ("ours", "area : 18.144;", "area : 18.144um;", "area is not a number: 18.144um"),
        ("ours", 'related_pin : "ISO";', 'related_pin : "A";', "2 timing groups from A to Y"),
        ("kit", "area : 7.5072000000;", "area : 7.5072.000000;", "area is not a number: 7.5072.000000"),
        ("kit", 'isolation_cell_enable_pin : "true";', "", "pin SLEEP is not marked isolation_cell_enable_pin"),
    ],
)
def test_garbled_isolation_input_fails(repo, cases, isolation, installed, tmp_path, side, old, new, words):
    if side == "ours":
        def edit(text):
            assert old in text
            return text.replace(old, new, 1)

        ours, kit = edited_isolo(cases, tmp_path, edit), installed
    else:
        # The first match is in inputiso0p_1, the cell set beside hs_isolo_1
        text = (repo / "tests" / "fixtures" / INSTALLED_LIB).read_text()
        assert old in text[text.index(f'cell ("{ISOLO.kit_cell}")') : text.index(f'cell ("{ISOHI.kit_cell}")')]
        assert old not in text[: text.index(f'cell ("{ISOLO.kit_cell}")')]
        (tmp_path / INSTALLED_LIB).write_text(text.replace(old, new, 1))
        ours, kit = isolation, liberty.read(tmp_path / INSTALLED_LIB)
    with pytest.raises(liberty.LibertyError, match=re.escape(words)):
        comparison.isolation_figures(ours, kit, ISOLO)


# A pin map the wrong way round is caught by the kit's own markers
def test_isolation_pin_map_the_wrong_way_round_fails(isolation, installed):
    backwards = dataclasses.replace(ISOLO, data=("A", "SLEEP"), enable=("ISO", "A"))
    with pytest.raises(liberty.LibertyError, match="pin SLEEP is not marked isolation_cell_data_pin"):
        comparison.isolation_figures(isolation, installed, backwards)


# Our shifters beside sg13g2_LevelUp, from a results file of the shifter study

def study_results(path, flips=None, drop=None):
    # Every figure the section reads, with made-up values: hs_lsup_1 and hs_lsup_4 extracted, the kit's
    # cell on its schematic. flips gives (corner, value) pairs for hs_lsup_1; drop leaves out one row.
    corners, _ = comparison.study.read_corners()
    stress = [name for name, corner in corners.items() if "stress" in corner.groups]
    rows = ["candidate,corner,figure,value,unit,netlist,run"]
    for cell, kind in (("hs_lsup_1", "extracted"), ("hs_lsup_4", "extracted"), ("sg13g2_LevelUp", "schematic")):
        rows.append(f"{cell},,area,{95.19 if cell == 'sg13g2_LevelUp' else 123.38},um2,schematic,run")
        rows += [f"{cell},typ_1p20V_3p30V_25C,{figure},0.3,ns,{kind},run" for figure in ("rise_delay", "fall_delay")]
        for corner in stress:
            value = dict(flips or {}).get(corner, 0.7) if cell == "hs_lsup_1" else 0.9
            rows.append(f"{cell},{corner},flip_vdd,{value},V,{kind},run")
        rows += [f"{cell},{corner},ivddh_vdd_off,0.0001,uA,{kind},run" for corner in corners]
    rows = [row for row in rows if row != drop]
    path.write_text("# Test case: made-up figures\n# run: of a made-up study\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("flips", [
    (("sf_1p08V_3p60V_m40C", 0.83), ("ss_1p08V_3p60V_m40C", 0.81)),
    (("sf_1p08V_3p60V_m40C", 0.81), ("ss_1p08V_3p60V_m40C", 0.83)),
])
def test_levelup_section_takes_the_worst_flip(tmp_path, flips):
    text = " ".join(" ".join(comparison.levelup_section(study_results(tmp_path / "study.csv", flips))).split())
    worst = max(flips, key=lambda pair: pair[1])
    assert f"hs_lsup_1 - extracted - 123 um2 - 0.300 ns - 0.300 ns - {worst[1]:.2f} V at {worst[0]}" in text
    assert "sg13g2_LevelUp - schematic - 95.2 um2" in text and "in its run of a made-up study" in text


def test_levelup_section_without_a_figure_fails(tmp_path):
    path = study_results(tmp_path / "study.csv", drop="hs_lsup_4,typ_1p20V_3p30V_25C,fall_delay,0.3,ns,extracted,run")
    with pytest.raises(comparison.ComparisonError, match="fall_delay of hs_lsup_4 \\(extracted\\) is missing at typ_1p20V_3p30V_25C"):
        comparison.levelup_section(path)
