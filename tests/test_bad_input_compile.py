import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

CASES = Path(__file__).resolve().parent / "cases" / "bad_input" / "compile"
KIT_FILES = ("libs.tech/klayout/tech/sg13g2.lyp", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE_TABLE = KIT_FILES[1]


def compile_views(compile_cell, stick, folder, *options):
    # Every view the compiler can write, into a folder that must stay empty when it fails
    folder.mkdir(exist_ok=True)
    return compile_cell(stick, *options, "--gds", folder / "out.gds", "--lef", folder / "out.lef",
                        "--describe", folder / "out.json", "--site-lef", folder / "site.lef")


def refused(result, folder, message):
    assert result.returncode == 1, result.stderr
    assert result.stderr == f"hasp-compile: {message}\n"
    assert sorted(path.name for path in folder.iterdir()) == []


def variant(repo, folder, old, new):
    # hs_inv_1 with one piece of text changed
    text = (repo / "cells" / "hs_inv_1.stick").read_text()
    assert text.count(old) == 1
    stick = folder / "hs_inv_1.stick"
    stick.write_text(text.replace(old, new))
    return stick


def template_with(repo, folder, key, value):
    values = json.loads((repo / "template" / "hs_template.json").read_text())
    if "/" in key:
        group, name = key.split("/")
        values[group][name] = value
    else:
        values[key] = value
    template = folder / "template.json"
    template.write_text(json.dumps(values, indent=2))
    return template


def kit_with(folder, changes, remove=()):
    # A copy of the kit's layer map and rule table with some rules changed, as a PDK_ROOT
    root = folder / "pdk"
    for name in KIT_FILES:
        (root / "ihp-sg13g2" / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / name, root / "ihp-sg13g2" / name)
    table = root / "ihp-sg13g2" / RULE_TABLE
    deck = json.loads(table.read_text())
    deck["drc_rules"].update(changes)
    for name in remove:
        del deck["drc_rules"][name]
    table.write_text(json.dumps(deck, indent=4))
    return root


def off_grid_vertices(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                found += [(point.x, point.y) for point in shape.polygon.each_point_hull() if point.x % 5 or point.y % 5]
    return found


# Stick files of the rows
@pytest.mark.parametrize("case, line, message", [
    ("device_width_off_grid", 12, "w=0.743 is off the 0.005 um grid"),
    ("device_width_1e9", 12, "w=1e9 is more than 1000 um long"),
    ("device_width_1e308", 12, "w=1e308 is more than 1000 um long"),
    ("gate_length_half_off_grid", 12, "l=0.135 is off the 0.01 um grid, which a gate centred on its column needs"),
    ("sites_99999999", 10, "sites is 99999999, more than the 1000 a cell may have"),
    ("contact_track_99", 15, "track 99 is outside tracks 2 to 16, which the rails leave for signals"),
    ("contact_track_minus_3", 15, "track -3 is outside tracks 2 to 16, which the rails leave for signals"),
    ("contact_on_vddh_track", 15, "track 8 is kept for the VDDH strip"),
])
def test_bad_stick_is_refused(compile_cell, tmp_path, case, line, message):
    stick = CASES / f"{case}.stick"
    result = compile_views(compile_cell, stick, tmp_path / "out")
    refused(result, tmp_path / "out", f"{stick}:{line}: {message}")


# A width on the grid whose half is not: the contacts sit half a step low, on the grid
def test_width_with_half_off_grid_is_drawn_on_grid(compile_cell, tmp_path):
    out = tmp_path / "out"
    result = compile_views(compile_cell, CASES / "device_width_half_off_grid.stick", out)
    assert result.returncode == 0, result.stderr
    assert off_grid_vertices(out / "out.gds") == []


# Both halves, thin and thick, NMOS, PMOS and island PMOS, one step either side of the cells' own widths
@pytest.mark.parametrize("cell, old, new", [
    ("hs_inv_1", "w=0.74 ", "w=0.735 "),
    ("hs_inv_1", "w=1.42 ", "w=1.425 "),
    ("hs_lsup_1", "w=2.2 l=0.45 : VSS inb Y", "w=2.195 l=0.45 : VSS inb Y"),
    ("hs_lsup_1", "w=0.3 l=2.4", "w=0.305 l=2.4"),
    ("hs_lsup_1", "w=0.68 l=0.40", "w=0.675 l=0.40"),
    ("hs_lsdn_2", "w=1.55 l=0.40 : ab A VDD", "w=1.545 l=0.40 : ab A VDD"),
])
def test_odd_widths_stay_on_grid(compile_cell, repo, tmp_path, cell, old, new):
    text = (repo / "cells" / f"{cell}.stick").read_text()
    assert text.count(old) == 1
    stick, gds = tmp_path / f"{cell}.stick", tmp_path / f"{cell}.gds"
    stick.write_text(text.replace(old, new))
    result = compile_cell(stick, "--gds", gds)
    assert result.returncode == 0, result.stderr
    assert off_grid_vertices(gds) == []


# Each limit of the stick reader, just inside (which must compile) and just past
@pytest.mark.parametrize("old, new, line, message", [
    ("w=0.74 ", "w=0.745 ", 0, ""),
    ("w=0.74 ", "w=0.7425 ", 12, "w=0.7425 is off the 0.005 um grid"),
    ("w=0.74 l=0.13", "w=0.74 l=0.14", 0, ""),
    ("w=0.74 l=0.13", "w=0.74 l=0.145", 12, "l=0.145 is off the 0.01 um grid, which a gate centred on its column needs"),
    ("w=0.74 ", "w=1000 ", 12, "the NMOS are too wide to fit below the VDDH strip"),
    ("w=0.74 ", "w=1000.005 ", 12, "w=1000.005 is more than 1000 um long"),
    ("sites 3", "sites 1000", 0, ""),
    ("sites 3", "sites 1001", 10, "sites is 1001, more than the 1000 a cell may have"),
    ("pin Y track 2 ", "pin Y track 16 ", 0, ""),
    ("pin Y track 2 ", "pin Y track 17 ", 17, "track 17 is outside tracks 2 to 16, which the rails leave for signals"),
    ("pin Y track 2 ", "pin Y track 1 ", 17, "track 1 is outside tracks 2 to 16, which the rails leave for signals"),
    ("contact A track 4", "contact A track 17", 15, "track 17 is outside tracks 2 to 16, which the rails leave for signals"),
    ("contact A track 4", "contact A track 1", 15, "track 1 is outside tracks 2 to 16, which the rails leave for signals"),
    ("contact A track 4", "contact A track 7", 0, ""),
    ("contact A track 4", "contact A track 9", 0, ""),
    ("sites 3", "sites 3x", 10, "expected a whole number, found '3x'"),
    ("contact A track 4", "contact A track", 15, "contact takes: NET track N [group NAME]"),
])
def test_stick_limit(compile_cell, repo, tmp_path, old, new, line, message):
    stick = variant(repo, tmp_path, old, new)
    out = tmp_path / "out"
    result = compile_views(compile_cell, stick, out)
    if line:
        refused(result, out, f"{stick}:{line}: {message}")
    else:
        assert result.returncode == 0, result.stderr
        assert off_grid_vertices(out / "out.gds") == []


# Template files of the rows
@pytest.mark.parametrize("case, message", [
    ("height_16_tracks", "height is 6.72 um, not 18 tracks of m1_pitch (7.56 um)"),
    ("height_19_tracks", "height is 7.98 um, not 18 tracks of m1_pitch (7.56 um)"),
    ("height_75600000", "height is 75600000 um, not 18 tracks of m1_pitch (7.56 um)"),
    ("rail_width_negative", "rail_width is -0.44 um, not a positive length"),
    ("vddh_track_fraction", "vddh_track is 8.6, not a whole track number"),
])
def test_bad_template_is_refused(compile_cell, repo, tmp_path, case, message):
    template = CASES / f"{case}.json"
    result = compile_views(compile_cell, repo / "cells" / "hs_inv_1.stick", tmp_path / "out", "--template", template)
    refused(result, tmp_path / "out", f"{template}: {message}")


# Each limit of the template reader, just inside (which must compile) and just past
@pytest.mark.parametrize("key, value, message", [
    ("height", 7.14, "height is 7.14 um, not 18 tracks of m1_pitch (7.56 um)"),
    ("height", 7.565, "height is 7.565 um, not 18 tracks of m1_pitch (7.56 um)"),
    ("rail_width", 0.43, None),
    ("rail_width", 0.435, "rail_width is 0.435 um, off the 0.01 um grid, which a width centred on a track needs"),
    ("rail_width", 0, "rail_width is 0 um, not a positive length"),
    ("vddh_track", 8.0, None),
    ("vddh_track", 8.001, "vddh_track is 8.001, not a whole track number"),
    ("m1_pitch", 0.4205, "m1_pitch is 0.4205 um, off the 0.005 um grid"),
    ("tap_pitch", 1000, None),
    ("tap_pitch", 1000.005, "tap_pitch is 1000.005 um, more than 1000 um long"),
    ("psd_side_overhang", 0, None),
    ("psd_side_overhang", -0.005, "psd_side_overhang is -0.005 um, a negative length"),
    ("side_insets/Metal1", -0.005, "side_insets/Metal1 is -0.005 um, a negative length"),
    ("nwell_bottom", 7.565, "nwell_bottom is 7.565 um, outside the cell, which is 7.56 um tall"),
    ("nwell_bottom", -0.005, "nwell_bottom is -0.005 um, outside the cell, which is 7.56 um tall"),
    ("psd_bottom", 7.38, "psd_bottom must lie below psd_top"),
    ("island_bottom", "wide", "key 'island_bottom' is not a number"),
])
def test_template_limit(compile_cell, repo, tmp_path, key, value, message):
    template = template_with(repo, tmp_path, key, value)
    out = tmp_path / "out"
    result = compile_views(compile_cell, repo / "cells" / "hs_inv_1.stick", out, "--template", template)
    if message:
        refused(result, out, f"{template}: {message}")
    else:
        assert result.returncode == 0, result.stderr


# The kit's rules, from a copy of its files with one rule changed
def test_negative_kit_rule_is_refused(compile_cell, repo, tmp_path):
    root = kit_with(tmp_path, json.loads((CASES / "kit_contact_negative.json").read_text()))
    result = compile_views(compile_cell, repo / "cells" / "hs_inv_1.stick", tmp_path / "out", "--pdk-root", root)
    refused(result, tmp_path / "out", f"{root}/ihp-sg13g2/{RULE_TABLE}: the kit's rule Cnt_a is -0.16, but no rule may be negative")


@pytest.mark.parametrize("changes, remove, message", [
    ({"Cnt_a": 0.17}, (), None),
    ({"Cnt_a": -0.005}, (), "the kit's rule Cnt_a is -0.005, but no rule may be negative"),
    ({"Cnt_a": 0}, (), "the kit's rule Cnt_a is 0 um, but it sets the size of a shape"),
    ({"Cnt_a": 0.165}, (), "the kit's rule Cnt_a is 0.165 um, off the 0.01 um grid, which a shape centred on a grid point needs"),
    ({"Cnt_b": 0.183}, (), "the kit's rule Cnt_b is 0.183 um, off the 0.005 um grid"),
    ({"M1_c": 0}, (), None),
    ({"grid": 0}, (), "the kit's rule grid is 0 um, not a whole number of nm up to 1 um"),
    ({}, ("grid",), "the kit's rule table has no rule grid"),
    ({}, ("Cnt_a",), "the kit's rule table has no rule Cnt_a"),
])
def test_kit_rule_limit(compile_cell, repo, tmp_path, changes, remove, message):
    root = kit_with(tmp_path, changes, remove)
    out = tmp_path / "out"
    result = compile_views(compile_cell, repo / "cells" / "hs_inv_1.stick", out, "--pdk-root", root)
    if message:
        refused(result, out, f"{root}/ihp-sg13g2/{RULE_TABLE}: {message}")
    else:
        assert result.returncode == 0, result.stderr


def test_garbled_rule_table_is_refused(compile_cell, repo, tmp_path):
    root = kit_with(tmp_path, {})
    table = root / "ihp-sg13g2" / RULE_TABLE
    table.write_text(table.read_text()[:200])
    result = compile_views(compile_cell, repo / "cells" / "hs_inv_1.stick", tmp_path / "out", "--pdk-root", root)
    assert result.returncode == 1
    assert f"hasp-compile: {table}: cannot read the rule table" in result.stderr
    assert list((tmp_path / "out").iterdir()) == []


# Outputs: a path that is a folder is refused before anything is written, and a file that cannot
# be written takes the run's other views with it
@pytest.mark.parametrize("option", ["--gds", "--lef", "--describe", "--site-lef"])
def test_output_that_is_a_folder_is_refused(compile_cell, repo, tmp_path, option):
    out = tmp_path / "out"
    out.mkdir()
    paths = {"--gds": out / "out.gds", "--lef": out / "out.lef", "--describe": out / "out.json", "--site-lef": out / "site.lef"}
    paths[option] = tmp_path / "folder"
    paths[option].mkdir()
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", *[word for pair in paths.items() for word in pair])
    assert result.returncode == 1
    assert result.stderr == f"hasp-compile: {option} '{paths[option]}' is a folder, not a file\n"
    assert list(out.iterdir()) == [] and list(paths[option].iterdir()) == []


def test_unwritable_view_leaves_no_other_behind(compile_cell, repo, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (tmp_path / "plain").write_text("a file where a folder is wanted\n")
    describe = tmp_path / "plain" / "out.json"
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", "--gds", out / "out.gds", "--lef", out / "out.lef", "--describe", describe)
    assert result.returncode == 1
    assert result.stderr.startswith(f"hasp-compile: {describe}: cannot make its folder (")
    assert list(out.iterdir()) == []
