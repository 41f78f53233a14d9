# ------------------------------------------------------------------------------
# test_settling.py   settling model and GB_norm study
# ------------------------------------------------------------------------------

import csv
import math

import numpy
import pytest

from kahsettle import settling
from kahsettle.settling import SettlingError
from conftest import kahsettle

PF = 1e-12


# pytest.approx allows 1e-12 absolute by default, a whole picofarad here
def near(value, rel=1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# Cs = CI = CL = 0.5 pF and CGS = 0.1 pF, gm = 1 mS, 100 uA, fs = 50 MHz
HAND = dict(cs=0.5 * PF, ci=0.5 * PF, cl=0.5 * PF, cgs=0.1 * PF, gm=1e-3, ibias=100e-6, fs=50e6)


# ==============================================================================
# Hand checks
# ==============================================================================

def test_closed_loop_load_by_hand():
    # 0.5 + 0.1 + (0.5 + 0.1 + 0.5) x 0.5 / 0.5 = 1.7 pF
    assert settling.ceq_closed_loop(0.5 * PF, 0.1 * PF, 0.5 * PF, 0.5 * PF) == near(1.7 * PF)
    assert settling.feedback_factor(0.5 * PF, 0.1 * PF, 0.5 * PF) == near(0.5 / 1.1)


def test_unequal_capacitors_by_hand():
    # 0.25 + 0.05 + (0.25 + 0.05 + 0.5) x 0.3 / 0.5 = 0.78 pF, f = 0.5 / 0.8
    assert settling.ceq_closed_loop(0.25 * PF, 0.05 * PF, 0.5 * PF, 0.3 * PF) == near(0.78 * PF)
    assert settling.feedback_factor(0.25 * PF, 0.05 * PF, 0.5 * PF) == near(0.625)
    loop = settling.Integrator(**dict(HAND, cs=0.25 * PF, cgs=0.05 * PF, cl=0.3 * PF))
    assert loop.ceq == near(0.78 * PF)
    assert loop.step(0.2) == near(0.1)
    assert loop.step(-0.2) == near(-0.1)


def test_loop_figures_by_hand():
    loop = settling.Integrator(**HAND)
    assert loop.tau == near(1.7e-9)
    assert loop.sr == near(100e-6 / 1.7e-12)
    assert loop.gbw == near(93.62e6, rel=1e-4)
    assert loop.gb_norm == near(1.8724, rel=1e-4)
    assert loop.veff == near(0.2)


@pytest.mark.parametrize("gm, ibias", [(1e-3, 100e-6), (2.5e-3, 60e-6), (0.4e-3, 150e-6)])
def test_model_outputs_keep_equations_4_and_5(gm, ibias):
    loop = settling.Integrator(**dict(HAND, gm=gm, ibias=ibias))
    assert loop.sr * loop.tau == near(loop.veff / 2)
    assert loop.sr / loop.gbw == near(math.pi * loop.veff)
    assert settling.overdrive_from_rates(loop.sr, loop.gbw) == near(loop.veff)


@pytest.mark.parametrize("error, flat", [(0.0005, 2.42), (0.001, 2.20), (0.005, 1.69)])
def test_flat_part_is_log_of_error_over_pi(error, flat):
    exact = math.log(1 / error) / math.pi
    assert exact == pytest.approx(flat, abs=0.005)
    for vnorm in (0.0, 0.03, -0.07, 0.1):
        assert settling.required_gb_norm(error, vnorm, 0.2) == near(exact, rel=1e-6)


def test_partial_slewing_by_hand():
    # Veff/(2 Vnorm) exp(-pi GB - 1 + 2 Vnorm/Veff) with GB = 2, Vnorm = Veff = 0.2 V
    # is 0.5 exp(1 - 2 pi) = 0.0025381
    assert settling.slewing_error(2.0, 0.2, 0.2) == near(0.0025381, rel=1e-4)
    # pi GB = ln(0.2 / (0.4 x 0.001)) - 1 + 2 = ln 500 + 1, so GB = 2.29648
    assert settling.required_gb_norm(0.001, 0.2, 0.2) == near(2.29648, rel=1e-5)
    # pi GB = ln(0.2 / (0.5 x 0.001)) - 1 + 2.5 = ln 400 + 1.5, so GB = 2.38461 for either sign
    assert settling.required_gb_norm(0.001, 0.25, 0.2) == near(2.38461, rel=1e-5)
    assert settling.required_gb_norm(0.001, -0.25, 0.2) == near(2.38461, rel=1e-5)
    # pi GB = ln(0.2 / (20 x 0.001)) - 1 + 100 = ln 10 + 99, a root above the first bracket
    assert settling.required_gb_norm(0.001, 10.0, 0.2) == near(32.24561, rel=1e-6)


def test_full_slewing_by_hand():
    # 1 - pi GB Veff / (2 Vnorm) = 1 - 0.3 pi x 0.2 / 0.5 = 0.623009
    assert settling.regime(0.3, 0.25, 0.2) == settling.OUT_OF_RANGE
    assert settling.settling_error(0.3, 0.25, 0.2) == near(0.623009, rel=1e-5)
    assert settling.settling_error(0.3, -0.25, 0.2) == near(0.623009, rel=1e-5)
    # pi GB = 2 (1 - 0.5) x 0.25 / 0.2 = 1.25
    assert settling.required_gb_norm(0.5, 0.25, 0.2) == near(1.25 / math.pi, rel=1e-6)
    with pytest.raises(SettlingError, match="a step of 0.05 V is slewed through within the phase"):
        settling.full_slewing_error(0.3, 0.05, 0.2)


def test_underflowing_errors_still_solve():
    # pi GB = ln(1 / 5e-324) = 744.44, where exp(-pi GB) underflows
    assert settling.required_gb_norm(5e-324, 0.1, 0.2) == near(236.9626, rel=1e-6)
    # full slewing at 1e6 V: pi GB = 2 x 0.999 x 1e6 / 0.2
    assert settling.required_gb_norm(0.001, 1e6, 0.2) == near(9.99e6 / math.pi, rel=1e-9)
    with pytest.raises(SettlingError, match="the error 0.999999999999 is met at GB_norm = 1e-09 already"):
        settling.required_gb_norm(1 - 1e-12, 0.1, 0.2)


# ==============================================================================
# Regimes and continuity
# ==============================================================================

@pytest.mark.parametrize("gb_norm", [0.5, 2.0, 3.5])
def test_equation_13_meets_equation_12_at_the_linear_limit(gb_norm):
    veff = 0.2
    assert settling.slewing_error(gb_norm, veff / 2, veff) == near(settling.linear_error(gb_norm))
    below = settling.settling_error(gb_norm, veff / 2 * (1 - 1e-6), veff)
    above = settling.settling_error(gb_norm, veff / 2 * (1 + 1e-6), veff)
    assert above == near(below, rel=1e-5)
    assert above >= below


@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_either_side_of_the_linear_limit(sign):
    veff, gb_norm = 0.2, 2.0
    assert settling.regime(gb_norm, sign * 0.1 * (1 - 1e-6), veff) == settling.LINEAR
    assert settling.regime(gb_norm, sign * 0.1, veff) == settling.LINEAR
    assert settling.regime(gb_norm, sign * 0.1 * (1 + 1e-6), veff) == settling.PARTIAL


def test_window_of_equation_11():
    veff, gb_norm = 0.2, 2.0
    edge = veff * (1 + math.pi * gb_norm) / 2
    assert settling.regime(gb_norm, edge * (1 - 1e-6), veff) == settling.PARTIAL
    assert settling.regime(gb_norm, edge, veff) == settling.OUT_OF_RANGE
    assert settling.regime(gb_norm, edge * (1 + 1e-6), veff) == settling.OUT_OF_RANGE
    inside = settling.settling_error(gb_norm, edge * (1 - 1e-9), veff)
    outside = settling.settling_error(gb_norm, edge * (1 + 1e-9), veff)
    assert inside == near(1 / (1 + math.pi * gb_norm), rel=1e-6)
    assert outside == near(inside, rel=1e-6)


def test_integrator_classifies_its_own_step():
    loop = settling.Integrator(**HAND)
    assert loop.regime(0.1) == settling.LINEAR
    assert loop.regime(0.1001) == settling.PARTIAL
    assert loop.error(0.05) == near(math.exp(-math.pi * loop.gb_norm))


def test_required_gb_norm_settles_to_its_error():
    for vnorm in (0.0, 0.1, 0.15, 0.25, 1.0):
        for error in settling.STUDY_ERRORS:
            gb_norm = settling.required_gb_norm(error, vnorm, 0.2)
            assert settling.settling_error(gb_norm, vnorm, 0.2) == near(error, rel=1e-9)


# ==============================================================================
# Monotone curves
# ==============================================================================

@pytest.mark.parametrize("low, high", [(0.39, 0.41), (0.40, 0.41), (0.60, 0.61), (0.99, 1.00)])
def test_required_gb_norm_never_falls_with_level(low, high):
    for error in settling.STUDY_ERRORS:
        values = {relative: settling.required_gb_norm(error, relative * 0.25, 0.2) for relative in (low, high)}
        settling.check_monotone([low, high], [values[low], values[high]])
        settling.check_monotone([high, low], [values[high], values[low]])
        assert values[high] >= values[low]


def test_monotone_check_fails_on_a_falling_pair_in_both_orders():
    with pytest.raises(SettlingError, match="falls from 2 at level 0.4 to 1.9 at level 0.5"):
        settling.check_monotone([0.4, 0.5], [2.0, 1.9])
    with pytest.raises(SettlingError, match="falls from 2 at level 0.4 to 1.9 at level 0.5"):
        settling.check_monotone([0.5, 0.4], [1.9, 2.0])
    settling.check_monotone([0.5, 0.4], [2.0, 1.9])
    with pytest.raises(SettlingError, match="2 levels against 1 values"):
        settling.check_monotone([0.4, 0.5], [2.0])


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

BAD = [None, -1e-12, 0, float("nan"), float("inf"), "half a picofarad", True, numpy.True_]


@pytest.mark.parametrize("value", BAD)
@pytest.mark.parametrize("name, label", [("cs", "Cs"), ("ci", "CI"), ("cl", "CL"), ("cgs", "CGS"),
                                         ("gm", "gm"), ("ibias", "IBIAS"), ("fs", "fs")])
def test_bad_integrator_input_fails(name, label, value):
    with pytest.raises(SettlingError, match=rf"^{label} (is missing|must be)"):
        settling.Integrator(**dict(HAND, **{name: value}))


@pytest.mark.parametrize("value", BAD)
def test_bad_veff_and_error_fail(value):
    with pytest.raises(SettlingError, match=r"^Veff (is missing|must be)"):
        settling.required_gb_norm(0.001, 0.1, value)
    with pytest.raises(SettlingError, match=r"^error (is missing|must be)"):
        settling.required_gb_norm(value, 0.1, 0.2)
    with pytest.raises(SettlingError, match=r"^gm (is missing|must be)"):
        settling.time_constant(1.7e-12, value)


@pytest.mark.parametrize("error", [1.0, 1.5])
def test_error_of_one_or_more_fails(error):
    with pytest.raises(SettlingError, match="error must lie between 0 and 1"):
        settling.required_gb_norm(error, 0.1, 0.2)


@pytest.mark.parametrize("value", [None, float("nan"), "a tenth"])
def test_bad_level_fails(value):
    with pytest.raises(SettlingError, match=r"^Vnorm (is missing|must be)"):
        settling.required_gb_norm(0.001, value, 0.2)


def test_negative_study_level_fails():
    with pytest.raises(SettlingError, match="level must not be negative, got -0.1"):
        settling.study(levels=(0.0, -0.1))


# ==============================================================================
# Study command
# ==============================================================================

def test_study_writes_monotone_curves(tmp_path):
    result = kahsettle("settling", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "full scale 0.25 V per side, linear up to level 0.4" in result.stdout
    with open(tmp_path / "gbnorm.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["level", "error_pct", "gb_norm"]
    assert len(rows) == 3 * len(settling.STUDY_LEVELS)
    for error in settling.STUDY_ERRORS:
        curve = [(float(row["level"]), float(row["gb_norm"])) for row in rows
                 if float(row["error_pct"]) == near(100 * error)]
        flat = [value for relative, value in curve if relative <= 0.4]
        assert flat and all(value == near(math.log(1 / error) / math.pi, rel=0.01) for value in flat)
        assert all(high >= low for (_, low), (_, high) in zip(curve, curve[1:]))
        assert curve[-1][1] > flat[-1]
    # level 1.0 at 0.1 % is Vnorm = 0.25 V, 2.38461 by hand
    assert [row["gb_norm"] for row in rows if row["level"] == "1" and row["error_pct"] == "0.1"] == ["2.384607"]
    assert (tmp_path / "gbnorm.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("option, value, message", [
    ("--veff", "-0.2", "Veff must be a positive finite number"),
    ("--veff", "nan", "Veff must be a positive finite number"),
    ("--full-scale", "0", "full scale must be a positive finite number"),
])
def test_study_refuses_bad_options_and_writes_nothing(tmp_path, option, value, message):
    result = kahsettle("settling", "--out", str(tmp_path / "study"), option, value)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "study").exists()
