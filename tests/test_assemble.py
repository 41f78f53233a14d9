# ------------------------------------------------------------------------------
# test_assemble.py   floor plans and composite schematics
# ------------------------------------------------------------------------------

import re
from collections import Counter

import pytest

from kahsettle import assemble, ota, tiles
from conftest import CASES, ROOT, SIZING, kahsettle

FLOORS = CASES / "floor"
DESIGN = ROOT / "design"
OTA_SIZING = DESIGN / "ota.toml"

INTEGRATOR_PORTS = ("vdd vss vip vin vcmi vcm vdacp vdacn sump sumn outp outn cmc ibias "
                    "p1 p1b p1d p1db p2 p2b p2d p2db bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n").split()
CLOCKS = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")

# the A line of small.tiles, all four units of the letter
A_LINE = "XA da ga tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4"


def read(name):
    return assemble.read(FLOORS / name, SIZING)


def written(floor, tmp_path):
    out = tmp_path / f"{floor.cell}.spice"
    assemble.write(floor, out)
    return out


def subcircuit_names(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.startswith(".subckt")]


# ==============================================================================
# Reader
# ==============================================================================

def test_floor_reads_places_and_joins():
    floor = read("pairs.floor")
    assert floor.cell == "pairs" and floor.ports == ["ga", "gb", "da", "db", "tail", "vss"]
    left, right = floor.instances
    assert (left.name, left.cell, left.row, left.column, left.orientation) == ("left", "small", 0, 0, "R0")
    assert (right.row, right.column, right.orientation) == (0, 1, "MY")
    assert right.joins == {"ga": "gb", "gb": "ga", "da": "db", "db": "da", "tail": "tail", "vss": "vss"}
    assert isinstance(floor.subcells["small"], tiles.TileMap)


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.floor", "subcell nosuch is unknown"),
    ("misnamed_cell.floor", "names cell small, the file name says misnamed"),
    ("unjoined_port.floor", "port vss of right joined to no net"),
    ("joined_twice.floor", "port ga of left is joined twice"),
    ("unknown_port.floor", "small has no port gx"),
    ("unused_port.floor", "port spare of cell pairs joins no instance"),
    ("duplicate_name.floor", "instance left is placed twice"),
    ("duplicate_place.floor", "row 0 column 0 already holds left"),
    ("garbled_row.floor", "row and column must be whole numbers, got 'one' and '1'"),
    ("bad_orientation.floor", "orientation must be one of R0, R180, MX, MY, got 'R45'"),
    ("short_line.floor", "an instance line is 'NAME CELL ROW COLUMN ORIENTATION PORT=NET ...'"),
    ("garbled_join.floor", "'db:da' is not PORT=NET"),
    ("undeclared_net.floor", "net tial is missing from the ports and nets lines"),
    ("stray_continuation.floor", "a continuation line must follow a header or instance line"),
    ("loop.floor", "cell loop contains itself through loop"),
])
def test_garbled_floor_fails_clearly(name, message):
    with pytest.raises(tiles.TileError, match=re.escape(message)):
        read(name)


def test_missing_floor_and_garbled_header_fail(tmp_path):
    with pytest.raises(tiles.TileError, match="floor plan is missing"):
        assemble.read(tmp_path / "none.floor", SIZING)
    text = (FLOORS / "pairs.floor").read_text()
    path = tmp_path / "pairs.floor"
    (tmp_path / "small.tiles").write_text((FLOORS / "small.tiles").read_text())
    for old, new, message in [("cell   pairs\n", "", "header has no cell line"),
                              ("ports  ga", "pins   ga", "unknown header key 'pins'"),
                              ("cell   pairs\n", "cell   pairs\ncell   pairs\n", "cell is given twice"),
                              ("ports  ga gb da db tail vss", "ports  ga gb da db tail vss ga",
                               "a net is declared twice")]:
        path.write_text(text.replace(old, new))
        with pytest.raises(tiles.TileError, match=message):
            assemble.read(path, SIZING)


def test_garbled_subcell_map_fails(tmp_path):
    for name in ("pairs.floor", "small.tiles"):
        (tmp_path / name).write_text((FLOORS / name).read_text())
    (tmp_path / "small.tiles").write_text((FLOORS / "small.tiles").read_text().replace("x B A A B x", "x B A A x"))
    with pytest.raises(tiles.TileError, match="row has 5 tiles, the first row has 6"):
        assemble.read(tmp_path / "pairs.floor", SIZING)
    (tmp_path / "small.tiles").unlink()
    with pytest.raises(tiles.TileError, match="subcell small is unknown"):
        assemble.read(tmp_path / "pairs.floor", SIZING)


# ==============================================================================
# Composite schematic
# ==============================================================================

def test_composite_holds_every_cell_below_it_once(tmp_path):
    floor = read("top.floor")
    out = written(floor, tmp_path)
    assert subcircuit_names(out) == ["small", "pairs", "top"]
    text = out.read_text()
    assert "\nxinner ga gb da db tail vss pairs\n" in text
    assert "\nxextra ga gb db da tail vss small\n" in text
    assert "\nxright gb ga db da tail vss small\n" in text

    # kit lines carry the units of their letter, own subcircuit lines nothing
    assert [line for line in text.splitlines() if line.startswith("x") and "=" in line] == []
    kit = [line for line in text.splitlines() if line.startswith("X")]
    assert len(kit) == 3 and all(line.endswith(" m=4 mult=4") for line in kit)

    found = assemble.flatten(out, "top")
    unit = ("sky130_fd_pr__nfet_01v8", 1.5, 0.15)
    assert sum(found.values()) == 3 * 12
    assert found[unit + (("da", "ga", "tail", "vss"),)] == 4 + 4
    assert found[unit + (("db", "gb", "tail", "vss"),)] == 4 + 4
    assert found[unit + (("db", "ga", "tail", "vss"),)] == 4
    assert found[unit + (("da", "gb", "tail", "vss"),)] == 4
    assert found[unit + (("vss", "vss", "vss", "vss"),)] == 12


def test_composite_check_catches_a_wrong_join(tmp_path):
    floor = read("pairs.floor")
    out = written(floor, tmp_path)
    out.write_text(out.read_text().replace("xright gb ga db da tail vss small", "xright gb ga da db tail vss small"))
    with pytest.raises(tiles.TileError, match="4 of sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 on da ga tail vss, "
                                              "the floor plan and maps give 8"):
        assemble.check(floor, out)


@pytest.mark.parametrize("old, new, message", [
    (".subckt small ga gb da db tail vss\n", ".subckt small ga gb da db tail vss\n.subckt small ga\n",
     "unreadable subcircuit line"),
    ("xleft ", "vleft ", "unreadable line"),
    (".ends pairs\n", "", "subcircuit pairs has no .ends"),
    (A_LINE, A_LINE.replace("w=1.5", "w=wide"), "unreadable device line"),
    (A_LINE, A_LINE.replace(" mult=4", ""), "unreadable device line"),
    (A_LINE, A_LINE.replace(" m=4", ""), "unreadable device line"),
    (A_LINE, A_LINE.replace("mult=4", "mult=3"), "unreadable device line"),
    (A_LINE, A_LINE.replace("m=4", "m=3"), "unreadable device line"),
    (A_LINE, A_LINE.replace("m=4 mult=4", "m=3 mult=3"),
     "7 of sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 on da ga tail vss, the floor plan and maps give 8"),
    (A_LINE, A_LINE + " nf=2", "device line carries nf"),
    ("xleft ga gb da db tail vss small", "xleft ga gb da db tail small", "xleft gives 5 nets to small"),
    ("xleft ga gb da db tail vss small", "xleft ga gb da db tail vss small m=2",
     "instance xleft of small carries m, but an own subcircuit takes no parameter"),
    ("xleft ga gb da db tail vss small", "xleft ga gb da db tail vss small foo=bar",
     "instance xleft of small carries foo"),
])
def test_garbled_composite_netlist_fails(tmp_path, old, new, message):
    floor = read("pairs.floor")
    out = written(floor, tmp_path)
    assert old in out.read_text()
    out.write_text(out.read_text().replace(old, new, 1))
    with pytest.raises(tiles.TileError, match=message):
        assemble.check(floor, out)


def test_subcircuit_defined_twice_fails(tmp_path):
    floor = read("pairs.floor")
    out = written(floor, tmp_path)
    text = out.read_text()
    block = text[text.index(".subckt small"):text.index(".ends small") + len(".ends small\n")]
    out.write_text(text + block)
    with pytest.raises(tiles.TileError, match="subcircuit small is defined twice"):
        assemble.check(floor, out)
    with pytest.raises(tiles.TileError, match="netlist is missing"):
        assemble.check(floor, tmp_path / "none.spice")


def test_writer_dropping_an_instance_keeps_output(tmp_path, monkeypatch):
    floor = read("pairs.floor")
    out = written(floor, tmp_path)
    before = out.read_text()
    honest = assemble.lines

    def dropping(floor):
        return [line for line in honest(floor) if not line.startswith("xright")]

    monkeypatch.setattr(assemble, "lines", dropping)
    with pytest.raises(tiles.TileError, match="the floor plan and maps give"):
        assemble.write(floor, out)
    assert out.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pairs.spice"]


def test_spice_command_takes_a_floor(tmp_path):
    out = tmp_path / "pairs.spice"
    result = kahsettle("--sizing", str(SIZING), "spice", str(FLOORS / "pairs.floor"), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert subcircuit_names(out) == ["small", "pairs"]
    result = kahsettle("--sizing", str(SIZING), "spice", str(FLOORS / "unjoined_port.floor"),
                       "--out", str(tmp_path / "bad.spice"))
    assert result.returncode == 1
    assert "port vss of right joined to no net" in result.stderr
    assert not (tmp_path / "bad.spice").exists()


# ==============================================================================
# The design's integrator against the sizing deck and its fixed topology
# ==============================================================================

@pytest.fixture(scope="module")
def integrator(tmp_path_factory):
    floor = assemble.read(DESIGN / "integrator.floor", OTA_SIZING)
    out = tmp_path_factory.mktemp("spice") / "integrator.spice"
    assemble.write(floor, out)
    return floor, out


@pytest.fixture(scope="module")
def sizing():
    return tiles.read_sizing(OTA_SIZING)


def deck_devices():
    """MOS lines of the sizing deck by name, with their finger counts."""
    deck = ota.sizing_deck(ota.read(OTA_SIZING), "tt_27c", 1.8)
    result = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 5 and line.startswith("x") and words[5].startswith(tiles.PREFIX):
            params = dict(word.split("=", 1) for word in words[6:])
            assert params["m"] == params["mult"]
            result[words[0][1:]] = (words[5], float(params["w"]), float(params["l"]), tuple(words[1:5]),
                                    int(params["m"]))
    return result


# Deck nets at the integrator's level: the OTA's own nets sit inside xota, and
# each switch takes the test-access gate and the plates of its half circuit.
SWITCH = re.compile(r"^s([1-4])([pn])$")
OTA_PORTS = ("vdd", "ibias", "sump", "sumn", "outp", "outn", "cmc", "cmref")
REPLICA_NETS = {"rfold": "foldr", "rmiddle": "middler", "rlow": "lowr"}


def ota_net(net):
    if net == "0":
        return "vss"
    net = REPLICA_NETS.get(net, net)
    return net if net in OTA_PORTS else f"xota.{net}"


def integrator_key(name, device):
    model, w, l, (drain, gate, source, _), count = device
    switch = SWITCH.match(name)
    if switch:
        number, side = switch.groups()
        plates = {f"top{side}": f"cs{side}_top", f"bot{side}": f"cs{side}_bot", f"dac{side}": f"vdac{side}",
                  "vcm": f"vi{side}", "vcmi": "vcmi", f"sum{side}": f"sum{side}"}
        nets = (plates[drain], f"bs{number}{side}", plates[source], "vss")
    else:
        nets = tuple(ota_net(net) for net in device[3])
    return (model, w, l, nets), count


def mos(found):
    return Counter({key: count for key, count in found.items() if "_fd_pr__cap" not in key[0]})


def dummy(key):
    return len(set(key[3])) == 1


def unordered(found):
    """MOS keys with drain and source sorted, for switches that conduct either way."""
    result = Counter()
    for (model, w, l, nets), count in found.items():
        if "_fd_pr__cap" not in model:
            drain, gate, source, bulk = nets
            nets = (*sorted((drain, source)), gate, bulk)
        result[(model, w, l, nets)] += count
    return result


def placed(sizing, size, nets, count):
    group = tiles.size_group(sizing, size)
    device = group["device"] if group["device"].startswith(tiles.PREFIX) else tiles.PREFIX + group["device"]
    if "cap_mim" in device:
        return Counter({(device, group["unit_w_um"], group["unit_l_um"], nets): count})
    return Counter({(device, group["w_finger_um"], group["l_um"], nets): count})


# ==============================================================================
# Bootstrap and CMFB topology
# ==============================================================================
# Written out here from the agreed topology rather than read from the maps, so
# a wrong entry in the generator's tables fails. G is the boosted gate, L the
# level, ph and phb the phase and its complement, T and B the top and bottom
# of the boost capacitor, X the gate of mp and Y the discharge midpoint.

BOOTSTRAP = {
    "mc":  ("pmos", ("vdd", "G",   "T",   "T")),
    "mp":  ("pmos", ("G",   "X",   "T",   "T")),
    "my":  ("pmos", ("X",   "ph",  "vdd", "T")),
    "mxp": ("pmos", ("X",   "phb", "B",   "T")),
    "mb":  ("nmos", ("B",   "phb", "vss", "vss")),
    "mi":  ("nmos", ("L",   "G",   "B",   "vss")),
    "mxn": ("nmos", ("X",   "ph",  "B",   "vss")),
    "mg1": ("nmos", ("G",   "X",   "Y",   "vss")),
    "mg2": ("nmos", ("Y",   "phb", "vss", "vss")),
    "mg3": ("nmos", ("Y",   "G",   "B",   "vss")),
    "cap": ("cap",  ("B",   "T",   "B",   "vss")),
}

# phase and the levels of sides p and n for each switch (S1 and S2 from vcmi, DR22)
BOOSTED = {
    "1": ("p1",  "vcmi",  "vcmi"),
    "2": ("p2",  "vcmi",  "vcmi"),
    "3": ("p1d", "vip",   "vin"),
    "4": ("p2d", "vdacp", "vdacn"),
}


def bootstrap(sizing, number, names):
    result = Counter()
    for name, (kind, nets) in BOOTSTRAP.items():
        count = sizing["bootstrap"][f"s{number}"][name]
        result += placed(sizing, f"bootstrap.{kind}", tuple(names.get(net, net) for net in nets), count)
    return result


def bootstraps(sizing, prefix):
    """Every bootstrap circuit of the switches cell, its own nets under prefix."""
    result = Counter()
    for number, (phase, *levels) in BOOSTED.items():
        for side, level in zip("pn", levels):
            inside = f"{prefix}xboot{number}{side}."
            names = {"G": f"bs{number}{side}", "L": level, "ph": phase, "phb": phase + "b",
                     "T": inside + "top", "B": inside + "bottom", "X": inside + "x", "Y": inside + "y"}
            result += bootstrap(sizing, number, names)
    return result


def cmfb(sizing, prefix):
    """CMFB capacitors and transmission gates, the Cr plates under prefix."""
    cmfb_sizes = sizing["cmfb"]
    result = Counter()
    for side in "pn":
        output, plate_out, plate_cmc = f"out{side}", f"{prefix}cr{side}_out", f"{prefix}cr{side}_cmc"
        result += placed(sizing, "cmfb.cap_unit", ("cmc", output), cmfb_sizes["cc_units"])
        result += placed(sizing, "cmfb.cap_unit", (plate_cmc, plate_out), cmfb_sizes["cr_units"])
        for first, second, phase in ((plate_out, "vcm", "p1"), (plate_cmc, "cmref", "p1"),
                                     (output, plate_out, "p2"), ("cmc", plate_cmc, "p2")):
            result += placed(sizing, "cmfb.switch_n", (first, phase, second, "vss"),
                             cmfb_sizes["switch_n"]["fingers"])
            result += placed(sizing, "cmfb.switch_p", (first, phase + "b", second, "vdd"),
                             cmfb_sizes["switch_p"]["fingers"])
        result += placed(sizing, "cmfb.dummy_n", ("cmc", "p2b", "cmc", "vss"), cmfb_sizes["dummy_n"]["fingers"])
        result += placed(sizing, "cmfb.dummy_p", ("cmc", "p2", "cmc", "vdd"), cmfb_sizes["dummy_p"]["fingers"])
    return unordered(result)


# ==============================================================================
# Integrator
# ==============================================================================

def test_integrator_ports_and_cells(integrator):
    floor, out = integrator
    assert floor.ports == INTEGRATOR_PORTS
    assert subcircuit_names(out) == [
        "swarray", "boot1n", "boot1p", "boot1", "boot2n", "boot2p", "boot2", "boot3n", "boot3p", "boot3",
        "boot4n", "boot4p", "boot4", "switches", "caps", "pbias", "pstack", "nbias", "pair", "nstack",
        "tailstack", "ota", "cmfbn", "cmfbcap", "cmfbp", "cmfb", "integrator"]
    assert assemble.read(DESIGN / "ota.floor", OTA_SIZING).ports == \
        "sump sumn outp outn cmc cmref ibias vdd vss".split()
    assert assemble.read(DESIGN / "cmfb.floor", OTA_SIZING).ports == \
        "outp outn cmc cmref vcm p1 p1b p2 p2b vdd vss".split()
    assert assemble.read(DESIGN / "switches.floor", OTA_SIZING).ports == \
        ("vip vin vcmi vdacp vdacn sump sumn csp_top csp_bot csn_top csn_bot p1 p1b p1d p1db p2 p2b p2d p2db "
         "bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n vdd vss").split()
    assert [line for line in out.read_text().splitlines() if line.startswith("x") and "=" in line] == []


# The deck holds the OTA with its replica and the switches S1 to S4, and these
# are compared device by device. It has no bootstrap circuits and no CMFB
# gates, so the devices on a clock or inside xboot or xcmfb are held to their
# own topology instead.
def test_integrator_carries_the_devices_of_the_sizing_deck(integrator, sizing):
    _, out = integrator
    expected = Counter()
    for name, device in deck_devices().items():
        key, count = integrator_key(name, device)
        expected[key] += count
    found = mos(assemble.flatten(out, "integrator"))
    dummies = Counter({key: count for key, count in found.items() if dummy(key)})
    clocked = Counter({key: count for key, count in (found - dummies).items()
                       if any(net in CLOCKS or net.startswith(("xswitches.xboot", "xcmfb.")) for net in key[3])})
    assert found - dummies - clocked == expected
    assert unordered(clocked) == unordered(bootstraps(sizing, "xswitches.")) + mos(cmfb(sizing, "xcmfb."))

    # dummies tie every terminal to the rail of their polarity, in a
    # bootstrap circuit the PMOS rail is the top of its capacitor
    tops = {f"xswitches.xboot{number}{side}.top" for number in BOOSTED for side in "pn"}
    for model, _, _, nets in dummies:
        assert nets[0] in ({"vdd"} | tops if "pfet" in model else {"vss"}), nets


def test_switches_cell_carries_the_deck_switches(integrator, sizing):
    _, out = integrator
    expected = Counter()
    for name, device in deck_devices().items():
        if SWITCH.match(name):
            key, count = integrator_key(name, device)
            expected[key] += count
    assert len(expected) == 8
    found = Counter({key: count for key, count in mos(assemble.flatten(out, "switches")).items() if not dummy(key)})
    inside = Counter({key: count for key, count in found.items() if any("." in net for net in key[3])})
    assert found - inside == expected
    assert inside == bootstraps(sizing, "")


@pytest.mark.parametrize("number", sorted(BOOSTED))
def test_bootstrap_cells_hold_the_fixed_topology(integrator, sizing, number):
    _, out = integrator
    names = {"G": "gate", "L": "level", "ph": "clk", "phb": "clkb", "T": "top", "B": "bottom", "X": "x", "Y": "y"}
    found = assemble.flatten(out, f"boot{number}")
    dummies = Counter({key: count for key, count in found.items() if dummy(key)})
    assert found - dummies == bootstrap(sizing, number, names)
    assert {(model.split("__")[1][0], nets[0]) for model, _, _, nets in dummies} <= {("n", "vss"), ("p", "top")}


def test_cmfb_cell_joins_cc_and_cr(integrator, sizing):
    _, out = integrator
    found = assemble.flatten(out, "cmfb")
    dummies = Counter({key: count for key, count in found.items() if dummy(key)})
    assert unordered(found - dummies) == cmfb(sizing, "")

    # Cc from each output to cmc, each Cr between its two plates
    caps = Counter({key[3]: count for key, count in found.items() if "cap_mim" in key[0] and not dummy(key)})
    units = sizing["cmfb"]
    assert caps == {("cmc", "outp"): units["cc_units"], ("cmc", "outn"): units["cc_units"],
                    ("crp_cmc", "crp_out"): units["cr_units"], ("crn_cmc", "crn_out"): units["cr_units"]}


def test_integrator_capacitors_follow_the_deck(integrator, sizing):
    _, out = integrator
    caps = Counter()
    for (model, w, l, nets), count in assemble.flatten(out, "integrator").items():
        if "cap_mim" in model and len(set(nets)) > 1:
            caps[nets] += count
    units, cmfb_sizes = sizing["caps"]["units"], sizing["cmfb"]
    assert caps == {("csp_top", "csp_bot"): units, ("csn_top", "csn_bot"): units,
                    ("sump", "outp"): units, ("sumn", "outn"): units,
                    ("cmc", "outp"): cmfb_sizes["cc_units"], ("cmc", "outn"): cmfb_sizes["cc_units"],
                    ("xcmfb.crp_cmc", "xcmfb.crp_out"): cmfb_sizes["cr_units"],
                    ("xcmfb.crn_cmc", "xcmfb.crn_out"): cmfb_sizes["cr_units"]}

    # in p2 each output sees Cc and Cr to cmc, which the deck holds as one capacitor
    unit = cmfb_sizes["cap_unit"]
    each = ota.MIM_DENSITY * (unit["unit_w_um"] + ota.MIM_FRINGE) * (unit["unit_l_um"] + ota.MIM_FRINGE)
    deck = ota.read(OTA_SIZING).cmfb_capacitance * 1e15
    for side in "pn":
        drawn = each * (caps[("cmc", f"out{side}")] + caps[(f"xcmfb.cr{side}_cmc", f"xcmfb.cr{side}_out")])
        assert drawn == pytest.approx(deck, rel=ota.UNIT_TOLERANCE)
