import re

import pytest
from conftest import corner_header, run_bench, run_ngspice, schematic

TYPICAL = "typ_1p20V_3p30V_25C"
SLOW_HOT = "slow_1p08V_3p00V_125C"
FIGURES = ("isolo_1_iso_y_error_mv", "isohi_1_iso_y_error_mv", "isolo_1_iso_ivdd_peak_na", "isohi_1_iso_ivdd_peak_na")
Y_LIMIT_MV = 100
CURRENT_LIMIT_NA = 100
KNOBS = {f"{cell}_{knob}": 0 for cell in ("isolo", "isohi") for knob in ("y_at_vss", "y_at_vdd", "i_at_vss", "i_at_vdd", "i_middle")}


def run_deck(repo, folder, corner, cells, models=True):
    return run_bench("isolation", folder, corner, cells, models)


def figures(output):
    return {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)})\s*=\s*(\S+)", output)}


def ideal(cases, **settings):
    knobs = {"isolo_clamp": 1, "isohi_clamp": 1} | KNOBS | settings
    return ".param " + " ".join(f"{name}={value}" for name, value in knobs.items()) + "\n" + (cases / "isolation" / "ideal_cells.spice").read_text()


# Figures of ideal cells at VDD = 1.2 V. Offsets are in volts and currents in amperes, each
# figure reads in mV or nA.

PAST_Y, INSIDE_Y = 1.01 * Y_LIMIT_MV * 1e-3, 0.99 * Y_LIMIT_MV * 1e-3
PAST_I, INSIDE_I = 1.01 * CURRENT_LIMIT_NA * 1e-9, 0.99 * CURRENT_LIMIT_NA * 1e-9


@pytest.mark.parametrize("name, settings, expected", [
    ("clamped", {}, {}),

    # Y, worst at either end of the sweep and on either side of its clamped level
    ("isolo_y_past_at_vss", {"isolo_y_at_vss": PAST_Y, "isolo_y_at_vdd": 0.02}, {"isolo_1_iso_y_error_mv": 101}),
    ("isolo_y_past_at_vdd", {"isolo_y_at_vss": 0.02, "isolo_y_at_vdd": PAST_Y}, {"isolo_1_iso_y_error_mv": 101}),
    ("isolo_y_inside_at_vss", {"isolo_y_at_vss": INSIDE_Y, "isolo_y_at_vdd": 0.02}, {"isolo_1_iso_y_error_mv": 99}),
    ("isolo_y_inside_at_vdd", {"isolo_y_at_vss": 0.02, "isolo_y_at_vdd": INSIDE_Y}, {"isolo_1_iso_y_error_mv": 99}),
    ("isolo_y_past_below_vss", {"isolo_y_at_vss": 0.02, "isolo_y_at_vdd": -PAST_Y}, {"isolo_1_iso_y_error_mv": 101}),
    ("isolo_y_inside_below_vss", {"isolo_y_at_vss": -INSIDE_Y, "isolo_y_at_vdd": 0.02}, {"isolo_1_iso_y_error_mv": 99}),
    ("isohi_y_past_at_vss", {"isohi_y_at_vss": PAST_Y, "isohi_y_at_vdd": 0.02}, {"isohi_1_iso_y_error_mv": 101}),
    ("isohi_y_past_at_vdd", {"isohi_y_at_vss": 0.02, "isohi_y_at_vdd": PAST_Y}, {"isohi_1_iso_y_error_mv": 101}),
    ("isohi_y_inside_at_vss", {"isohi_y_at_vss": INSIDE_Y, "isohi_y_at_vdd": 0.02}, {"isohi_1_iso_y_error_mv": 99}),
    ("isohi_y_inside_at_vdd", {"isohi_y_at_vss": 0.02, "isohi_y_at_vdd": INSIDE_Y}, {"isohi_1_iso_y_error_mv": 99}),
    ("isohi_y_past_above_vdd", {"isohi_y_at_vss": -PAST_Y, "isohi_y_at_vdd": 0.02}, {"isohi_1_iso_y_error_mv": 101}),
    ("isohi_y_inside_above_vdd", {"isohi_y_at_vss": 0.02, "isohi_y_at_vdd": -INSIDE_Y}, {"isohi_1_iso_y_error_mv": 99}),

    # A cell that ignores ISO follows A, so Y is off by VDD at one end of the sweep
    ("isolo_not_clamped", {"isolo_clamp": 0}, {"isolo_1_iso_y_error_mv": 1200}),
    ("isohi_not_clamped", {"isohi_clamp": 0}, {"isohi_1_iso_y_error_mv": 1200}),

    # Current, peaking at either end, in the middle or flowing back into VDD
    ("isolo_current_past_at_vss", {"isolo_i_at_vss": PAST_I, "isolo_i_at_vdd": 20e-9}, {"isolo_1_iso_ivdd_peak_na": 101}),
    ("isolo_current_past_at_vdd", {"isolo_i_at_vss": 20e-9, "isolo_i_at_vdd": PAST_I}, {"isolo_1_iso_ivdd_peak_na": 101}),
    ("isolo_current_inside_at_vss", {"isolo_i_at_vss": INSIDE_I, "isolo_i_at_vdd": 20e-9}, {"isolo_1_iso_ivdd_peak_na": 99}),
    ("isolo_current_inside_at_vdd", {"isolo_i_at_vss": 20e-9, "isolo_i_at_vdd": INSIDE_I}, {"isolo_1_iso_ivdd_peak_na": 99}),
    ("isolo_current_past_in_middle", {"isolo_i_middle": PAST_I}, {"isolo_1_iso_ivdd_peak_na": 101}),
    ("isolo_current_past_into_vdd", {"isolo_i_at_vss": 20e-9, "isolo_i_at_vdd": -PAST_I}, {"isolo_1_iso_ivdd_peak_na": 101}),
    ("isohi_current_past_at_vss", {"isohi_i_at_vss": PAST_I, "isohi_i_at_vdd": 20e-9}, {"isohi_1_iso_ivdd_peak_na": 101}),
    ("isohi_current_past_at_vdd", {"isohi_i_at_vss": 20e-9, "isohi_i_at_vdd": PAST_I}, {"isohi_1_iso_ivdd_peak_na": 101}),
    ("isohi_current_inside_at_vss", {"isohi_i_at_vss": INSIDE_I, "isohi_i_at_vdd": 20e-9}, {"isohi_1_iso_ivdd_peak_na": 99}),
    ("isohi_current_inside_at_vdd", {"isohi_i_at_vss": 20e-9, "isohi_i_at_vdd": INSIDE_I}, {"isohi_1_iso_ivdd_peak_na": 99}),
    ("isohi_current_past_in_middle", {"isohi_i_middle": PAST_I}, {"isohi_1_iso_ivdd_peak_na": 101}),
    ("isohi_current_past_into_vdd", {"isohi_i_at_vss": -PAST_I, "isohi_i_at_vdd": 20e-9}, {"isohi_1_iso_ivdd_peak_na": 101}),

    # Each cell's figures are its own
    ("isolo_worse", {"isolo_y_at_vss": 0.06, "isohi_y_at_vdd": 0.03, "isolo_i_at_vdd": 60e-9, "isohi_i_at_vss": 30e-9},
     {"isolo_1_iso_y_error_mv": 60, "isohi_1_iso_y_error_mv": 30, "isolo_1_iso_ivdd_peak_na": 60, "isohi_1_iso_ivdd_peak_na": 30}),
    ("isohi_worse", {"isolo_y_at_vss": 0.03, "isohi_y_at_vdd": 0.06, "isolo_i_at_vdd": 30e-9, "isohi_i_at_vss": 60e-9},
     {"isolo_1_iso_y_error_mv": 30, "isohi_1_iso_y_error_mv": 60, "isolo_1_iso_ivdd_peak_na": 30, "isohi_1_iso_ivdd_peak_na": 60}),
])
def test_figures_of_ideal_cells(repo, cases, tmp_path, name, settings, expected):
    result = run_deck(repo, tmp_path / name, TYPICAL, ideal(cases, **settings), models=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    for figure in FIGURES:
        assert found[figure] == pytest.approx(expected.get(figure, 0), rel=1e-3, abs=1e-6), figure


# Missing or garbled cells

def test_deck_without_the_cells_fails(repo, tmp_path):
    result = run_deck(repo, tmp_path, TYPICAL, "")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_deck_without_hs_isohi_1_fails(repo, cases, tmp_path):
    cells = re.sub(r"(?ms)^\.subckt hs_isohi_1\b.*?^\.ends hs_isohi_1\n", "", ideal(cases))
    assert ".subckt hs_isohi_1" not in cells
    result = run_deck(repo, tmp_path, TYPICAL, cells, models=False)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_cell_with_a_port_missing_fails(repo, cases, tmp_path):
    cells = ideal(cases).replace(".subckt hs_isolo_1 A ISO Y VDD VSS VDDH", ".subckt hs_isolo_1 A ISO Y VDD VSS")
    result = run_deck(repo, tmp_path, TYPICAL, cells, models=False)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# A plain AND whose A inverter ISO does not gate. This run at typ peaks at 9.9 uA with A near VDD/2.

def test_crowbar_and_fails_the_current_limit(repo, cases, tmp_path):
    cells = (cases / "isolation" / "crowbar_and.spice").read_text() + schematic("hs_isohi_1")
    result = run_deck(repo, tmp_path, TYPICAL, cells)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["isolo_1_iso_ivdd_peak_na"] > CURRENT_LIMIT_NA
    assert found["isolo_1_iso_y_error_mv"] < Y_LIMIT_MV
    assert found["isohi_1_iso_ivdd_peak_na"] < CURRENT_LIMIT_NA


# The committed schematics at the slow hot corner, against their devices' own DC currents

@pytest.fixture(scope="module")
def schematic_run(repo, tmp_path_factory):
    cells = schematic("hs_isolo_1") + schematic("hs_isohi_1")
    result = run_deck(repo, tmp_path_factory.mktemp("isolation"), SLOW_HOT, cells)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    return found


@pytest.fixture(scope="module")
def device_currents(tmp_path_factory):
    # Each cell's devices alone, at the voltages that ISO at VDD gives their terminals, with A at VSS
    # or at VDD. The terminals that the cell ties or pulls to VDD share one source for each cell and
    # level of A. The on devices with VDD across their gate oxide are kept beside the off devices and
    # stacks, because their tunnelling current is about 1 % of the total at 125 C.
    groups = []
    for level, a in (("vss", "0"), ("vdd", "vdd")):
        isolo, isohi = f"isolo_{level}", f"isohi_{level}"
        groups += [
            f"* hs_isolo_1, A at {level}",
            f"xmp0_{isolo} 0 vdd {isolo} {isolo} sg13_lv_pmos w=0.96u l=0.13u",
            f"xmn1_{isolo} {isolo} {a} x_{isolo} 0 sg13_lv_nmos w=1.48u l=0.13u",
            f"xmn2_{isolo} x_{isolo} 0 0 0 sg13_lv_nmos w=1.48u l=0.13u",
            f"xmp1_{isolo} {isolo} 0 {isolo} {isolo} sg13_lv_pmos w=1.42u l=0.13u",
            f"xmp2_{isolo} {isolo} {a} {isolo} {isolo} sg13_lv_pmos w=1.42u l=0.13u",
            f"xmn3_{isolo} 0 {isolo} 0 0 sg13_lv_nmos w=0.74u l=0.13u",
            f"xmp3_{isolo} 0 {isolo} {isolo} {isolo} sg13_lv_pmos w=1.42u l=0.13u",
            f"v{isolo} {isolo} 0 {{vdd}}",
            f"* hs_isohi_1, A at {level}",
            f"xmp0_{isohi} x_{isohi} vdd {isohi} {isohi} sg13_lv_pmos w=1.92u l=0.13u",
            f"xmp1_{isohi} 0 {a} x_{isohi} {isohi} sg13_lv_pmos w=1.92u l=0.13u",
            f"xmn2_{isohi} {isohi} 0 0 0 sg13_lv_nmos w=0.74u l=0.13u",
            f"xmp2_{isohi} {isohi} 0 {isohi} {isohi} sg13_lv_pmos w=1.42u l=0.13u",
            f"v{isohi} {isohi} 0 {{vdd}}",
        ]
    sources = ("visolo_vss", "visolo_vdd", "visohi_vss", "visohi_vdd")
    output = run_ngspice(tmp_path_factory.mktemp("devices"),
                         "* Devices of hs_isolo_1 and hs_isohi_1 with ISO asserted\n" + corner_header(SLOW_HOT)
                         + "vvdd vdd 0 {vdd}\n" + "\n".join(groups)
                         + "\n.control\nop\n" + "".join(f"print -i({source})\n" for source in sources) + ".endc\n.end\n")
    currents = {source[1:]: float(value) for source, value in re.findall(r"(?m)^-i\((\w+)\)\s*=\s*(\S+)", output)}
    assert len(currents) == len(sources), output
    return currents


def test_schematics_hold_their_clamps(schematic_run):
    assert schematic_run["isolo_1_iso_y_error_mv"] < 1
    assert schematic_run["isohi_1_iso_y_error_mv"] < 1


@pytest.mark.parametrize("cell", ["isolo", "isohi"])
def test_peak_current_against_the_devices(schematic_run, device_currents, cell):
    # hs_isolo_1 draws most with A at VDD, where MN1 is on and MN2 alone holds n1 off VSS, and
    # hs_isohi_1 with A at VSS, where MP1 is on and MP0 alone holds n1 off VDD
    at_vss, at_vdd = device_currents[f"{cell}_vss"], device_currents[f"{cell}_vdd"]
    assert abs(at_vss - at_vdd) > 0.1 * max(at_vss, at_vdd)
    assert schematic_run[f"{cell}_1_iso_ivdd_peak_na"] == pytest.approx(1e9 * max(at_vss, at_vdd), rel=0.02)
