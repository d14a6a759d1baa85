# The committed Verilog views in Icarus with USE_POWER_PINS: every supply up, then each one down

import itertools
import re
import shutil
import subprocess

import pytest

from conftest import REPO, apply_patch

VIEWS = REPO / "views" / "verilog"
SUPPLIES = ("VDD", "VSS", "VDDH")
UP = {"VDD": "1", "VSS": "0", "VDDH": "1"}
# A rail at the wrong level, floating or unknown: z and x must count as down too
DOWN = {"VDD": ("0", "z", "x"), "VSS": ("1", "z", "x"), "VDDH": ("0", "z", "x")}
SETTLE_NS = 10

# Inputs, function and the supplies Y needs, from each cell's datasheet. The isolation cells
# run on VDD alone and clamp only while VDD is up. hs_lsdn_2 draws nothing from VDDH, but its
# input levels are those of the 3.3 V side, which has none while VDDH is down.
CELLS = {
    "hs_inv_1": (("A",), lambda a: 1 - a, {"VDD", "VSS"}),
    "hs_isolo_1": (("A", "ISO"), lambda a, iso: a & (1 - iso), {"VDD", "VSS"}),
    "hs_isohi_1": (("A", "ISO"), lambda a, iso: a | iso, {"VDD", "VSS"}),
    "hs_lsup_1": (("A",), lambda a: a, {"VDD", "VSS", "VDDH"}),
    "hs_lsdn_2": (("A",), lambda a: a, {"VDD", "VSS", "VDDH"}),
}
SUPPLY_CELLS = ("hs_tap", "hs_fill_1", "hs_fill_2", "hs_fill_4")
CLAMP = {"hs_isolo_1": "0", "hs_isohi_1": "1"}
CASE = re.compile(r"CASE (\d+) Y=([01xz])$")


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def cases_of(cell):
    """(supplies, inputs, expected Y) for every supply state and input combination."""
    inputs, function, needs = CELLS[cell]
    states = [("all up", dict(UP))]
    for supply in SUPPLIES:
        for level in DOWN[supply]:
            states.append((f"{supply} at {level}", {**UP, supply: level}))

    found = []
    for label, supplies in states:
        down = {name for name in SUPPLIES if supplies[name] != UP[name]}
        for values in itertools.product((0, 1), repeat=len(inputs)):
            expected = "x" if down & needs else str(function(*values))
            found.append((label, supplies, dict(zip(inputs, map(str, values))), expected))

    # A from a region that is switched off floats or is unknown, and the clamp must hold it
    # while ISO is asserted and VDD is up
    if cell in CLAMP:
        for level in ("x", "z"):
            found.append(("all up", dict(UP), {"A": level, "ISO": "1"}, CLAMP[cell]))
            found.append(("all up", dict(UP), {"A": level, "ISO": "0"}, "x"))
            found.append(("VDDH at 0", {**UP, "VDDH": "0"}, {"A": level, "ISO": "1"}, CLAMP[cell]))
            found.append(("VDD at 0", {**UP, "VDD": "0"}, {"A": level, "ISO": "1"}, "x"))
    return found


def bench(cell, inputs, steps):
    """A testbench of the cell whose initial block runs steps, a list of statement lines."""
    lines = [
        "`timescale 1ns/1ps",
        "module power_bench;",
        *[f"    reg {name};" for name in inputs],
        "    reg vdd, vss, vddh;",
        "    wire VDD = vdd;",
        "    wire VSS = vss;",
        "    wire VDDH = vddh;",
        "    wire Y;",
        "`ifdef USE_POWER_PINS",
        f"    {cell} dut ({', '.join(f'.{name}({name})' for name in (*inputs, 'Y', *SUPPLIES))});",
        "`else",
        f"    {cell} dut ({', '.join(f'.{name}({name})' for name in (*inputs, 'Y'))});",
        "`endif",
        "    initial begin",
        *[f"        {step}" for step in steps],
        "        $finish(0);",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def run(folder, text, views, defines=("-DUSE_POWER_PINS",)):
    source = folder / "power_bench.v"
    source.write_text(text)
    program = folder / "power_bench.vvp"
    built = subprocess.run(
        ["iverilog", "-g2005", "-gspecify", *defines, "-o", str(program), str(source), *map(str, views)],
        capture_output=True, text=True,
    )
    assert built.returncode == 0 and not built.stdout + built.stderr, built.stdout + built.stderr
    result = subprocess.run(["vvp", "-N", str(program)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def readings(output, count):
    """Y of each case by its number; a line that is not a case reading fails."""
    found = {}
    for line in output.splitlines():
        match = CASE.match(line)
        assert match, f"unreadable line '{line}'"
        found[int(match.group(1))] = match.group(2)
    assert sorted(found) == list(range(count)), output
    return found


def misses(cell, folder, view):
    inputs = CELLS[cell][0]
    cases = cases_of(cell)
    steps = []
    for number, (_, supplies, values, _) in enumerate(cases):
        steps += [f"vdd = 1'b{supplies['VDD']}; vss = 1'b{supplies['VSS']}; vddh = 1'b{supplies['VDDH']};"]
        steps += [f"{name} = 1'b{values[name]};" for name in inputs]
        steps += [f'#{SETTLE_NS} $display("CASE {number} Y=%b", Y);']
    got = readings(run(folder, bench(cell, inputs, steps), [view]), len(cases))
    return [
        (label, values, expected, got[number])
        for number, (label, _, values, expected) in enumerate(cases)
        if got[number] != expected
    ]


@pytest.mark.parametrize("cell", CELLS)
def test_output_follows_its_supplies(icarus, tmp_path, cell):
    assert misses(cell, tmp_path, VIEWS / f"{cell}.v") == []


# The path delay must still hold with the supplies in the model
@pytest.mark.parametrize("defines", [(), ("-DUSE_POWER_PINS",)])
@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_hold(icarus, tmp_path, cell, defines):
    inputs, function, _ = CELLS[cell]
    view = VIEWS / f"{cell}.v"
    paths = re.findall(r"\((\w+) => Y\) = \(([\d.]+), ([\d.]+)\);", view.read_text())
    assert {related for related, *_ in paths} == set(inputs)

    steps = ["vdd = 1'b1; vss = 1'b0; vddh = 1'b1;"]
    expected = []
    for related, rise, fall in paths:
        # Every combination of the other inputs at which the related input moves Y
        for values in itertools.product((0, 1), repeat=len(inputs)):
            start = dict(zip(inputs, values))
            if start[related] or function(*values) == function(*{**start, related: 1}.values()):
                continue
            for edge in (1, 0):
                before = {**start, related: 1 - edge}
                new = function(*{**start, related: edge}.values())
                delay = float(rise if new else fall)
                assert delay > 0.04, f"{related} => Y of {delay} ns is too short to sample before"
                steps += [f"{name} = 1'b{value};" for name, value in before.items()]
                steps += [f"#{SETTLE_NS};", f"{related} = 1'b{edge};"]
                steps += [f'#{delay - 0.02:.3f} $display("CASE {len(expected)} Y=%b", Y);']
                expected.append(str(1 - new))
                steps += [f'#0.040 $display("CASE {len(expected)} Y=%b", Y);']
                expected.append(str(new))
    assert expected
    got = readings(run(tmp_path, bench(cell, inputs, steps), [view], defines), len(expected))
    assert [got[number] for number in range(len(expected))] == expected


@pytest.mark.parametrize("cell", SUPPLY_CELLS)
def test_supply_cell_has_its_supply_ports(icarus, tmp_path, cell):
    text = "\n".join([
        "module power_bench;",
        "    supply1 VDD, VDDH;",
        "    supply0 VSS;",
        "`ifdef USE_POWER_PINS",
        f"    {cell} dut (.VDD(VDD), .VSS(VSS), .VDDH(VDDH));",
        "`else",
        f"    {cell} dut ();",
        "`endif",
        '    initial $display("CASE 0 Y=0");',
        "endmodule",
        "",
    ])
    for defines in ((), ("-DUSE_POWER_PINS",)):
        assert readings(run(tmp_path, text, [VIEWS / f"{cell}.v"], defines), 1) == {0: "0"}


# Deliberate test bug: the shifter's model from before the supplies, Y = A whatever they do
def test_model_without_supplies_is_caught(icarus, cases, tmp_path):
    copy = tmp_path / "copy"
    (copy / "views" / "verilog").mkdir(parents=True)
    shutil.copy(VIEWS / "hs_lsup_1.v", copy / "views" / "verilog")
    apply_patch(copy, cases / "views" / "unpowered_shifter.patch")

    found = misses("hs_lsup_1", tmp_path, copy / "views" / "verilog" / "hs_lsup_1.v")
    assert {label for label, *_ in found} == {
        f"{supply} at {level}" for supply in SUPPLIES for level in DOWN[supply]
    }
    assert {got for *_, got in found} == {"0", "1"}
    assert len(found) == 2 * 9
