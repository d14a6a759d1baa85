"""Figures of a signoff run, from its spec/values.csv and report.json."""

import csv
import datetime
import json
import math
from pathlib import Path


class RunError(Exception):
    pass


def split_comments(text):
    """(the value of a '# run:' line, [(line number, line)] of the other non-empty lines)."""
    run, body = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            if key.strip() == "run":
                run = value.strip()
            continue
        if line.strip():
            body.append((number, line))
    return run, body


def read_values(path):
    """{(row, where): value} from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}")
    values = {}
    for line, row in enumerate(rows, start=2):
        if None in row or not {"row", "where", "value"} <= row.keys():
            raise RunError(f"{path}:{line}: expected the columns row, where, value")
        try:
            value = float(row["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}:{line}: {row['row']} at {row['where']} is '{row['value']}', not a number")
        values[row["row"], row["where"]] = value
    return values


def describe(path):
    """One line naming the run: signoff's version, the configuration, the checks and the verdict."""
    try:
        report = json.loads(Path(path).read_text())
        written = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
        checks = ", ".join(report["checks"]) or "none"
        return (f"signoff {report['version']} run of {report['name']} (checks run: {checks}; verdict {report['verdict']}; "
                f"report written {written:%Y-%m-%d %H:%M} UTC)")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: cannot read the run ({error})")


def read_run(folder):
    """(description, values) of the run whose output folder is given, such as build/signoff/hasp."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    return describe(folder / "report.json"), values
