# ------------------------------------------------------------------------------
# test_hand_figures.py   design/ota.toml figures against ngspice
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
hand figures of design/ota.toml
.lib {lib} ss
.temp 125

vsource  s  0  0.25
vdrain   d  s  0.6
vgate    g  s  {vgs}
xfinger  d  g  s  0  sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 m=1

vcap     top  0  dc 0 ac 1
{caps}

.control
set num_threads=1
op
let id_side = {fingers} * @m.xfinger.msky130_fd_pr__nfet_01v8[id]
let gm_side = {fingers} * @m.xfinger.msky130_fd_pr__nfet_01v8[gm]
print id_side gm_side
ac lin 1 1meg 1meg
let c_total = -imag(i(vcap)) / (2 * pi * 1e6)
print c_total
.endc
.end
"""


def figures(text):
    values = {}
    for name in ("id_side", "gm_side", "c_total"):
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            pytest.fail(f"ngspice printed no {name}:\n{text[-2000:]}")
        values[name] = float(match[1].split(",")[0])
    return values


def test_pair_and_caps_against_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    sizing = tomllib.loads((ROOT / "design" / "ota.toml").read_text())
    pair, caps = sizing["pair"], sizing["caps"]
    calculation = pair["calculation"]
    slow = calculation["corners"].index("ss_125c")

    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    units = "\n".join(f"xcap{index} top 0 sky130_fd_pr__cap_mim_m3_1 w={caps['unit_w_um']} l={caps['unit_l_um']}"
                      for index in range(caps["units"]))
    deck = tmp_path / "hand.sp"
    deck.write_text(DECK.format(lib=lib, vgs=calculation["vgs_mv"][slow] / 1000, w=pair["w_finger_um"],
                                l=pair["l_um"], fingers=pair["fingers"], caps=units))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = figures(result.stdout)

    assert found["id_side"] * 1e6 == pytest.approx(pair["id_side_ua"], rel=0.05)
    assert found["gm_side"] * 1e3 == pytest.approx(calculation["gm_ms"][slow], rel=0.05)
    assert found["c_total"] * 1e15 == pytest.approx(caps["value_ff"], rel=0.01)


def test_mim_value_by_hand():
    caps = tomllib.loads((ROOT / "design" / "ota.toml").read_text())["caps"]
    unit = 2.0 * (caps["unit_w_um"] + 0.15) * (caps["unit_l_um"] + 0.15)
    assert unit * caps["units"] == pytest.approx(caps["value_ff"], rel=1e-3)
    assert math.isclose(caps["value_ff"], 500, rel_tol=0.01)
