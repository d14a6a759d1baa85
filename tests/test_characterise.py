import os
import re
import subprocess
import sys

import pytest
from conftest import corner_header, run_ngspice

UNIT_CHECKS = [
    "arcs_not_unate", "arcs_of_and_or", "arcs_of_inverter",
    "energy_edges_negative", "energy_edges_positive",
    "function_bad_constant", "function_constant", "function_garbled", "function_precedence",
    "liberty_missing_arc", "liberty_missing_capacitance",
    "merge_capacitor_after_ends", "merge_capacitor_before_subckt",
    "merge_garbled_capacitor", "merge_parallel_capacitors", "merge_without_ends",
    "measurement_error_line", "measurement_failed_word", "measurement_garbled", "measurement_missing", "measurement_read",
    "worst_leakage_first_larger", "worst_leakage_no_state", "worst_leakage_second_larger",
    "worst_of_first_larger", "worst_of_second_larger", "worst_of_shapes_differ",
    "worst_state_first", "worst_state_last",
]
FAST = "fast_1p32V_3p60V_m40C"


@pytest.fixture(scope="module")
def unit(tools, repo):
    return repo / "build" / "tools" / "hasp-unit"


def test_every_unit_check_is_listed(unit):
    listed = subprocess.run([unit, "--list"], capture_output=True, text=True, check=True).stdout.split()
    assert sorted(listed) == sorted(UNIT_CHECKS)


@pytest.mark.parametrize("check", UNIT_CHECKS)
def test_unit(unit, check):
    result = subprocess.run([unit, check], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted("hs_inv_1")


@pytest.fixture(scope="module")
def characterise(tools, repo, netlist):
    def run(folder, *options, env=None):
        command = [repo / "build" / "tools" / "hasp-char", "--out", folder, "--work", folder / "work", *options,
                   repo / "cells" / "hs_inv_1.stick"]
        return subprocess.run(command, cwd=repo, capture_output=True, text=True, env=env)

    return run


def table(liberty, group):
    text = liberty.read_text()
    match = re.search(group + r" \(\w+\) \{\s*values \( \\\s*\"([^\"]+)\"", text)
    assert match, f"no {group} table in {liberty}"
    return [float(value) for value in match.group(1).split(",")]


# Review row 15: the 50 ps step cap with gear integration against a 0.1 ps step
def test_smallest_point_matches_a_fine_step_run(characterise, tmp_path):
    point = ("--corner", FAST, "--slews", "0.0186", "--loads", "0.001", "--jobs", "2")
    coarse, fine = tmp_path / "coarse", tmp_path / "fine"
    result = characterise(coarse, *point)
    assert result.returncode == 0, result.stderr
    result = characterise(fine, *point, "--max-step", "0.1p", "--print-step", "0.1p")
    assert result.returncode == 0, result.stderr

    for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        ours = table(coarse / f"hasp_{FAST}.lib", group)[0]
        reference = table(fine / f"hasp_{FAST}.lib", group)[0]
        assert ours == pytest.approx(reference, rel=0.02), group


def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"}


@pytest.mark.parametrize("body, message", [
    ("echo 'd1_0 = 1.2e-1x1'\n", "is '1.2e-1x1', not a number"),
    ("echo 'd1_0 = 1e-11'\n", "is missing"),
    ("echo 'Error: measure  d1_0  trig(TRIG) : out of interval'\n", "ngspice reports"),
    ("exit 1\n", "ngspice failed"),
])
def test_bad_simulation_stops_the_run(characterise, tmp_path, body, message):
    env = fake_ngspice(tmp_path / "bin", body)
    result = characterise(tmp_path / "out", "--corner", FAST, "--jobs", "1", env=env)
    assert result.returncode == 1
    assert f"hs_inv_1" in result.stderr and ".sp" in result.stderr and message in result.stderr
    assert not (tmp_path / "out" / f"hasp_{FAST}.lib").exists()


def test_missing_netlist_fails(characterise, tmp_path):
    result = characterise(tmp_path, "--netlists", tmp_path / "nothing")
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr


def test_unknown_kit_fails(characterise, tmp_path):
    result = characterise(tmp_path, "--kit", "nokit")
    assert result.returncode == 1
    assert "nokit: no such process kit" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tc\"\nprocess = \"tt\"\nvdd = 1.2x\n", ":4: expected a number"),
    ("[[corner]]\nname = tc\n", ":2: expected a quoted string"),
    ("kind = \"cells\"\n", "no [[corner]] table"),
])
def test_garbled_corner_file_fails(characterise, tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    result = characterise(tmp_path, "--limits", limits)
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_corner_fails(characterise, tmp_path):
    result = characterise(tmp_path, "--corner", "nocorner")
    assert result.returncode == 1
    assert "no corner named nocorner" in result.stderr


def single_edge_energy(netlist, folder, input_falls):
    # Energy from the supplies over one output edge and the 10 ns after it, less the static power,
    # at 18.6 ps and 23.4 fF with a 1 ps step. The load's C V2 is taken away by the caller.
    start, end = 1e-10, 10.1e-9
    ramp = 0.0186e-9 / 0.6
    before, after = ("1.2", "0") if input_falls else ("0", "1.2")
    deck = f"""* hs_inv_1, one input edge, for the energy hand check
{corner_header("typ_1p20V_3p30V_25C")}.include {netlist}
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16
vdd VDD 0 1.2
vddh VDDH 0 3.3
vss VSS 0 0
vin A 0 pwl(0 {before} {start} {before} {start + ramp} {after})
x0 A Y VDD VSS VDDH hs_inv_1
cl Y 0 23.4f
.tran 0.1p {end} 0 1p
.meas tran qdd INTEG i(vdd) FROM={start} TO={end}
.meas tran qddh INTEG i(vddh) FROM={start} TO={end}
.meas tran idd FIND i(vdd) AT={end}
.meas tran iddh FIND i(vddh) AT={end}
.end
"""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run_ngspice(folder, deck))}
    supplied = -(1.2 * values["qdd"] + 3.3 * values["qddh"])
    static = -(1.2 * values["idd"] + 3.3 * values["iddh"]) * (end - start)
    return (supplied - static) * 1e15


# Rise and fall energy are each checked here, because signoff judges only their sum
def test_energy_of_each_edge_against_a_second_simulation(repo, netlist, tmp_path):
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(repo / "build" / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib")
    power = liberty.power_groups(liberty.cell(library, "hs_inv_1"), "Y", "A")[0]
    rise_power = liberty.table(library, power, "rise_power").at(slew=0.0186, load=0.0234) * 1e3
    fall_power = liberty.table(library, power, "fall_power").at(slew=0.0186, load=0.0234) * 1e3

    rise = single_edge_energy(netlist, tmp_path / "rise", input_falls=True) - 23.4e-15 * 1.2**2 * 1e15
    fall = single_edge_energy(netlist, tmp_path / "fall", input_falls=False)
    assert rise_power == pytest.approx(rise, rel=0.1)
    assert abs(fall_power - fall) < 0.1 * rise
