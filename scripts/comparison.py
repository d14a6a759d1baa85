#!/usr/bin/env python3
"""Our typical Liberty beside the kit's stdcell Liberty, cell by cell."""

import argparse
import csv
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import liberty
import precision

from rst import heading, list_table, paragraph
import signoff_run
from verilog_view import SLEW_NS
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "shifter_study"))
import study  # noqa: E402

# Our cell, the kit's cell of the same function and drive, and our pin to the kit's pin
COUNTERPARTS = (
    ("hs_inv_1", "sg13g2_inv_1", {"A": "A", "Y": "Y"}),
    ("hs_inv_2", "sg13g2_inv_2", {"A": "A", "Y": "Y"}),
    ("hs_inv_4", "sg13g2_inv_4", {"A": "A", "Y": "Y"}),
    ("hs_buf_2", "sg13g2_buf_2", {"A": "A", "Y": "X"}),
    ("hs_buf_8", "sg13g2_buf_8", {"A": "A", "Y": "X"}),
    ("hs_nand2_1", "sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "Y"}),
    ("hs_nor2_1", "sg13g2_nor2_1", {"A": "A", "B": "B", "Y": "Y"}),
    ("hs_tiehi", "sg13g2_tiehi", {}),
    ("hs_tielo", "sg13g2_tielo", {}),
    ("hs_fill_1", "sg13g2_fill_1", {}),
    ("hs_fill_2", "sg13g2_fill_2", {}),
    ("hs_fill_4", "sg13g2_fill_4", {}),
)



@dataclass
class Shifter:
    """One of our level shifters, the nearest installed cell and our aims at typ with 10 fF."""

    cell: str
    kit_cell: str
    pins: dict
    area_um2: float
    delay_ns: float
    # Why a figure misses its aim, by figure name; a miss without a reason stops the generator
    reasons: dict = field(default_factory=dict)


# The nearest dual-supply standard cell installed under $PDK_ROOT is in the sky130 kit
SHIFTER_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
AIM_LOAD_PF = 0.010
SHIFTERS = (
    Shifter(
        "hs_lsup_1", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", {"A": "A", "Y": "X"}, area_um2=43, delay_ns=0.5,
        reasons={
            "area": "Every PMOS on VDDH must sit in a VDDH island below the strip. The island keeps NW.d1 plus NW.c1 "
            "(1.24 um) from the HV NMOS on either side and holds the two 2.4 um latch gates that keep the flip "
            "voltage under 0.85 V. Beside it the five fingers on inb (four of Y's pull-down and out's) fill the lower "
            "half of the cell, while the band above holds only the thin input PMOS (doc/shifter_study.rst).",
        },
    ),
    Shifter(
        "hs_lsup_4", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4", {"A": "A", "Y": "X"}, area_um2=95.2, delay_ns=0.5,
        reasons={
            "area": "hs_lsup_1's core and island with four times its output stage, which the 3.3 V devices' rows and "
            "ThickGateOx make longer than the kit's sg13g2_LevelUp box of 95.2 um2 (doc/shifter_study.rst).",
        },
    ),
)
THICK_OXIDE = (
    "A 3.3 V shifter is larger because every device that sees VDDH is a thick-oxide sg13_hv device, at least "
    "0.40 um long and drawn in rows of its own under ThickGateOx with its wider spacings, where the sky130 cell "
    "works between supplies of {low:g} to {high:g} V (its input_voltage_range) with thin-oxide devices 0.15 um long."
)
DELAY_EDGES = (("cell_rise", "delay rise"), ("cell_fall", "delay fall"))


@dataclass
class Isolation:
    """One of our isolation cells and the installed cell of the same function, each pin as (ours, the kit's)."""

    cell: str
    kit_cell: str
    data: tuple = ("A", "A")
    enable: tuple = ("ISO", "SLEEP")
    output: tuple = ("Y", "X")


# The installed isolation cells are in the same sky130 Liberty as the shifter
ISOLATION = (
    Isolation("hs_isolo_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1"),
    Isolation("hs_isohi_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1"),
)
ISOLATION_AREA = (
    "Our isolation cells are 7.56 um tall because they are drawn on the dual-supply template, whose VDDH strip "
    "runs through every cell, these two included, although they use VDD alone. The sky130 hd cells are 2.72 um "
    "tall, so at equal width the heights alone give ours 2.8 times the area."
)

FO4_FIGURE = "fo4.{cell}_{edge}_ps"
FO4_UNIT = "ps"
EDGES = ("rise", "fall")
TIMING_TABLES = (
    ("cell_rise", "delay rise", "ps"),
    ("cell_fall", "delay fall", "ps"),
    ("rise_transition", "slew rise", "ps"),
    ("fall_transition", "slew fall", "ps"),
)
PLACES = {"um2": 4, "fF": 2, "ps": 1, "fJ": 2, "pW": 1}
SCALE = {"um2": 1, "fF": 1000, "ps": 1000, "fJ": 1000, "pW": 1}


class ComparisonError(Exception):
    pass


# Table point nearest FO4
def nearest(indices, target):
    """Index nearest to target on a log scale; an exact tie takes the smaller index."""
    if target <= 0:
        raise ComparisonError(f"no log-scale neighbour of {target}")
    return min(indices, key=lambda index: (abs(math.log(index / target)), index))


def direction(pin_group):
    return pin_group.get("direction", "")


def output_arcs(cell_group):
    found = []
    for pin_group in cell_group.groups("pin"):
        if direction(pin_group) in ("output", "inout"):
            for related, timing in liberty.arcs(pin_group):
                found.append((related, pin_group.name, timing))
    return found


def fo4_point(library, cell_group):
    """(slew, load) of the kit cell's table point nearest a fanout of four, or None."""
    arcs = output_arcs(cell_group)
    inputs = [pin for pin in cell_group.groups("pin") if direction(pin) == "input"]
    if not arcs or not inputs:
        return None
    capacitance = max(pin.number("capacitance") for pin in inputs)

    first = liberty.table(library, arcs[0][2], "rise_transition")
    _, loads = first.column("load")
    _, slews = first.column("slew")
    load = nearest(loads, 4 * capacitance)

    slopes = []
    for _, _, timing in arcs:
        for kind in ("rise_transition", "fall_transition"):
            slopes.append(liberty.table(library, timing, kind).at(slew=slews[0], load=load))
    slew = nearest(slews, sum(slopes) / len(slopes))
    return slew, load


# Figures of one pair
def point_value(table, point):
    slew, load = point
    if liberty.index_of(table.column("slew")[1], slew) is not None and liberty.index_of(
        table.column("load")[1], load
    ) is not None:
        return table.at(slew=slew, load=load), True
    return table.interpolate(slew, load), False


def energy_at(library, cell_group, output, related, point):
    total, exact = 0.0, True
    for group in liberty.power_groups(cell_group, output, related):
        for kind in ("rise_power", "fall_power"):
            value, on_grid = point_value(liberty.table(library, group, kind), point)
            total += value
            exact = exact and on_grid
    return total, exact


def compare_pair(ours_library, kit_library, our_name, kit_name, pins):
    """Rows of (figure, unit, ours, kit, ours on the grid) and the FO4 point used."""
    ours = liberty.cell(ours_library, our_name)
    kit = liberty.cell(kit_library, kit_name)
    kit_pins = {kit_pin: our_pin for our_pin, kit_pin in pins.items()}
    for our_pin, kit_pin in pins.items():
        liberty.pin(ours, our_pin)
        liberty.pin(kit, kit_pin)

    rows = [("Area", "um2", ours.number("area"), kit.number("area"), True)]
    for pin_group in kit.groups("pin"):
        if direction(pin_group) != "input":
            continue
        if pin_group.name not in kit_pins:
            raise ComparisonError(
                f"the pin map of {our_name} has no pin for {kit_name}/{pin_group.name}"
            )
        our_pin = liberty.pin(ours, kit_pins[pin_group.name])
        rows.append(
            (f"{our_pin.name} capacitance", "fF", our_pin.number("capacitance"),
             pin_group.number("capacitance"), True)
        )

    point = fo4_point(kit_library, kit)
    for related, output, kit_timing in output_arcs(kit):
        for kit_pin in (related, output):
            if kit_pin not in kit_pins:
                raise ComparisonError(
                    f"the pin map of {our_name} has no pin for {kit_name}/{kit_pin}"
                )
        our_related, our_output = kit_pins[related], kit_pins[output]
        our_timing = liberty.arc(ours, our_output, our_related)
        arc_name = f"{our_related} to {our_output}"
        for kind, label, unit in TIMING_TABLES:
            our_value, exact = point_value(liberty.table(ours_library, our_timing, kind), point)
            kit_value, _ = point_value(liberty.table(kit_library, kit_timing, kind), point)
            rows.append((f"{arc_name} {label}", unit, our_value, kit_value, exact))
        our_energy, exact = energy_at(ours_library, ours, our_output, our_related, point)
        kit_energy, _ = energy_at(kit_library, kit, output, related, point)
        rows.append((f"{arc_name} energy", "fJ", our_energy, kit_energy, exact))

    leakage = (float(liberty.worst_leakage(ours)), float(liberty.worst_leakage(kit)))
    rows.append(("Leakage", "pW", *leakage, True))
    return rows, point


def ratio(ours, kit):
    if kit == 0:
        return None
    return ours / kit


def shown(value, unit):
    return f"{value * SCALE[unit]:.{PLACES[unit]}f}"


# Level shifters beside the installed one
def shifter_figures(ours_library, kit_library, shifter):
    """Rows (figure, unit, ours, aim, kit, status) of one shifter at its aim's point.

    Both cells are read at an input slew of SLEW_NS and a load of AIM_LOAD_PF, interpolated in their
    own tables. Status is "met", or "missed" and the recorded reason.
    """
    ours = liberty.cell(ours_library, shifter.cell)
    kit = liberty.cell(kit_library, shifter.kit_cell)
    kit_pins = {kit_pin: our_pin for our_pin, kit_pin in shifter.pins.items()}
    for our_pin, kit_pin in shifter.pins.items():
        liberty.pin(ours, our_pin)
        liberty.pin(kit, kit_pin)

    rows = [("Area", "um2", ours.number("area"), shifter.area_um2, kit.number("area"))]
    for related, output, kit_timing in output_arcs(kit):
        if related not in kit_pins or output not in kit_pins:
            raise ComparisonError(f"the pin map of {shifter.cell} has no pin for {shifter.kit_cell}/{related} or /{output}")
        our_timing = liberty.arc(ours, kit_pins[output], kit_pins[related])
        for kind, label in DELAY_EDGES:
            our_value = liberty.table(ours_library, our_timing, kind).interpolate(SLEW_NS, AIM_LOAD_PF)
            kit_value = liberty.table(kit_library, kit_timing, kind).interpolate(SLEW_NS, AIM_LOAD_PF)
            rows.append((f"{kit_pins[related]} to {kit_pins[output]} {label}", "ps", our_value, shifter.delay_ns, kit_value))
    if len(rows) == 1:
        kit.fail("no timing arc to compare")

    judged = []
    for figure, unit, our_value, aim, kit_value in rows:
        status = "met"
        if our_value > aim:
            reasons = [text for key, text in shifter.reasons.items() if figure.lower() == key or figure.endswith(" " + key)]
            if not reasons:
                raise ComparisonError(f"{shifter.cell} misses its aim of {aimed(aim, unit)} {unit} for {figure.lower()} "
                                      f"({shown(our_value, unit)} {unit}) and comparison.py records no reason")
            status = f"missed: {reasons[0]}"
        judged.append((figure, unit, our_value, aim, kit_value, status))
    return judged


def supply_levels(library, cell_group):
    """{pin: (supply, volts)} of a cell's signal pins, from related_power_pin and the voltage_map."""
    voltages = liberty.voltage_map(library)
    levels = {}
    for pin_group in cell_group.groups("pin"):
        supply = pin_group.value("related_power_pin")
        if supply not in voltages:
            pin_group.fail(f"supply {supply} has no voltage_map")
        levels[pin_group.name] = (supply, voltages[supply])
    return levels


def aimed(aim, unit):
    return f"{aim * SCALE[unit]:g}"


def shifter_table(rows, cell, kit_cell):
    table_rows = [
        (f"{figure} ({unit})", shown(ours, unit), f"at most {aimed(aim, unit)}", status, shown(kit, unit),
         f"{ratio(ours, kit):.2f}" if ratio(ours, kit) is not None else "n/a")
        for figure, unit, ours, aim, kit, status in rows
    ]
    return list_table(("Figure", cell, "Our aim", "Status", kit_cell, "HASP/sky130"), table_rows)


def shifter_conditions(kit_library, shifter):
    """Sentences on where both cells are read, the kit's supplies there, and why ours is larger."""
    kit = liberty.cell(kit_library, shifter.kit_cell)
    levels = supply_levels(kit_library, kit)
    inputs = [levels[pin.name] for pin in kit.groups("pin") if direction(pin) == "input"]
    outputs = [levels[pin.name] for pin in kit.groups("pin") if direction(pin) in ("output", "inout")]
    described = " and ".join(f"{supply} at {volts:g} V" for supply, volts in dict.fromkeys(inputs + outputs))
    sentences = [
        f"Both cells are read at an input slew of {SLEW_NS * 1000:g} ps and a load of {AIM_LOAD_PF * 1000:g} fF, "
        "interpolated between their table points, ours at the typical corner.",
        f"{shifter.kit_cell} is read from {shown_path(kit_library.path)}, library {kit_library.name} with operating "
        f"conditions {kit_library.get('default_operating_conditions', '?')} "
        f"({kit_library.number('nom_voltage'):g} V, {kit_library.number('nom_temperature'):g} C), whose "
        f"voltage_map puts {described}.",
    ]
    if {volts for _, volts in inputs} == {volts for _, volts in outputs}:
        sentences.append("Its input and output supplies are equal there, so its delays are those of the cell with both "
                         "supplies at one voltage, not of a shift from a lower supply.")
    ranges = kit.lists("input_voltage_range")
    if len(ranges) != 1 or len(ranges[0]) != 2:
        kit.fail("no input_voltage_range of two voltages")
    try:
        low, high = (float(value) for value in ranges[0])
    except ValueError:
        kit.fail(f"input_voltage_range {ranges[0]} is not two numbers")
    sentences.append(THICK_OXIDE.format(low=low, high=high))
    return sentences


def shown_path(path):
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(path)


def shifter_section(ours_library, kit_library, shifters=SHIFTERS):
    our_cells = [group.name for group in ours_library.groups("cell")]
    lines = heading("Level shifters", "-")
    lines += paragraph(
        "No Liberty of the IHP kit holds a level shifter, so our shifters are set beside the nearest dual-supply "
        f"standard cell installed under $PDK_ROOT, from the sky130 kit's Liberty {kit_library.name}. Each shifter "
        f"has aims of its own for area and for both edges at the typical corner with {AIM_LOAD_PF * 1000:g} fF. A "
        "figure that misses its aim is marked so, with the reason. hs_lsdn_2 takes a 3.3 V input, and the sky130 "
        "library of 3.3 V cells (sky130_fd_sc_hvl) is not installed under $PDK_ROOT, so hs_lsdn_2 is not set beside "
        "an installed cell."
    )
    status = []
    for shifter in shifters:
        liberty.cell(kit_library, shifter.kit_cell)
        aims = f"at most {aimed(shifter.area_um2, 'um2')} um2, both edges at most {aimed(shifter.delay_ns, 'ps')} ps"
        status.append((shifter.cell, shifter.kit_cell, aims, "compared" if shifter.cell in our_cells else "not built yet"))
    lines += list_table(("HASP cell", "Installed cell", "Our aims", "Status"), status)

    for shifter in shifters:
        if shifter.cell not in our_cells:
            continue
        lines += heading(f"{shifter.cell} and {shifter.kit_cell}", "~")
        lines += paragraph(*shifter_conditions(kit_library, shifter))
        lines += shifter_table(shifter_figures(ours_library, kit_library, shifter), shifter.cell, shifter.kit_cell)
    return lines


# Isolation cells beside the installed ones
def corner(library):
    return (f"{library.value('default_operating_conditions')} ({library.number('nom_voltage'):g} V, "
            f"{library.number('nom_temperature'):g} C)")


def isolation_figures(ours_library, kit_library, isolation):
    """Rows (figure, unit, ours, kit) of area and of the delays from the data and the enable pin.

    Both cells are read at an input slew of SLEW_NS and a load of AIM_LOAD_PF, interpolated in their own tables.
    """
    ours = liberty.cell(ours_library, isolation.cell)
    kit = liberty.cell(kit_library, isolation.kit_cell)

    # The kit marks its data and enable pins, which catches a pin map the wrong way round
    for (our_pin, kit_pin), marker in ((isolation.data, "isolation_cell_data_pin"),
                                       (isolation.enable, "isolation_cell_enable_pin")):
        liberty.pin(ours, our_pin)
        if liberty.pin(kit, kit_pin).get(marker) != "true":
            kit.fail(f"pin {kit_pin} is not marked {marker}")

    rows = [("Area", "um2", ours.number("area"), kit.number("area"))]
    our_output, kit_output = isolation.output
    for our_pin, kit_pin in (isolation.data, isolation.enable):
        our_timing = liberty.arc(ours, our_output, our_pin)
        kit_timing = liberty.arc(kit, kit_output, kit_pin)
        for kind, label in DELAY_EDGES:
            our_value = liberty.table(ours_library, our_timing, kind).interpolate(SLEW_NS, AIM_LOAD_PF)
            kit_value = liberty.table(kit_library, kit_timing, kind).interpolate(SLEW_NS, AIM_LOAD_PF)
            rows.append((f"{our_pin} to {our_output} {label}", "ps", our_value, kit_value))
    return rows


def isolation_section(ours_library, kit_library):
    lines = heading("Isolation cells", "-")
    lines += paragraph(
        "hs_isolo_1 holds Y at 0 and hs_isohi_1 holds it at 1 while ISO is asserted. No Liberty of the IHP kit holds "
        "an isolation cell, so each is set beside the sky130 input isolation cell of the same function from "
        f"{kit_library.name}, whose A, SLEEP and X are our A, ISO and Y.",
        f"Every delay is read at an input slew of {SLEW_NS * 1000:g} ps and a load of {AIM_LOAD_PF * 1000:g} fF, the "
        "point of the shifters, by bilinear interpolation between the table points around it in each library's own "
        f"tables. Ours are read at {corner(ours_library)} and the kit's at {corner(kit_library)} from "
        f"{shown_path(kit_library.path)}. Rise and fall name the edge at Y, so for hs_isolo_1 the ISO to Y fall is "
        "the clamp taking hold.",
    )
    lines += paragraph(ISOLATION_AREA)

    for isolation in ISOLATION:
        rows = [
            (f"{figure} ({unit})", shown(ours, unit), shown(kit, unit),
             f"{ratio(ours, kit):.2f}" if ratio(ours, kit) is not None else "n/a")
            for figure, unit, ours, kit in isolation_figures(ours_library, kit_library, isolation)
        ]
        lines += heading(f"{isolation.cell} and {isolation.kit_cell}", "~")
        lines += list_table(("Figure", isolation.cell, isolation.kit_cell, "HASP/sky130"), rows)
    return lines


# FO4 bench results
def key_line(text, key):
    """Line of the first place where a JSON text gives key, for messages."""
    quoted = json.dumps(key)
    for number, line in enumerate(text.splitlines(), 1):
        if quoted in line:
            return number
    return 1


def read_fo4(path):
    """(run, figures) from a CSV with a '# run:' line or a JSON object."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ComparisonError(f"{path}: cannot read: {error.strerror}") from None

    if path.suffix == ".json":
        try:
            content = json.loads(text)
        except json.JSONDecodeError as error:
            raise ComparisonError(f"{path}:{error.lineno}: {error.msg}") from None
        if not isinstance(content, dict):
            raise ComparisonError(f"{path}: expected an object with run and figures")
        run, figures = content.get("run"), content.get("figures")
        if not isinstance(figures, dict):
            raise ComparisonError(f"{path}: no figures")
        checked = {}
        for name, value in figures.items():
            # Python's JSON reader takes NaN and Infinity, which no bench prints as a figure
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ComparisonError(f"{path}:{key_line(text, name)}: figure {name} is {value!r}, not a number")
            checked[name] = float(value)
        figures = checked
    else:
        figures = {}
        run, body = signoff_run.split_comments(text)
        rows = list(csv.reader(line for _, line in body))
        if not rows or [cell.strip() for cell in rows[0]] != ["figure", "value"]:
            raise ComparisonError(f"{path}: the first row must be 'figure,value'")
        for (number, _), row in zip(body[1:], rows[1:]):
            if len(row) != 2:
                raise ComparisonError(f"{path}:{number}: expected a figure and a value")
            name = row[0].strip()
            try:
                value = float(row[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ComparisonError(f"{path}:{number}: {row[1]!r} is not a number")
            if name in figures:
                raise ComparisonError(f"{path}:{number}: {name} is given twice")
            figures[name] = value

    if not isinstance(run, str) or not run.strip():
        raise ComparisonError(f"{path}: no run is named")
    return run.strip(), figures


def fo4_figure(figures, path, cell, edge):
    """A bench figure, rounded to the digits that the bench repeats."""
    name = FO4_FIGURE.format(cell=cell, edge=edge)
    if name not in figures:
        raise ComparisonError(f"{path}: no figure {name}")
    try:
        return precision.rounded(figures[name], FO4_UNIT)
    except precision.PrecisionError as error:
        raise ComparisonError(f"{path}: figure {name}: {error}") from None


def names(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def without_counterpart(our_cells, listed, shifters=SHIFTERS):
    """Sentences on our cells that no kit standard cell matches, and which of them meet an installed sky130 cell."""
    others = [name for name in our_cells if name not in listed]
    if not others:
        return []
    installed = {shifter.cell for shifter in shifters} | {isolation.cell for isolation in ISOLATION}
    beside = [name for name in others if name in installed]
    sentences = [f"HASP cells with no counterpart among the kit's standard cells: {names(others)}."]
    if beside:
        sentences.append(f"{names(beside)} {'is' if len(beside) == 1 else 'are'} set beside installed sky130 cells "
                         "in the sections below.")
    return sentences


# Document
# Beside the kit's own level-up, from the shifter study's recorded run
LEVELUP_CELLS = ("hs_lsup_1", "hs_lsup_4")


def levelup_section(study_path):
    """Our shifters beside sg13g2_LevelUp, from a results file of the shifter study. Each of ours is
    taken on its extracted netlist, the kit's cell on its schematic, the only netlist it has."""
    try:
        run, results = study.read_results(study_path)
        corners, typical = study.read_corners()
        stress = [name for name, corner in corners.items() if "stress" in corner.groups]
        rows = []
        for cell, kind in [*((cell, "extracted") for cell in LEVELUP_CELLS), (study.KIT_CELL, "schematic")]:
            rows.append((
                cell, kind,
                study.shown(study.worst(results, cell, "schematic", "area", [""]), False),
                study.shown(study.worst(results, cell, kind, "rise_delay", [typical]), False),
                study.shown(study.worst(results, cell, kind, "fall_delay", [typical]), False),
                study.shown(study.worst(results, cell, kind, "flip_vdd", stress)),
                study.shown(study.worst(results, cell, kind, "ivddh_vdd_off", list(corners))),
            ))
    except study.StudyError as error:
        raise ComparisonError(str(error)) from None
    lines = heading(f"Beside {study.KIT_CELL}", "-")
    lines += paragraph(
        f"The kit's own level-up, {study.KIT_CELL} from its I/O library, has no Liberty, so our shifters are set "
        f"beside it with the shifter study's benches (doc/shifter_study.rst), in its run {run}. Delays are at "
        f"{typical} from A at half VDD to Y at half VDDH. The flip voltage is the worst over the stress corners, "
        "where the specification asks at most 0.85 V, and the VDDH current with VDD off the worst over every corner."
    )
    lines += list_table(("Cell", "Netlist", "Area", "Rise delay", "Fall delay", "Flip voltage", "VDDH current with VDD off"),
                        rows)
    return lines


def document(ours_library, kit_library, shifter_library, fo4=None, fo4_missing=None, counterparts=COUNTERPARTS,
             shifters=SHIFTERS, study_path=None):
    our_cells = [group.name for group in ours_library.groups("cell")]
    built = [entry for entry in counterparts if entry[0] in our_cells]
    listed = {entry[0] for entry in counterparts}

    def conditions(library):
        return f"{library.get('nom_voltage', '?')} V and {library.get('nom_temperature', '?')} C"

    lines = [
        f".. Generated by scripts/comparison.py from Liberty libraries {ours_library.name}, "
        f"{kit_library.name} and {shifter_library.name}; do not edit.",
        "",
        *heading("Comparison with the kit", "="),
    ]
    revision = kit_library.get("revision")
    comment = ours_library.get("comment")
    lines += paragraph(
        f"Every HASP cell with a counterpart among the kit's standard cells is set beside it here. "
        f"Our figures are read from hasp-char's Liberty library {ours_library.name} at "
        f"{conditions(ours_library)}"
        + (f", whose comment reads \"{comment}\"" if comment else "")
        + f". The kit's are read from {kit_library.name} at {conditions(kit_library)}"
        + (f" (revision {revision.strip('$ ').split(':')[-1].strip()})" if revision else "")
        + ". Our cells are twice the kit's height, so area is the figure to watch."
    )
    lines += paragraph(
        "Delays, output slews and energy are read at the kit's table point nearest a fanout of "
        "four of each kit cell. Its load index is the one nearest, on a log scale, to four times "
        "the kit cell's largest input capacitance. Its slew index is the one nearest to the kit "
        "cell's mean output slew at that load and the smallest slew index. Energy is the rise "
        "plus fall internal energy of the arc, and leakage is that of the worst input state (the "
        "cell leakage where a library lists no states). A value of ours that lies between our "
        "table points is interpolated and marked so. The ratio is ours over the kit's."
    )

    status = []
    for our_name, kit_name, _ in counterparts:
        liberty.cell(kit_library, kit_name)
        state = "compared" if our_name in our_cells else "not built yet"
        status.append((our_name, kit_name, state))
    lines += list_table(("HASP cell", "Kit cell", "Status"), status)
    lines += paragraph(*without_counterpart(our_cells, listed, shifters))

    for our_name, kit_name, pins in built:
        rows, point = compare_pair(ours_library, kit_library, our_name, kit_name, pins)
        lines += heading(f"{our_name} and {kit_name}", "-")
        if point is None:
            lines += paragraph(
                f"{kit_name} has no timing arc, so only area and leakage are compared."
            )
        else:
            lines += paragraph(
                f"Table point: input slew {point[0] * 1000:g} ps, load {point[1] * 1000:g} fF."
            )
        table_rows = []
        for figure, unit, ours, kit, exact in rows:
            share = ratio(ours, kit)
            table_rows.append(
                (
                    f"{figure} ({unit})",
                    shown(ours, unit) + ("" if exact else " (interpolated)"),
                    shown(kit, unit),
                    "n/a" if share is None else f"{share:.2f}",
                )
            )
        lines += list_table(("Figure", "HASP", "Kit", "HASP/kit"), table_rows)

    lines += shifter_section(ours_library, shifter_library, shifters)
    if study_path is not None:
        lines += levelup_section(study_path)
    lines += isolation_section(ours_library, shifter_library)

    lines += heading("FO4 bench", "-")
    if fo4 is None:
        lines += paragraph(f"The fo4 bench's results are not in this document: {fo4_missing}")
    else:
        path, run, figures = fo4
        timed = [entry for entry in built if output_arcs(liberty.cell(kit_library, entry[1]))]
        lines += paragraph(
            f"The delays below are the fo4 bench's figures from {run}, rounded to the "
            f"{precision.digits(FO4_UNIT)} significant digits that the bench repeats. Each cell drives four copies of "
            "itself, so a larger input capacitance counts against it here, where the table point above "
            "gives both cells the same load."
        )
        bench_rows = []
        for our_name, kit_name, _ in timed:
            for edge in EDGES:
                ours = fo4_figure(figures, path, our_name, edge)
                kit = fo4_figure(figures, path, kit_name, edge)
                share = ratio(float(ours), float(kit))
                bench_rows.append(
                    (our_name, kit_name, edge, ours, kit, "n/a" if share is None else f"{share:.2f}")
                )
        lines += list_table(
            ("HASP cell", "Kit cell", "Edge", "HASP (ps)", "Kit (ps)", "HASP/kit"), bench_rows
        )
    return "\n".join(lines).rstrip() + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("typical_lib", type=Path, help="our typical Liberty")
    parser.add_argument("kit_lib", type=Path, help="the kit's typ_1p20V_25C stdcell Liberty")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--shifter-lib", type=Path, help=f"the Liberty of the installed shifters and isolation cells, by default $PDK_ROOT/{SHIFTER_LIB}")
    results = parser.add_mutually_exclusive_group(required=True)
    results.add_argument("--fo4", type=Path, help="fo4 bench results, CSV or JSON")
    results.add_argument("--run", type=Path, help="signoff's output folder of a run with the fo4 bench")
    results.add_argument("--fo4-missing", metavar="REASON",
                         help="why there are no fo4 bench results yet")
    parser.add_argument("--corner", default="typ_1p20V_3p30V_25C", help="the corner of the fo4 figures in --run")
    parser.add_argument("--study", type=Path, help="a results file of the shifter study, for the shifters beside sg13g2_LevelUp")
    options = parser.parse_args(arguments)

    try:
        shifter_lib = options.shifter_lib
        if shifter_lib is None:
            if "PDK_ROOT" not in os.environ:
                raise ComparisonError("PDK_ROOT is not set and no --shifter-lib is given")
            shifter_lib = Path(os.environ["PDK_ROOT"]) / SHIFTER_LIB
        ours, kit = liberty.read(options.typical_lib), liberty.read(options.kit_lib)
        shifter_library = liberty.read(shifter_lib)
        fo4 = None
        if options.fo4 is not None:
            fo4 = (options.fo4, *read_fo4(options.fo4))
        if options.run is not None:
            run, values = signoff_run.read_run(options.run)
            figures = {f"fo4.{row}": value for (row, where), value in values.items() if where == options.corner}
            fo4 = (options.run, f"the {run}, corner {options.corner}", figures)
        text = document(ours, kit, shifter_library, fo4=fo4, fo4_missing=options.fo4_missing, study_path=options.study)
    except (ComparisonError, liberty.LibertyError, signoff_run.RunError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
