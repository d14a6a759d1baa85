import pytest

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
