# ------------------------------------------------------------------------------
# test_gmid.py   gm/ID tables against ngspice and by hand
# ------------------------------------------------------------------------------

import functools
import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

from conftest import ROOT, TABLES, kahsettle
from kahsettle import gmid, switch_tables
from kahsettle.__main__ import main

WIDTHS = dict(gmid.TABLE_SET)

# Between grid points on every axis, one point per device
POINTS = {
    "nfet_01v8": {"l": 0.5, "vgs": 0.7625, "vds": 0.5125, "vsb": 0.25},
    "pfet_01v8": {"l": 1.0, "vgs": 1.1375, "vds": 0.6125, "vsb": 0.15},
}
DIRECT_CORNER = "ss_125c"
TOLERANCE = 0.02

DECK = """\
direct operating points of one nfet_01v8 and one pfet_01v8 finger
.lib "{library}" {process}
.temp {temp}

{devices}

.control
set num_threads=1
op
{prints}
.endc
.end
"""

DEVICE = """\
vs{tag}  s{tag}  0  {source}
vg{tag}  g{tag}  0  {gate}
vd{tag}  d{tag}  0  {drain}
x{tag}  d{tag}  g{tag}  s{tag}  0  {model} w={w} l={l} nf=1 ad={ad} as={ad} pd={pd} ps={pd}"""

QUANTITIES = ("id", "gm", "gds", "cgg", "vth")
PRINTED = {"id": ("id_ua", 1e-6), "gm": ("gm_us", 1e-6), "gds": ("gds_us", 1e-6), "cgg": ("cgg_ff", 1e-15),
           "vth": ("vth_mv", 1e-3)}


# ==============================================================================
# Tables and the direct operating point
# ==============================================================================

@pytest.fixture(scope="module", autouse=True)
def built(tables):
    return tables


@functools.cache
def table(name, corner_name="tt_27c"):
    return gmid.load(TABLES, name, corner_name, WIDTHS[name])


def node_voltages(name, point):
    sign = gmid.device(name).sign
    source = sign * point["vsb"]
    return {"source": f"{source:g}", "gate": f"{source + sign * point['vgs']:g}",
            "drain": f"{source + sign * point['vds']:g}"}


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    process, temp = gmid.CORNERS[DIRECT_CORNER]
    devices, prints = [], []
    for tag, (name, point) in zip("np", POINTS.items()):
        model = gmid.device(name).model
        w = WIDTHS[name]
        devices.append(DEVICE.format(tag=tag, model=model, w=f"{w:g}", l=f"{point['l']:g}",
                                     ad=f"{gmid.DIFFUSION_UM * w:.4g}", pd=f"{2 * (w + gmid.DIFFUSION_UM):.4g}",
                                     **node_voltages(name, point)))
        prints += [f"print @m.x{tag}.m{model}[{quantity}]" for quantity in QUANTITIES]
    run_dir = tmp_path_factory.mktemp("direct")
    (run_dir / "direct.sp").write_text(DECK.format(library=gmid.library(), process=process, temp=f"{temp:g}",
                                                   devices="\n\n".join(devices), prints="\n".join(prints)))
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-2000:]

    values = {}
    for tag, name in zip("np", POINTS):
        model = gmid.device(name).model
        values[name] = {}
        for quantity in QUANTITIES:
            pattern = rf"^@m\.x{tag}\.m{re.escape(model)}\[{quantity}\]\s*=\s*(\S+)"
            match = re.search(pattern, text, re.M | re.I)
            if not match:
                pytest.fail(f"ngspice printed no {quantity} of {name}:\n{text[-2000:]}")
            values[name][quantity] = abs(float(match[1]))
    return values


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+)\s+=\s+(\S+)", line)
        if not match:
            pytest.fail(f"kahsettle lookup printed a line that is not name = value: {line!r}")
        values[match[1]] = float(match[2])
    return values


def run(argv, capsys):
    code = main([str(argument) for argument in argv])
    output = capsys.readouterr()
    return code, output.out, output.err


def refused(argv, capsys, *words):
    code, out, err = run(argv, capsys)
    assert code == 1, out + err
    assert err.startswith("kahsettle: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err, err
    return err


def lookup_args(name, tables=TABLES, corner_name="tt_27c", **changes):
    bias = {"w": WIDTHS.get(name, 2.0), "l": 0.5, "vgs": 0.9, "vds": 0.6, "vsb": 0.0, **changes}
    argv = ["lookup", name, corner_name, "--tables", tables]
    for key, value in bias.items():
        if value is not None:
            argv += [f"--{key.replace('_', '-')}", value]
    return argv


# ==============================================================================
# Against ngspice
# ==============================================================================

@pytest.mark.parametrize("name", POINTS)
def test_table_matches_direct_operating_point(direct, name):
    point = POINTS[name]
    looked_up = table(name, DIRECT_CORNER).at(point["l"], point["vgs"], point["vds"], point["vsb"])
    for quantity in ("id", "gm", "cgg"):
        error = float(looked_up[quantity]) / direct[name][quantity] - 1
        assert abs(error) < TOLERANCE, f"{name} {quantity}: table {float(looked_up[quantity]):.5g}, " \
                                       f"ngspice {direct[name][quantity]:.5g}"


def test_lookup_command_matches_direct_operating_point(direct):
    for name, full in (("nfet_01v8", "nfet_01v8"), ("pfet_01v8", "sky130_fd_pr__pfet_01v8")):
        result = kahsettle(*map(str, lookup_args(full, corner_name=DIRECT_CORNER, **POINTS[name])))
        assert result.returncode == 0, result.stderr
        values = printed(result.stdout)
        assert list(values) == [PRINTED[quantity][0] for quantity in QUANTITIES]
        for quantity in ("id", "gm", "cgg", "vth"):
            key, scale = PRINTED[quantity]
            error = values[key] * scale / direct[name][quantity] - 1
            assert abs(error) < TOLERANCE, f"{name} {key} = {values[key]:g}, ngspice {direct[name][quantity]:.5g}"


# ==============================================================================
# By hand
# ==============================================================================

@pytest.mark.parametrize("name", POINTS)
def test_gm_id_round_trip(name):
    tables = table(name)
    for target in (5.0, 10.0, 15.0, 20.0):
        figures = tables.from_gm_id(target, 0.5, 0.6, 0.1)
        assert figures["gm_id"] == pytest.approx(target, rel=2e-3)
        again = tables.at(0.5, figures["vgs"], 0.6, 0.1, ("id", "gm"))
        assert float(again["gm"] / again["id"]) == pytest.approx(target, rel=2e-3)


@pytest.mark.parametrize("name", POINTS)
def test_figures_by_hand(name):
    tables = table(name)
    point = tables.at(0.5, 1.1, 0.6, 0.2)
    figures = tables.figures(0.5, 1.1, 0.6, 0.2)
    gm, current, gds, cgg = (float(point[key]) for key in ("gm", "id", "gds", "cgg"))

    # The overlaps of the card add at the source and drain edges of the gate
    overlap = tables.overlap(0.5)
    total = cgg + overlap["cgs"] + overlap["cgd"] + overlap["cgb"]
    assert overlap["cgs"] == pytest.approx(tables.overlaps["cgso"][tables.length_index(0.5)] * 2e-6, rel=1e-9, abs=0)
    assert 0.1e-15 < overlap["cgd"] < 1e-15
    assert figures["cgg_total"] == pytest.approx(total, rel=1e-9, abs=0)
    assert figures["ft"] == pytest.approx(gm / (2 * math.pi * total), rel=1e-9)
    assert figures["gm_id"] == pytest.approx(gm / current, rel=1e-9)
    assert figures["gain"] == pytest.approx(gm / gds, rel=1e-9)
    assert figures["id_per_um"] == pytest.approx(current / 2.0, rel=1e-9, abs=0)
    assert figures["cgg_per_um"] == pytest.approx(total / 2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", POINTS)
def test_weak_inversion_slope(name):
    # The peak of gm/ID is 1/(n UT), with n between 1 and 1.7
    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    vgs, point = table(name).sweep(1.0, 0.6, 0.0)
    peak = numpy.max(point["gm"] / point["id"])
    assert 1 / (1.7 * thermal) < peak < 1 / thermal


@pytest.mark.parametrize("name, oxide", [("nfet_01v8", 4.148e-9), ("pfet_01v8", 4.23e-9)])
def test_gate_capacitance_near_oxide(name, oxide):
    # toxe of the kit's tt models
    plate = 3.9 * 8.8541878e-12 / oxide * 2.0e-6 * 1.0e-6
    triode = float(table(name).at(1.0, 1.8, 0.0, 0.0, ("cgg",))["cgg"])
    saturated = float(table(name).at(1.0, 1.8, 1.8, 0.0, ("cgg",))["cgg"])
    assert 0.8 * plate < triode < 1.05 * plate
    assert 0.6 * plate < saturated < 0.85 * plate


def test_pmos_magnitudes_positive():
    pmos = table("pfet_01v8")
    for quantity in gmid.QUANTITIES:
        assert numpy.all(pmos.arrays[quantity] >= 0), quantity
    point = pmos.at(0.5, 1.3, 0.9, 0.2)
    for quantity in ("id", "gm", "gds", "gmbs", "cgg", "vth"):
        assert float(point[quantity]) > 0, quantity


@pytest.mark.parametrize("name", POINTS)
def test_senses(name):
    tables = table(name, DIRECT_CORNER)
    gate = tables.at(0.5, numpy.linspace(0.3, 1.8, 61), 0.6, 0.2, ("id",))["id"]
    drain = tables.at(0.5, 1.3, numpy.linspace(0.05, 1.8, 71), 0.2, ("id",))["id"]
    bulk = tables.at(0.5, 1.3, 0.6, numpy.linspace(0.0, 0.8, 33), ("id", "vth"))
    assert numpy.all(numpy.diff(gate) > 0)
    assert numpy.all(numpy.diff(drain) > 0)
    assert numpy.all(numpy.diff(bulk["vth"]) > 0)
    assert numpy.all(numpy.diff(bulk["id"]) < 0)


def test_thresholds_of_the_two_devices():
    nmos = float(table("nfet_01v8").at(1.0, 0.9, 0.6, 0.0, ("vth",))["vth"])
    pmos = float(table("pfet_01v8").at(1.0, 1.2, 0.6, 0.0, ("vth",))["vth"])
    assert 0.45 < nmos < 0.75
    assert 0.85 < pmos < 1.15


# ==============================================================================
# Bias for a gm/ID where the curve has two humps
# ==============================================================================

def humped(first, second):
    vgs = numpy.round(numpy.arange(0.0, 1.8001, 0.025), 9)
    ratio = 2 + first * numpy.exp(-((vgs - 0.5) / 0.1) ** 2) + second * numpy.exp(-((vgs - 1.0) / 0.1) ** 2)
    current = 1e-6 * numpy.exp(2 * vgs)
    shape = (2, 2, 2, vgs.size)
    arrays = {"l": numpy.array([0.5, 1.0]), "vsb": numpy.array([0.0, 0.8]), "vds": numpy.array([0.0, 1.8]),
              "vgs": vgs}
    for quantity in gmid.QUANTITIES:
        arrays[quantity] = numpy.broadcast_to(1e-15 + 0 * vgs, shape).copy()
    arrays["id"] = numpy.broadcast_to(current, shape).copy()
    arrays["gm"] = numpy.broadcast_to(ratio * current, shape).copy()
    arrays.update({name: numpy.zeros(2) for name in gmid.OVERLAPS})
    metadata = {"device": "nfet_01v8", "corner": "tt_27c", "kit": gmid.KIT, "w": "2"}
    return gmid.Table("humped.npz", arrays, metadata)


@pytest.mark.parametrize("first, second, target, low, high", [
    (18, 28, 25, 1.0, 1.1),
    (28, 18, 25, 0.5, 0.6),
    (18, 28, 15, 1.05, 1.2),
    (28, 18, 15, 1.03, 1.2),
    (18, 28, 29, 0.95, 1.05),
    (28, 18, 29, 0.45, 0.55),
])
def test_gm_id_takes_highest_bias(first, second, target, low, high):
    figures = humped(first, second).from_gm_id(target, 0.5, 0.6, 0.1)
    assert low < figures["vgs"] < high
    assert figures["gm_id"] == pytest.approx(target, rel=2e-3)


@pytest.mark.parametrize("first, second", [(18, 28), (28, 18)])
def test_gm_id_above_either_hump_refused(first, second):
    with pytest.raises(gmid.GmidError, match="lies outside"):
        humped(first, second).from_gm_id(31, 0.5, 0.6, 0.1)


# ==============================================================================
# Grid limits
# ==============================================================================

@pytest.mark.parametrize("name", POINTS)
def test_grid_edges_accepted(name):
    point = table(name).at(0.15, 1.8, 0.0, 0.8, ("id",))
    assert numpy.isfinite(point["id"])
    point = table(name).at(2.0, 0.0, 1.8, 0.0, ("id",))
    assert numpy.isfinite(point["id"])


@pytest.mark.parametrize("bias, word", [
    ({"vgs": 1.8001}, "VGS = 1.8001 V"),
    ({"vgs": -0.0001}, "VGS = -0.0001 V"),
    ({"vds": -0.0001}, "VDS = -0.0001 V"),
    ({"vds": 1.8001}, "VDS = 1.8001 V"),
    ({"vsb": 0.8001}, "VSB = 0.8001 V"),
    ({"vsb": -0.0001}, "VSB = -0.0001 V"),
    ({"l": 0.2}, "not in"),
])
def test_outside_grid_refused(bias, word, capsys):
    point = {"l": 0.5, "vgs": 0.9, "vds": 0.6, "vsb": 0.1, **bias}
    with pytest.raises(gmid.GmidError, match=re.escape(word)):
        table("nfet_01v8").at(**point)
    refused(lookup_args("pfet_01v8", **bias), capsys, word)


@pytest.mark.parametrize("target", [0.5, 45.0])
def test_unreachable_gm_id_refused(target, capsys):
    with pytest.raises(gmid.GmidError, match="lies outside"):
        table("nfet_01v8").from_gm_id(target, 0.5, 0.6, 0.0)
    refused(lookup_args("nfet_01v8", vgs=None, gm_id=target), capsys, "lies outside")


def test_lookup_gm_id_prints_figures(capsys):
    code, out, err = run(lookup_args("nfet_01v8", vgs=None, gm_id=12.0), capsys)
    assert code == 0, err
    values = printed(out)
    assert list(values) == ["vgs_mv", "id_ua", "gm_us", "gds_us", "cgg_ff", "vth_mv", "id_per_um_ua", "gain",
                            "ft_ghz", "cgg_total_ff", "cgg_per_um_ff"]
    assert values["gm_us"] / values["id_ua"] == pytest.approx(12.0, rel=2e-3)
    assert values["id_per_um_ua"] == pytest.approx(values["id_ua"] / 2, rel=1e-4)

    # fT counts the overlaps, which the operating-point cgg leaves out
    assert values["cgg_total_ff"] > values["cgg_ff"] + 0.5
    assert values["ft_ghz"] == pytest.approx(values["gm_us"] / (2 * math.pi * values["cgg_total_ff"]), rel=1e-4)
    assert values["cgg_per_um_ff"] == pytest.approx(values["cgg_total_ff"] / 2, rel=1e-4)
    assert values["gain"] == pytest.approx(values["gm_us"] / values["gds_us"], rel=1e-4)


# ==============================================================================
# Missing, garbled and foreign tables
# ==============================================================================

@pytest.fixture(scope="module")
def contents():
    with numpy.load(TABLES / f"{gmid.table_name('nfet_01v8', 'tt_27c', 2.0)}.npz") as data:
        return {key: data[key] for key in data.files}


def copy_with(contents, folder, **changes):
    folder.mkdir(exist_ok=True)
    arrays = {key: value for key, value in contents.items() if key not in changes or changes[key] is not None}
    arrays.update({key: value for key, value in changes.items() if value is not None})
    numpy.savez(folder / f"{gmid.table_name('nfet_01v8', 'tt_27c', 2.0)}.npz", **arrays)
    return folder


@pytest.mark.parametrize("case, word", [
    ("missing", "no table"),
    ("junk", "cannot be read"),
    ("truncated", "cannot be read"),
    ("no_gm", "lacks gm"),
    ("short_gm", "garbled gm"),
    ("reversed_vgs", "garbled vgs"),
    ("nokit", "kit nokit"),
    ("other_device", "not what its name says"),
])
def test_bad_table_refused(case, word, contents, tmp_path, capsys):
    folder = tmp_path / case
    name = f"{gmid.table_name('nfet_01v8', 'tt_27c', 2.0)}.npz"
    if case == "missing":
        folder.mkdir()
    elif case == "junk":
        folder.mkdir()
        (folder / name).write_bytes(bytes(range(256)) * 64)
    elif case == "truncated":
        folder.mkdir()
        data = (TABLES / name).read_bytes()
        (folder / name).write_bytes(data[:len(data) // 2])
    elif case == "no_gm":
        copy_with(contents, folder, gm=None)
    elif case == "short_gm":
        copy_with(contents, folder, gm=contents["gm"][..., :-1])
    elif case == "reversed_vgs":
        copy_with(contents, folder, vgs=contents["vgs"][::-1].copy())
    elif case == "nokit":
        copy_with(contents, folder, meta_kit=numpy.array("nokit"))
    elif case == "other_device":
        copy_with(contents, folder, meta_device=numpy.array("pfet_01v8"))

    with pytest.raises(gmid.GmidError, match=word):
        gmid.load(folder, "nfet_01v8", "tt_27c", 2.0)
    refused(lookup_args("nfet_01v8", tables=folder), capsys, word)


@pytest.mark.parametrize("name, corner_name, extra, word", [
    ("nfet_01v8", "tt_27c", ["--kit", "nokit"], "kit nokit is not installed"),
    ("nokit_fet", "tt_27c", [], "device nokit_fet"),
    ("nfet_01v8", "tt_28c", [], "corner tt_28c"),
])
def test_lookup_foreign_names_refused(name, corner_name, extra, word, capsys):
    refused(lookup_args(name, corner_name=corner_name) + extra, capsys, word)


# ==============================================================================
# Builds refused before ngspice starts, figures from built tables only
# ==============================================================================

@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    """An ngspice on the PATH that leaves a mark and fails."""
    folder = tmp_path / "fake"
    folder.mkdir()
    mark = tmp_path / "ngspice-started"
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return mark


@pytest.mark.parametrize("options, word", [
    (["--device", "nokit_fet", "--corner", "tt_27c", "--w", "2"], "device nokit_fet"),
    (["--device", "nfet_01v8", "--corner", "tt_27c", "--w", "2", "--kit", "nokit"], "kit nokit"),
    (["--device", "nfet_01v8", "--corner", "tt_28c", "--w", "2"], "corner tt_28c"),
    (["--device", "nfet_01v8"], "together"),
    (["--kit", "nokit"], "kit nokit"),
    (["--jobs", "0"], "--jobs"),
])
def test_gmid_refused_before_ngspice(options, word, no_ngspice, tmp_path, capsys):
    out = tmp_path / "out"
    refused(["gmid", "--out", out, *options], capsys, word)
    assert not no_ngspice.exists()
    assert not out.exists() or not list(out.glob("*.npz"))


@pytest.mark.parametrize("options, word", [
    (["--tables", "EMPTY"], "no table"),
    (["--kit", "nokit"], "kit nokit is not installed"),
    (["--device", "nfet_01v8"], "takes no --device"),
])
def test_plot_refused(options, word, no_ngspice, tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    options = [str(tmp_path / "empty") if option == "EMPTY" else option for option in options]
    refused(["gmid", "--plot", "--out", tmp_path / "figures", *options], capsys, word)
    assert not (tmp_path / "figures").exists() or not list((tmp_path / "figures").glob("*.png"))
    assert not no_ngspice.exists()


def test_plot_from_built_tables(no_ngspice, tmp_path, capsys):
    code, out, err = run(["gmid", "--plot", "--tables", TABLES, "--out", tmp_path], capsys)
    assert code == 0, err
    expected = [f"{name}_{kind}.png" for name in gmid.PLOT_DEVICES for kind in gmid.PLOTS]
    expected.append("switch_resistance.png")
    assert sorted(path.name for path in tmp_path.glob("*.png")) == sorted(expected)
    for name in expected:
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        if name != "switch_resistance.png":
            assert b"tIME" not in data and b"Software" not in data
    assert out.count("figure ") == len(expected)
    assert not no_ngspice.exists()


# The command builds both sets, each build replaced by a stub that records it
def test_command_builds_device_tables_then_switch_tables(no_ngspice, tmp_path, monkeypatch, capsys):
    calls = []

    def device_build(name, corner_name, w, out_dir, kit, run_root):
        calls.append((name, corner_name))
        return tmp_path / f"{name}_{corner_name}.npz"

    def switch_build(corner_name, out_dir, kit, run_root=None):
        calls.append(("switch", corner_name))
        return tmp_path / f"switch_{corner_name}.npz"

    monkeypatch.setattr(gmid, "build", device_build)
    monkeypatch.setattr(switch_tables, "build", switch_build)
    monkeypatch.setattr(gmid, "ngspice_version", lambda program="ngspice": "ngspice-45")
    code, out, err = run(["gmid", "--out", tmp_path, "--jobs", "1"], capsys)
    assert code == 0, err
    assert calls == ([(name, corner_name) for name, _ in gmid.TABLE_SET for corner_name in gmid.CORNERS]
                     + [("switch", corner_name) for corner_name in gmid.CORNERS])
    assert out.count("table ") == len(calls)
    assert not no_ngspice.exists()


# ==============================================================================
# Checks added for the planted faults that the first tests let through
# ==============================================================================

@pytest.mark.parametrize("name", POINTS)
def test_device_deck_bias_signs(name):
    part = gmid.device(name)
    text = gmid.device_deck(name, "tt_27c", 2.0)
    sources = dict(re.findall(r"^vs(m\d+_\d+)\s+s\1\s+0\s+(\S+)$", text, re.M))
    assert len(sources) == len(part.lengths) * len(gmid.VSB)
    for l_index in range(len(part.lengths)):
        for vsb_index, vsb in enumerate(gmid.VSB):
            assert float(sources[gmid.unit_name(l_index, vsb_index)]) == pytest.approx(part.sign * vsb)

    # Gate and drain follow the swept sources with the device's sign
    gains = re.findall(r"^e[gd]m\d+_\d+\s+\S+\s+\S+\s+(?:gate|drain)\s+0\s+(\S+)$", text, re.M)
    assert len(gains) == 2 * len(sources)
    assert {int(gain) for gain in gains} == {part.sign}


# ngspice writes PMOS currents and capacitances with their signs, so a raw
# file of negative values stands in for the sweep of a pfet_01v8.
def test_build_stores_magnitudes(tmp_path, monkeypatch):
    part = gmid.device("pfet_01v8")
    size = gmid.VGS.values.size * gmid.VDS.values.size

    def run_deck(text, run_dir, name, program="ngspice"):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "table.raw").write_bytes(b"")

    def read_raw(path):
        return {gmid.vector(gmid.unit_name(l_index, vsb_index), part.model, quantity).lower():
                numpy.full(size, -1e-6) for l_index in range(len(part.lengths))
                for vsb_index in range(len(gmid.VSB)) for quantity in gmid.QUANTITIES}

    monkeypatch.setattr(gmid, "run_deck", run_deck)
    monkeypatch.setattr(gmid, "read_raw", read_raw)
    monkeypatch.setattr(gmid, "read_overlaps", lambda log, count: {name: numpy.full(count, 2e-10)
                                                                   for name in gmid.OVERLAPS})
    monkeypatch.setattr(gmid, "ngspice_version", lambda program="ngspice": "ngspice-45")
    table = gmid.Table.load(gmid.build(part.name, "tt_27c", 2.0, tmp_path))
    for quantity in gmid.QUANTITIES:
        assert numpy.all(table.arrays[quantity] > 0), quantity


@pytest.mark.parametrize("name", POINTS)
def test_figures_per_micron_without_absolute_slack(name):
    tables = gmid.load(TABLES, name, "tt_27c", WIDTHS[name])
    point = tables.at(0.5, 1.1, 0.6, 0.2)
    figures = tables.figures(0.5, 1.1, 0.6, 0.2)
    total = tables.gate_total(0.5, float(point["cgg"]))
    assert figures["cgg_per_um"] == pytest.approx(total / WIDTHS[name], rel=1e-9, abs=0)
    assert figures["id_per_um"] == pytest.approx(float(point["id"]) / WIDTHS[name], rel=1e-9, abs=0)
