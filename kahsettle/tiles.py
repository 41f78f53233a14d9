# ------------------------------------------------------------------------------
# tiles.py   tile map reader and array checks
# ------------------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .gmid import PREFIX

DEVICES = {
    "sky130_fd_pr__nfet_01v8":      ("mos", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8":      ("mos", ("d", "g", "s", "b")),
    "sky130_fd_pr__nfet_01v8_lvt":  ("mos", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8_lvt":  ("mos", ("d", "g", "s", "b")),
    "sky130_fd_pr__cap_mim_m3_1":   ("mim", ("top", "bot")),
}

# LVT devices are allowed in the switch and CMFB arrays only
LVT_DEVICES = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
LVT_CELLS   = ("swarray", "cmfbn", "cmfbp")

HEADER_KEYS = ("cell", "style", "kit", "ports", "nets", "ring", "order", "centroid")
RINGS = ("ptap", "ntap")
STYLES = ("mos", "mim")
NET_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class TileError(Exception):
    pass


@dataclass
class Unit:
    letter: str
    device: str
    size: str
    w: float
    l: float
    nets: dict

    @property
    def dummy(self):
        return len(set(self.nets.values())) == 1

    @property
    def leaf(self):
        short = self.device.split("__")[1]
        return f"{short}_w{self.w:.2f}_l{self.l:.2f}".replace(".", "p")


@dataclass
class TileMap:
    path: Path
    cell: str
    style: str
    kit: str
    ports: list
    nets: list
    rings: list
    legend: dict
    rows: list
    sizes: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    centroid: list = field(default_factory=list)

    # letters held to the array centre, every device unless the map names them
    @property
    def held(self):
        if self.centroid:
            return list(self.centroid)
        return [letter for letter, unit in self.legend.items() if not unit.dummy]

    # the first text row is the top row of the layout
    def units(self):
        count = len(self.rows)
        for text_row, letters in enumerate(self.rows):
            row = count - 1 - text_row
            for column, letter in enumerate(letters):
                yield row, column, self.legend[letter]

    def counts(self):
        result = {letter: 0 for letter in self.legend}
        for _, _, unit in self.units():
            result[unit.letter] += 1
        return result

    def leaves(self):
        return sorted({unit.leaf: unit for unit in self.legend.values()}.values(),
                      key=lambda unit: unit.leaf)


# ==============================================================================
# Kit and sizing
# ==============================================================================

def kit_root(kit):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TileError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech" / "magic" / f"{kit}.magicrc").is_file():
        raise TileError(f"kit {kit} is not installed under PDK_ROOT ({pdk_root})")
    return root


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise TileError(f"{path}: sizing file is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{path}: not valid TOML ({error})") from None


# Size groups may sit in tables of their own, so bias.reference names
# reference under [bias].
def size_group(sizing, name):
    group = sizing
    for part in name.split("."):
        group = group.get(part) if isinstance(group, dict) else None
    return group if isinstance(group, dict) else None


def unit_size(sizing, name, kind, where):
    group = size_group(sizing, name)
    if group is None:
        raise TileError(f"{where}: size group [{name}] is not in design/ota.toml")
    keys = ("w_finger_um", "l_um") if kind == "mos" else ("unit_w_um", "unit_l_um")
    values = []
    for key in keys:
        value = group.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise TileError(f"{where}: [{name}] {key} must be a positive number, got {value!r}")
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise TileError(f"{where}: [{name}] {key} = {value} is off the 0.01 um grid of the leaf names")
        values.append(float(value))
    return values


# ==============================================================================
# Reader
# ==============================================================================

def read(path, sizing_path="design/ota.toml"):
    path = Path(path)
    if not path.is_file():
        raise TileError(f"{path}: tile map is missing")
    sizing = read_sizing(sizing_path)

    header, legend_lines, map_lines = {}, [], []
    section = "header"
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if line in ("legend", "map"):
            section = line
            continue
        if section == "header":
            key, _, value = line.partition(" ")
            if key not in HEADER_KEYS:
                raise TileError(f"{where}: unknown header key {key!r}")
            if key == "ring":
                header.setdefault("ring", []).append((value.split(), where))
            elif key in header:
                raise TileError(f"{where}: {key} is given twice")
            else:
                header[key] = (value.split(), where)
        elif section == "legend":
            legend_lines.append((line.split(), where))
        else:
            map_lines.append((line.replace(" ", ""), where))

    for key in ("cell", "style", "kit", "ports"):
        if key not in header:
            raise TileError(f"{path}: header has no {key} line")
    cell = single(header["cell"], "cell")
    style = single(header["style"], "style")
    kit = single(header["kit"], "kit")
    if style not in STYLES:
        raise TileError(f"{header['style'][1]}: style must be one of {', '.join(STYLES)}")
    kit_root(kit)
    ports = header["ports"][0]
    nets = header.get("nets", ([], None))[0]
    for name in ports + nets:
        if not NET_NAME.match(name):
            raise TileError(f"{path}: {name!r} is not a net name")
    if len(set(ports + nets)) != len(ports + nets):
        raise TileError(f"{path}: a net is declared twice in ports and nets")

    order, where = header.get("order", ([], None))
    for name in order:
        if name not in ports + nets:
            raise TileError(f"{where}: order names {name}, which is not a declared net")
    if len(set(order)) != len(order):
        raise TileError(f"{where}: order names a net twice")

    rings = []
    for words, where in header.get("ring", []):
        if len(words) != 2 or words[0] not in RINGS:
            raise TileError(f"{where}: a ring is 'ring ptap NET' or 'ring ntap NET'")
        if words[1] not in ports + nets:
            raise TileError(f"{where}: ring net {words[1]} is not a declared net")
        rings.append((words[0], words[1]))
    if style == "mim" and rings:
        raise TileError(f"{path}: a capacitor array takes no guard ring")

    legend = {}
    for words, where in legend_lines:
        legend_entry(words, where, cell, style, sizing, ports + nets, legend)
    if not legend:
        raise TileError(f"{path}: legend is empty")

    centroid, where = header.get("centroid", ([], None))
    if where and not centroid:
        raise TileError(f"{where}: centroid names no letter")
    for letter in centroid:
        if letter not in legend:
            raise TileError(f"{where}: centroid names {letter!r}, which is not in the legend")
        if legend[letter].dummy:
            raise TileError(f"{where}: centroid names {letter}, which is a dummy")
    if len(set(centroid)) != len(centroid):
        raise TileError(f"{where}: centroid names a letter twice")

    if not map_lines:
        raise TileError(f"{path}: map is empty")
    width = len(map_lines[0][0])
    for letters, where in map_lines:
        if len(letters) != width:
            raise TileError(f"{where}: row has {len(letters)} tiles, the first row has {width}")
        for letter in letters:
            if letter not in legend:
                raise TileError(f"{where}: letter {letter!r} is not in the legend")
    rows = [letters for letters, _ in map_lines]

    used = {net for unit in legend.values() for net in unit.nets.values()}
    used |= {net for _, net in rings}
    for name in ports + nets:
        if name not in used:
            raise TileError(f"{path}: net {name} is declared but no unit or ring uses it")
    placed = set("".join(rows))
    for letter in legend:
        if letter not in placed:
            raise TileError(f"{path}: legend letter {letter} is never placed")

    tilemap = TileMap(path, cell, style, kit, ports, nets, rings, legend, rows, sizing, order, centroid)
    check_counts(tilemap)
    return tilemap


# a size group that states its unit count must match the map
def check_counts(tilemap):
    placed = {}
    for _, _, unit in tilemap.units():
        if not unit.dummy:
            placed.setdefault(unit.size, {}).setdefault(unit.letter, 0)
            placed[unit.size][unit.letter] += 1
    for size, letters in placed.items():
        group = size_group(tilemap.sizes, size)
        stated = group.get("fingers", group.get("units"))
        if stated is None:
            continue
        for letter, count in sorted(letters.items()):
            if count != stated:
                raise TileError(f"{tilemap.path}: letter {letter} has {count} units, "
                                f"[{size}] in design/ota.toml states {stated}")


def single(entry, key):
    words, where = entry
    if len(words) != 1:
        raise TileError(f"{where}: {key} takes one word")
    return words[0]


def legend_entry(words, where, cell, style, sizing, declared, legend):
    if len(words) < 3:
        raise TileError(f"{where}: a legend line is 'LETTER DEVICE SIZE TERMINAL=NET ...'")
    letter, device, size = words[:3]
    if len(letter) != 1 or letter in " #":
        raise TileError(f"{where}: {letter!r} is not a single letter")
    if letter in legend:
        raise TileError(f"{where}: letter {letter} is defined twice")
    if device not in DEVICES:
        raise TileError(f"{where}: device {device} is not one this project may use")
    if device in LVT_DEVICES and cell not in LVT_CELLS:
        raise TileError(f"{where}: device {device} is not one this project may use in cell {cell} "
                        f"(LVT only in {' and '.join(LVT_CELLS)})")
    kind, terminals = DEVICES[device]
    if kind != style:
        raise TileError(f"{where}: a {kind} device in a {style} array")
    nets = {}
    for word in words[3:]:
        terminal, equals, net = word.partition("=")
        if not equals or terminal not in terminals:
            raise TileError(f"{where}: {word!r} is not one of {', '.join(terminals)} = NET")
        if terminal in nets:
            raise TileError(f"{where}: terminal {terminal} is given twice")
        if net not in declared:
            raise TileError(f"{where}: net {net} is missing from the ports and nets lines")
        nets[terminal] = net
    for terminal in terminals:
        if terminal not in nets:
            raise TileError(f"{where}: letter {letter} gives no net for terminal {terminal}")
    w, l = unit_size(sizing, size, kind, where)
    stated = size_group(sizing, size).get("device")
    if stated is not None and device not in (stated, PREFIX + str(stated)):
        raise TileError(f"{where}: letter {letter} is {device}, [{size}] in design/ota.toml states {stated}")
    legend[letter] = Unit(letter, device, size, w, l, nets)


# ==============================================================================
# Common centroid
# ==============================================================================

def centroids(tilemap):
    sums = {}
    for row, column, unit in tilemap.units():
        if unit.dummy:
            continue
        total = sums.setdefault(unit.letter, [0, 0, 0])
        total[0] += column
        total[1] += row
        total[2] += 1
    return {letter: (Fraction(x, n), Fraction(y, n)) for letter, (x, y, n) in sums.items()}


def centroid_offsets(tilemap):
    centre = (Fraction(len(tilemap.rows[0]) - 1, 2), Fraction(len(tilemap.rows) - 1, 2))
    held = set(tilemap.held)
    return {letter: (x - centre[0], y - centre[1])
            for letter, (x, y) in centroids(tilemap).items() if letter in held}


def check_centroid(tilemap):
    offsets = centroid_offsets(tilemap)
    if not offsets:
        raise TileError(f"{tilemap.path}: no matched device to check")
    worst = max(offsets, key=lambda letter: (abs(offsets[letter][0]) + abs(offsets[letter][1]), letter))
    dx, dy = offsets[worst]
    if dx or dy:
        raise TileError(f"{tilemap.path}: device {worst} is off the common centroid by "
                        f"({float(dx):+.3f}, {float(dy):+.3f}) tiles")
    return offsets
