# ------------------------------------------------------------------------------
# modulator.py   behavioural low-distortion cascade modulator
# ------------------------------------------------------------------------------

import math
import numbers
import os
import re
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.integrate import quad
from scipy.signal import lfilter

from . import settling

# ==============================================================================
# Design note
# ==============================================================================
#
# The first stage is the low-distortion second-order loop. The input reaches
# the quantizer directly, w1 = X + 2 x1 + x2, and both integrators have
# Cs/CI = 1, so V1 = X + (1 - z^-1)^2 E1 with no delay, and the integrators
# see only shaped quantization noise.
#
# Each later stage is a first-order loop with a delaying integrator,
# x = H(g1 w' - g2 v' - g3 v), where w' and v' are the quantizer input and
# output of the stage before and v is the stage's own output. The paper's
# list names g_i1 twice for i = 2 .. N-1. It is read as g_i1 = 1, g_i2 = 1,
# g_i3 = 0.5, and the last stage as g_N1 = 1, g_N2 = 0.5, g_N3 = 1.
#
# g3 = 0.5 makes the DAC of a 1-bit stage +/-0.5, so its error is
# E' = 0.5 v - x. The next stage takes exactly -E' only when g2 = 0.5 g1, which
# is the paper's g_N2 after the 1-bit stage N-1. The paper's g_i2 = 1 fits
# stage 2, which follows the 4-bit first stage. For a middle stage that follows
# a 1-bit stage, g2 = 0.5 is used as well. With g2 = 1 there, the third
# integrator would also take the +/-0.5 DAC step of the stage before, and an
# extra digital path would be needed to cancel it. The cancellation below is
# written for any coefficients, so both readings give
# Y = X z^-(N-1) + E_N (1 - z^-1)^(N+1), and the tests show both.
#
# Each Cs unit is also a DAC unit, as in the integrator of this project, so
# an integrator has one sampling capacitor and its feedback factor is
# CI / (CI + Cs). Parasitic capacitance at the summing node is left out.

# ==============================================================================
# Settings
# ==============================================================================

PATTERN         = "2(4b)-1-1-1(4b)"
OSR             = 8
FS              = 50e6
SAMPLES         = 2 ** 16
SAMPLES_MOST    = 2 ** 20
AMPLITUDE       = -3.0
TONE_IN_BAND    = 0.24
PUBLISHED_DB    = 84.2
SIGNAL_BINS     = 2
DC_BINS         = 3
STUDY_VEFF      = settling.STUDY_VEFF
STUDY_GAIN_DB   = 55.0
SWEEP_GB_NORM   = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)

# settle row step and modulator full scale, V differential
SETTLE_STEP     = 0.2
FULL_SCALE_DIFF = 2 * settling.FULL_SCALE


class ModulatorError(ValueError):
    pass


# The checks of the settling model, raised as errors of the modulator
def checked(check, name, value, **options):
    try:
        return check(name, value, **options)
    except settling.SettlingError as error:
        raise ModulatorError(str(error)) from None


def level(name, value):
    return checked(settling.level, name, value)


def positive(name, value):
    return checked(settling.positive, name, value)


def numbers_of(name, value, infinite=False):
    return checked(settling.finite_array, name, value, infinite=infinite)


def whole(name, value, low):
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise ModulatorError(f"{name} must be a whole number, got {value!r}")
    if value < low:
        raise ModulatorError(f"{name} must be at least {low}, got {value}")
    return int(value)


# ==============================================================================
# Stage pattern
# ==============================================================================

@dataclass(frozen=True)
class Stage:
    order: int
    bits: int

    @property
    def feedback(self):
        return 0.5 if self.bits == 1 else 1.0


STAGE = re.compile(r"([12])(?:\((\d)b\))?$")


def parse_pattern(pattern):
    if not isinstance(pattern, str) or not pattern.strip():
        raise ModulatorError(f"stage pattern must be text such as {PATTERN}, got {pattern!r}")
    stages = []
    for index, text in enumerate(pattern.strip().split("-")):
        match = STAGE.match(text)
        if not match:
            raise ModulatorError(f"unknown stage {text!r} in pattern {pattern!r}; "
                                 f"a stage is its order, 1 or 2, with (Nb) for N bits, as in {PATTERN}")
        order, bits = int(match[1]), int(match[2] or 1)
        if index and order != 1:
            raise ModulatorError(f"stage {index + 1} of {pattern!r} is of order {order}; "
                                 f"only the first stage may be of second order")
        if not 1 <= bits <= 6:
            raise ModulatorError(f"stage {index + 1} of {pattern!r} has {bits} bits; 1 to 6 are modelled")
        stages.append(Stage(order, bits))
    return stages


# ==============================================================================
# Loop description
# ==============================================================================

# A loop is linear between its quantizers. Each sample, the quantizer inputs
# are w = into_w @ x + w_from_input * X, the quantizers give v, and each
# integrator takes d = d_from_x @ x + d_from_v @ v + d_from_input * X, all from
# the states of that sample, since every integrator is delaying.
@dataclass
class Loop:
    name: str
    bits: list
    into_w: numpy.ndarray
    w_from_input: numpy.ndarray
    d_from_x: numpy.ndarray
    d_from_v: numpy.ndarray
    d_from_input: numpy.ndarray
    ratio: numpy.ndarray
    integrators: list


def cascade(pattern=PATTERN, coefficients=None):
    stages = parse_pattern(pattern)
    count = sum(stage.order for stage in stages)
    quantizers = len(stages)
    into_w = numpy.zeros((quantizers, count))
    w_from_input = numpy.zeros(quantizers)
    d_from_x = numpy.zeros((count, count))
    d_from_v = numpy.zeros((count, quantizers))
    d_from_input = numpy.zeros(count)
    ratio = numpy.ones(count)
    names = []

    # low-distortion first stage
    first = stages[0]
    w_from_input[0] = 1
    d_from_input[0] = 1
    d_from_v[0, 0] = -1
    if first.order == 2:
        into_w[0, :2] = (2, 1)
        d_from_x[1, 0] = 1
        names += ["1a", "1b"]
    else:
        into_w[0, 0] = 1
        names += ["1a"]

    # later stages
    coefficients = check_coefficients(stages, coefficients or later_coefficients(stages))
    for index, stage in enumerate(stages[1:], start=1):
        column = first.order + index - 1
        into_w[index, column] = 1
        g1, g2, g3 = coefficients[index - 1]
        d_from_x[column] += g1 * into_w[index - 1]
        d_from_input[column] += g1 * w_from_input[index - 1]
        d_from_v[column, index - 1] -= g2
        d_from_v[column, index] -= g3
        ratio[column] = g1
        names.append(str(index + 1))

    return Loop(pattern, [stage.bits for stage in stages], into_w, w_from_input,
                d_from_x, d_from_v, d_from_input, ratio, names), stages, coefficients


def later_coefficients(stages):
    levels = [1.0] + [stage.feedback for stage in stages[1:]]
    return [(1.0, levels[index], levels[index + 1]) for index in range(len(stages) - 1)]


def check_coefficients(stages, coefficients):
    if len(coefficients) != len(stages) - 1:
        raise ModulatorError(f"{len(stages) - 1} later stages need as many (g1, g2, g3), got {coefficients!r}")
    checked = []
    for index, row in enumerate(coefficients, start=2):
        if len(row) != 3:
            raise ModulatorError(f"stage {index} needs three scaling factors (g1, g2, g3), got {row!r}")
        g1, g2, g3 = (level(f"g{column}{index}", value) for column, value in zip((1, 2, 3), row))
        if g1 <= 0 or g3 <= 0 or g2 < 0:
            raise ModulatorError(f"stage {index} needs g1 and g3 above 0 and g2 not below 0, got {row!r}")
        checked.append((g1, g2, g3))
    return checked


# A stage's DAC level is 1 in the first stage and g3 in each later one.
def dac_levels(coefficients):
    return [1.0] + [g3 for _, _, g3 in coefficients]


# Boser-Wooley second-order stage with a 1-bit quantizer, the first stage of
# the classic cascades: x1 = H(0.5 (X - v)), x2 = H(0.5 x1 - 0.5 v).
def conventional():
    return Loop("conventional 2nd order, 1 bit", [1],
                into_w=numpy.array([[0.0, 1.0]]), w_from_input=numpy.zeros(1),
                d_from_x=numpy.array([[0.0, 0.0], [0.5, 0.0]]),
                d_from_v=numpy.array([[-0.5], [-0.5]]),
                d_from_input=numpy.array([0.5, 0.0]),
                ratio=numpy.array([0.5, 0.5]), integrators=["1a", "1b"])


# ==============================================================================
# OTA of every integrator
# ==============================================================================

# One parameter set per batch entry, at the sampling rate fs. Infinite
# GB_norm and gain give the ideal integrator. Veff comes from SR and GBW by
# equation (5), with GBW = GB_norm fs.
@dataclass
class Opamp:
    gb_norm: numpy.ndarray
    gain_db: numpy.ndarray
    sr_vus: numpy.ndarray
    fs: float = FS

    def __post_init__(self):
        values = []
        for name in ("gb_norm", "gain_db", "sr_vus"):
            value = numpy.atleast_1d(numbers_of(name, getattr(self, name), infinite=True))
            if value.ndim != 1 or (value <= 0).any():
                raise ModulatorError(f"{name} must be positive numbers, got {getattr(self, name)!r}")
            values.append(value)
        try:
            values = numpy.broadcast_arrays(*values)
        except ValueError:
            raise ModulatorError("gb_norm, gain_db and sr_vus must have one length or one value") from None
        self.gb_norm, self.gain_db, self.sr_vus = (value.copy() for value in values)
        if (numpy.isfinite(self.gb_norm) & ~numpy.isfinite(self.sr_vus)).any():
            raise ModulatorError("a finite GB_norm needs a finite slew rate")
        self.fs = positive("fs", self.fs)

    @classmethod
    def ideal(cls, count=1):
        return cls(numpy.full(count, numpy.inf), numpy.full(count, numpy.inf), numpy.full(count, numpy.inf))

    @classmethod
    def from_veff(cls, gb_norm, gain_db, veff=STUDY_VEFF, fs=FS):
        gb_norm = numpy.atleast_1d(numbers_of("gb_norm", gb_norm, infinite=True))
        veff, fs = positive("Veff", veff), positive("fs", fs)
        return cls(gb_norm, gain_db, math.pi * veff * gb_norm * fs / 1e6, fs)

    @property
    def size(self):
        return len(self.gb_norm)

    @property
    def veff(self):
        with numpy.errstate(invalid="ignore"):
            return numpy.where(numpy.isfinite(self.gb_norm),
                               self.sr_vus * 1e6 / (numpy.pi * self.gb_norm * self.fs), 1.0)


# ==============================================================================
# Time loop
# ==============================================================================

# Mid-rise quantizer of 2^b levels from -1 to +1. With b = 1 it is the sign.
# bits may be a column, one row of w per quantizer.
def quantizer(bits):
    steps = 2.0 ** numpy.asarray(bits, dtype=float) - 1
    slope, offset, unit = steps / 2, steps / 2 + 0.5, 2 / steps

    def levels(w):
        return numpy.minimum(numpy.maximum(numpy.floor(w * slope + offset), 0), steps) * unit - 1
    return levels


def quantize(w, bits):
    return quantizer(bits)(w)


@dataclass
class Run:
    loop: Loop
    signal: numpy.ndarray
    x: numpy.ndarray
    v: numpy.ndarray

    @property
    def w(self):
        return numpy.einsum("qi,tib->tqb", self.loop.into_w, self.x) + \
            self.loop.w_from_input[None, :, None] * self.signal[:, None, None]

    # share of samples in which a multi-bit quantizer's input lies more than
    # half a step beyond its outer level
    @property
    def overload(self):
        steps = 2.0 ** numpy.array(self.loop.bits) - 1
        limit = numpy.where(steps > 1, 1 + 1 / steps, numpy.inf)[None, :, None]
        return (numpy.abs(self.w) > limit).any(axis=1).mean(axis=0)

    @property
    def d(self):
        return numpy.einsum("ji,tib->tjb", self.loop.d_from_x, self.x) + \
            numpy.einsum("jq,tqb->tjb", self.loop.d_from_v, self.v) + \
            self.loop.d_from_input[None, :, None] * self.signal[:, None, None]


def simulate(loop, signal, opamp=None, full_scale=settling.FULL_SCALE):
    signal = numbers_of("input", signal)
    if signal.ndim != 1 or not len(signal):
        raise ModulatorError("the input must be a sequence of samples")
    opamp = opamp or Opamp.ideal()
    full_scale = positive("full scale", full_scale)
    batch, count, quantizers = opamp.size, len(loop.integrators), len(loop.bits)

    feedback = 1 / (1 + loop.ratio[:, None])
    pole, scale = settling.finite_gain(10 ** (opamp.gain_db[None, :] / 20), loop.ratio[:, None], feedback)
    settles = numpy.isfinite(opamp.gb_norm)
    gb_norm = settling.finite_array("GB_norm", numpy.where(settles, opamp.gb_norm, 1.0)[None, :], low=0)
    veff = settling.finite_array("Veff", opamp.veff[None, :], low=0)
    ideal = not settles.any() and numpy.all(pole == 1) and numpy.all(scale == 1)

    levels = quantizer(numpy.array(loop.bits)[:, None])
    into_w, w_from_input = loop.into_w, loop.w_from_input[:, None]
    d_from_x, d_from_v, d_from_input = loop.d_from_x, loop.d_from_v, loop.d_from_input[:, None]

    x = numpy.zeros((count, batch))
    record_x = numpy.empty((len(signal), count, batch))
    record_v = numpy.empty((len(signal), quantizers, batch))
    for sample, value in enumerate(signal):
        w = into_w @ x + w_from_input * value
        v = levels(w)
        d = d_from_x @ x + d_from_v @ v + d_from_input * value
        record_x[sample], record_v[sample] = x, v
        if ideal:
            x = x + d
            continue

        # settling error of this sample's own step
        error = settling.step_errors(gb_norm, numpy.abs(d) * full_scale, veff)
        x = pole * x + scale * d * (1 - error * settles)

    return Run(loop, signal, record_x, record_v)


# ==============================================================================
# Digital cancellation
# ==============================================================================

def delay(signal, samples):
    out = numpy.zeros_like(signal)
    if samples < signal.shape[-1]:
        out[..., samples:] = signal[..., :signal.shape[-1] - samples]
    return out


def difference(signal, order):
    return lfilter(binomial(order), [1.0], signal, axis=-1)


def binomial(order):
    taps = numpy.array([1.0])
    for _ in range(order):
        taps = numpy.convolve(taps, [1.0, -1.0])
    return taps


# Stage k >= 2 obeys c_k V_k = z^-1 (lambda_k V_{k-1} - g1 E'_{k-1}) + (1 - z^-1) E'_k,
# where c is a stage's own DAC level, E' = c v - w and lambda = g1 c_{k-1} - g2.
# The leak of V_{k-1} is removed first, then each stage cancels the error of
# the stage before.
def cancel(run, stages, coefficients):
    v = numpy.moveaxis(run.v, 0, -1)
    levels = dac_levels(coefficients)
    output = v[0]
    shaping = stages[0].order
    gain = 1.0
    for index in range(1, len(stages)):
        g1, g2, _ = coefficients[index - 1]
        leak = g1 * levels[index - 1] - g2
        corrected = (levels[index] * v[index] - leak * delay(v[index - 1], 1)) / g1
        output = delay(output, 1) + gain * difference(corrected, shaping)
        gain /= g1
        shaping += 1
    return output


def last_error(run, coefficients):
    last = len(coefficients)
    return numpy.moveaxis(dac_levels(coefficients)[last] * run.v[:, last] - run.w[:, last], 0, -1)


# ==============================================================================
# Spectrum and SNDR
# ==============================================================================

def band_edge(samples, osr):
    return samples // (2 * osr)


# The tone sits at the paper's 3 MHz of a 12.5 MHz band, on a bin prime to
# the record length so that every sample meets a new phase.
def tone_bin(samples, osr=OSR):
    target = TONE_IN_BAND * band_edge(samples, osr)
    candidates = [bin for bin in range(DC_BINS + SIGNAL_BINS, band_edge(samples, osr) - SIGNAL_BINS + 1)
                  if math.gcd(bin, samples) == 1]
    if not candidates:
        raise ModulatorError(f"{samples} samples at OSR {osr} leave no tone bin inside the band")
    return min(candidates, key=lambda bin: abs(bin - target))


def sine(samples, amplitude_dbfs=AMPLITUDE, osr=OSR):
    samples = whole("samples", samples, 64)
    if samples > SAMPLES_MOST:
        raise ModulatorError(f"samples must be at most {SAMPLES_MOST}, got {samples}")
    osr = whole("OSR", osr, 1)
    amplitude_dbfs = level("amplitude", amplitude_dbfs)
    if amplitude_dbfs > 0:
        raise ModulatorError(f"amplitude must be at most 0 dBFS, got {amplitude_dbfs:g}")
    bin = tone_bin(samples, osr)
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * numpy.sin(2 * numpy.pi * bin * numpy.arange(samples) / samples), bin


# Hann window: the tone keeps bins k-1 to k+1, and the shaped noise far out of
# band does not leak into the band through the window's side lobes.
def power_spectrum(output):
    output = numpy.asarray(output, dtype=float)
    window = numpy.hanning(output.shape[-1] + 1)[:-1]
    return numpy.abs(numpy.fft.rfft(output * window, axis=-1)) ** 2


# A full-scale sine peaks at 0 dB, since the periodic Hann window has a
# coherent gain of one half.
def spectrum_dbfs(output):
    output = numpy.asarray(output, dtype=float)
    return 10 * numpy.log10(power_spectrum(output) / (output.shape[-1] / 4) ** 2 + 1e-30)


def sndr(output, bin, osr=OSR):
    output = numpy.asarray(output, dtype=float)
    if output.ndim != 1 or output.size < 64:
        raise ModulatorError("the SNDR needs one output sequence of at least 64 samples")
    if not numpy.isfinite(output).all():
        raise ModulatorError("the output holds a sample that is not a finite number")
    osr = whole("OSR", osr, 1)
    edge = band_edge(output.size, osr)
    bin = whole("tone bin", bin, DC_BINS + SIGNAL_BINS)
    if bin + SIGNAL_BINS > edge:
        raise ModulatorError(f"tone bin {bin} lies outside the signal band of {edge} bins")

    power = power_spectrum(output)
    band = power[:edge + 1]
    peak = DC_BINS + int(numpy.argmax(band[DC_BINS:]))
    if peak != bin:
        raise ModulatorError(f"the tone is expected at bin {bin}, but the largest in-band bin is {peak}")
    signal = band[bin - SIGNAL_BINS:bin + SIGNAL_BINS + 1].sum()
    noise = band[DC_BINS:bin - SIGNAL_BINS].sum() + band[bin + SIGNAL_BINS + 1:].sum()
    if noise <= 0:
        raise ModulatorError("no noise in the signal band, so the SNDR is not defined")
    return 10 * math.log10(signal / noise)


# Quantization noise of the last stage, white with step 2 c / (2^b - 1) for a
# DAC level c, shaped by (1 - z^-1)^L and integrated over the band, against a
# sine of the given amplitude. For a 1-bit last stage it is a rough figure,
# because that error is neither white nor uniform.
def noise_floor_db(order, bits, osr, amplitude_dbfs, level=1.0):
    step = 2 * level / (2 ** bits - 1)
    shaped = quad(lambda omega: (2 * math.sin(omega / 2)) ** (2 * order), 0, math.pi / osr)[0] / math.pi
    signal = 10 ** (amplitude_dbfs / 10) / 2
    return 10 * math.log10(signal / (step ** 2 / 12 * shaped))


# ==============================================================================
# Study
# ==============================================================================

def study(samples=SAMPLES, osr=OSR, amplitude_dbfs=AMPLITUDE, pattern=PATTERN, sweep=SWEEP_GB_NORM,
          gain_db=STUDY_GAIN_DB, veff=STUDY_VEFF, fs=FS):
    signal, bin = sine(samples, amplitude_dbfs, osr)
    loop, stages, coefficients = cascade(pattern)
    sweep = [positive("GB_norm", value) for value in sweep]
    if not sweep:
        raise ModulatorError("the sweep needs at least one GB_norm")
    gains = [numpy.inf] * len(sweep) + [positive("DC gain", gain_db)] * len(sweep)
    opamps = Opamp.from_veff(sweep * 2, gains, veff, fs)

    start = time.perf_counter()
    ideal = simulate(loop, signal)
    output = cancel(ideal, stages, coefficients)[0]
    ideal_sndr = sndr(output, bin, osr)
    ideal_seconds = time.perf_counter() - start

    reference = conventional()
    classic = simulate(reference, signal)
    swept = simulate(loop, signal, opamps)
    swept_output = cancel(swept, stages, coefficients)

    order = sum(stage.order for stage in stages)
    paper = (pattern, osr, amplitude_dbfs) == (PATTERN, OSR, AMPLITUDE)
    return dict(
        pattern=pattern, samples=len(signal), osr=osr, amplitude_dbfs=amplitude_dbfs + 0.0, bin=bin,
        order=order, output=output, fs=fs, veff=veff,
        steps=ideal.d[:, :2, 0], classic_steps=classic.d[:, :2, 0], classic_name=reference.name,
        overload_pct=100 * float(ideal.overload[0]),
        sndr_db=ideal_sndr, ideal_seconds=ideal_seconds, published_db=PUBLISHED_DB if paper else None,
        floor_db=noise_floor_db(order, stages[-1].bits, osr, amplitude_dbfs, dac_levels(coefficients)[-1]),
        sweep=[(gb_norm, gain, sr, sndr(swept_output[index], bin, osr))
               for index, (gb_norm, gain, sr) in enumerate(zip(opamps.gb_norm, opamps.gain_db, opamps.sr_vus))])


# largest step of the first integrator, in full scale
def largest_step(steps):
    return float(numpy.abs(steps[:, 0]).max())


HISTOGRAM_EDGES = tuple(round(0.1 * index, 1) for index in range(11))


def shares(steps):
    counts, _ = numpy.histogram(numpy.abs(steps[:, 0]), numpy.array(HISTOGRAM_EDGES + (numpy.inf,)))
    return 100 * counts / len(steps)


def histogram_table(result):
    low, classic = shares(result["steps"]), shares(result["classic_steps"])
    lines = [f"first integrator step |Cs/CI (input - DAC level)| at {result['amplitude_dbfs']:g} dBFS, "
             f"share of samples (%)",
             f"{'level (FS)':<14}{'low-distortion':>16}{'conventional':>16}"]
    for index, edge in enumerate(HISTOGRAM_EDGES):
        last = index == len(HISTOGRAM_EDGES) - 1
        label = f"{edge:.1f}+" if last else f"{edge:.1f}-{HISTOGRAM_EDGES[index + 1]:.1f}"
        lines.append(f"{label:<14}{low[index]:16.2f}{classic[index]:16.2f}")
    return "\n".join(lines)


def summary(result):
    largest = largest_step(result["steps"])
    step = SETTLE_STEP / FULL_SCALE_DIFF
    lines = [f"pattern = {result['pattern']}",
             f"osr = {result['osr']}",
             f"samples = {result['samples']}",
             f"tone_bin = {result['bin']}",
             f"amplitude_dbfs = {result['amplitude_dbfs']:g}",
             f"overload_pct = {result['overload_pct']:.3f}",
             f"largest_input_fs = {largest:.4f}",
             f"largest_input_vdiff = {largest * FULL_SCALE_DIFF:.4f}",
             f"classic_largest_input_fs = {largest_step(result['classic_steps']):.4f}",
             f"settle_step_fs = {step:.4f}",
             f"settle_step_margin_fs = {step - largest:.4f}",
             f"sndr_db = {result['sndr_db']:.2f}",
             f"floor_db = {result['floor_db']:.2f}"]
    if result["published_db"] is not None:
        lines.append(f"published_sndr_db = {result['published_db']:g}")
    return "\n".join(lines)


def sweep_table(result):
    lines = [f"SNDR against GB_norm, Veff = {1000 * result['veff']:g} mV in every integrator, "
             f"SR at fs = {result['fs'] / 1e6:g} MHz",
             f"{'GB_norm':<10}{'gain (dB)':>12}{'SR (V/us)':>12}{'SNDR (dB)':>12}"]
    for gb_norm, gain, sr, value in result["sweep"]:
        lines.append(f"{gb_norm:<10.2f}{gain:>12g}{sr:>12.1f}{value:>12.2f}")
    return "\n".join(lines)


def write_study(out_dir, result):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    names = ("summary.txt", "sweep.csv", "histogram.png", "spectrum.png", "sweep.png")
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=".stage-") as stage:
        stage = Path(stage)
        (stage / "summary.txt").write_text(summary(result) + "\n")
        with open(stage / "sweep.csv", "w") as handle:
            handle.write("gb_norm,gain_db,sr_vus,sndr_db\n")
            for gb_norm, gain, sr, value in result["sweep"]:
                handle.write(f"{gb_norm:g},{gain:g},{sr:.2f},{value:.3f}\n")

        # histogram of both first-stage integrators
        figure, axes = pyplot.subplots(1, 2, figsize=(9.6, 4.0), sharey=True)
        edges = numpy.linspace(-1, 1, 81)
        for column, plot in enumerate(axes):
            for inputs, label in ((result["steps"], "low-distortion"),
                                  (result["classic_steps"], result["classic_name"])):
                weights = numpy.full(len(inputs), 100 / len(inputs))
                plot.hist(inputs[:, column], edges, weights=weights, histtype="step", label=label)
            plot.axvline(-SETTLE_STEP / FULL_SCALE_DIFF, color="grey", linestyle=":", linewidth=1)
            plot.axvline(SETTLE_STEP / FULL_SCALE_DIFF, color="grey", linestyle=":", linewidth=1)
            plot.set_xlabel(f"step of integrator {column + 1} / full scale")
            plot.grid(True, linewidth=0.4)
        axes[0].set_ylabel("share of samples (%)")
        axes[0].legend(fontsize=8)
        figure.suptitle(f"First-stage integrator steps |Cs/CI (input - DAC level)| at "
                        f"{result['amplitude_dbfs']:g} dBFS (dotted: settle row step)")
        figure.tight_layout()
        figure.savefig(stage / "histogram.png", dpi=120)
        pyplot.close(figure)

        # output spectrum, a full-scale sine at 0 dB
        level = spectrum_dbfs(result["output"])
        frequency = numpy.arange(len(level)) / result["samples"]
        figure, plot = pyplot.subplots(figsize=(6.4, 4.4))
        plot.semilogx(frequency[1:], level[1:], linewidth=0.5)
        plot.axvline(1 / (2 * result["osr"]), color="grey", linestyle=":", linewidth=1)
        plot.set_xlabel("frequency / fs")
        plot.set_ylabel("power (dBFS, Hann window)")
        plot.set_ylim(-220, 10)
        published = "" if result["published_db"] is None else f" (published {result['published_db']:g} dB)"
        plot.set_title(f"{result['pattern']}, OSR {result['osr']}: SNDR {result['sndr_db']:.1f} dB{published}")
        plot.grid(True, linewidth=0.4)
        figure.tight_layout()
        figure.savefig(stage / "spectrum.png", dpi=120)
        pyplot.close(figure)

        # SNDR against GB_norm
        figure, plot = pyplot.subplots(figsize=(6.4, 4.4))
        for gain in sorted({gain for _, gain, _, _ in result["sweep"]}):
            curve = [(gb_norm, value) for gb_norm, other, _, value in result["sweep"] if other == gain]
            plot.plot(*zip(*curve), marker="o", label="ideal gain" if math.isinf(gain) else f"{gain:g} dB")
        plot.set_xlabel("GB_norm = GBW / fs")
        plot.set_ylabel("SNDR (dB)")
        plot.set_title(f"SNDR against GB_norm, Veff = {1000 * result['veff']:g} mV")
        plot.grid(True, linewidth=0.4)
        plot.legend()
        figure.tight_layout()
        figure.savefig(stage / "sweep.png", dpi=120)
        pyplot.close(figure)

        for name in names:
            os.replace(stage / name, out_dir / name)
    return [out_dir / name for name in names]
