# ------------------------------------------------------------------------------
# test_schematic.py   OTA model against the sized integrator schematic
# ------------------------------------------------------------------------------

import dataclasses
import functools
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, TABLES
from kahsettle import ota

DESIGN  = ROOT / "design" / "ota.toml"
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
CONFIG  = "signoff/integrator.toml"

# Table corner and supply of each sign-off corner that is simulated
SIMULATED = {"tt_1v80_27c": ("tt_27c", 1.8), "ss_1v62_125c": ("ss_125c", 1.62)}

GAIN_TOLERANCE_DB  = 3.0
RATE_TOLERANCE     = 0.30
STEP_TOLERANCE     = 0.10
DISTURBANCE_MV     = 1e-3
STEP_MV            = 1e3 * ota.STEP


# The ac bench holds the bootstrapped gates VDD above their levels until the
# bootstrap circuits exist, so the model is run with the same boost.
@functools.cache
def sizing():
    return dataclasses.replace(ota.read(DESIGN), boost=1.0)


@functools.cache
def model(corner_name):
    return ota.predict(sizing(), *SIMULATED[corner_name], TABLES)["figures"]


def figures_of(text, names):
    found = {}
    for name in names:
        match = re.search(rf"\b{name}\s*=\s*(\S+)", text)
        try:
            found[name] = float(match[1].rstrip(","))
        except (TypeError, ValueError):
            raise AssertionError(f"no {name} in the output:\n{text[-2000:]}") from None
    return found


@pytest.fixture(scope="module")
def ac_bench(tables):
    """gain_db and ugf_mhz of the ac bench on the schematic, one signoff sim per corner."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    runs = {}
    for corner_name in SIMULATED:
        result = subprocess.run(["signoff", "sim", CONFIG, "ac", "--corner", corner_name, "--schematic"], cwd=ROOT,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
        runs[corner_name] = figures_of(result.stdout, ("gain_db", "ugf_mhz", "pm_deg"))
    return runs


@pytest.fixture(scope="module")
def held_step(tables, tmp_path_factory):
    """tau of the held-phase DAC step of the schematic, one ngspice run per corner."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    runs = {}
    for corner_name, (table_corner, vdd) in SIMULATED.items():
        run_dir = tmp_path_factory.mktemp(f"held_{corner_name}")
        (run_dir / "held.sp").write_text(ota.held_step_deck(sizing(), table_corner, vdd, NETLIST))
        result = subprocess.run(["ngspice", "-b", "held.sp"], cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
        (run_dir / "held.log").write_text(result.stdout + result.stderr)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        runs[corner_name] = figures_of(result.stdout, ("vod_op_mv", "tau_ns", "change_mv", "disturbance_mv"))
    return runs


# ==============================================================================
# Model against ngspice
# ==============================================================================

@pytest.mark.parametrize("corner_name", SIMULATED)
def test_gain_matches_ac_bench(ac_bench, corner_name):
    assert abs(model(corner_name)["gain_db"] - ac_bench[corner_name]["gain_db"]) <= GAIN_TOLERANCE_DB


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_crossover_matches_ac_bench(ac_bench, corner_name):
    spice = ac_bench[corner_name]["ugf_mhz"]
    assert model(corner_name)["ugf_mhz"] == pytest.approx(spice, rel=RATE_TOLERANCE)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_held_step_is_clean(held_step, corner_name):
    run = held_step[corner_name]
    assert abs(run["vod_op_mv"]) < 1.0
    assert run["disturbance_mv"] < DISTURBANCE_MV
    assert abs(run["change_mv"]) == pytest.approx(STEP_MV, rel=0.01)


SINGLE_POLE_MISS = ("kahsettle:miss:tau-single-pole the single-pole Ceq/gm of the settling model reads 43 to 46 % "
                    "above the two-point tau of the held step of the schematic, while the model's own step "
                    "response reads within 4 %")


@pytest.mark.xfail(strict=True, reason=SINGLE_POLE_MISS)
@pytest.mark.parametrize("corner_name", SIMULATED)
def test_time_constant_matches_held_step(held_step, corner_name):
    assert model(corner_name)["tau_ns"] == pytest.approx(held_step[corner_name]["tau_ns"], rel=RATE_TOLERANCE)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_step_time_constant_matches_held_step(held_step, corner_name):
    spice = held_step[corner_name]["tau_ns"]
    assert model(corner_name)["tau_step_ns"] == pytest.approx(spice, rel=STEP_TOLERANCE)


# ==============================================================================
# Parsing
# ==============================================================================

@pytest.mark.parametrize("text", ["", "gain_db = \n", "gain = 3\n", "gain_db = 3.2.1\n"])
def test_figures_of_refuses_missing_or_garbled(text):
    with pytest.raises(AssertionError, match="no gain_db"):
        figures_of(text, ("gain_db",))
