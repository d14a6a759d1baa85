# The block's testbench with Icarus Verilog on the RTL and on the routed netlist

import re
import shutil
import subprocess

import pytest

from conftest import REPO, apply_patch

TESTBENCH = REPO / "block" / "tb" / "hs_block_tb.v"
RTL = REPO / "block" / "rtl" / "hs_block.v"
ROUTED = REPO / "build" / "block" / "hs_block.routed.v"
VIEWS = REPO / "build" / "views" / "verilog"
CELLS = ("hs_inv_1", "hs_lsdn_2", "hs_isolo_1", "hs_isohi_1", "hs_lsup_1", "hs_lsup_4", "hs_tap", "hs_fill_1", "hs_fill_2",
         "hs_fill_4")
VECTORS = 2 ** 5
OUTPUTS = 4
FAIL = re.compile(r"FAIL vector iso=([01]) b=([01]{2}) a_h=([01]{2}) output (\S+) expected ([01]) got (\S+)")


@pytest.fixture(scope="module")
def views():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    found = [VIEWS / f"{cell}.v" for cell in CELLS]
    for view in found:
        assert view.exists(), f"run make first: {view} is the cell's generated Verilog view"
    return found


def simulate(folder, design, views, parameters=(), plusargs=()):
    # Without -gspecify, Icarus drops the specify delays of the cell views, and the testbench's
    # settling time would go untested
    program = folder / "hs_block_tb.vvp"
    command = ["iverilog", "-g2012", "-gspecify", *parameters, "-o", str(program), str(TESTBENCH), str(design), *map(str, views)]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run(["vvp", "-N", str(program), *plusargs], capture_output=True, text=True, timeout=120)


def passed(result, vectors=VECTORS):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout + result.stderr
    assert f"PASS hs_block: {vectors * OUTPUTS} output checks over {vectors} vectors\n" in result.stdout


def failures(result):
    assert result.returncode != 0, result.stdout
    assert "PASS" not in result.stdout
    return FAIL.findall(result.stdout)


# Designs that must pass

def test_rtl(views, tmp_path):
    passed(simulate(tmp_path, RTL, views))


def test_routed_netlist(views, tmp_path):
    assert ROUTED.exists(), f"run make first: {ROUTED} is the netlist that place and route writes"
    passed(simulate(tmp_path, ROUTED, views))


def test_vector_list(views, cases, tmp_path):
    passed(simulate(tmp_path, RTL, views, plusargs=[f"+vectors={cases / 'block' / 'vectors.txt'}"]), vectors=4)


def test_unreadable_vector_list(views, cases, tmp_path):
    path = cases / "block" / "garbled_vectors.txt"
    result = simulate(tmp_path, RTL, views, plusargs=[f"+vectors={path}"])
    assert failures(result) == []
    assert f"{path}:3: '0110x' is not a vector of 5 bits" in result.stdout


def test_delays_are_simulated(views, tmp_path):
    # y settles within 0.36 ns through hs_lsdn_2 and hs_inv_1, and y_h takes at least 0.9 ns through
    # the isolation cells and hs_lsup_1 as well, so a 0.6 ns wait must catch y_h alone
    assert ROUTED.exists(), f"run make first: {ROUTED} is the netlist that place and route writes"
    found = failures(simulate(tmp_path, ROUTED, views, parameters=["-Phs_block_tb.SETTLE=0.6"]))
    assert found and {output for *_, output, _, _ in found} <= {"y_h[0]", "y_h[1]"}, found


# Deliberate test bugs, each in a patched copy of the RTL

@pytest.mark.parametrize("patch, outputs, isolated_only, got", [
    ("swapped_clamps", {"y_h[0]", "y_h[1]"}, True, {"0", "1"}),
    ("floating_output", {"y_h[1]"}, False, {"z"}),
    ("contending_drivers", {"y[0]"}, False, {"x"}),
])
def test_planted_bug_is_caught(views, cases, tmp_path, patch, outputs, isolated_only, got):
    copy = tmp_path / "copy"
    (copy / "block" / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "block" / "rtl")
    apply_patch(copy, cases / "block" / f"{patch}.patch")

    result = simulate(tmp_path, copy / "block" / "rtl" / "hs_block.v", views)
    found = failures(result)
    assert {output for *_, output, _, _ in found} == outputs
    assert {value for *_, value in found} == got
    vectors = {(iso, b, a_h) for iso, b, a_h, *_ in found}
    assert len(vectors) == (VECTORS // 2 if isolated_only else VECTORS)
    if isolated_only:
        assert {iso for iso, *_ in vectors} == {"1"}
    assert f"FAIL hs_block: {len(found)} of {VECTORS * OUTPUTS} output checks over {VECTORS} vectors" in result.stdout
