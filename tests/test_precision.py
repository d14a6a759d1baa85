import csv
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
import precision  # noqa: E402


# Rounding to significant digits, either side of a boundary
@pytest.mark.parametrize(
    "value, unit, expected",
    [
        ("346.4999", "ns", "346"),
        ("346.5001", "ns", "347"),
        ("346.5", "ns", "347"),
        ("-346.5", "ns", "-347"),
        ("0.66424999", "V", "0.6642"),
        ("0.66425001", "V", "0.6643"),
        ("99.95", "uA", "100"),
        ("-0.01049999", "pA", "-0.01"),
        ("-0.01050001", "pA", "-0.011"),
        ("1.79912e-08", "% of VDDH", "1.799e-08"),
        ("0", "pA", "0"),
        (0.0100472, "pA", "0.01"),
    ],
)
def test_nearest_digit_without_a_limit(value, unit, expected):
    assert precision.rounded(value, unit) == expected


# A figure with a limit is rounded away from passing, so one just past its limit stays past it
@pytest.mark.parametrize(
    "value, limits, expected",
    [
        ("10.00001", {"maximum": 10}, "11"),
        ("9.99999", {"maximum": 10}, "10"),
        ("9.00001", {"maximum": 10}, "9.1"),
        ("0.0100472", {"maximum": 100}, "0.011"),
        ("0.0100641", {"maximum": 100}, "0.011"),
        ("0.99999", {"minimum": 1}, "0.99"),
        ("1.00001", {"minimum": 1}, "1"),
        ("-0.0123", {"maximum": 0}, "-0.012"),
        ("-0.0123", {"minimum": 0}, "-0.013"),
        ("-0.00001", {"minimum": 0, "maximum": 40}, "-1e-05"),
        ("40.0001", {"minimum": 0, "maximum": 40}, "41"),
        ("26.75", {"minimum": 0, "maximum": 40}, "27"),
        ("13.25", {"minimum": 0, "maximum": 40}, "13"),
    ],
)
def test_limit_is_never_crossed(value, limits, expected):
    result = precision.rounded(value, "nA", **limits)
    assert result == expected
    number, rounded = float(value), float(result)
    if number > limits.get("maximum", number):
        assert rounded > limits["maximum"]
    if number < limits.get("minimum", number):
        assert rounded < limits["minimum"]
    assert (number < 0) == (rounded < 0)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0.5 nA", "", None, "1e-3x"])
def test_garbled_figure_fails(value):
    with pytest.raises(precision.PrecisionError, match="is not a number"):
        precision.rounded(value, "nA")


def test_unit_without_a_precision_fails():
    with pytest.raises(precision.PrecisionError, match="no precision is set for the unit 'fF'"):
        precision.rounded("1.5", "fF")


def test_description_lists_each_unit_once():
    text = precision.describe(["ps", "nA", "ps"])
    assert text.startswith("significant digits by unit: ps to 3, nA to 2; ")


# Recording a run
SPEC = """[[spec]]
name = "leak_pa"
figure = "bench.leak_pa"
max = 100
unit = "pA"

[[spec]]
name = "swing_v"
figure = "bench.swing_v"
min = 1
unit = "V"

[[spec]]
name = "delay_ns"
figure = "bench.delay_ns"
stretch = true
unit = "ns"
"""


def recorded(tmp_path, rows, spec=SPEC):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "name": "tc_hasp", "verdict": "PASS",
                                                 "checks": {"spec": {}}}))
    with open(run / "spec" / "values.csv", "w", newline="") as table:
        csv.writer(table).writerows([datasheet.RESULTS_COLUMNS, *rows])
    config = tmp_path / "config.toml"
    config.write_text(spec)
    limits = tmp_path / "limits.toml"
    limits.write_text("")
    output = tmp_path / "results.csv"
    status = datasheet.main(["--record-run", str(run), str(output), "--config", str(config), "--limits", str(limits)])
    return status, output


def test_recorded_run_is_rounded(tmp_path):
    status, output = recorded(tmp_path, [
        ["leak_pa", "typ", "0.0100472", "pA", "layout"],
        ["leak_pa", "slow", "100.0001", "pA", "layout"],
        ["swing_v", "typ", "0.99999", "V", "layout"],
        ["delay_ns", "typ", "346.537", "ns", "layout"],
        ["delay_ns", "slow", "-0.0012345", "ns", "layout"],
    ])
    assert status == 0
    lines = output.read_text().splitlines()
    assert lines[2] == ("# precision: significant digits by unit: pA to 2, V to 4, ns to 3; a figure with only a max is "
                        "rounded up, one with only a min down, one with both towards the nearer limit and one without "
                        "a limit to the nearest digit, so that no figure crosses its limit")
    assert lines[3] == f"# repeatability: {precision.EVIDENCE}"
    run, results = datasheet.read_results(output)
    assert run.startswith("signoff 1.6c run of tc_hasp (checks run: spec; verdict PASS; ")
    assert results["leak_pa"] == [("typ", 0.011, "pA", "layout"), ("slow", 110.0, "pA", "layout")]
    assert results["swing_v"] == [("typ", 0.9999, "V", "layout")]
    assert results["delay_ns"] == [("typ", 347.0, "ns", "layout"), ("slow", -0.00123, "ns", "layout")]


@pytest.mark.parametrize(
    "row, words",
    [
        (["other_pa", "typ", "1", "pA", "layout"], "values.csv:2: no [[spec]] row other_pa"),
        (["leak_pa", "typ", "1", "nA", "layout"], "values.csv:2: leak_pa is in nA, where its [[spec]] row gives pA"),
        (["leak_pa", "typ", "fast", "pA", "layout"], "values.csv:2: leak_pa at typ is 'fast', not a number"),
        (["leak_pa", "typ", "1", "pA"], "values.csv:2: expected 5 columns"),
    ],
)
def test_garbled_recorded_run_fails(tmp_path, capsys, row, words):
    status, output = recorded(tmp_path, [row])
    assert status == 1
    assert words in capsys.readouterr().err
    assert not output.exists()


def test_recorded_unit_without_a_precision_fails(tmp_path, capsys):
    spec = SPEC.replace('unit = "pA"', 'unit = "fF"')
    status, output = recorded(tmp_path, [["leak_pa", "typ", "1", "fF", "layout"]], spec)
    assert status == 1
    assert "no precision is set for the unit 'fF'" in capsys.readouterr().err
    assert not output.exists()


# Every unit of the project's own [[spec]] rows has a precision
@pytest.mark.parametrize("config", ["hasp", "hasp_stress"])
def test_every_spec_unit_has_a_precision(repo, config):
    rows = datasheet.spec_rows(repo / "signoff" / f"{config}.toml", repo / "signoff" / f"{config}.limits.toml")
    assert rows
    for row in rows.values():
        precision.digits(row["unit"])


# The committed figures are as rounding leaves them, so make reports gives them again
@pytest.mark.parametrize("name, config", [("hasp_values.csv", "hasp"), ("hasp_stress_values.csv", "hasp_stress")])
def test_committed_figures_are_rounded(repo, name, config):
    rows = datasheet.spec_rows(repo / "signoff" / f"{config}.toml", repo / "signoff" / f"{config}.limits.toml")
    _, results = datasheet.read_results(repo / "doc" / "results" / name)
    assert results
    for row, entries in results.items():
        spec = rows[row]
        limits = {} if spec.get("stretch") else {"minimum": spec.get("min"), "maximum": spec.get("max")}
        for _, value, unit, _ in entries:
            assert float(precision.rounded(value, unit, **limits)) == value, (row, value)


# The pairs that two extractions of the same layout gave, each rounded as its row is
@pytest.mark.parametrize(
    "first, second, unit, limits",
    [
        ("0.0100472", "0.0100641", "pA", {"maximum": 100}),
        ("0.558903", "0.55887", "pA", {"maximum": 100}),
        ("0.0566089", "0.0566153", "nA", {"maximum": 10}),
        ("0.0333387", "0.0333333", "nA", {"maximum": 10}),
        ("346.5", "346.6", "ns", {}),
        ("39.5092", "39.5088", "uA", {"maximum": 100}),
        ("2.46131e-07", "2.46136e-07", "% of VDD", {"maximum": 10}),
    ],
)
def test_second_extraction_gives_the_same_text(first, second, unit, limits):
    assert precision.rounded(first, unit, **limits) == precision.rounded(second, unit, **limits)
