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
