import os
import re
import subprocess
from bisect import bisect_right

import pytest
from conftest import corner_header, run_ngspice

TYPICAL = "typ_1p20V_3p30V_25C"
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_LIBERTY = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
FIGURES = ("hs_inv_1_rise_ps", "hs_inv_1_fall_ps", "sg13g2_inv_1_rise_ps", "sg13g2_inv_1_fall_ps")


@pytest.fixture(scope="module")
def netlists(repo, extracted, tmp_path_factory):
    own = extracted("hs_inv_1")
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/hasp.toml", "sg13g2_inv_1", "--out", folder / "log", "--to", folder],
                            cwd=repo, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [own.read_text(), (folder / "sg13g2_inv_1.spice").read_text()]


@pytest.fixture(scope="module")
def simulate(repo, netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fo4")
    bench = (repo / "benches" / "fo4.sp").read_text()

    def run(name, extra_cells="", stage_cell=None):
        deck = bench
        for instance, cell in (("xhstage", "hs_inv_1"), ("xkstage", "sg13g2_inv_1")):
            if stage_cell:
                deck, count = re.subn(rf"(?m)^({instance} .*) {cell}$", rf"\1 {stage_cell[cell]}", deck)
                assert count == 1, f"no {instance} line for {cell} in the bench"
        text = f"* fo4 bench, {name}\n" + corner_header(TYPICAL) + "\n".join(netlists) + extra_cells + deck
        output = run_ngspice(folder / name, text)
        values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output))
        missing = [figure for figure in FIGURES if figure not in values]
        assert not missing, f"{name}: no {missing} in\n{output}"
        return {figure: float(values[figure]) for figure in FIGURES}

    return run


def liberty_tables(path, cell):
    text = open(path).read()
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 1)]

    def numbers(words):
        return [float(word) for word in re.findall(r"[-\d.e]+", words)]

    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        block = re.search(rf"{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", body, re.S)
        slews, loads, values = numbers(block[1]), numbers(block[2]), numbers(block[3])
        tables[kind] = (slews, loads, [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))])
    capacitance = float(re.search(r"pin \(A\) \{[^}]*?\bcapacitance : ([\d.e-]+);", body)[1])
    return tables, capacitance


def lookup(table, slew, load):
    slews, loads, values = table

    def place(axis, value):
        i = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return i, (value - axis[i]) / (axis[i + 1] - axis[i])

    i, u = place(slews, slew)
    j, v = place(loads, load)
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    return low + u * (high - low)


def kit_fo4(cell):
    # The kit's own table at a load of four input pins, with the input edge of a stage like itself
    tables, capacitance = liberty_tables(KIT_LIBERTY, cell)
    load, rising, falling = 4 * capacitance, 0.05, 0.05
    for _ in range(20):
        rising, falling = lookup(tables["rise_transition"], falling, load), lookup(tables["fall_transition"], rising, load)
    return {"rise": 1000 * lookup(tables["cell_rise"], falling, load), "fall": 1000 * lookup(tables["cell_fall"], rising, load)}


def test_fo4_figures_at_the_typical_corner(simulate):
    found = simulate("typical")
    for figure, value in found.items():
        assert 10 < value < 500, f"{figure} = {value} is no FO4 delay in ps"


def test_kit_inverter_against_its_liberty(simulate):
    # Second source: the kit's typical Liberty, read at the FO4 point. It was characterised on its
    # own netlist and we simulate the extracted one, which put us 3 % (rise) and 13 % (fall) above it.
    found = simulate("typical")
    expected = kit_fo4("sg13g2_inv_1")
    for edge in ("rise", "fall"):
        assert 0.8 < found[f"sg13g2_inv_1_{edge}_ps"] / expected[edge] < 1.25, (edge, found, expected)


def test_weak_pull_up_slows_the_rising_figure(simulate):
    # Rise and fall of an FO4 chain differ too little to tell the edges apart, so the measured
    # stage alone gets a PMOS a quarter as wide: its rising output must slow, its falling one not.
    weak = ""
    for cell, ports in (("hs_inv_1", "A Y VDD VSS VDDH"), ("sg13g2_inv_1", "Y A VDD VSS")):
        weak += f"\n.subckt {cell}_weak {ports}\nxn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nxp Y A VDD VDD sg13_lv_pmos w=0.37u l=0.13u\n.ends\n"
    normal = simulate("typical")
    slowed = simulate("weak_pull_up", weak, {"hs_inv_1": "hs_inv_1_weak", "sg13g2_inv_1": "sg13g2_inv_1_weak"})
    for cell in ("hs_inv_1", "sg13g2_inv_1"):
        assert slowed[f"{cell}_rise_ps"] > 1.5 * normal[f"{cell}_rise_ps"], (cell, normal, slowed)
        assert slowed[f"{cell}_fall_ps"] < 1.2 * normal[f"{cell}_fall_ps"], (cell, normal, slowed)


def own_fo4(repo):
    # Our typical Liberty at a load of four input pins, with the input edge of a stage like itself
    import sys
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(repo / "views" / "lib" / f"hasp_{TYPICAL}.lib")
    cell = liberty.cell(library, "hs_inv_1")
    arc = liberty.arc(cell, "Y", "A")
    tables = {kind: liberty.table(library, arc, kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    load = 4 * liberty.pin(cell, "A").number("capacitance")
    rising, falling = 0.05, 0.05
    for _ in range(20):
        rising, falling = tables["rise_transition"].interpolate(falling, load), tables["fall_transition"].interpolate(rising, load)
    return {"rise": 1000 * tables["cell_rise"].interpolate(falling, load), "fall": 1000 * tables["cell_fall"].interpolate(rising, load)}


def test_own_inverter_against_its_liberty(repo, simulate):
    # The comparison's delays come from our Liberty, so they are held against the fo4 bench, a
    # second simulation with real gates as the load and a real input edge. The bench lies 8 % (rise)
    # and 11 % (fall) above the ramp-driven tables. Rise and fall of this inverter differ by less
    # than that, so swapped edges pass here and only a factor of two is caught.
    found = simulate("typical")
    expected = own_fo4(repo)
    for edge in ("rise", "fall"):
        assert 0.85 < found[f"hs_inv_1_{edge}_ps"] / expected[edge] < 1.25, (edge, found, expected)
