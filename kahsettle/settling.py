# ------------------------------------------------------------------------------
# settling.py   settling model of the SC integrator
# ------------------------------------------------------------------------------

import csv
import math
import numbers
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq

LINEAR = "linear"
PARTIAL = "partial slewing"
OUT_OF_RANGE = "out of range"

# The solver widens its upper bracket by doubling, so a level far beyond any
# integrator still converges while a garbled input cannot loop for ever.
BRACKET_LOW = 1e-9
BRACKET_HIGH = 16.0
BRACKET_DOUBLINGS = 40


class SettlingError(ValueError):
    pass


def number(name, value):
    if value is None:
        raise SettlingError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SettlingError(f"{name} must be a number, got {value!r}")
    return float(value)


def level(name, value):
    value = number(name, value)
    if not math.isfinite(value):
        raise SettlingError(f"{name} must be a finite number, got {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if not math.isfinite(value) or value <= 0:
        raise SettlingError(f"{name} must be a positive finite number, got {value!r}")
    return value


def fraction(name, value):
    value = positive(name, value)
    if value >= 1:
        raise SettlingError(f"{name} must lie between 0 and 1, got {value!r}")
    return value


# ==============================================================================
# Loop figures, equations (1) to (5)
# ==============================================================================

def feedback_factor(cs, cgs, ci):
    cs, cgs, ci = positive("Cs", cs), positive("CGS", cgs), positive("CI", ci)
    return ci / (cs + cgs + ci)


def ceq_closed_loop(cs, cgs, ci, cl):
    cs, cgs, ci, cl = positive("Cs", cs), positive("CGS", cgs), positive("CI", ci), positive("CL", cl)
    return cs + cgs + (cs + cgs + ci) * cl / ci


def time_constant(ceq, gm):
    return positive("Ceq,cl", ceq) / positive("gm", gm)


def slew_rate(ibias, ceq):
    return positive("IBIAS", ibias) / positive("Ceq,cl", ceq)


def gain_bandwidth(tau):
    return 1 / (2 * math.pi * positive("tau", tau))


# Equation (4) defines Veff as 2 IBIAS/gm, which equals the overdrive only
# for a square-law device. The tables of a real OTA give it from SR and GBW.
# IBIAS is the current of one input device, the most that one side can slew
# with, provided that each folding source carries at least the tail current.
def effective_overdrive(ibias, gm):
    return 2 * positive("IBIAS", ibias) / positive("gm", gm)


def overdrive_from_rates(sr, gbw):
    return positive("SR", sr) / (math.pi * positive("GBW", gbw))


@dataclass(frozen=True)
class Integrator:
    cs: float
    ci: float
    cl: float
    cgs: float
    gm: float
    ibias: float
    fs: float

    def __post_init__(self):
        for name, label in (("cs", "Cs"), ("ci", "CI"), ("cl", "CL"), ("cgs", "CGS"),
                            ("gm", "gm"), ("ibias", "IBIAS"), ("fs", "fs")):
            object.__setattr__(self, name, positive(label, getattr(self, name)))

    @property
    def feedback(self):
        return feedback_factor(self.cs, self.cgs, self.ci)

    @property
    def ceq(self):
        return ceq_closed_loop(self.cs, self.cgs, self.ci, self.cl)

    @property
    def tau(self):
        return time_constant(self.ceq, self.gm)

    @property
    def sr(self):
        return slew_rate(self.ibias, self.ceq)

    @property
    def gbw(self):
        return gain_bandwidth(self.tau)

    @property
    def gb_norm(self):
        return self.gbw / self.fs

    @property
    def veff(self):
        return effective_overdrive(self.ibias, self.gm)

    def step(self, vs):
        return self.cs / self.ci * level("vs", vs)

    def regime(self, vs):
        return regime(self.gb_norm, self.step(vs), self.veff)

    def error(self, vs):
        return settling_error(self.gb_norm, self.step(vs), self.veff)


# ==============================================================================
# Settling regimes and errors, equations (7) to (13)
# ==============================================================================

# ------------------------------------------------------------------------------
# Equations, written once for scalars and arrays alike
# ------------------------------------------------------------------------------

REGIMES = (LINEAR, PARTIAL, OUT_OF_RANGE)


def _regime_code(gb_norm, step, veff):
    return numpy.where(veff >= 2 * step, 0,
                       numpy.where(veff > 2 * step / (1 + numpy.pi * gb_norm), 1, 2))


def _log_linear(gb_norm):
    return -numpy.pi * gb_norm


def _log_slewing(gb_norm, step, veff):
    return numpy.log(veff / (2 * step)) - numpy.pi * gb_norm - 1 + 2 * step / veff


def _log_full_slewing(gb_norm, step, veff):
    return numpy.log1p(-numpy.pi * gb_norm * veff / (2 * step))


# ------------------------------------------------------------------------------
# Scalar form
# ------------------------------------------------------------------------------

# vnorm is the output step Cs/CI vs of the half circuit.
def regime(gb_norm, vnorm, veff):
    gb_norm, veff = positive("GB_norm", gb_norm), positive("Veff", veff)
    step = abs(level("Vnorm", vnorm))
    return REGIMES[int(_regime_code(gb_norm, step, veff))]


# The errors are formed as logarithms, so the solver never takes the
# logarithm of an error that has underflowed to zero.
def log_linear_error(gb_norm):
    return float(_log_linear(positive("GB_norm", gb_norm)))


def log_slewing_error(gb_norm, vnorm, veff):
    gb_norm, veff = positive("GB_norm", gb_norm), positive("Veff", veff)
    step = abs(level("Vnorm", vnorm))
    if step == 0:
        raise SettlingError("Vnorm must not be zero for the partial-slewing error")
    return float(_log_slewing(gb_norm, step, veff))


# Beyond the window of equation (11) the output slews for the whole phase, so
# the error is the part of the step that the slew rate leaves unreached. It
# meets equation (13) at the window's edge and keeps the solver continuous.
def log_full_slewing_error(gb_norm, vnorm, veff):
    gb_norm, veff = positive("GB_norm", gb_norm), positive("Veff", veff)
    step = abs(level("Vnorm", vnorm))
    if step == 0:
        raise SettlingError("Vnorm must not be zero for the slewing error")
    if math.pi * gb_norm * veff / (2 * step) >= 1:
        raise SettlingError(f"a step of {step:g} V is slewed through within the phase, so full slewing does not apply")
    return float(_log_full_slewing(gb_norm, step, veff))


def log_settling_error(gb_norm, vnorm, veff):
    kind = regime(gb_norm, vnorm, veff)
    if kind == LINEAR:
        return log_linear_error(gb_norm)
    if kind == PARTIAL:
        return log_slewing_error(gb_norm, vnorm, veff)
    return log_full_slewing_error(gb_norm, vnorm, veff)


def linear_error(gb_norm):
    return math.exp(log_linear_error(gb_norm))


def slewing_error(gb_norm, vnorm, veff):
    return math.exp(log_slewing_error(gb_norm, vnorm, veff))


def full_slewing_error(gb_norm, vnorm, veff):
    return math.exp(log_full_slewing_error(gb_norm, vnorm, veff))


def settling_error(gb_norm, vnorm, veff):
    return math.exp(log_settling_error(gb_norm, vnorm, veff))


def required_gb_norm(error, vnorm, veff):
    error = fraction("error", error)
    veff = positive("Veff", veff)
    vnorm = level("Vnorm", vnorm)
    target = math.log(error)

    def excess(gb_norm):
        return log_settling_error(gb_norm, vnorm, veff) - target

    high = BRACKET_HIGH
    for _ in range(BRACKET_DOUBLINGS):
        if excess(high) < 0:
            break
        high *= 2
    else:
        raise SettlingError(f"no GB_norm up to {high:g} settles Vnorm = {vnorm!r} V to {error!r}")
    if excess(BRACKET_LOW) <= 0:
        raise SettlingError(f"the error {error!r} is met at GB_norm = {BRACKET_LOW:g} already")

    root, result = brentq(excess, BRACKET_LOW, high, xtol=1e-12, rtol=1e-12, maxiter=200,
                          full_output=True, disp=False)
    if not result.converged:
        raise SettlingError(f"GB_norm for Vnorm = {vnorm!r} V and error {error!r} did not converge "
                            f"({result.flag})")
    return root


# ------------------------------------------------------------------------------
# Array form
# ------------------------------------------------------------------------------

def finite_array(name, values, low=None, infinite=False):
    if values is None:
        raise SettlingError(f"{name} is missing")
    array = numpy.asarray(values)
    if array.dtype.kind not in "iuf":
        raise SettlingError(f"{name} must be numbers, got {values!r}")
    values = array.astype(float)
    bounded = numpy.isfinite(values) | (infinite & (values == numpy.inf))
    if not numpy.all(bounded):
        raise SettlingError(f"{name} must be finite numbers")
    if low is not None and not numpy.all(values > low):
        raise SettlingError(f"{name} must be greater than {low:g}")
    return values


# One settling error per element, for the batches of the behavioural
# modulator. A zero step takes the linear error, which it meets at the limit.
def settling_errors(gb_norm, vnorm, veff):
    gb_norm = finite_array("GB_norm", gb_norm, low=0)
    veff = finite_array("Veff", veff, low=0)
    return step_errors(gb_norm, numpy.abs(finite_array("Vnorm", vnorm)), veff)


# The same without the input checks, for a time loop whose GB_norm and Veff
# were checked once before it; step is |Vnorm|.
def step_errors(gb_norm, step, veff):
    code = _regime_code(gb_norm, step, veff)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        log_error = numpy.where(code == 0, _log_linear(gb_norm),
                                numpy.where(code == 1, _log_slewing(gb_norm, step, veff),
                                            _log_full_slewing(gb_norm, step, veff)))
    return numpy.exp(log_error)


# ==============================================================================
# Finite DC gain
# ==============================================================================

# Charge balance at the summing node of a delaying SC integrator whose OTA
# has DC gain A and feedback factor beta: the output goes to
# pole * previous + scale * (Cs/CI) * input, where Cs/CI counts every
# sampling branch. An infinite gain gives the ideal integrator.
def finite_gain(gain, ratio, feedback):
    gain = finite_array("DC gain", gain, low=0, infinite=True)
    ratio = finite_array("Cs/CI", ratio, low=0)
    feedback = finite_array("feedback factor", feedback, low=0)
    if not numpy.all(feedback < 1):
        raise SettlingError("feedback factor must lie between 0 and 1")
    scale = 1 / (1 + 1 / (gain * feedback))
    pole = 1 - scale * ratio / gain
    return pole, scale


# ==============================================================================
# GB_norm study
# ==============================================================================

STUDY_ERRORS = (0.0005, 0.001, 0.005)
STUDY_VEFF = 0.2
STUDY_LEVELS = tuple(round(0.01 * index, 2) for index in range(101))
TABLE_LEVELS = (0.0, 0.2, 0.4, 0.5, 0.6, 0.8, 1.0)

# The full scale is the peak of one side at the modulator's 1.0 Vpp
# differential, because the model works on the half circuit.
FULL_SCALE = 0.25


def check_monotone(levels, values, label="GB_norm"):
    if len(levels) != len(values):
        raise SettlingError(f"{len(levels)} levels against {len(values)} values of {label}")
    pairs = sorted(zip(levels, values))
    for (low_level, low_value), (high_level, high_value) in zip(pairs, pairs[1:]):
        if high_value < low_value:
            raise SettlingError(f"{label} falls from {low_value:.6g} at level {low_level:g} "
                                f"to {high_value:.6g} at level {high_level:g}")


def study(errors=STUDY_ERRORS, veff=STUDY_VEFF, full_scale=FULL_SCALE, levels=STUDY_LEVELS):
    veff, full_scale = positive("Veff", veff), positive("full scale", full_scale)
    levels = [level("level", relative) for relative in levels]
    if min(levels) < 0:
        raise SettlingError(f"level must not be negative, got {min(levels)!r}")
    rows = []
    for error in errors:
        curve = [required_gb_norm(error, relative * full_scale, veff) for relative in levels]
        check_monotone(levels, curve, f"GB_norm at {100 * error:g} %")
        rows += [(relative, 100 * error, value) for relative, value in zip(levels, curve)]
    return rows


def linear_limit(veff, full_scale):
    return veff / (2 * full_scale)


def table(rows, veff, full_scale):
    errors = sorted({error for _, error, _ in rows})
    lookup = {(relative, error): value for relative, error, value in rows}
    lines = [f"required GB_norm, Veff = {1000 * veff:g} mV, full scale {full_scale:g} V per side, "
             f"linear up to level {linear_limit(veff, full_scale):.3g}",
             f"{'level':<10}" + "".join(f"{error:>9g} %" for error in errors)]
    for relative in TABLE_LEVELS:
        if all((relative, error) in lookup for error in errors):
            lines.append(f"{relative:<10.2f}" + "".join(f"{lookup[relative, error]:11.3f}" for error in errors))
    lines.append(f"{'ln(1/e)/pi':<10}" + "".join(f"{math.log(100 / error) / math.pi:11.3f}" for error in errors))
    return "\n".join(lines)


def write_study(out_dir, rows, veff, full_scale):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=".stage-") as stage:
        stage = Path(stage)
        with open(stage / "gbnorm.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["level", "error_pct", "gb_norm"])
            for relative, error, value in rows:
                writer.writerow([f"{relative:g}", f"{error:g}", f"{value:.6f}"])

        figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
        for error in sorted({error for _, error, _ in rows}):
            curve = [(relative, value) for relative, other, value in rows if other == error]
            axes.plot(*zip(*curve), label=f"{error:g} %")
        axes.axvline(linear_limit(veff, full_scale), color="grey", linestyle=":", linewidth=1)
        axes.set_xlabel(f"relative integrator input level |Cs/CI vs| / {full_scale:g} V")
        axes.set_ylabel("required GB_norm = GBW / fs")
        axes.set_title(f"Required GB_norm, Veff = {1000 * veff:g} mV")
        axes.set_xlim(0, max(relative for relative, _, _ in rows))
        axes.grid(True, linewidth=0.4)
        axes.legend(title="settling error")
        figure.tight_layout()
        figure.savefig(stage / "gbnorm.png", dpi=120)
        pyplot.close(figure)

        for name in ("gbnorm.csv", "gbnorm.png"):
            os.replace(stage / name, out_dir / name)
