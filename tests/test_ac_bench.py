# ------------------------------------------------------------------------------
# test_ac_bench.py   ac bench levels and loop-gain figures
# ------------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "ac.sp"
DESIGN = ROOT / "design" / "ota.toml"
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
LOOP = CASES / "ac" / "loop.cir"

# Deck parameter and the entry of design/ota.toml that it copies
SOURCES = {
    "vcm_v":   ("conditions", "vcm_v"),
    "vcmi_v":  ("conditions", "vcmi_v"),
    "iref_ua": ("conditions", "iref_ua"),
    "cl_pf":   ("conditions", "cl_pf"),
}
FIGURES = ("gain_db", "ugf_mhz", "pm_deg")

# DC level of each clock with p2 held
HELD_P2 = {"p1": "0", "p1b": "{vdd}", "p1d": "0", "p1db": "{vdd}",
           "p2": "{vdd}", "p2b": "0", "p2d": "{vdd}", "p2db": "0"}


class BenchError(Exception):
    pass


# ==============================================================================
# Levels against design/ota.toml
# ==============================================================================

def deck_levels(text):
    levels = {}
    for line in text.splitlines():
        if not re.match(r"(?i)\.param\b", line):
            continue
        match = re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"unreadable parameter line: {line!r}")
        try:
            levels[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"parameter {match[1]} is not a plain number: {line!r}") from None
    return levels


def level_mismatches(deck_text, design):
    levels, problems = deck_levels(deck_text), []
    for name, (table, key) in SOURCES.items():
        if name not in levels:
            problems.append(f"the deck has no .param {name}")
        elif key not in design.get(table, {}):
            problems.append(f"design/ota.toml has no [{table}] {key}")
        elif levels[name] != float(design[table][key]):
            problems.append(f"{name} is {levels[name]:g} in the deck and {design[table][key]:g} in [{table}] {key}")
    return problems


def design():
    return tomllib.loads(DESIGN.read_text())


def with_level(text, name, value):
    changed, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name} = {value}", text)
    assert count == 1, name
    return changed


def test_deck_levels_match_design():
    assert level_mismatches(DECK.read_text(), design()) == []


@pytest.mark.parametrize("name", sorted(SOURCES))
@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_level_just_off_design_is_found(name, factor):
    table, key = SOURCES[name]
    text = with_level(DECK.read_text(), name, f"{design()[table][key] * factor:.6g}")
    assert [problem for problem in level_mismatches(text, design()) if problem.startswith(name)]


def test_missing_level_is_found():
    text = re.sub(r"(?m)^\.param cl_pf .*\n", "", DECK.read_text())
    assert level_mismatches(text, design()) == ["the deck has no .param cl_pf"]


def test_missing_design_entry_is_found():
    values = design()
    del values["conditions"]["cl_pf"]
    assert level_mismatches(DECK.read_text(), values) == ["design/ota.toml has no [conditions] cl_pf"]


@pytest.mark.parametrize("line", [".param vcm_v = 0.75v", ".param vcm_v", ".param vcm_v = {vdd / 2}"])
def test_garbled_level_fails(line):
    text = re.sub(r"(?m)^\.param vcm_v .*$", line, DECK.read_text())
    with pytest.raises(BenchError):
        level_mismatches(text, design())


# The runner writes the corner's vdd before the deck, and a later .param of
# the same name would win
def test_deck_leaves_vdd_to_runner():
    assert "vdd" not in deck_levels(DECK.read_text())


def test_vdd_in_deck_is_found():
    text = DECK.read_text().replace(".param vcm_v", ".param vdd = 1.8\n.param vcm_v", 1)
    assert "vdd" in deck_levels(text)


# ==============================================================================
# Circuit around the block
# ==============================================================================

def sources(text):
    return {node: value for node, value in re.findall(r"(?m)^v\w+\s+(\w+)\s+0\s+(\S.*?)\s*$", text)}


def test_instance_matches_schematic_ports():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    ports = re.search(r"(?m)^\.subckt integrator (.*)$", NETLIST.read_text())[1].split()
    instance = re.search(r"(?ms)^xdut\s+(.*?)\s+integrator$", DECK.read_text())[1]
    nodes = instance.replace("\n+", " ").split()
    assert [("vss" if node == "0" else node) for node in nodes] == ports


def test_clocks_held_in_p2():
    found = sources(DECK.read_text())
    assert {clock: found.get(clock) for clock in HELD_P2} == HELD_P2


def test_gates_of_s2_and_s4_held_at_level_plus_boost():
    text = DECK.read_text()
    found = sources(text)
    assert found["boost2"] == "{vcmi_v + boost_s2 * vdd}"
    assert found["boost4"] == "{vcm_v + boost_s4 * vdd}"
    assert re.search(r"(?m)^\.include \$ROOT/benches/boost\.inc$", text)
    for gate in ("bs1p", "bs1n", "bs3p", "bs3n"):
        assert gate not in found


def test_no_bench_capacitor_on_cmc():
    assert not re.search(r"(?m)^c\w*\s+.*\bcmc\b", DECK.read_text())


# ==============================================================================
# Figures of the deck's control block on an ideal loop
# ==============================================================================

def control_block(text):
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    if not match:
        raise BenchError("the deck has no .control block")
    return match[0]


def loop_params(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)\s*=\s*([-\d.e]+)\s*$", text)}


def run_loop(tmp_path, circuit=None, **knobs):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = circuit or LOOP.read_text()
    for name, value in knobs.items():
        text = with_level(text, name, value)
    deck = tmp_path / "loop.sp"
    deck.write_text(text + "\n" + control_block(DECK.read_text()) + "\n.end\n")

    # An empty start-up folder keeps any user .spiceinit out of the run
    environment = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60, env=environment)
    printed = {name.lower(): float(value) for name, value in
               re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$", done.stdout)}
    return printed, done.stdout + done.stderr, loop_params(text)


def hand_loop(params):
    """Crossing and phase margin of the ideal loop, broken at the sensing buffers."""
    cs, ci, cl = (params[name] * 1e-12 for name in ("cs_pf", "ci_pf", "cl_pf"))
    gm, peak = params["gm_ms"] * 1e-3, params["peak_ms"] * 1e-3
    ro, beta = params["a0"] / gm, ci / (ci + cs)

    def loop(frequency):
        s = 2j * math.pi * frequency
        high = s / (s + 2 * math.pi * params["peak_ghz"] * 1e9)
        sense = gm / (1 + s / (2 * math.pi * params["pole_mhz"] * 1e6)) + peak * high * high
        return sense * beta / (1 / ro + s * (cl + ci * (1 - beta)))

    low, high = 1e3, 1e10
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    gain = abs((2j * math.pi * 10 * ci - gm) / (1 / ro + 2j * math.pi * 10 * (ci + cl)))
    return 20 * math.log10(gain), low / 1e6, 180 + math.degrees(cmath.phase(loop(low)))


def test_loop_figures_against_hand(tmp_path):
    printed, log, params = run_loop(tmp_path)
    gain_db, ugf_mhz, pm_deg = hand_loop(params)
    assert printed["gain_db"] == pytest.approx(gain_db, abs=0.05), log
    assert printed["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.005)
    assert printed["pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    assert 60 < printed["pm_deg"] < 85

    # A beta reads the crossing low, so it stays a diagnostic
    assert printed["abeta_mhz"] < 0.9 * printed["ugf_mhz"]


@pytest.mark.parametrize("offset_mv", [0.00101, -0.00101])
def test_output_offset_just_past_limit_fails_all_figures(tmp_path, offset_mv):
    printed, log, _ = run_loop(tmp_path, offset_mv=offset_mv)
    assert abs(printed["vod_op_mv"]) == pytest.approx(1.01, rel=1e-3), log
    assert [printed[name] for name in FIGURES] == [0, 0, 0]


def test_output_offset_inside_limit_keeps_figures(tmp_path):
    printed, log, params = run_loop(tmp_path, offset_mv=0.00099)
    assert abs(printed["vod_op_mv"]) == pytest.approx(0.99, rel=1e-3), log
    assert printed["ugf_mhz"] == pytest.approx(hand_loop(params)[1], rel=0.005)


@pytest.mark.parametrize("vcm_mv", [1.01, -1.01])
def test_common_mode_just_past_limit_fails_all_figures(tmp_path, vcm_mv):
    printed, log, _ = run_loop(tmp_path, vcm_mv=vcm_mv)
    assert printed["vocm_err_mv"] == pytest.approx(-vcm_mv, abs=1e-3), log
    assert [printed[name] for name in FIGURES] == [0, 0, 0]


def test_common_mode_inside_limit_keeps_figures(tmp_path):
    printed, log, params = run_loop(tmp_path, vcm_mv=0.99)
    assert printed["vocm_err_mv"] == pytest.approx(-0.99, abs=1e-3), log
    assert printed["ugf_mhz"] == pytest.approx(hand_loop(params)[1], rel=0.005)


def test_loop_below_unity_fails_ugf_and_pm(tmp_path):
    printed, log, _ = run_loop(tmp_path, a0=1)
    assert printed["loop_low_db"] < 0, log
    assert printed["ugf_mhz"] == 0 and printed["pm_deg"] == 0


@pytest.mark.parametrize("peak_ms, above", [(190, True), (186, False)])
def test_loop_at_top_of_sweep(tmp_path, peak_ms, above):
    printed, log, params = run_loop(tmp_path, peak_ms=peak_ms)
    assert (printed["loop_top"] > 1) == above, log
    assert abs(printed["loop_top"] - 1) < 0.02
    if above:
        assert printed["ugf_mhz"] == 0 and printed["pm_deg"] == 0
    else:
        assert printed["ugf_mhz"] == pytest.approx(hand_loop(params)[1], rel=0.005)


def test_missing_output_node_prints_no_figure(tmp_path):
    printed, log, _ = run_loop(tmp_path, re.sub(r"\boutn\b", "outx", LOOP.read_text()))
    assert not set(FIGURES) & set(printed)
    assert re.search(r"(?m)^Error", log)


def test_deck_without_control_block_fails():
    with pytest.raises(BenchError):
        control_block(re.sub(r"(?m)^\.control$", "", DECK.read_text()))
