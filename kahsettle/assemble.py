# ------------------------------------------------------------------------------
# assemble.py   composite cells from floor plans
# ------------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist, tiles
from .tiles import NET_NAME, TileError

ORIENTATIONS = ("R0", "R180", "MX", "MY")
HEADER_KEYS = ("cell", "ports", "nets")


@dataclass
class Instance:
    name: str
    cell: str
    row: int
    column: int
    orientation: str
    joins: dict
    where: str


@dataclass
class Floor:
    path: Path
    cell: str
    ports: list
    nets: list
    instances: list
    subcells: dict = field(default_factory=dict)


# ==============================================================================
# Reader
# ==============================================================================

def read(path, sizing_path="design/ota.toml", above=()):
    path = Path(path)
    if not path.is_file():
        raise TileError(f"{path}: floor plan is missing")

    # a line starting with + continues the line above it
    logical = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if line.startswith("+"):
            if not logical or logical[-1][0] == ["instances"]:
                raise TileError(f"{where}: a continuation line must follow a header or instance line")
            logical[-1][0].extend(line[1:].split())
        else:
            logical.append((line.split(), where))

    header, lines = {}, []
    section = "header"
    for words, where in logical:
        if words == ["instances"]:
            if section == "instances":
                raise TileError(f"{where}: instances is given twice")
            section = "instances"
        elif section == "header":
            key, values = words[0], words[1:]
            if key not in HEADER_KEYS:
                raise TileError(f"{where}: unknown header key {key!r}")
            if key in header:
                raise TileError(f"{where}: {key} is given twice")
            header[key] = (values, where)
        else:
            lines.append((words, where))

    for key in ("cell", "ports"):
        if key not in header:
            raise TileError(f"{path}: header has no {key} line")
    words, where = header["cell"]
    if len(words) != 1:
        raise TileError(f"{where}: cell takes one word")
    cell = words[0]
    if cell in above:
        raise TileError(f"{path}: cell {cell} contains itself through {' > '.join(above)}")
    ports = header["ports"][0]
    nets = header.get("nets", ([], None))[0]
    for name in [cell] + ports + nets:
        if not NET_NAME.match(name):
            raise TileError(f"{path}: {name!r} is not a name")
    if len(set(ports + nets)) != len(ports + nets):
        raise TileError(f"{path}: a net is declared twice in ports and nets")
    if not lines:
        raise TileError(f"{path}: floor plan places no instance")

    floor = Floor(path, cell, ports, nets, [])
    places = {}
    for words, where in lines:
        instance = instance_line(words, where, ports + nets)
        if any(other.name == instance.name for other in floor.instances):
            raise TileError(f"{where}: instance {instance.name} is placed twice")
        place = (instance.row, instance.column)
        if place in places:
            raise TileError(f"{where}: row {place[0]} column {place[1]} already holds {places[place]}")
        places[place] = instance.name
        if instance.cell not in floor.subcells:
            floor.subcells[instance.cell] = subcell(path, instance, sizing_path, above + (cell,))
        joined(instance, floor.subcells[instance.cell])
        floor.instances.append(instance)

    used = {net for instance in floor.instances for net in instance.joins.values()}
    for name in ports + nets:
        if name not in used:
            kind = "port" if name in ports else "net"
            raise TileError(f"{path}: {kind} {name} of cell {cell} joins no instance")
    return floor


def instance_line(words, where, declared):
    if len(words) < 6:
        raise TileError(f"{where}: an instance line is 'NAME CELL ROW COLUMN ORIENTATION PORT=NET ...'")
    name, cell, row, column, orientation = words[:5]
    for word in (name, cell):
        if not NET_NAME.match(word):
            raise TileError(f"{where}: {word!r} is not a name")
    try:
        row, column = int(row), int(column)
    except ValueError:
        raise TileError(f"{where}: row and column must be whole numbers, got {row!r} and {column!r}") from None
    if row < 0 or column < 0:
        raise TileError(f"{where}: row and column count from 0, got {row} and {column}")
    if orientation not in ORIENTATIONS:
        raise TileError(f"{where}: orientation must be one of {', '.join(ORIENTATIONS)}, got {orientation!r}")

    joins = {}
    for word in words[5:]:
        port, equals, net = word.partition("=")
        if not equals or not NET_NAME.match(port) or not NET_NAME.match(net):
            raise TileError(f"{where}: {word!r} is not PORT=NET")
        if port in joins:
            raise TileError(f"{where}: port {port} of {name} is joined twice")
        if net not in declared:
            raise TileError(f"{where}: net {net} is missing from the ports and nets lines")
        joins[port] = net
    return Instance(name, cell, row, column, orientation, joins, where)


def subcell(path, instance, sizing_path, above):
    found = [path.parent / f"{instance.cell}{suffix}" for suffix in (".tiles", ".floor")]
    found = [candidate for candidate in found if candidate.is_file()]
    if not found:
        raise TileError(f"{instance.where}: subcell {instance.cell} is unknown "
                        f"(no {instance.cell}.tiles or {instance.cell}.floor in {path.parent})")
    if len(found) > 1:
        raise TileError(f"{instance.where}: subcell {instance.cell} has both a tile map and a floor plan")
    if found[0].suffix == ".tiles":
        result = tiles.read(found[0], sizing_path)
    else:
        result = read(found[0], sizing_path, above)
    if result.cell != instance.cell:
        raise TileError(f"{found[0]}: names cell {result.cell}, the file name says {instance.cell}")
    return result


def joined(instance, sub):
    for port in instance.joins:
        if port not in sub.ports:
            raise TileError(f"{instance.where}: {instance.cell} has no port {port} "
                            f"(ports: {' '.join(sub.ports)})")
    missing = [port for port in sub.ports if port not in instance.joins]
    if missing:
        raise TileError(f"{instance.where}: port{'s' if len(missing) > 1 else ''} {' '.join(missing)} "
                        f"of {instance.name} joined to no net")


# ==============================================================================
# Schematic
# ==============================================================================

# every cell below the top, each once and ahead of the cells that use it
def below(floor, seen=None):
    seen = {} if seen is None else seen
    for instance in floor.instances:
        sub = floor.subcells[instance.cell]
        if sub.cell in seen:
            continue
        if isinstance(sub, Floor):
            below(sub, seen)
        seen[sub.cell] = sub
    return seen


def subcircuit(floor):
    yield f".subckt {floor.cell} {' '.join(floor.ports)}"
    for instance in floor.instances:
        sub = floor.subcells[instance.cell]
        nets = " ".join(instance.joins[port] for port in sub.ports)
        yield f"x{instance.name} {nets} {sub.cell}"
    yield f".ends {floor.cell}"


def lines(floor):
    yield from netlist.banner(floor.cell, floor.path.name, "assemble")
    for sub in below(floor).values():
        yield from (netlist.subcircuit(sub) if isinstance(sub, tiles.TileMap) else subcircuit(sub))
        yield ""
    yield from subcircuit(floor)


def write(floor, out_path):
    netlist.write_checked(lines(floor), out_path, lambda path: check(floor, path))


# ==============================================================================
# Schematic against its floor plan
# ==============================================================================
# Both sides flatten to kit devices on nets named as ngspice names them
# (xota.fp for net fp inside instance ota), and must hold the same devices.

def devices(cell, mapping=None, prefix=""):
    mapping = {port: port for port in cell.ports} if mapping is None else mapping

    def net(name):
        return mapping[name] if name in mapping else prefix + name

    result = Counter()
    if isinstance(cell, tiles.TileMap):
        for _, _, unit in cell.units():
            terminals = tiles.DEVICES[unit.device][1]
            result[(unit.device, round(unit.w, 6), round(unit.l, 6),
                    tuple(net(unit.nets[terminal]) for terminal in terminals))] += 1
        return result
    for instance in cell.instances:
        sub = cell.subcells[instance.cell]
        inner = {port: net(instance.joins[port]) for port in sub.ports}
        result += devices(sub, inner, f"{prefix}x{instance.name}.")
    return result


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise TileError(f"{path}: netlist is missing")
    cells, current = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise TileError(f"{where}: unreadable subcircuit line")
            if words[1] in cells:
                raise TileError(f"{where}: subcircuit {words[1]} is defined twice")
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise TileError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise TileError(f"{where}: unreadable instance line")
            cells[current][1].append((positional[0], positional[1:-1], positional[-1], params, where))
        else:
            raise TileError(f"{where}: unreadable line")
    if current is not None:
        raise TileError(f"{path}: subcircuit {current} has no .ends")
    return cells


def flatten(path, top):
    cells = read_subcircuits(path)
    if top not in cells:
        raise TileError(f"{path}: no subcircuit {top}")

    def walk(name, mapping, prefix, depth):
        if depth > 32:
            raise TileError(f"{path}: subcircuit {name} contains itself")
        ports, body = cells[name]
        result = Counter()
        for instance, nets, target, params, where in body:
            nets = [mapping.get(net, prefix + net) for net in nets]
            if target in cells:
                if params:
                    raise TileError(f"{where}: instance {instance} of {target} carries "
                                    f"{' '.join(sorted(params))}, but an own subcircuit takes no parameter")
                inner_ports = cells[target][0]
                if len(inner_ports) != len(nets):
                    raise TileError(f"{where}: {instance} gives {len(nets)} nets to {target}, "
                                    f"which has {len(inner_ports)} ports")
                result += walk(target, dict(zip(inner_ports, nets)), f"{prefix}{instance}.", depth + 1)
                continue
            if target not in tiles.DEVICES:
                raise TileError(f"{where}: {target} is neither a subcircuit of the file nor a kit device")
            try:
                w, l = float(params["w"]), float(params["l"])
                fingers = netlist.multiplier(params)
            except (KeyError, ValueError):
                raise TileError(f"{where}: unreadable device line") from None
            written = " " + " ".join(f"{key}={params[key]}" for key in ("ad", "as", "pd", "ps") if key in params)
            extra = set(params) - {"w", "l", "ad", "as", "pd", "ps", "m", "mult"}
            if extra or written.rstrip() != netlist.junctions(target, w).rstrip():
                found = " ".join(sorted(extra)) or written.strip() or "no junctions"
                raise TileError(f"{where}: device line carries {found}, not the junctions of its finger")
            result[(target, round(w, 6), round(l, 6), tuple(nets))] += fingers
        return result

    return walk(top, {port: port for port in cells[top][0]}, "", 0)


def check(floor, path):
    cells = read_subcircuits(path)
    wanted = [floor.cell] + list(below(floor))
    missing = [name for name in wanted if name not in cells]
    if missing:
        raise TileError(f"{path}: subcircuit {', '.join(missing)} is missing")
    if cells[floor.cell][0] != floor.ports:
        raise TileError(f"{path}: {floor.cell} has ports {' '.join(cells[floor.cell][0])}, "
                        f"the floor plan gives {' '.join(floor.ports)}")
    expected, found = devices(floor), flatten(path, floor.cell)
    for key in sorted(set(expected) | set(found)):
        if expected[key] != found[key]:
            model, w, l, nets = key
            raise TileError(f"{path}: {found[key]} of {model} w={w:g} l={l:g} on {' '.join(nets)}, "
                            f"the floor plan and maps give {expected[key]}")
    return found
