# ------------------------------------------------------------------------------
# maps.py   tile maps of the OTA arrays and switches
# ------------------------------------------------------------------------------

import math
import os
import string
from dataclasses import dataclass
from pathlib import Path

from . import tiles
from .tiles import PREFIX, TileError

KIT = "sky130A"

# Tiles per row against rows of a square array, from the MOS unit pitches
# (1.4 um across and 4.5 um up for the 2 um fingers of the pair)
ASPECT = 3.0


@dataclass(frozen=True)
class Group:
    size: str
    sides: tuple    # one (d, g, s, b) for a single group, two for the sides of a matched pair
    role: str
    count: str = "" # key of the finger count where the size group states none


@dataclass(frozen=True)
class Array:
    cell: str
    title: str
    polarity: str
    ports: tuple
    rings: tuple
    groups: tuple
    order: tuple = ()
    order_note: str = ""
    rows: int = 0           # top-half rows of each band, 0 to choose them by area
    shared: bool = False    # groups of one size may share a row
    rail: str = ""          # net of the dummies, the supply of the polarity unless given


def side(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


# ==============================================================================
# CMFB switches and bootstrap circuits
# ==============================================================================
# Each side's refresh capacitor Cr has an output plate crX_out and a cmc plate
# crX_cmc. In p1 they go to vcm and cmref, in p2 to the output and cmc. The
# transmission gates are LVT, because the regular gates have a dead band at
# vcm at 1.62 V. The dummies on cmc close as the p2 gates open and take back
# about half of their channel charge.

def cmfb_arrays():
    arrays = []
    for polarity, name, rail, on1, on2, off2 in (("n", "cmfbn", "vss", "p1", "p2", "p2b"),
                                                 ("p", "cmfbp", "vdd", "p1b", "p2b", "p2")):
        size, dummy = f"cmfb.switch_{polarity}", f"cmfb.dummy_{polarity}"
        gates = sorted({on1, on2, off2})
        arrays.append(Array(
            cell=name, title=f"CMFB transmission gates, {'NMOS' if polarity == 'n' else 'PMOS'} halves",
            polarity=polarity,
            ports=("outp", "outn", "cmc", "cmref", "vcm", "crp_out", "crp_cmc", "crn_out", "crn_cmc",
                   *gates, rail),
            rings=((("ptap" if polarity == "n" else "ntap"), rail),),
            groups=(Group(size, (side("crp_out", on1, "vcm", rail), side("crn_out", on1, "vcm", rail)),
                          "refresh to vcm"),
                    Group(size, (side("crp_cmc", on1, "cmref", rail), side("crn_cmc", on1, "cmref", rail)),
                          "refresh to cmref"),
                    Group(size, (side("outp", on2, "crp_out", rail), side("outn", on2, "crn_out", rail)),
                          "output plates"),
                    Group(size, (side("cmc", on2, "crp_cmc", rail), side("cmc", on2, "crn_cmc", rail)),
                          "cmc plates"),
                    Group(dummy, (side("cmc", off2, "cmc", rail), side("cmc", off2, "cmc", rail)),
                          "cmc dummies")),
            shared=True))
    return arrays


# One circuit per switch type, drawn once and placed for both sides. The PMOS
# devices sit in a well tied to the boost capacitor top, which rises a level
# above vdd while the switch is on.
BOOTSTRAP_NMOS = (
    ("mb",  "bottom to vss while off",       ("bottom", "clkb", "vss", "vss")),
    ("mi",  "level to bottom while on",      ("level", "gate", "bottom", "vss")),
    ("mxn", "x to bottom while on",          ("x", "clk", "bottom", "vss")),
    ("mg1", "gate discharge",                ("gate", "x", "y", "vss")),
    ("mg2", "gate discharge to vss",         ("y", "clkb", "vss", "vss")),
    ("mg3", "discharge clamp",               ("y", "gate", "bottom", "vss")),
)
BOOTSTRAP_PMOS = (
    ("mc",  "top charge from vdd",           ("vdd", "gate", "top", "top")),
    ("mp",  "top to gate while on",          ("gate", "x", "top", "top")),
    ("my",  "x to vdd while off",            ("x", "clk", "vdd", "top")),
    ("mxp", "x to bottom while on",          ("x", "clkb", "bottom", "top")),
)


def bootstrap_arrays():
    arrays = []
    for switch in ("s1", "s2", "s3", "s4"):
        number = switch[1]
        groups = [Group("bootstrap.nmos", (side(*nets),), role, f"bootstrap.{switch}.{name}")
                  for name, role, nets in BOOTSTRAP_NMOS]
        groups.append(Group("bootstrap.cap", (side("bottom", "top", "bottom", "vss"),), "boost capacitor",
                            f"bootstrap.{switch}.cap"))
        arrays.append(Array(
            cell=f"boot{number}n", title=f"bootstrap of S{number}, NMOS devices and boost capacitor",
            polarity="n", ports=("gate", "level", "clk", "clkb", "top", "bottom", "x", "y", "vss"),
            rings=(("ptap", "vss"),), groups=tuple(groups), shared=True))
        arrays.append(Array(
            cell=f"boot{number}p", title=f"bootstrap of S{number}, PMOS devices in the boosted well",
            polarity="p", ports=("gate", "clk", "clkb", "top", "bottom", "x", "vdd"),
            rings=(("ntap", "top"),),
            groups=tuple(Group("bootstrap.pmos", (side(*nets),), role, f"bootstrap.{switch}.{name}")
                         for name, role, nets in BOOTSTRAP_PMOS),
            shared=True, rail="top"))
    return arrays


# ==============================================================================
# Arrays
# ==============================================================================

ARRAYS = (
    Array(cell="pair", title="input pair, common centroid", polarity="n",
          ports=("gp", "gn", "dp", "dn", "tail", "vss", "vdd"), rings=(("ptap", "vss"), ("ntap", "vdd")),
          groups=(Group("pair", (side("dp", "gp", "tail", "vss"), side("dn", "gn", "tail", "vss")),
                        "input pair"),),
          order=("gp", "vss", "gn", "dp", "tail", "dn", "vdd"),
          order_note="shields between the gates and between the drains", rows=1),
    Array(cell="tailstack", title="tail and tail cascode with their replica share", polarity="n",
          ports=("tail", "middle", "ibias", "vbnct", "foldr", "middler", "vss"), rings=(("ptap", "vss"),),
          groups=(Group("tail", (side("middle", "ibias", "vss", "vss"),), "tail"),
                  Group("tail_cascode", (side("tail", "vbnct", "middle", "vss"),), "tail cascode"),
                  Group("replica.tail", (side("middler", "ibias", "vss", "vss"),), "replica tail"),
                  Group("replica.tail_cascode", (side("foldr", "vbnct", "middler", "vss"),),
                        "replica tail cascode"))),
    Array(cell="pstack", title="PMOS sources and cascodes in one well", polarity="p",
          ports=("fp", "fn", "outp", "outn", "vbp", "vbpc", "foldr", "cmref", "vdd"), rings=(("ntap", "vdd"),),
          groups=(Group("psource", (side("fp", "vbp", "vdd", "vdd"), side("fn", "vbp", "vdd", "vdd")),
                        "PMOS sources"),
                  Group("pcascode", (side("outp", "vbpc", "fp", "vdd"), side("outn", "vbpc", "fn", "vdd")),
                        "PMOS cascodes"),
                  Group("replica.psource", (side("foldr", "vbp", "vdd", "vdd"),), "replica source"),
                  Group("replica.pcascode", (side("cmref", "vbpc", "foldr", "vdd"),), "replica cascode")),
          order=("outp", "fp", "vdd", "outn", "fn", "vbp", "vbpc", "foldr", "cmref"),
          order_note="no bus beside its complement"),
    Array(cell="nstack", title="NMOS cascodes and sinks", polarity="n",
          ports=("outp", "outn", "lowp", "lown", "vbnc", "cmc", "cmref", "lowr", "vss"), rings=(("ptap", "vss"),),
          groups=(Group("ncascode", (side("outp", "vbnc", "lowp", "vss"), side("outn", "vbnc", "lown", "vss")),
                        "NMOS cascodes"),
                  Group("sink", (side("lowp", "cmc", "vss", "vss"), side("lown", "cmc", "vss", "vss")),
                        "NMOS sinks"),
                  Group("replica.ncascode", (side("cmref", "vbnc", "lowr", "vss"),), "replica cascode"),
                  Group("replica.sink", (side("lowr", "cmref", "vss", "vss"),), "replica sink")),
          order=("outp", "lowp", "vss", "outn", "lown", "vbnc", "cmc", "cmref", "lowr"),
          order_note="no bus beside its complement"),
    Array(cell="nbias", title="NMOS bias devices", polarity="n",
          ports=("ibias", "vbp", "vbpc", "vbnc", "vbnct", "vss"), rings=(("ptap", "vss"),),
          groups=(Group("bias.reference", (side("ibias", "ibias", "vss", "vss"),), "reference diode"),
                  Group("bias.pbias_sink", (side("vbp", "ibias", "vss", "vss"),), "vbp sink"),
                  Group("bias.pcbias_sink", (side("vbpc", "ibias", "vss", "vss"),), "vbpc sink"),
                  Group("bias.ncbias", (side("vbnc", "vbnc", "vss", "vss"),), "vbnc diode"),
                  Group("bias.tcbias", (side("vbnct", "vbnct", "vss", "vss"),), "vbnct diode")),
          shared=True),
    Array(cell="pbias", title="PMOS bias devices", polarity="p",
          ports=("vbp", "vbpc", "vbnc", "vbnct", "vdd"), rings=(("ntap", "vdd"),),
          groups=(Group("bias.pbias", (side("vbp", "vbp", "vdd", "vdd"),), "vbp diode"),
                  Group("bias.pcbias", (side("vbpc", "vbpc", "vdd", "vdd"),), "vbpc diode"),
                  Group("bias.ncbias_source", (side("vbnc", "vbp", "vdd", "vdd"),), "vbnc source"),
                  Group("bias.tcbias_source", (side("vbnct", "vbp", "vdd", "vdd"),), "vbnct source")),
          shared=True),
    Array(cell="swarray", title="switches S1 to S4 of both halves", polarity="n",
          ports=("vip", "vin", "vcmi", "vdacp", "vdacn", "sump", "sumn", "csp_top", "csp_bot", "csn_top",
                 "csn_bot", "bs1p", "bs1n", "bs2p", "bs2n", "bs3p", "bs3n", "bs4p", "bs4n", "vss"),
          rings=(("ptap", "vss"),),
          groups=(Group("switches.s1", (side("csp_top", "bs1p", "vcmi", "vss"),
                                        side("csn_top", "bs1n", "vcmi", "vss")), "S1"),
                  Group("switches.s2", (side("sump", "bs2p", "csp_top", "vss"),
                                        side("sumn", "bs2n", "csn_top", "vss")), "S2"),
                  Group("switches.s3", (side("vip", "bs3p", "csp_bot", "vss"),
                                        side("vin", "bs3n", "csn_bot", "vss")), "S3"),
                  Group("switches.s4", (side("csp_bot", "bs4p", "vdacp", "vss"),
                                        side("csn_bot", "bs4n", "vdacn", "vss")), "S4")),
          order=("sump", "csp_top", "vcmi", "csn_top", "sumn", "csp_bot", "vip", "vdacp", "vin", "vdacn",
                 "csn_bot"),
          order_note="no bus beside its complement", shared=True),
    *cmfb_arrays(),
    *bootstrap_arrays(),
)
NAMES = tuple(array.cell for array in ARRAYS)


# ==============================================================================
# Letters from the sizing
# ==============================================================================

@dataclass
class Letter:
    letter: str
    size: str
    device: str
    w: float
    l: float
    nets: dict
    count: int
    role: str
    mate: str = ""

    @property
    def leaf(self):
        return (self.device, self.w, self.l)


def device_name(array, group, where):
    stated = group.get("device")
    if not isinstance(stated, str):
        raise TileError(f"{where} gives no device")
    name = stated if stated.startswith(PREFIX) else PREFIX + stated
    if name not in tiles.DEVICES or tiles.DEVICES[name][0] != "mos":
        raise TileError(f"{where} states {stated}, which is not a transistor this project may use")
    if name.split("__")[1][0] != array.polarity:
        kind = "NMOS" if array.polarity == "n" else "PMOS"
        raise TileError(f"{where} states {stated}, but the {array.cell} array holds {kind} devices")
    return name


def finger_count(sizing, key):
    table, _, name = key.rpartition(".")
    group = tiles.size_group(sizing, table)
    return None if group is None else group.get(name)


def letters(array, sizing):
    result = []
    names = iter(string.ascii_uppercase)
    for group in array.groups:
        where = f"[{group.size}] in design/ota.toml"
        table = tiles.size_group(sizing, group.size)
        if table is None:
            raise TileError(f"size group [{group.size}] of the {array.cell} array is not in design/ota.toml")
        device = device_name(array, table, where)
        w, l = tiles.unit_size(sizing, group.size, "mos", where)
        count = table.get("fingers")
        if group.count:
            where = f"{group.count} in design/ota.toml"
            count = finger_count(sizing, group.count)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise TileError(f"{where}: fingers must be a whole number of at least 1, got {count!r}")
        named = [Letter(next(names), group.size, device, w, l, nets, count, group.role) for nets in group.sides]
        if len(named) == 2:
            named[0].mate, named[1].mate = named[1].letter, named[0].letter
        result += named
    devices = {letter.device for letter in result}
    if len(devices) > 1:
        raise TileError(f"the {array.cell} array would hold more than one device type: {', '.join(sorted(devices))}")
    return result


# ==============================================================================
# Placement
# ==============================================================================
# Every array is symmetric under a half turn about its centre: the cell at
# (row, column) has its partner at (R-1-row, W-1-column). A letter placed on
# both cells of a pair has its centroid at the centre whatever its row. The
# two sides of a matched pair also come as crossed half-blocks (P N above,
# N P turned below), which hold the centroid as long as the P N and N P
# half-blocks are equal in number. An odd count needs the centre row, where
# one letter may take the centre cell and a matched pair takes three cells
# each at offsets -(b+c), b, c and b+c, -b, -c.

@dataclass
class Band:
    leaf: tuple
    letters: list
    triples: list
    centre: str
    leftovers: list
    items: list = None


def odd_plan(band_letters, owner):
    triples, centre, leftovers = [], "", []
    odd = [letter for letter in band_letters if letter.count % 2]
    paired = {letter.letter for letter in odd if letter.mate}
    for letter in odd:
        if letter.mate and letter.letter < letter.mate:
            if owner and letter.count >= 3:
                triples.append((letter.letter, letter.mate))
            else:
                leftovers += [letter.letter, letter.mate]
    singles = [letter for letter in odd if letter.letter not in paired]
    if not owner:
        return triples, centre, leftovers + [letter.letter for letter in singles]
    large = [letter.letter for letter in singles if letter.count >= 3]
    small = [letter.letter for letter in singles if letter.count < 3]
    while len(large) >= 2:
        triples.append((large.pop(0), large.pop(0)))
    if large:
        centre = large.pop()
    elif small:
        centre = small.pop(0)
    return triples, centre, leftovers + small


def centred_letters(plan):
    triples, centre, _ = plan
    return 2 * len(triples) + (1 if centre else 0)


def triple_offsets(count):
    used, result = set(), []
    total = 3
    while len(result) < count:
        for low in range(1, (total + 1) // 2):
            high = total - low
            if low != high and not {low, high, total} & used:
                used |= {low, high, total}
                result.append((-total, low, high))
                break
        total += 1
    return result


def band_items(band):
    """Items of a band as (group, cells), each cell holding its letter and its partner's."""
    core = {}
    for first, second in band.triples:
        core[first] = core[second] = 3
    if band.centre:
        core[band.centre] = 1
    for name in band.leftovers:
        core[name] = 1

    items = []
    by_letter = {letter.letter: letter for letter in band.letters}
    for letter in band.letters:
        if letter.mate and letter.mate < letter.letter:
            continue
        paired = letter.count - core.get(letter.letter, 0)
        group = letter.size
        if letter.mate:
            first, second = letter.letter, letter.mate
            halves = paired // 2
            crossed = halves - halves % 2
            for index in range(crossed):
                pair = [(first, second), (second, first)]
                items.append((group, pair if index % 2 == 0 else pair[::-1]))
            if halves % 2:
                items += [(group, [(first, first)]), (group, [(second, second)])]
        else:
            items += [(group, [(letter.letter, letter.letter)]) for _ in range(paired // 2)]

    # units that cannot be centred, the two sides of a pair kept opposite
    alone = list(band.leftovers)
    while alone:
        first = alone.pop(0)
        mate = by_letter[first].mate
        if mate in alone:
            alone.remove(mate)
            second = mate
        else:
            second = alone.pop(0) if alone else None
        items.append((by_letter[first].size, [(first, second)]))
    return items


def centre_row(band, width):
    half = width // 2
    cells = {}
    for offsets, (first, second) in zip(triple_offsets(len(band.triples)), band.triples):
        for offset in offsets:
            cells[offset] = first
            cells[-offset] = second
    if max((abs(offset) for offset in cells), default=0) > half:
        return None, band.items
    if band.centre:
        cells[0] = band.centre
    free = [offset for offset in range(-1, -half - 1, -1) if offset not in cells]
    remaining = []
    for group, item in band.items:
        if len(item) == 1 and free:
            offset = free.pop(0)
            cells[offset], cells[-offset] = item[0]
        else:
            remaining.append((group, item))
    return [cells.get(offset) for offset in range(-half, half + 1)], remaining


def greedy(items, width):
    rows, row, queue = [], [], list(items)
    while queue:
        item = queue.pop(0)
        if len(row) + len(item) > width:
            filler = next((other for other in queue if len(row) + len(other) <= width), None)
            if filler is not None:
                queue.remove(filler)
                queue.insert(0, item)
                row += filler
                continue
            rows.append(row)
            row = []
        row += item
    return rows + ([row] if row else [])


# the rows a width needs, then filled evenly
def pack(items, width):
    widest = max((len(item) for item in items), default=0)
    if widest > width:
        return None
    count = len(greedy(items, width))
    cells = sum(len(item) for item in items)
    for narrower in range(max(widest, math.ceil(cells / max(count, 1))), width + 1):
        rows = greedy(items, narrower)
        if len(rows) <= count:
            return rows
    return greedy(items, width)


def centred(cells, width):
    left = (width - len(cells)) // 2
    return [(None, None)] * left + cells + [(None, None)] * (width - len(cells) - left)


def arrange(bands, owner, width, rows=0, shared=False):
    """Rows of letters (None for a dummy) and their leaves at one width, or None if it cannot hold them."""
    centre, top_rows = None, []
    for index, band in enumerate(bands):
        items = band.items
        if index == owner:
            centre, items = centre_row(band, width)
            if centre is None:
                return None
        if shared:
            groups = [[item for _, item in items]]
        else:
            names = list(dict.fromkeys(name for name, _ in items))
            groups = [[item for name, item in items if name == group] for group in names]
        packed = []
        for group in groups:
            part = pack(group, width)
            if part is None:
                return None
            packed += part
        if rows and len(packed) > rows:
            return None
        top_rows.append([centred(row, width) for row in packed])

    # bands from the centre out, each band's first row nearest the centre
    upper, lower, leaves = [], [], []
    for band, packed in zip(bands, top_rows):
        for row in packed:
            upper.insert(0, [top for top, _ in row])
            lower.append([bottom for _, bottom in reversed(row)])
            leaves.insert(0, band.leaf)
    middle = [centre] if centre is not None else []
    middle_leaf = [bands[owner].leaf] if centre is not None else []
    return upper + middle + lower, leaves + middle_leaf + list(reversed(leaves))


def plan_bands(named):
    leaves = []
    for letter in named:
        if letter.leaf not in leaves:
            leaves.append(letter.leaf)
    groups = [[letter for letter in named if letter.leaf == leaf] for leaf in leaves]

    # the band that centres the most odd letters owns the centre row
    scores = [centred_letters(odd_plan(group, True)) for group in groups]
    owner = scores.index(max(scores)) if max(scores) > 0 else -1
    bands = []
    for index, group in enumerate(groups):
        triples, centre, leftovers = odd_plan(group, index == owner)
        bands.append(Band(leaves[index], group, triples, centre, leftovers))
    if owner > 0:
        bands.insert(0, bands.pop(owner))
        owner = 0
    for band in bands:
        band.items = band_items(band)
    return bands, owner


def score(rows, width):
    count = len(rows)
    tiles_used = count * (width + 2)
    return tiles_used * (1 + abs(math.log((width + 2) / (ASPECT * count)))), width


def layout(array, sizing):
    named = letters(array, sizing)
    bands, owner = plan_bands(named)
    odd_width = owner >= 0
    cells = sum(len(item) for band in bands for _, item in band.items)
    low = 3
    if odd_width:
        reach = max((abs(offset) for triple in triple_offsets(len(bands[owner].triples)) for offset in triple),
                    default=0)
        low = max(low, 2 * reach + 1)

    best = None
    for width in range(low, low + 2 * cells + 2):
        if odd_width and width % 2 == 0:
            continue
        result = arrange(bands, owner, width, array.rows, array.shared)
        if result is None:
            continue
        if array.rows:
            best = (None, width, result)
            break
        rank = score(result[0], width)
        if best is None or rank < best[0]:
            best = (rank, width, result)
    if best is None:
        raise TileError(f"the {array.cell} array cannot be arranged from design/ota.toml")
    _, width, (rows, row_leaves) = best

    dummies = {}
    for leaf in [band.leaf for band in bands]:
        dummies[leaf] = "xyzwvu"[len(dummies)]
    drawn = []
    for letters_in_row, leaf in zip(rows, row_leaves):
        dummy = dummies[leaf]
        drawn.append(dummy + "".join(letter or dummy for letter in letters_in_row) + dummy)

    held, exempt = [], []
    for band in bands:
        for letter in band.letters:
            (exempt if letter.letter in band.leftovers else held).append(letter.letter)
    held.sort()
    exempt.sort()
    if not held:
        raise TileError(f"no device of the {array.cell} array can sit on the common centroid "
                        f"with the fingers of design/ota.toml")
    return named, bands, dummies, drawn, held, exempt


# ==============================================================================
# Map text
# ==============================================================================

def text(array, sizing):
    named, bands, dummies, rows, held, exempt = layout(array, sizing)
    rail = array.rail or ("vdd" if array.polarity == "p" else "vss")
    entries = [(letter.letter, letter.device, letter.size, letter.nets) for letter in named]
    for band in bands:
        first = band.letters[0]
        entries.append((dummies[band.leaf], first.device, first.size, side(rail, rail, rail, rail)))

    lines = [
        "# " + "-" * 78,
        f"# {array.cell}.tiles   {array.title}",
        "# " + "-" * 78,
        "# Generated by `kahsettle maps` from design/ota.toml. Do not edit by hand,",
        "# change the sizing and run make instead.",
        "",
        f"cell   {array.cell}",
        "style  mos",
        f"kit    {KIT}",
        f"ports  {' '.join(array.ports)}",
    ]
    lines += [f"ring   {kind} {net}" for kind, net in array.rings]
    if exempt:
        counts = "its finger count" if len(exempt) == 1 else "their finger counts"
        lines += [""] + wrapped(f"{joined(exempt)} cannot be centred with {counts}, so the check holds the others")
        lines.append(f"centroid {' '.join(held)}")
    if array.order:
        lines += [""]
        if array.order_note:
            lines.append(f"# {array.order_note}")
        lines.append(f"order  {' '.join(array.order)}")

    widths = {}
    for _, device, size, nets in entries:
        widths["device"] = max(widths.get("device", 0), len(device))
        widths["size"] = max(widths.get("size", 0), len(size))
        for terminal, net in nets.items():
            widths[terminal] = max(widths.get(terminal, 0), len(f"{terminal}={net}"))
    lines += ["", "legend"]
    if len(array.groups) > 1:
        lines += wrapped(roles(named))
    for letter, device, size, nets in entries:
        terminals = [f"{terminal}={nets[terminal]}".ljust(widths[terminal] + 2) for terminal in ("d", "g", "s")]
        lines.append(f"{letter}  {device.ljust(widths['device'])}  {size.ljust(widths['size'])}  "
                     f"{''.join(terminals)}b={nets['b']}")
    lines += ["", "map"]
    lines += [" ".join(row) for row in rows]
    return "\n".join(lines) + "\n"


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def roles(named):
    parts, seen = [], set()
    for letter in named:
        if letter.letter in seen:
            continue
        group = [letter.letter] + ([letter.mate] if letter.mate else [])
        seen.update(group)
        parts.append(f"{letter.role} {joined(group)}")
    return ", ".join(parts)


def wrapped(sentence, width=80):
    lines, line = [], "#"
    for word in sentence.split():
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "#"
        line += " " + word
    return lines + [line]


# ==============================================================================
# Writer
# ==============================================================================

def write(sizing_path="design/ota.toml", out_dir="design", names=NAMES):
    sizing = tiles.read_sizing(sizing_path)
    chosen = [array for array in ARRAYS if array.cell in names]
    unknown = sorted(set(names) - set(NAMES))
    if unknown:
        raise TileError(f"no generated array is called {', '.join(unknown)} (arrays: {', '.join(NAMES)})")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    # every map is read back and checked before any file is replaced
    staged = []
    try:
        for array in chosen:
            path = out_dir / f"{array.cell}.tiles"
            partial = out_dir / f".{array.cell}.tiles.partial"
            staged.append((partial, path))
            partial.write_text(text(array, sizing))
            tilemap = tiles.read(partial, sizing_path)
            tiles.check_centroid(tilemap)
        for partial, path in staged:
            os.replace(partial, path)
    finally:
        for partial, _ in staged:
            if partial.exists():
                partial.unlink()
    return [path for _, path in staged]
