# ------------------------------------------------------------------------------
# test_loop_bench.py   loop bench levels, figures and one schematic run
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

DECK = ROOT / "benches" / "loop.sp"
DESIGN = ROOT / "design" / "ota.toml"
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
IDEAL = CASES / "loop" / "ideal.cir"
BOOST = CASES / "loop" / "boost.inc"
CONFIG = "signoff/integrator.toml"

# Deck parameter and the [conditions] entry of design/ota.toml that it copies
SOURCES = ("vcm_v", "vcmi_v", "iref_ua", "cs_pf", "ci_pf", "cl_pf", "fs_mhz")
RUNNER = ("vdd", "cm_step", "cm_periods")
FIGURES = ("swing_vpp", "cm_loop_db", "cm_pm_deg", "cm_step_mv", "noise_uvrms")
FAILING = {"swing_vpp": 0, "cm_loop_db": 0, "cm_pm_deg": 0, "cm_step_mv": 1e3, "noise_uvrms": 1e6}

# Edge of a tanh stage where its incremental gain is 6 dB down, over its
# current times its load
EDGE = math.sqrt(1 - 10 ** (-6 / 20))
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


# ==============================================================================
# Levels against design/ota.toml
# ==============================================================================

def parameters(text):
    found = {}
    for line in text.splitlines():
        if not re.match(r"(?i)\.(cs)?param\b", line):
            continue
        match = re.fullmatch(r"(?i)\.(?:cs)?param\s+(\w+)\s*=\s*(\S.*?)\s*", line)
        if not match:
            raise BenchError(f"unreadable parameter line: {line!r}")
        found[match[1].lower()] = match[2]
    return found


def level_mismatches(deck_text, design):
    found, problems = parameters(deck_text), []
    conditions = design.get("conditions", {})
    for name in SOURCES:
        if name not in found:
            problems.append(f"the deck has no .param {name}")
            continue
        try:
            level = float(found[name])
        except ValueError:
            raise BenchError(f"parameter {name} is not a plain number: {found[name]!r}") from None
        if name not in conditions:
            problems.append(f"design/ota.toml has no [conditions] {name}")
        elif level != float(conditions[name]):
            problems.append(f"{name} is {level:g} in the deck and {conditions[name]:g} in [conditions]")
    return problems


def runner_parameters(deck_text):
    """The runner's parameters that the deck defines itself, which would win over the corner's."""
    return sorted(set(RUNNER) & set(parameters(deck_text)))


def design():
    return tomllib.loads(DESIGN.read_text())


def with_param(text, name, value):
    changed, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name} = {value}", text)
    assert count == 1, name
    return changed


def test_deck_levels_match_design():
    assert level_mismatches(DECK.read_text(), design()) == []


@pytest.mark.parametrize("name", SOURCES)
@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_level_just_off_design_is_found(name, factor):
    text = with_param(DECK.read_text(), name, f"{design()['conditions'][name] * factor:.6g}")
    assert [problem for problem in level_mismatches(text, design()) if problem.startswith(name)]


def test_missing_level_is_found():
    text = re.sub(r"(?m)^\.param ci_pf .*\n", "", DECK.read_text())
    assert level_mismatches(text, design()) == ["the deck has no .param ci_pf"]


def test_missing_design_entry_is_found():
    values = design()
    del values["conditions"]["fs_mhz"]
    assert level_mismatches(DECK.read_text(), values) == ["design/ota.toml has no [conditions] fs_mhz"]


@pytest.mark.parametrize("line", [".param cs_pf = 0.5p", ".param cs_pf", ".param cs_pf = {ci_pf}"])
def test_garbled_level_fails(line):
    text = re.sub(r"(?m)^\.param cs_pf .*$", line, DECK.read_text())
    with pytest.raises(BenchError):
        level_mismatches(text, design())


def test_deck_leaves_runner_parameters_alone():
    assert runner_parameters(DECK.read_text()) == []


@pytest.mark.parametrize("line", [".param vdd = 1.8", ".param cm_step = 0.1", ".csparam cm_periods = 20"])
def test_runner_parameter_in_deck_is_found(line):
    text = DECK.read_text().replace(".param vcm_v", f"{line}\n.param vcm_v", 1)
    assert runner_parameters(text) == [line.split()[1]]


def test_deck_prints_every_figure():
    printed = re.findall(r"(?m)^print (.*)$", DECK.read_text())
    assert printed and printed[-1].split() == list(FIGURES)


def test_instance_matches_schematic_ports():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    ports = re.search(r"(?m)^\.subckt integrator (.*)$", NETLIST.read_text())[1].split()
    instance = re.search(r"(?ms)^xdut\s+(.*?)\s+integrator$", DECK.read_text())[1]
    nodes = instance.replace("\n+", " ").split()
    assert [("vss" if node == "0" else node) for node in nodes] == ports


# ==============================================================================
# Clocks
# ==============================================================================

# Level of each clock in each stretch of a 20 ns period, between its edges
# (in ns, each edge 0.1 ns long): p2 rises at 0 and falls at 9.8, p2d falls at
# 10.0, p1 runs from 10.2 to 19.8 and p1d falls at 20.0
STRETCHES = (0.05, 5, 9.85, 9.95, 10.15, 15, 19.85, 19.95)
PHASES = {
    "p2":  (0.5, 1, 0.5, 0, 0, 0, 0, 0),
    "p2d": (0.5, 1, 1, 1, 0, 0, 0, 0),
    "p1":  (0, 0, 0, 0, 0, 1, 0.5, 0),
    "p1d": (0.5, 0, 0, 0, 0, 1, 1, 1),
}


def pulse_level(args, time):
    low, high, delay, rise, fall, width, period = args
    if time < delay:
        return low
    time = (time - delay) % period
    if time < rise:
        return low + (high - low) * time / rise
    if time < rise + width:
        return high
    if time < rise + width + fall:
        return high + (low - high) * (time - rise - width) / fall
    return low


def clock_sources(text, vdd=1.8, period=20e-9):
    scope = {"vdd": vdd, "period": period, "half": period / 2}
    found = {}
    for name, held, args in re.findall(r"(?m)^v\w+\s+(p[12]d?b?)\s+0\s+dc\s+(\S+)\s+pulse\((.*)\)\s*$", text):
        words = re.findall(r"\{[^}]*\}|\S+", args)
        values = [eval(re.sub(r"(\d)n\b", r"\1e-9", word.strip("{}")), {}, scope) for word in words]
        found[name] = (eval(held.strip("{}"), {}, scope), values)
    return found


def phase_mismatches(text, vdd=1.8):
    found, wrong = clock_sources(text, vdd), []
    if sorted(found) != sorted([*PHASES, *(name + "b" for name in PHASES)]):
        return [("clocks", sorted(found))]
    for name, levels in PHASES.items():
        for clock, inverted in ((name, False), (name + "b", True)):
            held, args = found[clock]

            # The transient starts in p2, as the operating point does
            if held != pulse_level(args, 0):
                wrong.append((clock, "dc"))

            # Read one period on, because the first rise of p2 is already up
            for stretch, level in zip(STRETCHES, levels):
                expected = vdd * ((1 - level) if inverted else level)
                if abs(pulse_level(args, (stretch + 20) * 1e-9) - expected) > 1e-9:
                    wrong.append((clock, stretch))
    return wrong


def test_clocks_hold_p2_at_dc_and_run_the_phases():
    assert phase_mismatches(DECK.read_text()) == []


@pytest.mark.parametrize("old, new, clock", [
    ("pulse({vdd} 0 {half - 0.2n}", "pulse({vdd} 0 {half}", "p2"),
    ("pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.3n}", "pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.5n}", "p1d"),
    ("vp1b    p1b    0      dc {vdd}", "vp1b    p1b    0      dc 0", "p1b"),
])
def test_wrong_clock_edge_is_found(old, new, clock):
    text = DECK.read_text()
    assert old in text
    assert clock in {name for name, _ in phase_mismatches(text.replace(old, new, 1))}


# ==============================================================================
# Figures of the deck on an ideal block
# ==============================================================================

def case_params(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)\s*=\s*([-\d.e]+)\s*$", text)}


def run_ideal(folder, case=None, deck=None, **knobs):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    case = case or IDEAL.read_text()
    for name, value in knobs.items():
        case = with_param(case, name, value)
    deck = (deck or DECK.read_text()).replace("$ROOT/benches/boost.inc", str(BOOST))

    # The runner's parameters stand before and after the deck, as in sign-off
    given = ".param vdd=1.8\n.param cm_step=0.1\n.param cm_periods=20\n"
    body = lambda text: "\n".join(line for line in text.splitlines()[1:] if line.strip().lower() != ".end")
    (folder / "loop.sp").write_text("loop bench on the ideal block\n" + given + body(case) + "\n" + body(deck)
                                    + "\n" + given + ".end\n")

    # An empty start-up folder keeps any user .spiceinit out of the run
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=environment)
    printed = {name.lower(): float(value) for name, value in
               re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$", done.stdout)}
    return printed, done.stdout + done.stderr, case_params(case)


def hand_cm_loop(params, cl_pf=0.5):
    """Two-port CM loop of the ideal block, and its crossing and phase margin."""
    gcm, ro = params["gcm_ms"] * 1e-3, params["ro_k"] * 1e3
    cc, cp, cl = params["cc_ff"] * 1e-15, params["cp_ff"] * 1e-15, cl_pf * 1e-12
    pole = 2 * math.pi * params["pole_mhz"] * 1e6

    def loop(frequency):
        s = 2j * math.pi * frequency
        y11, y12 = s * (2 * cc + cp), -2 * s * cc
        y21, y22 = 2 * gcm / (1 + s / pole) - 2 * s * cc, 2 / ro + 2 * s * (cl + cc)
        return -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)

    low, high = 1e3, 1e10
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 20 * math.log10(abs(loop(1e5))), 180 + math.degrees(cmath.phase(loop(low)))


def hand_noise_uv(params, cl_pf=0.5, temp_c=27):
    """Vod noise of the two output resistors over 1 kHz to 3.125 MHz, with Cs/CI = 1."""
    ro, load = params["ro_k"] * 1e3, params["cc_ff"] * 1e-15 + cl_pf * 1e-12
    corner = 2 * math.pi * ro * load
    power = 4 * BOLTZMANN * (temp_c + 273.15) / (math.pi * load) * (math.atan(corner * 3.125e6) - math.atan(corner * 1e3))
    return 1e6 * math.sqrt(power)


def test_figures_against_hand(tmp_path):
    printed, log, params = run_ideal(tmp_path)
    ro = params["ro_k"] * 1e3
    assert printed["swing_high"] == pytest.approx(EDGE * ro * params["pos_ua"] * 1e-6, rel=0.01), log
    assert printed["swing_low"] == pytest.approx(-EDGE * ro * params["neg_ua"] * 1e-6, rel=0.01)
    assert printed["swing_vpp"] == pytest.approx(printed["swing_high"] - printed["swing_low"], abs=1e-5)
    assert printed["gain_zero_db"] == pytest.approx(20 * math.log10(params["gm_ms"] * params["ro_k"]), abs=0.05)

    cm_loop_db, cm_pm_deg = hand_cm_loop(params)
    assert printed["cm_loop_db"] == pytest.approx(cm_loop_db, abs=0.05)
    assert printed["cm_pm_deg"] == pytest.approx(cm_pm_deg, abs=0.5)
    assert 30 < printed["cm_pm_deg"] < 85

    assert printed["noise_uvrms"] == pytest.approx(hand_noise_uv(params), rel=0.01)
    assert printed["cm_step_mv"] < 0.01
    assert printed["tran_done"] == 1

    # No operating point fell back to ngspice's transient start, which the
    # 1e12 H servos would defeat
    assert "Transient op" not in log


@pytest.mark.parametrize("positive, negative", [(60, 45), (45, 60)])
def test_swing_edges_in_both_orders(tmp_path, positive, negative):
    printed, log, params = run_ideal(tmp_path, pos_ua=positive, neg_ua=negative)
    ro = params["ro_k"] * 1e3
    assert printed["swing_high"] == pytest.approx(EDGE * ro * positive * 1e-6, rel=0.01), log
    assert printed["swing_low"] == pytest.approx(-EDGE * ro * negative * 1e-6, rel=0.01)


def test_side_that_never_falls_reads_swept_span(tmp_path):
    printed, log, params = run_ideal(tmp_path, pos_ua=1000)
    assert printed["swing_high"] == pytest.approx(1.2, abs=1e-3), log
    assert printed["swing_low"] == pytest.approx(-EDGE * params["ro_k"] * params["neg_ua"] * 1e-3, rel=0.01)


@pytest.mark.parametrize("cm_mv", [2.5, -2.5])
def test_cm_step_reads_static_error(tmp_path, cm_mv):
    printed, log, _ = run_ideal(tmp_path, cm_mv=cm_mv)
    assert printed["cm_step_mv"] == pytest.approx(abs(cm_mv), abs=0.01), log


def test_noise_is_referred_by_ci_over_cs(tmp_path):
    printed, log, params = run_ideal(tmp_path, deck=with_param(DECK.read_text(), "ci_pf", 1.0))
    assert printed["noise_uvrms"] == pytest.approx(2 * hand_noise_uv(params), rel=0.01), log


# The stage's input offset Vos leaves Vod = -A Vos / (1 + 2 k A), with the
# block's gain A and the servo's gain k on each summing node
def servo_gain(text=None):
    match = re.search(r"(?m)^esp\s+servop\s+vcmi\s+outp\s+vodset\s+(\S+)\s*$", text or DECK.read_text())
    if not match:
        raise BenchError("the deck has no differential servo esp")
    return float(match[1])


def input_offset_mv(vod_mv, params):
    gain = params["gm_ms"] * params["ro_k"]
    return -vod_mv * (1 + 2 * servo_gain() * gain) / gain


def test_deck_without_servo_gain_fails():
    with pytest.raises(BenchError):
        servo_gain(re.sub(r"(?m)^esp .*$", "esp servop vcmi value = {0}", DECK.read_text()))


@pytest.mark.parametrize("vod_mv", [1.01, -1.01])
def test_output_offset_just_past_limit_fails_all_figures(tmp_path, vod_mv):
    offset = input_offset_mv(vod_mv, case_params(IDEAL.read_text()))
    printed, log, _ = run_ideal(tmp_path, offset_mv=f"{offset:.9g}")
    assert printed["vod_op_mv"] == pytest.approx(vod_mv, rel=1e-4), log
    assert {name: printed[name] for name in FIGURES} == FAILING


@pytest.mark.parametrize("vod_mv", [0.99, -0.99])
def test_output_offset_inside_limit_keeps_figures(tmp_path, vod_mv):
    clean, _, params = run_ideal(tmp_path / "clean")
    offset = input_offset_mv(vod_mv, params)
    printed, log, _ = run_ideal(tmp_path / "offset", offset_mv=f"{offset:.9g}")
    assert printed["vod_op_mv"] == pytest.approx(vod_mv, rel=1e-4), log
    for name in FIGURES:
        assert printed[name] == pytest.approx(clean[name], rel=1e-3, abs=1e-3), name


# The CM servo leaves (cmc level - 0.7 V) / 200 of common-mode error, less the
# share that the block's own gain of Ro gcm takes back
def common_mode_error_mv(cmc_level, params):
    block = params["ro_k"] * params["gcm_ms"]
    return 1e3 * block * (cmc_level - 0.7) / (1 + 200 * block)


@pytest.mark.parametrize("error_mv", [1.005, -1.005])
def test_common_mode_just_past_limit_fails_all_figures(tmp_path, error_mv):
    params = case_params(IDEAL.read_text())
    block = params["ro_k"] * params["gcm_ms"]
    level = 0.7 + error_mv * 1e-3 * (1 + 200 * block) / block
    printed, log, _ = run_ideal(tmp_path, cmc_level=f"{level:.9g}")
    assert printed["vocm_err_mv"] == pytest.approx(error_mv, abs=1e-4), log
    assert common_mode_error_mv(level, params) == pytest.approx(error_mv, abs=1e-6)
    assert {name: printed[name] for name in FIGURES} == FAILING


def test_common_mode_inside_limit_keeps_figures(tmp_path):
    clean, _, params = run_ideal(tmp_path / "clean")
    block = params["ro_k"] * params["gcm_ms"]
    level = 0.7 + 0.995e-3 * (1 + 200 * block) / block
    printed, log, _ = run_ideal(tmp_path / "level", cmc_level=f"{level:.9g}")
    assert printed["vocm_err_mv"] == pytest.approx(0.995, abs=1e-4), log
    assert printed["swing_vpp"] == pytest.approx(clean["swing_vpp"], rel=1e-3)
    assert printed["cm_loop_db"] == pytest.approx(clean["cm_loop_db"], abs=0.01)


def test_deck_without_block_prints_no_figure(tmp_path):
    case = re.sub(r"(?ms)^\.subckt integrator.*?^\.ends integrator\n", "", IDEAL.read_text())
    printed, log, _ = run_ideal(tmp_path, case=case)
    assert not set(FIGURES) & set(printed)
    assert re.search(r"(?m)^Error", log)


# ==============================================================================
# The schematic at the typical corner
# ==============================================================================

# Wide bounds that no failing value meets
PLAUSIBLE = {"swing_vpp": (0.5, 2.4), "cm_loop_db": (10, 90), "cm_pm_deg": (10, 120),
             "cm_step_mv": (0, 20), "noise_uvrms": (10, 1000)}


def test_schematic_figures_at_typical_corner():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make build first")
    result = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", "tt_1v80_27c", "--schematic"], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    for name, (low, high) in PLAUSIBLE.items():
        match = re.search(rf"\b{name}=([-+\d.eE]+)", result.stdout)
        assert match, f"no {name} in the output:\n{result.stdout[-2000:]}"
        assert low < float(match[1]) < high, name
