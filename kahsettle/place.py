# ------------------------------------------------------------------------------
# place.py   placer and router for tile-map arrays
# ------------------------------------------------------------------------------

import math
import os
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .tiles import TileError

GRID = 0.005

LAYER = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "poly":  (66, 20),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "capm":  (89, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}
LABEL = {"met3": (70, 5), "met4": (71, 5)}

# track grid of the MOS style (um)
MOS_COLUMN_GAP = 0.55
MOS_BUS_PITCH  = 0.50
MOS_BUS_WIDTH  = 0.30
MOS_GATE_DROP  = 0.40
MOS_ROW_GAP    = 0.40
RING_MARGIN    = 0.60
RING_GAP       = 1.00
TAP_TILE       = 0.50

# Track grid of the MIM style (um). Metal 3 keeps 1.34 um from the plate of
# another net (capm.11), hence the wide gaps around the units.
MIM_COLUMN_GAP  = 1.50
MIM_TRACK_PITCH = 1.00
MIM_TRACK_WIDTH = 0.60
MIM_FIRST_DROP  = 1.80
MIM_ROW_GAP     = 1.50
MIM_TOP_TAB     = 1.00

TRUNK_WIDTH = {"met3": 0.50, "met4": 0.80}
TRUNK_PITCH = {"met3": 0.90, "met4": 1.40}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(x0, y0, x1, y1)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.26, 0.32)
        self.centred("met2", x, y, 0.32, 0.30)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.20, 0.20)
        self.centred("met2", x, y, 0.38, 0.30)
        self.centred("met3", x, y, 0.50, 0.50)

    def via3(self, x, y, width=0.50):
        self.centred("via3", x, y, 0.20, 0.20)
        self.centred("met3", x, y, 0.50, 0.50)
        self.centred("met4", x, y, width, 0.50)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number,
                                  texttype=texttype))

    def place(self, leaf, x, y):
        self.cell.add(gdstk.Reference(leaf, (snap(x), snap(y))))


# ==============================================================================
# Leaf cells
# ==============================================================================

@dataclass
class Leaf:
    cell: gdstk.Cell
    bbox: Box
    terminals: dict
    body: Box


_leaf_cache = {}


def read_leaf(directory, name):
    path = Path(directory) / f"{name}.gds"
    key = (str(path.resolve()), path.stat().st_mtime_ns if path.is_file() else None)
    if key in _leaf_cache:
        return _leaf_cache[key]
    _leaf_cache[key] = load_leaf(path, name)
    return _leaf_cache[key]


def load_leaf(path, name):
    if not path.is_file():
        raise TileError(f"leaf {name} is missing ({path}); run the leaf step first")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise TileError(f"{path}: unreadable GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise TileError(f"{path}: holds no cell {name}")
    cell = cells[name]
    if cell.references:
        raise TileError(f"{path}: leaf {name} must be flat")
    if not cell.polygons:
        raise TileError(f"{path}: leaf {name} is empty")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return cell, Box(x0, y0, x1, y1)


def layer_boxes(cell, layer):
    number, datatype = LAYER[layer]
    return [box_of(p) for p in cell.polygons if p.layer == number and p.datatype == datatype]


def mos_leaf(directory, name):
    cell, bbox = read_leaf(directory, name)
    diffs = layer_boxes(cell, "diff")
    metals = layer_boxes(cell, "met1")
    if len(diffs) != 1 or len(metals) != 3:
        raise TileError(f"leaf {name}: expected one diffusion and three metal-1 terminals, "
                        f"found {len(diffs)} and {len(metals)}")
    diff = diffs[0]
    stripes = sorted((m for m in metals if m.overlaps(diff)), key=lambda m: m.x0)
    gates = [m for m in metals if not m.overlaps(diff) and m.y1 <= diff.y0]
    if len(stripes) != 2 or len(gates) != 1:
        raise TileError(f"leaf {name}: terminals are not two stripes over the diffusion "
                        f"and one gate contact below it")
    return Leaf(cell, bbox, {"s": stripes[0], "d": stripes[1], "g": gates[0]}, diff)


def mim_leaf(directory, name):
    cell, bbox = read_leaf(directory, name)
    plates = layer_boxes(cell, "capm")
    metals = layer_boxes(cell, "met4")
    if len(plates) != 1 or len(metals) != 2:
        raise TileError(f"leaf {name}: expected one MIM plate and two metal-4 terminals, "
                        f"found {len(plates)} and {len(metals)}")
    tops = [m for m in metals if m.overlaps(plates[0])]
    bottoms = [m for m in metals if not m.overlaps(plates[0])]
    if len(tops) != 1 or len(bottoms) != 1:
        raise TileError(f"leaf {name}: cannot tell the top plate from the bottom plate")
    return Leaf(cell, bbox, {"top": tops[0], "bot": bottoms[0]}, plates[0])


def tap_leaf(directory, name):
    cell, bbox = read_leaf(directory, name)
    return Leaf(cell, bbox, {}, bbox)


def one_leaf(tilemap, directory, reader):
    names = {unit.leaf for unit in tilemap.legend.values()}
    if len(names) != 1:
        raise TileError(f"{tilemap.path}: every unit of a {tilemap.style} array must share "
                        f"one leaf, found {', '.join(sorted(names))}")
    return reader(directory, names.pop())


# ==============================================================================
# Trunks
# ==============================================================================

class Trunks:
    """Vertical trunks at the left of an array, one a net."""

    def __init__(self, drawing, layer, right_edge, nets):
        self.drawing = drawing
        self.layer = layer
        self.x = {net: snap(right_edge - TRUNK_PITCH[layer] * (index + 0.5))
                  for index, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))
        return self.x[net]

    def draw(self, ports):
        width = TRUNK_WIDTH[self.layer]
        for net, (low, high) in self.span.items():
            x = self.x[net]
            self.drawing.rect(self.layer, x - width / 2, low - 0.4, x + width / 2, high + 0.4)
            if net in ports:
                self.drawing.label(self.layer, net, x, (low + high) / 2)
        missing = [net for net in ports if net not in self.span]
        if missing:
            raise TileError(f"ports without a wire: {', '.join(missing)}")


# ==============================================================================
# MOS arrays
# ==============================================================================

def place_mos(tilemap, leaf_dir):
    leaf = one_leaf(tilemap, leaf_dir, mos_leaf)
    terminals = leaf.terminals
    drawing = Drawing(tilemap.cell)
    width = len(tilemap.rows[0])
    count = len(tilemap.rows)

    # buses of each row
    gate_nets, channel_nets = {}, {}
    for text_row, letters in enumerate(tilemap.rows):
        row = count - 1 - text_row
        units = [tilemap.legend[letter] for letter in letters]
        gate_nets[row] = ordered(tilemap, {u.nets["g"] for u in units})
        channel_nets[row] = ordered(tilemap, {u.nets[t] for u in units if not u.dummy for t in ("s", "d")})

    stripe_low = max(terminals["s"].y0, terminals["d"].y0)
    stripe_high = min(terminals["s"].y1, terminals["d"].y1)
    capacity = int((stripe_high - stripe_low - 0.32) / MOS_BUS_PITCH + 1e-6) + 1
    for row, nets in channel_nets.items():
        if len(nets) > capacity:
            raise TileError(f"{tilemap.path}: row {row} needs {len(nets)} source and drain "
                            f"buses, the finger width holds {capacity}")
    channel_y = [stripe_low + 0.16 + MOS_BUS_PITCH * index for index in range(capacity)]
    gate_bottom = terminals["g"].y0
    deepest = max(len(nets) for nets in gate_nets.values())
    gate_y = [gate_bottom - MOS_GATE_DROP - MOS_BUS_PITCH * index for index in range(deepest)]

    low = min(gate_y[-1] - 0.16, leaf.bbox.y0)
    pitch_x = snap_up(leaf.body.x1 - leaf.body.x0 + MOS_COLUMN_GAP)
    pitch_y = snap_up(leaf.bbox.y1 - low + MOS_ROW_GAP)
    origin_y = -low

    # rings and trunks
    array = Box(leaf.bbox.x0, 0.0, (width - 1) * pitch_x + leaf.bbox.x1,
                (count - 1) * pitch_y + leaf.bbox.y1 + origin_y)
    outer = array
    ring_boxes = []
    margin = RING_MARGIN
    for kind, net in tilemap.rings:
        inner = Box(outer.x0 - margin, outer.y0 - margin, outer.x1 + margin, outer.y1 + margin)
        ring = draw_ring(drawing, leaf_dir, kind, inner)
        ring_boxes.append((kind, net, ring))
        outer = ring
        margin = RING_GAP
    # PMOS units share one well that reaches over the ntap ring around them
    if layer_boxes(leaf.cell, "nwell"):
        if not ring_boxes or ring_boxes[0][0] != "ntap":
            raise TileError(f"{tilemap.path}: a PMOS array needs an ntap ring as its first ring")
        ring = ring_boxes[0][2]
        drawing.rect("nwell", ring.x0 - 0.25, ring.y0 - 0.25, ring.x1 + 0.25, ring.y1 + 0.25)

    trunks = Trunks(drawing, "met3", outer.x0 - 0.6, ordered(tilemap, tilemap.ports + tilemap.nets))

    # units, terminals and buses
    reach = {}
    for row, column, unit in tilemap.units():
        x = column * pitch_x
        y = row * pitch_y + origin_y
        drawing.place(leaf.cell, x, y)
        gate = gate_nets[row].index(unit.nets["g"])
        bus_y = y + gate_y[gate]
        if unit.dummy:
            left = terminals["s"].moved(x, y)
            right = terminals["d"].moved(x, y)
            drawing.rect("met1", left.x0, bus_y - 0.16, right.x1, left.y0 + 0.1)
            drawing.via1(x + terminals["g"].cx, bus_y)
        else:
            pad = terminals["g"].moved(x, y)
            drawing.rect("met1", pad.cx - 0.13, bus_y - 0.16, pad.cx + 0.13, pad.y0 + 0.1)
            drawing.via1(pad.cx, bus_y)
            for terminal in ("s", "d"):
                stripe = terminals[terminal].moved(x, y)
                index = channel_nets[row].index(unit.nets[terminal])
                drawing.via1(stripe.cx, y + channel_y[index])
                extend(reach, (unit.nets[terminal], y + channel_y[index]), stripe.cx)
        extend(reach, (unit.nets["g"], bus_y), x + terminals["g"].cx)

    # one implant over the array, since unit implants sit closer than nsdm.1 allows
    for layer in ("nsdm", "psdm"):
        boxes = layer_boxes(leaf.cell, layer)
        if boxes:
            low_x = min(b.x0 for b in boxes)
            high_x = max(b.x1 for b in boxes) + (width - 1) * pitch_x
            for row in range(count):
                y = row * pitch_y + origin_y
                drawing.rect(layer, low_x, y + min(b.y0 for b in boxes), high_x, y + max(b.y1 for b in boxes))

    for kind, net, ring in ring_boxes:
        y = ring.y0 + TAP_TILE / 2
        x = ring.x0 + TAP_TILE / 2
        drawing.via1(x, y)
        extend(reach, (net, y), x)

    for (net, y), right in sorted(reach.items()):
        x = trunks.reach(net, y)
        drawing.rect("met2", x - 0.25, y - MOS_BUS_WIDTH / 2, right + 0.2, y + MOS_BUS_WIDTH / 2)
        drawing.via2(x, y)
    trunks.draw(tilemap.ports)
    return drawing


def ordered(tilemap, nets):
    preferred = tilemap.order + [n for n in tilemap.ports + tilemap.nets if n not in tilemap.order]
    return [net for net in preferred if net in nets]


def extend(reach, key, x):
    reach[key] = max(reach.get(key, x), x)


def draw_ring(drawing, leaf_dir, kind, inner):
    leaf = tap_leaf(leaf_dir, f"{kind}_tile")
    columns = math.ceil((inner.x1 - inner.x0) / TAP_TILE - 1e-6) + 2
    rows = math.ceil((inner.y1 - inner.y0) / TAP_TILE - 1e-6) + 2
    x0 = snap(inner.x0 - TAP_TILE)
    y0 = snap(inner.y0 - TAP_TILE)
    for column in range(columns):
        drawing.place(leaf.cell, x0 + column * TAP_TILE, y0)
        drawing.place(leaf.cell, x0 + column * TAP_TILE, y0 + (rows - 1) * TAP_TILE)
    for row in range(1, rows - 1):
        drawing.place(leaf.cell, x0, y0 + row * TAP_TILE)
        drawing.place(leaf.cell, x0 + (columns - 1) * TAP_TILE, y0 + row * TAP_TILE)
    return Box(x0, y0, x0 + columns * TAP_TILE, y0 + rows * TAP_TILE)


# ==============================================================================
# MIM arrays
# ==============================================================================

def place_mim(tilemap, leaf_dir):
    leaf = one_leaf(tilemap, leaf_dir, mim_leaf)
    terminals = leaf.terminals
    drawing = Drawing(tilemap.cell)
    count = len(tilemap.rows)

    # Top-plate tracks lie nearest the units and bottom-plate tracks farthest,
    # with the dummy net between them as a shield, so that no top plate runs
    # beside a bottom plate.
    order = mim_net_order(tilemap)
    tracks = {}
    for text_row, letters in enumerate(tilemap.rows):
        units = [tilemap.legend[letter] for letter in letters]
        used = {net for u in units for net in u.nets.values()}
        tracks[count - 1 - text_row] = [net for net in order if net in used]
    deepest = max(len(nets) for nets in tracks.values())
    track_y = [leaf.bbox.y0 - MIM_FIRST_DROP - MIM_TRACK_PITCH * index for index in range(deepest)]
    pitch_x = snap_up(leaf.bbox.x1 - leaf.bbox.x0 + MIM_COLUMN_GAP)

    # Each channel is as deep as its own row needs. Rows with equal track
    # counts keep equal pitch, so the matched rows stay evenly spaced.
    row_y, top = {}, 0.0
    for row in range(count):
        channel = -(track_y[len(tracks[row]) - 1] - MIM_TRACK_WIDTH / 2)
        row_y[row] = snap_up(top + channel)
        top = row_y[row] + leaf.bbox.y1 + MIM_ROW_GAP
    check_placed_centroid(tilemap, pitch_x, row_y)

    trunks = Trunks(drawing, "met4", leaf.bbox.x0 - 1.0, order)
    tabs = {"top": (terminals["top"].cx - MIM_TOP_TAB / 2, terminals["top"].cx + MIM_TOP_TAB / 2),
            "bot": (terminals["bot"].x0, terminals["bot"].x1)}

    reach = {}
    for row, column, unit in tilemap.units():
        x = column * pitch_x
        y = row_y[row]
        drawing.place(leaf.cell, x, y)
        for terminal in ("top", "bot"):
            net = unit.nets[terminal]
            track = y + track_y[tracks[row].index(net)]
            left, right = tabs[terminal]
            top = terminals[terminal].y0 + y + 0.2
            drawing.rect("met4", x + left, track - MIM_TRACK_WIDTH / 2, x + right, top)
            drawing.via3(x + (left + right) / 2, track, width=right - left)
            extend(reach, (net, track), x + right)

    for (net, y), right in sorted(reach.items()):
        x = trunks.reach(net, y)
        drawing.rect("met3", x - 0.4, y - MIM_TRACK_WIDTH / 2, right + 0.2, y + MIM_TRACK_WIDTH / 2)
        drawing.via3(x, y, width=TRUNK_WIDTH["met4"])
    trunks.draw(tilemap.ports)
    return drawing


# The map check counts tiles, so it cannot see channels of unequal depth.
def check_placed_centroid(tilemap, pitch_x, row_y):
    sums = {}
    for row, column, unit in tilemap.units():
        if not unit.dummy:
            total = sums.setdefault(unit.letter, [0.0, 0.0, 0])
            total[0] += column * pitch_x
            total[1] += row_y[row]
            total[2] += 1
    centres = {letter: (x / n, y / n) for letter, (x, y, n) in sums.items()}
    first = min(centres)
    moved = []
    for letter in sorted(centres):
        dx = centres[letter][0] - centres[first][0]
        dy = centres[letter][1] - centres[first][1]
        if abs(dx) > 1e-6 or abs(dy) > 1e-6:
            moved.append(f"{letter} by ({dx:+.3f}, {dy:+.3f}) um")
    if moved:
        raise TileError(f"{tilemap.path}: row spacing moves devices off the centroid of "
                        f"device {first}: {', '.join(moved)}")


def mim_net_order(tilemap):
    if tilemap.order:
        return ordered(tilemap, tilemap.ports + tilemap.nets)
    tops = [u.nets["top"] for u in tilemap.legend.values() if not u.dummy]
    bottoms = [u.nets["bot"] for u in tilemap.legend.values() if not u.dummy]
    shields = [u.nets["top"] for u in tilemap.legend.values() if u.dummy]
    order = []
    for net in tops + shields + bottoms + tilemap.ports + tilemap.nets:
        if net not in order:
            order.append(net)
    return order


# ==============================================================================
# Cell
# ==============================================================================

def build(tilemap, leaf_dir, out_path):
    drawing = place_mos(tilemap, leaf_dir) if tilemap.style == "mos" else place_mim(tilemap, leaf_dir)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(f".{out_path.name}.partial")
    try:
        library.write_gds(str(partial))
        os.replace(partial, out_path)
    finally:
        if partial.exists():
            partial.unlink()
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    return (x1 - x0) * (y1 - y0)
