"""hs_block's GDS: the routed DEF, with each cell's own GDS in place of its LEF abstract."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db


def merged(def_path, lef_paths, gds_paths, map_path, top):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    top_cell = layout.cell(top)
    if top_cell is None:
        raise ValueError(f"{def_path}: no design {top}")

    # Abstracts out, layouts in: a cell read from GDS adds its shapes to the emptied cell of its name
    masters = [layout.cell(index) for index in top_cell.each_child_cell()]
    masters = [cell for cell in masters if not cell.name.startswith("VIA")]
    for cell in masters:
        cell.clear()
    for path in gds_paths:
        layout.read(str(path))
    missing = sorted(cell.name for cell in masters if cell.is_empty())
    if missing:
        raise ValueError(f"no GDS for {', '.join(missing)}")

    # Only the design's own tree goes out
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(top).copy_tree(top_cell)
    return out


def def_pins(def_path):
    """Names of the design's pins, from the PINS section of the DEF."""
    text = Path(def_path).read_text()
    section = re.search(r"^PINS \d+ ;\n(.*?)^END PINS", text, re.M | re.S)
    if section is None:
        raise ValueError(f"{def_path}: no PINS section")
    names = re.findall(r"^\s*- (\S+) \+ NET ", section.group(1), re.M)
    if not names:
        raise ValueError(f"{def_path}: the PINS section names no pin")
    return names


def unlabelled(layout, top, names):
    """Pins with no text of their name in the top cell. LVS finds a port by its label on metal."""
    cell = layout.cell(top)
    texts = set()
    for layer in layout.layer_indexes():
        texts |= {shape.text_string for shape in cell.shapes(layer).each(db.Shapes.STexts)}
    return [name for name in names if name not in texts]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF layer map")
    parser.add_argument("--top", default="hs_block")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    for path in [arguments.def_path, arguments.map, *arguments.lef, *arguments.gds]:
        if not Path(path).is_file():
            sys.exit(f"merge: {path}: no such file")
    try:
        layout = merged(arguments.def_path, arguments.lef, arguments.gds, arguments.map, arguments.top)
        missing = unlabelled(layout, arguments.top, def_pins(arguments.def_path))
    except (ValueError, RuntimeError) as error:
        sys.exit(f"merge: {error}")
    if missing:
        sys.exit(f"merge: no label on metal for the pins {', '.join(missing)}")
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
