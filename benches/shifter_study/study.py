#!/usr/bin/env python3
"""Shifter study: candidate level-up cores beside the kit's sg13g2_LevelUp on the same benches."""

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
STUDY = REPO / "benches" / "shifter_study"
sys.path.insert(0, str(REPO / "scripts"))
from rst import list_table, paragraph  # noqa: E402

PORTS = ("A", "Y", "VDD", "VSS", "VDDH")
LATCH_NODES = ("out", "outb")
LOCKED_FILES = ("signoff/hasp.limits.toml",)
STRESS_FILES = ("signoff/hasp_stress.limits.toml", "signoff/hasp_stress.toml")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BENCHES = ("contention", "delay", "sequencing")
KINDS = ("schematic", "extracted")

# The kit's level-up, read in place. Its LEF holds no macro for it, so its area is the box of its
# cell in the kit's GDS (4.75 x 20.04 um).
KIT_CELL = "sg13g2_LevelUp"
KIT_SUBCIRCUIT = "sg13g2_LevelUp_study"
KIT_LIBRARY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_io"
KIT_PORTS = {"i": "A", "o": "Y", "vdd": "VDD", "vss": "VSS", "iovdd": "VDDH"}

# Each job is a process of its own, as in hasp-contention
MOST_JOBS = 1024

# Settling of Y in the delay bench, as hasp-contention judges its latch nodes
RAIL_SHARE = 0.10
SETTLE_VOLTS = 0.01
# Y after both supplies are up in the sequencing bench, as the levels rule of the views asks
MOST_Y_ERROR_PCT = 10

# Figures and their units
FIGURES = {
    "flip_vdd": "V",
    "flip_delay": "ns",
    "rise_delay": "ns",
    "fall_delay": "ns",
    "rise_slew": "ns",
    "fall_slew": "ns",
    "ivddh_vdd_off": "uA",
    "ivddh_peak": "uA",
    "ivddh_settled": "pA",
    "y_error": "% of VDDH",
    "area": "um2",
}
SEQUENCING_NAMES = {
    "lsup_1_seq_ivddh_vdd_off_ua": "ivddh_vdd_off",
    "lsup_1_seq_ivddh_peak_ua": "ivddh_peak",
    "lsup_1_seq_ivddh_settled_pa": "ivddh_settled",
    "lsup_1_seq_y_error_pct": "y_error",
}
DELAY_FIGURES = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
DELAY_PROBES = ("y_before_rise", "y_rise_late", "y_rise_end", "y_fall_late", "y_fall_end")


class StudyError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float
    source: str
    groups: set = field(default_factory=set)


@dataclass
class Candidate:
    name: str
    schematic: Path
    stick: Path = None


@dataclass
class Result:
    candidate: str
    corner: str
    figure: str
    value: float
    kind: str
    run: str

    @property
    def unit(self):
        return FIGURES[self.figure]


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read: {error.strerror}") from None


# Corners

def read_corners():
    corners = {}
    for group, files in (("locked", LOCKED_FILES), ("stress", STRESS_FILES)):
        for name in files:
            with open(REPO / name, "rb") as source:
                entries = tomllib.load(source).get("corner", [])
            for entry in entries:
                try:
                    corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddh"]),
                                    float(entry["temp"]), name)
                except (KeyError, TypeError, ValueError) as error:
                    raise StudyError(f"{name}: a corner lacks a readable {error}") from None
                known = corners.setdefault(corner.name, corner)
                if (known.process, known.vdd, known.vddh, known.temp) != (corner.process, corner.vdd, corner.vddh, corner.temp):
                    raise StudyError(f"{name}: corner {corner.name} differs from the one in {known.source}")
                known.groups.add(group)
    typical = [corner.name for corner in corners.values() if "locked" in corner.groups and corner.process == "tt"]
    if len(typical) != 1:
        raise StudyError(f"{LOCKED_FILES[0]} must hold exactly one corner of process tt, not {len(typical)}")
    return corners, typical[0]


def model_header(corner):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f"* corner {corner.name}\n"
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
            f".lib {models}/cornerMOShv.lib mos_{corner.process}\n"
            f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n.param vddh={corner.vddh:g}\n")


# Candidates and netlists

def read_candidates(path):
    candidates = []
    for number, line in enumerate(text_of(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) == 1:
            folder = Path(path).parent / "candidates"
            candidate = Candidate(words[0], folder / f"{words[0]}.cdl", folder / f"{words[0]}.stick")
        elif len(words) == 3:
            candidate = Candidate(words[0], REPO / words[1], REPO / words[2])
        else:
            raise StudyError(f"{path}:{number}: expected a name, or a name, a schematic and a stick")
        if candidate.name == KIT_CELL or any(other.name == candidate.name for other in candidates):
            raise StudyError(f"{path}:{number}: candidate {candidate.name} is given twice or is the kit's cell")
        candidates.append(candidate)
    if not candidates:
        raise StudyError(f"{path}: no candidate")
    return candidates


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(path, name):
    """Ports and device lines (as words) of one subcircuit, comments left out."""
    ports, body, inside = None, [], False
    for line in logical_lines(text_of(path)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise StudyError(f"{path}: subcircuit {name} is given twice")
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise StudyError(f"{path}: no subcircuit {name}")
    if inside:
        raise StudyError(f"{path}: subcircuit {name} has no .ends")
    return ports, body


def ngspice_devices(path, body, nodes):
    """CDL device lines as ngspice lines, each node renamed through nodes. The kit's devices are
    subcircuits in ngspice, so M lines become X lines."""
    def rename(node):
        return nodes.get(node, node)

    lines = []
    for words in body:
        if words[0][0] in "Mm" and len(words) >= 6 and all("=" in word for word in words[6:]):
            lines.append(" ".join(["X" + words[0], *map(rename, words[1:5]), *words[5:]]))
        elif words[0][0] in "Xx" and len(words) >= 5 and words[3:5] == ["/", "ptap1"]:
            # The kit's ngspice ptap1 is one resistor of value r between its two nodes
            value = [word.split("=", 1)[1] for word in words[5:] if word.lower().startswith("r=")]
            if len(value) != 1:
                raise StudyError(f"{path}: {words[0]} gives no single r")
            lines.append(f"R{words[0]} {rename(words[1])} {rename(words[2])} {value[0]}")
        else:
            raise StudyError(f"{path}: cannot convert the line '{' '.join(words)}'")
    return lines


def node_set(lines):
    return {node.lower() for line in lines for node in line.split()[1:5]}


def candidate_netlist(candidate, folder):
    ports, body = subcircuit(candidate.schematic, candidate.name)
    if tuple(ports) != PORTS:
        raise StudyError(f"{candidate.schematic}: {candidate.name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    devices = ngspice_devices(candidate.schematic, body, {})
    missing = [node for node in LATCH_NODES if node not in node_set(devices)]
    if missing:
        raise StudyError(f"{candidate.schematic}: {candidate.name} has no node {' or '.join(missing)}, "
                         "which hasp-contention probes")
    path = folder / f"{candidate.name}.spice"
    path.write_text(f"* Generated by benches/shifter_study/study.py from {candidate.schematic}; do not edit.\n"
                    f".subckt {candidate.name} {' '.join(PORTS)}\n" + "\n".join(devices) + f"\n.ends {candidate.name}\n")
    return path, candidate.name


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root).joinpath(KIT_LIBRARY, *parts)
    if not path.is_file():
        raise StudyError(f"{path} is missing: the IHP SG13G2 kit (ihp-sg13g2) must be installed under PDK_ROOT")
    return path


def latch_nodes(path, body):
    """The kit cell's outb (the output inverter's gate) and out (the gate of the latch PMOS on outb)."""
    gates = {words[2] for words in body if words[0][0] in "Mm" and "o" in (words[1], words[3])}
    if len(gates) != 1:
        raise StudyError(f"{path}: {KIT_CELL}'s output stage has gates {sorted(gates)}, not one node")
    outb = gates.pop()
    crossed = {words[2] for words in body if words[0][0] in "Mm" and "pmos" in words[5] and words[1] == outb}
    if len(crossed) != 1:
        raise StudyError(f"{path}: {KIT_CELL} has no single latch PMOS on {outb}")
    return crossed.pop(), outb


def kit_netlist(folder):
    source = kit_file("cdl", "sg13g2_io.cdl")
    ports, body = subcircuit(source, KIT_CELL)
    if sorted(ports) != sorted(KIT_PORTS):
        raise StudyError(f"{source}: {KIT_CELL} has ports {' '.join(ports)}, not {' '.join(KIT_PORTS)}")
    out, outb = latch_nodes(source, body)
    nodes = {**KIT_PORTS, out: "out", outb: "outb", "sub!": "sub"}
    devices = ngspice_devices(source, body, nodes)
    path = folder / f"{KIT_CELL}.spice"
    path.write_text(
        f"* Generated by benches/shifter_study/study.py from {KIT_CELL} in {source}; do not edit.\n"
        f"* Ports {' '.join(KIT_PORTS)} are {' '.join(KIT_PORTS.values())}, and the latch nodes {out} and {outb} are\n"
        "* out and outb, which hasp-contention probes. The CDL puts the NMOS bulks on the global node sub!\n"
        "* and ties sub! to vss with a ptap1. Here sub! is the local node sub, and the tie is the plain\n"
        "* resistor that the kit's ngspice ptap1 holds, so the bulks see the same resistance to VSS.\n"
        f".subckt {KIT_SUBCIRCUIT} {' '.join(PORTS)}\n" + "\n".join(devices) + f"\n.ends {KIT_SUBCIRCUIT}\n")
    return path, KIT_SUBCIRCUIT


def extracted_subcircuit(path):
    """Name of the one subcircuit with the study's ports in an extracted netlist."""
    found = []
    for line in logical_lines(text_of(path)):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and tuple(words[2:]) == PORTS:
            found.append(words[1])
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} subcircuits with ports {' '.join(PORTS)}, not one")
    _, body = subcircuit(path, found[0])
    missing = [node for node in LATCH_NODES if node not in {word.lower() for words in body for word in words[1:]}]
    if missing:
        raise StudyError(f"{path}: {found[0]} has no node {' or '.join(missing)}, which hasp-contention probes")
    return found[0]


# Measurements

def read_measurements(text, expected, where):
    """{name: value} of the expected 'name = value' lines of a log. A name that is missing, given
    twice with different values or not followed by a number fails."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", text):
        if name not in expected:
            continue
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise StudyError(f"{where}: measurement {name} is '{value}', not a number")
        if name in found and found[name] != number:
            raise StudyError(f"{where}: measurement {name} is given twice, as {found[name]} and {number}")
        found[name] = number
    missing = [name for name in expected if name not in found]
    if missing:
        raise StudyError(f"{where}: measurement {', '.join(missing)} is missing")
    return found


def judge_delay(values, vddh, where):
    problems = []
    for name, rail in (("y_before_rise", 0), ("y_rise_end", vddh), ("y_fall_end", 0)):
        if abs(values[name] - rail) > RAIL_SHARE * vddh:
            problems.append(f"{name} is {values[name]:.4g} V, not within {RAIL_SHARE:.0%} of VDDH of {rail:g} V")
    for late, end in (("y_rise_late", "y_rise_end"), ("y_fall_late", "y_fall_end")):
        change = abs(values[end] - values[late])
        if change > SETTLE_VOLTS:
            problems.append(f"Y is unsettled, moving {change:.4g} V from {late} to {end}")
    if problems:
        raise StudyError(f"{where}: " + "; ".join(problems))


def judge_sequencing(values, where):
    error = values["lsup_1_seq_y_error_pct"]
    if error > MOST_Y_ERROR_PCT:
        raise StudyError(f"{where}: Y is {error:.4g} % of VDDH from its value once both supplies are up, "
                         f"more than {MOST_Y_ERROR_PCT} %")


# Runs

def spice_cause(log):
    for line in log.splitlines():
        if re.search(r"error|undefined|unknown|not found|cannot|can't|could not|no such|fatal|abort", line, re.I):
            return line.strip()
    return "its log names no cause"


def ngspice(folder, deck):
    folder.mkdir(parents=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit}/{name}'\n" for name in OSDI) + "set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    with open(folder / "deck.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "deck.log").read_text()
    if status:
        raise StudyError(f"{folder / 'deck.sp'}: ngspice failed with status {status}: {spice_cause(text)}")
    return text


def bench_deck(bench, title, corner, netlist, cell, parameters=""):
    """A bench as signoff runs it, with the cell's name put into its X lines."""
    text = text_of(REPO / bench)
    _, _, body = text.partition("\n")
    lines, count = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == "hs_lsup_1":
            line, count = " ".join([*words[:-1], cell]), count + 1
        lines.append(line)
    if not count:
        raise StudyError(f"{bench}: no X line of hs_lsup_1")
    return f"* {title}\n{model_header(corner)}.include {netlist}\n{parameters}" + "\n".join(lines) + "\n"


@dataclass
class Job:
    candidate: str
    kind: str
    corner: Corner
    bench: str
    netlist: Path
    cell: str
    folder: Path

    def where(self, deck):
        corner = self.corner.name if self.corner else "no corner"
        return f"{self.candidate} ({self.kind}), corner {corner}, {display(deck)}"

    def result(self, figure, value):
        return Result(self.candidate, self.corner.name if self.corner else "", figure, value, self.kind, display(self.folder))


def display(path):
    path = Path(path)
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def run_contention(job, settings):
    command = [str(REPO / "build" / "tools" / "hasp-contention"), "--jobs", "1", "--limits", str(REPO / job.corner.source),
               "--corner", job.corner.name, "--netlist", str(job.netlist), "--cell", job.cell, "--dir", str(job.folder)]
    job.folder.mkdir(parents=True)
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    (job.folder / "contention.log").write_text(shlex.join(command) + "\n" + done.stdout + done.stderr)
    where = job.where(job.folder / "decks")
    if done.returncode:
        raise StudyError(f"{where}: hasp-contention failed: {done.stderr.strip()}")
    prefix = job.cell[3:] if job.cell.startswith("hs_") else job.cell
    values = read_measurements(done.stdout, (f"{prefix}_flip_vdd", f"{prefix}_flip_ns"), where)
    return [job.result("flip_vdd", values[f"{prefix}_flip_vdd"]), job.result("flip_delay", values[f"{prefix}_flip_ns"])]


def run_delay(job, settings):
    title = (f"Shifter study delay bench, generated by study.py: {job.candidate} ({job.kind}) at {job.corner.name}, "
             f"slew {settings.slew:g} ps, load {settings.load:g} fF")
    parameters = f".param slew={settings.slew:g}p load={settings.load:g}f\n"
    deck = bench_deck("benches/shifter_study/delay.sp", title, job.corner, job.netlist, job.cell, parameters)
    where = job.where(job.folder / "deck.sp")
    values = read_measurements(ngspice(job.folder, deck), [f"{name}_ns" for name in DELAY_FIGURES] + list(DELAY_PROBES), where)
    judge_delay(values, job.corner.vddh, where)
    return [job.result(name, values[f"{name}_ns"]) for name in DELAY_FIGURES]


def run_sequencing(job, settings):
    title = (f"Shifter study power sequencing, generated by study.py from benches/power_sequencing.sp: "
             f"{job.candidate} ({job.kind}) at {job.corner.name}")
    deck = bench_deck("benches/power_sequencing.sp", title, job.corner, job.netlist, job.cell)
    where = job.where(job.folder / "deck.sp")
    values = read_measurements(ngspice(job.folder, deck), list(SEQUENCING_NAMES), where)
    judge_sequencing(values, where)
    return [job.result(figure, values[name]) for name, figure in SEQUENCING_NAMES.items()]


def lef_area(path, where):
    sizes = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text_of(path))
    if len(sizes) != 1:
        raise StudyError(f"{where}: {path} has {len(sizes)} SIZE lines, not one")
    try:
        width, height = map(float, sizes[0])
    except ValueError:
        raise StudyError(f"{where}: {path} has SIZE {' BY '.join(sizes[0])}, not two numbers") from None
    return width * height


def run_area(job, settings):
    job.folder.mkdir(parents=True)
    if job.candidate == KIT_CELL:
        import klayout.db

        source = kit_file("gds", "sg13g2_io.gds")
        layout = klayout.db.Layout()
        layout.read(str(source))
        cell = layout.cell(KIT_CELL)
        if cell is None:
            raise StudyError(f"{job.where(source)}: no cell {KIT_CELL}")
        box = cell.dbbox()
        (job.folder / "area.log").write_text(f"{source}: {KIT_CELL} box {box}\n")
        return [job.result("area", box.width() * box.height())]

    gds, lef = job.folder / f"{job.candidate}.gds", job.folder / f"{job.candidate}.lef"
    command = [str(REPO / "build" / "tools" / "hasp-compile"), "--gds", str(gds), "--lef", str(lef), str(job.netlist)]
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    (job.folder / "compile.log").write_text(shlex.join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"{job.where(job.netlist)}: hasp-compile failed: {done.stderr.strip()}")
    return [job.result("area", lef_area(lef, job.where(job.netlist)))]


RUNNERS = {"contention": run_contention, "delay": run_delay, "sequencing": run_sequencing, "area": run_area}


def timed(job, settings):
    start = time.monotonic()
    results = RUNNERS[job.bench](job, settings)
    return results, time.monotonic() - start


# Results

def write_results(path, results, run_line):
    with open(path, "w", newline="") as output:
        output.write("# Generated by benches/shifter_study/study.py; do not edit.\n")
        output.write(f"# run: {run_line}\n")
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["candidate", "corner", "figure", "value", "unit", "netlist", "run"])
        for result in results:
            writer.writerow([result.candidate, result.corner, result.figure, repr(result.value), result.unit,
                             result.kind, result.run])


def read_results(path):
    """The run line and the results of a kept results file. A row that is short, has a value that is
    not a number, an unknown figure or unit, or repeats an earlier row fails with its line."""
    lines = text_of(path).splitlines()
    runs = [line[len("# run: "):] for line in lines if line.startswith("# run: ")]
    if len(runs) != 1:
        raise StudyError(f"{path}: {len(runs)} run lines, not one")
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    header = ["candidate", "corner", "figure", "value", "unit", "netlist", "run"]
    if not rows or next(csv.reader([rows[0][1]])) != header:
        raise StudyError(f"{path}: the header is not {','.join(header)}")
    results, seen = [], set()
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise StudyError(f"{where}: {len(fields)} fields, not {len(header)}")
        candidate, corner, figure, value, unit, kind, run = fields
        if figure not in FIGURES:
            raise StudyError(f"{where}: unknown figure {figure!r}")
        if unit != FIGURES[figure]:
            raise StudyError(f"{where}: {figure} is in {unit!r}, not {FIGURES[figure]}")
        if kind not in KINDS:
            raise StudyError(f"{where}: netlist {kind!r} is neither schematic nor extracted")
        if not candidate or not run or bool(corner) == (figure == "area"):
            raise StudyError(f"{where}: a row needs a candidate, a run and a corner for every figure but area")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise StudyError(f"{where}: {figure} of {candidate} at {corner or 'no corner'} is {value!r}, not a number")
        key = (candidate, kind, corner, figure)
        if key in seen:
            raise StudyError(f"{where}: {figure} of {candidate} ({kind}) at {corner or 'no corner'} is given twice")
        seen.add(key)
        results.append(Result(candidate, corner, figure, number_value, kind, run))
    return runs[0], results


# Table

def worst(results, candidate, kind, figure, corners):
    """The results with the greatest value over the corners, each of which must be present. Every
    corner that shares the greatest value is kept, in the order of corners."""
    found = {result.corner: result for result in results
             if (result.candidate, result.kind, result.figure) == (candidate, kind, figure)}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise StudyError(f"{figure} of {candidate} ({kind}) is missing at {', '.join(missing)}")
    greatest = max(found[corner].value for corner in corners)
    return [found[corner] for corner in corners if found[corner].value == greatest]


def significant(value, digits=3):
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def shown(found, at_corner=True):
    first = found[0]
    text = f"{first.value:.2f}" if first.figure == "flip_vdd" else significant(first.value)
    text += f" {first.unit}"
    return f"{text} at {' and '.join(result.corner for result in found)}" if at_corner else text


def table_rows(results, corners, typical):
    locked = [name for name, corner in corners.items() if "locked" in corner.groups]
    stress = [name for name, corner in corners.items() if "stress" in corner.groups]
    rows = []
    pairs = list(dict.fromkeys((result.candidate, result.kind) for result in results))
    pairs.sort(key=lambda pair: pair[0] != KIT_CELL)
    for candidate, kind in pairs:
        label = f"{candidate} (kit)" if candidate == KIT_CELL else candidate
        rows.append([
            label, kind,
            shown(worst(results, candidate, kind, "flip_vdd", stress)),
            *(shown(worst(results, candidate, kind, figure, [typical]), False) for figure in DELAY_FIGURES),
            shown(worst(results, candidate, kind, "rise_delay", locked)),
            shown(worst(results, candidate, kind, "fall_delay", locked)),
            shown(worst(results, candidate, kind, "ivddh_vdd_off", list(corners))),
            shown(worst(results, candidate, kind, "ivddh_peak", list(corners))),
            # The stick gives the area of both netlists
            shown(worst(results, candidate, "schematic", "area", [""]), False),
        ])
    return rows


def write_table(path, results, run_line, corners, typical, source):
    header = ["Candidate", "Netlist", "Flip voltage, worst stress corner", f"Rise delay at {typical}",
              f"Fall delay at {typical}", f"Rise slew at {typical}", f"Fall slew at {typical}",
              "Slowest rise, locked corners", "Slowest fall, locked corners", "VDDH current with VDD off, worst corner",
              "Peak VDDH current while the supplies ramp, worst corner", "Area"]
    rows = table_rows(results, corners, typical)
    lines = [f".. Generated by benches/shifter_study/study.py from {display(source)}; do not edit.", ""]
    lines += paragraph(f"Every figure comes from the shifter study run {run_line}.",
                       f"Its decks and logs are kept beside {display(source)}.")
    lines += list_table(header, rows)
    Path(path).write_text("\n".join(lines))


# Command line

def whole_number(text):
    if not text.isdigit() or not 1 <= int(text) <= MOST_JOBS:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number from 1 to {MOST_JOBS}")
    return int(text)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--candidates", type=Path, default=STUDY / "candidates.txt", help="candidate list")
    parser.add_argument("--candidate", action="append", help=f"run only this candidate ({KIT_CELL} for the kit's cell)")
    parser.add_argument("--corner", action="append", help="run only at this corner")
    parser.add_argument("--bench", action="append", choices=[*BENCHES, "area"], help="run only this bench")
    parser.add_argument("--extracted", action="append", default=[], metavar="NAME=NETLIST",
                        help="also run candidate NAME on this extracted netlist")
    parser.add_argument("--slew", type=positive, default=96.6, help="20/80 slew of A in ps (default 96.6)")
    parser.add_argument("--load", type=positive, default=10, help="capacitor on Y in fF (default 10)")
    parser.add_argument("--jobs", type=whole_number, default=1, help="runs at a time, each with one ngspice thread")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "shifter_study", help="folder of the runs and results")
    parser.add_argument("--table", type=Path, metavar="RESULTS", help="only write the table of a kept results file")
    parser.add_argument("--rst", type=Path, help="table fragment (default table.rst beside the results)")
    return parser.parse_args(argv)


def plan(options, corners):
    """The jobs of one study run, each in a fresh folder of its own."""
    candidates = read_candidates(options.candidates)
    names = [candidate.name for candidate in candidates] + [KIT_CELL]
    for name in options.candidate or []:
        if name not in names:
            raise StudyError(f"no candidate {name} in {options.candidates}")
    for name in options.corner or []:
        if name not in corners:
            raise StudyError(f"no corner {name} among {', '.join(corners)}")
    chosen = options.candidate or names
    extracted = {}
    for item in options.extracted:
        name, equals, netlist = item.partition("=")
        if not equals or name not in chosen or name == KIT_CELL:
            raise StudyError(f"--extracted {item}: expected NAME=NETLIST for a chosen candidate other than {KIT_CELL}")
        extracted[name] = Path(netlist).resolve()

    netlists = options.out / "netlists"
    shutil.rmtree(netlists, ignore_errors=True)
    netlists.mkdir(parents=True)
    jobs = []
    for name in [name for name in names if name in chosen]:
        if name == KIT_CELL:
            sources = {"schematic": kit_netlist(netlists)}
            stick = None
        else:
            candidate = next(candidate for candidate in candidates if candidate.name == name)
            sources = {"schematic": candidate_netlist(candidate, netlists)}
            stick = candidate.stick
            if name in extracted:
                sources["extracted"] = (extracted[name], extracted_subcircuit(extracted[name]))
        for kind, (netlist, cell) in sources.items():
            for bench in options.bench or (*BENCHES, "area"):
                # The area job compiles the stick where the others simulate a netlist
                if bench == "area":
                    if kind == "schematic":
                        jobs.append(Job(name, kind, None, "area", stick, cell, options.out / "runs" / name / "area"))
                    continue
                for corner in options.corner or corners:
                    folder = options.out / "runs" / name / kind / corner / bench
                    jobs.append(Job(name, kind, corners[corner], bench, netlist, cell, folder))
    for job in jobs:
        shutil.rmtree(job.folder, ignore_errors=True)
    # The contention sweeps are the longest, so they start first
    return sorted(jobs, key=lambda job: job.bench != "contention")


def study(options, argv, corners, typical):
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    for tool in ("hasp-contention", "hasp-compile"):
        if not (REPO / "build" / "tools" / tool).is_file():
            raise StudyError(f"build/tools/{tool} is missing: run make tools first")
    options.out.mkdir(parents=True, exist_ok=True)
    path = options.out / "results.csv"
    rst = options.rst or options.out / "table.rst"
    # A failed run must not leave the results of an earlier one in their place
    path.unlink(missing_ok=True)
    rst.unlink(missing_ok=True)
    jobs = plan(options, corners)
    started = datetime.now(timezone.utc)
    run_line = (f"of {started:%Y-%m-%d %H:%M} UTC, ``{shlex.join(['benches/shifter_study/study.py', *argv])}``, "
                f"slew {options.slew:g} ps and {options.load:g} fF on Y")
    clock = time.monotonic()

    results, seconds, failures = [], {}, []
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        pending = {pool.submit(timed, job, options): job for job in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                job = pending.pop(future)
                if future.cancelled():
                    continue
                try:
                    found, elapsed = future.result()
                except StudyError as error:
                    failures.append(str(error))
                    continue
                except Exception as error:
                    failures.append(f"{job.where(job.folder)}: {type(error).__name__}: {error}")
                    continue
                results.extend(found)
                seconds[job.candidate, job.kind] = seconds.get((job.candidate, job.kind), 0) + elapsed
            if failures:
                for future in pending:
                    future.cancel()
    if failures:
        raise StudyError("\n".join(failures))

    candidates = list(dict.fromkeys(job.candidate for job in jobs))
    places = {name: place for place, name in enumerate(["", *corners])}
    results.sort(key=lambda result: (candidates.index(result.candidate), KINDS.index(result.kind),
                                     places[result.corner], list(FIGURES).index(result.figure)))
    write_results(path, results, run_line)
    for (name, kind), total in seconds.items():
        print(f"{name} ({kind}): {total:.0f} s of run time")
    print(f"study: {len(jobs)} runs in {time.monotonic() - clock:.0f} s with {options.jobs} at a time; results in {display(path)}")

    partial = options.candidate or options.corner or options.bench
    run_line, kept = read_results(path)
    try:
        write_table(rst, kept, run_line, corners, typical, path)
        print(f"study: table in {display(rst)}")
    except StudyError as error:
        if not partial:
            raise
        print(f"study: no table from a partial run ({error})")


def main(argv):
    options = arguments(argv)
    try:
        corners, typical = read_corners()
        if options.table:
            run_line, results = read_results(options.table)
            rst = options.rst or options.table.with_name("table.rst")
            write_table(rst, results, run_line, corners, typical, options.table)
            print(f"study: table in {display(rst)}")
            return 0
        study(options, argv, corners, typical)
        return 0
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
