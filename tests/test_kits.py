import os
import subprocess

import pytest

DATASHEET = "build/views/datasheets/hs_inv_1.rst"
TYPICAL_LIB = "build/views/lib/hasp_typ_1p20V_3p30V_25C.lib"
SKY130_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
IHP_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def make(repo, pdk_root, *arguments):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", *arguments], cwd=repo, env=environment, capture_output=True, text=True)


# With the build current, a make under another PDK_ROOT can only stop at a kit file, and builds nothing
@pytest.fixture(scope="module")
def current(repo):
    for target in (DATASHEET, TYPICAL_LIB):
        result = make(repo, os.environ["PDK_ROOT"], "-q", target)
        assert result.returncode == 0, f"run make first: {target} is not current"


def kits(folder, *names):
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(os.path.join(os.environ["PDK_ROOT"], name))
    return folder


def test_both_kits_leave_nothing_to_do(repo, current, tmp_path):
    root = kits(tmp_path / "pdk", "ihp-sg13g2", "sky130A")
    assert make(repo, root, "-q", DATASHEET).returncode == 0


def test_missing_sky130_liberty_is_named(repo, current, tmp_path):
    root = kits(tmp_path / "pdk", "ihp-sg13g2")
    result = make(repo, root, DATASHEET)
    assert result.returncode != 0
    assert (f"{root}/{SKY130_LIB} is missing: the sky130 kit (sky130A, library sky130_fd_sc_hd) must be installed "
            f"under PDK_ROOT ({root})") in result.stderr
    assert "No rule to make target" not in result.stderr


def test_reports_need_the_sky130_liberty(repo, current, tmp_path):
    root = kits(tmp_path / "pdk", "ihp-sg13g2")
    result = make(repo, root, "reports")
    assert result.returncode != 0
    assert f"{root}/{SKY130_LIB} is missing" in result.stderr


def test_missing_ihp_kit_is_named(repo, current, tmp_path):
    root = tmp_path / "nokit"
    result = make(repo, root, DATASHEET)
    assert result.returncode != 0
    assert (f"{root}/{IHP_LAYERS} is missing: the IHP SG13G2 kit (ihp-sg13g2) must be installed under PDK_ROOT "
            f"({root})") in result.stderr


def test_ihp_kit_without_its_models_is_named(repo, current, tmp_path):
    # The kit less its ngspice folder, so that the Liberty's rule is the one that stops
    root = tmp_path / "pdk"
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    (root / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    (root / "ihp-sg13g2" / "libs.ref").symlink_to(os.path.join(source, "libs.ref"))
    for name in os.listdir(os.path.join(source, "libs.tech")):
        if name != "ngspice":
            (root / "ihp-sg13g2" / "libs.tech" / name).symlink_to(os.path.join(source, "libs.tech", name))
    (root / "sky130A").symlink_to(os.path.join(os.environ["PDK_ROOT"], "sky130A"))
    result = make(repo, root, TYPICAL_LIB)
    assert result.returncode != 0
    assert f"{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib is missing: the IHP SG13G2 kit" in result.stderr


def test_unset_pdk_root_is_named(repo, current):
    result = make(repo, None, DATASHEET)
    assert result.returncode != 0
    assert f"/{IHP_LAYERS} is missing: the IHP SG13G2 kit (ihp-sg13g2) must be installed under PDK_ROOT (not set)" \
        in result.stderr


# The kit files' own rules come before all, so a plain make must still build everything
def test_plain_make_builds_all(repo):
    result = make(repo, os.environ["PDK_ROOT"], "-pnq")
    goals = [line for line in result.stdout.splitlines() if line.startswith(".DEFAULT_GOAL")]
    assert goals == [".DEFAULT_GOAL := all"]
