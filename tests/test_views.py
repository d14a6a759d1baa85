import csv
import dataclasses
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import comparison  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402
import verilog_view  # noqa: E402
from test_comparison import FIRST_CORE  # noqa: E402

POINT = {"slew": verilog_view.SLEW_NS, "load": verilog_view.LOAD_PF}
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="session")
def libs(cases):
    return cases / "liberty"


@pytest.fixture(scope="session")
def typical(libs):
    return libs / "hasp_typ_1p20V_3p30V_25C.lib"


@pytest.fixture(scope="session")
def corners(repo):
    names, _ = datasheet.read_corners(repo / "signoff" / "hasp.limits.toml")
    return names


def generate_verilog(cases, cell, lib, folder):
    output = folder / f"{cell}.v"
    status = verilog_view.main([str(cases / "views" / f"{cell}.json"), str(lib), str(output)])
    return status, output


def specify_paths(text):
    return re.findall(r"\((\w+) => (\w+)\) = \((\S+), (\S+)\);", text)


# Liberty reader
def test_reader_follows_continuations_and_comments(typical):
    library = liberty.read(typical)
    cell = liberty.cell(library, "hs_inv_1")
    timing = liberty.arc(cell, "Y", "A")
    rise = liberty.table(library, timing, "cell_rise")
    assert rise.text_at(**POINT) == "0.14255"
    assert rise.text_at(slew=2.5074, load=0.3) == "2.12439"
    assert library.lists("voltage_map") == [["VDD", "1.2"], ["VDDH", "3.3"], ["VSS", "0"]]


def test_reader_reads_the_kit_stdcell_library():
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    library = liberty.read(path)
    assert len(library.groups("cell")) == len(re.findall(r"^\s*cell\s*\(", path.read_text(), re.M))
    cell = liberty.cell(library, "sg13g2_inv_1")
    assert liberty.table(library, liberty.arc(cell, "Y", "A"), "cell_rise").at(**POINT) == 0.127379


@pytest.mark.parametrize(
    "case, line, words",
    [
        ("missing_semicolon", 5, "expected ';'"),
        ("unclosed_group", 2, "library (tc_garbled) is never closed"),
        ("stray_character", 5, "unexpected character '`'"),
        ("unterminated_string", 6, "unexpected character '\"'"),
        ("text_after_library", 5, "end of the file"),
    ],
)
def test_garbled_liberty_fails_at_its_line(libs, case, line, words):
    path = libs / f"{case}.lib"
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.read(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path / "hasp_typ_1p20V_3p30V_25C.lib")


@pytest.mark.parametrize("kind, words", [("cell_rise", "'fast' is not a number"),
                                         ("cell_fall", "3 values for a table of 4")])
def test_garbled_table_fails(libs, kind, words):
    library = liberty.read(libs / "bad_table.lib")
    timing = liberty.arc(liberty.cell(library, "tc_inv"), "Y", "A")
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.table(library, timing, kind)


def test_table_index_overrides_template(libs):
    library = liberty.read(libs / "own_index.lib")
    timing = liberty.arc(liberty.cell(library, "tc_inv"), "Y", "A")
    rise = liberty.table(library, timing, "cell_rise")
    assert rise.text_at(slew=0.0966, load=0.05) == "0.022"
    with pytest.raises(liberty.LibertyError, match="not one of the indices"):
        rise.at(slew=0.0966, load=0.0234)

    # Load first in this template, so rows run over the load
    fall = liberty.table(library, timing, "cell_fall")
    assert fall.text_at(slew=0.0966, load=0.001) == "0.012"


def test_interpolation_between_table_points():
    library = liberty.read(Path(os.environ["PDK_ROOT"]) / KIT_LIB)
    timing = liberty.arc(liberty.cell(library, "sg13g2_inv_1"), "Y", "A")
    rise = liberty.table(library, timing, "cell_rise")
    halfway = (0.0966 + 0.174) / 2
    assert rise.interpolate(halfway, 0.0234) == pytest.approx((0.127379 + 0.16103) / 2, rel=1e-12)
    assert rise.interpolate(0.0966, 0.0234) == 0.127379
    with pytest.raises(liberty.LibertyError, match="outside"):
        rise.interpolate(0.0966, 0.31)


@pytest.mark.parametrize(
    "cell, worst",
    [("tc_worst_first", "81.2"), ("tc_worst_last", "81.2"), ("tc_split_supplies", "55"),
     ("tc_no_states", "12.5")],
)
def test_worst_leakage(libs, cell, worst):
    library = liberty.read(libs / "leakage_order.lib")
    assert liberty.worst_leakage(liberty.cell(library, cell)) == Decimal(worst)


# Only fills, level shifters and isolation cells are dont_use, and only fills are filler cells
def test_dont_use_in_the_committed_liberty(repo, corners):
    fills = {"hs_fill_1", "hs_fill_2", "hs_fill_4"}
    for corner in corners:
        cells = liberty.read(repo / "views" / "lib" / f"hasp_{corner}.lib").groups("cell")
        marked = {name: {cell.name for cell in cells if cell.get(name) == "true"} for name in ("dont_use", "is_filler_cell")}
        assert marked == {"dont_use": fills | {"hs_lsup_1", "hs_lsup_4", "hs_lsdn_2", "hs_isolo_1", "hs_isohi_1"},
                          "is_filler_cell": fills}
        assert {"hs_inv_1", "hs_tap"} <= {cell.name for cell in cells}


# Verilog view
def test_specify_delay_is_the_table_value(cases, typical, tmp_path):
    status, output = generate_verilog(cases, "hs_inv_1", typical, tmp_path)
    assert status == 0
    text = output.read_text()
    assert text.startswith("// Generated by scripts/verilog_view.py")
    assert "0.0966 ns" in text.splitlines()[1] and "0.0234 pF" in text.splitlines()[1]
    assert "`timescale 1ns/1ps" in text
    assert "assign Y = ~A;" in text

    library = liberty.read(typical)
    timing = liberty.arc(liberty.cell(library, "hs_inv_1"), "Y", "A")
    rise = liberty.table(library, timing, "cell_rise").text_at(**POINT)
    fall = liberty.table(library, timing, "cell_fall").text_at(**POINT)
    assert rise != fall
    assert specify_paths(text) == [("A", "Y", rise, fall)]


def test_negative_delay_stays_negative(cases, libs, tmp_path):
    status, output = generate_verilog(cases, "hs_inv_1", libs / "negative_delay.lib", tmp_path)
    assert status == 0
    assert specify_paths(output.read_text()) == [("A", "Y", "-0.0123", "0.11466")]


# The point of the case library is negative, as hs_lsdn_2's cell_rise is at slow input edges
def test_negative_shifter_delay_reaches_the_specify_block(cases, libs, tmp_path):
    status, output = generate_verilog(cases, "hs_lsdn_2", libs / "shift_down_negative.lib", tmp_path)
    assert status == 0
    text = output.read_text()
    assert "        (A => Y) = (-0.312792, 0.32378);\n" in text
    assert specify_paths(text) == [("A", "Y", "-0.312792", "0.32378")]

    # Icarus reads specify paths only with -gspecify
    for defines in ([], ["-DUSE_POWER_PINS"]):
        result = subprocess.run(
            ["iverilog", "-g2005", "-gspecify", *defines, "-o", str(tmp_path / "model.vvp"), str(output)],
            capture_output=True, text=True,
        )
        assert result.returncode == 0 and not result.stdout + result.stderr, result.stderr


@pytest.mark.parametrize(
    "lib, words",
    [("port_order.lib", "has no cell hs_inv_1"), ("no_cell_fall.lib", "no cell_fall table")],
)
def test_missing_cell_or_table_fails(cases, libs, tmp_path, capsys, lib, words):
    status, output = generate_verilog(cases, "hs_inv_1", libs / lib, tmp_path)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("cell", ["hs_tap", "hs_fill_1"])
def test_supply_cells_have_only_supply_ports(cases, typical, tmp_path, cell):
    status, output = generate_verilog(cases, cell, typical, tmp_path)
    assert status == 0
    text = output.read_text()
    header = text[text.index(f"module {cell} (") : text.index(");")]
    assert re.findall(r"^\s+(\w+),?$", header, re.M) == ["VDD", "VSS", "VDDH"]
    assert "specify" not in text and "assign" not in text


@pytest.mark.parametrize(
    "cell, lib",
    [("hs_inv_1", "hasp_typ_1p20V_3p30V_25C.lib"), ("hs_tap", "hasp_typ_1p20V_3p30V_25C.lib"),
     ("port_order", "port_order.lib")],
)
def test_icarus_and_yosys_read_the_view(cases, libs, tmp_path, cell, lib):
    status, output = generate_verilog(cases, cell, libs / lib, tmp_path)
    assert status == 0
    for defines in ([], ["-DUSE_POWER_PINS"]):
        result = subprocess.run(
            ["iverilog", "-g2005", *defines, "-o", str(tmp_path / "model.vvp"), str(output)],
            capture_output=True, text=True,
        )
        assert result.returncode == 0, result.stderr
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -specify {output}"], capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr


def test_supply_ports_keep_the_cdl_order(cases, libs, tmp_path):
    status, output = generate_verilog(cases, "port_order", libs / "port_order.lib", tmp_path)
    assert status == 0
    text = output.read_text()
    header = text[text.index("module tc_ports (") : text.index(");")]
    assert re.findall(r"^\s*,?\s*(\w+),?$", header, re.M) == ["VDD", "A", "VSS", "B", "VDDH"]


# A shifter's output needs both supplies, every other output only its own, and each needs VSS
@pytest.mark.parametrize(
    "cell, powered",
    [
        ("hs_inv_1", "assign Y = (VDD === 1'b1 && VSS === 1'b0) ? ~A : 1'bx;"),
        ("hs_isolo_1", "assign Y = (VDD === 1'b1 && VSS === 1'b0) ? A & ~ISO : 1'bx;"),
        ("hs_isohi_1", "assign Y = (VDD === 1'b1 && VSS === 1'b0) ? A | ISO : 1'bx;"),
        ("hs_lsup_1", "assign Y = (VDD === 1'b1 && VSS === 1'b0 && VDDH === 1'b1) ? A : 1'bx;"),
        ("hs_lsdn_2", "assign Y = (VDD === 1'b1 && VSS === 1'b0 && VDDH === 1'b1) ? A : 1'bx;"),
    ],
)
def test_output_needs_its_supplies(repo, cases, tmp_path, cell, powered):
    status, output = generate_verilog(cases, cell, repo / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib", tmp_path)
    assert status == 0
    body = output.read_text().split("`ifdef USE_POWER_PINS\n")[-1]
    assert body.startswith(f"    {powered}\n`else\n")
    assert "(* blackbox *)\nmodule " in output.read_text()


@pytest.mark.parametrize(
    "port, key, value, words",
    [
        ("Y", "supply", None, "port Y has no supply"),
        ("A", "supply", None, "port A has no supply"),
        ("A", "supply", "VDDX", "port A has supply 'VDDX', which is not a supply port"),
        ("A", "supply", "Y", "port A has supply 'Y', which is not a supply port"),
        ("VSS", "use", "power", "no ground port"),
    ],
)
def test_garbled_supply_fails(repo, cases, tmp_path, capsys, port, key, value, words):
    description = json.loads((cases / "views" / "hs_lsup_1.json").read_text())
    for entry in description["ports"]:
        if entry["name"] == port:
            if value is None:
                del entry[key]
            else:
                entry[key] = value
    (tmp_path / "hs_lsup_1.json").write_text(json.dumps(description))
    output = tmp_path / "hs_lsup_1.v"
    typical = repo / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib"
    status = verilog_view.main([str(tmp_path / "hs_lsup_1.json"), str(typical), str(output)])
    assert status == 1
    assert words in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("cell", ["hs_inv_1", "hs_tap", "hs_fill_1"])
def test_view_of_the_compiler_description(repo, run, typical, tmp_path, cell):
    description = tmp_path / f"{cell}.json"
    result = run("hasp-compile", "--describe", description, repo / "cells" / f"{cell}.stick")
    assert result.returncode == 0, result.stderr
    output = tmp_path / f"{cell}.v"
    assert verilog_view.main([str(description), str(typical), str(output)]) == 0
    result = subprocess.run(
        ["iverilog", "-g2005", "-DUSE_POWER_PINS", "-o", str(tmp_path / "model.vvp"), str(output)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize(
    "function, expected",
    [
        ("!A", "~A"),
        ("!(A)", "~A"),
        ("A'", "~A"),
        ("A ^ B & C", "(A ^ B) & C"),
        ("A & B ^ C", "A & (B ^ C)"),
        ("A | B & C", "A | (B & C)"),
        ("!(A | B)", "~(A | B)"),
        ("A * B + C", "(A & B) | C"),
        ("1", "1'b1"),
        ("0", "1'b0"),
    ],
)
def test_liberty_function_to_verilog(function, expected):
    assert verilog_view.verilog_function(function, {"A", "B", "C"}) == expected


@pytest.mark.parametrize("function", ["A B", "A &", "(A | B", "A | B)", "A % B", "D", ""])
def test_garbled_function_fails(function):
    with pytest.raises(verilog_view.ViewError):
        verilog_view.verilog_function(function, {"A", "B", "C"})


# Datasheet
def datasheet_rows(text, header_word):
    """Rows of the list-table whose header holds header_word."""
    for block in text.split("\n\n"):
        if block.lstrip().startswith("* -") and header_word in block:
            rows = []
            for line in block.splitlines():
                item = line.strip()
                if item.startswith("* -"):
                    rows.append([item[3:].strip()])
                else:
                    rows[-1].append(item[1:].strip())
            return rows[1:]
    raise AssertionError(f"no table with {header_word}")


def write_datasheet(cell, cases, libs, gds, folder):
    return datasheet.main(
        [str(cases / "views" / f"{cell}.json"), str(gds), "--lib", f"{libs}/hasp_{{corner}}.lib",
         "--out-dir", str(folder)]
    )


def test_datasheet_figures_equal_the_liberty(repo, cases, libs, built, corners, tmp_path):
    assert write_datasheet("hs_inv_1", cases, libs, built["hs_inv_1"]["gds"], tmp_path) == 0
    text = (tmp_path / "hs_inv_1.rst").read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py")
    assert ".. image:: hs_inv_1.svg" in text

    rows = {row[0]: row for row in datasheet_rows(text, "Delay rise (ps)")}
    assert list(rows) == corners

    # The slow hot corner: ns to ps, pJ to fJ, pW as it is
    corner = "slow_1p08V_3p00V_125C"
    library = liberty.read(libs / f"hasp_{corner}.lib")
    cell = liberty.cell(library, "hs_inv_1")
    timing = liberty.arc(cell, "Y", "A")
    expected = [
        round(liberty.table(library, timing, kind).at(**POINT) * 1000, 1)
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    ]
    energy = float(liberty.internal_energy(library, cell, "Y", "A", **POINT)) * 1000
    row = rows[corner]
    assert row[1] == "A to Y"
    assert [float(item) for item in row[2:6]] == pytest.approx(expected, abs=0.051)
    assert float(row[6]) == pytest.approx(energy, abs=0.0051)
    assert float(row[7]) == pytest.approx(float(liberty.worst_leakage(cell)), abs=0.051)

    pins = {row[0]: row for row in datasheet_rows(text, "Direction")}
    typical_cell = liberty.cell(liberty.read(libs / "hasp_typ_1p20V_3p30V_25C.lib"), "hs_inv_1")
    capacitance = liberty.pin(typical_cell, "A").number("capacitance") * 1000
    assert float(pins["A"][3]) == pytest.approx(capacitance, abs=0.0051)
    assert (pins["A"][4], pins["Y"][3]) == ("", "")
    assert float(pins["Y"][4]) == pytest.approx(liberty.pin(typical_cell, "Y").number("max_capacitance") * 1000, abs=0.051)
    assert "3 sites (1.44 um)" in text and "10.8864 um2" in text


def test_datasheet_of_the_tap(cases, libs, built, tmp_path):
    assert write_datasheet("hs_tap", cases, libs, built["hs_tap"]["gds"], tmp_path) == 0
    text = " ".join((tmp_path / "hs_tap.rst").read_text().split())
    assert "a substrate tie under VSS and an NWell tie under VDD" in text
    assert "a tap every 36 um" in text
    assert "Delay rise" not in text


def test_datasheet_of_a_fill(cases, libs, built, tmp_path):
    assert write_datasheet("hs_fill_1", cases, libs, built["hs_fill_1"]["gds"], tmp_path) == 0
    text = " ".join((tmp_path / "hs_fill_1.rst").read_text().split())
    assert "Fill of one site for a gap in a row. It holds no device and no tie." in text
    assert "the VDD and VSS rails, the VDDH strip, the NWell band and the pSD band" in text
    assert "marks it ``is_filler_cell`` and ``dont_use``" in text
    assert "1 site (0.48 um) wide" in text
    assert "tap" not in text and "no logic" not in text


def fill_libraries(libs, folder, old, new):
    folder.mkdir()
    for path in libs.glob("hasp_*.lib"):
        text = path.read_text()
        start = text.index("  cell (hs_fill_1) {")
        assert text.count(old, start) == 1
        (folder / path.name).write_text(text[:start] + text[start:].replace(old, new))
    return folder


# is_filler_cell false gives the page of any cell without logic, and a garbled or inconsistent fill stops the page
@pytest.mark.parametrize(
    "old, new, words",
    [
        ("is_filler_cell : true;", "is_filler_cell : false;", None),
        ("is_filler_cell : true;", "is_filler_cell : yes;", "is_filler_cell is 'yes', not true or false"),
        ("dont_use : true;", "", "a filler cell must be dont_use"),
    ],
)
def test_datasheet_of_a_garbled_fill(cases, libs, built, tmp_path, capsys, old, new, words):
    folder = fill_libraries(libs, tmp_path / "lib", old, new)
    status = write_datasheet("hs_fill_1", cases, folder, built["hs_fill_1"]["gds"], tmp_path / "out")
    page = tmp_path / "out" / "hs_fill_1.rst"
    if words is None:
        assert status == 0 and "hs_fill_1 has no logic." in " ".join(page.read_text().split())
    else:
        assert status == 1 and words in capsys.readouterr().err
        assert not page.exists()


def test_datasheet_of_a_fill_with_a_tie(cases, libs, built, tmp_path, capsys):
    (tmp_path / "views").mkdir()
    text = (cases / "views" / "hs_fill_1.json").read_text()
    (tmp_path / "views" / "hs_fill_1.json").write_text(text.replace('"ties": []', '"ties": ["VSS"]'))
    assert write_datasheet("hs_fill_1", tmp_path, libs, built["hs_fill_1"]["gds"], tmp_path / "out") == 1
    assert "the Liberty marks it a filler cell, but it has tie VSS" in capsys.readouterr().err


def test_datasheet_fails_without_a_corner(cases, libs, built, corners, tmp_path, capsys):
    for corner in corners[:-1]:
        shutil.copy(libs / f"hasp_{corner}.lib", tmp_path)
    gds = built["hs_inv_1"]["gds"]
    status = write_datasheet("hs_inv_1", cases, tmp_path, gds, tmp_path / "out")
    assert status == 1
    assert f"hasp_{corners[-1]}.lib: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_layout_picture_is_deterministic(cases, libs, built, tmp_path):
    pictures = []
    for run in ("first", "second"):
        gds = built["hs_inv_1"]["gds"]
        assert write_datasheet("hs_inv_1", cases, libs, gds, tmp_path / run) == 0
        pictures.append((tmp_path / run / "hs_inv_1.svg").read_bytes())
    assert pictures[0] == pictures[1]
    assert len(pictures[0]) < 100_000

    # The boundary is 1.44 by 7.56 um, drawn 0.24 um in from the picture's corner
    text = pictures[0].decode()
    boundary = re.search(r'class="boundary"[^>]* d="([^"]+)"', text).group(1)
    numbers = [int(number) for number in re.findall(r"\d+", boundary)]
    xs, ys = numbers[0::2], numbers[1::2]
    assert (max(xs) - min(xs), max(ys) - min(ys)) == (1440, 7560)
    for layer in ("NWell", "Activ", "GatPoly", "Metal1"):
        assert f'class="{layer}"' in text


def test_layout_picture_needs_a_boundary(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell("tc_no_boundary")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1440, 440))
    gds = tmp_path / "tc_no_boundary.gds"
    layout.write(str(gds))
    lyp = Path(os.environ["PDK_ROOT"]) / datasheet.LYP
    with pytest.raises(verilog_view.ViewError, match="no prBoundary.boundary"):
        datasheet.layout_svg(gds, lyp)
    with pytest.raises(verilog_view.ViewError, match="cannot read the layer properties"):
        datasheet.layout_svg(gds, tmp_path / "sg13g2.lyp")


@pytest.mark.parametrize(
    "case, words",
    [("two_typical", "2 corners of process tt"), ("no_corner", "no [[corner]]"),
     ("nokit", "cannot read")],
)
def test_corner_list_must_name_one_typical(cases, case, words):
    with pytest.raises(verilog_view.ViewError, match=re.escape(words)):
        datasheet.read_corners(cases / "views" / f"{case}.limits.toml")


# A level shifter's page
SHIFTER_LIB = "sky130_fd_sc_hd__tt_025C_1v80_lsbuf_lh_isowell_tap_1.lib"
SLOW = ("slow_1p08V_3p00V_125C", "slow_1p08V_3p00V_m40C")
STRESS = ("typ_1p20V_3p30V_25C", "sf_1p08V_3p60V_m40C", "sf_1p08V_3p60V_125C", "fs_1p08V_3p60V_m40C", "fs_1p08V_3p60V_125C")


@pytest.fixture(scope="session")
def shifter_gds(tmp_path_factory):
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell("hs_lsup_1")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 5280, 7560))
    gds = tmp_path_factory.mktemp("shifter") / "hs_lsup_1.gds"
    layout.write(str(gds))
    return gds


# The case Liberty's hs_lsup_1 is the first core, whose fall missed its aim
@pytest.fixture
def shifter_sheet(repo, cases, shifter_gds, tmp_path, monkeypatch):
    monkeypatch.setattr(comparison, "SHIFTERS", (FIRST_CORE,))

    def write(**changes):
        options = {
            "lib": f"{cases}/liberty/schematic/hasp_{{corner}}.lib",
            "config": cases / "views" / "shifter_config.toml",
            "results": cases / "views" / "shifter_values.csv",
            "stress-results": cases / "views" / "shifter_stress_values.csv",
            "stress-config": cases / "views" / "shifter_stress_config.toml",
            "shifter-lib": repo / "tests" / "fixtures" / SHIFTER_LIB,
            "out-dir": tmp_path / "out",
        }
        options.update({key.replace("_", "-"): value for key, value in changes.items()})
        arguments = [str(cases / "views" / "hs_lsup_1.json"), str(shifter_gds)]
        for key, value in options.items():
            arguments += [f"--{key}", str(value)]
        status = datasheet.main(arguments)
        page = tmp_path / "out" / "hs_lsup_1.rst"
        return status, page.read_text() if page.exists() else None

    return write


def test_shifter_page(cases, shifter_sheet):
    status, text = shifter_sheet()
    assert status == 0
    flat = " ".join(text.split())
    assert "It is a level shifter of type LH, with A on VDD and Y on VDDH." in flat

    # The slow edge, from the Liberty at the slow corners
    assert "A falling edge on A is the slow one, because Y's pull-down, driven from inb at VDD" in flat
    for corner in SLOW:
        library = liberty.read(cases / "liberty" / "schematic" / f"hasp_{corner}.lib")
        fall = liberty.table(library, liberty.arc(liberty.cell(library, "hs_lsup_1"), "Y", "A"), "cell_fall")
        assert f"{datasheet.ps(fall.at(**POINT))} at {corner}" in flat
        assert datasheet.ps(fall.at(slew=0.0966, load=0.3)) in flat

    assert "VDD must be valid before Y is used." in flat and "(design review, row 1)" in flat

    # Power sequencing: the rows of that bench with lsup_1 in their names, at every corner
    rows = datasheet_rows(text, "Limit")
    assert len(rows) == 8
    assert rows[0] == ["hs_lsup_1's Y with A low once VDD is up, VDDH ramped first", "typ_1p20V_3p30V_25C", "0.012 V",
                       "at most 0.33 V", "schematic"]
    assert rows[7][2:4] == ["26.75 uA", "0 to 40 uA"]
    assert "come from the signoff run of tc_hasp with made-up figures, each rounded to the digits that its bench repeats." in flat
    assert "The power-sequencing bench ramps VDD and VDDH from 0 V in both orders" in flat
    assert "the peak current in the table above does not cover this cycle. No bench of the project runs this cycle" in flat

    # Flip voltage at the five stress corners, with its margin to the specification's 0.85 V
    rows = datasheet_rows(text, "Flip VDD")
    assert [row[0] for row in rows] == [*STRESS, "ss_1p08V_3p60V_m40C"]
    assert rows[1][1:3] == ["0.79", "0.060"]
    assert rows[-1][1:3] == ["0.82", "0.030"]
    assert "The least margin is at ss_1p08V_3p60V_m40C, where the latch flips at 0.82 V, 0.030 V inside the limit." in flat
    assert "signoff run of tc_hasp_stress with made-up figures" in flat

    rows = {row[0]: row for row in datasheet_rows(text, "Our aim")}
    assert rows["Area (um2)"][1:5] == ["39.9168", "at most 43", "met", "35.0336"]
    assert rows["A to Y delay rise (ps)"][3] == "met"
    assert rows["A to Y delay fall (ps)"][3].startswith("missed: A falling input waits for the long latch PMOS")
    assert "LOWLVPWR at 1.8 V and VPWR at 1.8 V" in flat


# The corner with the least margin is the one with the highest flip voltage, in whatever order the corners come
@pytest.mark.parametrize(
    "flips, sentence",
    [
        ({"sf": 0.77, "ss": 0.81}, "The least margin is at ss, where the latch flips at 0.81 V, 0.040 V inside the limit."),
        ({"ss": 0.81, "sf": 0.77}, "The least margin is at ss, where the latch flips at 0.81 V, 0.040 V inside the limit."),
        ({"sf": 0.81, "ss": 0.81, "fs": 0.7},
         "The least margin is at sf and ss, where the latch flips at 0.81 V, 0.040 V inside the limit."),
        ({"ss": 0.85}, "The least margin is at ss, where the latch flips at 0.85 V, 0.000 V inside the limit."),
        ({"ss": 0.86, "sf": 0.7}, "At ss the latch needs 0.86 V, 0.010 V over the limit."),
    ],
)
def test_least_margin(flips, sentence):
    assert datasheet.least_margin(flips, 0.85) == sentence


# The page names the corner from the recorded figures, not from the design review
def test_least_margin_follows_the_recorded_figures(cases, shifter_sheet, tmp_path):
    text = (cases / "views" / "shifter_stress_values.csv").read_text()
    edited = tmp_path / "stress_values.csv"
    edited.write_text(text.replace("lsup_1_flip_vdd,sf_1p08V_3p60V_m40C,0.79,", "lsup_1_flip_vdd,sf_1p08V_3p60V_m40C,0.84,"))
    status, page = shifter_sheet(stress_results=edited)
    assert status == 0
    flat = " ".join(page.split())
    assert "The least margin is at sf_1p08V_3p60V_m40C, where the latch flips at 0.84 V, 0.010 V inside the limit." in flat
    assert "sf -40 C" not in flat


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"stress_results": "shifter_stress_no_corner.csv"}, "row lsup_1_flip_vdd has no value at fs_1p08V_3p60V_125C"),
        ({"results": "shifter_values_no_row.csv"}, "no row lsup_1_iddh_peak_ua"),
        ({"results": "shifter_values_no_run.csv"}, "no '# run:' line names the run"),
        ({"stress_results": "shifter_stress_garbled.csv"},
         "shifter_stress_garbled.csv:6: lsup_1_flip_vdd at sf_1p08V_3p60V_125C is '0.72 V', not a number"),
        ({"results": "nokit.csv"}, "nokit.csv: cannot read"),
        ({"config": "two_typical.limits.toml"}, "no [[spec]] row of the power_sequencing bench is named lsup_1_*"),
        ({"stress_limits": "two_typical.limits.toml"}, "the stress limits have no [[spec]] lsup_1_flip_vdd"),
        ({"stress_config": "shifter_stress_config_unmeasured.toml"},
         "row lsup_1_flip_vdd has no value at ss_1p08V_3p60V_125C"),
    ],
)
def test_shifter_page_fails_without_its_figures(cases, shifter_sheet, capsys, changes, words):
    status, text = shifter_sheet(**{key: cases / "views" / name for key, name in changes.items()})
    assert status == 1
    assert words in capsys.readouterr().err
    assert text is None


def shifter_libraries(cases, folder, edit):
    folder.mkdir()
    for corner in ("typ_1p20V_3p30V_25C", *SLOW, "fast_1p32V_3p60V_m40C"):
        text = (cases / "liberty" / "schematic" / f"hasp_{corner}.lib").read_text()
        (folder / f"hasp_{corner}.lib").write_text(edit(corner, text))
    return f"{folder}/hasp_{{corner}}.lib"


# 43 um2 is the aim itself; a hair over it is a miss, which the page states with its recorded reason
@pytest.mark.parametrize("area, status_word", [("43", "met"), ("43.0001", "missed: Every PMOS on VDDH")])
def test_shifter_area_just_past_its_aim(cases, shifter_sheet, tmp_path, area, status_word):
    def edit(corner, text):
        return text.replace("area : 39.9168;", f"area : {area};")

    status, text = shifter_sheet(lib=shifter_libraries(cases, tmp_path / "lib", edit))
    assert status == 0
    rows = {row[0]: row for row in datasheet_rows(text, "Our aim")}
    assert rows["Area (um2)"][3].startswith(status_word)


# A miss with no recorded reason stops the page
def test_shifter_miss_without_a_reason_fails(cases, shifter_sheet, capsys, tmp_path, monkeypatch):
    def edit(corner, text):
        return text.replace("area : 39.9168;", "area : 43.0001;")

    shifter = comparison.SHIFTERS[0]
    reasons = {key: text for key, text in shifter.reasons.items() if key != "area"}
    monkeypatch.setattr(comparison, "SHIFTERS", (dataclasses.replace(shifter, reasons=reasons),))
    status, text = shifter_sheet(lib=shifter_libraries(cases, tmp_path / "lib", edit))
    assert status == 1
    assert "misses its aim of 43 um2 for area (43.0001 um2) and comparison.py records no reason" in capsys.readouterr().err


# The slow-edge sentence follows the data: with the tables swapped at the slow corners, a rising A is slower
def test_slow_edge_follows_the_tables(cases, shifter_sheet, tmp_path):
    def edit(corner, text):
        if corner not in SLOW:
            return text
        return text.replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise").replace("cell_swap", "cell_fall")

    status, text = shifter_sheet(lib=shifter_libraries(cases, tmp_path / "lib", edit))
    assert status == 0
    flat = " ".join(text.split())
    assert "At the slow corners a falling edge on A is not always the slower one." in flat
    assert "is the slow one" not in flat


# The pairing sentence appears once the declared VDDH range passes the slow files' VDDH, and names the
# lowest VDD and highest VDDH of the slow files whichever corner holds them
@pytest.mark.parametrize(
    "top, slow_supplies, sentence",
    [
        ("3.6", {}, "The cell takes VDDH up to 3.6 V, but the slow files pair VDD at 1.08 V with VDDH at 3 V only."),
        ("3.01", {}, "The cell takes VDDH up to 3.01 V, but the slow files pair VDD at 1.08 V with VDDH at 3 V only."),
        ("3", {}, None),
        ("3.6", {SLOW[0]: ("1.1", "3.2")},
         "The cell takes VDDH up to 3.6 V, but the slow files pair VDD at 1.08 V with VDDH at 3.2 V only."),
        ("3.6", {SLOW[1]: ("1.1", "3.2")},
         "The cell takes VDDH up to 3.6 V, but the slow files pair VDD at 1.08 V with VDDH at 3.2 V only."),
        ("3.1", {SLOW[1]: ("1.08", "3.2")}, None),
    ],
)
def test_unbounded_pairing_follows_the_voltages(cases, shifter_sheet, tmp_path, top, slow_supplies, sentence):
    def edit(corner, text):
        text = text.replace("output_voltage_range (3, 3.6);", f"output_voltage_range (3, {top});")
        if corner in slow_supplies:
            vdd, vddh = slow_supplies[corner]
            text = text.replace("voltage_map (VDD, 1.08);", f"voltage_map (VDD, {vdd});")
            text = text.replace("voltage_map (VDDH, 3);", f"voltage_map (VDDH, {vddh});")
        return text

    status, text = shifter_sheet(lib=shifter_libraries(cases, tmp_path / "lib", edit))
    assert status == 0
    flat = " ".join(text.split())
    if sentence:
        assert sentence in flat
        assert "No Liberty file bounds that arc there" in flat
    else:
        assert "No Liberty file bounds" not in flat


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("output_voltage_range (3, 3.6);", "output_voltage_range (3, high);", "output_voltage_range (3, high) is not a pair"),
        ("output_voltage_range (3, 3.6);", "", "needs one output_voltage_range of two values"),
        ("voltage_map (VDDH, 3);", "voltage_map (VDDH, three);", "voltage_map VDDH is not a number: three"),
        ("voltage_map (VDDH, 3);", "", "supply VDDH has no voltage_map"),
    ],
)
def test_unbounded_pairing_fails_on_garbled_voltages(cases, shifter_sheet, tmp_path, capsys, old, new, words):
    def edit(corner, text):
        if old.startswith("voltage_map") and corner not in SLOW:
            return text
        assert old in text
        return text.replace(old, new)

    status, text = shifter_sheet(lib=shifter_libraries(cases, tmp_path / "lib", edit))
    assert status == 1
    assert words in capsys.readouterr().err
    assert text is None


# VDD cycled under VDDH: the over-limit sentence takes its limit from the spec row, which must be there
def test_vdd_cycle_sentences():
    spec = {"lsup_4_seq_ivddh_peak_ua": {"max": 100, "unit": "uA"}}
    over = " ".join(datasheet.vdd_cycle("hs_lsup_4", spec))
    assert ("goes over the 100 uA limit at fast_1p32V_3p60V_m40C and slow_1p08V_3p00V_m40C with the bench's "
            "10 us ramps") in over
    assert "No bench" not in over
    unrun = " ".join(datasheet.vdd_cycle("hs_lsup_1", spec))
    assert "No bench of the project runs this cycle on this cell" in unrun
    assert "goes over" not in unrun
    for broken in ({}, {"lsup_4_seq_ivddh_peak_ua": {"unit": "uA"}}, {"lsup_4_seq_ivddh_peak_ua": {"max": 100}}):
        with pytest.raises(datasheet.ViewError, match="no \\[\\[spec\\]\\] lsup_4_seq_ivddh_peak_ua with a max and a unit"):
            datasheet.vdd_cycle("hs_lsup_4", broken)


def test_inverter_page_reads_no_run_results(cases, libs, built, tmp_path):
    status = datasheet.main(
        [str(cases / "views" / "hs_inv_1.json"), str(built["hs_inv_1"]["gds"]), "--lib", f"{libs}/hasp_{{corner}}.lib",
         "--results", str(tmp_path / "none.csv"), "--stress-results", str(tmp_path / "none.csv"),
         "--config", str(tmp_path / "none.toml"), "--out-dir", str(tmp_path)]
    )
    assert status == 0
    assert "Level shifting" not in (tmp_path / "hs_inv_1.rst").read_text()


def test_recorded_run_reads_back(repo, cases, tmp_path):
    output = tmp_path / "results" / "hasp_values.csv"
    assert datasheet.main(["--record-run", str(cases / "views" / "run_fo4"), str(output),
                           "--config", str(repo / "signoff" / "hasp.toml"),
                           "--limits", str(repo / "signoff" / "hasp.limits.toml")]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/datasheet.py --record-run from ")
    run, results = datasheet.read_results(output)
    assert run.startswith("signoff 1.6c run of hasp (checks run: spec; verdict PASS; report written ")
    assert results["hs_inv_1_rise_ps"] == [("typ_1p20V_3p30V_25C", 31.5, "ps", "layout"),
                                           ("slow_1p08V_3p00V_125C", 55.5, "ps", "layout")]


def test_recording_a_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--record-run", str(tmp_path / "nothing"), str(tmp_path / "out.csv")]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


# The fixture must stay the installed library's own text
def test_shifter_fixture_is_cut_from_the_installed_library(repo):
    installed = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    lines = installed.read_text().splitlines()
    fixture = (repo / "tests" / "fixtures" / SHIFTER_LIB).read_text().splitlines()
    assert fixture[1:] == lines[:162] + lines[82665:82797] + ["}"]


# Isolation cells and the shifter down to VDD
BOUNDARY_CELLS = ("hs_isolo_1", "hs_isohi_1", "hs_lsdn_2")


@pytest.fixture(scope="session")
def boundary_gds(tmp_path_factory):
    import klayout.db as db

    folder = tmp_path_factory.mktemp("boundary")
    found = {}
    for name in BOUNDARY_CELLS:
        layout = db.Layout()
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 3840, 7560))
        found[name] = folder / f"{name}.gds"
        layout.write(str(found[name]))
    return found


# The functions and isolation pins come from the committed Liberty, and every figure that the tests check from the cases
@pytest.fixture
def boundary_sheet(repo, cases, boundary_gds, tmp_path):
    def write(cell, **changes):
        options = {
            "lib": f"{repo}/views/lib/hasp_{{corner}}.lib",
            "config": cases / "views" / "boundary_config.toml",
            "results": cases / "views" / "boundary_values.csv",
            "stress-results": cases / "views" / "shifter_stress_values.csv",
            "stress-config": cases / "views" / "shifter_stress_config.toml",
            "out-dir": tmp_path / "out",
        }
        options.update({key.replace("_", "-"): value for key, value in changes.items()})
        arguments = [str(cases / "views" / f"{cell}.json"), str(boundary_gds[cell])]
        for key, value in options.items():
            arguments += [f"--{key}", str(value)]
        status = datasheet.main(arguments)
        page = tmp_path / "out" / f"{cell}.rst"
        return status, page.read_text() if page.exists() else None

    return write


def recorded_table(cases, bench, prefix):
    """Rows of a bench's table but their limits, read from the case configuration and results without datasheet.py."""
    spec = tomllib.loads((cases / "views" / "boundary_config.toml").read_text())["spec"]
    lines = (cases / "views" / "boundary_values.csv").read_text().splitlines()
    results = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    rows = []
    for row in spec:
        if row["figure"].startswith(bench + ".") and row["name"].startswith(prefix + "_"):
            for entry in results:
                if entry["row"] == row["name"]:
                    value = f"{float(entry['value']):g} {entry['unit']}"
                    rows.append([row["about"], entry["where"], value, entry["netlist"]])
    return rows


def without_rows(cases, folder, dropped):
    path = folder / "boundary_values.csv"
    lines = (cases / "views" / "boundary_values.csv").read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not dropped(line)))
    return path


def edited_libraries(repo, folder, old, new):
    folder.mkdir()
    for path in (repo / "views" / "lib").glob("hasp_*.lib"):
        text = path.read_text()
        assert text.count(old) == 1
        (folder / path.name).write_text(text.replace(old, new))
    return f"{folder}/hasp_{{corner}}.lib"


def without_limits(rows):
    return [[figure, where, value, netlist] for figure, where, value, _, netlist in rows]


def blocks(text):
    return [" ".join(block.split()) for block in text.split("\n\n")]


@pytest.mark.parametrize("cell, prefix, held", [("hs_isolo_1", "isolo_1", "0"), ("hs_isohi_1", "isohi_1", "1")])
def test_isolation_page(cases, boundary_sheet, cell, prefix, held):
    status, text = boundary_sheet(cell)
    assert status == 0
    flat = " ".join(text.split())
    assert f"While ISO is asserted (high), the cell holds Y at {held}, whatever A does." in flat
    assert "level shifter" not in flat

    rows = datasheet_rows(text, "Limit")
    assert without_limits(rows) == recorded_table(cases, "isolation", prefix)
    other = "isohi_1" if prefix == "isolo_1" else "isolo_1"
    assert not any(other in row[0] for row in rows)
    assert ("come from the signoff run of tc_hasp with made-up isolation and lsdn_input figures, each rounded to the "
            "digits that its bench repeats.") in flat


# The notes form one paragraph right after the function sentence
def test_notes_follow_the_function(cases, boundary_sheet):
    status, text = boundary_sheet("hs_isolo_1")
    assert status == 0
    found = blocks(text)
    function = next(place for place, block in enumerate(found) if block.startswith("Isolation cell that clamps"))
    assert found[function + 1] == ("A drives only the NAND, whose NMOS stack also takes the inverted ISO. "
                                   "Every stage is sized to normal skew.")

    status, text = boundary_sheet("hs_isohi_1")
    assert status == 0
    found = blocks(text)
    function = next(place for place, block in enumerate(found) if block.startswith("Isolation cell that clamps"))
    assert found[function + 1] == ".. image:: hs_isohi_1.svg"


def test_isolation_page_fails_without_a_row(cases, boundary_sheet, capsys, tmp_path):
    results = without_rows(cases, tmp_path, lambda line: line.startswith("isohi_1_iso_ivdd_peak_na,"))
    status, text = boundary_sheet("hs_isohi_1", results=results)
    assert status == 1
    assert "no row isohi_1_iso_ivdd_peak_na" in capsys.readouterr().err
    assert text is None


# A row with its own corners still needs a value at each of them
def test_isolation_page_fails_without_a_corner_of_a_row(cases, boundary_sheet, capsys, tmp_path):
    results = without_rows(cases, tmp_path, lambda line: line.startswith("isolo_1_iso_settle_ns,slow_1p08V_3p00V_m40C,"))
    status, text = boundary_sheet("hs_isolo_1", results=results)
    assert status == 1
    assert "row isolo_1_iso_settle_ns has no value at slow_1p08V_3p00V_m40C" in capsys.readouterr().err
    assert text is None


def test_isolation_page_fails_when_the_enable_does_not_hold(repo, boundary_sheet, capsys, tmp_path):
    lib = edited_libraries(repo, tmp_path / "lib", 'function : "A & !ISO";', 'function : "A ^ ISO";')
    status, text = boundary_sheet("hs_isolo_1", lib=lib)
    assert status == 1
    assert "Y = A ^ ISO is not held at one value while ISO is asserted" in capsys.readouterr().err
    assert text is None


@pytest.mark.parametrize("results, words", [("nokit.csv", "nokit.csv: cannot read"),
                                            ("shifter_values_no_run.csv", "no '# run:' line names the run")])
def test_isolation_page_needs_the_recorded_run(cases, boundary_sheet, capsys, results, words):
    status, text = boundary_sheet("hs_isolo_1", results=cases / "views" / results)
    assert status == 1
    assert words in capsys.readouterr().err
    assert text is None


# Isolation section on its own, from pins in a case library. The description names hs_isolo_1 so that
# the section finds that cell's recorded rows.
@pytest.fixture(scope="session")
def boundary_sources(cases, corners):
    path = cases / "views" / "boundary_values.csv"
    return {
        "corners": corners,
        "spec": datasheet.spec_rows(cases / "views" / "boundary_config.toml"),
        "results": (path, *datasheet.read_results(path)),
    }


def isolation_section(cases, sources, cell):
    group = liberty.cell(liberty.read(cases / "views" / "isolation_pins.lib"), cell)
    ports = [{"name": pin.name, "use": pin.value("direction")} for pin in group.groups("pin")]
    lines = datasheet.isolation_pages({"cell": "hs_isolo_1", "ports": ports}, group, sources)
    return " ".join(" ".join(lines).split())


def test_isolation_with_two_data_pins(cases, boundary_sources):
    assert "the cell holds Y at 0, whatever A and B" in isolation_section(cases, boundary_sources, "tc_iso_two_data_held")


@pytest.mark.parametrize(
    "cell, words",
    [
        ("tc_iso_xor", "Y = A ^ ISO is not held at one value while ISO is asserted"),
        ("tc_iso_two_data_open", "Y = (A ^ B) | !ISO is not held at one value while ISO is asserted"),
        ("tc_iso_unmarked", "Y = (A & !ISO) | B is not held at one value while ISO is asserted"),
        ("tc_iso_no_enable", "needs one isolation_cell_enable_pin and at least one isolation_cell_data_pin"),
        ("tc_iso_two_enables", "needs one isolation_cell_enable_pin and at least one isolation_cell_data_pin"),
        ("tc_iso_no_data", "needs one isolation_cell_enable_pin and at least one isolation_cell_data_pin"),
    ],
)
def test_isolation_section_fails(cases, boundary_sources, cell, words):
    with pytest.raises(liberty.LibertyError) as caught:
        isolation_section(cases, boundary_sources, cell)
    assert f"cell ({cell}): " in str(caught.value)
    assert words in str(caught.value)


# Liberty functions on 0 and 1, with the outputs listed for the inputs counting up from all zero
@pytest.mark.parametrize(
    "function, inputs, outputs",
    [
        ("A & !ISO", ("A", "ISO"), "0010"),
        ("A | ISO", ("A", "ISO"), "0111"),
        ("!(A ^ B)", ("A", "B"), "1001"),
        ("A'", ("A",), "10"),
        ("0", ("A",), "00"),
        ("1", ("A",), "11"),
        ("A | B & C", ("A", "B", "C"), "00011111"),
    ],
)
def test_logic_value(function, inputs, outputs):
    levels = itertools.product((0, 1), repeat=len(inputs))
    assert "".join(str(datasheet.logic_value(function, inputs, dict(zip(inputs, values)))) for values in levels) == outputs


@pytest.mark.parametrize("function", ["A &", "A ISO", "(A | ISO", "A % ISO", "B & ISO", ""])
def test_garbled_logic_value_fails(function):
    with pytest.raises(verilog_view.ViewError):
        datasheet.logic_value(function, ("A", "ISO"), {"A": 1, "ISO": 0})


# Rows of one bench for one cell
def bench_rows(sources, bench, cell):
    run, lines = datasheet.bench_table(sources, bench, cell)
    assert run == "signoff run of tc_hasp with made-up isolation and lsdn_input figures"
    return datasheet_rows("\n".join(lines), "Limit")


def test_bench_table_takes_the_cell_rows_of_its_bench(boundary_sources, corners):
    rows = bench_rows(boundary_sources, "isolation", "hs_isolo_1")
    figures = [row[0] for row in rows]
    assert figures == (["hs_isolo_1's Y against 0 V with ISO asserted"] * 4
                       + ["peak VDD current of hs_isolo_1 with ISO asserted"] * 4
                       + ["time for hs_isolo_1's Y to settle once ISO rises"] * 2)
    assert [row[1] for row in rows[:4]] == corners
    assert rows[4] == ["peak VDD current of hs_isolo_1 with ISO asserted", "typ_1p20V_3p30V_25C", "0.21 nA",
                       "at most 100 nA", "layout"]
    assert rows[8][2:4] == ["0.31 ns", "none (stretch)"]

    # The fo4 row named isolo_1_* belongs to another bench, and the isohi_1 rows to another cell
    assert "hs_isolo_1's rise delay at a fanout of four" not in figures
    assert not any("hs_isohi_1" in figure for figure in figures)


def test_bench_table_takes_a_row_at_its_own_corners(boundary_sources):
    rows = bench_rows(boundary_sources, "isolation", "hs_isolo_1")
    assert [row[1] for row in rows if row[0].startswith("time for")] == ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_m40C"]


def test_bench_table_without_rows_of_the_cell_fails(boundary_sources):
    words = "hs_inv_1: no [[spec]] row of the isolation bench is named inv_1_*"
    with pytest.raises(verilog_view.ViewError, match=re.escape(words)):
        datasheet.bench_table(boundary_sources, "isolation", "hs_inv_1")


# Negative delays of a shifter down to VDD
NEGATIVE_CORNER = "typ_1p20V_3p30V_25C"
KEPT = "The Liberty keeps negative delays as they are, and the Verilog model holds only the point at 96.6 ps and 23.4 fF: "


def negative_sentences(cases, cell, corners=(NEGATIVE_CORNER,)):
    library = liberty.read(cases / "views" / "negative_entries.lib")
    description = {"cell": cell, "ports": [{"name": "A", "use": "input"}, {"name": "Y", "use": "output"}]}
    return datasheet.negative_delays({corner: library for corner in corners}, list(corners), description,
                                     liberty.cell(library, cell))


@pytest.mark.parametrize(
    "cell, sentence",
    [
        ("tc_least_at_larger_slew", f"A to Y rise at {NEGATIVE_CORNER} from an input slew of 0.6 ns, down to -250.0 ps"),
        ("tc_least_at_smaller_slew", f"A to Y rise at {NEGATIVE_CORNER} from an input slew of 0.6 ns, down to -250.0 ps"),
        ("tc_load_first", f"A to Y rise at {NEGATIVE_CORNER} from an input slew of 0.1 ns, down to -120.0 ps"),
        ("tc_fall_negative", f"A to Y fall at {NEGATIVE_CORNER} from an input slew of 1.2 ns, down to -40.0 ps"),
        ("tc_just_negative", f"A to Y rise at {NEGATIVE_CORNER} from an input slew of 1.2 ns, down to -1.0 ps"),
    ],
)
def test_negative_delays(cases, cell, sentence):
    assert negative_sentences(cases, cell) == [KEPT + sentence + "."]


def test_no_negative_delay(cases):
    assert negative_sentences(cases, "tc_no_negative") == ["No delay in the Liberty is negative."]


def test_negative_delays_corner_by_corner(cases):
    corners = (NEGATIVE_CORNER, "slow_1p08V_3p00V_125C")
    assert negative_sentences(cases, "tc_fall_negative", corners) == [
        KEPT + "; ".join(f"A to Y fall at {corner} from an input slew of 1.2 ns, down to -40.0 ps" for corner in corners) + "."
    ]


def test_down_shifter_page(repo, cases, boundary_sheet, corners):
    status, text = boundary_sheet("hs_lsdn_2")
    assert status == 0
    flat = " ".join(text.split())
    assert "It is a level shifter of type HL, with A on VDDH and Y on VDD." in flat
    assert "Isolation" not in text

    # The negative-delay sentences are those of the committed Liberty
    libraries = {corner: liberty.read(repo / "views" / "lib" / f"hasp_{corner}.lib") for corner in corners}
    description = verilog_view.read_cell(cases / "views" / "hs_lsdn_2.json")
    sentences = datasheet.negative_delays(libraries, corners, description, liberty.cell(libraries[corners[0]], "hs_lsdn_2"))
    assert " ".join(sentences) in flat

    rows = datasheet_rows(text, "Limit")
    assert without_limits(rows) == recorded_table(cases, "lsdn_input", "lsdn_2")
    assert [row[3] for row in rows[::4]] == ["at most 10 nA", "at most 10 % of VDD", "none (stretch)"]
    assert "Input threshold and overdrive" in text


def test_down_shifter_page_fails_without_its_rows(cases, boundary_sheet, capsys, tmp_path):
    results = without_rows(cases, tmp_path, lambda line: line.startswith("lsdn_2_"))
    status, text = boundary_sheet("hs_lsdn_2", results=results)
    assert status == 1
    assert "no row lsdn_2_input_ivdd_na" in capsys.readouterr().err
    assert text is None


def test_down_shifter_page_fails_without_its_bench(cases, boundary_sheet, capsys):
    status, text = boundary_sheet("hs_lsdn_2", config=cases / "views" / "shifter_config.toml")
    assert status == 1
    assert "no [[spec]] row of the lsdn_input bench is named lsdn_2_*" in capsys.readouterr().err
    assert text is None
