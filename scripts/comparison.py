#!/usr/bin/env python3
"""Our typical Liberty beside the kit's stdcell Liberty, cell by cell."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import liberty
from rst import heading, list_table, paragraph
import signoff_run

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

FO4_FIGURE = "fo4.{cell}_{edge}_ps"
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


# FO4 bench results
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
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ComparisonError(f"{path}: figure {name} is not a number: {value!r}")
            checked[name] = float(value)
        figures = checked
    else:
        run, figures = None, {}
        lines = text.splitlines()
        body = []
        for number, line in enumerate(lines, 1):
            if line.startswith("#"):
                key, _, value = line[1:].partition(":")
                if key.strip() == "run":
                    run = value.strip()
                continue
            if line.strip():
                body.append((number, line))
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
    name = FO4_FIGURE.format(cell=cell, edge=edge)
    if name not in figures:
        raise ComparisonError(f"{path}: no figure {name}")
    return figures[name]


# Document
def document(ours_library, kit_library, fo4=None, fo4_missing=None, counterparts=COUNTERPARTS):
    our_cells = [group.name for group in ours_library.groups("cell")]
    built = [entry for entry in counterparts if entry[0] in our_cells]
    listed = {entry[0] for entry in counterparts}

    def conditions(library):
        return f"{library.get('nom_voltage', '?')} V and {library.get('nom_temperature', '?')} C"

    lines = [
        f".. Generated by scripts/comparison.py from Liberty libraries {ours_library.name} and "
        f"{kit_library.name}; do not edit.",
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
    others = [name for name in our_cells if name not in listed]
    if others:
        lines += paragraph(f"HASP cells with no counterpart in the kit: {', '.join(others)}.")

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

    lines += heading("FO4 bench", "-")
    if fo4 is None:
        lines += paragraph(f"The fo4 bench's results are not in this document: {fo4_missing}")
    else:
        path, run, figures = fo4
        timed = [entry for entry in built if output_arcs(liberty.cell(kit_library, entry[1]))]
        lines += paragraph(
            f"The delays below are the fo4 bench's figures from {run}. Each cell drives four copies of "
            "itself, so a larger input capacitance counts against it here, where the table point above "
            "gives both cells the same load."
        )
        bench_rows = []
        for our_name, kit_name, _ in timed:
            for edge in EDGES:
                ours = fo4_figure(figures, path, our_name, edge)
                kit = fo4_figure(figures, path, kit_name, edge)
                share = ratio(ours, kit)
                bench_rows.append(
                    (our_name, kit_name, edge, f"{ours:g}", f"{kit:g}",
                     "n/a" if share is None else f"{share:.2f}")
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
    results = parser.add_mutually_exclusive_group(required=True)
    results.add_argument("--fo4", type=Path, help="fo4 bench results, CSV or JSON")
    results.add_argument("--run", type=Path, help="signoff's output folder of a run with the fo4 bench")
    results.add_argument("--fo4-missing", metavar="REASON",
                         help="why there are no fo4 bench results yet")
    parser.add_argument("--corner", default="typ_1p20V_3p30V_25C", help="the corner of the fo4 figures in --run")
    options = parser.parse_args(arguments)

    try:
        ours, kit = liberty.read(options.typical_lib), liberty.read(options.kit_lib)
        fo4 = None
        if options.fo4 is not None:
            fo4 = (options.fo4, *read_fo4(options.fo4))
        if options.run is not None:
            run, values = signoff_run.read_run(options.run)
            figures = {f"fo4.{row}": value for (row, where), value in values.items() if where == options.corner}
            fo4 = (options.run, f"the {run}, corner {options.corner}", figures)
        text = document(ours, kit, fo4=fo4, fo4_missing=options.fo4_missing)
    except (ComparisonError, liberty.LibertyError, signoff_run.RunError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
