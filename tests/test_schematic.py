# ------------------------------------------------------------------------------
# test_schematic.py   OTA model against the sized integrator schematic
# ------------------------------------------------------------------------------

import dataclasses
import functools
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, TABLES
from kahsettle import ota

DESIGN  = ROOT / "design" / "ota.toml"
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
CONFIG  = "signoff/integrator.toml"

# Table corner and supply of each sign-off corner that is simulated
SIMULATED = {"tt_1v80_27c": ("tt_27c", 1.8), "ss_1v62_125c": ("ss_125c", 1.62)}

GAIN_TOLERANCE_DB  = 3.0
RATE_TOLERANCE     = 0.30
STEP_TOLERANCE     = 0.10
UGF_TOLERANCE      = 0.10
SWING_TOLERANCE    = 0.10
CM_LOOP_DB         = 1.0
BOOST_INCLUDE      = ROOT / "benches" / "boost.inc"
DISTURBANCE_MV     = 1e-3
STEP_MV            = 1e3 * ota.STEP


def boost_levels(path=BOOST_INCLUDE):
    """Gate-source voltages of the bootstrapped switches over vdd, from the generated include."""
    if not path.is_file():
        raise AssertionError(f"{path} is missing; run make boost first")
    found = dict(re.findall(r"^\.param\s+(boost_s[1-4])\s*=\s*(\S+)\s*$", path.read_text(), re.M))
    try:
        return {name: float(found[name]) for name in ("boost_s1", "boost_s2", "boost_s3", "boost_s4")}
    except (KeyError, ValueError):
        raise AssertionError(f"{path} lacks a readable boost_s1 to boost_s4") from None


# The held-phase benches hold the gates of S2 and S4 at their levels plus the
# measured boost, and the model takes one boost for every switch, so it is run
# with the lower of the two.
@functools.cache
def sizing():
    levels = boost_levels()
    return dataclasses.replace(ota.read(DESIGN), boost=min(levels["boost_s2"], levels["boost_s4"]))


@functools.cache
def model(corner_name):
    return ota.predict(sizing(), *SIMULATED[corner_name], TABLES)["figures"]


def figures_of(text, names):
    found = {}
    for name in names:
        match = re.search(rf"\b{name}\s*=\s*(\S+)", text)
        try:
            found[name] = float(match[1].rstrip(","))
        except (TypeError, ValueError):
            raise AssertionError(f"no {name} in the output:\n{text[-2000:]}") from None
    return found


def bench_figures(bench, names):
    """Figures of one bench on the schematic, one signoff sim per corner."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    runs = {}
    for corner_name in SIMULATED:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner_name, "--schematic"], cwd=ROOT,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
        assert result.returncode == 0, result.stdout + result.stderr
        runs[corner_name] = figures_of(result.stdout, names)
    return runs


@pytest.fixture(scope="module")
def ac_bench(tables):
    return bench_figures("ac", ("gain_db", "ugf_mhz", "pm_deg"))


@pytest.fixture(scope="module")
def loop_bench(tables):
    return bench_figures("loop", ("swing_vpp", "cm_loop_db", "cm_pm_deg"))


@pytest.fixture(scope="module")
def held_step(tables, tmp_path_factory):
    """tau of the held-phase DAC step of the schematic, one ngspice run per corner."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    runs = {}
    for corner_name, (table_corner, vdd) in SIMULATED.items():
        run_dir = tmp_path_factory.mktemp(f"held_{corner_name}")
        (run_dir / "held.sp").write_text(ota.held_step_deck(sizing(), table_corner, vdd, NETLIST))
        result = subprocess.run(["ngspice", "-b", "held.sp"], cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
        (run_dir / "held.log").write_text(result.stdout + result.stderr)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        runs[corner_name] = figures_of(result.stdout, ("vod_op_mv", "tau_ns", "change_mv", "disturbance_mv"))
    return runs


# ==============================================================================
# Model against ngspice
# ==============================================================================

@pytest.mark.parametrize("corner_name", SIMULATED)
def test_gain_matches_ac_bench(ac_bench, corner_name):
    assert abs(model(corner_name)["gain_db"] - ac_bench[corner_name]["gain_db"]) <= GAIN_TOLERANCE_DB


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_crossover_matches_ac_bench(ac_bench, corner_name):
    spice = ac_bench[corner_name]["ugf_mhz"]
    assert model(corner_name)["ugf_mhz"] == pytest.approx(spice, rel=UGF_TOLERANCE)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_cm_loop_matches_loop_bench(loop_bench, corner_name):
    assert abs(model(corner_name)["cm_loop_db"] - loop_bench[corner_name]["cm_loop_db"]) <= CM_LOOP_DB


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_swing_matches_loop_bench(loop_bench, corner_name):
    spice = loop_bench[corner_name]["swing_vpp"]
    assert model(corner_name)["swing_vpp"] == pytest.approx(spice, rel=SWING_TOLERANCE)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_held_step_is_clean(held_step, corner_name):
    run = held_step[corner_name]
    assert abs(run["vod_op_mv"]) < 1.0
    assert run["disturbance_mv"] < DISTURBANCE_MV
    assert abs(run["change_mv"]) == pytest.approx(STEP_MV, rel=0.01)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_time_constant_matches_held_step(held_step, corner_name):
    assert model(corner_name)["tau_ns"] == pytest.approx(held_step[corner_name]["tau_ns"], rel=RATE_TOLERANCE)


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_step_time_constant_matches_held_step(held_step, corner_name):
    spice = held_step[corner_name]["tau_ns"]
    assert model(corner_name)["tau_step_ns"] == pytest.approx(spice, rel=STEP_TOLERANCE)


# ==============================================================================
# Parsing
# ==============================================================================

@pytest.mark.parametrize("text", ["", ".param boost_s1 = 0.95\n", ".param boost_s1 = 0.95\n.param boost_s2 = 0.9x\n"
                                  ".param boost_s3 = 0.95\n.param boost_s4 = 0.95\n"])
def test_boost_levels_refuse_missing_or_garbled(tmp_path, text):
    path = tmp_path / "boost.inc"
    path.write_text(text)
    with pytest.raises(AssertionError, match="lacks a readable"):
        boost_levels(path)
    with pytest.raises(AssertionError, match="is missing"):
        boost_levels(tmp_path / "none.inc")


@pytest.mark.parametrize("text", ["", "gain_db = \n", "gain = 3\n", "gain_db = 3.2.1\n"])
def test_figures_of_refuses_missing_or_garbled(text):
    with pytest.raises(AssertionError, match="no gain_db"):
        figures_of(text, ("gain_db",))


# ==============================================================================
# DC servos of the transient decks
# ==============================================================================

# Every DC servo must be cut from its node within 0.1 ns of the start of a
# clocked or held-phase transient (DR20), and gmin stays at its default there.
SERVO_OPEN_S  = 0.1e-9
SERVO_HENRY   = 1.0
SCALES        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise AssertionError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def opening_time(control, threshold):
    """Time at which a pwl control falls below the switch threshold for good."""
    match = re.search(r"pwl\s*\(([^)]*)\)", control, re.I)
    if not match:
        raise AssertionError(f"the servo switch control {control!r} is no pwl source")
    values = [spice_number(value) for value in match[1].split()]
    points = list(zip(values[::2], values[1::2]))
    if len(values) % 2 or not points or points[0][1] <= threshold:
        raise AssertionError(f"the servo switch control {control!r} does not start closed")
    for index in range(1, len(points)):
        (start, high), (stop, low) = points[index - 1], points[index]
        if high > threshold >= low and all(value <= threshold for _, value in points[index:]):
            return start + (high - threshold) / (high - low) * (stop - start)
    raise AssertionError(f"the servo switch control {control!r} never opens")


def netlist_lines(deck):
    """Element lines of a deck, continuations joined, title and control block left out."""
    body = re.sub(r"^\s*\.control\b.*?^\s*\.endc\b", "", deck, flags=re.M | re.S | re.I)
    lines = []
    for line in body.lower().splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        elif line.strip() and line.lstrip()[0] not in "*.":
            lines.append(line.split())
    return lines


def servo_problems(deck):
    problems = []
    if re.search(r"^\s*\.options?\b.*\bgmin\b", deck, re.M | re.I):
        problems.append("gmin is set for the whole deck")
    lines = netlist_lines(deck)
    sources = {words[1]: " ".join(words[3:]) for words in lines if words[0].startswith("v") and len(words) > 3}
    models = dict(re.findall(r"^\s*\.model\s+(\S+)\s+sw\b.*\bvt\s*=\s*(\S+)", deck, re.M | re.I))

    # A servo ends in a node that only switches touch, and the switch that
    # leads on from there is the cut.
    for servo in lines:
        if not servo[0].startswith("l") or spice_number(servo[3]) < SERVO_HENRY:
            continue
        cuts = []
        for end in servo[1:3]:
            others = [words for words in lines if words is not servo and end in words[1:]]
            if others and all(words[0].startswith("s") for words in others):
                cuts += [words for words in others if set(words[1:3]) != set(servo[1:3])]
        if not cuts:
            problems.append(f"{servo[0]} is not cut from its node by a switch")
        for words in cuts:
            if len(words) < 6 or words[3] not in sources or words[5] not in models:
                problems.append(f"{words[0]} has no pwl control or switch model")
                continue
            when = opening_time(sources[words[3]], spice_number(models[words[5]]))
            if when > SERVO_OPEN_S * (1 + 1e-9):
                problems.append(f"{words[0]} opens at {when * 1e9:.3g} ns")
    return problems


def transient_decks():
    hand = ota.read(CASES / "ota" / "hand.toml")
    return {"sizing": ota.sizing_deck(hand, "ss_125c", 1.62),
            "held_step": ota.held_step_deck(hand, "ss_125c", 1.62, NETLIST)}


@pytest.mark.parametrize("name", ["sizing", "held_step"])
def test_transient_decks_open_their_servos(name):
    assert servo_problems(transient_decks()[name]) == []


def test_servo_check_takes_an_opening_at_the_limit():
    deck = transient_decks()["sizing"].replace("pwl(0 1 50p 0)", "pwl(0 1 200p 0)")
    assert servo_problems(deck) == []


@pytest.mark.parametrize("edit, word", [
    (("pwl(0 1 50p 0)", "pwl(0 1 220p 0)"), "opens at 0.11 ns"),
    (("pwl(0 1 50p 0)", "pwl(0 1 50p 0 80p 1)"), "never opens"),
    (("pwl(0 1 50p 0)", "pwl(0 0 50p 0)"), "does not start closed"),
    (("pwl(0 1 50p 0)", "pwl(0 1 50p)"), "does not start closed"),
    (("pwl(0 1 50p 0)", "dc 1"), "is no pwl source"),
    (("scutp    heldp   sump", "rcutp    heldp   sump"), "lsp is not cut"),
    (("lsn      servon  heldn  1e12", "lsn      servon  sumn  1e12"), "lsn is not cut"),
    (("lcm      servoc  heldc  1e12", "lcm      servoc  cmc  1meg"), "lcm is not cut"),
    (("vt=0.5", "vx=0.5"), "no pwl control or switch model"),
    ((".option interp", ".option gmin=1e-15 interp"), "gmin"),
], ids=["past-limit", "recloses", "starts-open", "odd-pwl", "not-pwl", "no-cut", "held-directly", "held-meg", "no-threshold",
        "gmin"])
def test_servo_check_finds_each_fault(edit, word):
    deck = transient_decks()["sizing"]
    assert deck.count(edit[0]) >= 1, edit[0]
    deck = deck.replace(*edit)
    try:
        problems = servo_problems(deck)
    except AssertionError as error:
        problems = [str(error)]
    assert any(word in problem for problem in problems), problems


def test_servo_check_finds_a_gate_servo_left_on():
    deck = transient_decks()["held_step"]
    assert deck.count("lbs4n   boost4 held4n 1e12") == 1
    deck = deck.replace("lbs4n   boost4 held4n 1e12", "lbs4n   boost4 bs4n   1e12")
    assert servo_problems(deck) == ["lbs4n is not cut from its node by a switch"]
