import json

import klayout.db as db
import pytest

NWELL_BOTTOM = 4620


@pytest.mark.parametrize("case, line", [
    ("unknown_keyword.stick", 9),
    ("row_without_colon.stick", 10),
    ("width_not_number.stick", 11),
    ("row_ends_on_gate.stick", 11),
    ("pin_on_power.stick", 16),
])
def test_bad_line_is_named(compile_cell, cases, tmp_path, case, line):
    stick = cases / "stick" / case
    result = compile_cell(stick, "--gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert f"hasp-compile: {stick}:{line}: " in result.stderr
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("case, line, words", [
    ("isolation_not_a_port", 3, "isolation enable EN is not an input port"),
    ("isolation_on_output", 3, "isolation enable Y is not an input port"),
    ("isolation_on_supply", 3, "isolation enable VDD is not an input port"),
    ("isolation_two_pins", 3, "isolation takes the name of one input port"),
    ("isolation_without_pin", 3, "isolation takes the name of one input port"),
    ("isolation_twice", 11, "isolation is given twice"),
    ("isolation_without_data", 9, "an isolation cell needs a data input besides its enable ISO"),
])
def test_bad_isolation_line_is_named(compile_cell, cases, tmp_path, case, line, words):
    stick = cases / "stick" / f"{case}.stick"
    result = compile_cell(stick, "--gds", tmp_path / "out.gds", "--describe", tmp_path / "out.json")
    assert result.returncode == 1
    assert f"hasp-compile: {stick}:{line}: {words}" in result.stderr
    assert not (tmp_path / "out.gds").exists() and not (tmp_path / "out.json").exists()


# One data input beside the enable, and the isolation line ahead of the ports it names
def test_isolation_enable_reaches_the_description(compile_cell, cases, tmp_path):
    description = tmp_path / "tc_isolation.json"
    result = compile_cell(cases / "stick" / "isolation_before_ports.stick", "--describe", description)
    assert result.returncode == 0, result.stderr
    cell = json.loads(description.read_text())
    assert cell["isolation_enable"] == "ISO"
    assert [port["name"] for port in cell["ports"] if port["use"] == "input"] == ["A", "ISO"]


def test_cell_without_isolation_has_no_enable(compile_cell, repo, tmp_path):
    description = tmp_path / "hs_inv_1.json"
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", "--describe", description)
    assert result.returncode == 0, result.stderr
    assert "isolation_enable" not in json.loads(description.read_text())


def test_missing_stick_fails(compile_cell, tmp_path):
    stick = tmp_path / "absent.stick"
    result = compile_cell(stick)
    assert result.returncode == 1
    assert f"{stick}: cannot read the file" in result.stderr


def test_unknown_kit_fails(compile_cell, repo, tmp_path):
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", "--kit", "nokit", "--gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "nokit: no such process kit" in result.stderr


def gate_lengths(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    lengths = {}
    for activ in db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).each():
        row = "nmos" if activ.bbox().top < NWELL_BOTTOM else "pmos"
        gates = (poly & db.Region(activ)).each()
        lengths[row] = sorted(gate.bbox().width() for gate in gates)
    return lengths


def test_inverter_gates_are_drawn_at_the_stick_length(built):
    assert gate_lengths(built["hs_inv_1"]["gds"]) == {"nmos": [130], "pmos": [130]}


# The gate column takes the longer of the two lengths, but each row must keep its own
@pytest.mark.parametrize("case, nmos, pmos", [
    ("long_nmos_gate.stick", 200, 130),
    ("long_pmos_gate.stick", 130, 200),
])
def test_each_row_keeps_its_gate_length(compile_cell, cases, tmp_path, case, nmos, pmos):
    gds = tmp_path / "out.gds"
    result = compile_cell(cases / "stick" / case, "--gds", gds)
    assert result.returncode == 0, result.stderr
    assert gate_lengths(gds) == {"nmos": [nmos], "pmos": [pmos]}


# Notes
def test_notes_reach_the_description_in_order(compile_cell, cases, tmp_path):
    description = tmp_path / "tc_thick_inv.json"
    result = compile_cell(cases / "stick" / "two_notes.stick", "--describe", description)
    assert result.returncode == 0, result.stderr
    assert json.loads(description.read_text())["notes"] == [
        "The input pair is thick oxide, so A may swing to VDDH.",
        "Both gates are drawn at the thick devices' least length.",
    ]


def test_cell_without_notes_has_an_empty_list(compile_cell, repo, tmp_path):
    description = tmp_path / "hs_inv_1.json"
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", "--describe", description)
    assert result.returncode == 0, result.stderr
    assert json.loads(description.read_text())["notes"] == []


def test_note_without_text_is_named(compile_cell, cases, tmp_path):
    stick = cases / "stick" / "note_without_text.stick"
    result = compile_cell(stick, "--gds", tmp_path / "out.gds", "--describe", tmp_path / "out.json")
    assert result.returncode == 1
    assert f"hasp-compile: {stick}:9: note takes a line of text" in result.stderr
    assert not (tmp_path / "out.gds").exists() and not (tmp_path / "out.json").exists()


# The description drops control characters, so a tab must not reach it as the only gap between two words
def test_note_keeps_words_apart_across_a_tab(compile_cell, cases, tmp_path):
    description = tmp_path / "tc_thick_inv.json"
    result = compile_cell(cases / "stick" / "note_with_tab.stick", "--describe", description)
    assert result.returncode == 0, result.stderr
    notes = json.loads(description.read_text())["notes"]
    assert [note.split() for note in notes] == [["The", "input", "pair", "is", "thick", "oxide."]]
