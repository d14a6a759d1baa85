import re
from pathlib import Path

import klayout.db as db
import pytest
from conftest import listed_unit_checks, run_unit_check

SITE = 480
HEIGHT = 7560
PITCH = 420
M2_OFFSET = 240
PIN_HEIGHT = 210


def nm(text):
    return round(float(text) * 1000)


def read_macro(path):
    size, pins, current = None, {}, None
    for line in path.read_text().splitlines():
        keyword, *rest = line.split() or [""]
        if keyword == "SIZE":
            size = (nm(rest[0]), nm(rest[2]))
        elif keyword == "PIN":
            current = rest[0]
            pins[current] = {"use": None, "rects": []}
        elif current and keyword == "USE":
            pins[current]["use"] = rest[0]
        elif current and keyword == "RECT":
            pins[current]["rects"].append(tuple(map(nm, rest[:4])))
        elif current and keyword == "END" and rest == [current]:
            current = None
    return size, pins


def bar_faults(rect, width):
    x0, y0, x1, y1 = rect
    faults = []
    if y1 - y0 != PIN_HEIGHT:
        faults.append("height")
    if (y0 + y1) % (2 * PITCH):
        faults.append("off track")
    if len([x for x in range(M2_OFFSET, width, SITE) if x0 <= x <= x1]) < 2:
        faults.append("fewer than two columns")
    return faults


@pytest.mark.parametrize("cell, signals", [("hs_inv_1", {"A", "Y"}), ("hs_tap", set()), ("hs_fill_1", set())])
def test_signal_pins_start_with_a_bar(built, cell, signals):
    (width, _), pins = read_macro(built[cell]["lef"])
    assert {name for name, pin in pins.items() if pin["use"] == "SIGNAL"} == signals
    for name in signals:
        assert bar_faults(pins[name]["rects"][0], width) == [], name


# A bar on one column holds one Via1 landing, and every signal pin needs two
def test_one_column_pin_is_refused(compile_cell, cases, tmp_path):
    stick, lef = cases / "stick" / "one_column_pin.stick", tmp_path / "tc_inv.lef"
    result = compile_cell(stick, "--lef", lef)
    assert result.returncode == 1
    assert f"{stick}:14: " in result.stderr
    assert not lef.exists()


@pytest.mark.parametrize("cell", ["hs_inv_1", "hs_tap", "hs_fill_1"])
def test_cell_size_is_whole_sites(built, cell):
    (width, height), _ = read_macro(built[cell]["lef"])
    assert width > 0 and width % SITE == 0
    assert height == HEIGHT


# A fill has no row, no tie and no signal pin; one tie alone makes a tap, one pin alone a plain core cell
@pytest.mark.parametrize(
    "stick, expected",
    [
        ("cells/hs_fill_1.stick", "CORE SPACER"),
        ("cells/hs_fill_4.stick", "CORE SPACER"),
        ("cells/hs_tap.stick", "CORE WELLTAP"),
        ("tests/cases/stick/substrate_tie_only.stick", "CORE WELLTAP"),
        ("tests/cases/stick/pin_without_rows.stick", "CORE"),
        ("cells/hs_inv_1.stick", "CORE"),
    ],
)
def test_macro_class(compile_cell, repo, tmp_path, stick, expected):
    lef = tmp_path / "cell.lef"
    result = compile_cell(repo / stick, "--lef", lef)
    assert result.returncode == 0, result.stderr
    classes = [line.split()[1:-1] for line in lef.read_text().splitlines() if line.split()[:1] == ["CLASS"]]
    assert classes == [expected.split()]


def test_site_size(built):
    text = built["hs_site"]["lef"].read_text()
    assert "SIZE 0.48 BY 7.56 ;" in text.split("SITE hs_site", 1)[1]


def metal2_rects(text):
    rects, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            inside = words[1] == "Metal2"
        elif inside and words[:1] == ["RECT"]:
            rects.append(tuple(map(nm, words[1:5])))
    return rects


# A port's own bridge goes under its PIN, where a router may land beside it, and an inner net's under OBS
def test_metal2_of_a_port_is_in_its_pin(compile_cell, repo, tmp_path):
    lef = tmp_path / "hs_lsup_1.lef"
    result = compile_cell(repo / "cells" / "hs_lsup_1.stick", "--lef", lef)
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    pins = {name: text[text.index(f"  PIN {name}\n"):text.index(f"  END {name}\n")] for name in ("A", "Y")}
    obstruction = text[text.index("  OBS\n"):]
    assert metal2_rects(obstruction), "inb's bridge must stay an obstruction"
    assert not metal2_rects(pins["A"])

    inv = tmp_path / "hs_inv_1.lef"
    assert compile_cell(repo / "cells" / "hs_inv_1.stick", "--lef", inv).returncode == 0
    text = inv.read_text()
    assert metal2_rects(text[text.index("  PIN Y\n"):text.index("  END Y\n")]) == [(1100, 2795, 1300, 3925)]
    assert "  OBS\n" not in text


# Antenna areas

UNIT_CHECKS = [
    "area_number_rounds_down",
    "areas_contact_under_two_nets", "areas_contact_without_net", "areas_floating_gate", "areas_gate_across_two_rows",
    "areas_gate_of_two_nets", "areas_of_inverter", "areas_series_node_on_no_net", "areas_shorted_diffusion",
    "pins_carry_their_areas", "pins_gate_and_diffusion_on_one_net",
]
DEVICE_CELLS = ("hs_inv_1", "hs_lsup_1", "hs_isolo_1", "hs_isohi_1", "hs_lsdn_2")
INPUTS = [("hs_inv_1", "A"), ("hs_lsup_1", "A"), ("hs_isolo_1", "A"), ("hs_isolo_1", "ISO"), ("hs_isohi_1", "A"),
          ("hs_isohi_1", "ISO"), ("hs_lsdn_2", "A")]
SIGNALS = INPUTS + [(cell, "Y") for cell in DEVICE_CELLS]
AREA_LINE = re.compile(r"(ANTENNAGATEAREA|ANTENNADIFFAREA) (\d+(?:\.\d{1,4})?) LAYER Metal1 ;")
# The LEF rounds each area down to 0.0001 um2
STEP = 100


def read_antenna(path):
    """Each pin's direction, use, antenna model and areas in nm2; an antenna line it can't read raises ValueError."""
    pins, name = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = {"direction": None, "use": None, "model": None, "gate": None, "diffusion": None}
        elif name is None:
            continue
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
        elif words[:1] in (["DIRECTION"], ["USE"]):
            pins[name][words[0].lower()] = words[1]
        elif words[:1] == ["ANTENNAMODEL"]:
            if words != ["ANTENNAMODEL", "OXIDE1", ";"]:
                raise ValueError(f"{path}:{number}: unread antenna model")
            pins[name]["model"] = words[1]
        elif words and words[0].startswith("ANTENNA"):
            match = AREA_LINE.fullmatch(line.strip())
            if not match:
                raise ValueError(f"{path}:{number}: unread antenna line '{line.strip()}'")
            pins[name]["gate" if match[1] == "ANTENNAGATEAREA" else "diffusion"] = round(float(match[2]) * 1e6)
    return pins


def antenna_faults(pins):
    faults = []
    for name, pin in pins.items():
        if pin["use"] != "SIGNAL":
            if pin["gate"] is not None or pin["diffusion"] is not None:
                faults.append(f"{name}: antenna data on a supply")
        elif pin["direction"] == "INPUT" and not pin["gate"]:
            faults.append(f"{name}: no ANTENNAGATEAREA")
        elif pin["direction"] == "OUTPUT" and not pin["diffusion"]:
            faults.append(f"{name}: no ANTENNADIFFAREA")
        if pin["use"] == "SIGNAL" and pin["gate"] is not None and pin["model"] != "OXIDE1":
            faults.append(f"{name}: gate area outside OXIDE1")
    return faults


def stick_gate_area(stick, net, thick_only=False):
    """W x L in nm2 summed over the stick's gates on net"""
    total = 0
    for line in stick.read_text().splitlines():
        words = line.partition("#")[0].split()
        if words[:1] not in (["nrow"], ["prow"], ["irow"]) or (thick_only and not words[1].startswith("sg13_hv")):
            continue
        colon = words.index(":")
        sizes = dict(word.split("=") for word in words[2:colon])
        total += words[colon + 1:][1::2].count(net) * nm(sizes["w"]) * nm(sizes["l"])
    return total


def klayout_areas(gds, net_name):
    """Gate and diffusion area in nm2 of one labelled net, as KLayout extracts it from the GDS"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(layer, datatype, name):
        return l2n.make_polygon_layer(layout.layer(layer, datatype), name)

    activ, poly, contact = polygons(1, 0, "activ"), polygons(5, 0, "poly"), polygons(6, 0, "contact")
    metal1, via1, metal2 = polygons(8, 0, "metal1"), polygons(19, 0, "via1"), polygons(10, 0, "metal2")
    labels = l2n.make_text_layer(layout.layer(8, 25), "metal1_labels")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for layer in (diffusion, poly, contact, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1), (via1, metal2), (metal1, labels)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    net = l2n.netlist().circuit_by_name(top.name).net_by_name(net_name)
    assert net is not None, f"{gds}: no net {net_name}"
    gate = l2n.shapes_of_net(net, poly, True) & activ
    return gate.area(), l2n.shapes_of_net(net, diffusion, True).area()


@pytest.fixture(scope="module")
def library(compile_cell, repo, tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    views = {}
    for cell in DEVICE_CELLS:
        gds, lef = folder / f"{cell}.gds", folder / f"{cell}.lef"
        result = compile_cell(repo / "cells" / f"{cell}.stick", "--gds", gds, "--lef", lef)
        assert result.returncode == 0, result.stderr
        views[cell] = {"gds": gds, "lef": lef}
    return views


@pytest.fixture(scope="module")
def unit(tools, repo):
    return repo / "build" / "tools" / "hasp-unit-lef"


def test_every_antenna_unit_check_is_listed(unit):
    assert sorted(listed_unit_checks(unit)) == sorted(UNIT_CHECKS)


@pytest.mark.parametrize("check", UNIT_CHECKS)
def test_antenna_unit(unit, check):
    run_unit_check(unit, check)


@pytest.mark.parametrize("cell, pin", INPUTS)
def test_gate_area_is_the_sticks(library, repo, cell, pin):
    expected = stick_gate_area(repo / "cells" / f"{cell}.stick", pin)
    written = read_antenna(library[cell]["lef"])[pin]["gate"]
    assert expected > 0
    assert expected - STEP < written <= expected


# Every gate on hs_lsdn_2's A is thick, and the router must see all of it
def test_level_shifter_input_is_thick_gate(library, repo):
    stick = repo / "cells" / "hs_lsdn_2.stick"
    assert stick_gate_area(stick, "A", thick_only=True) == stick_gate_area(stick, "A") == 2_615_000
    assert read_antenna(library["hs_lsdn_2"]["lef"])["A"]["gate"] == 2_615_000


@pytest.mark.parametrize("cell, pin", SIGNALS)
def test_areas_agree_with_klayout(library, cell, pin):
    gate, diffusion = klayout_areas(library[cell]["gds"], pin)
    written = read_antenna(library[cell]["lef"])[pin]
    assert gate + diffusion > 0
    for measured, key in ((gate, "gate"), (diffusion, "diffusion")):
        value = written[key] or 0
        assert measured - STEP < value <= measured, key


@pytest.mark.parametrize("path", sorted(path for path in (Path(__file__).parent.parent / "views" / "lef").glob("hs_*.lef")
                                        if path.stem != "hs_site"), ids=lambda path: path.stem)
def test_committed_pins_carry_antenna_data(path):
    assert antenna_faults(read_antenna(path)) == []


def test_floating_gate_is_refused(compile_cell, cases, tmp_path):
    stick, gds, lef = cases / "stick" / "floating_gate.stick", tmp_path / "tc.gds", tmp_path / "tc.lef"
    result = compile_cell(stick, "--gds", gds, "--lef", lef)
    assert result.returncode == 1
    assert "tc_floating_gate: the gate poly at " in result.stderr and "holds no contact" in result.stderr
    assert not gds.exists() and not lef.exists()


def test_garbled_area_is_refused(cases):
    with pytest.raises(ValueError, match=r"garbled_antenna.lef:11: unread antenna line 'ANTENNAGATEAREA 0.28o8"):
        read_antenna(cases / "lef" / "garbled_antenna.lef")


def test_missing_areas_are_faults(cases):
    faults = antenna_faults(read_antenna(cases / "lef" / "missing_areas.lef"))
    assert faults == ["A: no ANTENNAGATEAREA", "Y: no ANTENNADIFFAREA", "VSS: antenna data on a supply"]
