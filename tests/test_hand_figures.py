# ------------------------------------------------------------------------------
# test_hand_figures.py   capacitor figures of design/ota.toml
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

DECK = """\
capacitor array of design/ota.toml
.lib {lib} tt
.temp 27

vcap     top  0  dc 0 ac 1
{caps}

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_total = -imag(i(vcap)) / (2 * pi * 1e6)
print c_total
.endc
.end
"""


def figures(text):
    match = re.search(r"^c_total = (\S+)", text, re.M)
    if not match:
        pytest.fail(f"ngspice printed no c_total:\n{text[-2000:]}")
    return float(match[1].split(",")[0])


def test_caps_against_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    caps = tomllib.loads((ROOT / "design" / "ota.toml").read_text())["caps"]
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    units = "\n".join(f"xcap{index} top 0 sky130_fd_pr__cap_mim_m3_1 w={caps['unit_w_um']} l={caps['unit_l_um']}"
                      for index in range(caps["units"]))
    deck = tmp_path / "hand.sp"
    deck.write_text(DECK.format(lib=lib, caps=units))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures(result.stdout) * 1e15 == pytest.approx(caps["value_ff"], rel=0.01)


def test_mim_value_by_hand():
    caps = tomllib.loads((ROOT / "design" / "ota.toml").read_text())["caps"]
    unit = 2.0 * (caps["unit_w_um"] + 0.15) * (caps["unit_l_um"] + 0.15)
    assert unit * caps["units"] == pytest.approx(caps["value_ff"], rel=1e-3)
    assert math.isclose(caps["value_ff"], 500, rel_tol=0.01)
