# ------------------------------------------------------------------------------
# switch_tables.py   switch on-resistance and junction tables
# ------------------------------------------------------------------------------

import math
import numbers
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

from .kit import (CORNERS, DIFFUSION_UM, KIT, GmidError, Sweep, check_model, corner, device, library,
                  ngspice_version, read_archive, read_raw, run_deck, templates, vector)


# ==============================================================================
# Switches, supplies and grids
# ==============================================================================

@dataclass(frozen=True)
class Switch:
    name: str
    device: str
    w: float
    l: float
    boosted: bool

    @property
    def model(self):
        return device(self.device).model

    @property
    def sign(self):
        return device(self.device).sign

    @property
    def rows(self):
        return BOOSTS if self.boosted else (None,)


# The LVT PMOS has no bin below 0.35 um.
SWITCHES = {switch.name: switch for switch in (
    Switch("boot", "nfet_01v8",     4.0, 0.15, True),
    Switch("nlvt", "nfet_01v8_lvt", 4.0, 0.35, False),
    Switch("plvt", "pfet_01v8_lvt", 4.0, 0.35, False),
)}

SUPPLIES         = (1.62, 1.8)
BOOSTS           = (1.0, 0.95, 0.9)
LEVEL            = Sweep(0.0, 1.8, 0.01)
DROP             = 1e-3
SUPPLY_TOLERANCE = 1e-3
LEVEL_TOLERANCE  = 1e-9
BOOST_TOLERANCE  = 1e-9

# Values are per finger. The conductance is the terminal current over the drop,
# and the rest are magnitudes of the device's operating-point vectors.
QUANTITIES = ("conductance", "gds", "capbd", "capbs", "cgd", "cgs", "cdd")
OP_VECTORS = QUANTITIES[1:]

INTERPOLATION = "pchip in level on the 10 mV grid, linear in boost"


def supply_tag(vdd):
    return f"{vdd:g}".replace(".", "p")


def levels(vdd):
    values = LEVEL.values
    return values[values <= vdd + LEVEL_TOLERANCE]


def unit_name(switch_name, vdd, boost):
    name = f"{switch_name}_{supply_tag(vdd)}"
    return name if boost is None else f"{name}_b{round(boost * 100):03d}"


def array_name(quantity, switch_name, vdd):
    return f"{quantity}_{switch_name}_{supply_tag(vdd)}"


def shapes():
    expected = {"supply": (len(SUPPLIES),), "boost": (len(BOOSTS),)}
    for vdd in SUPPLIES:
        count = len(levels(vdd))
        expected[f"level_{supply_tag(vdd)}"] = (count,)
        for switch in SWITCHES.values():
            for quantity in QUANTITIES:
                expected[array_name(quantity, switch.name, vdd)] = (len(switch.rows), count)
    return expected


METADATA = ("corner", "kit", "ngspice", "deck")


# ==============================================================================
# Deck
# ==============================================================================

def switch_deck(corner_name, kit=KIT, raw="table.raw"):
    process, temp = corner(corner_name)
    supplies = [{"node": f"vdd{supply_tag(vdd)}", "vdd": f"{vdd:g}"} for vdd in SUPPLIES]
    units = []
    names = ["v(level)"]
    for switch in SWITCHES.values():
        for vdd in SUPPLIES:
            node = f"vdd{supply_tag(vdd)}"
            for boost in switch.rows:
                name = unit_name(switch.name, vdd, boost)
                if switch.boosted:
                    gate, body = f"g{name}", "0"
                elif switch.sign > 0:
                    gate, body = node, "0"
                else:
                    gate, body = "0", node
                units.append({"name": name, "model": switch.model, "gate": gate, "body": body,
                              "supply": node, "boost": None if boost is None else f"{boost:g}",
                              "w": f"{switch.w:g}", "l": f"{switch.l:g}",
                              "ad": f"{DIFFUSION_UM * switch.w:.4g}",
                              "pd": f"{2 * (switch.w + DIFFUSION_UM):.4g}"})
                names += [f"i(vd{name})", f"i(vs{name})"]
                names += [vector(name, switch.model, quantity) for quantity in OP_VECTORS]
    saves = [" ".join(names[index:index + 12]) for index in range(0, len(names), 12)]
    return templates().get_template("switch.sp.j2").render(
        title=f"switch table {corner_name}", library=library(kit), process=process, temp=f"{temp:g}",
        drop=f"{DROP:g}", supplies=supplies, units=units, saves=saves, level=LEVEL, raw=raw)


# ==============================================================================
# Build
# ==============================================================================

def column(raw, key, path):
    key = key.lower()
    key = key[2:-1] if key[:2] in ("i(", "v(") and key.endswith(")") else key
    if key not in raw:
        raise GmidError(f"ngspice saved no {key} in {path}")
    values = raw[key]
    if values.shape != LEVEL.values.shape or not numpy.all(numpy.isfinite(values)):
        raise GmidError(f"{key} in {path} is incomplete or not finite")
    return values


def build(corner_name, out_dir, kit=KIT, run_root=None):
    process, temp = corner(corner_name)
    library(kit)
    for switch in SWITCHES.values():
        check_model(kit, switch.model)
    name = f"switch_{corner_name}"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = Path(run_root or out_dir / "run") / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    text = switch_deck(corner_name, kit)
    run_deck(text, run_dir, name)
    raw_path = run_dir / "table.raw"
    raw = read_raw(raw_path)

    sweep = column(raw, "v(level)", raw_path)
    if numpy.max(numpy.abs(sweep - LEVEL.values)) > 1e-6:
        raise GmidError(f"the level in {raw_path} does not follow the {LEVEL.step:g} V grid")

    arrays = {"supply": numpy.array(SUPPLIES), "boost": numpy.array(BOOSTS)}
    for vdd in SUPPLIES:
        count = len(levels(vdd))
        arrays[f"level_{supply_tag(vdd)}"] = LEVEL.values[:count]
        for switch in SWITCHES.values():
            grids = {quantity: numpy.empty((len(switch.rows), count)) for quantity in QUANTITIES}
            for row, boost in enumerate(switch.rows):
                unit = unit_name(switch.name, vdd, boost)
                drain = column(raw, f"i(vd{unit})", raw_path)
                source = column(raw, f"i(vs{unit})", raw_path)
                grids["conductance"][row] = (drain + source)[:count] / (2 * DROP)
                for quantity in OP_VECTORS:
                    values = column(raw, vector(unit, switch.model, quantity), raw_path)
                    grids[quantity][row] = numpy.abs(values[:count])
            for quantity in QUANTITIES:
                arrays[array_name(quantity, switch.name, vdd)] = grids[quantity]

    metadata = {"corner": corner_name, "kit": kit, "process": process, "temp": f"{temp:g}",
                "ngspice": ngspice_version(), "deck": text, "drop": f"{DROP:g}",
                "interpolation": INTERPOLATION,
                "switches": ", ".join(f"{switch.name} {switch.device} {switch.w:g}/{switch.l:g}"
                                      for switch in SWITCHES.values()),
                "diffusion": f"ad = as = {DIFFUSION_UM} um x w, pd = ps = 2 (w + {DIFFUSION_UM} um)"}
    path = out_dir / f"{name}.npz"
    with tempfile.NamedTemporaryFile(dir=out_dir, prefix=".stage-", suffix=".npz", delete=False) as stage:
        numpy.savez_compressed(stage, **arrays,
                               **{f"meta_{key}": numpy.array(value) for key, value in metadata.items()})
    os.chmod(stage.name, 0o644)
    os.replace(stage.name, path)
    raw_path.unlink()
    return path


def table_jobs(out_dir, kit=KIT, run_root=None):
    """Builds of the switch tables at every corner, once every model is found in the kit."""
    library(kit)
    for switch in SWITCHES.values():
        check_model(kit, switch.model)
    return [lambda corner_name=corner_name: build(corner_name, out_dir, kit, run_root) for corner_name in CORNERS]


# ==============================================================================
# Arguments
# ==============================================================================

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GmidError(f"{what} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise GmidError(f"{what} must be finite, got {value!r}")
    return value


def supply(vdd):
    value = number(vdd, "vdd")
    for candidate in SUPPLIES:
        if abs(value - candidate) <= SUPPLY_TOLERANCE:
            return candidate
    raise GmidError(f"vdd {value:g} V has no switch table (supplies {', '.join(f'{v:g} V' for v in SUPPLIES)})")


def level_at(vdd, level):
    value = number(level, "level")
    if not -LEVEL_TOLERANCE <= value <= vdd + LEVEL_TOLERANCE:
        raise GmidError(f"level {value:g} V lies outside 0 V to {vdd:g} V")
    return min(max(value, 0.0), vdd)


def fingers_of(value, what="fingers"):
    value = number(value, what)
    if value <= 0:
        raise GmidError(f"{what} must be above 0, got {value:g}")
    return value


def switch_of(name):
    if name not in SWITCHES:
        raise GmidError(f"switch {name!r} has no table (switches: {', '.join(SWITCHES)})")
    return SWITCHES[name]


# ==============================================================================
# Tables
# ==============================================================================

class SwitchTable:
    def __init__(self, path, arrays, metadata):
        self.path = Path(path)
        self.arrays = arrays
        self.metadata = metadata
        self.corner = metadata["corner"]
        self.kit = metadata["kit"]
        self.curves = {}

    @classmethod
    def load(cls, path):
        path = Path(path)
        contents = read_archive(path, "switch table")

        expected = shapes()
        missing = [key for key in [*expected, *(f"meta_{key}" for key in METADATA)] if key not in contents]
        if missing:
            raise GmidError(f"switch table {path} lacks {', '.join(missing)}")
        arrays = {}
        for key, shape in expected.items():
            values = contents[key]
            if values.shape != shape:
                raise GmidError(f"switch table {path} holds {key} of shape {values.shape}, not {shape}")
            if values.dtype.kind not in "fiu" or not numpy.all(numpy.isfinite(values)):
                raise GmidError(f"switch table {path} holds values in {key} that are not finite numbers")
            arrays[key] = values.astype(float)
        grids = {"supply": SUPPLIES, "boost": BOOSTS,
                 **{f"level_{supply_tag(vdd)}": levels(vdd) for vdd in SUPPLIES}}
        for key, grid in grids.items():
            if numpy.max(numpy.abs(arrays[key] - numpy.array(grid))) > 1e-9:
                raise GmidError(f"switch table {path} has a {key} grid other than kahsettle's, so rebuild it")
        metadata = {key[5:]: str(values) for key, values in contents.items() if key.startswith("meta_")}

        if metadata["corner"] not in CORNERS:
            raise GmidError(f"switch table {path} names corner {metadata['corner']}, which kahsettle lacks")
        try:
            library(metadata["kit"])
        except GmidError as error:
            raise GmidError(f"switch table {path} was built for kit {metadata['kit']} ({error})") from None
        return cls(path, arrays, metadata)

    # Lookup
    def curve(self, quantity, switch_name, vdd, row):
        key = (quantity, switch_name, vdd, row)
        if key not in self.curves:
            self.curves[key] = PchipInterpolator(self.arrays[f"level_{supply_tag(vdd)}"],
                                                 self.arrays[array_name(quantity, switch_name, vdd)][row])
        return self.curves[key]

    def value(self, quantity, switch, vdd, level, boost=1.0):
        if quantity not in QUANTITIES:
            raise GmidError(f"quantity {quantity!r} is not in the switch tables ({', '.join(QUANTITIES)})")
        part = switch_of(switch)
        vdd = supply(vdd)
        level = level_at(vdd, level)
        boost = number(boost, "boost")
        if not part.boosted:
            if boost != 1.0:
                raise GmidError(f"switch {part.name} has no boost")
            return float(self.curve(quantity, part.name, vdd, 0)(level))

        # Conductance is near linear in overdrive, so boost is interpolated linearly.
        fractions = numpy.array(BOOSTS)
        if not fractions.min() - BOOST_TOLERANCE <= boost <= fractions.max() + BOOST_TOLERANCE:
            raise GmidError(f"boost {boost:g} lies outside {fractions.min():g} to {fractions.max():g} of vdd")
        order = numpy.argsort(fractions)
        values = [float(self.curve(quantity, part.name, vdd, row)(level)) for row in order]
        return float(numpy.interp(boost, fractions[order], values))

    # Switches
    def boot_resistance(self, vdd, level, fingers, boost=1.0):
        fingers = fingers_of(fingers)
        conductance = self.value("conductance", "boot", vdd, level, boost) * fingers
        return 1 / conductance if conductance > 0 else math.inf

    def tgate_resistance(self, vdd, level, n_fingers, p_fingers):
        n_fingers = fingers_of(n_fingers, "n_fingers")
        p_fingers = fingers_of(p_fingers, "p_fingers")
        conductance = (self.value("conductance", "nlvt", vdd, level) * n_fingers
                       + self.value("conductance", "plvt", vdd, level) * p_fingers)
        return 1 / conductance if conductance > 0 else math.inf

    def junction(self, switch, vdd, level):
        return {"drain": self.value("capbd", switch, vdd, level),
                "source": self.value("capbs", switch, vdd, level)}


def load_set(tables_dir, kit=KIT):
    """Switch tables of every corner, each built for the kit."""
    tables = [SwitchTable.load(Path(tables_dir) / f"switch_{corner_name}.npz") for corner_name in CORNERS]
    for table in tables:
        if table.kit != kit:
            raise GmidError(f"{table.path} was built for kit {table.kit}, not {kit}")
    return tables


# ==============================================================================
# Plot
# ==============================================================================

def resistance(conductance):
    result = numpy.full(conductance.shape, numpy.nan)
    on = conductance > 0
    result[on] = 1 / conductance[on]
    return result


def plot(tables, path, vdd=1.62):
    from matplotlib.figure import Figure

    tables = list(tables.values() if isinstance(tables, dict) else tables)
    if not tables:
        raise GmidError("no switch table to plot")
    vdd = supply(vdd)
    tag = supply_tag(vdd)
    figure = Figure(figsize=(10, 7), layout="constrained")
    panels = figure.subplots(2, 2, sharex=True).ravel()

    # One finger each
    for panel, boost in zip(panels, BOOSTS):
        row = BOOSTS.index(boost)
        for table in tables:
            conductance = table.arrays[array_name("conductance", "boot", vdd)][row]
            panel.plot(table.arrays[f"level_{tag}"], resistance(conductance), label=table.corner)
        boot = SWITCHES["boot"]
        panel.set_title(f"bootstrapped {boot.device} {boot.w:g}/{boot.l:g} um, boost {boost:g} vdd", fontsize="medium")
    panel = panels[len(BOOSTS)]
    for table in tables:
        conductance = (table.arrays[array_name("conductance", "nlvt", vdd)][0]
                       + table.arrays[array_name("conductance", "plvt", vdd)][0])
        panel.plot(table.arrays[f"level_{tag}"], resistance(conductance), label=table.corner)
    panel.set_title(f"LVT transmission gate, {SWITCHES['nlvt'].w:g}/{SWITCHES['nlvt'].l:g} um each", fontsize="medium")

    for panel in panels:
        panel.set_yscale("log")
        panel.set_ylabel("resistance (ohm)")
        panel.grid(True, which="both", alpha=0.3)
        panel.legend(fontsize="small")
    for panel in panels[2:]:
        panel.set_xlabel("level (V)")
    figure.suptitle(f"switch resistance at vdd {vdd:g} V, 1 mV across")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=120)
    return path
