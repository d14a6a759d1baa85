import re
import shutil
import subprocess
import sys

import pytest
from conftest import REPO

sys.path.insert(0, str(REPO / "scripts"))
import liberty  # noqa: E402

CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "slow_1p08V_3p00V_m40C", "fast_1p32V_3p60V_m40C")
SLEWS = (0.0186, 2.5074)  # the first and last input slews of the tables


def library(corner):
    return liberty.read(REPO / "build" / "views" / "lib" / f"hasp_{corner}.lib")


def driven_outputs(corner):
    # {(cell, output): max_capacitance} of every output with a timing arc, and {cell: inputs}
    outputs, inputs = {}, {}
    for cell_group in library(corner).groups("cell"):
        for pin_group in cell_group.groups("pin"):
            if pin_group.get("direction") == "input":
                inputs.setdefault(cell_group.name, []).append(pin_group.name)
            elif pin_group.groups("timing"):
                outputs[cell_group.name, pin_group.name] = pin_group.number("max_capacitance")
    return outputs, inputs


def one_of_each(outputs, inputs):
    # One instance of every cell with an arc, each pin on its own port
    ports, lines = [], []
    for number, cell in enumerate(sorted({cell for cell, _ in outputs})):
        connections = [f".{pin}(i{number}_{pin})" for pin in inputs.get(cell, [])]
        connections += [f".{pin}(o{number}_{pin})" for c, pin in sorted(outputs) if c == cell]
        ports += [text.split("(")[1][:-1] for text in connections]
        lines.append(f"  {cell} u{number} ({', '.join(connections)});")
    directions = [f"  {'input' if port.startswith('i') else 'output'} {port};" for port in ports]
    return f"module top ({', '.join(ports)});\n" + "\n".join(directions + lines) + "\nendmodule\n"


def run_sta(folder, corner, design, body):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not installed"
    (folder / "top.v").write_text(design)
    (folder / "run.tcl").write_text(
        f"read_liberty {REPO / 'build' / 'views' / 'lib' / f'hasp_{corner}.lib'}\n"
        "read_verilog top.v\nlink_design top\n" + body)
    result = subprocess.run([sta, "-no_init", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    return result.stdout


def violators(folder, corner, extra_pf, slew):
    # Output pins that break max_slew and max_capacitance with every input at the given table slew,
    # loading one output at a time with its max_capacitance plus extra_pf and the others with 1 fF.
    # report_check_types -violators leaves out slacks under about 1 % of the limit, so each pin is
    # judged alone by the worst check, which reports any negative slack.
    outputs, inputs = driven_outputs(corner)
    cells = sorted({cell for cell, _ in outputs})
    ports = {key: f"o{cells.index(key[0])}_{key[1]}" for key in outputs}
    body = f"set_input_transition {slew} [all_inputs]\nset_load 0.001 [all_outputs]\n"
    for key, limit in outputs.items():
        body += (f"set_load {limit + extra_pf:.6f} [get_ports {ports[key]}]\nputs \"=== {key[0]} {key[1]} slew\"\n"
                 "report_check_types -max_slew -digits 5\n"
                 f"puts \"=== {key[0]} {key[1]} capacitance\"\nreport_check_types -max_capacitance -digits 5\n"
                 f"set_load 0.001 [get_ports {ports[key]}]\n")
    text = run_sta(folder, corner, one_of_each(outputs, inputs), body)
    found = {}
    for cell, pin, kind, part in re.findall(r"(?ms)^=== (\w+) (\w+) (\w+)\n(.*?)(?=^===|\Z)", text):
        for number, violated in re.findall(r"(?m)^u(\d+)/(\w+)\s.*VIOLATED", part):
            assert (cells[int(number)], violated) == (cell, pin), part
            found.setdefault(kind, set()).add((cell, pin))
    return outputs, found


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_no_slew_violation_at_max_capacitance(corner, slew, tmp_path):
    # 1 aF under the limit, because OpenSTA's single-precision loads can land a hair over a limit of
    # the same value and report a slack of 0.00000 as a violation
    outputs, found = violators(tmp_path, corner, -1e-6, slew)
    assert len(outputs) >= 5
    assert found == {}


# Two rounding steps (0.1 fF each) past the limit, every output breaks its max_capacitance
@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_violation_just_past(corner, tmp_path):
    outputs, found = violators(tmp_path, corner, 0.0002, SLEWS[-1])
    assert found.get("capacitance") == set(outputs)


# A limit under the last load is set by a slew that leaves the table soon after, at some corner
# and input slew
def test_max_capacitance_is_tight(tmp_path):
    limited = {key for key, limit in driven_outputs(CORNERS[0])[0].items() if limit < 0.3}
    assert ("hs_lsup_1", "Y") in limited
    slewed = set()
    for corner in CORNERS:
        for slew in SLEWS:
            folder = tmp_path / f"{corner}_{slew}"
            folder.mkdir()
            slewed |= violators(folder, corner, 0.001, slew)[1].get("slew", set())
    assert limited <= slewed


def test_every_corner_has_the_same_limits():
    limits = [driven_outputs(corner)[0] for corner in CORNERS]
    assert all(limit == limits[0] for limit in limits)


# OpenSTA's power debug lists a shifter's internal power and leakage per related_pg_pin
def test_shifter_power_per_rail(tmp_path):
    corner = CORNERS[0]
    design = "module top (a, y);\n  input a;\n  output y;\n  hs_lsup_1 u0 (.A(a), .Y(y));\nendmodule\n"
    text = run_sta(tmp_path, corner, design,
                   "set_input_transition 0.0966 [get_ports a]\nset_load 0.0234 [get_ports y]\n"
                   "create_clock -name clk -period 10\nset_power_activity -input -activity 0.1\nsta::set_debug power 2\nreport_power -instances [get_cells u0] -digits 6\n")
    internal = {rail: float(power) for power, rail in re.findall(r"(?m)^power: A -> Y .* (\S+) (VDDH?)$", text)}
    leakage = {rail: float(power) for rail, power in re.findall(r"(?m)^power: leakage hs_lsup_1/(VDDH?) (\S+)$", text)}
    assert sorted(internal) == sorted(leakage) == ["VDD", "VDDH"], text
    total = re.search(r"(?m)^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+) u0$", text)
    assert total, text
    # The debug lines carry three digits
    assert float(total.group(1)) == pytest.approx(sum(internal.values()), rel=1e-2)
    assert float(total.group(3)) == pytest.approx(sum(leakage.values()), rel=1e-2)
    # VDDH charges the latch and the output, so it gives most of the internal power
    assert internal["VDDH"] > 10 * internal["VDD"] > 0
