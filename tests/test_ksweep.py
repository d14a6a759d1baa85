import math
import os
import re
import subprocess

import pytest
from conftest import figures, run_ngspice

TYPICAL = "typ_1p20V_3p30V_25C"


@pytest.fixture(scope="module")
def ksweep(tools, repo):
    build = subprocess.run(["cmake", "--build", repo / "build" / "tools", "--target", "hasp-ksweep"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return repo / "build" / "tools" / "hasp-ksweep"


def from_table(ksweep, path):
    return subprocess.run([ksweep, "--table", path], capture_output=True, text=True)


# Finder on written tables

def test_crossing_inside(ksweep, cases):
    result = from_table(ksweep, cases / "ksweep" / "inside.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # The table follows the lecture's delay model with k = 2, whose rise/fall is exactly k / (P/N)
    assert found["k"] == pytest.approx(2.0, rel=1e-3)
    assert found["sqrt_k"] == pytest.approx(math.sqrt(2.0), rel=1e-3)
    assert found["ratio_min_avg"] == pytest.approx(math.sqrt(2.0), rel=0.01)


@pytest.mark.parametrize("case, where", [("crossing_below", "at or below the sweep"), ("crossing_above", "at or above the sweep")])
def test_crossing_just_past_an_end_fails(ksweep, cases, case, where):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 1
    assert f"{case}.txt: k: " in result.stderr and where in result.stderr
    assert "k =" not in result.stdout


def test_crossing_twice_fails(ksweep, cases):
    result = from_table(ksweep, cases / "ksweep" / "crosses_twice.txt")
    assert result.returncode == 1
    assert "cross more than once" in result.stderr


@pytest.mark.parametrize("case, lower, upper", [("crossing_near_lower", 2.0, 2.05), ("crossing_near_upper", 2.45, 2.5)])
def test_crossing_lies_nearer_the_closer_point(ksweep, cases, case, lower, upper):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert lower < figures(result.stdout)["k"] < upper


@pytest.mark.parametrize("case, ratio", [("least_at_first", "1"), ("least_at_last", "3")])
def test_least_average_at_an_end_fails(ksweep, cases, case, ratio):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 1
    assert f"least average delay is at an end of the sweep (ratio {ratio})" in result.stderr


@pytest.mark.parametrize("case, lower, upper", [("least_left_lower", 1.5, 2.0), ("least_right_lower", 2.0, 2.5)])
def test_least_average_leans_to_the_lower_neighbour(ksweep, cases, case, lower, upper):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert lower < figures(result.stdout)["ratio_min_avg"] < upper


@pytest.mark.parametrize("case, lower, upper", [("deeper_dip_first", 1.0, 2.0), ("deeper_dip_second", 2.0, 3.0)])
def test_least_average_takes_the_deeper_dip(ksweep, cases, case, lower, upper):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert lower < figures(result.stdout)["ratio_min_avg"] < upper


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled.txt:3: '3O' is not a positive number"),
    ("missing_fall", "missing_fall.txt:3: expected ratio, rise and fall"),
    ("negative_delay", "negative_delay.txt:3: '-25' is not a positive number"),
    ("ratios_not_rising", "ratios_not_rising.txt:4: ratios must rise"),
    ("two_points", "needs at least three points"),
])
def test_bad_table_fails(ksweep, cases, case, message):
    result = from_table(ksweep, cases / "ksweep" / f"{case}.txt")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_table_fails(ksweep, tmp_path):
    result = from_table(ksweep, tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read the file" in result.stderr


# Simulation

def test_sweep_needs_the_signoff_environment(ksweep, tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([ksweep, "--dir", tmp_path], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "is not set" in result.stderr


def test_unknown_kit_fails(ksweep, repo, tmp_path):
    result = subprocess.run([ksweep, "--limits", repo / "signoff" / "hasp.limits.toml", "--corner", TYPICAL, "--dir", tmp_path,
                             "--kit", "nokit"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such process kit" in result.stderr


def test_failed_simulation_fails(ksweep, repo, cases, tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(cases / "ksweep" / "header_without_models.spice"),
                       SIGNOFF_NETLIST=str(cases / "ksweep" / "inverter.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER=TYPICAL, SIGNOFF_VDD="1.2", SIGNOFF_VDDH="3.3")
    result = subprocess.run([ksweep, "--pairing", "lv_vdd", "--first", "1.5", "--points", "3"], cwd=repo, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1
    assert "ngspice" in result.stderr and TYPICAL in result.stderr
    assert result.stdout == ""


def test_sweep_past_k_fails_with_pairing_and_corner(ksweep, repo, tmp_path):
    result = subprocess.run([ksweep, "--limits", repo / "signoff" / "hasp.limits.toml", "--corner", TYPICAL, "--dir", tmp_path,
                             "--pairing", "lv_vdd", "--first", "2.5", "--points", "3"], capture_output=True, text=True)
    assert result.returncode == 1
    assert f"lv_vdd at {TYPICAL}: k: rise is not slower than fall" in result.stderr
    assert "k_lv_vdd" not in result.stdout


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted("hs_inv_1")


@pytest.fixture(scope="module")
def thin_sweep(ksweep, repo, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ksweep")
    result = subprocess.run([ksweep, "--limits", repo / "signoff" / "hasp.limits.toml", "--corner", TYPICAL, "--dir", folder,
                             "--pairing", "lv_vdd", "--netlist", netlist, "--jobs", "2"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder, figures(result.stdout)


@pytest.fixture(scope="module")
def saturation_currents(thin_sweep):
    # Drain current per micron at |Vgs| = |Vds| = VDD, from the header the sweep wrote
    folder, _ = thin_sweep
    output = run_ngspice(folder / "dc", f"""* saturation current of the thin pair, W = 1 um, L = 0.13 um
.include {folder / 'header.spice'}
xn nd ng 0 0 sg13_lv_nmos w=1u l=0.13u
xp pd 0 ps ps sg13_lv_pmos w=1u l=0.13u
vng ng 0 {{vdd}}
vnd nd 0 {{vdd}}
vps ps 0 {{vdd}}
vpd pd 0 0
.control
op
print -i(vnd)
print i(vpd)
.endc
.end
""")
    values = dict(re.findall(r"(?m)^(-?i\(v\w+\))\s*=\s*(\S+)", output))
    return float(values["-i(vnd)"]), float(values["i(vpd)"])


def test_k_against_saturation_currents(thin_sweep, saturation_currents):
    # The DC ratio leaves out the edges' shape and the loads' gate charge, which moved k by about
    # 1 % at this corner. The band still fails k doubled or halved (2 or 0.5) and rise and fall
    # swapped, which gives 1/k and so about 0.28 here.
    _, found = thin_sweep
    nmos, pmos = saturation_currents
    assert nmos > 0 and pmos > 0
    assert 0.75 < found["k_lv_vdd"] / (nmos / pmos) < 1.33


def test_least_average_against_square_root_rule(thin_sweep):
    # The lecture's rule is a first-order model, and here the least average lies 7 % above
    # sqrt(k). A factor of two on either figure still falls outside the band.
    _, found = thin_sweep
    assert found["sqrt_k_lv_vdd"] == pytest.approx(math.sqrt(found["k_lv_vdd"]), rel=1e-3)
    assert 0.75 < found["ratio_min_avg_lv_vdd"] / found["sqrt_k_lv_vdd"] < 1.33


def test_cell_against_its_drawn_ratio(thin_sweep, netlist):
    # The lecture's model gives rise/fall = k / (P/N). The extracted wiring put the cell 1.5 % under
    # it at P/N = 2, and swapped edges would put it 10 % over. Once the cell is drawn at P/N = k both
    # lie near 1, and this band then catches a factor of two only.
    _, found = thin_sweep
    widths = dict(re.findall(r"(?m)^\S+ .* (sg13_lv_[np]mos) .*\bw=([\d.]+)u", netlist.read_text()))
    drawn = float(widths["sg13_lv_pmos"]) / float(widths["sg13_lv_nmos"])
    expected = found["k_lv_vdd"] / drawn
    assert found["hs_inv_1_rise_over_fall"] == pytest.approx(expected, rel=0.05)


def test_sweep_table_is_kept(ksweep, thin_sweep):
    folder, found = thin_sweep
    again = figures(from_table(ksweep, folder / "lv_vdd.txt").stdout)
    assert again["k"] == pytest.approx(found["k_lv_vdd"], rel=1e-3)


# Report

def make_report(repo, run, out):
    command = [os.environ.get("PYTHON_EXE", "python3"), repo / "scripts" / "k_report.py", "--run", run,
               "--limits", repo / "signoff" / "hasp.limits.toml", "--out", out]
    return subprocess.run(command, capture_output=True, text=True)


def test_report_of_a_run(repo, cases, tmp_path):
    out = tmp_path / "k_sweep.rst"
    result = make_report(repo, cases / "ksweep" / "run_good", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith(".. Generated by scripts/k_report.py from the signoff 1.6c run of hasp (checks run: spec; verdict PASS;")
    assert re.search(r"(?m)^hv_vdd +slow_1p08V_3p00V_m40C +90\.0 +7\.60 +9\.49$", text)
    assert re.search(r"(?m)^typ_1p20V_3p30V_25C +0\.940$", text)


@pytest.mark.parametrize("case, message", [
    ("run_garbled", "k_hv_vdd at slow_1p08V_3p00V_m40C is '9O', not a number"),
    ("run_short", "no figure ratio_min_avg_hv_vddh at fast_1p32V_3p60V_m40C"),
    ("run_absent", "values.csv"),
])
def test_report_of_a_bad_run_fails(repo, cases, tmp_path, case, message):
    out = tmp_path / "k_sweep.rst"
    result = make_report(repo, cases / "ksweep" / case, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_report_needs_one_typical_corner(repo, cases, tmp_path):
    out = tmp_path / "k_sweep.rst"
    command = [os.environ.get("PYTHON_EXE", "python3"), repo / "scripts" / "k_report.py", "--run", cases / "ksweep" / "run_good",
               "--limits", cases / "views" / "two_typical.limits.toml", "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "2 corners of process tt, expected one" in result.stderr
    assert not out.exists()
