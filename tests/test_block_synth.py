# The block's choice of mapping and its synthesis with Yosys

import os
import re
import shutil
import subprocess
import sys
import tempfile

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts"))

import liberty  # noqa: E402

TYPICAL_LIB = REPO / "build" / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib"
BOUNDARY = {"down0": "hs_lsdn_2", "down1": "hs_lsdn_2", "clamp_low": "hs_isolo_1", "clamp_high": "hs_isohi_1",
            "up0": "hs_lsup_1", "up1": "hs_lsup_4"}
INVERSIONS = 4


def block_mapping(path):
    return subprocess.run([sys.executable, str(REPO / "scripts" / "block_mapping.py"), str(path)],
                          capture_output=True, text=True)


def synthesise(folder, library, mapping, rtl=REPO / "block" / "rtl" / "hs_block.v", top="hs_block"):
    assert shutil.which("yosys"), "yosys is not on PATH"

    # Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long, as pytest's folders are, so
    # each run gets a short one of its own. A failed abc leaves its folder behind there.
    with tempfile.TemporaryDirectory(prefix="hs_yosys_", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch, LIBERTY=str(library), MAPPING=mapping, RTL=str(rtl), TOP=top,
                           NETLIST=str(folder / f"{top}.synth.v"), REPORT=str(folder / "synth_stat.txt"))
        result = subprocess.run(["yosys", "-q", "-c", str(REPO / "block" / "synth" / "synth.tcl")], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=300)
    return result, folder / f"{top}.synth.v"


def instances(netlist):
    """{instance: cell} of a netlist that Yosys wrote."""
    found = re.findall(r"(?m)^\s*(\S+)\s+\\?(\S+)\s*\(\s*$", netlist.read_text())
    return {name: cell for cell, name in found}


def check_block(netlist, library, core_cells):
    cells = {cell.name for cell in liberty.read(library).groups("cell")}
    mapped = instances(netlist)
    assert set(mapped.values()) <= cells, mapped
    assert {name: mapped.get(name) for name in BOUNDARY} == BOUNDARY
    core = [cell for name, cell in mapped.items() if name not in BOUNDARY]
    assert core and set(core) <= core_cells, mapped
    return core


# Mapping

@pytest.mark.parametrize("case, expected", [
    ("inverter_only", "techmap"),
    ("first_two_input_cell", "techmap"),
    ("inverter_buffer_nand2", "abc"),
    ("boundary_cells_usable", "abc"),
    ("two_input_dont_use", "techmap"),
])
def test_mapping(cases, case, expected):
    result = block_mapping(cases / "block" / f"{case}.lib")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{expected}\n"


def refused(path, message):
    result = block_mapping(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr and message in result.stderr, result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled", "is never closed"),
    ("no_usable_cell", "no usable cell with an input"),
    ("no_direction", "no direction"),
])
def test_mapping_fails(cases, case, message):
    refused(cases / "block" / f"{case}.lib", message)


def test_mapping_fails_on_missing_file(tmp_path):
    refused(tmp_path / "missing.lib", "cannot read")


# Synthesis

def test_techmap_on_typical_liberty(tmp_path):
    assert TYPICAL_LIB.exists(), f"run make first: {TYPICAL_LIB} is the typical Liberty"
    result, netlist = synthesise(tmp_path, TYPICAL_LIB, "techmap")
    assert result.returncode == 0, result.stdout + result.stderr
    assert check_block(netlist, TYPICAL_LIB, {"hs_inv_1"}) == ["hs_inv_1"] * INVERSIONS


def test_abc_with_usable_boundary_cells(cases, tmp_path):
    library = cases / "block" / "boundary_cells_usable.lib"
    result, netlist = synthesise(tmp_path, library, "abc")
    assert result.returncode == 0, result.stdout + result.stderr
    check_block(netlist, library, {"hs_inv_1", "hs_nand2_1"})


def test_first_two_input_cell_synthesises(cases, tmp_path):
    # The library as the block will see it once a first two-input cell is added without a buffer.
    # Whatever mapping block_mapping.py picks must synthesise the block.
    library = cases / "block" / "first_two_input_cell.lib"
    mapping = block_mapping(library).stdout.strip()
    result, netlist = synthesise(tmp_path, library, mapping)
    assert result.returncode == 0, result.stdout + result.stderr
    check_block(netlist, library, {"hs_inv_1", "hs_nand2_1"})


def test_abc_refuses_a_library_without_buffer(cases, tmp_path):
    # Why block_mapping.py waits for a buffer: ABC itself fails on this library
    result, netlist = synthesise(tmp_path, cases / "block" / "first_two_input_cell.lib", "abc")
    assert result.returncode != 0 and "ABC" in result.stdout + result.stderr
    assert not netlist.exists()


def test_abc_with_inverter_buffer_and_nand2(cases, tmp_path):
    library = cases / "block" / "inverter_buffer_nand2.lib"
    assert block_mapping(library).stdout == "abc\n"
    result, netlist = synthesise(tmp_path, library, "abc")
    assert result.returncode == 0, result.stdout + result.stderr
    check_block(netlist, library, {"hs_inv_1", "hs_nand2_1", "hs_buf_2"})


def test_techmap_stops_on_unmapped_cell(cases, tmp_path):
    result, netlist = synthesise(tmp_path, cases / "block" / "inverter_only.lib", "techmap",
                                 rtl=cases / "block" / "and_gate.v", top="and_gate")
    assert result.returncode != 0
    assert "synthesis left internal cells unmapped: $_AND_" in result.stderr, result.stderr
    assert not netlist.exists()
