# ------------------------------------------------------------------------------
# test_faults.py   planted faults apply to the tree as it is now
# ------------------------------------------------------------------------------

import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from kahsettle import ota

FAULTS = tomllib.loads((ROOT / "signoff" / "faults.toml").read_text())["fault"]
PATCHES = sorted({entry["patch"] for entry in FAULTS if "patch" in entry})


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    head = (ROOT / patch).read_text().splitlines()[0]
    assert head.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(ROOT / patch)], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_pair_patch_halves_the_pair_and_nothing_else(tmp_path):
    shutil.copy(ROOT / "design" / "ota.toml", tmp_path / "ota.toml")
    (tmp_path / "design").mkdir()
    shutil.move(tmp_path / "ota.toml", tmp_path / "design" / "ota.toml")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "pair_width_halved.patch")],
                            cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    clean, planted = ota.read(ROOT / "design" / "ota.toml"), ota.read(tmp_path / "design" / "ota.toml")
    assert planted.groups["pair"].fingers * 2 == clean.groups["pair"].fingers
    assert {name: group for name, group in planted.groups.items() if name != "pair"} == \
        {name: group for name, group in clean.groups.items() if name != "pair"}
    assert planted.bias == clean.bias and planted.switches == clean.switches
