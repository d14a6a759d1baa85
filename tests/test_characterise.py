import os
import re
import subprocess
import sys

import pytest
from conftest import KIT, corner_header, listed_unit_checks, run_ngspice, run_unit_check, schematic

UNIT_CHECKS = [
    "arcs_not_unate", "arcs_of_and_or", "arcs_of_inverter",
    "energy_edges_negative", "energy_edges_positive",
    "function_bad_constant", "function_constant", "function_garbled", "function_precedence",
    "liberty_missing_arc", "liberty_missing_capacitance",
    "liberty_not_a_shifter", "liberty_shifter_hl", "liberty_shifter_lh",
    "merge_capacitor_after_ends", "merge_capacitor_before_subckt",
    "merge_garbled_capacitor", "merge_parallel_capacitors", "merge_without_ends", "merge_split_equals_single",
    "merge_rounds_half_up_below_a_tie", "merge_negative_capacitor",
    "measurement_error_line", "measurement_failed_word", "measurement_garbled", "measurement_missing", "measurement_read",
    "settle_window_exact", "settle_window_garbled", "settle_window_just_over", "settle_window_just_over_least",
    "settle_window_least",
    "settling_before_ramp_end", "settling_inside_band", "settling_missing_results", "settling_outside_band",
    "settling_second_edge_longer", "settling_state_first_longer", "settling_state_last_longer",
    "shifter_type_both", "shifter_type_constant", "shifter_type_equal_supplies", "shifter_type_hl", "shifter_type_just_apart",
    "shifter_type_lh", "shifter_type_none",
    "supply_range_empty", "supply_range_order", "supply_range_unknown_supply",
    "windows_reach_the_decks",
    "worst_leakage_first_larger", "worst_leakage_no_state", "worst_leakage_second_larger",
    "worst_of_first_larger", "worst_of_second_larger", "worst_of_shapes_differ",
    "worst_state_first", "worst_state_last",
    "drawn_supplies_nmos_source", "drawn_supplies_one_rail", "drawn_supplies_shifter", "drawn_supplies_tie",
    "energy_by_supply", "energy_split_first_state", "energy_split_last_state", "energy_split_rails_disagree",
    "liberty_missing_max_capacitance", "liberty_missing_rail_leakage", "liberty_power_one_rail",
    "liberty_power_per_rail",
    "max_capacitance_at_the_limit", "max_capacitance_first_crossing", "max_capacitance_first_lower",
    "max_capacitance_just_past", "max_capacitance_never_reached", "max_capacitance_no_table",
    "max_capacitance_not_a_number", "max_capacitance_past_at_least_load", "max_capacitance_ragged",
    "max_capacitance_rounds_down", "max_capacitance_second_lower", "max_capacitance_short", "max_capacitance_worst_row",
]
FAST = "fast_1p32V_3p60V_m40C"
TYPICAL = "typ_1p20V_3p30V_25C"
CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "slow_1p08V_3p00V_m40C", "fast_1p32V_3p60V_m40C")


@pytest.fixture(scope="module")
def unit(tools, repo):
    return repo / "build" / "tools" / "hasp-unit"


def test_every_unit_check_is_listed(unit):
    assert sorted(listed_unit_checks(unit)) == sorted(UNIT_CHECKS)


@pytest.mark.parametrize("check", UNIT_CHECKS)
def test_unit(unit, check):
    run_unit_check(unit, check)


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


# hs_inv_1 at the fast corner: its output falls first and swings to 1.32 V, settled well within the probe
SETTLED_PROBE = "printf 'p1 = 1e-9\\np2 = 1.02e-7\\ny1 = 0\\ny2 = 1.32\\n'\n"


def fake_ngspice(folder, body, probe=SETTLED_PROBE):
    # ngspice -b DECK: the probe decks get probe, the others body
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nif grep -q 'settling probe' \"$2\"; then\n{probe}else\n{body}fi\n")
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
    assert "hs_inv_1" in result.stderr and "slew0.sp" in result.stderr and message in result.stderr
    assert not (tmp_path / "out" / f"hasp_{FAST}.lib").exists()


@pytest.mark.parametrize("probe, message", [
    ("printf 'p1 = 1e-9x\\np2 = 1.02e-7\\ny1 = 0\\ny2 = 1.32\\n'\n", "measurement p1 is '1e-9x', not a number"),
    ("printf 'p2 = 1.02e-7\\ny1 = 0\\ny2 = 1.32\\n'\n", "measurement p1 is missing"),
    ("echo 'Error: measure  p1  when(WHEN) : out of interval'\n", "ngspice reports"),
    ("printf 'p1 = 1e-9\\np2 = 1.02e-7\\ny1 = 0\\ny2 = 1.28\\n'\n", "Y is at 1.28 V, not within 2 % of 1.32 V"),
])
def test_bad_probe_stops_the_run(characterise, tmp_path, probe, message):
    env = fake_ngspice(tmp_path / "bin", "exit 1\n", probe)
    result = characterise(tmp_path / "out", "--corner", FAST, "--jobs", "1", env=env)
    assert result.returncode == 1
    assert "A_Y_state0_probe.sp" in result.stderr and message in result.stderr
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


def single_edge_energy(netlist, folder, input_falls, cell="hs_inv_1", settle=10e-9):
    # Energy (fJ) from VDD and from VDDH over one output edge and the settling time after it, less the
    # static power, at 18.6 ps and 23.4 fF with a 1 ps step. The load's C V2 is taken away by the caller.
    start = 1e-10
    end = start + settle
    ramp = 0.0186e-9 / 0.6
    before, after = ("1.2", "0") if input_falls else ("0", "1.2")
    deck = f"""* {cell}, one input edge, for the energy check
{corner_header(TYPICAL)}.include {netlist}
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16
vdd VDD 0 1.2
vddh VDDH 0 3.3
vss VSS 0 0
vin A 0 pwl(0 {before} {start} {before} {start + ramp} {after})
x0 A Y VDD VSS VDDH {cell}
cl Y 0 23.4f
.tran 0.1p {end} 0 1p
.meas tran qdd INTEG i(vdd) FROM={start} TO={end}
.meas tran qddh INTEG i(vddh) FROM={start} TO={end}
.meas tran idd FIND i(vdd) AT={end}
.meas tran iddh FIND i(vddh) AT={end}
.end
"""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run_ngspice(folder, deck))}
    core = -1.2 * (values["qdd"] - values["idd"] * settle)
    io = -3.3 * (values["qddh"] - values["iddh"] * settle)
    return core * 1e15, io * 1e15


def test_energy_of_each_edge_against_a_second_simulation(repo, netlist, tmp_path):
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(repo / "build" / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib")
    [power] = liberty.power_groups(liberty.cell(library, "hs_inv_1"), "Y", "A")
    assert power.get("related_pg_pin") == "VDD"
    rise_power = liberty.table(library, power, "rise_power").at(slew=0.0186, load=0.0234) * 1e3
    fall_power = liberty.table(library, power, "fall_power").at(slew=0.0186, load=0.0234) * 1e3

    # VDD alone: the VDDH strip over the cell only couples to Y, and gives back on the fall what it
    # took on the rise
    rise_core, rise_strip = single_edge_energy(netlist, tmp_path / "rise", input_falls=True)
    fall_core, fall_strip = single_edge_energy(netlist, tmp_path / "fall", input_falls=False)
    rise = rise_core - 23.4e-15 * 1.2**2 * 1e15
    assert rise_power == pytest.approx(rise, rel=0.1)
    assert abs(fall_power - fall_core) < 0.1 * rise
    assert abs(rise_strip + fall_strip) < 0.01 * rise


def one_edge_charges(folder, cell_text, ports, rising, sources=()):
    # Charge (fC) into each source over one edge of A from 0 to 3.3 V or back and 10 ns after it,
    # less the static current, at 18.6 ps and 1 fF at the typical corner with a 1 ps step
    start, settle, ramp = 1e-10, 10e-9, 0.0186e-9 / 0.6
    end = start + ramp + settle
    before, after = ("0", "3.3") if rising else ("3.3", "0")
    names = ["dd", "a", *(name for name, _ in sources)]
    extra = "".join(f"v{name} {node} 0 1.2\n" for name, node in sources)
    measures = "".join(f".meas tran q_{name} INTEG i(v{name}) FROM={start} TO={end}\n"
                       f".meas tran i_{name} FIND i(v{name}) AT={end - 1e-12}\n" for name in names)
    deck = f"""* hs_lsdn_2, one edge of A, for the energy check
{corner_header(TYPICAL)}{cell_text}
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16
vdd VDD 0 1.2
vddh VDDH 0 3.3
vss VSS 0 0
{extra}va A 0 pwl(0 {before} {start} {before} {start + ramp} {after})
x0 {ports}
cl Y 0 1f
.tran 0.1p {end} 0 1p
{measures}.end
"""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run_ngspice(folder, deck))}
    return {name: (values[f"q_{name}"] - values[f"i_{name}"] * (end - start)) * 1e15 for name in names}


# hs_lsdn_2's rise_power is negative: A's swing to 3.3 V pushes charge through the gates of the
# thick input PMOS into VDD, and takes it back on the fall
def test_lsdn_2_rise_returns_charge_to_vdd(repo, extracted, tmp_path):
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(repo / "build" / "views" / "lib" / f"hasp_{TYPICAL}.lib")
    groups = {group.get("related_pg_pin"): group for group in liberty.power_groups(liberty.cell(library, "hs_lsdn_2"), "Y", "A")}
    assert sorted(groups) == ["VDD"]
    rise_power = liberty.table(library, groups["VDD"], "rise_power").at(slew=0.0186, load=0.001) * 1e3
    fall_power = liberty.table(library, groups["VDD"], "fall_power").at(slew=0.0186, load=0.001) * 1e3

    # The extracted cell: VDD's energy over each edge, less the load's C V2 on the rise
    netlist = extracted("hs_lsdn_2").read_text()
    ports = "A Y VDD VSS VDDH hs_lsdn_2"
    rise = -1.2 * one_edge_charges(tmp_path / "rise", netlist, ports, True)["dd"] - 1e-15 * 1.2**2 * 1e15
    fall = -1.2 * one_edge_charges(tmp_path / "fall", netlist, ports, False)["dd"]
    print(f"hs_lsdn_2 at {TYPICAL}, 18.6 ps, 1 fF: VDD rise {rise:.2f} fJ (Liberty {rise_power:.2f}), "
          f"fall {fall:.2f} fJ (Liberty {fall_power:.2f})")
    assert rise < 0 and rise_power < 0
    assert rise_power == pytest.approx(rise, rel=0.1) and fall_power == pytest.approx(fall, rel=0.1)
    assert rise + fall > 0

    # The schematic with the input PMOS sources on VDDS and their NWell on VNW, both at VDD
    text = schematic("hs_lsdn_2").replace("hs_lsdn_2 A Y VDD VSS VDDH", "hs_lsdn_2_split A Y VDD VSS VDDH VDDS VNW")
    text, inputs = re.subn(r"(?m)^(XMP\d+ ab A) VDD VDD", r"\1 VDDS VNW", text)
    text = text.replace(".ENDS hs_lsdn_2", ".ENDS hs_lsdn_2_split")
    assert inputs == 4
    split = one_edge_charges(tmp_path / "split", text, "A Y VDD VSS VDDH VDDS VNW hs_lsdn_2_split", True,
                             (("dds", "VDDS"), ("nw", "VNW")))
    returned = split["dds"] + split["nw"]
    print(f"split: {split['dds']:.2f} fC back through the input PMOS sources, {split['nw']:.2f} fC through their NWell, "
          f"{-split['dd']:.2f} fC drawn by the output stage and the load")
    assert returned > -split["dd"] > 0

    # The bound: at most Cox W L (VDDH - VDD) of gate charge, with the kit's oxide thickness of sg13_hv_pmos
    models = (KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib").read_text()
    tox = {float(value) for value in re.findall(r"toxo\s*=\s*'([\d.e+-]+)\*sg13g2_hv_pmos_toxo'", models)}
    assert len(tox) == 1
    area = sum(float(w) * float(l) for w, l in re.findall(r"(?m)^XMP\d+ ab A VDDS VNW sg13_hv_pmos W=([\d.]+)u L=([\d.]+)u", text))
    bound = 3.9 * 8.854e-12 / tox.pop() * 1e-12 * area * (3.3 - 1.2) * 1e15
    print(f"hand bound {bound:.1f} fC over {area:.2f} um2 of gate")
    assert 0.5 * bound < returned < bound


# Level shifters

# Stands in for ngspice: every measurement of a deck as a settled cell gives it, with the output at
# its rail before each next edge and settled 1 ns into each probe window. FAKE_FIRST_DELAYS, a list of
# seconds by load, replaces the delay of the first edge.
FAKE_NGSPICE = r'''
import os
import re
import sys

deck = open(sys.argv[-1]).read()
rises, swing = True, 0.0
table = re.search(r"TARG v\(\w+\) VAL=(\S+) (RISE|FALL)=1\n", deck)
if table:
    rises, swing = table.group(2) == "RISE", 2 * float(table.group(1))
probe = re.search(r"meas tran p1 WHEN v\(\w+\)=(\S+) .*\nmeas tran p2 WHEN v\(\w+\)=(\S+) ", deck)
if probe:
    first, second = float(probe.group(1)), float(probe.group(2))
    rises, swing = first > second, max(first, second) / 0.98
for line in deck.splitlines():
    words = line.split()
    if line.startswith("meas tran "):
        name = words[2]
        if name.startswith("y1"):
            value = swing if rises else 0
        elif name.startswith("y2"):
            value = 0 if rises else swing
        elif name in ("p1", "p2"):
            value = float(re.search(r"FROM=(\S+)", line).group(1)) + 1e-9
        elif re.match(r"i[12]_", name):
            value = 0
        elif name.startswith("q"):
            value = -1e-13
        elif name.startswith("d1_") and "FAKE_FIRST_DELAYS" in os.environ:
            value = float(os.environ["FAKE_FIRST_DELAYS"].split(",")[int(name[3:])])
        else:
            value = 1e-10
        print(f"{name} = {value:g}")
    leakage = re.match(r'echo "(leak_\d+(?:_\w+)?) = ', line)
    if leakage:
        print(f"{leakage.group(1)} = 1e-10")
'''


def stand_in_netlist(stick_text, name):
    # The stick's ports in its order and a transistor of each model it draws, which is what hasp-char
    # checks of a netlist before the fake ngspice takes over
    ports = re.findall(r"(?m)^port (\w+)", stick_text)
    models = sorted(set(re.findall(r"(?m)^[npi]row (\w+)", stick_text)))
    devices = "".join(f"X{index} VSS VSS VSS VSS {model} w=1u l=1u\n" for index, model in enumerate(models))
    return f".subckt {name} {' '.join(ports)}\n{devices}.ends {name}\n"


@pytest.fixture(scope="module")
def fake_characterise(tools, repo, tmp_path_factory):
    def run(stick, *options, env=None):
        name = re.search(r"(?m)^cell (\w+)", stick.read_text()).group(1)
        folder = tmp_path_factory.mktemp(name)
        for sub in ("bin", "netlists", "lef"):
            (folder / sub).mkdir()
        (folder / "netlists" / f"{name}.spice").write_text(stand_in_netlist(stick.read_text(), name))
        (folder / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 7.56 ;\nEND {name}\n")
        script = folder / "bin" / "ngspice"
        script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
        script.chmod(0o755)
        env = {**os.environ, **(env or {}), "PATH": f"{folder / 'bin'}:{os.environ['PATH']}"}
        command = [repo / "build" / "tools" / "hasp-char", "--jobs", "1", "--netlists", folder / "netlists", "--lef", folder / "lef",
                   "--out", folder / "lib", "--work", folder / "work", *options, stick]
        result = subprocess.run(command, cwd=repo, capture_output=True, text=True, env=env)
        assert result.returncode == 0, result.stderr
        sys.path.insert(0, str(repo / "scripts"))
        import liberty

        return {path.stem[len("hasp_"):]: liberty.cell(liberty.read(path), name) for path in (folder / "lib").glob("hasp_*.lib")}

    return run


def test_shifter_up_has_its_liberty_attributes(fake_characterise, cases):
    cells = fake_characterise(cases / "liberty" / "tc_shift_up.stick")
    assert sorted(cells) == sorted(CORNERS)
    for corner, cell in cells.items():
        assert (cell.get("is_level_shifter"), cell.get("level_shifter_type")) == ("true", "LH"), corner
        # Ranges over all four corners, the same in every corner's library
        assert cell.lists("input_voltage_range") == [["1.08", "1.32"]]
        assert cell.lists("output_voltage_range") == [["3", "3.6"]]
        pins = {pin.name: pin for pin in cell.groups("pin")}
        assert pins["A"].get("input_signal_level") == "VDD" and pins["A"].get("level_shifter_data_pin") == "true"
        assert (pins["A"].get("related_power_pin"), pins["Y"].get("related_power_pin")) == ("VDD", "VDDH")
        assert "input_signal_level" not in pins["Y"].simple and "level_shifter_data_pin" not in pins["Y"].simple


def test_shifter_down_is_hl(fake_characterise, cases):
    cell = fake_characterise(cases / "liberty" / "tc_shift_down.stick", "--corner", TYPICAL)[TYPICAL]
    assert cell.get("level_shifter_type") == "HL"
    assert cell.lists("input_voltage_range") == [["3", "3.6"]] and cell.lists("output_voltage_range") == [["1.08", "1.32"]]
    assert liberty_pin(cell, "A").get("input_signal_level") == "VDDH"


def test_inverter_has_no_shifter_attributes(fake_characterise, repo):
    for corner, cell in fake_characterise(repo / "cells" / "hs_inv_1.stick").items():
        groups = [cell, *cell.groups("pin")]
        names = {name for group in groups for name in (*group.simple, *group.complex)}
        assert not {"is_level_shifter", "level_shifter_type", "input_voltage_range", "output_voltage_range",
                    "input_signal_level", "level_shifter_data_pin"} & names, corner


def liberty_pin(cell, name):
    return next(pin for pin in cell.groups("pin") if pin.name == name)


def test_shift_down_cell_is_hl(fake_characterise, repo):
    cells = fake_characterise(repo / "cells" / "hs_lsdn_2.stick")
    assert sorted(cells) == sorted(CORNERS)
    for corner, cell in cells.items():
        assert (cell.get("is_level_shifter"), cell.get("level_shifter_type")) == ("true", "HL"), corner
        assert cell.lists("input_voltage_range") == [["3", "3.6"]] and cell.lists("output_voltage_range") == [["1.08", "1.32"]]
        pins = {pin.name: pin for pin in cell.groups("pin")}
        assert (pins["A"].get("related_power_pin"), pins["Y"].get("related_power_pin")) == ("VDDH", "VDD")
        assert pins["A"].get("input_signal_level") == "VDDH" and pins["A"].get("level_shifter_data_pin") == "true"
        assert "input_signal_level" not in pins["Y"].simple


# Negative delays: zero and values on either side of it, each printed as it was measured
FIRST_DELAYS = ("-3.124e-10", "-5e-13", "-1.5e-14", "0", "1.5e-14", "3.12e-11", "2.5e-10")


def test_negative_delay_is_written_as_it_is(fake_characterise, repo):
    cell = fake_characterise(repo / "cells" / "hs_lsdn_2.stick", "--corner", TYPICAL,
                             env={"FAKE_FIRST_DELAYS": ",".join(FIRST_DELAYS)})[TYPICAL]
    rise = liberty_pin(cell, "Y").groups("timing")[0].groups("cell_rise")[0]
    rows = [[item.strip() for item in row.split(",")] for row in rise.lists("values")[0]]
    assert rows == [["-0.3124", "-0.0005", "-1.5e-05", "0", "1.5e-05", "0.0312", "0.25"]] * 7


# At 2.5 ns edges the input of hs_lsdn_2 switches the cell long before it reaches half of VDDH, so
# Y rises ahead of A's 50 % point. The schematic stands in for the layout.
def test_shift_down_rise_is_negative_at_slow_edges(tools, repo, tmp_path):
    (tmp_path / "hs_lsdn_2.spice").write_text(schematic("hs_lsdn_2"))
    (tmp_path / "hs_lsdn_2.lef").write_text("MACRO hs_lsdn_2\n  SIZE 3.84 BY 7.56 ;\nEND hs_lsdn_2\n")
    command = [repo / "build" / "tools" / "hasp-char", "--jobs", "1", "--corner", TYPICAL, "--slews", "2.5074", "--loads", "0.0234",
               "--netlists", tmp_path, "--lef", tmp_path, "--out", tmp_path / "lib", "--work", tmp_path / "work",
               repo / "cells" / "hs_lsdn_2.stick"]
    result = subprocess.run(command, cwd=repo, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(tmp_path / "lib" / f"hasp_{TYPICAL}.lib")
    rise = liberty.table(library, liberty.arc(liberty.cell(library, "hs_lsdn_2"), "Y", "A"), "cell_rise")
    assert rise.text_at(slew=2.5074, load=0.0234).startswith("-")
    assert rise.at(slew=2.5074, load=0.0234) < 0


# Isolation cells
ISOLATION = {"is_isolation_cell", "isolation_cell_enable_pin", "isolation_cell_data_pin"}


def isolation_attributes(cell):
    found = {"": {name: cell.get(name) for name in cell.simple if name in ISOLATION}}
    for pin in cell.groups("pin"):
        found[pin.name] = {name: pin.get(name) for name in pin.simple if name in ISOLATION}
    return found


# tc_isolation lists its enable first, hs_isolo_1 and hs_isohi_1 their data input
@pytest.mark.parametrize("stick", ["tests/cases/liberty/tc_isolation.stick", "cells/hs_isolo_1.stick", "cells/hs_isohi_1.stick"])
def test_isolation_cell_has_its_liberty_attributes(fake_characterise, repo, stick):
    for corner, cell in fake_characterise(repo / stick).items():
        assert isolation_attributes(cell) == {
            "": {"is_isolation_cell": "true"},
            "A": {"isolation_cell_data_pin": "true"},
            "ISO": {"isolation_cell_enable_pin": "true"},
            "Y": {},
        }, corner


@pytest.mark.parametrize("stick", ["tests/cases/liberty/tc_not_isolation.stick", "tests/cases/liberty/tc_shift_down.stick",
                                   "cells/hs_inv_1.stick"])
def test_cell_without_isolation_has_none_of_its_attributes(fake_characterise, repo, stick):
    for corner, cell in fake_characterise(repo / stick, "--corner", TYPICAL).items():
        assert all(not names for names in isolation_attributes(cell).values()), corner


# Fills, level shifters and isolation cells are dont_use, and only a cell with no row, tie or signal pin is a fill
@pytest.mark.parametrize(
    "stick, marked",
    [
        ("cells/hs_fill_1.stick", {"dont_use": "true", "is_filler_cell": "true"}),
        ("cells/hs_tap.stick", {}),
        ("tests/cases/stick/substrate_tie_only.stick", {}),
        ("tests/cases/stick/pin_without_rows.stick", {}),
        ("cells/hs_inv_1.stick", {}),
        ("cells/hs_lsup_1.stick", {"dont_use": "true"}),
        ("cells/hs_lsdn_2.stick", {"dont_use": "true"}),
        ("cells/hs_isolo_1.stick", {"dont_use": "true"}),
        ("tests/cases/liberty/tc_not_isolation.stick", {}),
    ],
)
def test_dont_use_and_filler_cells(fake_characterise, repo, stick, marked):
    for corner, cell in fake_characterise(repo / stick, "--corner", TYPICAL).items():
        assert {name: cell.get(name) for name in ("dont_use", "is_filler_cell") if name in cell.simple} == marked, corner


# hs_lsup_1 on its schematic, with the kit's subcircuit devices in place of the CDL's M lines
@pytest.fixture(scope="module")
def shifter_netlist(repo, tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    (folder / "hs_lsup_1.spice").write_text(schematic("hs_lsup_1"))
    (folder / "hs_lsup_1.lef").write_text("MACRO hs_lsup_1\n  SIZE 5.76 BY 7.56 ;\nEND hs_lsup_1\n")
    (folder / "hs_lsup_1.stick").write_text((repo / "cells" / "hs_lsup_1.stick").read_text())
    return folder


def characterise_shifter(repo, folder, out, *options):
    command = [repo / "build" / "tools" / "hasp-char", "--jobs", "1", "--corner", TYPICAL, "--slews", "0.0186",
               "--netlists", folder, "--lef", folder, "--out", out, "--work", out / "work", *options, folder / "hs_lsup_1.stick"]
    return subprocess.run(command, cwd=repo, capture_output=True, text=True)


# At 300 fF the output settles about 10.1 ns after the input edge, past the 10 ns of the least window
def test_slow_shifter_gets_a_longer_window(tools, repo, shifter_netlist, tmp_path):
    result = characterise_shifter(repo, shifter_netlist, tmp_path, "--loads", "0.3")
    assert result.returncode == 0, result.stderr
    window = re.search(r"hs_lsup_1 A to Y at typ_1p20V_3p30V_25C waits (\S+) ns", result.stdout)
    assert window and float(window.group(1)) > 10
    assert (tmp_path / f"hasp_{TYPICAL}.lib").exists()


# The probe itself must see the output settle: 10 ns is just too short for the 10.1 ns it takes
@pytest.mark.parametrize("probe, settles", [("10", False), ("11", True)])
def test_probe_window_must_cover_the_settling(tools, repo, shifter_netlist, tmp_path, probe, settles):
    result = characterise_shifter(repo, shifter_netlist, tmp_path, "--loads", "0.3", "--probe", probe)
    assert (tmp_path / f"hasp_{TYPICAL}.lib").exists() == settles
    if settles:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert "hs_lsup_1 A to Y settling probe at typ_1p20V_3p30V_25C" in result.stderr
        assert "A_Y_state0_probe.sp" in result.stderr


# signoff's arcs check judges only the sum of the edges within a factor of 1.35, so each edge of the
# shifter is checked here, with the energy that VDDH delivers counted
def test_shifter_energy_from_both_supplies(tools, repo, shifter_netlist, tmp_path):
    result = characterise_shifter(repo, shifter_netlist, tmp_path, "--loads", "0.0234")
    assert result.returncode == 0, result.stderr
    sys.path.insert(0, str(repo / "scripts"))
    import liberty

    library = liberty.read(tmp_path / f"hasp_{TYPICAL}.lib")
    groups = {group.get("related_pg_pin"): group for group in liberty.power_groups(liberty.cell(library, "hs_lsup_1"), "Y", "A")}
    assert sorted(groups) == ["VDD", "VDDH"]
    table = {(supply, kind): liberty.table(library, groups[supply], kind).at(slew=0.0186, load=0.0234) * 1e3
             for supply in groups for kind in ("rise_power", "fall_power")}

    # Each supply on its own, VDDH less the load's C V2 on the rise
    core, io = single_edge_energy(shifter_netlist / "hs_lsup_1.spice", tmp_path / "rise", False, "hs_lsup_1", 15e-9)
    io -= 23.4e-15 * 3.3**2 * 1e15
    assert io > core
    assert table["VDDH", "rise_power"] == pytest.approx(io, rel=0.1)
    assert abs(table["VDD", "rise_power"] - core) < 0.1 * (core + io)
    core, io = single_edge_energy(shifter_netlist / "hs_lsup_1.spice", tmp_path / "fall", True, "hs_lsup_1", 15e-9)
    assert io > core
    assert table["VDDH", "fall_power"] == pytest.approx(io, rel=0.1)
    assert abs(table["VDD", "fall_power"] - core) < 0.1 * (core + io)
