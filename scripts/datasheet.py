#!/usr/bin/env python3
"""One-page datasheet of a cell, with a picture of its layout."""

import argparse
import csv
import io
import itertools
import json
import math
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from decimal import Decimal
from pathlib import Path

import comparison
import liberty
import precision
import signoff_run
from rst import heading, list_table, paragraph
from verilog_view import LOAD_PF, POINT_REFERENCE, SLEW_NS, SUPPLY_USES, ViewError, read_cell, verilog_function

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Bottom to top; later layers are drawn over earlier ones
DRAWN_LAYERS = (
    "NWell.drawing",
    "ThickGateOx.drawing",
    "pSD.drawing",
    "nSD.drawing",
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "Metal1.drawing",
    "Via1.drawing",
    "Metal2.drawing",
)
LABEL_LAYER = "Metal1.text"
BOUNDARY_LAYER = "prBoundary.boundary"
OPACITY = "0.45"
PIXELS_PER_UM = 50
MARGIN_NM = 240
LABEL_NM = 220

TIE_KINDS = {"ground": "a substrate tie", "power": "an NWell tie"}


# Kit layers and colours
def kit_layers(lyp):
    try:
        root = ElementTree.parse(lyp).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ViewError(f"{lyp}: cannot read the layer properties: {error}") from None
    layers = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        colour = properties.findtext("fill-color") or properties.findtext("frame-color")
        layers[name] = (int(layer), int(datatype), colour or "#808080")
    wanted = (*DRAWN_LAYERS, LABEL_LAYER, BOUNDARY_LAYER)
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise ViewError(f"{lyp}: no layer {', '.join(missing)}")
    return layers


# Layout picture
def contour(points, left, top):
    coordinates = [f"{point.x - left} {top - point.y}" for point in points]
    return f"M{coordinates[0]}L{' '.join(coordinates[1:])}Z"


def polygon_path(region, left, top):
    contours = []
    for polygon in region.each():
        contours.append(contour(list(polygon.each_point_hull()), left, top))
        for hole in range(polygon.holes()):
            contours.append(contour(list(polygon.each_point_hole(hole)), left, top))
    return "".join(sorted(contours))


def layout_svg(gds, lyp, cell=None):
    import klayout.db as db

    layers = kit_layers(lyp)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ViewError(f"{gds}: cannot read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ViewError(f"{gds}: {len(tops)} top cells, expected one")
    top_cell = tops[0]
    if cell is not None and top_cell.name != cell:
        raise ViewError(f"{gds}: the top cell is {top_cell.name}, not {cell}")

    def region(name):
        layer, datatype, _ = layers[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(top_cell.begin_shapes_rec(index)).merged()

    boundary = region(BOUNDARY_LAYER)
    if boundary.is_empty():
        raise ViewError(f"{gds}: cell {top_cell.name} has no {BOUNDARY_LAYER} shape")
    box = top_cell.bbox().enlarged(MARGIN_NM, MARGIN_NM)
    left, top = box.left, box.top
    width, height = box.width(), box.height()

    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f'<svg xmlns="http://www.w3.org/2000/svg" viewBox="0 0 {width} {height}" '
        f'width="{round(width * PIXELS_PER_UM / 1000)}" '
        f'height="{round(height * PIXELS_PER_UM / 1000)}">',
        f"<title>{top_cell.name}</title>",
        f'<rect width="{width}" height="{height}" fill="#ffffff"/>',
    ]
    for name in DRAWN_LAYERS:
        shapes = region(name)
        if shapes.is_empty():
            continue
        colour = layers[name][2]
        lines.append(
            f'<path class="{name.split(".")[0]}" fill="{colour}" fill-opacity="{OPACITY}" '
            f'fill-rule="evenodd" d="{polygon_path(shapes, left, top)}"/>'
        )
    lines.append(
        f'<path class="boundary" fill="none" stroke="{layers[BOUNDARY_LAYER][2]}" '
        f'stroke-width="50" d="{polygon_path(boundary, left, top)}"/>'
    )

    layer, datatype, _ = layers[LABEL_LAYER]
    index = layout.find_layer(layer, datatype)
    if index is not None:
        labels = sorted(
            (text.string, text.x, text.y)
            for text in db.Texts(top_cell.begin_shapes_rec(index)).each()
        )
        for string, x, y in labels:
            lines.append(
                f'<text x="{x - left}" y="{top - y}" font-family="sans-serif" '
                f'font-size="{LABEL_NM}" text-anchor="middle">{string}</text>'
            )
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# Corners and figures
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ViewError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ViewError(f"{path}: {error}") from None


def corner_processes(limits):
    """{corner: process} of a limits file, in its order."""
    corners = [(corner.get("name"), corner.get("process")) for corner in read_toml(limits).get("corner", [])]
    if any(not isinstance(name, str) for name, _ in corners):
        raise ViewError(f"{limits}: a [[corner]] has no name")
    if not corners:
        raise ViewError(f"{limits}: no [[corner]]")
    return dict(corners)


def stress_corners(limits, config):
    """The locked stress corners, then those the configuration adds."""
    corners = list(corner_processes(limits))
    added = [corner.get("name") for corner in read_toml(config).get("corner", [])]
    if any(not isinstance(name, str) for name in added):
        raise ViewError(f"{config}: a [[corner]] has no name")
    return corners + [name for name in added if name not in corners]


def read_corners(limits):
    corners = corner_processes(limits)
    typical = [name for name, process in corners.items() if process == "tt"]
    if len(typical) != 1:
        raise ViewError(f"{limits}: {len(typical)} corners of process tt, expected one")
    return list(corners), typical[0]


def scaled(value, factor, places):
    return str((Decimal(value) * factor).quantize(Decimal(1).scaleb(-places)))


def corner_figures(library, description):
    cell_group = liberty.cell(library, description["cell"])
    point = {"slew": SLEW_NS, "load": LOAD_PF}
    rows = []
    for related, output in cell_arcs(cell_group, description):
        timing = liberty.arc(cell_group, output, related)
        figures = [
            scaled(liberty.table(library, timing, kind).decimal_at(**point), 1000, 1)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        ]
        energy = liberty.internal_energy(library, cell_group, output, related, **point)
        rows.append((f"{related} to {output}", *figures, scaled(energy, 1000, 2)))
    return rows, scaled(liberty.worst_leakage(cell_group), 1, 1)


def cell_arcs(cell_group, description):
    outputs = [port["name"] for port in description["ports"] if port["use"] in ("output", "inout")]
    return [
        (related, output)
        for output in outputs
        for related, _ in liberty.arcs(liberty.pin(cell_group, output))
    ]


# Committed figures of signoff runs
ROUNDED = "each rounded to the digits that its bench repeats"
RESULTS_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def record_run(run_folder, output, spec):
    """Copies a run's spec/values.csv for the datasheets, each figure rounded to the digits its bench repeats."""
    run_folder = Path(run_folder)
    source = run_folder / "spec" / "values.csv"
    try:
        description, _ = signoff_run.read_run(run_folder)
        text = source.read_text()
    except signoff_run.RunError as error:
        raise ViewError(str(error)) from None
    except OSError as error:
        raise ViewError(f"{source}: cannot read: {error.strerror}") from None

    table = list(csv.reader(io.StringIO(text)))
    if not table or table[0] != RESULTS_COLUMNS:
        raise ViewError(f"{source}: the first row must be '{','.join(RESULTS_COLUMNS)}'")
    lines = [RESULTS_COLUMNS]
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(RESULTS_COLUMNS):
            raise ViewError(f"{source}:{number}: expected {len(RESULTS_COLUMNS)} columns")
        name, where, value, unit, netlist = row
        if name not in spec:
            raise ViewError(f"{source}:{number}: no [[spec]] row {name}")
        if spec[name].get("unit", unit) != unit:
            raise ViewError(f"{source}:{number}: {name} is in {unit}, where its [[spec]] row gives {spec[name]['unit']}")
        limits = {} if spec[name].get("stretch") else {"minimum": spec[name].get("min"), "maximum": spec[name].get("max")}
        try:
            lines.append([name, where, precision.rounded(value, unit, **limits), unit, netlist])
        except precision.PrecisionError as error:
            raise ViewError(f"{source}:{number}: {name} at {where}: {error}") from None

    body = io.StringIO()
    csv.writer(body, lineterminator="\n").writerows(lines)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(
        f"# Generated by scripts/datasheet.py --record-run from {source}; do not edit.\n# run: {description}\n"
        f"# precision: {precision.describe(row[3] for row in lines[1:])}\n"
        f"# repeatability: {precision.EVIDENCE}\n" + body.getvalue()
    )


def read_results(path):
    """(run, {row: [(where, value, unit, netlist)]}) from a file that record_run wrote."""
    try:
        run, body = signoff_run.split_comments(Path(path).read_text())
    except OSError as error:
        raise ViewError(f"{path}: cannot read: {error.strerror}") from None
    if not run:
        raise ViewError(f"{path}: no '# run:' line names the run")
    rows = list(csv.reader(io.StringIO("\n".join(line for _, line in body))))
    if not rows or rows[0] != RESULTS_COLUMNS:
        raise ViewError(f"{path}: the first row must be '{','.join(RESULTS_COLUMNS)}'")
    results = {}
    for (number, _), row in zip(body[1:], rows[1:]):
        if len(row) != len(RESULTS_COLUMNS):
            raise ViewError(f"{path}:{number}: expected {len(RESULTS_COLUMNS)} columns")
        name, where, text, unit, netlist = row
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ViewError(f"{path}:{number}: {name} at {where} is '{text}', not a number")
        results.setdefault(name, []).append((where, value, unit, netlist))
    return run, results


def spec_rows(*paths):
    """{name: [[spec]] table} over the given configuration and limits files."""
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            name = row.get("name")
            if not isinstance(name, str) or not isinstance(row.get("figure"), str):
                raise ViewError(f"{path}: a [[spec]] has no name or figure")
            if name in rows:
                raise ViewError(f"{path}: [[spec]] {name} is given twice")
            rows[name] = row
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("stretch"):
        return "none (stretch)"
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise ViewError(f"[[spec]] {row['name']} has no min, max or stretch")


def row_entries(results, path, name, corners):
    """Entries of one row, with one at least at each corner."""
    entries = results.get(name)
    if not entries:
        raise ViewError(f"{path}: no row {name}")
    for corner in corners:
        if not any(where == corner or where.startswith(corner + ",") for where, *_ in entries):
            raise ViewError(f"{path}: row {name} has no value at {corner}")
    return entries


def bench_table(sources, bench, cell):
    """(run, table) of the [[spec]] rows of one bench that belong to the cell, at every corner."""
    path, run, results = sources["results"]
    short = short_name(cell)
    rows = [row for row_name, row in sources["spec"].items()
            if row["figure"].split(".")[0].startswith(bench) and row_name.startswith(short + "_")]
    if not rows:
        raise ViewError(f"{cell}: no [[spec]] row of the {bench} bench is named {short}_*")
    table = []
    for row in rows:
        corners = row.get("corners", sources["corners"])
        for where, value, unit, netlist in row_entries(results, path, row["name"], corners):
            table.append((row.get("about", row["name"]), where, f"{value:g} {unit}".strip(), limit_text(row), netlist))
    return run, list_table(("Figure", "Where", "Value", "Limit", "Netlist"), table)


# Level shifters
def short_name(cell):
    return cell[len("hs_"):] if cell.startswith("hs_") else cell


def shifter_kind(cell_group):
    if cell_group.get("is_level_shifter") != "true":
        return None
    return cell_group.value("level_shifter_type")


def falling_input_delay(library, cell_group, related, output, load):
    """Delay from a falling input, whichever output edge it gives."""
    timing = liberty.arc(cell_group, output, related)
    sense = timing.value("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        timing.fail(f"timing_sense {sense} has no single falling-input edge")
    falling = "cell_fall" if sense == "positive_unate" else "cell_rise"
    rising = "cell_rise" if sense == "positive_unate" else "cell_fall"
    return (liberty.table(library, timing, falling).at(slew=SLEW_NS, load=load),
            liberty.table(library, timing, rising).at(slew=SLEW_NS, load=load))


def margin(limit, value):
    return f"{Decimal(str(limit)) - Decimal(str(value)):.3f}"


def least_margin(flips, limit):
    """The sentence naming the corners whose flip voltage comes nearest the limit."""
    least = max(flips.values())
    corners = [corner for corner, value in flips.items() if value == least]
    where = " and ".join(corners)
    if least > limit:
        return f"At {where} the latch needs {least:g} V, {margin(least, limit)} V over the limit."
    return f"The least margin is at {where}, where the latch flips at {least:g} V, {margin(limit, least)} V inside the limit."


def ps(value):
    return f"{value * 1000:.1f} ps" if value < 1 else f"{value:.2f} ns"


def slow_edge(libraries, slow, description, cell_group):
    """Sentences on the falling-input delay at the slow corners."""
    sentences = []
    for related, output in cell_arcs(cell_group, description):
        near, largest = [], []
        slower_everywhere = True
        for corner in slow:
            library = libraries[corner]
            own = liberty.cell(library, description["cell"])
            falling, rising = falling_input_delay(library, own, related, output, LOAD_PF)
            _, loads = liberty.table(library, liberty.arc(own, output, related), "cell_fall").column("load")
            falling_largest, _ = falling_input_delay(library, own, related, output, loads[-1])
            near.append(f"{ps(falling)} at {corner}")
            largest.append(ps(falling_largest))
            slower_everywhere = slower_everywhere and falling > rising
        what = (f"A falling edge on {related} is the slow one, because {output}'s pull-down, driven from inb at VDD, "
                "must win against the output PMOS until the long latch PMOS has pulled outb up to VDDH."
                if slower_everywhere else
                f"At the slow corners a falling edge on {related} is not always the slower one.")
        sentences += [
            what,
            f"From {related} falling, {output} moves in {' and '.join(near)} "
            f"(input slew {SLEW_NS * 1000:g} ps, load {LOAD_PF * 1000:g} fF), and in {' and '.join(largest)} at the "
            f"table's largest load of {loads[-1] * 1000:g} fF.",
        ]
    return sentences


def rail_voltage(library, rail):
    voltages = liberty.voltage_map(library)
    if rail not in voltages:
        library.fail(f"supply {rail} has no voltage_map")
    return voltages[rail]


def unbounded_pairing(libraries, slow, cell_group):
    """A sentence when the cell declares a VDDH above the one that the slow files pair with the lowest VDD."""
    ranges = cell_group.lists("output_voltage_range")
    if len(ranges) != 1 or len(ranges[0]) != 2:
        cell_group.fail("needs one output_voltage_range of two values")
    try:
        highest = float(ranges[0][1])
    except ValueError:
        cell_group.fail(f"output_voltage_range ({', '.join(ranges[0])}) is not a pair of numbers")
    vdd = min(rail_voltage(libraries[corner], "VDD") for corner in slow)
    vddh = max(rail_voltage(libraries[corner], "VDDH") for corner in slow)
    if highest <= vddh:
        return []
    return [
        f"The cell takes VDDH up to {highest:g} V, but the slow files pair VDD at {vdd:g} V with VDDH at {vddh:g} V only. "
        f"With VDDH above {vddh:g} V and VDD at {vdd:g} V the delay from a falling input is longer than at the slow corners, "
        "because the output PMOS that the pull-down must win against grow stronger with VDDH while the pull-down's own gate "
        "stays at VDD. "
        "No Liberty file bounds that arc there, so a block that allows such a pairing must time it at a corner of its own "
        "or with a margin."
    ]


# Corners at which VDD cycled under VDDH, with A back at the other level, takes a shifter's peak
# VDDH current over its limit. No bench runs that cycle yet, and each entry stands in signoff/pending.
VDD_CYCLE_OVER_LIMIT = {"hs_lsup_4": ("fast_1p32V_3p60V_m40C", "slow_1p08V_3p00V_m40C")}


def vdd_cycle(name, spec):
    """Sentences on VDD cycled while VDDH stays up, a case that the bench does not run."""
    sentences = [
        "When VDD is cycled while VDDH stays up, the latch keeps the last Y. If A returns at the other level, inb turns "
        "on Y's pull-down while the output PMOS are still fully on, and the two fight until VDD passes the flip voltage "
        "and the latch flips. Y is correct once VDD is up, but the peak current in the table above does not cover this "
        "cycle."
    ]
    if name in VDD_CYCLE_OVER_LIMIT:
        row = f"{short_name(name)}_seq_ivddh_peak_ua"
        if not {"max", "unit"} <= spec.get(row, {}).keys():
            raise ViewError(f"{name}: the limits have no [[spec]] {row} with a max and a unit")
        corners = " and ".join(VDD_CYCLE_OVER_LIMIT[name])
        sentences.append(f"On it the peak VDDH current goes over the {spec[row]['max']:g} {spec[row]['unit']} limit at "
                         f"{corners} with the bench's 10 us ramps, and a faster VDD ramp raises it. This stands as a row "
                         "of signoff/pending.")
    else:
        sentences.append("No bench of the project runs this cycle on this cell, which stands as a row of signoff/pending.")
    return sentences


def shifter_pages(description, libraries, typical, slow, sources):
    """The sections of a latch shifter (type LH) beyond those of every cell."""
    name = description["cell"]
    short = short_name(name)
    typical_cell = liberty.cell(libraries[typical], name)
    lines = heading("Level shifting", "-")
    lines += paragraph(*slow_edge(libraries, slow, description, typical_cell),
                       *unbounded_pairing(libraries, slow, typical_cell))
    lines += paragraph(
        f"VDD must be valid before {', '.join(port['name'] for port in description['ports'] if port['use'] == 'output')} "
        "is used. With VDDH up and VDD off, both pull-downs are off and the latch holds whatever state mismatch gives it "
        "(design review, row 1). The output's pull-down, driven from inb, is off as well, so the output stage draws "
        "nothing from VDDH, and the output sits at VDDH or floats until VDD passes the flip voltage. A floating output "
        "drifts anywhere from 0.3 to 2.7 V within milliseconds, so a 3.3 V receiver on it draws current unless it is "
        "gated or VDDH goes down with VDD. No cell powered from VDD can clamp it then."
    )

    # Power sequencing
    run, table = bench_table(sources, "power_sequencing", name)
    lines += heading("Power sequencing", "-")
    lines += paragraph(
        "The power-sequencing bench ramps VDD and VDDH from 0 V in both orders, with A held low and high. Its figures "
        f"below come from the {run}, {ROUNDED}."
    )
    lines += table
    lines += paragraph(*vdd_cycle(name, sources["spec"]))

    # Contention at the stress corners
    stress_path, stress_run, stress_results = sources["stress_results"]
    flip_name = f"{short}_flip_vdd"
    if flip_name not in sources["stress_spec"]:
        raise ViewError(f"{name}: the stress limits have no [[spec]] {flip_name}")
    flip = sources["stress_spec"][flip_name]
    if "max" not in flip:
        raise ViewError(f"{name}: [[spec]] {flip_name} has no max")
    entries = {where: (value, netlist) for where, value, _, netlist in
               row_entries(stress_results, stress_path, flip_name, sources["stress_corners"])}
    lines += heading("Flip voltage", "-")
    lines += paragraph(
        "The latch must still switch both ways with VDD well under its slow value, at the skewed corners where "
        "contention is worst. The figure is the lowest VDD at which it does, and the margin is what is left to the "
        f"specification's {flip['max']:g} V.",
        least_margin({corner: entries[corner][0] for corner in sources["stress_corners"]}, flip["max"]),
        f"These figures come from the {stress_run}, {ROUNDED}.",
    )
    lines += list_table(
        ("Stress corner", "Flip VDD (V)", f"Margin to {flip['max']:g} V (V)", "Netlist"),
        [(corner, f"{entries[corner][0]:g}", margin(flip["max"], entries[corner][0]), entries[corner][1])
         for corner in sources["stress_corners"]],
    )

    # Beside the installed shifter
    shifters = [shifter for shifter in comparison.SHIFTERS if shifter.cell == name]
    if not shifters:
        raise ViewError(f"{name}: comparison.py lists no installed shifter to set it beside")
    shifter = shifters[0]
    kit_library = sources["shifter_library"]()
    try:
        rows = comparison.shifter_figures(libraries[typical], kit_library, shifter)
        conditions = comparison.shifter_conditions(kit_library, shifter)
    except comparison.ComparisonError as error:
        raise ViewError(str(error)) from None
    lines += heading(f"Beside {shifter.kit_cell}", "-")

    def listed(met):
        found = [f"{'area' if figure == 'Area' else figure} ({comparison.shown(ours, unit)} {unit})"
                 for figure, unit, ours, _, _, status in rows if (status == "met") == met]
        return ", ".join(found[:-1]) + " and " + found[-1] if len(found) > 1 else "".join(found)

    reached, missed = listed(True), listed(False)
    lines += paragraph(
        f"Our aims for {name} are at most {comparison.aimed(shifter.area_um2, 'um2')} um2 and both edges at most "
        f"{comparison.aimed(shifter.delay_ns, 'ps')} ps at the typical corner with {comparison.AIM_LOAD_PF * 1000:g} fF.",
        f"It meets the aim for {reached}." if reached else "It meets none of them.",
        f"It misses the aim for {missed}, for the reason given in the table." if missed else "",
        *conditions,
    )
    lines += comparison.shifter_table(rows, name, shifter.kit_cell)
    return lines


def negative_delays(libraries, corners, description, cell_group):
    """Sentences on the table entries below zero, corner by corner."""
    found = []
    for corner in corners:
        own = liberty.cell(libraries[corner], description["cell"])
        for related, output in cell_arcs(cell_group, description):
            timing = liberty.arc(own, output, related)
            for kind in ("cell_rise", "cell_fall"):
                table = liberty.table(libraries[corner], timing, kind)
                position, slews = table.column("slew")
                loads = len(table.entries) // len(slews)
                negative = [(value, index // loads if position == 0 else index % len(slews))
                            for index, (_, value) in enumerate(table.entries) if value < 0]
                if negative:
                    least, _ = min(negative)
                    first_slew = min(slews[index] for _, index in negative)
                    edge = "rise" if kind == "cell_rise" else "fall"
                    found.append(f"{related} to {output} {edge} at {corner} from an input slew of {first_slew:g} ns, "
                                 f"down to {least * 1000:.1f} ps")
    if not found:
        return ["No delay in the Liberty is negative."]
    point = f"{SLEW_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF"
    return [f"The Liberty keeps negative delays as they are, and the Verilog model holds only the point at {point}: "
            + "; ".join(found) + "."]


def down_shifter_pages(description, libraries, corners, typical, sources):
    """The sections of a shifter from VDDH to VDD (type HL) beyond those of every cell."""
    name = description["cell"]
    typical_cell = liberty.cell(libraries[typical], name)
    lines = heading("Level shifting", "-")
    lines += paragraph(
        "The input stage switches far below half of VDDH, because its PMOS sees only VDD as gate drive. With a slow "
        "input edge the output can therefore move before the input has reached the 50 % point that Liberty measures "
        "from, which gives a negative delay.",
        *negative_delays(libraries, corners, description, typical_cell),
    )
    run, table = bench_table(sources, "lsdn_input", name)
    lines += heading("Input threshold and overdrive", "-")
    lines += paragraph(
        "The switching threshold is the input voltage at which the output crosses half of VDD, with both supplies at "
        "the corner's values. The input must therefore come from a 3.3 V CMOS output that swings close to VSS. The "
        "overdrive figures hold VDD at 1.08 V while the input sits at 3.6 V. The floating-input figure is the peak VDD "
        "current with VDDH off and the input swept from VSS to VDDH, as an input left floating by a switched-off driver "
        "may sit. While VDD is up, the input must be held at VSS whenever its driver is off (design review, row 30). "
        f"These figures come from the {run}, {ROUNDED}."
    )
    lines += table
    return lines


def logic_value(function, inputs, values):
    """Value of a Liberty function for the given input levels (0 or 1)."""
    text = verilog_function(function, inputs).replace("1'b0", "0").replace("1'b1", "1")
    return eval(text, {"__builtins__": {}}, dict(values)) & 1


def isolation_pages(description, cell_group, sources):
    """The isolation section: the clamp, and the isolation bench's figures."""
    name = description["cell"]
    inputs = [port["name"] for port in description["ports"] if port["use"] == "input"]
    enable = [pin for pin in inputs if liberty.pin(cell_group, pin).get("isolation_cell_enable_pin") == "true"]
    data = [pin for pin in inputs if liberty.pin(cell_group, pin).get("isolation_cell_data_pin") == "true"]
    if len(enable) != 1 or not data:
        cell_group.fail("an isolation cell needs one isolation_cell_enable_pin and at least one isolation_cell_data_pin")
    outputs = [port["name"] for port in description["ports"] if port["use"] == "output"]
    others = [pin for pin in inputs if pin != enable[0]]
    clamps = []
    for output in outputs:
        function = liberty.pin(cell_group, output).value("function")

        # Every level of every other input, because two data pins can cancel where they are equal (A ^ B)
        held = {logic_value(function, inputs, {**dict(zip(others, levels)), enable[0]: 1})
                for levels in itertools.product((0, 1), repeat=len(others))}
        if len(held) != 1:
            cell_group.fail(f"{output} = {function} is not held at one value while {enable[0]} is asserted")
        clamps.append(f"{output} at {held.pop()}")
    data_text = " and ".join(data)
    lines = heading("Isolation", "-")
    lines += paragraph(
        f"While {enable[0]} is asserted (high), the cell holds {' and '.join(clamps)}, whatever {data_text} "
        f"{'does' if len(data) == 1 else 'do'}. "
        f"{data_text} may then come from a region that is switched off and float anywhere between VSS and VDD. "
        "The cell runs on VDD, which must stay up, so it does not define its output while VDD is off "
        "(design review, row 1).",
    )
    run, table = bench_table(sources, "isolation", name)
    lines += paragraph(
        f"The isolation bench sweeps {data_text} from VSS to VDD with {enable[0]} asserted at every locked corner, and "
        "reports the largest distance of the output from its clamp value and the peak VDD current over the sweep. "
        f"These figures come from the {run}, {ROUNDED}."
    )
    lines += table
    return lines


# Page
def is_fill(description, cell_group):
    """Whether the Liberty marks the cell as a fill, which must then be dont_use and hold no tie or signal pin."""
    value = cell_group.get("is_filler_cell", "false")
    if value not in ("true", "false"):
        cell_group.fail(f"is_filler_cell is {value!r}, not true or false")
    if value == "false":
        return False
    if cell_group.get("dont_use") != "true":
        cell_group.fail("a filler cell must be dont_use")
    found = [f"pin {port['name']}" for port in description["ports"] if port["use"] not in SUPPLY_USES]
    found += [f"tie {supply}" for supply in description.get("ties", [])]
    if found:
        raise ViewError(f"{description['cell']}: the Liberty marks it a filler cell, but it has {' and '.join(found)}")
    return True


def what_it_does(description, cell_group):
    name = description["cell"]
    ports = {port["name"]: port for port in description["ports"]}
    if is_fill(description, cell_group):
        return [
            "It holds no device and no tie. It carries the VDD and VSS rails, the VDDH strip, the NWell band and "
            "the pSD band of the template across its width, so a gap in a row that is closed with fills leaves "
            "none of them broken.",
            "The Liberty marks it ``is_filler_cell`` and ``dont_use``, so synthesis never maps logic onto it.",
        ]
    sentences = []
    outputs = [port for port in description["ports"] if port["use"] in ("output", "inout")]
    for port in outputs:
        function = liberty.pin(cell_group, port["name"]).get("function")
        if function is None:
            liberty.pin(cell_group, port["name"]).fail("no function")
        sentences.append(f"Its function is ``{port['name']} = {function}``.")
    if not outputs:
        sentences.append(f"{name} has no logic.")

    ties = []
    for supply in description.get("ties", []):
        if supply not in ports or ports[supply]["use"] not in TIE_KINDS:
            raise ViewError(f"{name}: tie {supply} is not a supply port of the cell")
        ties.append(f"{TIE_KINDS[ports[supply]['use']]} under {supply}")
    if ties:
        sentences.append(f"It holds {' and '.join(ties)}.")
    return sentences


def read_template(path):
    """{key: Decimal} of the template's lengths that a datasheet gives, each a positive number of um."""
    try:
        text = path.read_text()
        template = json.loads(text)
    except (OSError, json.JSONDecodeError) as error:
        raise ViewError(f"{path}: cannot read: {error}") from None
    if not isinstance(template, dict):
        raise ViewError(f"{path}: expected an object")
    lengths = {}
    for key in ("site", "tap_pitch"):
        if key not in template:
            raise ViewError(f"{path}: the template has no {key!r}")
        value = template[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ViewError(f"{path}:{comparison.key_line(text, key)}: {key} is {value!r}, not a positive length in um")
        lengths[key] = Decimal(str(value))
    return lengths


def page(description, libraries, corners, typical, template, svg_name, processes=None, sources=None):
    name = description["cell"]
    for key in ("about", "width_um", "height_um"):
        if key not in description:
            raise ViewError(f"{name}: the cell description has no {key!r}")
    typical_cell = liberty.cell(libraries[typical], name)
    site = template["site"]
    width = Decimal(str(description["width_um"]))
    height = Decimal(str(description["height_um"]))
    sites = width / site
    if sites != sites.to_integral_value():
        raise ViewError(f"{name}: width {width} um is not a whole number of {site} um sites")

    lines = [
        f".. Generated by scripts/datasheet.py from {name}'s description, its GDS and the "
        "hasp Liberty at every corner; do not edit.",
        "",
        name,
        "=" * len(name),
        "",
        *paragraph(
            description["about"].rstrip(".") + ".", *what_it_does(description, typical_cell)
        ),
    ]
    if description.get("notes"):
        lines += paragraph(*description["notes"])
    kind = shifter_kind(typical_cell)
    if kind:
        levels = [f"{port['name']} on {port['supply']}" for port in description["ports"] if port["use"] in ("input", "output")]
        lines += paragraph(f"It is a level shifter of type {kind}, with {' and '.join(levels)}.")
    if description.get("ties"):
        tap_pitch = template["tap_pitch"].normalize()
        lines += paragraph(f"Rows need a tap every {tap_pitch:f} um, the template's tap pitch.")
    lines += [f".. image:: {svg_name}", ""]
    lines += paragraph(
        f"The cell is {sites:f} site{'' if sites == 1 else 's'} ({width:f} um) wide and {height:f} um tall, with an area "
        f"of {width * height:f} um2."
    )
    lines += ["Pins", "----", ""]

    pin_rows = []
    for port in description["ports"]:
        capacitance = limit = ""
        if port["use"] not in SUPPLY_USES:
            pin_group = liberty.pin(typical_cell, port["name"])
            if port["use"] in ("input", "inout"):
                capacitance = scaled(liberty.decimal(pin_group, "capacitance"), 1000, 2)
            if port["use"] in ("output", "inout"):
                limit = scaled(liberty.decimal(pin_group, "max_capacitance"), 1000, 1)
        pin_rows.append((port["name"], port["use"], port.get("supply", ""), capacitance, limit))
    lines += list_table(
        ("Pin", "Direction", "Supply", f"Capacitance at {typical} (fF)", "Max capacitance (fF)"), pin_rows
    )
    if any(row[-1] for row in pin_rows):
        lines += paragraph(
            "An output's max capacitance is the largest load at which its slew stays within the last "
            "input slew of the tables at every corner."
        )

    lines += ["Corners", "-------", ""]
    arcs = cell_arcs(typical_cell, description)
    if arcs:
        lines += paragraph(
            "Delays and output slews are read at an input slew of "
            f"{scaled(str(SLEW_NS), 1000, 1)} ps and a load of "
            f"{scaled(str(LOAD_PF), 1000, 1)} fF, the kit's table point nearest a "
            f"fanout of four of {POINT_REFERENCE}. Energy is the rise plus fall internal energy "
            "at that point, and leakage is that of the worst input state."
        )
        header = (
            "Corner", "Arc", "Delay rise (ps)", "Delay fall (ps)", "Slew rise (ps)",
            "Slew fall (ps)", "Energy (fJ)", "Leakage (pW)",
        )
    else:
        lines += paragraph("Leakage is that of the worst input state.")
        header = ("Corner", "Leakage (pW)")

    rows = []
    for corner in corners:
        arc_rows, leakage = corner_figures(libraries[corner], description)
        if not arcs:
            rows.append((corner, leakage))
        for arc_row in arc_rows:
            rows.append((corner, *arc_row, leakage))
    lines += list_table(header, rows)

    lines += paragraph(
        "The figures come from the Liberty that hasp-char wrote for the corners "
        f"{', '.join(corners)}, characterised on the netlist that ``signoff extract`` writes, with its parallel capacitors merged."
    )

    if kind == "LH":
        if sources is None or processes is None:
            raise ViewError(f"{name}: a level shifter's page needs the committed results of the signoff runs")
        slow = [corner for corner in corners if processes.get(corner) == "ss"]
        if not slow:
            raise ViewError(f"{name}: no corner of process ss for the slow edge")
        lines += shifter_pages(description, libraries, typical, slow, sources)
    elif kind == "HL":
        if sources is None:
            raise ViewError(f"{name}: a level shifter's page needs the committed results of the signoff runs")
        lines += down_shifter_pages(description, libraries, corners, typical, sources)
    if typical_cell.get("is_isolation_cell") == "true":
        if sources is None:
            raise ViewError(f"{name}: an isolation cell's page needs the committed results of the signoff run")
        lines += isolation_pages(description, typical_cell, sources)
    return "\n".join(lines)


def shifter_sources(options, corners):
    """What a latch shifter's page reads beyond the Liberty, each read when first needed."""
    def results(path):
        return (path, *read_results(path))

    stress_spec = spec_rows(options.stress_config, options.stress_limits)
    installed = []

    def shifter_library():
        if not installed:
            path = options.shifter_lib
            if path is None:
                if "PDK_ROOT" not in os.environ:
                    raise ViewError("PDK_ROOT is not set and no --shifter-lib is given")
                path = Path(os.environ["PDK_ROOT"]) / comparison.SHIFTER_LIB
            installed.append(liberty.read(path))
        return installed[0]

    return {
        "corners": corners,
        "spec": spec_rows(options.config, options.limits),
        "results": results(options.results),
        "stress_spec": stress_spec,
        "stress_corners": stress_corners(options.stress_limits, options.stress_config),
        "stress_results": results(options.stress_results),
        "shifter_library": shifter_library,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_json", type=Path, nargs="?")
    parser.add_argument("gds", type=Path, nargs="?")
    parser.add_argument("--limits", type=Path, default=Path("signoff/hasp.limits.toml"))
    parser.add_argument("--lib", default="build/views/lib/hasp_{corner}.lib",
                        help="Liberty path with {corner} in it")
    parser.add_argument("--template", type=Path, default=Path("template/hs_template.json"))
    parser.add_argument("--lyp", type=Path, help="the kit's KLayout layer properties")
    parser.add_argument("--out-dir", type=Path, default=Path("build/views/datasheets"))
    shifters = parser.add_argument_group("level shifters")
    shifters.add_argument("--config", type=Path, default=Path("signoff/hasp.toml"),
                          help="the sign-off configuration whose [[spec]] rows hold the power-sequencing limits")
    shifters.add_argument("--stress-limits", type=Path, default=Path("signoff/hasp_stress.limits.toml"))
    shifters.add_argument("--stress-config", type=Path, default=Path("signoff/hasp_stress.toml"),
                          help="the stress configuration, whose own corners follow the locked ones")
    shifters.add_argument("--results", type=Path, default=Path("doc/results/hasp_values.csv"),
                          help="figures of a whole run of the configuration, as --record-run wrote them")
    shifters.add_argument("--stress-results", type=Path, default=Path("doc/results/hasp_stress_values.csv"))
    shifters.add_argument("--shifter-lib", type=Path,
                          help=f"the installed shifter's Liberty, by default $PDK_ROOT/{comparison.SHIFTER_LIB}")
    parser.add_argument("--record-run", nargs=2, type=Path, metavar=("RUN", "OUTPUT"),
                        help="copy the figures of the signoff run in folder RUN to OUTPUT, rounded by the [[spec]] rows of "
                             "--config and --limits, and nothing else")
    options = parser.parse_args(arguments)

    if options.record_run:
        try:
            record_run(*options.record_run, spec_rows(options.config, options.limits))
        except ViewError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if options.cell_json is None or options.gds is None:
        parser.error("a datasheet needs the cell's description and its GDS")

    try:
        lyp = options.lyp
        if lyp is None:
            if "PDK_ROOT" not in os.environ:
                raise ViewError("PDK_ROOT is not set and no --lyp is given")
            lyp = Path(os.environ["PDK_ROOT"]) / LYP
        description = read_cell(options.cell_json)
        corners, typical = read_corners(options.limits)
        processes = corner_processes(options.limits)
        libraries = {
            corner: liberty.read(options.lib.format(corner=corner)) for corner in corners
        }
        template = read_template(options.template)
        name = description["cell"]
        sources = None
        typical_cell = liberty.cell(libraries[typical], name)
        if shifter_kind(typical_cell) or typical_cell.get("is_isolation_cell") == "true":
            sources = shifter_sources(options, corners)
        text = page(description, libraries, corners, typical, template, f"{name}.svg", processes, sources)
        picture = layout_svg(options.gds, lyp, name)
    except (ViewError, liberty.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    options.out_dir.mkdir(parents=True, exist_ok=True)
    (options.out_dir / f"{name}.svg").write_text(picture)
    (options.out_dir / f"{name}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
