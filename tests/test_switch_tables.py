# ------------------------------------------------------------------------------
# test_switch_tables.py   switch tables against ngspice and by hand
# ------------------------------------------------------------------------------

import ast
import math
import shutil

import numpy
import pytest
from scipy.interpolate import PchipInterpolator

from conftest import ROOT
from kahsettle import kit, switch_tables
from kahsettle.kit import GmidError
from kahsettle.switch_tables import SwitchTable

CORNER = "ss_m40c"

# Levels between grid points, one finger each, 4/0.15 um and 4/0.35 um with
# ad = 0.29 um x 4 um and pd = 2 (4 um + 0.29 um) worked by hand.
DECK = """\
direct switch operating points {corner}
.lib "{library}" {process}
.temp {temp}

vsupply  vdd  0  1.62

* Bootstrapped nfet_01v8 at 1.073 V, gate 1.62 V above source
vbsource  bs   0    1.073
vbacross  bda  bs   1m
vbdrain   bda  bd   0
vbsense   bsrc bs   0
vbgate    bg   bs   1.62
xboot     bd   bg   bsrc  0  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bootstrapped nfet_01v8 at 1.155 V, gate 0.95 and 0.975 vdd above source
vcsource  cs   0    1.155
vcacross  cda  cs   1m
vcdrain   cda  cd   0
vcsense   csrc cs   0
vcgate    cg   cs   1.539
xboot95   cd   cg   csrc  0  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vesource  es   0    1.155
veacross  eda  es   1m
vedrain   eda  ed   0
vesense   esrc es   0
vegate    eg   es   1.5795
xboot975  ed   eg   esrc  0  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LVT transmission gate at 0.873 V
vtsource  ts   0    0.873
vtacross  tda  ts   1m
vtdrain   tda  td   0
vtsense   tsrc ts   0
xnlvt     td   vdd  tsrc  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplvt     td   0    tsrc  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set filetype=binary
save i(vbdrain) i(vbsense) i(vcdrain) i(vcsense) i(vedrain) i(vesense) i(vtdrain) i(vtsense)
save @m.xboot.msky130_fd_pr__nfet_01v8[gds] @m.xboot.msky130_fd_pr__nfet_01v8[capbd] @m.xboot.msky130_fd_pr__nfet_01v8[capbs]
op
write direct.raw
quit
.endc

.end
"""


# ==============================================================================
# Fixtures
# ==============================================================================

def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the switch tables cannot be built")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need_ngspice()
    out = tmp_path_factory.mktemp("switch")
    return switch_tables.build(CORNER, out)


@pytest.fixture(scope="module")
def table(built):
    return SwitchTable.load(built)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    need_ngspice()
    process, temp = kit.corner(CORNER)
    text = DECK.format(corner=CORNER, library=kit.library(), process=process, temp=f"{temp:g}")
    run_dir = tmp_path_factory.mktemp("direct")
    kit.run_deck(text, run_dir, "direct")
    raw = kit.read_raw(run_dir / "direct.raw")

    def resistance(drain, source):
        return 1e-3 / ((raw[drain][0] + raw[source][0]) / 2)

    return {"boot": resistance("vbdrain", "vbsense"),
            "boot95": resistance("vcdrain", "vcsense"),
            "boot975": resistance("vedrain", "vesense"),
            "tgate": resistance("vtdrain", "vtsense"),
            "gds": abs(raw["@m.xboot.msky130_fd_pr__nfet_01v8[gds]"][0]),
            "capbd": abs(raw["@m.xboot.msky130_fd_pr__nfet_01v8[capbd]"][0]),
            "capbs": abs(raw["@m.xboot.msky130_fd_pr__nfet_01v8[capbs]"][0])}


def copy_with(built, path, change):
    with numpy.load(built, allow_pickle=False) as archive:
        contents = {key: archive[key] for key in archive.files}
    change(contents)
    with open(path, "wb") as stream:
        numpy.savez_compressed(stream, **contents)
    return path


# ==============================================================================
# Build
# ==============================================================================

def test_build_writes_table_and_drops_raw(built, table):
    run_dir = built.parent / "run" / f"switch_{CORNER}"
    assert built.name == f"switch_{CORNER}.npz"
    assert (run_dir / f"switch_{CORNER}.sp").is_file()
    assert not (run_dir / "table.raw").exists()
    assert not list(built.parent.glob(".stage-*"))
    assert table.corner == CORNER and table.kit == kit.KIT
    assert table.metadata["ngspice"].startswith("ngspice-")
    assert "set num_threads=1" in table.metadata["deck"]
    assert "ad=1.16 as=1.16 pd=8.58 ps=8.58" in table.metadata["deck"]


def test_low_supply_stops_at_vdd(table):
    assert table.arrays["level_1p62"][-1] == pytest.approx(1.62, abs=1e-9)
    assert table.arrays["level_1p62"].size == 163
    assert table.arrays["level_1p8"].size == 181
    assert math.isfinite(table.boot_resistance(1.8, 1.75, 1))
    with pytest.raises(GmidError, match="outside 0 V to 1.62 V"):
        table.boot_resistance(1.62, 1.75, 1)


def test_build_refuses_unknown_corner_and_kit(tmp_path):
    with pytest.raises(GmidError, match="corner tt_0c"):
        switch_tables.build("tt_0c", tmp_path)
    with pytest.raises(GmidError, match="kit nokit"):
        switch_tables.build(CORNER, tmp_path, kit="nokit")


# ==============================================================================
# Against ngspice
# ==============================================================================

def test_boot_against_operating_point(table, direct):
    pairs = [(table.boot_resistance(1.62, 1.073, 1), direct["boot"]),
             (table.boot_resistance(1.62, 1.155, 1, boost=0.95), direct["boot95"]),
             (table.boot_resistance(1.62, 1.155, 1, boost=0.975), direct["boot975"])]
    for looked_up, simulated in pairs:
        print(f"boot {looked_up:.2f} ohm from the table, {simulated:.2f} ohm from ngspice")
        assert looked_up == pytest.approx(simulated, rel=0.05)


def test_tgate_against_operating_point(table, direct):
    looked_up = table.tgate_resistance(1.62, 0.873, 1, 1)
    print(f"tgate {looked_up:.1f} ohm from the table, {direct['tgate']:.1f} ohm from ngspice")
    assert looked_up == pytest.approx(direct["tgate"], rel=0.05)


def test_junction_against_operating_point(table, direct):
    junction = table.junction("boot", 1.62, 1.073)
    assert junction["drain"] == pytest.approx(direct["capbd"], rel=0.05, abs=0)
    assert junction["source"] == pytest.approx(direct["capbs"], rel=0.05, abs=0)
    assert 0.5e-15 < junction["drain"] < 10e-15


def test_gds_reads_low_against_terminals(table, direct, record_property):
    ratio = 1 / direct["gds"] / direct["boot"]
    print(f"1/gds over terminal resistance at 1.073 V, ngspice {ratio:.3f}")
    for level in (0.87, 1.073, 1.3):
        looked_up = 1 / table.value("gds", "boot", 1.62, level) / table.boot_resistance(1.62, level, 1)
        print(f"1/gds over terminal resistance at {level:g} V, table {looked_up:.3f}")
        record_property(f"gds_ratio_{level:g}", f"{looked_up:.3f}")
        assert 0.75 < looked_up < 0.95
    assert 0.75 < ratio < 0.95


# ==============================================================================
# By hand
# ==============================================================================

def test_fingers_divide_resistance(table):
    one = table.boot_resistance(1.62, 1.073, 1)
    assert table.boot_resistance(1.62, 1.073, 2) == pytest.approx(one / 2, rel=1e-12)
    assert table.boot_resistance(1.62, 1.073, 2.5) == pytest.approx(one / 2.5, rel=1e-12)
    gate = table.tgate_resistance(1.62, 0.873, 1, 1)
    assert table.tgate_resistance(1.62, 0.873, 2, 2) == pytest.approx(gate / 2, rel=1e-12)

    # 1/R(3, 1) + 1/R(1, 3) = 4 (gn + gp) = 4/R(1, 1)
    total = 1 / table.tgate_resistance(1.62, 0.873, 3, 1) + 1 / table.tgate_resistance(1.62, 0.873, 1, 3)
    assert total == pytest.approx(4 / gate, rel=1e-12)


def test_boot_resistance_in_plan_range(table):
    for level in numpy.arange(0.87, 1.3001, 0.01):
        assert 200 < table.boot_resistance(1.62, level, 1) < 360


def test_boost_lies_between_fractions(table):
    full, mid, low = (table.boot_resistance(1.62, 1.1, 1, boost) for boost in (1.0, 0.95, 0.9))
    assert full < mid < low
    assert full < table.boot_resistance(1.62, 1.1, 1, 0.975) < mid
    assert mid < table.boot_resistance(1.62, 1.1, 1, 0.925) < low


def test_interpolation_error_on_half_grid(table):
    # pchip through every other point against the points left out, so 20 mV
    # spacing bounds the error of the 10 mV table
    worst = {}
    for vdd in switch_tables.SUPPLIES:
        level = table.arrays[f"level_{switch_tables.supply_tag(vdd)}"]
        boot = table.arrays[switch_tables.array_name("conductance", "boot", vdd)][0]
        gate = (table.arrays[switch_tables.array_name("conductance", "nlvt", vdd)][0]
                + table.arrays[switch_tables.array_name("conductance", "plvt", vdd)][0])
        for name, conductance in (("boot", boot), ("tgate", gate)):
            estimate = PchipInterpolator(level[::2], conductance[::2])(level[1::2])
            error = numpy.max(numpy.abs(conductance[1::2] / estimate - 1))
            worst[(name, vdd)] = error
            print(f"{name} at {vdd:g} V, pchip on 20 mV, worst resistance error {100 * error:.4f} %")
    assert max(worst.values()) < 0.005


# ==============================================================================
# Refusals
# ==============================================================================

def test_load_refuses_missing_table(tmp_path):
    path = tmp_path / "switch_none.npz"
    with pytest.raises(GmidError, match="no switch table") as caught:
        SwitchTable.load(path)
    assert str(path) in str(caught.value)


def test_load_refuses_garbled_table(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"\x00\x13junk\xff" * 64)
    with pytest.raises(GmidError, match="cannot be read") as caught:
        SwitchTable.load(path)
    assert str(path) in str(caught.value)


def test_load_refuses_truncated_table(built, tmp_path):
    path = tmp_path / "truncated.npz"
    data = built.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(GmidError, match="cannot be read") as caught:
        SwitchTable.load(path)
    assert str(path) in str(caught.value)


def set_kit(contents):
    contents["meta_kit"] = numpy.array("nokit")


def drop_array(contents):
    del contents["conductance_plvt_1p8"]


def cut_array(contents):
    contents["capbd_boot_1p62"] = contents["capbd_boot_1p62"][:, :-1]


def put_nan(contents):
    contents["conductance_boot_1p62"][1, 40] = numpy.nan


@pytest.mark.parametrize("change, message", [
    (set_kit,    "kit nokit"),
    (drop_array, "lacks conductance_plvt_1p8"),
    (cut_array,  "capbd_boot_1p62 of shape"),
    (put_nan,    "not finite"),
])
def test_load_refuses_bad_contents(built, tmp_path, change, message):
    path = copy_with(built, tmp_path / "bad.npz", change)
    with pytest.raises(GmidError, match=message) as caught:
        SwitchTable.load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("vdd, level", [
    (1.62, 1.6201),
    (1.62, -0.0001),
    (1.8,  1.8001),
    (1.7,  1.0),
    (1.622, 1.0),
    ("1.8", 1.0),
    (1.62, None),
    (1.62, math.nan),
])
def test_refuses_bad_levels_and_supplies(table, vdd, level):
    with pytest.raises(GmidError):
        table.boot_resistance(vdd, level, 1)
    with pytest.raises(GmidError):
        table.tgate_resistance(vdd, level, 1, 1)
    with pytest.raises(GmidError):
        table.junction("plvt", vdd, level)


def test_accepts_edges_and_supply_within_1_mv(table):
    assert table.boot_resistance(1.6205, 1.62, 1) == table.boot_resistance(1.62, 1.62, 1)
    assert math.isfinite(table.tgate_resistance(1.8, 0.0, 1, 1))
    assert math.isfinite(table.tgate_resistance(1.8, 1.8, 1, 1))


@pytest.mark.parametrize("fingers", [0, -1, "2", None, math.nan, True])
def test_refuses_bad_fingers(table, fingers):
    with pytest.raises(GmidError):
        table.boot_resistance(1.62, 1.0, fingers)
    with pytest.raises(GmidError):
        table.tgate_resistance(1.62, 1.0, fingers, 1)
    with pytest.raises(GmidError):
        table.tgate_resistance(1.62, 1.0, 1, fingers)


def test_refuses_bad_boost_and_switch(table):
    for boost in (0.85, 1.05, "1"):
        with pytest.raises(GmidError):
            table.boot_resistance(1.62, 1.0, 1, boost)
    with pytest.raises(GmidError, match="no boost"):
        table.value("conductance", "nlvt", 1.62, 1.0, boost=0.95)
    with pytest.raises(GmidError, match="switch 'pmos'"):
        table.junction("pmos", 1.62, 1.0)


# ==============================================================================
# Plot
# ==============================================================================

def test_plot_writes_png(table, tmp_path):
    path = switch_tables.plot([table], tmp_path / "switch.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(GmidError):
        switch_tables.plot([], tmp_path / "empty.png")


def test_tgate_conductances_add_by_fingers(table):
    n = table.value("conductance", "nlvt", 1.62, 0.873)
    p = table.value("conductance", "plvt", 1.62, 0.873)
    assert table.tgate_resistance(1.62, 0.873, 3, 1) == pytest.approx(1 / (3 * n + p), rel=1e-12)
    assert table.tgate_resistance(1.62, 0.873, 1, 3) == pytest.approx(1 / (n + 3 * p), rel=1e-12)


# ==============================================================================
# Table set and module order
# ==============================================================================

def test_load_set_reads_every_corner(tables):
    assert [table.corner for table in switch_tables.load_set(tables)] == list(kit.CORNERS)


def test_load_set_refuses_other_kit_and_missing_tables(tables, tmp_path):
    with pytest.raises(GmidError, match="not nokit"):
        switch_tables.load_set(tables, "nokit")
    with pytest.raises(GmidError, match="no switch table"):
        switch_tables.load_set(tmp_path)


def test_table_jobs_look_up_the_kit_first(tmp_path):
    assert len(switch_tables.table_jobs(tmp_path)) == len(kit.CORNERS)
    with pytest.raises(GmidError, match="kit nokit"):
        switch_tables.table_jobs(tmp_path, "nokit")
    assert not list(tmp_path.iterdir())


def own_imports(text):
    """kahsettle modules that a source imports, at any depth."""
    names = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("kahsettle.")}
        elif isinstance(node, ast.ImportFrom) and (node.level or (node.module or "").startswith("kahsettle")):
            module = (node.module or "").removeprefix("kahsettle").lstrip(".")
            names |= {module.split(".")[0]} if module else {alias.name for alias in node.names}
    return names


# The gm/ID tables and the switch tables both stand on the kit module, and
# the gmid command builds the two sets.
@pytest.mark.parametrize("module, below", [("kit", set()), ("gmid", {"kit"}), ("switch_tables", {"kit"})])
def test_table_modules_import_only_the_kit(module, below):
    assert own_imports((ROOT / "kahsettle" / f"{module}.py").read_text()) == below


@pytest.mark.parametrize("text, found", [
    ("def plot():\n    from kahsettle import switch_tables\n", {"switch_tables"}),
    ("from . import gmid, kit\n", {"gmid", "kit"}),
    ("from .gmid import KIT\n", {"gmid"}),
    ("import kahsettle.gmid\n", {"gmid"}),
    ("import numpy\nfrom scipy import interpolate\n", set()),
])
def test_own_imports_finds_nested_and_relative(text, found):
    assert own_imports(text) == found


def test_own_imports_refuses_garbled_source():
    with pytest.raises(SyntaxError):
        own_imports("from . import (gmid\n")
