import re

import pytest
from conftest import corner_header, run_bench, run_ngspice, schematic

TYPICAL = "typ_1p20V_3p30V_25C"
SLOW_HOT = "slow_1p08V_3p00V_125C"
FAST_COLD = "fast_1p32V_3p60V_m40C"
FIGURES = ("lsdn_2_input_ivdd_na", "lsdn_2_input_y_error_pct", "lsdn_2_threshold_v", "lsdn_2_float_ivdd_peak_ua")
CURRENT_LIMIT_NA = 10
Y_LIMIT_PCT = 10


def run_deck(repo, folder, corner, cell, models=True):
    return run_bench("lsdn_input", folder, corner, cell, models)


def figures(output):
    return {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)})\s*=\s*(\S+)", output)}


def ideal(cases, threshold=0.8, sense=1, y_share=1.0, ivdd=0.0, float_peak=0.0, float_at=0.6):
    return (f".param threshold={threshold} sense={sense} y_share={y_share} ivdd={ivdd} float_peak={float_peak} "
            f"float_at={float_at}\n"
            + (cases / "lsdn_input" / "ideal_cell.spice").read_text())


# Figures of an ideal cell, at typ unless named. Y and the current are read with VDD at 1.08 V
# at every corner.

@pytest.mark.parametrize("name, corner, settings, expected", [
    ("correct", TYPICAL, {}, {}),
    ("correct_at_fast_cold", FAST_COLD, {"threshold": 3.5}, {"lsdn_2_threshold_v": 3.5}),
    ("threshold_near_vddh", TYPICAL, {"threshold": 3.2}, {"lsdn_2_threshold_v": 3.2}),
    ("y_past_below", TYPICAL, {"y_share": 1 - 1.01 * Y_LIMIT_PCT / 100}, {"lsdn_2_input_y_error_pct": 10.1}),
    ("y_inside_below", TYPICAL, {"y_share": 1 - 0.99 * Y_LIMIT_PCT / 100}, {"lsdn_2_input_y_error_pct": 9.9}),
    ("y_past_above", TYPICAL, {"y_share": 1 + 1.01 * Y_LIMIT_PCT / 100}, {"lsdn_2_input_y_error_pct": 10.1}),
    ("y_inside_above", TYPICAL, {"y_share": 1 + 0.99 * Y_LIMIT_PCT / 100}, {"lsdn_2_input_y_error_pct": 9.9}),
    ("current_past", TYPICAL, {"ivdd": 1.01 * CURRENT_LIMIT_NA * 1e-9}, {"lsdn_2_input_ivdd_na": 10.1}),
    ("current_inside", TYPICAL, {"ivdd": 0.99 * CURRENT_LIMIT_NA * 1e-9}, {"lsdn_2_input_ivdd_na": 9.9}),
    ("current_past_into_vdd", TYPICAL, {"ivdd": -1.01 * CURRENT_LIMIT_NA * 1e-9}, {"lsdn_2_input_ivdd_na": 10.1}),
    ("current_inside_into_vdd", TYPICAL, {"ivdd": -0.99 * CURRENT_LIMIT_NA * 1e-9}, {"lsdn_2_input_ivdd_na": 9.9}),
])
def test_figures_of_an_ideal_cell(repo, cases, tmp_path, name, corner, settings, expected):
    result = run_deck(repo, tmp_path / name, corner, ideal(cases, **settings), models=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    assert found["lsdn_2_input_ivdd_na"] == pytest.approx(expected.get("lsdn_2_input_ivdd_na", 0), rel=1e-3, abs=1e-6)
    assert found["lsdn_2_input_y_error_pct"] == pytest.approx(expected.get("lsdn_2_input_y_error_pct", 0), rel=1e-3, abs=1e-6)
    # A share of VDD other than 1 moves the crossing by about 1 mV on the ideal cell's 10 mV edge
    assert found["lsdn_2_threshold_v"] == pytest.approx(expected.get("lsdn_2_threshold_v", 0.8), abs=2e-3)
    # The floating copy draws the fixed current too
    assert found["lsdn_2_float_ivdd_peak_ua"] == pytest.approx(1e6 * abs(settings.get("ivdd", 0)), rel=1e-3, abs=1e-9)


# With VDDH off, the floating copy's peak wherever it lies in the sweep, and in either direction

@pytest.mark.parametrize("name, float_peak, float_at", [
    ("peak_low_in_the_sweep", 30e-6, 0.3),
    ("peak_high_in_the_sweep", 30e-6, 3.0),
    ("peak_into_vdd", -30e-6, 0.6),
])
def test_floating_input_peak(repo, cases, tmp_path, name, float_peak, float_at):
    result = run_deck(repo, tmp_path / name, TYPICAL, ideal(cases, float_peak=float_peak, float_at=float_at), models=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["lsdn_2_float_ivdd_peak_ua"] == pytest.approx(30, rel=1e-3)
    assert found["lsdn_2_input_ivdd_na"] == pytest.approx(0, abs=1e-6)


# A threshold that the sweep never crosses rising gives no figure, and the other two stand

@pytest.mark.parametrize("name, settings, y_error", [
    ("inverting", {"sense": -1}, 100),
    ("threshold_past_vddh", {"threshold": 3.4}, 0),
])
def test_no_threshold_without_a_rising_crossing(repo, cases, tmp_path, name, settings, y_error):
    result = run_deck(repo, tmp_path / name, TYPICAL, ideal(cases, **settings), models=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert "lsdn_2_threshold_v" not in found
    assert re.search(r"lsdn_2_threshold_v .*failed", result.stdout + result.stderr)
    assert found["lsdn_2_input_y_error_pct"] == pytest.approx(y_error, abs=1e-6)
    assert found["lsdn_2_input_ivdd_na"] == 0


# Missing or garbled cell

def test_deck_without_the_cell_fails(repo, tmp_path):
    result = run_deck(repo, tmp_path, TYPICAL, "")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_cell_with_a_port_missing_fails(repo, cases, tmp_path):
    cell = ideal(cases).replace(".subckt hs_lsdn_2 A Y VDD VSS VDDH", ".subckt hs_lsdn_2 A Y VDD VSS")
    result = run_deck(repo, tmp_path, TYPICAL, cell, models=False)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# The input inverter in thin oxide. In this run at typ its PMOS leak 60 nA from the VDD well.

def test_thin_input_stage_fails_the_current_limit(repo, cases, tmp_path):
    result = run_deck(repo, tmp_path, TYPICAL, (cases / "lsdn_input" / "thin_input.spice").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["lsdn_2_input_ivdd_na"] > CURRENT_LIMIT_NA
    assert found["lsdn_2_input_y_error_pct"] < Y_LIMIT_PCT


# The committed schematic at the slow hot corner, against its devices' own DC currents and a
# DC run of each stage alone

@pytest.fixture(scope="module")
def schematic_run(repo, tmp_path_factory):
    result = run_deck(repo, tmp_path_factory.mktemp("lsdn_input"), SLOW_HOT, schematic("hs_lsdn_2"))
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    return found


def stage_run(folder, title, circuit, analysis):
    return run_ngspice(folder, f"* {title}\n{corner_header(SLOW_HOT)}{circuit}\n{analysis}\n.end\n")


def test_y_is_at_vdd(schematic_run):
    assert schematic_run["lsdn_2_input_y_error_pct"] < 0.01


def test_current_against_the_off_devices(schematic_run, tmp_path):
    # With A at 3.6 V and VDD at 1.08 V, ab is at VSS and Y at VDD. The four HV PMOS and the two
    # output NMOS are off with VDD across them, and the two output PMOS have it across their gates.
    output = stage_run(tmp_path, "Devices of hs_lsdn_2 with A above VDD", "\n".join([
        "xinput 0 a pmos pmos sg13_hv_pmos w=1.55u l=0.4u m=4",
        "xoutputn nmos 0 0 0 sg13_lv_nmos w=0.74u l=0.13u m=2",
        "xoutputp gate 0 gate gate sg13_lv_pmos w=1.42u l=0.13u m=2",
        "va a 0 3.6", "vpmos pmos 0 1.08", "vnmos nmos 0 1.08", "vgate gate 0 1.08",
    ]), ".control\nop\nprint -i(vpmos)\nprint -i(vnmos)\nprint -i(vgate)\n.endc")
    currents = [float(value) for value in re.findall(r"(?m)^-i\(v\w+\)\s*=\s*(\S+)", output)]
    assert len(currents) == 3, output
    assert schematic_run["lsdn_2_input_ivdd_na"] == pytest.approx(1e9 * sum(currents), rel=0.02)


def test_threshold_against_each_stage_alone(schematic_run, tmp_path):
    # Y crosses VDD/2 where ab crosses the output inverter's own input threshold
    output = stage_run(tmp_path / "output", "hs_lsdn_2 output inverter", "\n".join([
        "xn y ab 0 0 sg13_lv_nmos w=0.74u l=0.13u m=2",
        "xp y ab vdd vdd sg13_lv_pmos w=1.42u l=0.13u m=2",
        "vvdd vdd 0 {vdd}", "vab ab 0 0",
    ]), ".dc vab 0 1.08 0.0002\n.meas dc ab_threshold find v(ab) when v(y)={vdd/2} fall=1")
    ab_threshold = float(re.search(r"(?m)^ab_threshold\s*=\s*(\S+)", output)[1])
    output = stage_run(tmp_path / "input", "hs_lsdn_2 input inverter", "\n".join([
        "xn ab a 0 0 sg13_hv_nmos w=0.3u l=0.45u",
        "xp ab a vdd vdd sg13_hv_pmos w=1.55u l=0.4u m=4",
        "vvdd vdd 0 {vdd}", "va a 0 0",
    ]), f".dc va 0 3.0 0.0005\n.meas dc a_threshold find v(a) when v(ab)={ab_threshold} fall=1")
    a_threshold = float(re.search(r"(?m)^a_threshold\s*=\s*(\S+)", output)[1])
    assert 0 < ab_threshold < 1.08
    assert schematic_run["lsdn_2_threshold_v"] == pytest.approx(a_threshold, rel=0.01)


def crowbar_peak(folder, title, circuit, source, stop):
    output = stage_run(folder, title, circuit, f".dc {source} 0 {stop} 0.001\n.meas dc peak max i(vvdd)\n.meas dc least min i(vvdd)")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(peak|least)\s*=\s*(\S+)", output)}
    assert len(values) == 2, output
    return max(abs(values["peak"]), abs(values["least"]))


def test_floating_input_against_each_stage_alone(schematic_run, tmp_path):
    # With VDDH off and A swept, the input inverter's crowbar flows while A passes its threshold,
    # and the output inverter's while ab passes its own. The whole cell peaks at least at the
    # first and at most at their sum.
    input_peak = crowbar_peak(tmp_path / "input", "hs_lsdn_2 input inverter", "\n".join([
        "xn ab a 0 0 sg13_hv_nmos w=0.3u l=0.45u",
        "xp ab a vdd vdd sg13_hv_pmos w=1.55u l=0.4u m=4",
        "vvdd vdd 0 {vdd}", "va a 0 0",
    ]), "va", "{vddh}")
    output_peak = crowbar_peak(tmp_path / "output", "hs_lsdn_2 output inverter", "\n".join([
        "xn y ab 0 0 sg13_lv_nmos w=0.74u l=0.13u m=2",
        "xp y ab vdd vdd sg13_lv_pmos w=1.42u l=0.13u m=2",
        "vvdd vdd 0 {vdd}", "vab ab 0 0",
    ]), "vab", "{vdd}")
    assert input_peak != output_peak
    peak = schematic_run["lsdn_2_float_ivdd_peak_ua"] * 1e-6
    assert input_peak <= peak <= input_peak + output_peak
