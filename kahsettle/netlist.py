# ------------------------------------------------------------------------------
# netlist.py   schematic of a tile-map cell
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from . import gmid
from .tiles import DEVICES, TileError


def banner(name, source, writer="netlist"):
    yield "* " + "-" * 78
    yield f"* {name}.spice   written by kahsettle {writer} from {source}"
    yield "* " + "-" * 78
    yield ""


def lines(tilemap):
    yield from banner(tilemap.cell, tilemap.path.name)
    yield from subcircuit(tilemap)


# The fingers of one letter are one MOS line with m and mult. ngspice copies
# the kit's model for every instance and looks each copy up by name, so its
# set-up time grows with the square of the instance count, and an integrator
# of one line per finger took 37 s before any analysis. mult beside m keeps
# the kit's mismatch of N fingers (DR28).
def subcircuit(tilemap):
    yield f".subckt {tilemap.cell} {' '.join(tilemap.ports)}"
    counts = tilemap.counts()
    written = set()
    for row, column, unit in sorted(tilemap.units(), key=lambda item: (item[0], item[1])):
        terminals = DEVICES[unit.device][1]
        nets = " ".join(unit.nets[terminal] for terminal in terminals)
        size = f"w={unit.w:g} l={unit.l:g}{junctions(unit.device, unit.w)}"
        if DEVICES[unit.device][0] != "mos":
            yield f"X{unit.letter}_{row}_{column} {nets} {unit.device} {size}"
        elif unit.letter not in written:
            written.add(unit.letter)
            count = counts[unit.letter]
            # ngspice ignores case, so a dummy's lower-case letter gets a suffix
            name = f"X{unit.letter}" if unit.letter.isupper() else f"X{unit.letter}_dummy"
            yield f"{name} {nets} {unit.device} {size} m={count} mult={count}"
    yield f".ends {tilemap.cell}"


# The kit's wrapper takes no junction without these, so a schematic would
# leave out the drain and source capacitance that the tables and the model count.
def junctions(device, w):
    if DEVICES[device][0] != "mos":
        return ""
    area = gmid.DIFFUSION_UM * w
    perimeter = 2 * (w + gmid.DIFFUSION_UM)
    return f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def write(tilemap, out_path):
    write_checked(lines(tilemap), out_path, lambda path: check(tilemap, path))


def write_checked(text_lines, out_path, check_written):
    """Writes beside the target and replaces it only once the check passes."""
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(f".{out_path.name}.partial")
    try:
        partial.write_text("\n".join(text_lines) + "\n")
        check_written(partial)
        os.replace(partial, out_path)
    finally:
        if partial.exists():
            partial.unlink()


# ==============================================================================
# Netlist against its map
# ==============================================================================

def totals(tilemap):
    result = {}
    for _, _, unit in tilemap.units():
        count, width, area = result.get(unit.letter, (0, 0.0, 0.0))
        result[unit.letter] = (count + 1, width + unit.w, area + unit.w * unit.l)
    return result


def read_totals(path):
    path = Path(path)
    if not path.is_file():
        raise TileError(f"{path}: netlist is missing")
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("X"):
            continue
        words = line.split()
        try:
            letter = words[0][1:].split("_")[0]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            w, l = float(params["w"]), float(params["l"])
            fingers = multiplier(params)
        except (IndexError, KeyError, ValueError):
            raise TileError(f"{path}:{number}: unreadable device line") from None
        count, width, area = result.get(letter, (0, 0.0, 0.0))
        result[letter] = (count + fingers, width + fingers * w, area + fingers * w * l)
    if not result:
        raise TileError(f"{path}: no device line")
    return result


# m and mult must agree, or the kit's mismatch of the line is wrong
def multiplier(params):
    if "m" not in params and "mult" not in params:
        return 1
    count = int(params["m"])
    if count < 1 or params.get("mult") != params["m"]:
        raise ValueError("m and mult differ")
    return count


def check(tilemap, path):
    expected, found = totals(tilemap), read_totals(path)
    for letter in sorted(set(expected) | set(found)):
        want = expected.get(letter, (0, 0.0, 0.0))
        have = found.get(letter, (0, 0.0, 0.0))
        if want[0] != have[0] or abs(want[1] - have[1]) > 1e-6 or abs(want[2] - have[2]) > 1e-6:
            raise TileError(f"{path}: letter {letter} has {have[0]} units of total width "
                            f"{have[1]:g} um and area {have[2]:g} um2, the map gives {want[0]} of "
                            f"{want[1]:g} um and {want[2]:g} um2")
    return found
