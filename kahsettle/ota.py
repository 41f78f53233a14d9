# ------------------------------------------------------------------------------
# ota.py   folded-cascode OTA model in the integrator
# ------------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy
from scipy.linalg import expm

from . import gmid, settling, switch_tables

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class OtaError(ValueError):
    pass


# ==============================================================================
# Configuration
# ==============================================================================

# A device counts as saturated while VDS exceeds its VDSAT by this much.
SATURATION_MARGIN = 0.05

# Swing rule: incremental gain within 6 dB of its value at zero output
SWING_DROP = 0.5
SWING_STEP = 0.004

# Thermal noise factor of every channel, the usual short-channel estimate
GAMMA = 1.0
NOISE_BAND = (1e3, 3.125e6)

CM_FREQUENCY = 1e5
FREQUENCIES = numpy.logspace(3, 10.5, 751)
GAIN_FREQUENCY = 10.0

# Switch levels in the held integration phase, and the DAC range
DAC_SWING = 0.25
SUPPLIES = (1.62, 1.8)

BISECTIONS = 48
NODE_BISECTIONS = 24

# Fixed-point solutions stop once no node moves by more than this
CONVERGED = 1e-7
GATE_STEP = 0.01

# Small-signal DAC step of the half circuit
STEP_RESOLUTION = 0.1e-9

# The benches read the output 0.1 ns before p2 falls, which is 0.2 ns before
# the falling edge of p2d that ends the 10 ns phase.
READ_EARLY      = 0.3e-9
STEP_POINTS     = 200
STEP_FINAL      = 1e-6

# Output-branch groups are per side, tail groups are shared by both sides
GROUPS = ("pair", "tail", "tail_cascode", "psource", "pcascode", "ncascode", "sink")
BIAS_GROUPS = ("reference", "pbias_sink", "pbias", "pcbias_sink", "pcbias", "ncbias_source", "ncbias",
               "tcbias_source", "tcbias")
DEVICE_KEYS = ("device", "w_finger_um", "l_um", "fingers")

# The replica copies one output branch with its share of the tail, so each of
# its counts is the copied count over the scale, or over twice it for the tail
REPLICA_SHARES = {"tail": 2, "tail_cascode": 2, "psource": 1, "pcascode": 1, "ncascode": 1, "sink": 1}

# CMFB capacitors in units of the kit's typical MIM model
MIM_DEVICE     = gmid.PREFIX + "cap_mim_m3_1"
MIM_DENSITY    = 2.0        # fF/um2
MIM_FRINGE     = 0.15       # um on each side
UNIT_TOLERANCE = 0.01
CMFB_SWITCHES  = {"switch_n": 1, "switch_p": -1, "dummy_n": 1, "dummy_p": -1}

# Recharge current of one bootstrap circuit, drawn from vdd by each of the
# eight bootstrapped switches. 4 uA is the held-out prototype's figure, taken
# until the bootstrap bench measures it.
BOOTSTRAP_CURRENT  = 4e-6
BOOTSTRAP_SWITCHES = 8


# ==============================================================================
# Sizing
# ==============================================================================

@dataclass(frozen=True)
class Group:
    name: str
    device: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return gmid.device(self.device).sign


@dataclass(frozen=True)
class Sizing:
    groups: dict
    bias: dict
    vcm: float
    vcmi: float
    iref: float
    cs: float
    ci: float
    cl: float
    fs: float
    vstep: float
    cc: float
    cr: float
    replica_scale: int
    replica: dict
    switches: dict
    boost: float
    source: dict = field(default_factory=dict)

    @property
    def cmfb_capacitance(self):
        """Capacitance from each output to cmc in p2, where Cr sits beside Cc."""
        return self.cc + self.cr


def positive(name, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise OtaError(f"{name} must be a number, got {value!r}")
    if integer and not isinstance(value, int):
        raise OtaError(f"{name} must be a whole number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise OtaError(f"{name} must be positive, got {value!r}")
    return value


def section(data, name, path, parent=""):
    if name not in data or not isinstance(data[name], dict):
        raise OtaError(f"{path} has no [{parent + '.' if parent else ''}{name}] table")
    return data[name]


def read_group(name, table, path):
    missing = [key for key in DEVICE_KEYS if key not in table]
    if missing:
        raise OtaError(f"{path}: group {name} lacks {', '.join(missing)}")
    try:
        part = gmid.device(table["device"])
    except gmid.GmidError as error:
        raise OtaError(f"{path}: group {name}: {error}") from None
    return Group(name, part.name, positive(f"{name}.w_finger_um", table["w_finger_um"]),
                 positive(f"{name}.l_um", table["l_um"]),
                 positive(f"{name}.fingers", table["fingers"], integer=True))


def read_replica(name, table, copied, path):
    group = read_group(f"replica.{name}", table, path)
    for key, own, held in (("device", group.device, copied.device), ("w_finger_um", group.w, copied.w),
                           ("l_um", group.l, copied.l)):
        if own != held:
            raise OtaError(f"{path}: replica.{name}.{key} is {own!r}, but the [{name}] group it copies holds "
                           f"{held!r}")
    return group


def read_capacitor_units(cmfb, path):
    """Checks that Cc and Cr are whole numbers of the MIM unit they state."""
    unit = section(cmfb, "cap_unit", path, "cmfb")
    if unit.get("device") != MIM_DEVICE:
        raise OtaError(f"{path}: cmfb.cap_unit.device is {unit.get('device')!r}, not {MIM_DEVICE}")
    width = positive("cmfb.cap_unit.unit_w_um", unit.get("unit_w_um"))
    length = positive("cmfb.cap_unit.unit_l_um", unit.get("unit_l_um"))
    each = MIM_DENSITY * (width + MIM_FRINGE) * (length + MIM_FRINGE)
    for key, count_key in (("cc_ff", "cc_units"), ("cr_ff", "cr_units")):
        value = positive(f"cmfb.{key}", cmfb.get(key))
        count = positive(f"cmfb.{count_key}", cmfb.get(count_key), integer=True)
        if not math.isclose(count * each, value, rel_tol=UNIT_TOLERANCE):
            raise OtaError(f"{path}: cmfb.{key} is {value:g} fF, but {count} units of {each:.4g} fF make "
                           f"{count * each:.4g} fF")


def replica_misfits(sizing):
    """Replica groups whose count is not the copied count over its share of the scale."""
    return [name for name, share in REPLICA_SHARES.items()
            if sizing.replica[name].fingers * share * sizing.replica_scale != sizing.groups[name].fingers]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise OtaError(f"no sizing {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OtaError(f"{path} is not valid TOML ({error})") from None
    bias = section(data, "bias", path)
    conditions = section(data, "conditions", path)
    cmfb = section(data, "cmfb", path)
    switches = section(data, "switches", path)

    groups = {name: read_group(name, section(data, name, path), path) for name in GROUPS}
    bias_groups = {name: read_group(name, section(bias, name, path), path) for name in BIAS_GROUPS}
    for name in ("pair", "tail", "tail_cascode", "ncascode", "sink"):
        if groups[name].polarity < 0:
            raise OtaError(f"{path}: group {name} must be an NMOS device")
    for name in ("psource", "pcascode"):
        if groups[name].polarity > 0:
            raise OtaError(f"{path}: group {name} must be a PMOS device")
    for name in ("reference", "pbias_sink", "pcbias_sink", "ncbias", "tcbias"):
        if bias_groups[name].polarity < 0:
            raise OtaError(f"{path}: bias group {name} must be an NMOS device")
    for name in ("pbias", "pcbias", "ncbias_source", "tcbias_source"):
        if bias_groups[name].polarity > 0:
            raise OtaError(f"{path}: bias group {name} must be a PMOS device")

    def value(table, key, label):
        if key not in table:
            raise OtaError(f"{path} lacks {label}")
        return positive(label, table[key])

    switch_fingers = {}
    for name in ("s1", "s2", "s3", "s4"):
        entry = section(switches, name, path)
        switch_fingers[name] = positive(f"switches.{name}.fingers", entry.get("fingers"), integer=True)

        # The model reads the switches from the switch tables, so a sizing
        # may only name the finger that the tables hold
        boot = switch_tables.SWITCHES["boot"]
        for key, held in (("device", boot.device), ("w_finger_um", boot.w), ("l_um", boot.l)):
            if key in entry and entry[key] != held:
                raise OtaError(f"{path}: switches.{name}.{key} is {entry[key]!r}, but the switch tables hold "
                               f"{held!r}")
    boost = value(switches, "boost", "switches.boost")
    if not 0.85 <= boost <= 1.0:
        raise OtaError(f"{path}: switches.boost {boost} lies outside 0.85 to 1.0 of VDD")

    # CMFB capacitors, switches and replica
    read_capacitor_units(cmfb, path)
    for name, sign in CMFB_SWITCHES.items():
        group = read_group(f"cmfb.{name}", section(cmfb, name, path, "cmfb"), path)
        if group.polarity != sign:
            raise OtaError(f"{path}: cmfb.{name} must be {'an NMOS' if sign > 0 else 'a PMOS'} device")
    scale = positive("cmfb.replica_scale", cmfb.get("replica_scale"), integer=True)
    replica_table = section(data, "replica", path)
    replica = {name: read_replica(name, section(replica_table, name, path, "replica"), groups[name], path)
               for name in REPLICA_SHARES}

    return Sizing(
        groups=groups, bias=bias_groups,
        vcm=value(conditions, "vcm_v", "conditions.vcm_v"),
        vcmi=value(conditions, "vcmi_v", "conditions.vcmi_v"),
        iref=value(conditions, "iref_ua", "conditions.iref_ua") * 1e-6,
        cs=value(conditions, "cs_pf", "conditions.cs_pf") * 1e-12,
        ci=value(conditions, "ci_pf", "conditions.ci_pf") * 1e-12,
        cl=value(conditions, "cl_pf", "conditions.cl_pf") * 1e-12,
        fs=value(conditions, "fs_mhz", "conditions.fs_mhz") * 1e6,
        vstep=value(conditions, "vstep_v", "conditions.vstep_v"),
        cc=value(cmfb, "cc_ff", "cmfb.cc_ff") * 1e-15,
        cr=value(cmfb, "cr_ff", "cmfb.cr_ff") * 1e-15,
        replica_scale=scale, replica=replica, switches=switch_fingers, boost=boost, source=data.get("source", {}))


# ==============================================================================
# Tables of one corner
# ==============================================================================

# Loaded tables, kept while their files are unchanged, because loading and the
# pchip coefficients cost more than a whole prediction.
LOADED = {}


def cached(path, loader):
    path = Path(path)
    try:
        stamp = path.stat()
    except FileNotFoundError:
        return loader()
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key not in LOADED:
        LOADED[key] = loader()
    return LOADED[key]


class Corner:
    def __init__(self, name, vdd, tables_dir, sizing, kit=gmid.KIT):
        gmid.corner(name)
        if not any(abs(vdd - supply) < 1e-3 for supply in SUPPLIES):
            raise OtaError(f"VDD = {vdd!r} V is not a table supply ({', '.join(map(str, SUPPLIES))} V)")
        self.name = name
        self.vdd = float(vdd)
        self.temp = gmid.CORNERS[name][1]
        self.tables = {}
        for group in (*sizing.groups.values(), *sizing.bias.values()):
            key = (group.device, group.w)
            if key not in self.tables:
                path = Path(tables_dir) / f"{gmid.table_name(group.device, name, group.w)}.npz"
                self.tables[key] = cached(path, lambda: gmid.load(tables_dir, group.device, name, group.w))
        path = Path(tables_dir) / f"switch_{name}.npz"
        self.switches = cached(path, lambda: switch_tables.SwitchTable.load(path))
        for table in (*self.tables.values(), self.switches):
            if table.kit != kit:
                raise OtaError(f"{table.path} was built for kit {table.kit}, not {kit}")

    def table(self, group):
        return self.tables[(group.device, group.w)]


# ==============================================================================
# Device operating points
# ==============================================================================

@dataclass
class Point:
    group: Group
    vgs: float
    vds: float
    vsb: float
    values: dict

    def __getitem__(self, quantity):
        return self.values[quantity] * self.group.fingers

    @property
    def headroom(self):
        return self.vds - self.values["vdsat"]

    @property
    def saturated(self):
        return self.headroom >= SATURATION_MARGIN


# The solvers clip their trial biases to the table, but a reported operating
# point must lie inside it, or its figures would be extrapolated.
def operating_point(corner, group, vgs, vds, vsb):
    table = corner.table(group)
    for name, value, axis in (("VGS", vgs, table.vgs), ("VDS", vds, table.vds), ("VSB", vsb, table.vsb)):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise OtaError(f"group {group.name} sits at {name} = {value:.3f} V at {corner.name}, outside "
                           f"{axis[0]:g} V to {axis[-1]:g} V of its table")
    values = table.at(group.l, clip(vgs, table.vgs), clip(vds, table.vds), clip(vsb, table.vsb))
    values = {key: float(value) for key, value in values.items()}
    overlap = table.overlap(group.l)
    values.update(ovs=overlap["cgs"], ovd=overlap["cgd"], ovb=overlap["cgb"])
    return Point(group, float(vgs), float(vds), float(vsb), values)


def clip(value, axis):
    return numpy.minimum(numpy.maximum(value, axis[0]), axis[-1])


def current(corner, group, vgs, vds, vsb):
    table = corner.table(group)
    values = table.at(group.l, clip(vgs, table.vgs), clip(vds, table.vds), clip(vsb, table.vsb), ("id",))
    return values["id"] * group.fingers


def gate_voltage(corner, group, total, vds, vsb, diode=False):
    """VGS that carries a group current, at a given VDS or as a diode."""
    if not total > 0:
        raise OtaError(f"group {group.name} is asked for {total * 1e6:.1f} uA at {corner.name}, and no VGS "
                       f"carries a current that is not positive")
    table = corner.table(group)
    vgs = numpy.arange(table.vgs[0], table.vgs[-1] + GATE_STEP / 2, GATE_STEP)
    flow = current(corner, group, vgs, vgs if diode else vds, vsb)
    if not flow[-1] > total:
        raise OtaError(f"group {group.name} cannot carry {total * 1e6:.1f} uA at {corner.name} "
                       f"within VGS = {table.vgs[-1]:g} V")
    # The current rises with VGS, so its logarithm is interpolated along the
    # sweep and then once more across a 0.2 mV step around the estimate.
    flow = numpy.maximum.accumulate(numpy.maximum(flow, gmid.FLOOR))
    estimate = float(numpy.interp(math.log(total), numpy.log(flow), vgs))
    near = numpy.clip(estimate + numpy.array([-1e-4, 1e-4]), table.vgs[0], table.vgs[-1])
    local = numpy.log(numpy.maximum(current(corner, group, near, near if diode else vds, vsb), gmid.FLOOR))
    if not local[1] > local[0]:
        return estimate
    return float(near[0] + (math.log(total) - local[0]) * (near[1] - near[0]) / (local[1] - local[0]))


# ==============================================================================
# DC solution
# ==============================================================================

@dataclass
class Bias:
    vbn: float
    vbp: float
    vbpc: float
    vbnc: float
    vbnct: float
    currents: dict


def solve_bias(corner, sizing):
    groups, vdd = sizing.bias, corner.vdd
    vbn = float(gate_voltage(corner, groups["reference"], sizing.iref, None, 0.0, diode=True))

    def pdiode(sink, diode):
        vsg = 0.9
        for _ in range(6):
            total = float(current(corner, groups[sink], vbn, vdd - vsg, 0.0))
            vsg, last = float(gate_voltage(corner, groups[diode], total, None, 0.0, diode=True)), vsg
            if abs(vsg - last) < CONVERGED:
                break
        return vsg, total

    def ndiode(source, diode, vbp):
        vgs = 0.8
        for _ in range(6):
            total = float(current(corner, groups[source], vdd - vbp, vdd - vgs, 0.0))
            vgs, last = float(gate_voltage(corner, groups[diode], total, None, 0.0, diode=True)), vgs
            if abs(vgs - last) < CONVERGED:
                break
        return vgs, total

    vsg_p, i_p = pdiode("pbias_sink", "pbias")
    vbp = vdd - vsg_p
    vsg_pc, i_pc = pdiode("pcbias_sink", "pcbias")
    vgs_nc, i_nc = ndiode("ncbias_source", "ncbias", vbp)
    vgs_tc, i_tc = ndiode("tcbias_source", "tcbias", vbp)
    return Bias(vbn, vbp, vdd - vsg_pc, vgs_nc, vgs_tc,
                {"reference": sizing.iref, "pbias": i_p, "pcbias": i_pc, "ncbias": i_nc, "tcbias": i_tc})


@dataclass
class Solution:
    bias: Bias
    cmc: float
    tail_current: float
    source_current: float
    branch_current: float
    nodes: dict
    points: dict


def folding_branch(corner, source_current, tail_current):
    branch = source_current - tail_current / 2
    if branch <= 0:
        raise OtaError(f"the folding branch carries no current at {corner.name}: the sources give "
                       f"{source_current * 1e6:.1f} uA against half the tail, {tail_current * 5e5:.1f} uA")
    return branch


def solve(corner, sizing, bias):
    """Operating point with zero differential output and the output CM at vcm."""
    groups, vdd, vcm, vcmi = sizing.groups, corner.vdd, sizing.vcm, sizing.vcmi
    fold, tail, middle = vdd - 0.3, vcmi - 0.8, 0.2
    for _ in range(8):
        tail_current = float(current(corner, groups["tail"], bias.vbn, middle, 0.0))
        source_current = float(current(corner, groups["psource"], vdd - bias.vbp, vdd - fold, 0.0))
        branch = folding_branch(corner, source_current, tail_current)
        vsg_cascode = float(gate_voltage(corner, groups["pcascode"], branch, fold - vcm, vdd - fold))
        new_fold = min(bias.vbpc + vsg_cascode, vdd)
        vgs_pair = float(gate_voltage(corner, groups["pair"], tail_current / 2, new_fold - tail, tail))
        new_tail = vcmi - vgs_pair
        vgs_tail_cascode = float(gate_voltage(corner, groups["tail_cascode"], tail_current, new_tail - middle,
                                              middle))
        last, (fold, tail, middle) = (fold, tail, middle), (new_fold, new_tail,
                                                            max(bias.vbnct - vgs_tail_cascode, 0.0))
        if max(abs(new - old) for new, old in zip((fold, tail, middle), last)) < CONVERGED:
            break
    tail_current = float(current(corner, groups["tail"], bias.vbn, middle, 0.0))
    source_current = float(current(corner, groups["psource"], vdd - bias.vbp, vdd - fold, 0.0))
    branch = folding_branch(corner, source_current, tail_current)
    low = 0.2
    for _ in range(6):
        vgs_cascode = float(gate_voltage(corner, groups["ncascode"], branch, vcm - low, low))
        low, last = max(bias.vbnc - vgs_cascode, 0.0), low
        if abs(low - last) < CONVERGED:
            break
    cmc = float(gate_voltage(corner, groups["sink"], branch, low, 0.0))

    nodes = {"fold": fold, "tail": tail, "middle": middle, "low": low}
    points = {
        "pair":         operating_point(corner, groups["pair"], vcmi - tail, fold - tail, tail),
        "tail":         operating_point(corner, groups["tail"], bias.vbn, middle, 0.0),
        "tail_cascode": operating_point(corner, groups["tail_cascode"], bias.vbnct - middle, tail - middle, middle),
        "psource":      operating_point(corner, groups["psource"], vdd - bias.vbp, vdd - fold, 0.0),
        "pcascode":     operating_point(corner, groups["pcascode"], fold - bias.vbpc, fold - vcm, vdd - fold),
        "ncascode":     operating_point(corner, groups["ncascode"], bias.vbnc - low, vcm - low, low),
        "sink":         operating_point(corner, groups["sink"], cmc, low, 0.0),
    }
    bias_groups = sizing.bias
    points["reference"] = operating_point(corner, bias_groups["reference"], bias.vbn, bias.vbn, 0.0)
    points["pbias_sink"] = operating_point(corner, bias_groups["pbias_sink"], bias.vbn, bias.vbp, 0.0)
    points["pcbias_sink"] = operating_point(corner, bias_groups["pcbias_sink"], bias.vbn, bias.vbpc, 0.0)
    points["ncbias_source"] = operating_point(corner, bias_groups["ncbias_source"], vdd - bias.vbp,
                                              vdd - bias.vbnc, 0.0)
    points["tcbias_source"] = operating_point(corner, bias_groups["tcbias_source"], vdd - bias.vbp,
                                              vdd - bias.vbnct, 0.0)
    for name, vgs in (("pbias", vdd - bias.vbp), ("pcbias", vdd - bias.vbpc), ("ncbias", bias.vbnc),
                      ("tcbias", bias.vbnct)):
        points[name] = operating_point(corner, bias_groups[name], vgs, vgs, 0.0)
    return Solution(bias, cmc, tail_current, source_current, branch, nodes, points)


# ==============================================================================
# Switches
# ==============================================================================

def switch_figures(corner, sizing):
    table, vdd, fingers = corner.switches, corner.vdd, sizing.switches
    boost = sizing.boost
    levels = numpy.linspace(sizing.vcm - DAC_SWING, sizing.vcm + DAC_SWING, 51)
    s2 = float(table.boot_resistance(vdd, sizing.vcmi, fingers["s2"], boost))
    s4_levels = numpy.array([table.boot_resistance(vdd, float(level), fingers["s4"], boost) for level in levels])
    s4 = float(table.boot_resistance(vdd, sizing.vcm, fingers["s4"], boost))
    s3_levels = numpy.array([table.boot_resistance(vdd, float(level), fingers["s3"], boost) for level in levels])
    s1 = float(table.boot_resistance(vdd, sizing.vcmi, fingers["s1"], boost))
    top = table.junction("boot", vdd, sizing.vcmi)
    bottom = table.junction("boot", vdd, sizing.vcm)

    # The off switches hold their gates at vss, so their drain overlap loads
    # the plate; the on switches' gates follow their sources in p2.
    boot = switch_tables.SWITCHES["boot"]
    gate_table = corner.tables.get((boot.device, boot.w)) or next(
        table for (name, _), table in corner.tables.items() if name == boot.device)
    overlap = gate_table.overlaps["cgdo"][gate_table.length_index(boot.l)] * boot.w * 1e-6
    return {
        "r_s2": s2, "r_s4": s4, "r_s2s4_worst": s2 + float(s4_levels.max()),
        "r_s1s3_worst": s1 + float(s3_levels.max()),
        # S2 is on, so both of its terminals load the loop; S1 is off with one
        # terminal on the Cs top plate.
        "c_sum": fingers["s2"] * top["drain"],
        "c_top": fingers["s2"] * top["source"] + fingers["s1"] * (top["drain"] + overlap),
        "c_bottom": (fingers["s3"] + fingers["s4"]) * bottom["drain"] + fingers["s3"] * overlap,
    }


# ==============================================================================
# Small-signal loop
# ==============================================================================

SUM, TOP, BOTTOM, FOLD, OUT, LOW = range(6)


def capacitances(solution, sizing, switch):
    """Node capacitances of the half circuit, overlaps included."""
    points = solution.points
    pair, source, pcascode = points["pair"], points["psource"], points["pcascode"]
    ncascode, sink = points["ncascode"], points["sink"]
    return {
        "sum":    pair["cgg"] - pair["cgd"] + pair["ovs"] + pair["ovb"] + switch["c_sum"],
        "gd":     pair["cgd"] + pair["ovd"],
        "top":    switch["c_top"],
        "bottom": switch["c_bottom"],
        "fold":   pair["cdd"] + pair["capbd"] + source["cdd"] + source["capbd"] + source["ovd"]
                  + pcascode["cgs"] + pcascode["capbs"] + pcascode["ovs"],
        "out":    pcascode["cdd"] + pcascode["capbd"] + pcascode["ovd"] + ncascode["cdd"] + ncascode["capbd"]
                  + ncascode["ovd"],
        "low":    ncascode["cgs"] + ncascode["capbs"] + ncascode["ovs"] + sink["cdd"] + sink["capbd"]
                  + sink["ovd"],
        "gate":   sink["cgg"] + sink["ovs"] + sink["ovd"] + sink["ovb"],
        "load":   sizing.cl,
    }


class Network:
    """Nodal admittance matrix of a small-signal circuit, one per frequency."""

    def __init__(self, nodes, omega):
        self.s = 1j * numpy.asarray(omega, dtype=float)
        self.y = numpy.zeros((self.s.size, nodes, nodes), dtype=complex)

    def admittance(self, a, b, value):
        self.y[:, a, a] += value
        if b is not None:
            self.y[:, b, b] += value
            self.y[:, a, b] -= value
            self.y[:, b, a] -= value

    def capacitance(self, a, b, value):
        self.admittance(a, b, self.s * value)

    def transconductance(self, into, out_of, control, value, reference=None):
        # Current value * (v(control) - v(reference)) leaves out_of and enters into
        for node, sign in ((out_of, 1), (into, -1)):
            if node is None:
                continue
            self.y[:, node, control] += sign * value
            if reference is not None:
                self.y[:, node, reference] -= sign * value


def half_circuit(solution, sizing, switch, omega):
    points = solution.points
    pair = points["pair"]
    caps = capacitances(solution, sizing, switch)
    net = Network(6, omega)

    net.admittance(SUM, TOP, 1 / switch["r_s2"])
    net.admittance(BOTTOM, None, 1 / switch["r_s4"])
    net.capacitance(TOP, BOTTOM, sizing.cs)
    net.capacitance(SUM, OUT, sizing.ci)
    net.capacitance(SUM, None, caps["sum"])
    net.capacitance(SUM, FOLD, caps["gd"])
    net.capacitance(TOP, None, caps["top"])
    net.capacitance(BOTTOM, None, caps["bottom"])

    net.transconductance(None, FOLD, SUM, pair["gm"])
    net.admittance(FOLD, None, pair["gds"])
    output_branch(net, FOLD, OUT, LOW, points, caps)

    # Cc and Cr to cmc, which a differential signal leaves at rest
    net.capacitance(OUT, None, sizing.cmfb_capacitance)
    return net.y


def output_branch(net, fold, out, low, points, caps):
    """Source, cascodes and sink of one output, with the load CL."""
    source, pcascode = points["psource"], points["pcascode"]
    ncascode, sink = points["ncascode"], points["sink"]
    net.admittance(fold, None, source["gds"])
    net.capacitance(fold, None, caps["fold"])

    net.transconductance(out, fold, fold, pcascode["gm"] + pcascode["gmbs"])
    net.admittance(fold, out, pcascode["gds"])

    net.transconductance(low, out, low, -(ncascode["gm"] + ncascode["gmbs"]))
    net.admittance(out, low, ncascode["gds"])
    net.admittance(low, None, sink["gds"])
    net.capacitance(low, None, caps["low"])
    net.capacitance(out, None, caps["load"] + caps["out"])


def step_system(solution, sizing, switch):
    """State matrix of the half circuit with a unit DAC step appended."""
    conductance = half_circuit(solution, sizing, switch, numpy.array([0.0]))[0].real
    capacitance = half_circuit(solution, sizing, switch, numpy.array([1.0]))[0].imag
    drive = numpy.zeros(conductance.shape[0])
    drive[BOTTOM] = 1 / switch["r_s4"]

    # The summing node has no DC path, so the state matrix is singular and the
    # response comes from the exponential of the matrix with the drive appended.
    size = conductance.shape[0]
    system = numpy.zeros((size + 1, size + 1))
    system[:size, :size] = -numpy.linalg.solve(capacitance, conductance)
    system[:size, size] = numpy.linalg.solve(capacitance, drive)
    start = numpy.zeros(size + 1)
    start[size] = 1
    final = (expm(system * STEP_FINAL) @ start)[OUT]

    def response(time):
        return (expm(system * time) @ start)[OUT] / final

    return system, start, final, response


def step_figures(solution, sizing, switch):
    """Time constant from the 1/e and e^-3 points, and the error at the read."""
    system, start, final, response = step_system(solution, sizing, switch)
    advance = expm(system * STEP_RESOLUTION)
    times = STEP_RESOLUTION * numpy.arange(STEP_POINTS + 1)
    coarse = numpy.empty(times.size)
    state = start
    for index in range(times.size):
        coarse[index] = state[OUT] / final
        state = advance @ state

    def first(level):
        above = numpy.flatnonzero(coarse >= level)
        if not above.size:
            raise OtaError(f"the DAC step never reaches {level:.3f} of its final value in the step window")
        low, high = times[max(above[0] - 1, 0)], times[above[0]]
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            low, high = (low, middle) if response(middle) >= level else (middle, high)
        return (low + high) / 2

    read = 1 / (2 * sizing.fs) - READ_EARLY
    if read > times[-1]:
        raise OtaError(f"the integration phase of {read * 1e9:g} ns outlasts the step window")
    tau = (first(1 - math.exp(-3)) - first(1 - math.exp(-1))) / 2
    return tau, abs(1 - response(read))


def two_port(y, first=SUM, second=OUT):
    """Loop gain T = -y12 (y21 - y12) / (y11 y22 - y12^2) from two injections."""
    injections = numpy.zeros((y.shape[0], y.shape[1], 2), dtype=complex)
    injections[:, first, 0] = 1
    injections[:, second, 1] = 1
    voltages = numpy.linalg.solve(y, injections)
    z11, z21 = voltages[:, first, 0], voltages[:, second, 0]
    z12, z22 = voltages[:, first, 1], voltages[:, second, 1]
    det = z11 * z22 - z12 * z21
    y11, y12, y21, y22 = z22 / det, -z12 / det, -z21 / det, z11 / det
    loop = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)
    return loop, z21 / z11


def crossing(frequencies, loop):
    magnitude = numpy.abs(loop)
    below = numpy.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not below.size:
        return None, None
    index = below[0]
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    frequency = math.exp(math.log(frequencies[index]) + fraction * math.log(frequencies[index + 1] / frequencies[index]))
    phase = numpy.unwrap(numpy.angle(loop))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return frequency, 180 + math.degrees(angle)


# ==============================================================================
# Common-mode loop
# ==============================================================================

CM_NODES = 9
(CM_SUM, CM_TOP, CM_BOTTOM, CM_FOLD, CM_OUT, CM_LOW, CM_TAIL, CM_MIDDLE, CM_CMC) = range(CM_NODES)


def cm_loop(solution, sizing, switch, frequencies):
    """CMFB loop gain of one half, from injections at cmc and at the output."""
    loop, _ = two_port(cm_network(solution, sizing, switch, frequencies).y, CM_CMC, CM_OUT)
    return loop


def cm_network(solution, sizing, switch, frequencies):
    """Common-mode half circuit of the integration phase."""
    points = solution.points
    pair, sink = points["pair"], points["sink"]
    tail, tail_cascode = points["tail"], points["tail_cascode"]
    caps = capacitances(solution, sizing, switch)
    omega = 2 * math.pi * numpy.asarray(frequencies, dtype=float)
    net = Network(CM_NODES, omega)

    net.admittance(CM_SUM, CM_TOP, 1 / switch["r_s2"])
    net.admittance(CM_BOTTOM, None, 1 / switch["r_s4"])
    net.capacitance(CM_TOP, CM_BOTTOM, sizing.cs)
    net.capacitance(CM_SUM, CM_OUT, sizing.ci)
    net.capacitance(CM_SUM, CM_TAIL, pair["cgg"] - pair["cgd"] + pair["ovs"])
    net.capacitance(CM_SUM, None, switch["c_sum"])
    net.capacitance(CM_SUM, CM_FOLD, caps["gd"])
    net.capacitance(CM_TOP, None, caps["top"])
    net.capacitance(CM_BOTTOM, None, caps["bottom"])

    # Pair, gate at the summing node and source at the shared tail
    net.transconductance(CM_TAIL, CM_FOLD, CM_SUM, pair["gm"], CM_TAIL)
    net.transconductance(CM_TAIL, CM_FOLD, CM_TAIL, -pair["gmbs"])
    net.admittance(CM_FOLD, CM_TAIL, pair["gds"])
    net.capacitance(CM_TAIL, None, pair["capbs"])

    # Each half sees half of the tail devices
    net.transconductance(CM_MIDDLE, CM_TAIL, CM_MIDDLE, -(tail_cascode["gm"] + tail_cascode["gmbs"]) / 2)
    net.admittance(CM_TAIL, CM_MIDDLE, tail_cascode["gds"] / 2)
    net.capacitance(CM_TAIL, None, (tail_cascode["cdd"] + tail_cascode["capbd"] + tail_cascode["ovd"]) / 2)
    net.admittance(CM_MIDDLE, None, tail["gds"] / 2)
    net.capacitance(CM_MIDDLE, None, (tail["cdd"] + tail["capbd"] + tail["ovd"] + tail_cascode["cgs"]
                                      + tail_cascode["capbs"] + tail_cascode["ovs"]) / 2)

    output_branch(net, CM_FOLD, CM_OUT, CM_LOW, points, caps)

    # Cc and Cr to cmc, which drives the sink gate of this half
    net.capacitance(CM_OUT, CM_CMC, sizing.cmfb_capacitance)
    net.capacitance(CM_CMC, None, caps["gate"])
    net.transconductance(None, CM_LOW, CM_CMC, sink["gm"])
    return net


# ==============================================================================
# Swing
# ==============================================================================

def lower_current(corner, sizing, solution, out):
    groups, bias = sizing.groups, solution.bias
    low, high = numpy.zeros_like(out), numpy.minimum(out, corner.table(groups["ncascode"]).vsb[-1])
    for _ in range(NODE_BISECTIONS):
        node = (low + high) / 2
        cascode = current(corner, groups["ncascode"], bias.vbnc - node, out - node, node)
        sink = current(corner, groups["sink"], solution.cmc, node, 0.0)
        low = numpy.where(cascode > sink, node, low)
        high = numpy.where(cascode > sink, high, node)
    node = (low + high) / 2
    return node, current(corner, groups["sink"], solution.cmc, node, 0.0)


def fold_voltage(corner, sizing, solution, out, total):
    groups, bias, vdd = sizing.groups, solution.bias, corner.vdd
    low = numpy.maximum(out, vdd - corner.table(groups["pcascode"]).vsb[-1])
    high = numpy.full_like(out, vdd)
    for _ in range(NODE_BISECTIONS):
        node = (low + high) / 2
        flow = current(corner, groups["pcascode"], node - bias.vbpc, node - out, vdd - node)
        high = numpy.where(flow > total, node, high)
        low = numpy.where(flow > total, low, node)
    return (low + high) / 2


def side_gain(corner, sizing, solution, out):
    groups, bias, vdd = sizing.groups, solution.bias, corner.vdd
    low, total = lower_current(corner, sizing, solution, out)
    fold = fold_voltage(corner, sizing, solution, out, total)
    tail = solution.nodes["tail"]
    table = {name: corner.table(groups[name]) for name in GROUPS}

    def values(name, vgs, vds, vsb, quantities):
        group = groups[name]
        point = table[name].at(group.l, clip(vgs, table[name].vgs), clip(vds, table[name].vds),
                               clip(vsb, table[name].vsb), quantities)
        return {key: value * group.fingers for key, value in point.items()}

    pair = values("pair", sizing.vcmi - tail, fold - tail, tail, ("gm", "gds"))
    source = values("psource", vdd - bias.vbp, vdd - fold, 0.0, ("gds",))
    pcascode = values("pcascode", fold - bias.vbpc, fold - out, vdd - fold, ("gm", "gmbs", "gds"))
    ncascode = values("ncascode", bias.vbnc - low, out - low, low, ("gm", "gmbs", "gds"))
    sink = values("sink", solution.cmc, low, 0.0, ("gds",))

    below = 1 / (pair["gds"] + source["gds"])
    upper = 1 / pcascode["gds"] + below * (1 + (pcascode["gm"] + pcascode["gmbs"]) / pcascode["gds"])
    lower = 1 / ncascode["gds"] + (1 / sink["gds"]) * (1 + (ncascode["gm"] + ncascode["gmbs"]) / ncascode["gds"])
    return pair["gm"] * upper * lower / (upper + lower)


def swing(corner, sizing, solution):
    limit = 2 * min(corner.vdd - sizing.vcm, sizing.vcm)
    vod = numpy.arange(0, limit, SWING_STEP)

    # Both sides in one vector, because each table lookup costs more than its length
    both = side_gain(corner, sizing, solution, numpy.concatenate([sizing.vcm + vod / 2, sizing.vcm - vod / 2]))
    gain = (both[:vod.size] + both[vod.size:]) / 2
    fallen = numpy.flatnonzero(gain < SWING_DROP * gain[0])
    if not fallen.size:
        raise OtaError(f"the incremental gain never falls by 6 dB within {limit:g} V at {corner.name}")
    index = fallen[0]
    edge = numpy.interp(SWING_DROP * gain[0], [gain[index], gain[index - 1]], [vod[index], vod[index - 1]])
    return 2 * float(edge), float(gain[0])


# ==============================================================================
# Mismatch
# ==============================================================================

# Threshold mismatch of one finger, from the kit's _mm sections: sigma is the
# mismatch parameter over sqrt(W L) times the geometry factor of each device.
MISMATCH_FACTORS = {
    "nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "pfet_01v8": lambda w, l: 1.0,
}


def mismatch_parameter(kit, name):
    models = gmid.library(kit).parent / "continuous" / "models_global.spice"
    match = re.search(rf"sw_mm_vth0_{re.escape(gmid.PREFIX + name)}\s*=\s*(\S+)", models.read_text())
    if not match:
        raise OtaError(f"kit {kit} has no mismatch parameter for {name}")
    return float(match[1])


def threshold_sigma(kit, group):
    if group.device not in MISMATCH_FACTORS:
        raise OtaError(f"no mismatch rule for {group.device}")
    one = mismatch_parameter(kit, group.device) / math.sqrt(group.w * group.l)
    return one * MISMATCH_FACTORS[group.device](group.w, group.l) / math.sqrt(group.fingers)


def branch_sigmas(corner, sizing, solution, kit):
    """Sigma of the tail, source and folding-branch currents of one side."""
    points = solution.points
    ratio = {name: point.values["gm"] / point.values["id"] for name, point in points.items()}
    sigma = {name: threshold_sigma(kit, point.group) for name, point in points.items()}
    tail = solution.tail_current
    source = solution.source_current

    # Relative current sensitivities to each threshold, with the reference
    # and the PMOS diode shared by every mirror. A change of the PMOS diode's
    # current reaches the sources scaled by their gm/ID over the diode's.
    tail_terms = {"reference": ratio["tail"], "tail": ratio["tail"]}
    scale = ratio["psource"] / ratio["pbias"]
    source_terms = {"reference": ratio["pbias_sink"] * scale, "pbias_sink": ratio["pbias_sink"] * scale,
                    "pbias": ratio["psource"], "psource": ratio["psource"]}
    devices = set(tail_terms) | set(source_terms)
    variance_tail = sum((tail * tail_terms.get(name, 0.0) * sigma[name]) ** 2 for name in devices)
    variance_source = sum((source * source_terms.get(name, 0.0) * sigma[name]) ** 2 for name in devices)
    variance_branch = sum(((source * source_terms.get(name, 0.0) - tail / 2 * tail_terms.get(name, 0.0))
                           * sigma[name]) ** 2 for name in devices)
    return {"tail": math.sqrt(variance_tail), "source": math.sqrt(variance_source),
            "branch": math.sqrt(variance_branch)}


# ==============================================================================
# Figures
# ==============================================================================

def predict(sizing, corner_name, vdd, tables_dir="build/gmid", kit=gmid.KIT, with_swing=True):
    """Figures of a sizing at one corner; with_swing=False leaves out the swing, the costliest figure."""
    gmid.library(kit)
    corner = Corner(corner_name, vdd, tables_dir, sizing, kit)
    bias = solve_bias(corner, sizing)
    solution = solve(corner, sizing, bias)
    switch = switch_figures(corner, sizing)
    points = solution.points
    pair = points["pair"]

    loop, gain_curve = two_port(half_circuit(solution, sizing, switch, 2 * math.pi * FREQUENCIES))
    ugf, pm = crossing(FREQUENCIES, loop)
    _, gain_low = two_port(half_circuit(solution, sizing, switch, numpy.array([2 * math.pi * GAIN_FREQUENCY])))
    gain = float(abs(gain_low[0]))

    # The folding node swings gm1/(gm5 + gmb5) times the summing node the
    # other way, so the pair's gate-drain capacitance counts with that Miller
    # factor in the summing-node capacitance.
    caps = capacitances(solution, sizing, switch)
    pcascode = points["pcascode"]
    miller = 1 + pair["gm"] / (pcascode["gm"] + pcascode["gmbs"])
    cp = caps["sum"] + miller * caps["gd"] + caps["top"]
    load = sizing.cl + sizing.cmfb_capacitance + caps["out"]
    beta = settling.feedback_factor(sizing.cs, cp, sizing.ci)
    ceq = settling.ceq_closed_loop(sizing.cs, cp, sizing.ci, load)
    tau = settling.time_constant(ceq, pair["gm"])

    # One side rises with half the tail current, and the other falls with the
    # folding-branch current where that is the smaller.
    rise_current = solution.tail_current / 2
    fall_current = min(solution.tail_current / 2, solution.branch_current)
    sr_rise = settling.slew_rate(rise_current, ceq) / beta
    sr_fall = settling.slew_rate(fall_current, ceq) / beta
    # Veff is SR/(pi GBW) with the output slew rate, because the settling
    # model compares Veff with the output step; for this load it is
    # 2 I/(beta gm), not the 2 I/gm of a square-law device.
    gbw = settling.gain_bandwidth(tau)
    veff_rise = settling.overdrive_from_rates(sr_rise, gbw)
    veff_fall = settling.overdrive_from_rates(sr_fall, gbw)

    # The linear error of the half circuit at the end of the phase sets the
    # GB_norm that the settling model's equations take, which counts the
    # folding node, the switches and the feedforward through CI.
    vnorm = sizing.cs / sizing.ci * sizing.vstep / 2
    tau_step, linear = step_figures(solution, sizing, switch)
    gb_norm = -math.log(max(linear, 1e-300)) / math.pi
    dynamic = (settling.settling_error(gb_norm, vnorm, veff_rise)
               + settling.settling_error(gb_norm, vnorm, veff_fall)) / 2
    _, scale = settling.finite_gain(gain, sizing.cs / sizing.ci, beta)
    settle = dynamic + (1 - float(scale))

    swing_vpp = swing(corner, sizing, solution)[0] if with_swing else None
    cm = cm_loop(solution, sizing, switch, numpy.array([CM_FREQUENCY]))
    cm_curve = cm_loop(solution, sizing, switch, FREQUENCIES)
    cm_ugf, cm_pm = crossing(FREQUENCIES, cm_curve)

    tail, tail_cascode = points["tail"], points["tail_cascode"]
    # Input range edges, where the tail cascode or the pair meets the margin,
    # with the pair's VGS taken at the tail voltage of that edge
    fold = solution.nodes["fold"]
    tail_low = solution.nodes["middle"] + tail_cascode.values["vdsat"] + SATURATION_MARGIN
    tail_high = fold - pair.values["vdsat"] - SATURATION_MARGIN
    half = solution.tail_current / 2
    icmr_low = tail_low + gate_voltage(corner, pair.group, half, fold - tail_low, tail_low)
    icmr_high = min(corner.vdd, tail_high + gate_voltage(corner, pair.group, half, fold - tail_high, tail_high))

    kelvin = corner.temp + KELVIN
    thermal = 4 * BOLTZMANN * kelvin * GAMMA / pair["gm"] * (1 + (points["psource"]["gm"] + points["sink"]["gm"])
                                                               / pair["gm"])
    band = NOISE_BAND[1] - NOISE_BAND[0]
    ratio = sizing.cs / sizing.ci
    output_noise = 2 * band * (thermal / beta ** 2 + 4 * BOLTZMANN * kelvin * (switch["r_s2"] + switch["r_s4"])
                               * ratio ** 2)
    noise = math.sqrt(output_noise) / ratio

    sigmas = branch_sigmas(corner, sizing, solution, kit)
    # The replica's source runs at the density of the main sources
    replica = solution.source_current * sizing.replica["psource"].fingers / sizing.groups["psource"].fingers
    bootstrap = BOOTSTRAP_SWITCHES * BOOTSTRAP_CURRENT
    idd = 2 * solution.source_current + sum(bias.currents.values()) + replica + bootstrap

    figures = {
        "gain_db":          20 * math.log10(gain),
        "ugf_mhz":          ugf / 1e6 if ugf else 0.0,
        "pm_deg":           pm if pm is not None else 0.0,
        "beta":             beta,
        "ceq_pf":           ceq * 1e12,
        "tau_ns":           tau * 1e9,
        "tau_step_ns":      tau_step * 1e9,
        "gb_norm":          gb_norm,
        "sr_rise_vus":      sr_rise * 1e-6,
        "sr_fall_vus":      sr_fall * 1e-6,
        "veff_mv":          min(veff_rise, veff_fall) * 1e3,
        "settle_pct":       100 * settle,
        **({"swing_vpp": swing_vpp} if with_swing else {}),
        "icmr_low_v":       icmr_low,
        "icmr_high_v":      icmr_high,
        "noise_uvrms":      noise * 1e6,
        "cm_loop_db":       20 * math.log10(abs(cm[0])),
        "cm_ugf_mhz":       cm_ugf / 1e6 if cm_ugf else 0.0,
        "cm_pm_deg":        cm_pm if cm_pm is not None else 0.0,
        "gm_pair_ms":       pair["gm"] * 1e3,
        "cp_ff":            cp * 1e15,
        "cload_ff":         load * 1e15,
        "r_s2_ohm":         switch["r_s2"],
        "r_s4_ohm":         switch["r_s4"],
        "r_s2s4_worst_ohm": switch["r_s2s4_worst"],
        "r_s1s3_worst_ohm": switch["r_s1s3_worst"],
        "tail_ua":          solution.tail_current * 1e6,
        "source_ua":        solution.source_current * 1e6,
        "branch_ua":        solution.branch_current * 1e6,
        "sigma_tail_ua":    sigmas["tail"] * 1e6,
        "sigma_source_ua":  sigmas["source"] * 1e6,
        "sigma_branch_ua":  sigmas["branch"] * 1e6,
        "replica_ua":       replica * 1e6,
        "bootstrap_ua":     bootstrap * 1e6,
        "idd_ma":           idd * 1e3,
    }
    return {"figures": figures, "points": points, "solution": solution, "ugf_found": ugf is not None}


def unsaturated(result):
    return [name for name, point in result["points"].items() if not point.saturated]


def report(result):
    lines = [f"{name:18s} = {value:.4g}" for name, value in result["figures"].items()]
    for name, point in result["points"].items():
        state = "saturated" if point.saturated else "OUT OF SATURATION"
        lines.append(f"{'sat_' + name:18s} = {point.headroom * 1e3:.0f} mV  ({state}, VDS {point.vds:.3f} V, "
                     f"VDSAT {point.values['vdsat']:.3f} V)")
    return "\n".join(lines)


def worst(results, name, sense):
    """Corner of the worst figure; sense 'low' picks the least, 'high' the greatest."""
    if not results:
        raise OtaError("no corner results to pick from")
    if sense not in ("low", "high"):
        raise OtaError(f"sense must be low or high, got {sense!r}")
    pick = min if sense == "low" else max
    corner = pick(results, key=lambda key: results[key]["figures"][name])
    return corner, results[corner]["figures"][name]


# ==============================================================================
# ngspice deck of a sizing
# ==============================================================================

BENCHES = gmid.ROOT / "benches" / "sizing"
STEP = 0.01


def device_line(name, drain, gate, source, body, group):
    diffusion = gmid.DIFFUSION_UM * group.w
    perimeter = 2 * (group.w + gmid.DIFFUSION_UM)
    # One line per group with mult beside m, so the kit's mismatch sections
    # would see every finger (the mismatch trap of an instance's m).
    return (f"x{name:<8s} {drain:<7s} {gate:<7s} {source:<7s} {body:<4s} {gmid.PREFIX}{group.device} "
            f"w={group.w:g} l={group.l:g} nf=1 ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} "
            f"ps={perimeter:.4g} m={group.fingers} mult={group.fingers}")


def switch_group(name, fingers):
    switch = switch_tables.SWITCHES["boot"]
    return Group(name, switch.device, switch.w, switch.l, fingers)


def sizing_deck(sizing, corner_name, vdd, kit=gmid.KIT):
    """ngspice deck of a sizing in the integrator, p2 held."""
    process, temp = gmid.corner(corner_name)
    groups, bias, replica = sizing.groups, sizing.bias, sizing.replica
    bias_lines = [
        device_line("ref",   "ibias", "ibias", "0",   "0",   bias["reference"]),
        device_line("pbs",   "vbp",   "ibias", "0",   "0",   bias["pbias_sink"]),
        device_line("pb",    "vbp",   "vbp",   "vdd", "vdd", bias["pbias"]),
        device_line("pcs",   "vbpc",  "ibias", "0",   "0",   bias["pcbias_sink"]),
        device_line("pc",    "vbpc",  "vbpc",  "vdd", "vdd", bias["pcbias"]),
        device_line("ncs",   "vbnc",  "vbp",   "vdd", "vdd", bias["ncbias_source"]),
        device_line("nc",    "vbnc",  "vbnc",  "0",   "0",   bias["ncbias"]),
        device_line("tcs",   "vbnct", "vbp",   "vdd", "vdd", bias["tcbias_source"]),
        device_line("tc",    "vbnct", "vbnct", "0",   "0",   bias["tcbias"]),
    ]
    core_lines = [
        device_line("tail",  "middle", "ibias", "0",      "0",   groups["tail"]),
        device_line("tailc", "tail",   "vbnct", "middle", "0",   groups["tail_cascode"]),
    ]
    for side, sense in (("p", "p"), ("n", "n")):
        core_lines += [
            device_line(f"m1{side}", f"f{side}",   f"sum{sense}", "tail",      "0",   groups["pair"]),
            device_line(f"m3{side}", f"f{side}",   "vbp",         "vdd",       "vdd", groups["psource"]),
            device_line(f"m5{side}", f"out{side}", "vbpc",        f"f{side}",  "vdd", groups["pcascode"]),
            device_line(f"m7{side}", f"out{side}", "vbnc",        f"low{side}", "0",  groups["ncascode"]),
            device_line(f"m9{side}", f"low{side}", "cmc",         "0",         "0",   groups["sink"]),
        ]

    # Replica of one branch and its tail share, whose diode sets cmref. With
    # these lines among the bias lines instead, the operating point of the
    # hand sizing at ss_125c failed under ngspice's default gmin.
    core_lines += [
        device_line("rps",    "rfold",   "vbp",   "vdd",     "vdd", replica["psource"]),
        device_line("rpc",    "cmref",   "vbpc",  "rfold",   "vdd", replica["pcascode"]),
        device_line("rtailc", "rfold",   "vbnct", "rmiddle", "0",   replica["tail_cascode"]),
        device_line("rtail",  "rmiddle", "ibias", "0",       "0",   replica["tail"]),
        device_line("rnc",    "cmref",   "vbnc",  "rlow",    "0",   replica["ncascode"]),
        device_line("rsink",  "rlow",    "cmref", "0",       "0",   replica["sink"]),
    ]
    gate_on_top = sizing.vcmi + sizing.boost * vdd
    gate_on_bottom = sizing.vcm + sizing.boost * vdd
    switch_lines = [
        f"vg2    gs2  0  {gate_on_top:.4g}",
        f"vg4    gs4  0  {gate_on_bottom:.4g}",
    ]
    for side in ("p", "n"):
        switch_lines += [
            device_line(f"s1{side}", f"top{side}", "0",   "vcmi",       "0", switch_group("s1", sizing.switches["s1"])),
            device_line(f"s2{side}", f"sum{side}", "gs2", f"top{side}", "0", switch_group("s2", sizing.switches["s2"])),
            device_line(f"s3{side}", "vcm",        "0",   f"bot{side}", "0", switch_group("s3", sizing.switches["s3"])),
            device_line(f"s4{side}", f"bot{side}", "gs4", f"dac{side}", "0", switch_group("s4", sizing.switches["s4"])),
        ]
    return sizing_templates().get_template("loop.sp.j2").render(
        title=f"hand-sized OTA in the integrator {corner_name} vdd={vdd:g}", library=gmid.library(kit),
        process=process, temp=f"{temp:g}", vdd=f"{vdd:g}", iref=f"{sizing.iref:g}", vcmi=f"{sizing.vcmi:g}",
        vcm=f"{sizing.vcm:g}", step_half=STEP / 2, cs=f"{sizing.cs:g}", ci=f"{sizing.ci:g}", cl=f"{sizing.cl:g}",
        cc=f"{sizing.cmfb_capacitance:g}", cmc_start=0.7, bias=bias_lines, core=core_lines, switches=switch_lines)


def sizing_templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def held_step_deck(sizing, corner_name, vdd, netlist, kit=gmid.KIT):
    """Held-phase DAC step of the integrator schematic, the bootstrapped gates boost x VDD above their levels."""
    process, temp = gmid.corner(corner_name)
    return sizing_templates().get_template("held_step.sp.j2").render(
        title=f"integrator schematic, held DAC step {corner_name} vdd={vdd:g}", library=gmid.library(kit),
        process=process, temp=f"{temp:g}", netlist=Path(netlist).resolve(), vdd=f"{vdd:g}",
        iref=f"{sizing.iref:g}", vcmi=f"{sizing.vcmi:g}", vcm=f"{sizing.vcm:g}", step_half=STEP / 2,
        gate_top=f"{sizing.vcmi + sizing.boost * vdd:.4g}", gate_bottom=f"{sizing.vcm + sizing.boost * vdd:.4g}",
        cl=f"{sizing.cl:g}")
