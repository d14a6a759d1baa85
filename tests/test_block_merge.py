# The block's GDS from the routed DEF and the cells' own layouts

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "block" / "flow"))

import merge  # noqa: E402

BLOCK = REPO / "build" / "block"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
PORTS = {"a_h[0]", "a_h[1]", "b[0]", "b[1]", "iso", "y[0]", "y[1]", "y_h[0]", "y_h[1]", "VDD", "VSS", "VDDH"}


@pytest.fixture(scope="module")
def routed():
    path = BLOCK / "hs_block.def"
    assert path.exists(), f"run make first: {path} is the DEF of the routed block"
    return path


def run_merge(def_path, output, gds=None):
    lefs = [TECH_LEF, *sorted((REPO / "build" / "views" / "lef").glob("*.lef"))]
    gds = gds if gds is not None else sorted((REPO / "build" / "gds").glob("*.gds"))
    command = [sys.executable, str(REPO / "block" / "flow" / "merge.py"), str(def_path), "--map", str(LAYER_MAP),
               "--lef", *map(str, lefs), "--gds", *map(str, gds), "-o", str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def test_every_port_is_labelled_in_the_top_cell(routed, tmp_path):
    output = tmp_path / "hs_block.gds"
    result = run_merge(routed, output)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == ["hs_block"]
    assert merge.unlabelled(layout, "hs_block", sorted(PORTS)) == []
    assert merge.unlabelled(layout, "hs_block", ["no_such_port"]) == ["no_such_port"]


def test_cell_without_gds_fails(routed, tmp_path):
    output = tmp_path / "hs_block.gds"
    result = run_merge(routed, output, gds=[REPO / "build" / "gds" / "hs_inv_1.gds"])
    assert result.returncode != 0 and "no GDS for hs_fill_1" in result.stderr
    assert not output.exists()


def test_def_without_pins_fails(routed, tmp_path):
    text = routed.read_text()
    start, end = text.index("\nPINS "), text.index("END PINS\n") + len("END PINS\n")
    garbled = tmp_path / "no_pins.def"
    garbled.write_text(text[:start + 1] + text[end:])
    output = tmp_path / "hs_block.gds"
    result = run_merge(garbled, output)
    assert result.returncode != 0 and f"{garbled}: no PINS section" in result.stderr
    assert not output.exists()


def test_missing_def_fails(tmp_path):
    result = run_merge(tmp_path / "missing.def", tmp_path / "hs_block.gds")
    assert result.returncode != 0 and "missing.def: no such file" in result.stderr
