# ------------------------------------------------------------------------------
# test_modulator.py   behavioural cascade modulator and its SNDR
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from kahsettle import modulator, settling
from kahsettle.modulator import ModulatorError
from conftest import kahsettle


def near(value, rel=1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# the paper's middle-stage list taken as written, g_32 = 1
LITERAL = [(1.0, 1.0, 0.5), (1.0, 1.0, 0.5), (1.0, 0.5, 1.0)]


@pytest.fixture(scope="module")
def short_sine():
    return modulator.sine(4096)


@pytest.fixture(scope="module")
def long_run():
    signal, bin = modulator.sine(modulator.SAMPLES)
    loop, stages, coefficients = modulator.cascade()
    run = modulator.simulate(loop, signal)
    return signal, bin, run, stages, coefficients


# ==============================================================================
# Cascade and cancellation
# ==============================================================================

def test_paper_coefficients_read_as_in_the_design_note():
    _, stages, coefficients = modulator.cascade()
    assert [(stage.order, stage.bits) for stage in stages] == [(2, 4), (1, 1), (1, 1), (1, 4)]
    assert coefficients == [(1.0, 1.0, 0.5), (1.0, 0.5, 0.5), (1.0, 0.5, 1.0)]


@pytest.mark.parametrize("coefficients", [None, LITERAL], ids=["design", "literal"])
def test_ideal_cancellation_leaves_equation_15(short_sine, coefficients):
    signal, _ = short_sine
    loop, stages, coefficients = modulator.cascade(coefficients=coefficients)
    run = modulator.simulate(loop, signal)
    output = modulator.cancel(run, stages, coefficients)[0]
    expected = modulator.delay(signal, 3) + modulator.difference(modulator.last_error(run, coefficients)[0], 5)
    assert numpy.abs(output - expected).max() < 1e-12
    # the error of stage 1 alone is far larger, so the check has teeth
    assert numpy.abs(run.v[:, 0, 0] - signal).max() > 1e-3


def test_literal_reading_doubles_the_third_integrator_input(short_sine):
    signal, _ = short_sine
    design = modulator.simulate(modulator.cascade()[0], signal)
    literal = modulator.simulate(modulator.cascade(coefficients=LITERAL)[0], signal)
    assert numpy.abs(literal.d[:, 3, 0]).max() > 1.4 * numpy.abs(design.d[:, 3, 0]).max()


# g1 = 0.5 into stage 2 halves E1 there, so E4 comes out doubled
def test_cancellation_divides_by_the_interstage_gain(short_sine):
    signal, _ = short_sine
    loop, stages, coefficients = modulator.cascade(coefficients=[(0.5, 0.5, 0.5), (1, 0.5, 0.5), (1, 0.5, 1)])
    run = modulator.simulate(loop, signal)
    output = modulator.cancel(run, stages, coefficients)[0]
    expected = modulator.delay(signal, 3) + 2 * modulator.difference(modulator.last_error(run, coefficients)[0], 5)
    assert numpy.abs(output - expected).max() < 1e-12


@pytest.mark.parametrize("coefficients", [[(1, 1, 0.5)], [(1, 1, 0.5), (1, 0.5), (1, 0.5, 1)],
                                          [(1, 1, 0.5), (1, 0.5, 0), (1, 0.5, 1)], "1,1,0.5",
                                          [(1, 1, 0.5), (1, "x", 0.5), (1, 0.5, 1)]])
def test_garbled_coefficients_fail(coefficients):
    with pytest.raises(ModulatorError):
        modulator.cascade(coefficients=coefficients)


def test_first_stage_alone_gives_second_order_shaping(short_sine):
    signal, _ = short_sine
    loop, stages, coefficients = modulator.cascade("2(4b)")
    run = modulator.simulate(loop, signal)
    output = modulator.cancel(run, stages, coefficients)[0]
    expected = signal + modulator.difference(modulator.last_error(run, coefficients)[0], 2)
    assert numpy.abs(output - expected).max() < 1e-12


# ==============================================================================
# Quantizer
# ==============================================================================

def test_four_bit_levels_and_thresholds():
    step = 2 / 15
    cases = [(0.0, 1 / 15), (-1e-12, -1 / 15), (step - 1e-12, 1 / 15), (step + 1e-12, 3 / 15),
             (5.0, 1.0), (-5.0, -1.0), (0.999, 1.0), (-0.999, -1.0)]
    for value, level in cases:
        assert modulator.quantize(numpy.array(value), 4) == near(level)


def test_one_bit_is_the_sign():
    assert list(modulator.quantize(numpy.array([-3.0, -1e-12, 0.0, 1e-12, 3.0]), 1)) == [-1, -1, 1, 1, 1]


# ==============================================================================
# Integrator update through the settling model
# ==============================================================================

def test_finite_gain_by_hand():
    # A = 1000, Cs = CI: (1 + 1/A) / (1 + 2/A) and 1 / (1 + 2/A)
    pole, scale = settling.finite_gain(1000.0, 1.0, 0.5)
    assert pole == near(1.001 / 1.002)
    assert scale == near(1 / 1.002)
    # Cs = CI / 2, beta = 2/3
    pole, scale = settling.finite_gain(1000.0, 0.5, 1 / 1.5)
    assert pole == near(1.001 / 1.0015)
    assert scale == near(1 / 1.0015)
    assert settling.finite_gain(numpy.inf, 1.0, 0.5) == (1.0, 1.0)


@pytest.mark.parametrize("gain, ratio, feedback", [(float("nan"), 1, 0.5), (-1, 1, 0.5), (1000, 0, 0.5),
                                                   (1000, 1, 1.0), (1000, 1, None), ("x", 1, 0.5),
                                                   ("1000", 1, 0.5), (True, 1, 0.5), (1000, [1, None], 0.5)])
def test_finite_gain_refuses_garbled_inputs(gain, ratio, feedback):
    with pytest.raises(settling.SettlingError):
        settling.finite_gain(gain, ratio, feedback)


def test_array_errors_equal_the_scalar_model_in_each_regime():
    gb_norm, veff = 1.2, 0.2
    steps = [0.0, 0.05, 0.1, 0.11, -0.2, 0.3, 2.0]
    errors = settling.settling_errors(gb_norm, steps, veff)
    for step, error in zip(steps[1:], errors[1:]):
        assert error == near(settling.settling_error(gb_norm, step, veff), rel=1e-12)
    assert errors[0] == near(settling.linear_error(gb_norm))
    assert {settling.regime(gb_norm, step, veff) for step in steps[1:]} == set(settling.REGIMES)


@pytest.mark.parametrize("values", [dict(gb_norm=float("nan")), dict(veff=0), dict(vnorm=[0.1, float("inf")]),
                                    dict(gb_norm=None), dict(vnorm="large"), dict(vnorm="0.1"),
                                    dict(veff=numpy.True_)])
def test_array_errors_refuse_garbled_inputs(values):
    arguments = dict(dict(gb_norm=1.0, vnorm=[0.1], veff=0.2), **values)
    with pytest.raises(settling.SettlingError):
        settling.settling_errors(**arguments)


# The step of one sample is Cs/CI times its own input, cut by the settling
# error of that step alone, as the scalar model gives it.
def test_each_update_takes_the_error_of_its_own_step(short_sine):
    signal, _ = short_sine
    loop, _, _ = modulator.cascade()
    opamp = modulator.Opamp.from_veff([0.8], 40.0, veff=0.02)
    run = modulator.simulate(loop, signal, opamp)
    d, x = run.d[:, 0, 0], run.x[:, 0, 0]
    pole, scale = settling.finite_gain(100.0, 1.0, 0.5)
    samples = {}
    for sample in range(len(d) - 1):
        if d[sample]:
            samples.setdefault(settling.regime(0.8, d[sample] * settling.FULL_SCALE, 0.02), sample)
    assert set(samples) == set(settling.REGIMES)
    for sample in samples.values():
        error = settling.settling_error(0.8, d[sample] * settling.FULL_SCALE, 0.02)
        assert x[sample + 1] == near(pole * x[sample] + scale * d[sample] * (1 - error), rel=1e-9)


# Boser-Wooley updates: x1 += 0.5 (X - v), x2 += 0.5 x1 - 0.5 v
def test_conventional_stage_updates(short_sine):
    signal, _ = short_sine
    run = modulator.simulate(modulator.conventional(), signal[:200])
    x, v = run.x[:, :, 0], run.v[:, 0, 0]
    assert numpy.abs(x[1:, 0] - x[:-1, 0] - 0.5 * (signal[:199] - v[:-1])).max() < 1e-12
    assert numpy.abs(x[1:, 1] - x[:-1, 1] - 0.5 * x[:-1, 0] + 0.5 * v[:-1]).max() < 1e-12


# finite gain alone, with Cs/CI = 0.5 so beta = 2/3 differs from Cs/(Cs + CI)
def test_finite_gain_alone_in_each_update(short_sine):
    signal, _ = short_sine
    opamp = modulator.Opamp([numpy.inf], [40.0], [numpy.inf])
    run = modulator.simulate(modulator.conventional(), signal[:300], opamp)
    pole, scale = 1.01 / 1.015, 1 / 1.015
    x, d = run.x[:, :, 0], run.d[:, :, 0]
    assert numpy.abs(x[1:] - pole * x[:-1] - scale * d[:-1]).max() < 1e-12
    assert numpy.abs(x[1:] - x[:-1] - d[:-1]).max() > 1e-4


def test_opamp_from_veff_keeps_equation_5():
    opamp = modulator.Opamp.from_veff([2.0], 55.0, veff=0.2, fs=200e6)
    # 400 MHz and Veff = 200 mV give SR = pi x 0.2 x 400 = 251 V/us
    assert opamp.sr_vus[0] == near(math.pi * 0.2 * 400)
    assert opamp.veff[0] == near(0.2)


# ==============================================================================
# SNDR routine
# ==============================================================================

def test_sndr_of_two_tones_by_hand():
    samples, bin, other = 4096, 61, 150
    time = numpy.arange(samples)
    output = 0.5 * numpy.sin(2 * numpy.pi * bin * time / samples) + \
        1e-3 * numpy.sin(2 * numpy.pi * other * time / samples)
    assert modulator.sndr(output, bin, 8) == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.1)
    # the second tone above the band is not counted
    above = 0.5 * numpy.sin(2 * numpy.pi * bin * time / samples) + \
        1e-3 * numpy.sin(2 * numpy.pi * 300 * time / samples)
    assert modulator.sndr(above, bin, 8) > 200


# Tone bins k-2 to k+2 count as signal and bins 0 to 2 as DC. A second tone
# under the Hann window covers its own bin and one on each side.
@pytest.mark.parametrize("other, signal_counted", [(62, True), (65, False), (1, True), (4, False)])
def test_sndr_bin_limits(other, signal_counted):
    samples, bin = 4096, 61
    time = numpy.arange(samples)
    output = 0.5 * numpy.sin(2 * numpy.pi * bin * time / samples) + \
        1e-3 * numpy.cos(2 * numpy.pi * other * time / samples)
    value = modulator.sndr(output, bin, 8)
    if signal_counted:
        assert value > 200
    else:
        assert value == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.1)


def test_full_scale_sine_peaks_at_0_dbfs():
    samples = 4096
    level = modulator.spectrum_dbfs(numpy.sin(2 * numpy.pi * 61 * numpy.arange(samples) / samples))
    assert level.max() == pytest.approx(0, abs=1e-9)
    assert numpy.argmax(level) == 61


def test_sndr_of_sine_in_white_noise_by_hand():
    samples, bin, amplitude, sigma = 2 ** 16, 983, 0.7, 1e-3
    noise = numpy.random.default_rng(7).normal(0, sigma, samples)
    output = amplitude * numpy.sin(2 * numpy.pi * bin * numpy.arange(samples) / samples) + noise
    # noise bins: the whole band less three DC bins and five tone bins
    bins = samples // 2 + 1 - 3 - 5
    hand = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * bins / samples))
    assert modulator.sndr(output, bin, 1) == pytest.approx(hand, abs=0.1)


@pytest.mark.parametrize("wrong", [150, 62, 60])
def test_sndr_refuses_a_swapped_signal_bin(wrong):
    samples, bin = 4096, 61
    time = numpy.arange(samples)
    output = 0.5 * numpy.sin(2 * numpy.pi * bin * time / samples) + \
        1e-3 * numpy.sin(2 * numpy.pi * 150 * time / samples)
    with pytest.raises(ModulatorError, match="expected at bin"):
        modulator.sndr(output, wrong, 8)


@pytest.mark.parametrize("output, bin, osr, message", [
    (numpy.full(4096, numpy.nan), 61, 8, "not a finite"),
    (numpy.zeros(10), 3, 1, "at least 64"),
    (numpy.sin(numpy.arange(4096.0)), 300, 8, "outside the signal band"),
    (numpy.sin(numpy.arange(4096.0)), 61, 0, "OSR must be at least 1"),
    (numpy.sin(numpy.arange(4096.0)), None, 8, "tone bin must be a whole number"),
])
def test_sndr_refuses_garbled_inputs(output, bin, osr, message):
    with pytest.raises(ModulatorError, match=message):
        modulator.sndr(output, bin, osr)


def test_ideal_sndr_against_the_hand_noise_floor(long_run):
    signal, bin, run, stages, coefficients = long_run
    value = modulator.sndr(modulator.cancel(run, stages, coefficients)[0], bin)
    floor = modulator.noise_floor_db(5, 4, 8, -3)
    # pi^10 / (11 x 8^11) of the 4-bit step's power, against a -3 dBFS sine
    approximate = 10 * math.log10(10 ** -0.3 / 2 / ((2 / 15) ** 2 / 12 * math.pi ** 10 / (11 * 8 ** 11)))
    assert floor == pytest.approx(approximate, abs=0.3)
    assert value == pytest.approx(floor, abs=1.0)


# A 1-bit last stage has a DAC level of 0.5, so its error step is 1, not 2
def test_noise_floor_takes_the_last_dac_level():
    assert modulator.noise_floor_db(3, 1, 8, -3, 0.5) == near(modulator.noise_floor_db(3, 1, 8, -3) +
                                                              20 * math.log10(2))
    result = modulator.study(samples=4096, pattern="2(4b)-1", sweep=[2.0])
    assert result["floor_db"] == near(modulator.noise_floor_db(3, 1, 8, -3, 0.5))


# ==============================================================================
# Input levels and settling against the conventional stage
# ==============================================================================

def test_low_distortion_inputs_are_smaller(long_run):
    signal, _, run, _, _ = long_run
    classic = modulator.simulate(modulator.conventional(), signal)
    low, high = run.d[:, :2, 0], classic.d[:, :2, 0]
    for column in range(2):
        assert numpy.abs(low[:, column]).max() < numpy.abs(high[:, column]).max()
        assert not numpy.abs(high[:, column]).max() < numpy.abs(low[:, column]).max()
        assert numpy.abs(low[:, column]).mean() < numpy.abs(high[:, column]).mean()
    # largest first-integrator input stays under the settle row's 0.4 of full scale
    assert numpy.abs(low[:, 0]).max() < modulator.SETTLE_STEP / modulator.FULL_SCALE_DIFF


@pytest.mark.parametrize("column", [[0.1, -0.3, 0.2], [0.2, 0.3, -0.1], [-0.35, 0.1, 0.3]])
def test_largest_step_takes_the_first_integrator_in_any_order(column):
    steps = numpy.stack([numpy.array(column), numpy.array([0.9, -0.95, 0.0])], axis=1)
    assert modulator.largest_step(steps) == near(max(abs(value) for value in column))


def test_histogram_shares_by_hand():
    first = numpy.array([0.05, -0.05, 0.15, -0.25, 0.95, 1.2, 0.0, -0.399])
    steps = numpy.stack([first, numpy.full(8, 0.55)], axis=1)
    expected = [37.5, 12.5, 12.5, 12.5, 0, 0, 0, 0, 0, 12.5, 12.5]
    assert list(modulator.shares(steps)) == expected
    table = modulator.histogram_table(dict(steps=steps, classic_steps=steps[::-1], amplitude_dbfs=-3.0))
    assert table.splitlines()[2].split() == ["0.0-0.1", "37.50", "37.50"]
    assert table.splitlines()[-1].split() == ["1.0+", "12.50", "12.50"]


@pytest.mark.parametrize("gb_norm", [[1.0, 1.5], [1.5, 1.0]])
def test_sndr_falls_as_gb_norm_falls(gb_norm):
    signal, bin = modulator.sine(2 ** 14)
    loop, stages, coefficients = modulator.cascade()
    run = modulator.simulate(loop, signal, modulator.Opamp.from_veff(gb_norm, 55.0))
    output = modulator.cancel(run, stages, coefficients)
    values = dict(zip(gb_norm, (modulator.sndr(output[index], bin) for index in range(2))))
    assert values[1.0] < values[1.5] - 3


# ==============================================================================
# Settings
# ==============================================================================

@pytest.mark.parametrize("pattern", ["", None, "3-1", "2(4b)-2", "2(9b)-1", "2(4b)-x-1", "2(4b)--1", 21])
def test_unknown_stage_pattern_fails(pattern):
    with pytest.raises(ModulatorError, match="pattern|stage"):
        modulator.cascade(pattern)


@pytest.mark.parametrize("settings, message", [
    (dict(osr=0), "OSR must be at least 1"),
    (dict(amplitude_dbfs=float("nan")), "amplitude must be a finite number"),
    (dict(amplitude_dbfs=None), "amplitude is missing"),
    (dict(amplitude_dbfs=1.0), "at most 0 dBFS"),
    (dict(samples=None), "samples must be a whole number"),
    (dict(samples=4096, osr=2048), "no tone bin"),
    (dict(pattern="2(4b)-1-q"), "unknown stage"),
    (dict(samples=2 ** 21), "at most"),
    (dict(sweep=[]), "at least one GB_norm"),
    (dict(veff=float("inf")), "Veff must be a positive finite"),
])
def test_garbled_settings_fail_with_a_clear_message(settings, message):
    with pytest.raises(ModulatorError, match=message):
        modulator.study(**dict(dict(samples=4096), **settings))


@pytest.mark.parametrize("values", [dict(gb_norm=[float("nan")]), dict(gain_db=[-3.0]), dict(sr_vus=[0.0]),
                                    dict(gb_norm=[1.0, 2.0], gain_db=[50.0, 60.0, 70.0]),
                                    dict(gb_norm=[1.0], sr_vus=[numpy.inf]), dict(gb_norm=["2"]),
                                    dict(gb_norm=True), dict(gain_db=[numpy.True_]), dict(fs=0.0),
                                    dict(gb_norm=None)])
def test_garbled_opamp_fails(values):
    with pytest.raises(ModulatorError):
        modulator.Opamp(**dict(dict(gb_norm=[1.0], gain_db=[55.0], sr_vus=[50.0]), **values))


def test_garbled_input_sequence_fails():
    loop = modulator.cascade()[0]
    for signal in (None, [], [0.1, numpy.nan], [[0.1]], ["0.1"], [True, False]):
        with pytest.raises(ModulatorError):
            modulator.simulate(loop, signal)
    for full_scale in (0.0, -0.25, numpy.inf):
        with pytest.raises(ModulatorError, match="full scale"):
            modulator.simulate(loop, [0.1], full_scale=full_scale)


# the first stage's quantizer input against its outer level 1 plus 1/15
def test_overload_limit_by_hand():
    loop = modulator.cascade()[0]
    limit = 1 + 1 / 15
    signal = numpy.array([limit - 1e-9, limit + 1e-9, -limit - 1e-9, -limit + 1e-9])
    run = modulator.Run(loop, signal, numpy.zeros((4, 5, 1)), numpy.zeros((4, 4, 1)))
    assert run.overload[0] == near(0.5)


def test_overload_is_counted():
    loop = modulator.cascade()[0]
    quiet = modulator.simulate(loop, numpy.full(200, 0.5))
    loud = modulator.simulate(loop, numpy.full(200, 5.0))
    assert quiet.overload[0] == 0
    assert loud.overload[0] > 0.9


# ==============================================================================
# Command
# ==============================================================================

def test_command_writes_the_study(tmp_path):
    result = kahsettle("modulator", "--samples", "4096", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["published_sndr_db"]) == 84.2
    assert float(lines["overload_pct"]) == 0
    assert 0 < float(lines["largest_input_fs"]) < float(lines["settle_step_fs"]) == 0.4
    assert float(lines["sndr_db"]) > 60
    for name in ("summary.txt", "sweep.csv", "histogram.png", "spectrum.png", "sweep.png"):
        assert (tmp_path / name).stat().st_size > 100
    assert "sndr_db = " in (tmp_path / "summary.txt").read_text()


def test_published_figure_only_for_the_paper_case(tmp_path):
    result = kahsettle("modulator", "--samples", "4096", "--osr", "4", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "sndr_db = " in result.stdout
    assert "published_sndr_db" not in result.stdout


@pytest.mark.parametrize("option, value, message", [("--osr", "0", "OSR must be at least 1"),
                                                    ("--amplitude", "nan", "amplitude must be a finite number"),
                                                    ("--pattern", "2-2-2", "only the first stage")])
def test_command_refuses_garbled_settings(tmp_path, option, value, message):
    result = kahsettle("modulator", "--samples", "4096", "--out", str(tmp_path / "study"), option, value)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "study").exists()
