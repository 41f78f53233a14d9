# ------------------------------------------------------------------------------
# search.py   sizing search of the OTA and its switches
# ------------------------------------------------------------------------------

import functools
import math
import multiprocessing
import os
import tomllib
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import optuna

from . import gmid, ota, switch_tables


class SearchError(ValueError):
    pass


# ==============================================================================
# Configuration
# ==============================================================================

SEED   = 1
TRIALS = 400
PRIOR_WEIGHT = 0.3

# Rows of the specification with the margin the search keeps at every point
MARGINS = {
    "gain_db":      ("min", 63.0),
    "ugf_mhz":      ("min", 115.0),
    "cm_loop_db":   ("min", 33.0),
    "cm_pm_deg":    ("min", 50.0),
    "settle_pct":   ("max", 0.35),
    "swing_vpp":    ("min", 1.1),
    "headroom_mv":  ("min", 1e3 * ota.SATURATION_MARGIN),
    "vcmi_low_mv":  ("min", 50.0),
    "vcmi_high_mv": ("min", 50.0),
    "r_s2s4_ohm":   ("max", 300.0),
    "tau_s1s3_ns":  ("max", 1.2),
}

# The folding-branch current may fall by this many sigma and still meet the
# rows themselves, checked at the yield corner
BRANCH_SIGMAS = 4.0
BRANCH_POINT  = ("ss_125c", 1.62)
BRANCH_ROWS   = {"ugf_mhz": ("min", 100.0), "settle_pct": ("max", 0.5)}

# Every table corner at 1.62 V, and the hot and typical ones at 1.8 V, where
# the supply current and the low edge of the input range are worst. In a
# search over all ten points the cold corners at 1.8 V came near no margin,
# and leaving them out keeps 400 trials inside two minutes on two cores. The
# first two points set gain, crossover, settling and swing, so a trial that
# misses there goes no further.
FIRST_POINTS = (("ss_125c", 1.62), ("ff_125c", 1.62))
LATER_POINTS = (("ss_m40c", 1.62), ("ff_m40c", 1.62), ("tt_27c", 1.62), ("ss_125c", 1.8), ("ff_125c", 1.8),
                ("tt_27c", 1.8))
POINTS = FIRST_POINTS + LATER_POINTS

# The swing is taken below this supply only, because more supply only widens it
SWING_SUPPLY = 1.7

# Unit densities are read from the typical tables at these terminal voltages
DENSITY_CORNER = "tt_27c"
DENSITY_BIAS = {
    "pair":         (0.9, 0.4),
    "tail_cascode": (0.25, 0.2),
    "pcascode":     (0.8, 0.3),
    "ncascode":     (0.55, 0.2),
    "sink":         (0.2, 0.0),
}

WIDTH = 2.0
DIODE_LENGTH = 2.0
PAIR_STEP = 4

# Fixed parts of the sizing
CONDITIONS = {"iref_ua": 10, "cs_pf": 0.5, "ci_pf": 0.5, "cl_pf": 0.5, "fs_mhz": 50, "vstep_v": 0.2}
CMFB = {"cc_ff": 100, "cr_ff": 50}
REPLICA_SCALE = 4
BOOST = 0.95

# Cc is two units of 50.0 fF and Cr one, by the MIM model of [caps.calculation].
# The CMFB gates take the shortest LVT lengths the models hold (0.15 um NMOS,
# 0.35 um PMOS). With 1/0.5 um gates the held DAC step of the schematic at
# ss 1.62 V 125 C took tau 1.092 ns, against 1.000 ns with ideal capacitors
# in place of the CMFB, and 1.053 ns with these gates.
CMFB_TEXT = '''cap_unit      = { device = "sky130_fd_pr__cap_mim_m3_1", unit_w_um = 4.85, unit_l_um = 4.85 }
cc_units      = 2
cr_units      = 1
switch_n      = { device = "nfet_01v8_lvt", w_finger_um = 1, l_um = 0.15, fingers = 2 }
switch_p      = { device = "pfet_01v8_lvt", w_finger_um = 1, l_um = 0.35, fingers = 2 }
dummy_n       = { device = "nfet_01v8_lvt", w_finger_um = 1, l_um = 0.15, fingers = 1 }
dummy_p       = { device = "pfet_01v8_lvt", w_finger_um = 1, l_um = 0.35, fingers = 1 }
'''

BOOTSTRAP_TEXT = '''[bootstrap]
nmos = { device = "nfet_01v8", w_finger_um = 1, l_um = 0.15 }
pmos = { device = "pfet_01v8", w_finger_um = 1, l_um = 0.15 }
cap  = { device = "nfet_01v8", w_finger_um = 4, l_um = 2 }
s1   = { cap = 13, mc = 2, mp = 3, my = 1, mb = 2, mi = 1, mxn = 1, mxp = 1, mg1 = 1, mg2 = 1, mg3 = 3 }
s2   = { cap = 26, mc = 4, mp = 8, my = 1, mb = 6, mi = 3, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 4 }
s3   = { cap = 22, mc = 4, mp = 8, my = 1, mb = 6, mi = 3, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 4 }
s4   = { cap = 17, mc = 4, mp = 6, my = 1, mb = 4, mi = 2, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 3 }
'''

CAPS_TEXT = '''[caps]
device         = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um      = 7.76
unit_l_um      = 7.76
units          = 4
value_ff       = 500.6

[caps.calculation]
model      = "C = 2.0 fF/um2 x (w + 0.15 um) x (l + 0.15 um), the kit's typical MIM model"
unit_ff    = 125.14
units      = "4 units per capacitor, so Cs+, Cs-, CI+ and CI- are 500.6 fF each against 0.5 pF"
'''


# ==============================================================================
# Variables
# ==============================================================================

@dataclass(frozen=True)
class Choice:
    values: tuple


@dataclass(frozen=True)
class Span:
    low: float
    high: float
    step: float


@dataclass(frozen=True)
class Count:
    low: int
    high: int


MIRROR_LENGTHS = (0.5, 1.0, 1.5, 2.0)
CASCODE_LENGTHS = (0.25, 0.35, 0.5, 0.75, 1.0)

VARIABLES = {
    "reference_fingers":     Count(1, 4),
    "l_nmirror_um":          Choice(MIRROR_LENGTHS),
    "l_pmirror_um":          Choice(MIRROR_LENGTHS),
    "tail_ua":               Span(120.0, 400.0, 2.0),
    "pbias_ua":              Span(5.0, 40.0, 1.0),
    "pbias_fingers":         Count(1, 16),
    "branch_ua":             Span(20.0, 160.0, 2.0),
    "l_pair_um":             Choice((0.15, 0.18, 0.25, 0.35, 0.5)),
    "gm_id_pair":            Span(8.0, 22.0, 0.25),
    "l_tail_cascode_um":     Choice(CASCODE_LENGTHS),
    "gm_id_tail_cascode":    Span(6.0, 20.0, 0.25),
    "l_pcascode_um":         Choice(CASCODE_LENGTHS),
    "gm_id_pcascode":        Span(6.0, 18.0, 0.25),
    "l_ncascode_um":         Choice(CASCODE_LENGTHS),
    "gm_id_ncascode":        Span(6.0, 18.0, 0.25),
    "l_sink_um":             Choice(MIRROR_LENGTHS),
    "gm_id_sink":            Span(4.0, 16.0, 0.25),
    "pcbias_ua":             Span(2.0, 20.0, 0.5),
    "pcbias_fingers":        Count(1, 4),
    "ncbias_ua":             Span(4.0, 40.0, 1.0),
    "ncbias_fingers":        Count(1, 4),
    "tcbias_ua":             Span(4.0, 40.0, 1.0),
    "tcbias_fingers":        Count(1, 4),
    "vcm_v":                 Span(0.65, 0.85, 0.01),
    "vcmi_v":                Span(1.00, 1.40, 0.01),
    "s1_fingers":            Count(1, 8),
    "s2_fingers":            Count(1, 8),
    "s3_fingers":            Count(1, 8),
    "s4_fingers":            Count(1, 8),
}

# The hand sizing in these variables, tried first so that the search starts
# from a point that meets every row. Its pair runs at gm/ID 18.5, because at
# 17.5 the crossover fell to 114 MHz at ss, 1.62 V, 125 C once Cr loaded the
# outputs.
START = {
    "reference_fingers": 2, "l_nmirror_um": 0.5, "l_pmirror_um": 0.5, "tail_ua": 240.0, "pbias_ua": 10.0,
    "pbias_fingers": 4, "branch_ua": 80.0, "l_pair_um": 0.25, "gm_id_pair": 18.5,
    "l_tail_cascode_um": 0.5, "gm_id_tail_cascode": 15.75, "l_pcascode_um": 0.5, "gm_id_pcascode": 12.75,
    "l_ncascode_um": 0.5, "gm_id_ncascode": 14.75, "l_sink_um": 1.0, "gm_id_sink": 13.75,
    "pcbias_ua": 5.0, "pcbias_fingers": 1, "ncbias_ua": 17.0, "ncbias_fingers": 1, "tcbias_ua": 17.0,
    "tcbias_fingers": 1, "vcm_v": 0.75,
    "vcmi_v": 1.30, "s1_fingers": 2, "s2_fingers": 3, "s3_fingers": 4, "s4_fingers": 4,
}


def suggest(trial):
    values = {}
    for name, variable in VARIABLES.items():
        if isinstance(variable, Choice):
            values[name] = trial.suggest_categorical(name, variable.values)
        elif isinstance(variable, Count):
            values[name] = trial.suggest_int(name, variable.low, variable.high)
        else:
            values[name] = trial.suggest_float(name, variable.low, variable.high, step=variable.step)
    return values


# ==============================================================================
# Variables to a sizing
# ==============================================================================

@functools.lru_cache(maxsize=None)
def density(tables_dir, device_name, name, l, gm_id):
    """Drain current of one finger at a gm/ID, from the typical table."""
    path = Path(tables_dir) / f"{gmid.table_name(device_name, DENSITY_CORNER, WIDTH)}.npz"
    table = ota.cached(path, lambda: gmid.load(tables_dir, device_name, DENSITY_CORNER, WIDTH))
    vds, vsb = DENSITY_BIAS[name]
    try:
        return table.from_gm_id(gm_id, l, vds, vsb)["id"]
    except gmid.GmidError as error:
        raise ota.OtaError(f"group {name}: {error}") from None


def fingers(total, unit, step=1):
    """Finger count nearest to a current, held to a multiple of step."""
    return max(step, step * round(total / unit / step))


def group(name, device_name, l, count):
    return ota.Group(name, device_name, WIDTH, float(l), int(count))


def sizing_of(values, tables_dir):
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    iref = CONDITIONS["iref_ua"] * 1e-6
    n_unit = iref / values["reference_fingers"]
    tail = values["tail_ua"] * 1e-6
    branch = values["branch_ua"] * 1e-6
    pbias = values["pbias_ua"] * 1e-6
    pbias_sink_fingers = fingers(pbias, n_unit)
    p_unit = n_unit * pbias_sink_fingers / values["pbias_fingers"]
    l_n, l_p = values["l_nmirror_um"], values["l_pmirror_um"]

    def by_density(name, device_name, total, step=1):
        l = values[f"l_{name}_um"]
        return group(name, device_name, l,
                     fingers(total, density(tables_dir, device_name, name, l, values[f"gm_id_{name}"]), step))

    # Every group that the replica copies is a whole multiple of its replica
    # count, so the replica runs at the same current density as the branch
    # and its refresh level carries no ratio error.
    step = {name: share * REPLICA_SCALE for name, share in ota.REPLICA_SHARES.items()}
    groups = {
        "pair":         by_density("pair", nfet, tail / 2, PAIR_STEP),
        "tail":         group("tail", nfet, l_n, fingers(tail, n_unit, step["tail"])),
        "tail_cascode": by_density("tail_cascode", nfet, tail, step["tail_cascode"]),
        "psource":      group("psource", pfet, l_p, fingers(tail / 2 + branch, p_unit, step["psource"])),
        "pcascode":     by_density("pcascode", pfet, branch, step["pcascode"]),
        "ncascode":     by_density("ncascode", nfet, branch, step["ncascode"]),
        "sink":         by_density("sink", nfet, branch, step["sink"]),
    }
    replica = {name: replace(groups[name], name=f"replica.{name}", fingers=groups[name].fingers // step[name])
               for name in ota.REPLICA_SHARES}
    bias = {
        "reference":     group("reference", nfet, l_n, values["reference_fingers"]),
        "pbias_sink":    group("pbias_sink", nfet, l_n, pbias_sink_fingers),
        "pbias":         group("pbias", pfet, l_p, values["pbias_fingers"]),
        "pcbias_sink":   group("pcbias_sink", nfet, l_n, fingers(values["pcbias_ua"] * 1e-6, n_unit)),
        "pcbias":        group("pcbias", pfet, DIODE_LENGTH, values["pcbias_fingers"]),
        "ncbias_source": group("ncbias_source", pfet, l_p, fingers(values["ncbias_ua"] * 1e-6, p_unit)),
        "ncbias":        group("ncbias", nfet, DIODE_LENGTH, values["ncbias_fingers"]),
        "tcbias_source": group("tcbias_source", pfet, l_p, fingers(values["tcbias_ua"] * 1e-6, p_unit)),
        "tcbias":        group("tcbias", nfet, DIODE_LENGTH, values["tcbias_fingers"]),
    }
    return ota.Sizing(
        groups=groups, bias=bias, vcm=values["vcm_v"], vcmi=values["vcmi_v"], iref=iref,
        cs=CONDITIONS["cs_pf"] * 1e-12, ci=CONDITIONS["ci_pf"] * 1e-12, cl=CONDITIONS["cl_pf"] * 1e-12,
        fs=CONDITIONS["fs_mhz"] * 1e6, vstep=CONDITIONS["vstep_v"], cc=CMFB["cc_ff"] * 1e-15,
        cr=CMFB["cr_ff"] * 1e-15, replica_scale=REPLICA_SCALE, replica=replica,
        switches={name: values[f"{name}_fingers"] for name in ("s1", "s2", "s3", "s4")}, boost=BOOST)


# ==============================================================================
# Figures at one point
# ==============================================================================

def measured(figures, sizing, result):
    """The figures that the margins hold, taken from one prediction."""
    headroom = min(point.headroom for point in result["points"].values())
    swing = {"swing_vpp": figures["swing_vpp"]} if "swing_vpp" in figures else {}
    return swing | {
        "gain_db":      figures["gain_db"],
        "ugf_mhz":      figures["ugf_mhz"],
        "cm_loop_db":   figures["cm_loop_db"],
        "cm_pm_deg":    figures["cm_pm_deg"],
        "settle_pct":   figures["settle_pct"],
        "headroom_mv":  1e3 * headroom,
        "vcmi_low_mv":  1e3 * (sizing.vcmi - figures["icmr_low_v"]),
        "vcmi_high_mv": 1e3 * (figures["icmr_high_v"] - sizing.vcmi),
        "r_s2s4_ohm":   figures["r_s2s4_worst_ohm"],
        "tau_s1s3_ns":  1e9 * figures["r_s1s3_worst_ohm"] * sizing.cs,
        "idd_ma":       figures["idd_ma"],
        "source_ua":    figures["source_ua"],
        "branch_ua":    figures["branch_ua"],
        "sigma_branch_ua": figures["sigma_branch_ua"],
    }


def shortfall(sizing, figures):
    """The sizing with its folding-branch current BRANCH_SIGMAS sigma low."""
    source = figures["source_ua"]
    scale = (source - BRANCH_SIGMAS * figures["sigma_branch_ua"]) / source
    if scale <= 0:
        raise ota.OtaError("the folding-branch sigma exceeds the source current")
    groups = dict(sizing.groups)
    groups["psource"] = replace(groups["psource"], fingers=groups["psource"].fingers * scale)
    return replace(sizing, groups=groups)


def evaluate(job):
    """Figures of one sizing at one point, or the error that stopped the model."""
    sizing, corner_name, vdd, tables_dir = job
    try:
        result = ota.predict(sizing, corner_name, vdd, tables_dir, with_swing=vdd < SWING_SUPPLY)
    except (ota.OtaError, gmid.GmidError) as error:
        return None, str(error)
    return measured(result["figures"], sizing, result), None


def violation(value, sense, bound):
    scale = abs(bound) if bound else 1.0
    return (bound - value) / scale if sense == "min" else (value - bound) / scale


# ==============================================================================
# Trial
# ==============================================================================

@dataclass
class Outcome:
    idd_ma: float
    constraints: dict
    figures: dict
    error: str = ""


FAILED = 10.0


def failed(error):
    names = [*MARGINS, *(f"branch_{name}" for name in BRANCH_ROWS)]
    return Outcome(math.inf, {name: FAILED for name in names}, {}, error)


def judge(sizing, tables_dir, run):
    """Constraints of a sizing over the points, stopping after the first two where they miss."""
    figures = {}

    def stage(jobs, kinds):
        for (_, corner_name, vdd, _), kind, (values, error) in zip(jobs, kinds, run(jobs)):
            if error:
                return f"{corner_name} {vdd:g} V: {error}"
            figures[(corner_name, vdd, kind)] = values
        return ""

    error = stage([(sizing, *point, tables_dir) for point in FIRST_POINTS], [""] * len(FIRST_POINTS))
    if error:
        return failed(error)
    constraints = worst_violations(figures)
    if any(value > 0 for value in constraints.values()):
        return Outcome(max(values["idd_ma"] for values in figures.values()), constraints, figures)

    jobs = [(sizing, *point, tables_dir) for point in LATER_POINTS]
    try:
        jobs.append((shortfall(sizing, figures[(*BRANCH_POINT, "")]), *BRANCH_POINT, tables_dir))
    except ota.OtaError as error:
        return failed(str(error))
    error = stage(jobs, [""] * len(LATER_POINTS) + ["branch"])
    if error:
        return failed(error)
    return Outcome(max(values["idd_ma"] for key, values in figures.items() if not key[2]),
                   worst_violations(figures), figures)


def worst_violations(figures):
    constraints = {}
    for name, (sense, bound) in MARGINS.items():
        values = [point[name] for key, point in figures.items() if not key[2] and name in point]
        if not values:
            raise SearchError(f"no point gives {name}")
        constraints[name] = max(violation(value, sense, bound) for value in values)
    for name, (sense, bound) in BRANCH_ROWS.items():
        values = [point[name] for key, point in figures.items() if key[2]]
        constraints[f"branch_{name}"] = max(violation(value, sense, bound) for value in values) \
            if values else 0.0
    return constraints


def worst(figures, name, sense):
    """Point of the worst figure; sense 'min' picks the least value, 'max' the greatest."""
    if not figures:
        raise SearchError("no point figures to pick from")
    if sense not in ("min", "max"):
        raise SearchError(f"sense must be min or max, got {sense!r}")
    results = {key: {"figures": figures[key]} for key in sorted(figures)}
    return ota.worst(results, name, "low" if sense == "min" else "high")


# ==============================================================================
# Study
# ==============================================================================

@dataclass
class Result:
    values: dict
    sizing: ota.Sizing
    outcome: Outcome
    trial: int
    feasible: int
    fault: dict


def runner(jobs):
    if jobs <= 1:
        return lambda batch: [evaluate(job) for job in batch], None
    pool = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork"))
    return lambda batch: list(pool.map(evaluate, batch)), pool


def search(trials=TRIALS, seed=SEED, tables_dir="build/gmid", jobs=1, report=None):
    if not isinstance(trials, int) or trials < 1:
        raise SearchError(f"the trial count must be a whole number of at least 1, got {trials!r}")
    if not isinstance(seed, int):
        raise SearchError(f"the seed must be a whole number, got {seed!r}")
    for corner_name, vdd in POINTS:
        ota.Corner(corner_name, vdd, tables_dir, sizing_of(START, tables_dir))
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    run, pool = runner(jobs)
    outcomes = {}

    def objective(trial):
        values = suggest(trial)
        try:
            sizing = sizing_of(values, tables_dir)
        except ota.OtaError as error:
            outcome = failed(str(error))
        else:
            outcome = judge(sizing, tables_dir, run)
        outcomes[trial.number] = (values, outcome)
        for name in sorted(outcome.constraints):
            trial.set_constraint(name, outcome.constraints[name])
        if report:
            report(trial.number, outcome)
        return outcome.idd_ma if math.isfinite(outcome.idd_ma) else 1e3

    # Random trials almost never meet every margin in this many variables, so
    # the sampler starts from the hand sizing at once and leans on its kernels
    # more than on the uniform prior. Optuna marks prior_weight as deprecated
    # and keeps it until version 6; pyproject.toml pins the version, because
    # the sampler decides the file.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", FutureWarning)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=1,
                                             prior_weight=PRIOR_WEIGHT)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(START)
    try:
        study.optimize(objective, n_trials=trials)
    finally:
        if pool:
            pool.shutdown()

    feasible = [number for number, (_, outcome) in outcomes.items()
                if all(value <= 0 for value in outcome.constraints.values())]
    if not feasible:
        raise SearchError(nearest_message(outcomes, trials))
    best = min(feasible, key=lambda number: (outcomes[number][1].idd_ma, number))
    values, outcome = outcomes[best]
    sizing = sizing_of(values, tables_dir)
    return Result(values, sizing, outcome, best, len(feasible), fault_figures(sizing, tables_dir))


def nearest_message(outcomes, trials):
    """Names the constraint nearest to being met in the trial nearest to feasible."""
    def total(item):
        number, (_, outcome) = item
        return (sum(max(value, 0.0) for value in outcome.constraints.values()), number)

    number, (_, outcome) = min(outcomes.items(), key=total)
    missed = sorted((value, name) for name, value in outcome.constraints.items() if value > 0)
    nearest_value, nearest = missed[0]
    lines = [f"no trial of {trials} met every constraint; the nearest to being met is {nearest} "
             f"(short by {100 * nearest_value:.1f} % of its bound in trial {number})"]
    lines += [f"  trial {number} misses {name} by {100 * value:.1f} %" for value, name in missed]
    if outcome.error:
        lines.append(f"  trial {number} stopped: {outcome.error}")
    return "\n".join(lines)


# ==============================================================================
# Planted fault
# ==============================================================================

def fault_figures(sizing, tables_dir):
    """Figures of the input pair with half its width, at the worst point of each row."""
    groups = dict(sizing.groups)
    pair = groups["pair"]
    if pair.fingers % 2:
        raise SearchError(f"the pair has {pair.fingers} fingers, so its width cannot be halved in whole fingers")
    groups["pair"] = replace(pair, fingers=pair.fingers // 2)
    halved = replace(sizing, groups=groups)
    figures = {}
    for corner_name, vdd in POINTS:
        result = ota.predict(halved, corner_name, vdd, tables_dir)
        figures[(corner_name, vdd)] = measured(result["figures"], halved, result)
    rows = {"gain_db": "min", "ugf_mhz": "min", "settle_pct": "max"}
    return {name: worst(figures, name, sense) for name, sense in rows.items()} | {"fingers": pair.fingers // 2}


# ==============================================================================
# Writing design/ota.toml
# ==============================================================================

def point_name(corner_name, vdd, kind=""):
    return f"{corner_name}_{vdd:.2f}".replace(".", "v") + (f"_{kind}" if kind else "")


def number(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{float(value):.6g}"


def group_line(group, width=14, key=None):
    return (f'{key or group.name:<{width}}= {{ device = "{group.device}", w_finger_um = {number(group.w)}, '
            f"l_um = {number(group.l)}, fingers = {group.fingers} }}")


def render(result, seed, trials, command):
    sizing, outcome = result.sizing, result.outcome
    switch = switch_tables.SWITCHES["boot"]
    lines = [
        "# " + "-" * 78,
        "# ota.toml   sizing of the integrator OTA and its switches",
        "# " + "-" * 78,
        "# Generated by kahsettle search (kahsettle/search.py); rerun the command below",
        "# rather than editing, and record any hand change under [adjustments].",
        "",
        "[source]",
        'made_by = "kahsettle search"',
        f'command = "{command}"',
        f"seed    = {seed}",
        f"trials  = {trials}",
        f"feasible_trials = {result.feasible}",
        f"chosen_trial    = {result.trial}",
        'tables  = "kahsettle gmid (build/gmid)"',
        'method  = "Optuna TPE, multivariate, least worst-point idd under the margins of [margins]"',
        "",
        "# " + "=" * 78,
        "# Conditions",
        "# " + "=" * 78,
        "",
        "[conditions]",
        f"vcm_v   = {number(sizing.vcm)}",
        f"vcmi_v  = {number(sizing.vcmi)}",
    ]
    lines += [f"{key:<7s} = {number(value)}" for key, value in CONDITIONS.items()]
    lines += ["", "# " + "=" * 78, "# OTA groups, fingers per side for the output branch", "# " + "=" * 78, ""]
    for name in ota.GROUPS:
        group = sizing.groups[name]
        lines += [f"[{name}]", f'device      = "{group.device}"', f"w_finger_um = {number(group.w)}",
                  f"l_um        = {number(group.l)}", f"fingers     = {group.fingers}", ""]
    lines += ["# " + "=" * 78, "# Bias network from the 10 uA reference", "# " + "=" * 78, "", "[bias]"]
    lines += [group_line(sizing.bias[name]) for name in ota.BIAS_GROUPS]
    lines += ["", "# " + "=" * 78, "# CMFB, its replica, switches and bootstraps", "# " + "=" * 78, "", "[cmfb]",
              f"cc_ff         = {number(CMFB['cc_ff'])}", f"cr_ff         = {number(CMFB['cr_ff'])}",
              f"replica_scale = {sizing.replica_scale}", CMFB_TEXT.rstrip(), "", "[replica]"]
    lines += [group_line(sizing.replica[name], 13, name) for name in ota.REPLICA_SHARES]
    lines += ["", "[switches]", f"boost = {number(sizing.boost)}"]
    lines += [f'{name}    = {{ device = "{switch.device}", w_finger_um = {number(switch.w)}, '
              f"l_um = {number(switch.l)}, fingers = {count} }}" for name, count in sizing.switches.items()]
    lines += ["", BOOTSTRAP_TEXT.rstrip()]
    lines += ["", "# " + "=" * 78, "# Capacitor array", "# " + "=" * 78, "", CAPS_TEXT.rstrip()]
    lines += ["", "# " + "=" * 78, "# Search", "# " + "=" * 78, "", "[margins]"]
    lines += [f'{name:<13s} = {{ {sense} = {number(bound)} }}' for name, (sense, bound) in MARGINS.items()]
    lines += [f'branch_{name:<6s} = {{ {sense} = {number(bound)}, sigmas = {number(BRANCH_SIGMAS)} }}'
              for name, (sense, bound) in BRANCH_ROWS.items()]
    lines += ["", "[variables]"]
    lines += [f"{name:<21s} = {number(value)}" for name, value in result.values.items()]
    lines += ["", "# " + "=" * 78, "# Predicted figures at the table points", "# " + "=" * 78]
    for key, values in outcome.figures.items():
        lines += ["", f"[predicted.{point_name(*key)}]"]
        lines += [f"{name:<17s} = {number(value)}" for name, value in values.items()]
    lines += ["", "# " + "=" * 78, "# Planted fault: input pair W halved, at the worst point of each row",
              "# " + "=" * 78, "", "[fault.pair_width_halved]", f"pair_fingers = {result.fault['fingers']}"]
    for name in ("gain_db", "ugf_mhz", "settle_pct"):
        (corner_name, vdd), value = result.fault[name]
        lines.append(f'{name:<12s} = {{ value = {number(value)}, point = "{point_name(corner_name, vdd)}" }}')
    return "\n".join(lines) + "\n"


def write(result, path, seed, trials, command):
    path = Path(path)
    text = render(result, seed, trials, command)
    tomllib.loads(text)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path
