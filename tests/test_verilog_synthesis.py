# Yosys synthesis with the committed Verilog views read in as sources, not as -lib

import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import KIT, REPO, apply_patch

VIEWS = REPO / "views" / "verilog"
TYPICAL = REPO / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib"
KIT_TYPICAL = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
INSTANCES = {
    "down": "hs_lsdn_2",
    "invert": "hs_inv_1",
    "clamp_low": "hs_isolo_1",
    "clamp_high": "hs_isohi_1",
    "up": "hs_lsup_1",
    "tap": "hs_tap",
    "fill_1": "hs_fill_1",
    "fill_2": "hs_fill_2",
    "fill_4": "hs_fill_4",
}


@pytest.fixture(scope="module")
def yosys():
    assert shutil.which("yosys"), "yosys is not on PATH"


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    for path in (TYPICAL, KIT_TYPICAL):
        assert path.exists(), f"{path} is missing"

    # The committed Liberty without dont_use, so that ABC may map logic onto every cell as in
    # the run that crashed
    every_cell = tmp_path_factory.mktemp("liberty") / "every_cell.lib"
    text, count = re.subn(r"^\s*dont_use : true;\n", "", TYPICAL.read_text(), flags=re.M)
    assert count >= 4
    every_cell.write_text(text)
    return {"hasp": TYPICAL, "every cell": every_cell, "kit": KIT_TYPICAL}


def synthesise(folder, views, library, own_logic, flatten):
    netlist = folder / "netlist.json"
    design = REPO / "tests" / "cases" / "views" / "boundary_design.v"
    sources = " ".join(str(path) for path in sorted(views.glob("*.v")))
    script = (
        f"read_verilog {'-DOWN_LOGIC ' if own_logic else ''}{sources} {design}; "
        f"synth{' -flatten' if flatten else ''}; abc -liberty {library}; stat; write_json {netlist}"
    )
    result = subprocess.run(
        ["yosys", "-p", script], capture_output=True, text=True, timeout=300, env={**os.environ, "TMPDIR": "/tmp"}
    )
    return result, netlist


def problems(result, netlist):
    """What keeps the run from having every cell as an instance of a black box."""
    if result.returncode != 0:
        return [f"yosys exited with {result.returncode}: {result.stderr[-2000:]}"]
    modules = json.loads(netlist.read_text())["modules"]
    found = []
    top = modules.get("boundary_design", {}).get("cells", {})
    kept = {name: top[name]["type"] for name in INSTANCES if name in top}
    if kept != INSTANCES:
        found.append(f"instances of the cells: {kept}")
    for cell in sorted(set(INSTANCES.values())):
        module = modules.get(cell)
        if module is None:
            found.append(f"{cell} is not in the netlist")
        elif int(module["attributes"].get("blackbox", "0"), 2) != 1 or module.get("cells"):
            found.append(f"{cell} is not a black box: {sorted(module.get('cells', {}))}")
    return found


# The committed Liberty leaves ABC only hs_inv_1, which it can't map with, so that design has no
# logic of its own
@pytest.mark.parametrize("flatten", [False, True], ids=["hierarchy", "flatten"])
@pytest.mark.parametrize("library, own_logic", [("hasp", False), ("every cell", True), ("kit", True)])
def test_cells_stay_instances(yosys, libraries, tmp_path, library, own_logic, flatten):
    result, netlist = synthesise(tmp_path, VIEWS, libraries[library], own_logic, flatten)
    assert problems(result, netlist) == []
    assert "=== boundary_design ===" in result.stdout


# Deliberate test bug: hs_isolo_1 without its black-box attribute, as the views were when ABC
# mapped its own body onto it
def test_view_without_the_attribute_is_caught(yosys, libraries, cases, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(VIEWS, copy / "views" / "verilog")
    apply_patch(copy, cases / "views" / "isolation_not_blackbox.patch")

    result, netlist = synthesise(tmp_path, copy / "views" / "verilog", libraries["every cell"], True, False)
    found = problems(result, netlist)
    assert found, result.stdout[-2000:]
