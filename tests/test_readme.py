import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import liberty  # noqa: E402

NUMBERS = {4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


def section(text, title):
    """The text under a '## ' heading, up to the next one."""
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert match, f"the README has no section {title}"
    return match[1]


def tables(text):
    """Each Markdown table in the text, as rows of cells without the header's rule."""
    found, rows = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if not all(re.fullmatch(r"-+", cell) for cell in cells):
                rows.append(cells)
        elif rows:
            found.append(rows)
            rows = []
    return found


@pytest.fixture(scope="module")
def readme(repo):
    return (repo / "README.md").read_text()


def makefile_cells(repo):
    line = re.search(r"^CELLS := (.*)$", (repo / "Makefile").read_text(), re.M)
    return line[1].split()


def test_cell_table_lists_the_built_cells(repo, readme):
    rows = tables(readme[: readme.index("## ")])[0]
    listed = [name.strip() for row in rows[1:] for name in row[0].split(",")]
    assert sorted(listed) == sorted(makefile_cells(repo))


# The functions in the table are the Liberty's, with | escaped for Markdown
def test_cell_table_gives_the_liberty_functions(repo, readme):
    library = liberty.read(repo / "views" / "lib" / "hasp_typ_1p20V_3p30V_25C.lib")
    for row in tables(readme[: readme.index("## ")])[0][1:]:
        match = re.search(r"`Y = (.*)`", row[1])
        for name in (name.strip() for name in row[0].split(",")) if match else ():
            function = liberty.pin(liberty.cell(library, name), "Y").value("function")
            assert match[1].replace("\\|", "|") == function, name


def test_cells_not_built_are_the_pending_cells(repo, readme):
    pending = re.findall(r"^project:cell:(\S+)", (repo / "signoff" / "pending").read_text(), re.M)
    sentence = re.search(r"The drivers (.*?) are not built yet\.", " ".join(readme.split()))
    assert sentence
    named = re.findall(r"hs_\w+", sentence[1])
    assert sorted(named) == sorted(pending)
    assert not set(named) & set(makefile_cells(repo))


def corner_rows(*paths):
    rows = []
    for path in paths:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vddh']:g}",
                         f"{corner['temp']:g}"])
    return rows


def test_corner_tables_follow_the_configurations(repo, readme):
    text = section(readme, "Sign-off configurations")
    locked, stress = tables(text)
    signoff = repo / "signoff"
    assert [[f"{float(cell):g}" if re.fullmatch(r"-?[0-9.]+", cell) else cell for cell in row] for row in locked[1:]] \
        == corner_rows(signoff / "hasp.limits.toml")
    expected = corner_rows(signoff / "hasp_stress.limits.toml", signoff / "hasp_stress.toml")
    assert [[f"{float(cell):g}" if re.fullmatch(r"-?[0-9.]+", cell) else cell for cell in row] for row in stress[1:]] \
        == expected

    flat = " ".join(text.split())
    assert f"holds the level shifters to {NUMBERS[len(expected)]} skewed corners" in flat
    locked_stress = corner_rows(signoff / "hasp_stress.limits.toml")
    assert f"The first {NUMBERS[len(locked_stress)]} are the specification's" in flat
    assert f"holds the library to the {NUMBERS[len(locked) - 1]} locked corners" in flat


def test_sky130_liberty_is_the_makefiles(repo, readme):
    name = re.search(r"^SHIFTER_LIB := .*/([^/]+)\.lib$", (repo / "Makefile").read_text(), re.M)[1]
    assert f"gives only the Liberty `{name}`" in " ".join(readme.split())


# The block's README gives the instance counts of the run that doc/results/hs_block.csv records
def test_block_instances_are_the_recorded_ones(repo):
    text = (repo / "block" / "README.md").read_text()
    rows = [table for table in tables(text) if table[0] == ["Cell", "Instances"]]
    assert len(rows) == 1
    listed = {cell: int(count) for cell, count in rows[0][1:]}
    recorded = {}
    for line in (repo / "doc" / "results" / "hs_block.csv").read_text().splitlines():
        if line.startswith("cells:"):
            name, count, _ = line[len("cells:"):].split(",")
            recorded[name] = int(count)
    assert recorded and listed == recorded
