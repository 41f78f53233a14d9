# ------------------------------------------------------------------------------
# kit.py   kit devices, corners, ngspice runs and table files
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "gmid"
KIT = "sky130A"
PREFIX = "sky130_fd_pr__"

# Diffusion of a one-finger leaf as Magic extracts it (2 um finger: ad = 0.58 um2)
DIFFUSION_UM = 0.29


class GmidError(ValueError):
    pass


# ==============================================================================
# Devices, corners and grids
# ==============================================================================

@dataclass(frozen=True)
class Device:
    name: str
    sign: int
    lengths: tuple

    @property
    def model(self):
        return PREFIX + self.name

    @property
    def polarity(self):
        return "nmos" if self.sign > 0 else "pmos"


# The lengths stop at the shortest bin of each device (the LVT PMOS has no
# bin below 0.35 um).
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
DEVICES = {device.name: device for device in (
    Device("nfet_01v8",     1,  LENGTHS),
    Device("pfet_01v8",     -1, LENGTHS),
    Device("nfet_01v8_lvt", 1,  LENGTHS),
    Device("pfet_01v8_lvt", -1, LENGTHS[3:]),
)}

CORNERS = {
    "tt_27c":  ("tt", 27.0),
    "ss_125c": ("ss", 125.0),
    "ss_m40c": ("ss", -40.0),
    "ff_m40c": ("ff", -40.0),
    "ff_125c": ("ff", 125.0),
}


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return numpy.round(self.start + self.step * numpy.arange(count), 9)


def device(name):
    name = str(name)
    short = name[len(PREFIX):] if name.startswith(PREFIX) else name
    if short not in DEVICES:
        raise GmidError(f"device {name} has no table in kahsettle (devices: {', '.join(DEVICES)})")
    return DEVICES[short]


def corner(name):
    if name not in CORNERS:
        raise GmidError(f"corner {name} has no table (corners: {', '.join(CORNERS)})")
    return CORNERS[name]


# ==============================================================================
# Kit
# ==============================================================================

def library(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"kit {kit} is not installed under PDK_ROOT ({pdk_root})")
    return path


def check_model(kit, model):
    models = library(kit).parent / "continuous" / "models_fet.spice"
    if not models.is_file() or not re.search(rf"^\.subckt\s+{re.escape(model)}\s", models.read_text(), re.M):
        raise GmidError(f"kit {kit} has no device {model}")


# ==============================================================================
# ngspice
# ==============================================================================

def templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def ngspice_version(program="ngspice"):
    try:
        result = subprocess.run([program, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GmidError(f"{program} is not installed") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise GmidError(f"{program} -v printed no version")
    return match[0]


def run_deck(text, run_dir, name, program="ngspice"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run([program, "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GmidError(f"{program} is not installed") from None
    log = run_dir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|Error|ERROR)\b", line) or "could not find a valid modelname" in line]
    if result.returncode or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise GmidError(f"ngspice failed on {deck} ({detail}); see {log}")
    return log


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice wrote no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"Flags:\s*(\S+)", header)
    if not (variables and points and flags) or flags[1] != "real":
        raise GmidError(f"{path} has a header kahsettle cannot read")
    count, length = int(variables[1]), int(points[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.M)
    if len(names) != count:
        raise GmidError(f"{path} names {len(names)} of {count} variables")
    body = numpy.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size != count * length:
        raise GmidError(f"{path} holds {body.size} values where {count * length} were expected")
    body = body.reshape(length, count)
    # ngspice wraps current and voltage vectors as i(...) and v(...)
    names = [re.sub(r"^[iv]\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: body[:, index] for index, name in enumerate(names)}


def vector(unit, model, quantity):
    return f"@m.x{unit}.m{model}[{quantity}]"


# ==============================================================================
# Table files
# ==============================================================================

def read_archive(path, label):
    """Arrays of a table file, which fails on a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no {label} {path}; build it with kahsettle gmid")
    try:
        with numpy.load(path, allow_pickle=False) as archive:
            return {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{label} {path} cannot be read ({type(error).__name__}: {error})") from None
