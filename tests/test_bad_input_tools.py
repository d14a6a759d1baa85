import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import apply_patch
from test_characterise import FAKE_NGSPICE
from test_comparison import INSTALLED_LIB, KIT_LIB, with_isolation_cells
from test_route import joins, pieces, terminals

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import comparison  # noqa: E402
import datasheet  # noqa: E402

TYPICAL = "typ_1p20V_3p30V_25C"
STICK = "cells/hs_inv_1.stick"


@pytest.fixture(scope="session")
def bad(cases):
    return cases / "bad_input"


# hasp-route problems
@pytest.mark.parametrize("case, message", [
    ("off_grid_terminal.txt", "5: the track of terminal 0.24:1.9 is '1.9', not a whole number"),
    ("negative_track.txt", "5: the track of terminal 0.24:-1 is '-1', not a whole number"),
    ("track_past_the_grid.txt", "5: terminal 0.24:5 is on track 5, past the 5 tracks of line 4"),
    ("negative_pitch.txt", "4: the track pitch is -0.42 um, which is not a positive length"),
    ("zero_pitch.txt", "4: the track pitch is 0 um, which is not a positive length"),
    ("ten_million_tracks.txt", "4: the track count is 10000000, more than 100"),
    ("tracks_just_past.txt", "4: the track count is 101, more than 100"),
    ("fractional_track_count.txt", "4: the track count is '4.5', not a whole number"),
    ("second_tracks_line.txt", "5: a second tracks line (the first is line 4)"),
    ("net_twice.txt", "6: net A is given twice (first on line 5)"),
    ("empty_obstacle.txt", "5: the obstacle 0.80 -0.30 0.64 2.00 is empty"),
    ("column_off_the_nm_grid.txt", "3: length 0.2405 um is off the 1 nm grid"),
    ("column_too_far.txt", "3: length 1e6 um is more than 1000 um from 0"),
])
def test_bad_route_problem_fails(run, bad, case, message):
    problem = bad / "route" / case
    result = run("hasp-route", problem)
    assert result.returncode == 1
    assert f"hasp-route: {problem}:{message}" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["last_track.txt", "tracks_at_the_limit.txt"])
def test_route_problem_at_its_limits_is_routed(run, bad, case):
    problem = bad / "route" / case
    result = run("hasp-route", problem)
    assert result.returncode == 0, result.stderr
    assert joins(pieces(result.stdout), "A", *terminals(problem, "A"))


@pytest.mark.parametrize("count, routed", [(1000, True), (1001, False)])
def test_column_count_is_bounded(run, tmp_path, count, routed):
    problem = tmp_path / "columns.txt"
    columns = " ".join(f"{0.24 + 0.48 * index:.2f}" for index in range(count))
    problem.write_text(f"cell wide\ncolumns {columns}\ntracks 5 0.42\nnet A 0.24:1 1.20:2\n")
    result = run("hasp-route", problem)
    if routed:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert f"hasp-route: {problem}:2: more than 1000 columns" in result.stderr
        assert result.stdout == ""


def test_route_help_is_its_usage(run):
    result = run("hasp-route", "--help")
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout.startswith("usage: hasp-route PROBLEM")
    assert "COUNT a whole number from 1 to 100" in result.stdout


def test_route_refuses_an_unknown_option(run, bad):
    result = run("hasp-route", "--frobnicate", bad / "route" / "last_track.txt")
    assert result.returncode == 2
    assert "hasp-route: unknown option '--frobnicate'" in result.stderr
    assert result.stdout == ""


# hasp-char: limits, netlists, ngspice and options. The inverter is characterised at one slew and
# load by a stand-in for ngspice, which leaves a mark when it runs.
@pytest.fixture(scope="module")
def characterise(tools, repo, bad):
    def run(folder, *options, netlists="good", ngspice=FAKE_NGSPICE, path=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bin").mkdir(exist_ok=True)
        script = folder / "bin" / "ngspice"
        script.write_text(f"#!{sys.executable}\nopen({str(folder / 'ran')!r}, 'a').close()\n{ngspice}")
        script.chmod(0o755)
        env = {**os.environ, "PATH": path or f"{folder / 'bin'}:{os.environ['PATH']}"}
        command = [repo / "build" / "tools" / "hasp-char", "--slews", "0.0186", "--loads", "0.0234",
                   "--netlists", bad / "char" / "netlists" / netlists, "--lef", bad / "char" / "lef",
                   "--out", folder / "lib", "--work", folder / "work", *options, STICK]
        result = subprocess.run(command, cwd=repo, capture_output=True, text=True, env=env)
        result.libraries = sorted((folder / "lib").glob("*.lib"))
        result.simulated = (folder / "ran").exists()
        return result

    return run


def test_limits_without_temp_fails(characterise, bad, tmp_path):
    limits = bad / "char" / "limits_no_temp.toml"
    result = characterise(tmp_path, "--limits", limits, "--jobs", "1")
    assert result.returncode == 1
    assert f"hasp-char: {limits}:6: corner {TYPICAL} has no temp" in result.stderr
    assert result.libraries == [] and not result.simulated


@pytest.mark.parametrize("case, message", [
    ("corner_no_name.toml", "4: corner has no name"),
    ("corner_no_process.toml", "4: corner tc_typical has no process"),
    ("corner_no_vdd.toml", "4: corner tc_typical has no vdd"),
    ("corner_no_params.toml", "4: corner tc_typical has no params"),
    ("corner_no_vddh.toml", "9: corner tc_typical has no vddh in its params"),
    ("corner_temp_twice.toml", "9: temp is given twice in one corner (first on line 8)"),
    ("corner_process_unknown.toml", "6: corner tc_typical has process 'xx', not one of tt, ss, ff, sf and fs"),
    ("corner_vdd_zero.toml", "7: corner tc_typical has a vdd that is not positive"),
    ("corner_name_twice.toml", "12: a second corner named tc_typical (the first is at line 4)"),
])
def test_garbled_corner_fails(characterise, bad, tmp_path, case, message):
    limits = bad / "char" / case
    result = characterise(tmp_path, "--limits", limits, "--jobs", "1")
    assert result.returncode == 1
    assert f"hasp-char: {limits}:{message}" in result.stderr
    assert result.libraries == [] and not result.simulated


def test_complete_corner_sets_the_temperature(characterise, bad, tmp_path):
    result = characterise(tmp_path, "--limits", bad / "char" / "corner_complete.toml", "--jobs", "1")
    assert result.returncode == 0, result.stderr
    assert [path.name for path in result.libraries] == ["hasp_tc_typical.lib"]
    assert "nom_temperature : -13;" in result.libraries[0].read_text()


@pytest.mark.parametrize("case, line, message", [
    ("ports_swapped", 2, "the subcircuit's ports are Y A VDD VSS VDDH, not in the stick's order A Y VDD VSS VDDH "
                         f"({STICK}), by which the testbench connects them"),
    ("no_transistor", 2, f"the subcircuit holds no transistor, where the stick ({STICK}) draws sg13_lv_nmos and sg13_lv_pmos"),
    ("no_y_port", 2, f"the subcircuit has no port Y, which the stick ({STICK}) gives"),
    ("extra_port", 2, f"the subcircuit has port B, which the stick ({STICK}) does not give"),
    ("other_name", 2, f"the subcircuit is hs_inv_2, not hs_inv_1 as the stick ({STICK}) names the cell"),
    ("no_subckt", None, "no .subckt line"),
    ("undefined_parameter", 3, "X0 has w={wn}, which is not a number; a netlist here defines no parameters"),
    ("unknown_parameter", 3, "X0 has the parameter wd, which the kit's sg13_lv_nmos does not take"),
    ("no_pmos", 2, f"the subcircuit holds no sg13_lv_pmos, which the stick ({STICK}) draws"),
    ("foreign_device", 5, f"X2 is a sg13_hv_nmos, where the stick ({STICK}) draws sg13_lv_nmos and sg13_lv_pmos"),
    ("mos_primitive", 3, "M0 is a MOS primitive, but the kit's sg13_lv_nmos is a subcircuit, which takes an X line"),
    ("three_nodes", 3, "X0 has 3 nodes, where a sg13_lv_nmos has four (drain, gate, source and body)"),
    ("second_subckt", 6, "a second .subckt"),
    ("spaced_parameter", 3, "X0 has the parameter '=', not name=value"),
])
def test_bad_netlist_fails_before_any_simulation(characterise, bad, tmp_path, case, line, message):
    netlist = bad / "char" / "netlists" / case / "hs_inv_1.spice"
    result = characterise(tmp_path, "--corner", TYPICAL, "--jobs", "1", netlists=case)
    assert result.returncode == 1
    where = f"{netlist}:{line}" if line else f"{netlist}"
    assert f"hasp-char: {where}: {message}" in result.stderr
    assert result.libraries == [] and not result.simulated


@pytest.mark.parametrize("case", ["good", "continued"])
def test_netlist_as_the_stick_draws_it_is_characterised(characterise, tmp_path, case):
    result = characterise(tmp_path, "--corner", TYPICAL, "--jobs", "1", netlists=case)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in result.libraries] == [f"hasp_{TYPICAL}.lib"] and result.simulated


def test_missing_ngspice_is_named(characterise, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = characterise(tmp_path, "--corner", TYPICAL, "--jobs", "1", path=str(empty))
    assert result.returncode == 1
    assert "hasp-char: ngspice is not on PATH" in result.stderr
    assert result.libraries == [] and not result.simulated


# ngspice's exit status says only that it failed, so the cause comes from its log
@pytest.mark.parametrize("log, status, cause", [
    ("Netlist line no. 3:\nUndefined parameter [wn]\nNetlist line no. 3:\n Formula() error.\n", 1, ": Undefined parameter [wn]; see "),
    ('Too many parameters for subcircuit type "hs_inv_1" (instance: xx0)\n    Simulation interrupted due to error!\n', 1,
     ': Too many parameters for subcircuit type "hs_inv_1" (instance: xx0); see '),
    ("Note: No compatibility mode selected!\n", 3, ", and its log names no cause; see "),
])
def test_ngspice_failure_names_its_cause(characterise, tmp_path, log, status, cause):
    result = characterise(tmp_path, "--corner", TYPICAL, "--jobs", "1", ngspice=f"import sys\nprint({log!r})\nsys.exit({status})\n")
    assert result.returncode == 1
    assert f"A_Y_state0_probe.sp: ngspice failed (exit status {status}){cause}" in result.stderr
    assert result.libraries == [] and result.simulated


@pytest.mark.parametrize("options, message", [
    (("--jobs", "0"), "--jobs is 0, less than 1"),
    (("--jobs", "-3"), "--jobs is '-3', not a whole number"),
    (("--jobs", "1.5"), "--jobs is '1.5', not a whole number"),
    (("--jobs", "1e12"), "--jobs is '1e12', not a whole number"),
    (("--jobs", "1000000000000"), "--jobs is 1000000000000, more than 1024"),
    (("--jobs", "1025"), "--jobs is 1025, more than 1024"),
    (("--slews", "0.0186,0"), "--slews is '0.0186,0', not a list of positive numbers"),
    (("--settle", "10,20"), "--settle is '10,20', not a positive number"),
    (("--max-step", "fifty"), "--max-step is 'fifty', not a positive time as ngspice writes it (50p)"),
    (("--print-step", "0p"), "--print-step is '0p', not a positive time as ngspice writes it (50p)"),
])
def test_bad_option_fails(characterise, tmp_path, options, message):
    result = characterise(tmp_path, "--corner", TYPICAL, *options)
    assert result.returncode == 1
    assert f"hasp-char: {message}" in result.stderr
    assert result.libraries == [] and not result.simulated


@pytest.mark.parametrize("jobs", ["1", "1024"])
def test_jobs_within_the_bound_run(characterise, tmp_path, jobs):
    result = characterise(tmp_path, "--corner", TYPICAL, "--jobs", jobs)
    assert result.returncode == 0, result.stderr
    assert f"{jobs} jobs" in result.stdout and len(result.libraries) == 1


@pytest.mark.parametrize("options, message", [
    (("--frobnicate",), "hasp-char: unknown option '--frobnicate'"),
    (("--corner", TYPICAL, "--jobs"), "hasp-char: --jobs needs a value"),
])
def test_unreadable_command_line_fails(tools, repo, options, message):
    result = subprocess.run([repo / "build" / "tools" / "hasp-char", STICK, *options], cwd=repo, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr and "usage: hasp-char" in result.stderr


def test_char_help_is_its_usage(tools, repo):
    result = subprocess.run([repo / "build" / "tools" / "hasp-char", "--help"], cwd=repo, capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout.startswith("usage: hasp-char") and "from 1 to 1024" in result.stdout


# The other tools' counts, read by the same parser before anything runs
@pytest.mark.parametrize("tool, options, message", [
    ("hasp-ksweep", ("--jobs", "1.5"), "--jobs is '1.5', not a whole number"),
    ("hasp-ksweep", ("--jobs", "1e12"), "--jobs is '1e12', not a whole number"),
    ("hasp-ksweep", ("--jobs", "1025"), "--jobs is 1025, more than 1024"),
    ("hasp-contention", ("--jobs", "0"), "--jobs is 0, less than 1"),
    ("hasp-contention", ("--jobs", "1e12"), "--jobs is '1e12', not a whole number"),
    ("hasp-contention", ("--steps-per-run", "401"), "--steps-per-run is 401, more than 400"),
    ("hasp-contention", ("--steps-per-run", "2.5"), "--steps-per-run is '2.5', not a whole number"),
])
def test_other_counts_fail(tools, repo, tmp_path, tool, options, message):
    result = subprocess.run([repo / "build" / "tools" / tool, *options, "--dir", tmp_path / "out"], cwd=repo,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == f"{tool}: {message}\n"
    assert not (tmp_path / "out").exists()


# comparison.py and datasheet.py
def compare(ours, fo4, output):
    return comparison.main([str(ours), str(Path(os.environ["PDK_ROOT"]) / KIT_LIB), "-o", str(output), "--fo4", str(fo4),
                            "--shifter-lib", str(Path(__file__).resolve().parent / "fixtures" / INSTALLED_LIB)])


@pytest.fixture(scope="module")
def ours(cases, tmp_path_factory):
    return with_isolation_cells(cases, cases / "liberty" / f"hasp_{TYPICAL}.lib", tmp_path_factory.mktemp("ours"))


@pytest.mark.parametrize("case, message", [
    ("fo4_nan.json", "5: figure fo4.hs_inv_1_rise_ps is nan, not a number"),
    ("fo4_infinite.json", "8: figure fo4.sg13g2_inv_1_fall_ps is inf, not a number"),
])
def test_fo4_figure_that_is_no_number_fails(bad, ours, tmp_path, capsys, case, message):
    fo4 = bad / "scripts" / case
    output = tmp_path / "comparison.rst"
    assert compare(ours, fo4, output) == 1
    assert f"comparison: {fo4}:{message}" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("patch, message", [
    ("area_nan.patch", "46: cell (hs_inv_1): area is not a number: nan"),
    ("capacitance_infinite.patch", "72: pin (A): capacitance is not a number: inf"),
])
def test_liberty_figure_that_is_no_number_fails(cases, bad, tmp_path, capsys, patch, message):
    source = tmp_path / "source"
    source.mkdir()
    (source / f"hasp_{TYPICAL}.lib").write_text((cases / "liberty" / f"hasp_{TYPICAL}.lib").read_text())
    apply_patch(source, bad / "scripts" / patch)
    library = with_isolation_cells(cases, source / f"hasp_{TYPICAL}.lib", tmp_path)
    output = tmp_path / "comparison.rst"
    assert compare(library, cases / "views" / "fo4.csv", output) == 1
    assert f"comparison: {library}:{message}" in capsys.readouterr().err
    assert not output.exists()


def test_fo4_figures_that_are_numbers_are_compared(cases, ours, tmp_path):
    output = tmp_path / "comparison.rst"
    assert compare(ours, cases / "views" / "fo4.json", output) == 0
    assert "nan" not in output.read_text().split()


def write_datasheet(cases, gds, template, folder):
    return datasheet.main([str(cases / "views" / "hs_inv_1.json"), str(gds), "--lib", f"{cases / 'liberty'}/hasp_{{corner}}.lib",
                           "--template", str(template), "--out-dir", str(folder)])


@pytest.mark.parametrize("case, message", [
    ("template_site_wide.json", "5: site is 'wide', not a positive length in um"),
    ("template_site_zero.json", "5: site is 0, not a positive length in um"),
    ("template_site_negative.json", "5: site is -0.48, not a positive length in um"),
    ("template_site_true.json", "5: site is True, not a positive length in um"),
    ("template_tap_pitch_nan.json", "33: tap_pitch is nan, not a positive length in um"),
])
def test_garbled_template_fails(cases, bad, built, tmp_path, capsys, case, message):
    template = bad / "scripts" / case
    assert write_datasheet(cases, built["hs_inv_1"]["gds"], template, tmp_path / "out") == 1
    assert f"datasheet: {template}:{message}" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_template_without_tap_pitch_fails(cases, bad, built, tmp_path, capsys):
    template = bad / "scripts" / "template_no_tap_pitch.json"
    assert write_datasheet(cases, built["hs_inv_1"]["gds"], template, tmp_path / "out") == 1
    assert f"datasheet: {template}: the template has no 'tap_pitch'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_template_of_the_library_gives_the_datasheet(repo, cases, built, tmp_path):
    assert write_datasheet(cases, built["hs_inv_1"]["gds"], repo / "template" / "hs_template.json", tmp_path) == 0
    assert "3 sites (1.44 um)" in (tmp_path / "hs_inv_1.rst").read_text()
