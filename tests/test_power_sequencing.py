import re

import pytest
from conftest import corner_header, run_bench, run_ngspice, schematic

TYPICAL = "typ_1p20V_3p30V_25C"
SLOW_HOT = "slow_1p08V_3p00V_125C"
FIGURES = ("lsup_1_seq_y_error_pct", "lsup_1_seq_ivddh_peak_ua", "lsup_1_seq_ivddh_settled_pa", "lsup_1_seq_ivddh_vdd_off_ua")


def run_deck(repo, folder, corner, cell):
    return run_bench("power_sequencing", folder, corner, cell)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(lsup_1_seq_\w+)\s*=\s*(\S+)", output)}


def ideal(cases, y_high_share=1.0, y_low_share=0.0, leak_high=1e9, leak_low=1e9, off_current=0.0):
    parameters = (f".param y_high_share={y_high_share} y_low_share={y_low_share} leak_high={leak_high} leak_low={leak_low} "
                  f"off_current={off_current}\n")
    return parameters + (cases / "power_sequencing" / "ideal_cell.spice").read_text()


# Figures of an ideal cell, at VDDH = 3.3 V

@pytest.mark.parametrize("name, settings, expected", [
    ("correct", {}, {"lsup_1_seq_y_error_pct": 0, "lsup_1_seq_ivddh_settled_pa": 3300, "lsup_1_seq_ivddh_peak_ua": 0.0033,
                     "lsup_1_seq_ivddh_vdd_off_ua": 0.0033}),
    ("y_low_at_one", {"y_high_share": 0.89}, {"lsup_1_seq_y_error_pct": 11}),
    ("y_high_at_zero", {"y_low_share": 0.11}, {"lsup_1_seq_y_error_pct": 11}),
    ("y_both_wrong", {"y_high_share": 0.95, "y_low_share": 0.09}, {"lsup_1_seq_y_error_pct": 9}),
    ("leaks_at_one", {"leak_high": 1e8}, {"lsup_1_seq_ivddh_settled_pa": 33000, "lsup_1_seq_ivddh_peak_ua": 0.033}),
    ("leaks_at_zero", {"leak_low": 1e8}, {"lsup_1_seq_ivddh_settled_pa": 33000, "lsup_1_seq_ivddh_peak_ua": 0.033}),
    ("draws_with_vdd_off", {"off_current": 20e-6}, {"lsup_1_seq_ivddh_vdd_off_ua": 20.0033, "lsup_1_seq_ivddh_peak_ua": 20.0033,
                                                     "lsup_1_seq_ivddh_settled_pa": 3300}),
])
def test_figures_of_an_ideal_cell(repo, cases, tmp_path, name, settings, expected):
    result = run_deck(repo, tmp_path / name, TYPICAL, ideal(cases, **settings))
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    for figure, value in expected.items():
        assert found[figure] == pytest.approx(value, rel=1e-3, abs=1e-6), figure


def test_deck_without_the_cell_fails(repo, tmp_path):
    result = run_deck(repo, tmp_path, TYPICAL, "")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# The committed schematic at the slow hot corner, against the devices' own DC currents

@pytest.fixture(scope="module")
def schematic_run(repo, tmp_path_factory):
    result = run_deck(repo, tmp_path_factory.mktemp("power_sequencing"), SLOW_HOT, schematic("hs_lsup_1"))
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == set(FIGURES)
    return found


@pytest.fixture(scope="module")
def device_currents(tmp_path_factory):
    # Off currents at |Vds| = VDDH, the output inverter's largest crowbar current and a latch PMOS
    # in saturation, all with the sizes of the schematic
    output = run_ngspice(tmp_path_factory.mktemp("devices"), f"""* HV device currents of hs_lsup_1
{corner_header(SLOW_HOT)}
xpulldown d1 0 0 0 sg13_hv_nmos w=2.2u l=0.45u
xlatch 0 s2 s2 s2 sg13_hv_pmos w=0.3u l=2.4u
xoutn d3 0 0 0 sg13_hv_nmos w=2.2u l=0.45u
xoutp 0 s4 s4 s4 sg13_hv_pmos w=0.68u l=0.4u
xon 0 0 s5 s5 sg13_hv_pmos w=0.3u l=2.4u
xinvn y g 0 0 sg13_hv_nmos w=0.3u l=0.45u
xinvp y g s6 s6 sg13_hv_pmos w=0.68u l=0.4u
vd1 d1 0 {{vddh}}
vs2 s2 0 {{vddh}}
vd3 d3 0 {{vddh}}
vs4 s4 0 {{vddh}}
vs5 s5 0 {{vddh}}
vs6 s6 0 {{vddh}}
vg g 0 0
.control
op
print -i(vd1)
print -i(vs2)
print -i(vd3)
print -i(vs4)
print -i(vs5)
dc vg 0 3 0.005
let crowbar = -i(vs6)
meas dc crowbar_max max crowbar
.endc
.end
""")
    values = dict(re.findall(r"(?m)^-i\((\w+)\)\s*=\s*(\S+)", output))
    crowbar = re.search(r"(?m)^crowbar_max\s*=\s*(\S+)", output)
    assert crowbar and len(values) == 5, output
    names = {"vd1": "pulldown", "vs2": "latch", "vd3": "output_nmos", "vs4": "output_pmos", "vs5": "latch_on"}
    currents = {names[source]: float(value) for source, value in values.items()}
    currents["crowbar"] = float(crowbar.group(1))
    return currents


def test_y_is_correct_once_both_supplies_are_up(schematic_run):
    assert schematic_run["lsup_1_seq_y_error_pct"] < 1


def test_settled_current_against_the_off_devices(schematic_run, device_currents):
    # A = 0 leaves the pull-down MN1, the latch PMOS MP2 and the output PMOS MP3 off with VDDH
    # across them, A = 1 the pull-down MN2, MP1 and the four fingers of Y's pull-down
    at_zero = device_currents["pulldown"] + device_currents["latch"] + device_currents["output_pmos"]
    at_one = device_currents["pulldown"] + device_currents["latch"] + 4 * device_currents["output_nmos"]
    assert at_zero != at_one
    print(f"settled: {schematic_run['lsup_1_seq_ivddh_settled_pa']:.4g} pA against {1e12 * at_zero:.4g} and {1e12 * at_one:.4g} pA")
    assert schematic_run["lsup_1_seq_ivddh_settled_pa"] == pytest.approx(1e12 * max(at_zero, at_one), rel=0.1)


@pytest.fixture(scope="module")
def quasi_static_peak(tmp_path_factory):
    # The same supply ramps as slow DC sweeps: one supply held at its value while the other goes
    # from 0 up, with A at 0 and at its own VDD. The bench's ramps take 10 us, slow enough for the
    # cell to follow them, so the transient peak must come close to the DC one.
    header = corner_header(SLOW_HOT)
    vdd, vddh = (re.search(rf"(?m)^\.param {name}=(\S+)$", header).group(1) for name in ("vdd", "vddh"))
    output = run_ngspice(tmp_path_factory.mktemp("quasi_static"), f"""* hs_lsup_1 VDDH current over slow supply sweeps
{header}{schematic("hs_lsup_1")}
vvdd vdd 0 0
vvddh vddh 0 0
ea1 a1 0 vdd 0 1
x0 0 y0 vdd 0 vddh0 hs_lsup_1
x1 a1 y1 vdd 0 vddh1 hs_lsup_1
vsense0 vddh vddh0 0
vsense1 vddh vddh1 0
.control
alter vvdd dc={vdd}
dc vvddh 0 {vddh} 0.005
let peak_vdd_first = vecmax(i(vsense0))
let peak_vdd_first_1 = vecmax(i(vsense1))
print peak_vdd_first peak_vdd_first_1
alter vvdd dc=0
alter vvddh dc={vddh}
dc vvdd 0 {vdd} 0.002
let peak_vddh_first = vecmax(i(vsense0))
let peak_vddh_first_1 = vecmax(i(vsense1))
print peak_vddh_first peak_vddh_first_1
.endc
.end
""")
    peaks = [float(value) for value in re.findall(r"(?m)^peak_vddh?_first(?:_1)?\s*=\s*(\S+)", output)]
    assert len(peaks) == 4, output
    return max(peaks)


def test_peak_current_against_slow_sweeps(schematic_run, quasi_static_peak):
    # Y's pull-down follows inb, which is low until VDD is up, so the output stage draws no
    # crowbar current while both supplies ramp from 0 V, and the peak is the latch flipping
    # against a pull-down. The DC sweep starts from whichever state its operating point finds,
    # and a latch that powers up in the other state never flips, so the bench may read less: at
    # slow 125 C 0.94 uA against 2.5 uA in the runs of 2026-12-20. Only the bound is held.
    peak = schematic_run["lsup_1_seq_ivddh_peak_ua"] * 1e-6
    assert 0 < peak <= 1.1 * quasi_static_peak
