# ------------------------------------------------------------------------------
# gmid.py   gm/ID tables of the kit's devices
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import tempfile
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

# ROOT and PREFIX are imported for the modules that read them from here
from .kit import (CORNERS, DIFFUSION_UM, KIT, PREFIX, ROOT, GmidError, Sweep, check_model, corner, device, library,
                  ngspice_version, read_archive, read_raw, run_deck, templates, vector)


# ==============================================================================
# Grids
# ==============================================================================

VGS = Sweep(0.0, 1.8, 0.025)
VDS = Sweep(0.0, 1.8, 0.025)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

# Magnitudes of the operating-point vectors, one finger each. capbd and capbs
# are the junctions of the leaf's diffusion, which cdd leaves out.
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "capbd", "capbs")

# Design table set, one finger width per device
TABLE_SET = (("nfet_01v8", 2.0), ("pfet_01v8", 2.0))


def width(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise GmidError(f"finger width must be a number in um, got {value!r}") from None
    if not math.isfinite(value) or not 0.42 <= value <= 100:
        raise GmidError(f"finger width {value!r} um lies outside 0.42 um to 100 um")
    return round(value, 3)


def width_tag(value):
    return f"{value:.2f}".replace(".", "p")


def table_name(device_name, corner_name, w):
    return f"{device(device_name).name}_{corner_name}_w{width_tag(width(w))}"


# ==============================================================================
# Tables
# ==============================================================================

def unit_name(l_index, vsb_index):
    return f"m{l_index}_{vsb_index}"


def device_deck(device_name, corner_name, w, kit=KIT, raw="table.raw"):
    part = device(device_name)
    process, temp = corner(corner_name)
    w = width(w)
    units = []
    for l_index, l in enumerate(part.lengths):
        for vsb_index, vsb in enumerate(VSB):
            units.append({"name": unit_name(l_index, vsb_index), "l": l, "source": f"{part.sign * vsb:g}"})
    names = [vector(unit["name"], part.model, quantity) for unit in units for quantity in QUANTITIES]
    saves = [" ".join(names[index:index + 12]) for index in range(0, len(names), 12)]
    overlap_units = [unit_name(l_index, 0) for l_index in range(len(part.lengths))]
    return templates().get_template("device.sp.j2").render(
        title=f"gm/ID table {part.name} {corner_name} w={w:g}", library=library(kit), process=process,
        temp=f"{temp:g}", sign=part.sign, model=part.model, w=f"{w:g}", ad=f"{DIFFUSION_UM * w:.4g}",
        pd=f"{2 * (w + DIFFUSION_UM):.4g}", units=units, saves=saves, vgs=VGS, vds=VDS, raw=raw,
        overlap_units=overlap_units)


OVERLAPS = ("cgso", "cgdo", "cgbo")


def read_overlaps(log, count):
    """Overlap parameters (F/m) of each length's bin, in the order printed."""
    text = Path(log).read_text()
    blocks = re.split(r"^\s*model\s+\S+", text, flags=re.M)[1:]
    values = {name: [] for name in OVERLAPS}
    for block in blocks:
        for name in OVERLAPS:
            match = re.search(rf"^\s*{name}\s+(\S+)\s*$", block, re.M)
            if match:
                try:
                    values[name].append(float(match[1]))
                except ValueError:
                    raise GmidError(f"{log} prints {name} = {match[1]!r}, which is not a number") from None
    for name in OVERLAPS:
        if len(values[name]) != count or not all(math.isfinite(value) and value >= 0 for value in values[name]):
            raise GmidError(f"{log} prints {len(values[name])} values of {name} where {count} were expected")
    return {name: numpy.array(values[name]) for name in OVERLAPS}


def build(device_name, corner_name, w, out_dir, kit=KIT, run_root=None):
    part = device(device_name)
    corner(corner_name)
    w = width(w)
    library(kit)
    check_model(kit, part.model)
    name = table_name(part.name, corner_name, w)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = Path(run_root or out_dir / "run") / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    text = device_deck(part.name, corner_name, w, kit)
    log = run_deck(text, run_dir, name)
    raw = read_raw(run_dir / "table.raw")
    overlaps = read_overlaps(log, len(part.lengths))

    vgs, vds = VGS.values, VDS.values
    shape = (len(part.lengths), len(VSB), len(vds), len(vgs))
    arrays = {}
    for quantity in QUANTITIES:
        grid = numpy.empty(shape)
        for l_index in range(len(part.lengths)):
            for vsb_index in range(len(VSB)):
                key = vector(unit_name(l_index, vsb_index), part.model, quantity).lower()
                if key not in raw:
                    raise GmidError(f"ngspice saved no {key} in {run_dir / 'table.raw'}")
                values = raw[key]
                if values.size != len(vgs) * len(vds) or not numpy.all(numpy.isfinite(values)):
                    raise GmidError(f"{key} in {run_dir / 'table.raw'} is incomplete or not finite")
                grid[l_index, vsb_index] = numpy.abs(values).reshape(len(vds), len(vgs))
        arrays[quantity] = grid
    metadata = {"device": part.name, "model": part.model, "corner": corner_name, "kit": kit,
                "temp": f"{corner(corner_name)[1]:g}", "process": corner(corner_name)[0],
                "w": f"{w:g}", "ngspice": ngspice_version(), "deck": text,
                "diffusion": f"ad = as = {DIFFUSION_UM} um x w, pd = ps = 2 (w + {DIFFUSION_UM} um)"}
    path = out_dir / f"{name}.npz"
    with tempfile.NamedTemporaryFile(dir=out_dir, prefix=".stage-", suffix=".npz", delete=False) as stage:
        numpy.savez_compressed(stage, l=numpy.array(part.lengths), vsb=numpy.array(VSB), vds=vds, vgs=vgs,
                               **{quantity: arrays[quantity].astype(numpy.float32) for quantity in QUANTITIES},
                               **overlaps,
                               **{f"meta_{key}": numpy.array(value) for key, value in metadata.items()})
    os.chmod(stage.name, 0o644)
    os.replace(stage.name, path)
    (run_dir / "table.raw").unlink()
    return path


# ==============================================================================
# Lookup
# ==============================================================================

# Currents and conductances span decades, so they are interpolated in
# logarithm. Each quantity is a monotone cubic (pchip) along VGS and linear
# along VDS and VSB. Above VDS = 0.1 V that keeps id and gm within 1 % of a
# direct operating point, and below it the logarithm of a current that
# vanishes at VDS = 0 costs up to 2.5 %.
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
FLOOR = 1e-30
LENGTH_TOLERANCE = 1e-6
META = ("device", "model", "corner", "kit", "temp", "process", "w", "ngspice", "deck", "diffusion")


# numpy.minimum and numpy.maximum in place of numpy.clip, which costs several
# times more on the short arrays of the model's solvers
NEIGHBOUR_BULK = numpy.array([[0], [0], [1], [1]])
NEIGHBOUR_DRAIN = numpy.array([[0], [1], [0], [1]])


def bracket(axis, values):
    index = numpy.minimum(numpy.maximum(numpy.searchsorted(axis, values, side="right") - 1, 0), axis.size - 2)
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


class Table:
    def __init__(self, path, arrays, metadata):
        self.path = Path(path)
        self.metadata = metadata
        self.device = device(metadata["device"])
        self.corner = metadata["corner"]
        self.kit = metadata["kit"]
        self.w = float(metadata["w"])
        self.l = arrays["l"]
        self.vsb = arrays["vsb"]
        self.vds = arrays["vds"]
        self.vgs = arrays["vgs"]
        self.arrays = {quantity: arrays[quantity] for quantity in QUANTITIES}
        self.overlaps = {name: arrays[name] for name in OVERLAPS}
        self.interpolators = {}

    @classmethod
    def load(cls, path):
        path = Path(path)
        contents = read_archive(path, "table")
        missing = [key for key in ("l", "vsb", "vds", "vgs", *QUANTITIES, *OVERLAPS,
                                   *(f"meta_{key}" for key in META)) if key not in contents]
        if missing:
            raise GmidError(f"{path} lacks {', '.join(missing)}")
        metadata = {key: str(contents[f"meta_{key}"]) for key in META}
        axes = [contents[key].astype(float) for key in ("l", "vsb", "vds", "vgs")]
        for name, axis in zip(("l", "vsb", "vds", "vgs"), axes):
            if axis.ndim != 1 or axis.size < 2 or not numpy.all(numpy.diff(axis) > 0):
                raise GmidError(f"{path} has a garbled {name} axis")
        shape = tuple(axis.size for axis in axes)
        arrays = dict(zip(("l", "vsb", "vds", "vgs"), axes))
        for quantity in QUANTITIES:
            values = contents[quantity].astype(float)
            if values.shape != shape or not numpy.all(numpy.isfinite(values)):
                raise GmidError(f"{path} has a garbled {quantity} array")
            arrays[quantity] = values
        for name in OVERLAPS:
            values = contents[name].astype(float)
            if values.shape != shape[:1] or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
                raise GmidError(f"{path} has a garbled {name} array")
            arrays[name] = values
        try:
            float(metadata["w"])
        except ValueError:
            raise GmidError(f"{path} has a garbled finger width") from None
        table = cls(path, arrays, metadata)
        corner(table.corner)
        try:
            library(table.kit)
        except GmidError as error:
            raise GmidError(f"{path} was built for kit {table.kit} ({error})") from None
        return table

    # --------------------------------------------------------------------------
    # Grid checks
    # --------------------------------------------------------------------------

    def length_index(self, l):
        try:
            l = float(l)
        except (TypeError, ValueError):
            raise GmidError(f"L must be a number in um, got {l!r}") from None
        matches = numpy.flatnonzero(numpy.abs(self.l - l) < LENGTH_TOLERANCE)
        if not matches.size:
            lengths = ", ".join(f"{value:g}" for value in self.l)
            raise GmidError(f"L = {l:g} um is not in {self.path.name} (lengths {lengths} um); "
                            f"the models are binned, so no length is interpolated")
        return int(matches[0])

    def inside(self, name, values, axis):
        values = numpy.asarray(values, dtype=float)
        low, high = axis[0], axis[-1]
        least, greatest = values.min(), values.max()
        if least >= low and greatest <= high:
            return values
        if not numpy.all(numpy.isfinite(values)):
            raise GmidError(f"{name} must be finite")
        if numpy.any(values < low - 1e-9) or numpy.any(values > high + 1e-9):
            bad = values[(values < low - 1e-9) | (values > high + 1e-9)].flat[0]
            sense = ", magnitudes for PMOS" if self.device.sign < 0 else ""
            raise GmidError(f"{name} = {bad:g} V lies outside the table ({low:g} V to {high:g} V{sense}) "
                            f"of {self.path.name}")
        return numpy.clip(values, low, high)

    def coefficients(self, l_index, quantity):
        key = (l_index, quantity)
        if key not in self.interpolators:
            values = self.arrays[quantity][l_index]
            if quantity in LOGARITHMIC:
                values = numpy.log(numpy.maximum(values, FLOOR))
            self.interpolators[key] = PchipInterpolator(self.vgs, values, axis=-1).c
        return self.interpolators[key]

    def interpolate(self, l_index, quantity, vgs, vds, vsb):
        poly = self.coefficients(l_index, quantity)
        gate, _ = bracket(self.vgs, vgs)
        offset = vgs - self.vgs[gate]
        drain, drain_weight = bracket(self.vds, vds)
        bulk, bulk_weight = bracket(self.vsb, vsb)

        # The four neighbours in VSB and VDS in one gather
        cell = poly[:, gate, bulk + NEIGHBOUR_BULK, drain + NEIGHBOUR_DRAIN]
        value = ((cell[0] * offset + cell[1]) * offset + cell[2]) * offset + cell[3]
        bulk_share = numpy.where(NEIGHBOUR_BULK, bulk_weight, 1 - bulk_weight)
        drain_share = numpy.where(NEIGHBOUR_DRAIN, drain_weight, 1 - drain_weight)
        return (bulk_share * drain_share * value).sum(axis=0)

    # --------------------------------------------------------------------------
    # Operating point of one finger
    # --------------------------------------------------------------------------

    def at(self, l, vgs, vds, vsb, quantities=QUANTITIES):
        """Quantities of one finger in SI units, with magnitudes for PMOS."""
        l_index = self.length_index(l)
        vgs = self.inside("VGS", vgs, self.vgs)
        vds = self.inside("VDS", vds, self.vds)
        vsb = self.inside("VSB", vsb, self.vsb)
        vgs, vds, vsb = numpy.broadcast_arrays(vgs, vds, vsb)
        result = {}
        for quantity in quantities:
            if quantity not in QUANTITIES:
                raise GmidError(f"the table holds no {quantity}")
            values = self.interpolate(l_index, quantity, vgs.ravel(), vds.ravel(), vsb.ravel())
            if quantity in LOGARITHMIC:
                values = numpy.exp(values)
            result[quantity] = values.reshape(vgs.shape)
        return result

    # --------------------------------------------------------------------------
    # gm/ID queries
    # --------------------------------------------------------------------------

    def sweep(self, l, vds, vsb, step=0.001, quantities=QUANTITIES):
        """One finger against VGS at a fixed VDS and VSB."""
        vgs = numpy.arange(self.vgs[0], self.vgs[-1] + step / 2, step)
        return vgs, self.at(l, vgs, float(vds), float(vsb), quantities)

    def from_gm_id(self, gm_id, l, vds, vsb):
        """Bias of one finger for a gm/ID, at the highest VGS that gives it."""
        try:
            gm_id = float(gm_id)
        except (TypeError, ValueError):
            raise GmidError(f"gm/ID must be a number in 1/V, got {gm_id!r}") from None
        if not math.isfinite(gm_id):
            raise GmidError("gm/ID must be finite")
        vgs, point = self.sweep(l, vds, vsb, quantities=("id", "gm"))
        ratio = point["gm"] / numpy.maximum(point["id"], FLOOR)
        if not ratio.min() <= gm_id <= ratio.max():
            raise GmidError(f"gm/ID = {gm_id:g} /V lies outside {ratio.min():.2f} to {ratio.max():.2f} /V "
                            f"of {self.device.name} at L = {float(l):g} um, VDS = {float(vds):g} V, "
                            f"VSB = {float(vsb):g} V")

        # The PMOS curve has a hump in moderate inversion, so one gm/ID can
        # occur at up to three biases. The highest VGS is taken, because it
        # has the highest fT and the smallest device for the current.
        last = int(numpy.flatnonzero(ratio >= gm_id)[-1])
        if last == ratio.size - 1:
            bias = float(vgs[last])
        else:
            high, low = ratio[last], ratio[last + 1]
            bias = float(vgs[last] + (high - gm_id) / (high - low) * (vgs[last + 1] - vgs[last]))
        return self.figures(l, bias, vds, vsb)

    def overlap(self, l):
        """Overlap capacitances of one finger (F) at the gate's source, drain and bulk edges."""
        l_index = self.length_index(l)
        return {"cgs": self.overlaps["cgso"][l_index] * self.w * 1e-6,
                "cgd": self.overlaps["cgdo"][l_index] * self.w * 1e-6,
                "cgb": self.overlaps["cgbo"][l_index] * float(self.l[l_index]) * 1e-6}

    def gate_total(self, l, cgg):
        return cgg + sum(self.overlap(l).values())

    # fT and the capacitance per width count the overlaps, which the
    # operating-point cgg leaves out.
    def figures(self, l, vgs, vds, vsb):
        point = {key: float(value) for key, value in self.at(l, vgs, vds, vsb).items()}
        total = self.gate_total(l, point["cgg"])
        return {
            "vgs":        float(vgs),
            "gm_id":      point["gm"] / point["id"],
            "id_per_um":  point["id"] / self.w,
            "gain":       point["gm"] / point["gds"],
            "ft":         point["gm"] / (2 * math.pi * total),
            "cgg_total":  total,
            "cgg_per_um": total / self.w,
            **point,
        }


def load(out_dir, device_name, corner_name, w, kit=None):
    part = device(device_name)
    corner(corner_name)
    w = width(w)
    table = Table.load(Path(out_dir) / f"{table_name(part.name, corner_name, w)}.npz")
    found = (table.device.name, table.corner, round(table.w, 3))
    if found != (part.name, corner_name, w):
        raise GmidError(f"{table.path} holds {found[0]} at {found[1]}, w = {found[2]:g} um, "
                        f"not what its name says, so rebuild it")
    if kit is not None and table.kit != kit:
        raise GmidError(f"{table.path} was built for kit {table.kit}, not {kit}")
    return table


# ==============================================================================
# Table set
# ==============================================================================

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def table_jobs(out_dir, kit=KIT, run_root=None):
    """Builds of the design set at every corner, once every model is found in the kit."""
    library(kit)
    for name, _ in TABLE_SET:
        check_model(kit, device(name).model)
    run_root = Path(run_root or Path(out_dir) / "run")
    return [lambda name=name, w=w, corner_name=corner_name: build(name, corner_name, w, out_dir, kit, run_root)
            for name, w in TABLE_SET for corner_name in CORNERS]


# ==============================================================================
# Comparison with a direct operating point
# ==============================================================================

COMPARED = ("id", "gm", "gds", "cgg")


def compare_points(count, seed=1):
    generator = numpy.random.default_rng(seed)
    points = []
    for name, w in TABLE_SET:
        lengths = device(name).lengths
        for index in range(count):
            points.append({"device": name, "w": w, "l": lengths[index % len(lengths)],
                           "vgs": round(float(generator.uniform(0.3, 1.8)), 4),
                           "vds": round(float(generator.uniform(0.05, 1.8)), 4),
                           "vsb": round(float(generator.uniform(0.0, 0.8)), 4)})
    return points


def compare_deck(corner_name, points, kit=KIT, raw="points.raw"):
    process, temp = corner(corner_name)
    units = []
    for index, point in enumerate(points):
        part = device(point["device"])
        source = part.sign * point["vsb"]
        units.append({"name": f"p{index}", "model": part.model, "w": f"{point['w']:g}", "l": f"{point['l']:g}",
                      "ad": f"{DIFFUSION_UM * point['w']:.4g}", "pd": f"{2 * (point['w'] + DIFFUSION_UM):.4g}",
                      "source": f"{source:.6g}", "gate": f"{source + part.sign * point['vgs']:.6g}",
                      "drain": f"{source + part.sign * point['vds']:.6g}"})
    names = [vector(unit["name"], unit["model"], quantity) for unit in units for quantity in COMPARED]
    saves = [" ".join(names[index:index + 12]) for index in range(0, len(names), 12)]
    return templates().get_template("points.sp.j2").render(
        title=f"gm/ID table points {corner_name}", library=library(kit), process=process, temp=f"{temp:g}",
        units=units, saves=saves, raw=raw)


def compare(tables_dir, corner_name, points, run_dir, kit=KIT):
    tables = {name: load(tables_dir, name, corner_name, w, kit) for name, w in TABLE_SET}
    text = compare_deck(corner_name, points, kit)
    run_deck(text, run_dir, f"points_{corner_name}")
    raw = read_raw(Path(run_dir) / "points.raw")

    errors = []
    for index, point in enumerate(points):
        part = device(point["device"])
        looked_up = tables[part.name].at(point["l"], point["vgs"], point["vds"], point["vsb"], COMPARED)
        row = dict(point, corner=corner_name)
        for quantity in COMPARED:
            key = vector(f"p{index}", part.model, quantity).lower()
            if key not in raw:
                raise GmidError(f"ngspice saved no {key} in {Path(run_dir) / 'points.raw'}")
            direct = abs(float(raw[key][0]))
            row[quantity] = float(looked_up[quantity]) / direct - 1 if direct > 0 else math.inf
        errors.append(row)
    return errors


# ==============================================================================
# Figures
# ==============================================================================

PLOT_DEVICES  = ("nfet_01v8", "pfet_01v8")
PLOT_LENGTHS  = (0.18, 0.5, 1.0)
PLOT_VDS      = 0.6
PLOT_VSB      = 0.0
PLOT_DPI      = 100
DENSITY_FLOOR = 1e-10

PLOTS = {
    "density": ("current density ID/W (A/um)", "gm/ID (1/V)"),
    "ft":      ("gm/ID (1/V)", "fT (GHz)"),
    "gain":    ("gm/ID (1/V)", "intrinsic gain gm/gds"),
}


def plot_curves(table, l):
    vgs, point = table.sweep(l, PLOT_VDS, PLOT_VSB, step=0.005, quantities=("id", "gm", "gds", "cgg"))
    density = point["id"] / table.w
    keep = density > DENSITY_FLOOR
    gm_id = (point["gm"] / point["id"])[keep]
    return {"density": (density[keep], gm_id),
            "ft":      (gm_id, (point["gm"] / (2 * math.pi * table.gate_total(l, point["cgg"])))[keep] / 1e9),
            "gain":    (gm_id, (point["gm"] / point["gds"])[keep])}


def plot_tables(tables_dir, kit=KIT):
    library(kit)
    widths = dict(TABLE_SET)
    return {(name, corner_name): load(tables_dir, name, corner_name, widths[name], kit)
            for name in PLOT_DEVICES for corner_name in CORNERS}


def plot(tables, out_dir):
    """Figures of the tables that plot_tables loads."""
    from matplotlib.figure import Figure

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    written = []
    for name in PLOT_DEVICES:
        part = device(name)
        curves = {(corner_name, l): plot_curves(tables[name, corner_name], l)
                  for corner_name in CORNERS for l in PLOT_LENGTHS}
        first = tables[name, next(iter(CORNERS))]
        drain, bulk = ("VDS", "VSB") if part.sign > 0 else ("VSD", "VBS")
        for kind, (x_label, y_label) in PLOTS.items():
            figure = Figure(figsize=(10, 3.5))
            figure.subplots_adjust(left=0.07, right=0.99, bottom=0.15, top=0.84, wspace=0.06)
            panels = figure.subplots(1, len(PLOT_LENGTHS), sharey=True)
            for panel, l in zip(panels, PLOT_LENGTHS):
                for corner_name in CORNERS:
                    x, y = curves[corner_name, l][kind]
                    panel.plot(x, y, label=corner_name, linewidth=1.2)
                panel.set_title(f"L = {l:g} um, {drain} = {PLOT_VDS:g} V, {bulk} = {PLOT_VSB:g} V",
                                fontsize="medium")
                panel.set_xlabel(x_label)
                panel.grid(True, alpha=0.3)
                if kind == "density":
                    panel.set_xscale("log")
                else:
                    panel.set_yscale("log")
            panels[0].set_ylabel(y_label)
            panels[0].legend(fontsize="small")
            figure.suptitle(f"{part.model}, one finger of W = {first.w:g} um, "
                            f"{first.kit}, {first.metadata['ngspice']}")
            path = out_dir / f"{name}_{kind}.png"
            figure.savefig(path, format="png", dpi=PLOT_DPI, metadata={"Software": None},
                           pil_kwargs={"compress_level": 9})
            written.append(path)
    return written


# ==============================================================================
# One point
# ==============================================================================

def lookup(tables_dir, device_name, corner_name, w, l, vds, vsb, vgs=None, gm_id=None, kit=KIT):
    part = device(device_name)
    corner(corner_name)
    library(kit)
    check_model(kit, part.model)
    table = load(tables_dir, part.name, corner_name, w, kit)
    if (vgs is None) == (gm_id is None):
        raise GmidError("give exactly one of VGS and gm/ID")
    if gm_id is None:
        return table.figures(l, vgs, vds, vsb)
    return table.from_gm_id(gm_id, l, vds, vsb)
