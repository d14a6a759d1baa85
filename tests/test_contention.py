import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import figures, run_ngspice, schematic

STRESS_LIMITS = "signoff/hasp_stress.limits.toml"
COLD_SF = "sf_1p08V_3p60V_m40C"
CORNER_VDD, CORNER_VDDH = 1.08, 3.6


@pytest.fixture(scope="module")
def contention(tools, repo):
    build = subprocess.run(["cmake", "--build", repo / "build" / "tools", "--target", "hasp-contention"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return repo / "build" / "tools" / "hasp-contention"


def from_table(contention, path):
    return subprocess.run([contention, "--table", path], capture_output=True, text=True)


# Search on written tables

@pytest.mark.parametrize("case, vdd, delay, reason", [
    ("normal", 1.05, 140, "rising switch at 1.04 V: the latch did not switch"),
    ("normal_ascending", 1.05, 140, "rising switch at 1.04 V: the latch did not switch"),
    ("slower_fall", 1.05, 140, "rising switch at 1.04 V"),
    ("fails_at_lower_end", 1.03, 20, "switch at 1.02 V"),
    ("rise_fails_first", 1.06, 20, "down to 1.06 V; rising switch at 1.05 V"),
    ("fall_fails_first", 1.06, 20, "down to 1.06 V; falling switch at 1.05 V"),
    ("passes_again", 1.06, 20, "rising switch at 1.05 V"),
    ("unsettled", 1.06, 20, "rising switch at 1.05 V: not settled at the end of the wait (a change of 0.011 V"),
    ("unsettled_out", 1.06, 20, "falling switch at 1.05 V: not settled at the end of the wait (a change of 0.02 V"),
    ("settled", 1.05, 150, "switch at 1.04 V"),
    ("high_just_outside", 1.06, 20, "rising switch at 1.05 V: the latch did not switch within the wait (Y 3.23 V"),
    ("high_just_inside", 1.05, 150, "switch at 1.04 V"),
    ("low_just_outside", 1.06, 20, "falling switch at 1.05 V: the latch did not switch within the wait (Y 0.37 V"),
    ("low_just_inside", 1.05, 150, "switch at 1.04 V"),
    ("state_not_held", 1.06, 20, "rising switch at 1.05 V: the state before the edge is not the one it must flip (Y 3.6 V"),
    ("state_just_lost", 1.06, 20, "rising switch at 1.05 V: the state before the edge is not the one it must flip"),
    ("state_just_held", 1.05, 150, "switch at 1.04 V"),
])
def test_flip_from_table(contention, cases, case, vdd, delay, reason):
    result = from_table(contention, cases / "contention" / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lsup_1_flip_vdd": pytest.approx(vdd), "lsup_1_flip_ns": pytest.approx(delay)}
    assert reason in result.stderr


@pytest.mark.parametrize("case, message", [
    ("first_step_fails", "corner sf_1p08V_3p60V_m40C: the cell does not switch at the corner's own VDD: rising switch at 1.08 V"),
    ("switches_at_lower_end", "still switches at the sweep's lower end 1.02 V"),
    ("stops_short", "the sweep stops at 1.05 V with no failing step"),
    ("garbled", "garbled.txt:11: 'O' is not a number"),
    ("missing_delay", "missing_delay.txt:10: expected VDD, edge, nine node voltages and the delay"),
    ("missing_fall", "step 1.07 V has no fall switch"),
    ("gap", "no step at 1.06 V"),
    ("no_first_step", "no step at 1.08 V"),
    ("off_grid", "1.055 V is not a whole number of steps below 1.08 V"),
    ("unknown_edge", "unknown_edge.txt:8: edge 'up' is neither rise nor fall"),
    ("twice", "two rise switches at 1.07 V"),
    ("no_vddh", "no_vddh.txt: no vddh line"),
    ("no_switches", "no_switches.txt: no switches"),
])
def test_bad_sweep_fails(contention, cases, case, message):
    result = from_table(contention, cases / "contention" / f"{case}.txt")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_table_fails(contention, tmp_path):
    result = from_table(contention, tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read the file" in result.stderr


# Simulation

def schematic_file(folder, edits=()):
    # The committed schematic as signoff hands it to a bench, with the given edits
    text = schematic("hs_lsup_1")
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "hs_lsup_1.spice"
    path.write_text(text)
    return path


def sweep(contention, repo, netlist, folder, *options):
    command = [contention, "--limits", repo / STRESS_LIMITS, "--corner", COLD_SF, "--netlist", netlist, "--dir", folder, *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_sweep_needs_the_signoff_environment(contention, tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([contention, "--dir", tmp_path], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "is not set" in result.stderr


def test_unknown_kit_fails(contention, repo, tmp_path):
    netlist = schematic_file(tmp_path / "cell")
    result = sweep(contention, repo, netlist, tmp_path / "run", "--kit", "nokit")
    assert result.returncode == 1
    assert "no such process kit" in result.stderr


def test_missing_netlist_fails(contention, repo, tmp_path):
    result = sweep(contention, repo, tmp_path / "absent.spice", tmp_path / "run")
    assert result.returncode == 1
    assert "no such netlist" in result.stderr


def test_failed_simulation_fails(contention, repo, cases, tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(cases / "contention" / "header_without_models.spice"),
                       SIGNOFF_NETLIST=str(schematic_file(tmp_path / "cell")), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER=COLD_SF, SIGNOFF_VDD=str(CORNER_VDD), SIGNOFF_VDDH=str(CORNER_VDDH))
    result = subprocess.run([contention, "--steps-per-run", "2"], cwd=repo, capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "ngspice" in result.stderr and COLD_SF in result.stderr
    assert result.stdout == ""


def test_swapped_inputs_fail_the_state_check(contention, repo, tmp_path):
    # With in and inb swapped the cell inverts, so Y is already high before the rising edge
    netlist = schematic_file(tmp_path / "cell", [("MN1 outb A ", "MN1 outb inb "), ("MN2 out inb ", "MN2 out A ")])
    result = sweep(contention, repo, netlist, tmp_path / "run", "--steps-per-run", "2")
    assert result.returncode == 1
    assert f"corner {COLD_SF}: the cell does not switch at the corner's own VDD: rising switch at 1.08 V: the state before" in result.stderr
    assert result.stdout == ""


def test_strong_pull_up_fails_at_the_corner_vdd(contention, repo, tmp_path):
    # Wide, short latch PMOS that the pull-downs cannot overcome even at the corner's VDD
    netlist = schematic_file(tmp_path / "cell", [("MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=2.4u", "MP1 outb out VDDH VDDH sg13_hv_pmos W=3u L=0.4u"),
                                                  ("MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=2.4u", "MP2 out outb VDDH VDDH sg13_hv_pmos W=3u L=0.4u")])
    result = sweep(contention, repo, netlist, tmp_path / "run", "--steps-per-run", "2")
    assert result.returncode == 1
    assert f"corner {COLD_SF}: the cell does not switch at the corner's own VDD" in result.stderr
    assert "did not switch within the wait" in result.stderr
    assert result.stdout == ""


@pytest.fixture(scope="module")
def cold_sweep(contention, repo, tmp_path_factory):
    folder = tmp_path_factory.mktemp("contention")
    netlist = schematic_file(folder / "cell")
    result = sweep(contention, repo, netlist, folder / "run", "--jobs", "2")
    assert result.returncode == 0, result.stderr
    return folder, netlist, figures(result.stdout)


def test_sweep_prints_both_figures(cold_sweep):
    _, _, found = cold_sweep
    assert set(found) == {"lsup_1_flip_vdd", "lsup_1_flip_ns"}
    assert 0.3 < found["lsup_1_flip_vdd"] < CORNER_VDD
    assert 0 < found["lsup_1_flip_ns"] < 500


def test_kept_sweep_starts_at_the_corner_and_gives_the_same_figures(contention, cold_sweep):
    folder, _, found = cold_sweep
    kept = folder / "run" / "contention.txt"
    lines = kept.read_text().splitlines()
    assert lines[0].startswith("# Generated by hasp-contention")
    steps = [float(line.split()[0]) for line in lines if re.match(r"\d", line)]
    assert steps[:4] == [CORNER_VDD, CORNER_VDD, CORNER_VDD - 0.01, CORNER_VDD - 0.01]
    assert figures(from_table(contention, kept).stdout) == found


def second_simulation(folder, header, netlist, vdd, wait_ns=500):
    # Each stored state is set with .ic at the step's own VDD rather than at full VDD, and the time
    # step is capped at 50 ps. Both instances see their edge at 100 ns.
    end = 100 + wait_ns
    deck = f"""* hs_lsup_1 switching both ways at VDD = {vdd} V, state from .ic
.include {header}
.include {netlist}
vvdd vdd 0 {vdd}
vvddh vddh 0 {CORNER_VDDH}
vrise arise 0 pwl(0 0 100n 0 100.1n {vdd})
vfall afall 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xrise arise yrise vdd 0 vddh hs_lsup_1
xfall afall yfall vdd 0 vddh hs_lsup_1
.ic v(xrise.out)=0 v(xrise.outb)={CORNER_VDDH} v(yrise)=0 v(xfall.out)={CORNER_VDDH} v(xfall.outb)=0 v(yfall)={CORNER_VDDH}
.tran 0.1n {end}n 0 50p
.meas tran rise_before find v(yrise) at=99n
.meas tran fall_before find v(yfall) at=99n
.meas tran rise_end find v(yrise) at={end}n
.meas tran fall_end find v(yfall) at={end}n
.end
"""
    output = run_ngspice(folder / f"vdd_{vdd:.2f}", deck)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_(?:before|end))\s*=\s*(\S+)", output)}
    assert values["rise_before"] < 0.1 * CORNER_VDDH and values["fall_before"] > 0.9 * CORNER_VDDH
    return values["rise_end"] > 0.9 * CORNER_VDDH and values["fall_end"] < 0.1 * CORNER_VDDH


def test_flip_against_a_second_simulation(cold_sweep):
    # The cell must switch both ways at the flip voltage and fail one way a step below it. A
    # sweep that skipped a switch, or judged one edge by the other's rail, would fail here.
    folder, netlist, found = cold_sweep
    flip = found["lsup_1_flip_vdd"]
    header = folder / "run" / "header.spice"
    with ThreadPoolExecutor(max_workers=2) as pool:
        at_flip = pool.submit(second_simulation, folder / "second", header, netlist, flip)
        below = pool.submit(second_simulation, folder / "second", header, netlist, round(flip - 0.01, 2))
        assert at_flip.result() is True
        assert below.result() is False
