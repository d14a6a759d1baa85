# Built tools, repository paths and the compiled library cells

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
TOOLS = ("hasp-compile", "hasp-route", "hasp-gds")
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def cases():
    return REPO / "tests" / "cases"


@pytest.fixture(scope="session")
def extracted(repo):
    def netlist(cell):
        path = repo / "build" / "extracted" / f"{cell}.spice"
        assert path.exists(), f"run make first: {path} is the netlist that signoff extract writes"
        return path

    return netlist


@pytest.fixture(scope="session")
def tools():
    build = subprocess.run(["make", "tools"], cwd=REPO, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return {name: REPO / "build" / "tools" / name for name in TOOLS}


# A unit check program of tests/unit: PROGRAM --list names its checks, PROGRAM CHECK runs one
def listed_unit_checks(program):
    return subprocess.run([program, "--list"], capture_output=True, text=True, check=True).stdout.split()


def run_unit_check(program, check):
    result = subprocess.run([program, check], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.fixture(scope="session")
def run(tools):
    # The tools find template/hs_template.json relative to the working directory, so they run
    # from the repository root.
    def run_tool(name, *arguments):
        command = [str(tools[name]), *map(str, arguments)]
        return subprocess.run(command, cwd=REPO, capture_output=True, text=True)

    return run_tool


@pytest.fixture(scope="session")
def compile_cell(run):
    def compile_stick(stick, *options):
        return run("hasp-compile", "--pdk-root", os.environ["PDK_ROOT"], *options, stick)

    return compile_stick


@pytest.fixture(scope="session")
def built(compile_cell, run, tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    views = {}
    for cell in ("hs_inv_1", "hs_tap", "hs_fill_1"):
        gds, lef = folder / f"{cell}.gds", folder / f"{cell}.lef"
        result = compile_cell(REPO / "cells" / f"{cell}.stick", "--gds", gds, "--lef", lef)
        assert result.returncode == 0, result.stderr
        views[cell] = {"gds": gds, "lef": lef}

    site = folder / "hs_site.lef"
    result = run("hasp-compile", "--site-lef", site)
    assert result.returncode == 0, result.stderr
    views["hs_site"] = {"lef": site}
    return views


def apply_patch(folder, patch):
    # A deliberate test bug or another case, applied to a copy in folder
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def figures(output):
    """{name: value} of the 'name = number' lines a bench prints; any other line fails."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unreadable line '{line}'"
        found[name] = float(value)
    return found


def corner_header(name):
    # The lines that signoff puts before a deck: models at the corner's process, temperature, supplies
    with open(REPO / "signoff" / "hasp.limits.toml", "rb") as limits:
        corner = next(entry for entry in tomllib.load(limits)["corner"] if entry["name"] == name)
    models = KIT / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}", f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spice_run(folder, deck, models=True):
    # One ngspice run in its own folder with one thread, and the kit's compiled models unless the
    # deck holds no device
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}'\n" for name in OSDI) * models + "set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)


def run_ngspice(folder, deck):
    result = spice_run(folder, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def run_bench(name, folder, corner, cells, models=True):
    # As signoff runs a bench deck: the corner's header after the title line, then the cells. Ideal
    # cells hold no devices, so their runs leave out the kit's models, which take most of a run to read.
    title, _, body = (REPO / "benches" / f"{name}.sp").read_text().partition("\n")
    header = corner_header(corner) if models else re.sub(r"(?m)^\.lib .*\n", "", corner_header(corner))
    return spice_run(folder, f"{title}\n{header}{cells}\n{body}", models)


def schematic(cell):
    # A committed schematic for ngspice, where the kit's devices are subcircuits
    return re.sub(r"(?m)^M", "XM", (REPO / "cells" / f"{cell}.cdl").read_text())
