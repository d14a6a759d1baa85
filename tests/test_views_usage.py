import os
import re
import subprocess

import pytest

CELLS = ("hs_inv_1", "hs_tap", "hs_lsup_1", "hs_isolo_1", "hs_isohi_1", "hs_lsdn_2", "hs_fill_1", "hs_fill_2", "hs_fill_4")
CORNERS = ("typ", "slow_hot", "slow_cold", "fast")
SITE_LOST = ("ODB-0186", "IFP-0052", "DPL-0036")
ROW_SITES = 80
SITE_NM = 480


def readme_example(repo, word):
    """The README's one Tcl example that holds the word."""
    blocks = [block for block in re.findall(r"```tcl\n(.*?)```", (repo / "README.md").read_text(), re.S) if word in block]
    assert len(blocks) == 1, f"the README holds {len(blocks)} Tcl examples with {word}"
    return blocks[0]


def run(command, repo, **variables):
    result = subprocess.run(command, cwd=repo, env={**os.environ, **variables}, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


# One row of hs_site in OpenROAD, after the LEF files that the script reads
def place_row(repo, tmp_path, lef_script):
    script = tmp_path / "lefs.tcl"
    script.write_text(lef_script)
    return run(["openroad", "-no_init", "-exit", str(repo / "tests" / "cases" / "views_usage" / "place_row.tcl")], repo,
               LEF_SCRIPT=str(script))


def placements(output):
    """{instance: (master, x, y, orientation)} from the lines that place_row.tcl prints."""
    found = {}
    for line in output.splitlines():
        if line.startswith("placed "):
            _, name, master, x, y, orientation = line.split()
            found[name] = (master, int(x), int(y), orientation)
    return found


def widths(repo):
    found = {}
    for cell in CELLS:
        size = re.search(r"SIZE ([0-9.]+) BY", (repo / "views" / "lef" / f"{cell}.lef").read_text())
        assert size, f"{cell}.lef has no SIZE"
        found[cell] = round(float(size[1]) * 1000)
    return found


def test_readme_order_keeps_the_site(repo, tmp_path):
    status, output = place_row(repo, tmp_path, readme_example(repo, "read_lef"))
    assert status == 0, output[-3000:]
    assert not [code for code in SITE_LOST if code in output], output[-3000:]
    assert "row hs_site 0 80" in output

    placed = placements(output)
    assert sorted(master for master, *_ in placed.values()) == sorted(CELLS)
    sizes = widths(repo)
    spans = []
    for name, (master, x, y, orientation) in placed.items():
        assert (y, orientation) == (0, "R0"), name
        assert x % SITE_NM == 0 and 0 <= x and x + sizes[master] <= ROW_SITES * SITE_NM, name
        spans.append((x, x + sizes[master]))
    spans.sort()
    assert all(left[1] <= right[0] for left, right in zip(spans, spans[1:]))


# The control: in file-name order hs_site.lef comes after eight of the cells, whose site is then lost
def test_file_name_order_loses_the_site(repo, tmp_path):
    script = readme_example(repo, "read_lef").splitlines()[0] + "\nforeach lef [lsort [glob views/lef/*.lef]] {\n    read_lef $lef\n}\n"
    status, output = place_row(repo, tmp_path, script)
    assert status != 0
    before = [path for path in sorted((repo / "views" / "lef").glob("*.lef")) if path.name < "hs_site.lef"]
    assert output.count("ODB-0186") == len(before) == 9
    assert "[ERROR DPL-0036] Detailed placement failed." in output


# The README's OpenSTA example on the routed block, then the worst arrival at y_h[0] at each corner
def arrivals(output):
    found = {}
    for corner, line in re.findall(r"^corner (\S+)\n(?:.*\n)*?(y_h\[0\] \(output\).*)$", output, re.M):
        found[corner] = float(line.split()[3])
    return found


@pytest.fixture(scope="module")
def routed(repo):
    netlist = repo / "build" / "block" / "hs_block.routed.v"
    assert netlist.exists(), f"run make first: {netlist} is the routed block that the README's example times"
    return netlist


REPORT = "".join(f"puts \"corner {corner}\"\nreport_checks -corner {corner} -to [get_ports {{y_h[0]}}] -format end\n"
                 for corner in CORNERS)


def test_readme_timing_example(repo, routed, tmp_path):
    script = tmp_path / "sta.tcl"
    script.write_text(readme_example(repo, "define_corners") + REPORT)
    status, output = run(["sta", "-no_init", "-exit", str(script)], repo)
    assert status == 0, output[-3000:]
    assert not re.search(r"(?im)^(warning|error)", output), output[-3000:]
    assert "Corner: slow_hot" in output and "Corner: fast" in output

    found = arrivals(output)
    assert set(found) == set(CORNERS), output[-3000:]
    assert found["fast"] < found["typ"] < found["slow_cold"] < found["slow_hot"]


# Without define_corners the Liberty files share one corner, and the last one read sets every delay
def test_one_corner_keeps_the_last_liberty(repo, routed, tmp_path):
    example = readme_example(repo, "define_corners")
    script = tmp_path / "sta.tcl"
    reads = "".join(re.sub(r"-corner \S+ ", "", line) + "\n" for line in example.splitlines() if line.startswith("read_liberty"))
    script.write_text(reads + "\n".join(line for line in example.splitlines() if line.startswith(("read_verilog", "link_design", "read_sdc")))
                      + "\nputs \"corner fast\"\nreport_checks -to [get_ports {y_h[0]}] -format end\n")
    status, output = run(["sta", "-no_init", "-exit", str(script)], repo)
    assert status == 0, output[-3000:]
    last = reads.splitlines()[-1]
    assert "fast" in last

    cornered = tmp_path / "cornered.tcl"
    cornered.write_text(example + REPORT)
    _, reference = run(["sta", "-no_init", "-exit", str(cornered)], repo)
    assert arrivals(output)["fast"] == arrivals(reference)["fast"] != arrivals(reference)["typ"]
