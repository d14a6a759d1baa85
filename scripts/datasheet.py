#!/usr/bin/env python3
"""One-page datasheet of a cell, with a picture of its layout."""

import argparse
import json
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from decimal import Decimal
from pathlib import Path

import liberty
from rst import list_table, paragraph
from verilog_view import LOAD_PF, POINT_REFERENCE, SLEW_NS, SUPPLY_USES, ViewError, read_cell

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
def read_corners(limits):
    try:
        settings = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise ViewError(f"{limits}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ViewError(f"{limits}: {error}") from None
    corners = [(corner.get("name"), corner.get("process")) for corner in settings.get("corner", [])]
    if any(not isinstance(name, str) for name, _ in corners):
        raise ViewError(f"{limits}: a [[corner]] has no name")
    if not corners:
        raise ViewError(f"{limits}: no [[corner]]")
    typical = [name for name, process in corners if process == "tt"]
    if len(typical) != 1:
        raise ViewError(f"{limits}: {len(typical)} corners of process tt, expected one")
    return [name for name, _ in corners], typical[0]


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


# Page
def what_it_does(description, cell_group):
    name = description["cell"]
    ports = {port["name"]: port for port in description["ports"]}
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


def page(description, libraries, corners, typical, template, svg_name):
    name = description["cell"]
    for key in ("about", "width_um", "height_um"):
        if key not in description:
            raise ViewError(f"{name}: the cell description has no {key!r}")
    for key in ("site", "tap_pitch"):
        if key not in template:
            raise ViewError(f"the template has no {key!r}")
    typical_cell = liberty.cell(libraries[typical], name)
    site = Decimal(str(template["site"]))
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
    if description.get("ties"):
        tap_pitch = Decimal(str(template["tap_pitch"])).normalize()
        lines += paragraph(f"Rows need a tap every {tap_pitch:f} um, the template's tap pitch.")
    lines += [f".. image:: {svg_name}", ""]
    lines += paragraph(
        f"The cell is {sites:f} sites ({width:f} um) wide and {height:f} um tall, with an area "
        f"of {width * height:f} um2."
    )
    lines += ["Pins", "----", ""]

    pin_rows = []
    for port in description["ports"]:
        capacitance = ""
        if port["use"] not in SUPPLY_USES:
            pin_group = liberty.pin(typical_cell, port["name"])
            if port["use"] in ("input", "inout"):
                capacitance = scaled(liberty.decimal(pin_group, "capacitance"), 1000, 2)
        pin_rows.append((port["name"], port["use"], port.get("supply", ""), capacitance))
    lines += list_table(
        ("Pin", "Direction", "Supply", f"Capacitance at {typical} (fF)"), pin_rows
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
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_json", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--limits", type=Path, default=Path("signoff/hasp.limits.toml"))
    parser.add_argument("--lib", default="build/views/lib/hasp_{corner}.lib",
                        help="Liberty path with {corner} in it")
    parser.add_argument("--template", type=Path, default=Path("template/hs_template.json"))
    parser.add_argument("--lyp", type=Path, help="the kit's KLayout layer properties")
    parser.add_argument("--out-dir", type=Path, default=Path("build/views/datasheets"))
    options = parser.parse_args(arguments)

    try:
        lyp = options.lyp
        if lyp is None:
            if "PDK_ROOT" not in os.environ:
                raise ViewError("PDK_ROOT is not set and no --lyp is given")
            lyp = Path(os.environ["PDK_ROOT"]) / LYP
        description = read_cell(options.cell_json)
        corners, typical = read_corners(options.limits)
        libraries = {
            corner: liberty.read(options.lib.format(corner=corner)) for corner in corners
        }
        try:
            template = json.loads(options.template.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ViewError(f"{options.template}: cannot read: {error}") from None
        name = description["cell"]
        text = page(description, libraries, corners, typical, template, f"{name}.svg")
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
