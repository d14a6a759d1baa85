import json

import pytest


def read_site(run, template, tmp_path):
    return run("hasp-compile", "--template", template, "--site-lef", tmp_path / "site.lef")


def test_real_template_compiles_a_cell(compile_cell, repo, tmp_path):
    template, gds = repo / "template" / "hs_template.json", tmp_path / "hs_inv_1.gds"
    result = compile_cell(repo / "cells" / "hs_inv_1.stick", "--template", template, "--gds", gds)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("case, message", [
    ("no_pin_height.json", "missing key 'pin_height'"),
    ("no_metal1_inset.json", "missing key 'side_insets/Metal1'"),
    ("garbled.json", "not valid JSON"),
    ("height_off_pitch.json", "height is 7.561 um, not 18 tracks of m1_pitch (7.56 um)"),
])
def test_broken_template_fails(run, cases, tmp_path, case, message):
    template = cases / "template" / case
    result = read_site(run, template, tmp_path)
    assert result.returncode == 1
    assert f"hasp-compile: {template}" in result.stderr
    assert message in result.stderr
    assert not (tmp_path / "site.lef").exists()


def test_missing_template_fails(run, tmp_path):
    template = tmp_path / "absent.json"
    result = read_site(run, template, tmp_path)
    assert result.returncode == 1
    assert f"{template}: cannot read the file" in result.stderr


# Tracks 1 and 17 neighbour the rails of the 18-track template
@pytest.mark.parametrize("track, legal", [(1, False), (2, True), (16, True), (17, False)])
def test_vddh_track_keeps_off_the_rail_neighbours(run, repo, tmp_path, track, legal):
    values = json.loads((repo / "template" / "hs_template.json").read_text())
    assert round(values["height"] / values["m1_pitch"]) == 18
    values["vddh_track"] = track
    template = tmp_path / "hs_template.json"
    template.write_text(json.dumps(values, indent=2))

    result = read_site(run, template, tmp_path)
    if legal:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert f"{template}: vddh_track" in result.stderr
