# ------------------------------------------------------------------------------
# test_ota.py   OTA model against ngspice and by hand
# ------------------------------------------------------------------------------

import dataclasses
import functools
import math
import os
import re
import shutil
import subprocess
import tomllib

import numpy
import pytest

from conftest import CASES, ROOT, TABLES, kahsettle
from kahsettle import gmid, ota, settling
from kahsettle.__main__ import main

OTA_CASES = CASES / "ota"
DESIGN    = OTA_CASES / "hand.toml"

# Corners of the deck, and the corner of the headroom cases
SIMULATED = {"tt_27c": 1.8, "ss_125c": 1.62}
COLD = ("ss_m40c", 1.62)

SPICE_FIGURES = ("vod_op_mv", "idd_ma", "gain_db", "ugf_mhz", "pm_deg", "tau_ns", "change_mv", "disturbance_mv",
                 "cm_loop_db")
COMPARED = ("ugf_mhz", "pm_deg", "tau_ns", "gain_db", "idd_ma", "cm_loop_db")

RATE_TOLERANCE       = 0.30
GAIN_TOLERANCE_DB    = 3.0
IDD_TOLERANCE        = 0.05
VOD_LIMIT_MV         = 1.0
DISTURBANCE_LIMIT_MV = 1.0
HEADROOM_WINDOW      = 0.005


# ==============================================================================
# Tables, model and ngspice
# ==============================================================================

@functools.cache
def predicted(path, corner_name, vdd):
    return ota.predict(ota.read(path), corner_name, vdd, TABLES)


@pytest.fixture(scope="module")
def spice(tables, tmp_path_factory):
    """ngspice log of the hand sizing, one run per corner."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    runs = {}

    def run(corner_name):
        if corner_name not in runs:
            run_dir = tmp_path_factory.mktemp(f"sizing_{corner_name}")
            deck = ota.sizing_deck(ota.read(DESIGN), corner_name, SIMULATED[corner_name])
            (run_dir / "loop.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=run_dir, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
            (run_dir / "loop.log").write_text(result.stdout + result.stderr)
            runs[corner_name] = (result.returncode, result.stdout + result.stderr, run_dir / "loop.log")
        return runs[corner_name]

    return run


def spice_figures(run):
    code, text, log = run
    if code:
        pytest.fail(f"ngspice exited {code}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        pytest.fail(f"ngspice reported {errors[0].strip()!r}; see {log}")
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    figures = {}
    for name in SPICE_FIGURES:
        if name not in printed:
            pytest.fail(f"ngspice printed no {name}; see {log}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            pytest.fail(f"ngspice printed {name} = {printed[name]!r}, which is not a number; see {log}")
        if not math.isfinite(figures[name]):
            pytest.fail(f"ngspice printed {name} = {printed[name]}; see {log}")
    return figures


def show(corner_name, model, measured):
    for name in COMPARED:
        print(f"{corner_name:8s} {name:8s} model {model[name]:9.4f}  ngspice {measured[name]:9.4f}")
    for name in ("vod_op_mv", "change_mv", "disturbance_mv"):
        print(f"{corner_name:8s} {name:15s} ngspice {measured[name]:.4g}")


def relative(model, measured):
    return model / measured - 1


# ==============================================================================
# Model against ngspice
# ==============================================================================

@pytest.mark.parametrize("corner_name", SIMULATED)
def test_loop_matches_ngspice(spice, corner_name):
    measured = spice_figures(spice(corner_name))
    model = predicted(DESIGN, corner_name, SIMULATED[corner_name])["figures"]
    show(corner_name, model, measured)

    assert measured["vod_op_mv"] < VOD_LIMIT_MV, f"|Vod| = {measured['vod_op_mv']:g} mV at the operating point"
    assert abs(relative(model["ugf_mhz"], measured["ugf_mhz"])) < RATE_TOLERANCE, \
        f"ugf: model {model['ugf_mhz']:.4g} MHz, ngspice {measured['ugf_mhz']:.4g} MHz"
    assert abs(model["gain_db"] - measured["gain_db"]) < GAIN_TOLERANCE_DB, \
        f"gain: model {model['gain_db']:.4g} dB, ngspice {measured['gain_db']:.4g} dB"

    # The deck holds no bootstrap circuits, so their recharge current is left out
    idd = model["idd_ma"] - 1e-3 * model["bootstrap_ua"]
    assert abs(relative(idd, measured["idd_ma"])) < IDD_TOLERANCE, \
        f"idd without the bootstraps: model {idd:.4g} mA, ngspice {measured['idd_ma']:.4g} mA"


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_time_constant_matches_ngspice(spice, corner_name):
    measured = spice_figures(spice(corner_name))
    model = predicted(DESIGN, corner_name, SIMULATED[corner_name])["figures"]
    show(corner_name, model, measured)

    assert measured["disturbance_mv"] < DISTURBANCE_LIMIT_MV, \
        f"the step run without a step moved Vod by {measured['disturbance_mv']:.3g} mV"

    # The differential DAC step of the deck moves the output by Cs/CI of it
    sizing = ota.read(DESIGN)
    assert abs(measured["change_mv"]) == pytest.approx(1e3 * ota.STEP * sizing.cs / sizing.ci, rel=0.05)
    assert abs(relative(model["tau_ns"], measured["tau_ns"])) < RATE_TOLERANCE, \
        f"tau: model {model['tau_ns']:.4g} ns, ngspice {measured['tau_ns']:.4g} ns"


# The step response of the model's half circuit is measured as the deck
# measures its transient, so it must agree far closer than Ceq/gm does.
STEP_TOLERANCE = 0.10


@pytest.mark.parametrize("corner_name", SIMULATED)
def test_step_time_constant_matches_ngspice(spice, corner_name):
    measured = spice_figures(spice(corner_name))
    model = predicted(DESIGN, corner_name, SIMULATED[corner_name])["figures"]
    print(f"{corner_name:8s} tau_step_ns model {model['tau_step_ns']:9.4f}  ngspice {measured['tau_ns']:9.4f}")
    assert measured["disturbance_mv"] < DISTURBANCE_LIMIT_MV
    assert abs(relative(model["tau_step_ns"], measured["tau_ns"])) < STEP_TOLERANCE, \
        f"tau_step: model {model['tau_step_ns']:.4g} ns, ngspice {measured['tau_ns']:.4g} ns"


@pytest.mark.parametrize("line", ["", "tau_ns = nan", "tau_ns = failed"], ids=["missing", "nan", "text"])
def test_spice_figures_fail_on_bad_line(line):
    text = "\n".join(f"{name} = 1.0" for name in SPICE_FIGURES if name != "tau_ns") + f"\n{line}\n"
    with pytest.raises(pytest.fail.Exception, match="tau_ns"):
        spice_figures((0, text, "loop.log"))


# ==============================================================================
# Saturation just past the margin
# ==============================================================================

SATURATION_CASES = {
    "sink_20.toml": ["sink"],
    "sink_21.toml": [],
}


def headroom_lines(result):
    return [line for line in ota.report(result).splitlines() if line.startswith("sat_")]


def test_hand_sizing_saturated_at_cold_corner(tables):
    result = predicted(DESIGN, *COLD)
    least = min(result["points"].values(), key=lambda point: point.headroom)
    print(f"hand sizing least headroom {least.group.name} {least.headroom * 1e3:.2f} mV")
    assert ota.unsaturated(result) == []
    assert not [line for line in headroom_lines(result) if "OUT OF SATURATION" in line]


@pytest.mark.parametrize("name", SATURATION_CASES)
def test_case_changes_one_key_of_hand_sizing(name):
    def flat(table, prefix=()):
        for key, value in table.items():
            if isinstance(value, dict):
                yield from flat(value, prefix + (key,))
            else:
                yield prefix + (key,), value

    design = dict(flat({key: value for key, value in tomllib.loads(DESIGN.read_text()).items() if key != "source"}))
    path = OTA_CASES / name
    case = dict(flat({key: value for key, value in tomllib.loads(path.read_text()).items() if key != "source"}))
    changed = sorted(key for key in design.keys() | case.keys() if design.get(key) != case.get(key))
    assert changed == [("sink", "fingers")], f"{path} must be the hand sizing with the sink fingers changed"
    assert path.read_text().splitlines()[1].startswith(f"# {name}   ")


@pytest.mark.parametrize("name", SATURATION_CASES)
def test_headroom_just_past_margin(tables, name):
    result = predicted(OTA_CASES / name, *COLD)
    sink = result["points"]["sink"]
    print(f"{name} sink headroom {sink.headroom * 1e3:.2f} mV (VDS {sink.vds:.4f} V, "
          f"VDSAT {sink.values['vdsat']:.4f} V)")

    assert ota.unsaturated(result) == SATURATION_CASES[name]
    marked = [line for line in headroom_lines(result) if "OUT OF SATURATION" in line]
    assert [line.split()[0] for line in marked] == [f"sat_{device}" for device in SATURATION_CASES[name]]
    if SATURATION_CASES[name]:
        assert ota.SATURATION_MARGIN - HEADROOM_WINDOW < sink.headroom < ota.SATURATION_MARGIN
    else:
        assert ota.SATURATION_MARGIN <= sink.headroom < ota.SATURATION_MARGIN + HEADROOM_WINDOW


# ==============================================================================
# Worst corner
# ==============================================================================

def corner_results(*pairs):
    return {corner_name: {"figures": {"ugf_mhz": value}} for corner_name, value in pairs}


@pytest.mark.parametrize("pairs", [
    (("tt_27c", 136.4), ("ss_125c", 115.3)),
    (("ss_125c", 115.3), ("tt_27c", 136.4)),
])
def test_worst_picks_least_and_greatest(pairs):
    results = corner_results(*pairs)
    assert ota.worst(results, "ugf_mhz", "low") == ("ss_125c", 115.3)
    assert ota.worst(results, "ugf_mhz", "high") == ("tt_27c", 136.4)


def test_worst_refuses_empty_results_and_bad_sense():
    with pytest.raises(ota.OtaError, match="no corner results"):
        ota.worst({}, "ugf_mhz", "low")
    with pytest.raises(ota.OtaError, match="sense must be low or high"):
        ota.worst(corner_results(("tt_27c", 136.4)), "ugf_mhz", "least")


# ==============================================================================
# Loop gain and crossing by hand
# ==============================================================================

# Ideal half circuit of docs/loop-cases.md, section 1
IDEAL_CS   = 0.5e-12
IDEAL_CI   = 0.5e-12
IDEAL_CL   = 0.5e-12
IDEAL_CP   = 0.064e-12
IDEAL_GAIN = 1000.0
IDEAL_FC   = 100e6


def ideal_half_circuit(omega):
    beta = IDEAL_CI / (IDEAL_CS + IDEAL_CP + IDEAL_CI)
    load = IDEAL_CL + (1 - beta) * IDEAL_CI
    gm = 2 * math.pi * IDEAL_FC * load / math.sqrt(beta ** 2 - 1 / IDEAL_GAIN ** 2)
    s = 1j * omega
    y = numpy.zeros((omega.size, 6, 6), dtype=complex)

    # Nodes the ideal circuit lacks are tied to ground
    for node in (ota.TOP, ota.BOTTOM, ota.FOLD, ota.LOW):
        y[:, node, node] = 1.0

    y[:, ota.SUM, ota.SUM] = s * (IDEAL_CS + IDEAL_CP + IDEAL_CI)
    y[:, ota.SUM, ota.OUT] = -s * IDEAL_CI
    y[:, ota.OUT, ota.SUM] = -s * IDEAL_CI + gm
    y[:, ota.OUT, ota.OUT] = s * (IDEAL_CI + IDEAL_CL) + gm / IDEAL_GAIN
    return y, gm, beta


def test_two_port_of_ideal_half_circuit():
    frequencies = ota.FREQUENCIES
    y, gm, beta = ideal_half_circuit(2 * math.pi * frequencies)
    loop, gain = ota.two_port(y)
    assert gm == pytest.approx(1.023e-3, rel=1e-3)
    assert beta == pytest.approx(0.470, abs=5e-4)
    assert abs(gain[0]) == pytest.approx(IDEAL_GAIN, rel=1e-3)

    ugf, pm = ota.crossing(frequencies, loop)
    assert ugf / 1e6 == pytest.approx(100.0, abs=0.05)
    assert pm == pytest.approx(90.1, abs=0.1)

    # Product of A from the first injection and beta from the second
    injection = numpy.zeros((frequencies.size, 6, 1), dtype=complex)
    injection[:, ota.OUT, 0] = 1
    voltages = numpy.linalg.solve(y, injection)[:, :, 0]
    product = -gain * voltages[:, ota.SUM] / voltages[:, ota.OUT]
    product_ugf, product_pm = ota.crossing(frequencies, product)
    print(f"ideal half circuit two-port {ugf / 1e6:.2f} MHz {pm:.1f} deg, "
          f"product {product_ugf / 1e6:.2f} MHz {product_pm:.1f} deg")
    assert product_ugf / 1e6 == pytest.approx(78.7, abs=0.05)
    assert product_pm == pytest.approx(76.5, abs=0.1)


def test_crossing_of_single_pole():
    frequency, margin = ota.crossing(ota.FREQUENCIES, 37e6 / (1j * ota.FREQUENCIES))
    assert frequency == pytest.approx(37e6, rel=1e-9)
    assert margin == pytest.approx(90.0, abs=1e-9)


def test_crossing_of_two_poles():
    f0, pole = 50e6, 100e6
    loop = f0 / (1j * ota.FREQUENCIES * (1 + 1j * ota.FREQUENCIES / pole))
    cross = pole * math.sqrt((math.sqrt(1 + 4 * (f0 / pole) ** 2) - 1) / 2)
    frequency, margin = ota.crossing(ota.FREQUENCIES, loop)
    assert frequency == pytest.approx(cross, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(cross / pole)), abs=0.1)


@pytest.mark.parametrize("loop", [
    numpy.full(ota.FREQUENCIES.size, 0.5 + 0j),
    numpy.full(ota.FREQUENCIES.size, 10.0 + 0j),
    ota.FREQUENCIES / 37e6 + 0j,
], ids=["below", "above", "rising"])
def test_crossing_absent(loop):
    assert ota.crossing(ota.FREQUENCIES, loop) == (None, None)


# ==============================================================================
# Figures of a prediction by hand
# ==============================================================================

# The cold corner is used because its folding branch carries less than half
# the tail, so the rising and falling edges differ.
@pytest.fixture(scope="module")
def cold(tables):
    return predicted(DESIGN, *COLD)


def test_settle_by_hand(cold):
    figures, sizing = cold["figures"], ota.read(DESIGN)
    tail, branch, gm = figures["tail_ua"] * 1e-6, figures["branch_ua"] * 1e-6, figures["gm_pair_ms"] * 1e-3

    # The settling model compares Veff with the output step, so Veff is the
    # output slew rate over pi GBW, 2 I/(beta gm) for this load.
    beta = figures["beta"]
    veff_rise = 2 * (tail / 2) / (beta * gm)
    veff_fall = 2 * min(tail / 2, branch) / (beta * gm)
    assert branch < tail / 2
    assert figures["veff_mv"] * 1e-3 == pytest.approx(
        figures["sr_fall_vus"] * 1e6 / (math.pi / (2 * math.pi * figures["tau_ns"] * 1e-9)), rel=1e-9)
    vnorm = sizing.cs / sizing.ci * sizing.vstep / 2
    gb_norm = figures["gb_norm"]

    # A single pole at the loop crossover settles more slowly than the half
    # circuit, whose CI feedforward and second poles speed the step up.
    single_pole = figures["ugf_mhz"] * 1e6 / sizing.fs
    assert single_pole < gb_norm < 2 * single_pole

    dynamic = (settling.settling_error(gb_norm, vnorm, veff_rise)
               + settling.settling_error(gb_norm, vnorm, veff_fall)) / 2
    _, scale = settling.finite_gain(10 ** (figures["gain_db"] / 20), sizing.cs / sizing.ci, figures["beta"])
    assert figures["settle_pct"] == pytest.approx(100 * (dynamic + 1 - float(scale)), rel=1e-9)
    assert figures["veff_mv"] == pytest.approx(1e3 * veff_fall, rel=1e-9)


def test_slew_rates_by_hand(cold):
    figures, sizing = cold["figures"], ota.read(DESIGN)
    tail, branch = figures["tail_ua"] * 1e-6, figures["branch_ua"] * 1e-6
    load = figures["cload_ff"] * 1e-15 + (1 - figures["beta"]) * sizing.ci

    # The falling edge is slow, because the branch carries less than half the tail
    assert branch < tail / 2
    assert figures["sr_rise_vus"] / figures["sr_fall_vus"] == pytest.approx((tail / 2) / min(tail / 2, branch),
                                                                           rel=1e-9)
    assert figures["sr_fall_vus"] < figures["sr_rise_vus"]
    assert figures["sr_rise_vus"] == pytest.approx(tail / 2 / load * 1e-6, rel=1e-9)
    assert figures["sr_fall_vus"] == pytest.approx(branch / load * 1e-6, rel=1e-9)


def kit_text(name):
    return (gmid.library().parent / "continuous" / name).read_text()


def subckt(model):
    text = kit_text("models_fet.spice")
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S)
    assert match, f"the kit has no subckt {model}"
    return [" ".join(line.split()) for line in match[0].splitlines() if not line.startswith("*")]


def test_kit_mismatch_expressions_unchanged():
    models = kit_text("models_global.spice")
    assert "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;" in models
    assert "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;" in models
    factors = re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", gmid.library().read_text(), re.M)
    assert factors and set(factors) == {"1"}

    nfet = subckt("sky130_fd_pr__nfet_01v8")
    assert ("+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor"
            "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}") in nfet
    assert "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in nfet

    # The PMOS mismatch term sits outside the geometry factor
    pfet = subckt("sky130_fd_pr__pfet_01v8")
    assert ("+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)"
            "*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)"
            "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
            "/sqrt(l*w*mult)}") in pfet


def test_threshold_sigma_by_hand():
    groups = ota.read(DESIGN).groups
    pair, source = groups["pair"], groups["psource"]
    assert (pair.w, pair.l, pair.fingers) == (2.0, 0.25, 16)
    assert (source.w, source.l, source.fingers) == (2.0, 0.5, 80)

    w, l = pair.w, pair.l
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert ota.threshold_sigma(gmid.KIT, pair) == pytest.approx(3.356e-3 / math.sqrt(w * l) * geometry / 4,
                                                                rel=1e-9)
    assert ota.threshold_sigma(gmid.KIT, pair) == pytest.approx(1.789e-3, rel=1e-3)
    assert ota.threshold_sigma(gmid.KIT, source) == pytest.approx(5.856e-3 / math.sqrt(1.0) / math.sqrt(80),
                                                                  rel=1e-9)


# A 40-sample ngspice run of the sizing deck at tt_mm (OTA model, section 3)
# read 8.6 uA for the folding-branch current against 11.4 uA here, so this
# checks the arithmetic and the sharing of the reference, not the kit.
def test_branch_sigma_by_hand(tables):
    result = predicted(DESIGN, "tt_27c", 1.8)
    points, figures = result["points"], result["figures"]

    def ratio(name):
        return points[name].values["gm"] / points[name].values["id"]

    def sigma(name):
        return ota.threshold_sigma(gmid.KIT, points[name].group)

    tail, source = figures["tail_ua"], figures["source_ua"]
    mirror = ratio("pbias_sink") * ratio("psource") / ratio("pbias")
    shared = source * mirror - tail / 2 * ratio("tail")
    branch = math.sqrt((shared * sigma("reference")) ** 2 + (source * mirror * sigma("pbias_sink")) ** 2
                       + (source * ratio("psource")) ** 2 * (sigma("pbias") ** 2 + sigma("psource") ** 2)
                       + (tail / 2 * ratio("tail") * sigma("tail")) ** 2)
    assert figures["sigma_branch_ua"] == pytest.approx(branch, rel=1e-6)
    assert figures["sigma_tail_ua"] == pytest.approx(
        tail * ratio("tail") * math.hypot(sigma("reference"), sigma("tail")), rel=1e-6)

    # The reference moves the tail and the sources the same way, so the
    # branch spreads less than the sources alone.
    assert figures["sigma_branch_ua"] < figures["sigma_source_ua"]


@pytest.mark.parametrize("corner", [("tt_27c", 1.8), ("ss_125c", 1.62), COLD], ids=lambda corner: corner[0])
def test_gain_by_hand(tables, corner):
    result = predicted(DESIGN, *corner)
    points = result["points"]

    def parallel(*resistances):
        return 1 / sum(1 / value for value in resistances)

    gm1, ro1 = points["pair"]["gm"], 1 / points["pair"]["gds"]
    ro3 = 1 / points["psource"]["gds"]
    gm5, gmb5, ro5 = points["pcascode"]["gm"], points["pcascode"]["gmbs"], 1 / points["pcascode"]["gds"]
    gm7, gmb7, ro7 = points["ncascode"]["gm"], points["ncascode"]["gmbs"], 1 / points["ncascode"]["gds"]
    ro9 = 1 / points["sink"]["gds"]
    up = ro5 + (1 + (gm5 + gmb5) * ro5) * parallel(ro3, ro1)
    down = ro7 + (1 + (gm7 + gmb7) * ro7) * ro9

    # gm1 (Rup || Rdown) reads about 0.5 dB high, because part of the signal
    # current stays in ro3 || ro1. The factor 1 - ro5/Rup is that share.
    usual = 20 * math.log10(gm1 * parallel(up, down))
    hand = 20 * math.log10(gm1 * parallel(up, down) * (1 - ro5 / up))
    print(f"{corner[0]} gain model {result['figures']['gain_db']:.3f} dB, by hand {hand:.3f} dB, "
          f"gm1 (Rup || Rdown) {usual:.3f} dB")
    assert result["figures"]["gain_db"] == pytest.approx(hand, abs=0.1)
    assert 0 < usual - result["figures"]["gain_db"] < 1.0


@pytest.mark.parametrize("corner", [("tt_27c", 1.8), ("ss_125c", 1.62), COLD], ids=lambda corner: corner[0])
def test_supply_current_by_hand(tables, corner):
    result, sizing = predicted(DESIGN, *corner), ota.read(DESIGN)
    points = result["points"]
    source = points["psource"]["id"]
    assert points["reference"]["id"] == pytest.approx(sizing.iref, rel=1e-6)
    assert source == pytest.approx(result["figures"]["source_ua"] * 1e-6, rel=1e-5)

    bias = sum(points[name]["id"] for name in ("reference", "pbias", "pcbias", "ncbias", "tcbias"))

    # The hand replica's source is exactly a quarter of one main source
    replica = source / 4
    bootstrap = 8 * 4e-6
    assert sizing.replica["psource"].fingers * 4 == sizing.groups["psource"].fingers
    assert result["figures"]["replica_ua"] == pytest.approx(1e6 * replica, rel=1e-5)
    assert result["figures"]["bootstrap_ua"] == pytest.approx(1e6 * bootstrap, rel=1e-12)
    assert result["figures"]["idd_ma"] == pytest.approx(1e3 * (2 * source + bias + replica + bootstrap), rel=1e-5)


# ==============================================================================
# Refusals
# ==============================================================================

def edited(tmp_path, section, key, value=None):
    """Hand sizing with one key of one table replaced, or dropped where value is None."""
    text = DESIGN.read_text()
    start = text.index(f"\n[{section}]\n")
    end = text.find("\n[", start + 1)
    line = "" if value is None else f"{key} = {value}"
    body, count = re.subn(rf"^{key}\s*=.*$", line, text[start:end], count=1, flags=re.M)
    assert count == 1, f"the hand sizing has no {key} in [{section}]"
    path = tmp_path / f"{section}_{key}.toml"
    path.write_text(text[:start] + body + text[end:])
    return path


@pytest.mark.parametrize("change, words", [
    (("pair", "l_um"),                      "group pair lacks l_um"),
    (("pair", "device", '"pfet_01v8"'),     "group pair must be an NMOS device"),
    (("pcascode", "device", '"nfet_01v8"'), "group pcascode must be a PMOS device"),
    (("pair", "fingers", "0"),              "pair.fingers must be positive"),
    (("pair", "fingers", '"sixteen"'),      "pair.fingers must be a number"),
    (("pair", "fingers", "16.5"),           "pair.fingers must be a whole number"),
    (("pair", "device", '"nokit_fet"'),     "device nokit_fet has no table"),
], ids=["missing-key", "pmos-pair", "nmos-cascode", "zero-fingers", "string-fingers", "fraction-fingers",
        "unknown-device"])
def test_read_refuses_bad_group(tmp_path, change, words):
    with pytest.raises(ota.OtaError, match=re.escape(words)):
        ota.read(edited(tmp_path, *change))


@pytest.mark.parametrize("change, words", [
    (("bias", "reference", '{ device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 2 }'),
     "group reference must be an NMOS device"),
    (("bias", "pbias", '{ device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 4 }'),
     "group pbias must be a PMOS device"),
], ids=["pmos-reference", "nmos-pbias"])
def test_read_refuses_bias_group_of_wrong_polarity(tmp_path, change, words):
    with pytest.raises(ota.OtaError, match=re.escape(words)):
        ota.read(edited(tmp_path, *change))


@pytest.mark.parametrize("entry, words", [
    ('{ device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.18, fingers = 2 }', "switches.s1.l_um is 0.18"),
    ('{ device = "nfet_01v8", w_finger_um = 3.0, l_um = 0.15, fingers = 2 }', "switches.s1.w_finger_um is 3.0"),
    ('{ device = "nfet_01v8_lvt", w_finger_um = 4.0, l_um = 0.15, fingers = 2 }',
     "switches.s1.device is 'nfet_01v8_lvt'"),
], ids=["length", "width", "device"])
def test_read_refuses_switch_outside_the_tables(tmp_path, entry, words):
    with pytest.raises(ota.OtaError, match=re.escape(words)):
        ota.read(edited(tmp_path, "switches", "s1", entry))


def test_read_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ota.OtaError, match="no sizing"):
        ota.read(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("[pair]", "[pair", 1))
    with pytest.raises(ota.OtaError, match="is not valid TOML"):
        ota.read(garbled)


@pytest.mark.parametrize("corner_name, vdd, error, words", [
    ("tt_27c", 1.7, ota.OtaError,   "VDD = 1.7 V is not a table supply"),
    ("tt_85c", 1.8, gmid.GmidError, "corner tt_85c has no table"),
], ids=["supply", "corner"])
def test_predict_refuses_conditions(corner_name, vdd, error, words):
    with pytest.raises(error, match=re.escape(words)):
        ota.predict(ota.read(DESIGN), corner_name, vdd, TABLES)


def test_predict_refuses_empty_table_folder(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table"):
        ota.predict(ota.read(DESIGN), "tt_27c", 1.8, tmp_path)


# ==============================================================================
# Command line
# ==============================================================================

def test_command_prints_figures(tables):
    result = kahsettle("ota", str(DESIGN), "--corner", "ss_125c", "--vdd", "1.62")
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+)\s+= (\S+)$", result.stdout, re.M))
    figures = predicted(DESIGN, "ss_125c", 1.62)["figures"]
    for name in ("gain_db", "idd_ma"):
        assert name in printed, result.stdout
        assert float(printed[name]) == pytest.approx(figures[name], rel=1e-3)


@pytest.mark.parametrize("argv, words", [
    (("design/ota.toml", "--corner", "ss_125c", "--vdd", "1.7"), "VDD = 1.7 V"),
    (("design/ota.toml", "--corner", "ss_125c", "--vdd", "1.62", "--kit", "nokit"), "kit nokit"),
    (("tests/cases/ota/absent.toml", "--corner", "ss_125c", "--vdd", "1.62"), "no sizing"),
], ids=["supply", "kit", "missing-file"])
def test_command_refuses(tables, capsys, monkeypatch, argv, words):
    monkeypatch.chdir(ROOT)
    code = main(["ota", *argv])
    output = capsys.readouterr()
    assert code == 1, output.out + output.err
    assert output.err.startswith("kahsettle: ") and words in output.err, output.err


# ==============================================================================
# Checks added for the planted faults that the first tests let through
# ==============================================================================

PHASE_TOLERANCE_DEG  = 5.0
CM_LOOP_TOLERANCE_DB = 1.0
EXTRA_CC             = 200e-15
EXTRA_SWITCH_OHM     = 500.0
ICMR_WINDOW          = 0.02

HAND_CORNERS = [("tt_27c", 1.8), ("ss_125c", 1.62), COLD]


def corner_id(corner):
    return corner[0]


def switches_at(corner_name, vdd):
    sizing = ota.read(DESIGN)
    return ota.switch_figures(ota.Corner(corner_name, vdd, TABLES, sizing), sizing)


def loop_at(corner, frequencies, switch=None):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, *corner)
    switch = switch or switches_at(*corner)
    return ota.two_port(ota.half_circuit(result["solution"], sizing, switch, 2 * math.pi * frequencies))


# ==============================================================================
# Loop gain against ngspice and by hand
# ==============================================================================

@pytest.mark.parametrize("corner_name", SIMULATED)
def test_phase_margin_matches_ngspice(spice, corner_name):
    measured = spice_figures(spice(corner_name))
    model = predicted(DESIGN, corner_name, SIMULATED[corner_name])["figures"]
    assert abs(model["pm_deg"] - measured["pm_deg"]) < PHASE_TOLERANCE_DEG, \
        f"pm: model {model['pm_deg']:.4g} deg, ngspice {measured['pm_deg']:.4g} deg"


# Model and deck differ by about 0.5 dB, which leaves no room for a lost tail
# halving, worth about 1 dB more.
@pytest.mark.parametrize("corner_name", SIMULATED)
def test_cm_loop_matches_ngspice_closely(spice, corner_name):
    measured = spice_figures(spice(corner_name))
    model = predicted(DESIGN, corner_name, SIMULATED[corner_name])["figures"]
    assert abs(model["cm_loop_db"] - measured["cm_loop_db"]) < CM_LOOP_TOLERANCE_DB, \
        f"cm_loop: model {model['cm_loop_db']:.4g} dB, ngspice {measured['cm_loop_db']:.4g} dB"


@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_loop_gain_is_negative_feedback(tables, corner):
    figures = predicted(DESIGN, *corner)["figures"]
    loop, _ = loop_at(corner, numpy.array([ota.GAIN_FREQUENCY]))

    # A beta, real and positive, at 10 Hz
    assert abs(numpy.angle(loop[0], deg=True)) < 1.0
    assert abs(loop[0]) == pytest.approx(10 ** (figures["gain_db"] / 20) * figures["beta"], rel=0.02)
    assert 0 < figures["pm_deg"] < 180


@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_beta_matches_half_circuit(tables, corner):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, *corner)
    y = ota.half_circuit(result["solution"], sizing, switches_at(*corner), numpy.array([2 * math.pi * 1e6]))
    injection = numpy.zeros((1, y.shape[1], 1), dtype=complex)
    injection[0, ota.OUT, 0] = 1
    voltages = numpy.linalg.solve(y, injection)[0, :, 0]
    assert result["figures"]["beta"] == pytest.approx(abs(voltages[ota.SUM] / voltages[ota.OUT]), rel=1e-3)


@pytest.mark.parametrize("corner", [("tt_27c", 1.8), ("ss_125c", 1.62)], ids=corner_id)
def test_crossover_falls_with_output_load(tables, corner):
    sizing = ota.read(DESIGN)
    base = predicted(DESIGN, *corner)["figures"]
    heavier = ota.predict(dataclasses.replace(sizing, cc=sizing.cc + EXTRA_CC), *corner, TABLES)["figures"]

    def load(figures):
        return figures["cload_ff"] * 1e-15 + (1 - figures["beta"]) * sizing.ci

    # Cc sits on the output in p2, so the crossover scales as 1 / (CL + (1 - beta) CI)
    assert heavier["cload_ff"] == pytest.approx(base["cload_ff"] + EXTRA_CC * 1e15, abs=1e-6)
    assert base["ugf_mhz"] / heavier["ugf_mhz"] == pytest.approx(load(heavier) / load(base), rel=0.02)


# S2 and S4 are both in series with Cs, so the same added resistance in
# either one moves the loop gain by the same amount.
@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_switch_resistance_enters_loop_at_s2_and_s4(tables, corner):
    base = predicted(DESIGN, *corner)["figures"]["pm_deg"]
    shifts = {}
    for name in ("r_s2", "r_s4"):
        switch = switches_at(*corner)
        switch[name] += EXTRA_SWITCH_OHM
        loop, _ = loop_at(corner, ota.FREQUENCIES, switch)
        shifts[name] = ota.crossing(ota.FREQUENCIES, loop)[1] - base
    print(f"{corner[0]} pm shift with {EXTRA_SWITCH_OHM:g} ohm more: S2 {shifts['r_s2']:.2f} deg, "
          f"S4 {shifts['r_s4']:.2f} deg")
    assert abs(shifts["r_s2"]) > 3 and abs(shifts["r_s4"]) > 3
    assert shifts["r_s2"] == pytest.approx(shifts["r_s4"], rel=0.1)


# ==============================================================================
# Switches against the sizing deck and the tables
# ==============================================================================

NODE_CAPACITANCE = {"sump": "c_sum", "topp": "c_top", "botp": "c_bottom"}


def test_switch_junctions_follow_deck_netlist(tables):
    sizing = ota.read(DESIGN)
    corner = ota.Corner("ss_125c", 1.62, TABLES, sizing)
    switch = ota.switch_figures(corner, sizing)
    levels = {"c_sum": sizing.vcmi, "c_top": sizing.vcmi, "c_bottom": sizing.vcm}

    # Junction of every switch terminal on a loop node of the deck's p half
    expected = dict.fromkeys(levels, 0.0)
    lines = re.findall(r"^x(s[1-4])p\s+(\S+)\s+\S+\s+(\S+)\s", ota.sizing_deck(sizing, "ss_125c", 1.62), re.M)
    assert len(lines) == 4
    for name, drain, source in lines:
        for node, kind in ((drain, "drain"), (source, "source")):
            if node in NODE_CAPACITANCE:
                key = NODE_CAPACITANCE[node]
                junction = corner.switches.junction("boot", 1.62, levels[key])[kind]
                expected[key] += sizing.switches[name] * junction
    # The off switches' gates sit at vss, so their drain overlap adds at the plate
    boot = ota.switch_tables.SWITCHES["boot"]
    gate_table = corner.tables[("nfet_01v8", 2.0)]
    overlap = gate_table.overlaps["cgdo"][gate_table.length_index(boot.l)] * boot.w * 1e-6
    expected["c_top"] += sizing.switches["s1"] * overlap
    expected["c_bottom"] += sizing.switches["s3"] * overlap
    for key, value in expected.items():
        assert switch[key] == pytest.approx(value, rel=1e-3, abs=0), key


def test_worst_switch_resistance_by_hand(tables):
    sizing = ota.read(DESIGN)
    figures = predicted(DESIGN, "ss_125c", 1.62)["figures"]
    table, fingers = ota.Corner("ss_125c", 1.62, TABLES, sizing).switches, sizing.switches
    levels = numpy.linspace(sizing.vcm - ota.DAC_SWING, sizing.vcm + ota.DAC_SWING, 101)

    def worst(name):
        return max(table.boot_resistance(1.62, float(level), fingers[name], sizing.boost) for level in levels)

    def at_vcmi(name):
        return table.boot_resistance(1.62, sizing.vcmi, fingers[name], sizing.boost)

    assert figures["r_s2s4_worst_ohm"] == pytest.approx(at_vcmi("s2") + worst("s4"), rel=1e-3)
    assert figures["r_s1s3_worst_ohm"] == pytest.approx(at_vcmi("s1") + worst("s3"), rel=1e-3)
    assert figures["r_s2s4_worst_ohm"] > figures["r_s2_ohm"] + figures["r_s4_ohm"]


@pytest.mark.parametrize("corner_name, vdd", [("tt_27c", 1.8), ("ss_125c", 1.62)])
def test_sizing_deck_boosts_gates_from_their_levels(corner_name, vdd):
    sizing = ota.read(DESIGN)
    text = ota.sizing_deck(sizing, corner_name, vdd)
    gates = dict(re.findall(r"^vg([24])\s+gs[24]\s+0\s+(\S+)$", text, re.M))
    assert float(gates["2"]) == pytest.approx(sizing.vcmi + sizing.boost * vdd, abs=1e-3)
    assert float(gates["4"]) == pytest.approx(sizing.vcm + sizing.boost * vdd, abs=1e-3)


# ==============================================================================
# Swing, noise and input range by hand
# ==============================================================================

@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_swing_edge_where_gain_halves(tables, corner):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, *corner)
    table_corner = ota.Corner(*corner, TABLES, sizing)

    def gain(vod):
        out = numpy.array([sizing.vcm + vod / 2, sizing.vcm - vod / 2])
        return float(ota.side_gain(table_corner, sizing, result["solution"], out).mean())

    # swing_vpp spans the differential output from -edge to +edge
    edge = result["figures"]["swing_vpp"] / 2
    assert gain(edge) / gain(0.0) == pytest.approx(0.5, abs=0.01)


def test_prediction_without_swing(tables):
    sizing = ota.read(DESIGN)
    full = predicted(DESIGN, "ss_125c", 1.8)["figures"]
    short = ota.predict(sizing, "ss_125c", 1.8, TABLES, with_swing=False)["figures"]
    assert "swing_vpp" not in short and "swing_vpp" in full
    assert short == {name: value for name, value in full.items() if name != "swing_vpp"}


def test_noise_by_hand(tables):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, "ss_125c", 1.62)
    points, figures = result["points"], result["figures"]
    kt = 1.380649e-23 * (125 + 273.15)
    gm1, gm3, gm9 = (points[name]["gm"] for name in ("pair", "psource", "sink"))
    ratio = sizing.cs / sizing.ci
    band = 3.125e6 - 1e3

    # One side's input density, to the output by 1/beta, two sides, back by CI/Cs
    density = 4 * kt * (gm1 + gm3 + gm9) / gm1 ** 2
    switches = 4 * kt * (figures["r_s2_ohm"] + figures["r_s4_ohm"])
    output = 2 * band * (density / figures["beta"] ** 2 + switches * ratio ** 2)
    assert figures["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(output) / ratio, rel=1e-6)


# The edge takes the pair's VGS at the tail voltage of the edge, so the tail
# cascode must meet the margin there and lose it 20 mV lower.
@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_icmr_low_edge_saturates_tail_cascode(tables, corner):
    sizing = ota.read(DESIGN)
    edge = predicted(DESIGN, *corner)["figures"]["icmr_low_v"]

    def headroom(vcmi):
        result = ota.predict(dataclasses.replace(sizing, vcmi=vcmi), *corner, TABLES)
        return result["points"]["tail_cascode"].headroom

    assert headroom(edge) >= ota.SATURATION_MARGIN
    assert headroom(edge - ICMR_WINDOW) < ota.SATURATION_MARGIN


# The pair follows the summing node to the tail as a source follower, whose
# gain is held below one by the body effect.
@pytest.mark.parametrize("corner", HAND_CORNERS, ids=corner_id)
def test_tail_follows_summing_node(tables, corner):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, *corner)
    net = ota.cm_network(result["solution"], sizing, switches_at(*corner), numpy.array([1e6]))
    injection = numpy.zeros((1, ota.CM_NODES, 1), dtype=complex)
    injection[0, ota.CM_SUM, 0] = 1
    voltages = numpy.linalg.solve(net.y, injection)[0, :, 0]

    pair = result["points"]["pair"]
    follower = abs(voltages[ota.CM_TAIL] / voltages[ota.CM_SUM])
    assert follower < 1
    assert follower == pytest.approx(pair["gm"] / (pair["gm"] + pair["gmbs"]), rel=0.03)


# The read is 0.1 ns before p2 falls, 9.7 ns into the phase, and GB_norm is
# the one whose linear error equals the half circuit's error there.
def test_gb_norm_from_error_at_the_read(tables):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, "tt_27c", 1.8)
    switch = switches_at("tt_27c", 1.8)
    _, _, _, response = ota.step_system(result["solution"], sizing, switch)
    read = 1 / (2 * sizing.fs) - 0.3e-9
    assert ota.READ_EARLY == pytest.approx(0.3e-9, abs=1e-15)
    error = abs(1 - response(read))
    assert result["figures"]["gb_norm"] == pytest.approx(-math.log(error) / math.pi, rel=1e-6)
    assert abs(1 - response(1 / (2 * sizing.fs))) < 0.8 * error


# Every device terminal on a node adds its junction and the overlap of its
# gate edge there, with the gates at AC ground.
def test_node_capacitances_by_hand(tables):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, "ss_125c", 1.62)
    points = result["points"]
    switch = switches_at("ss_125c", 1.62)
    caps = ota.capacitances(result["solution"], sizing, switch)

    def part(name, *keys):
        return sum(points[name][key] for key in keys)

    assert caps["gd"] == pytest.approx(part("pair", "cgd", "ovd"), rel=1e-9, abs=0)
    assert caps["fold"] == pytest.approx(part("pair", "cdd", "capbd") + part("psource", "cdd", "capbd", "ovd")
                                         + part("pcascode", "cgs", "capbs", "ovs"), rel=1e-9, abs=0)
    assert caps["out"] == pytest.approx(part("pcascode", "cdd", "capbd", "ovd")
                                        + part("ncascode", "cdd", "capbd", "ovd"), rel=1e-9, abs=0)
    assert caps["low"] == pytest.approx(part("ncascode", "cgs", "capbs", "ovs") + part("sink", "cdd", "capbd", "ovd"),
                                        rel=1e-9, abs=0)
    assert caps["gate"] == pytest.approx(part("sink", "cgg", "ovs", "ovd", "ovb"), rel=1e-9, abs=0)
    assert caps["sum"] == pytest.approx(part("pair", "cgg", "ovs", "ovb") - points["pair"]["cgd"]
                                        + switch["c_sum"], rel=1e-9, abs=0)

    # About 0.47 fF per 2 um NMOS finger at each gate edge at ss 125 C
    assert points["pair"]["ovd"] == pytest.approx(16 * 0.4725e-15, rel=0.02)


# A vcmi that lifts the tail above the table's 0.8 V of VSB must fail, not
# give the figures of a clipped bias.
def test_operating_point_outside_the_table_refused(tables):
    sizing = dataclasses.replace(ota.read(DESIGN), vcmi=1.75)
    with pytest.raises(ota.OtaError, match="outside"):
        ota.predict(sizing, "tt_27c", 1.8, TABLES)
    result = ota.predict(dataclasses.replace(ota.read(DESIGN), vcmi=1.30), "tt_27c", 1.8, TABLES)
    assert result["points"]["pair"].vsb < 0.8


# ==============================================================================
# CMFB capacitors and replica
# ==============================================================================

# In p2 Cr sits from each output to cmc beside Cc, so the model sees Cc + Cr
# there and cannot tell the two apart.
def test_output_load_counts_cc_and_cr(tables):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, "ss_125c", 1.62)
    caps = ota.capacitances(result["solution"], sizing, switches_at("ss_125c", 1.62))
    assert (sizing.cc, sizing.cr) == (pytest.approx(100e-15), pytest.approx(50e-15))
    assert result["figures"]["cload_ff"] == pytest.approx(1e15 * (sizing.cl + 150e-15 + caps["out"]), rel=1e-9)

    merged = ota.predict(dataclasses.replace(sizing, cc=150e-15, cr=0.0), "ss_125c", 1.62, TABLES)["figures"]
    for name, value in result["figures"].items():
        assert merged[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


# At 100 kHz the CM loop gain follows the divider of Cc + Cr against the sink
# gates at cmc, so adding Cr lifts it by that divider's ratio.
@pytest.mark.parametrize("corner", [("tt_27c", 1.8), ("ss_125c", 1.62)], ids=corner_id)
def test_cm_loop_moves_with_the_divider_of_cc_and_cr(tables, corner):
    sizing, result = ota.read(DESIGN), predicted(DESIGN, *corner)
    without = ota.predict(dataclasses.replace(sizing, cr=0.0), *corner, TABLES)["figures"]
    gate = ota.capacitances(result["solution"], sizing, switches_at(*corner))["gate"]
    ratio = (150e-15 / (150e-15 + gate)) / (100e-15 / (100e-15 + gate))
    lift = result["figures"]["cm_loop_db"] - without["cm_loop_db"]
    print(f"{corner[0]} cm_loop {without['cm_loop_db']:.2f} dB with Cc, {result['figures']['cm_loop_db']:.2f} dB "
          f"with Cc + Cr, divider {20 * math.log10(ratio):.2f} dB")
    assert lift == pytest.approx(20 * math.log10(ratio), abs=0.1)
    assert without["ugf_mhz"] > result["figures"]["ugf_mhz"]


def test_replica_misfits_name_each_count_off_its_multiple():
    design = ota.read(ROOT / "design" / "ota.toml")
    assert ota.replica_misfits(design) == []
    assert ota.replica_misfits(ota.read(DESIGN)) == ["pcascode", "sink"]
    for name in ("tail", "sink"):
        for where in ("groups", "replica"):
            table = dict(getattr(design, where))
            table[name] = dataclasses.replace(table[name], fingers=table[name].fingers + 1)
            assert ota.replica_misfits(dataclasses.replace(design, **{where: table})) == [name], (name, where)


REPLICA_LINES = {
    "rps":    ("rfold",   "vbp",   "vdd",     "psource"),
    "rpc":    ("cmref",   "vbpc",  "rfold",   "pcascode"),
    "rtailc": ("rfold",   "vbnct", "rmiddle", "tail_cascode"),
    "rtail":  ("rmiddle", "ibias", "0",       "tail"),
    "rnc":    ("cmref",   "vbnc",  "rlow",    "ncascode"),
    "rsink":  ("rlow",    "cmref", "0",       "sink"),
}


def test_sizing_deck_holds_the_whole_branch_replica():
    sizing = ota.read(DESIGN)
    text = ota.sizing_deck(sizing, "tt_27c", 1.8)
    found = {name: (drain, gate, source, float(length), int(count)) for name, drain, gate, source, length, count
             in re.findall(r"^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+w=\S+\s+l=(\S+)\s.*\sm=(\d+)\s",
                           text, re.M)}
    for name, (drain, gate, source, group) in REPLICA_LINES.items():
        replica = sizing.replica[group]
        assert found.get(name) == (drain, gate, source, replica.l, replica.fingers), name
    assert not {"rep", "reps"} & set(found)

    # Cr stands beside Cc in the held phase
    capacitors = dict(re.findall(r"^cc([pn])\s+out[pn]\s+cmc\s+(\S+)", text, re.M))
    assert {side: float(value) for side, value in capacitors.items()} == {"p": pytest.approx(150e-15),
                                                                         "n": pytest.approx(150e-15)}


@pytest.mark.parametrize("change, words", [
    (("cmfb", "cc_units", "3"), "cmfb.cc_ff is 100 fF, but 3 units of 50 fF make 150 fF"),
    (("cmfb", "cap_unit", '{ device = "sky130_fd_pr__cap_mim_m3_1", unit_w_um = 4.91, unit_l_um = 4.85 }'),
     "cmfb.cc_ff is 100 fF, but 2 units of 50.6 fF make 101.2 fF"),
    (("cmfb", "cap_unit", '{ device = "sky130_fd_pr__cap_mim_m3_2", unit_w_um = 4.85, unit_l_um = 4.85 }'),
     "cmfb.cap_unit.device is 'sky130_fd_pr__cap_mim_m3_2'"),
    (("cmfb", "replica_scale", "4.5"), "cmfb.replica_scale must be a whole number"),
    (("cmfb", "replica_scale"), "cmfb.replica_scale must be a number, got None"),
    (("cmfb", "switch_p", '{ device = "nfet_01v8_lvt", w_finger_um = 1.0, l_um = 0.5, fingers = 2 }'),
     "cmfb.switch_p must be a PMOS device"),
    (("cmfb", "dummy_n"), "has no [cmfb.dummy_n] table"),
    (("replica", "sink", '{ device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 6 }'),
     "replica.sink.l_um is 0.5, but the [sink] group it copies holds 1.0"),
    (("replica", "psource", '{ device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 20 }'),
     "replica.psource.device is 'nfet_01v8', but the [psource] group it copies holds 'pfet_01v8'"),
    (("replica", "tail"), "has no [replica.tail] table"),
], ids=["cc-units", "unit-just-large", "cap-device", "fraction-scale", "missing-scale", "nmos-switch-p",
        "missing-dummy", "replica-length", "replica-device", "missing-replica-tail"])
def test_read_refuses_bad_cmfb_or_replica(tmp_path, change, words):
    with pytest.raises(ota.OtaError, match=re.escape(words)):
        ota.read(edited(tmp_path, *change))


# 4.89 um gives a unit 0.8 % above 50 fF, inside the 1 % that read allows
def test_read_takes_a_unit_just_inside_its_tolerance(tmp_path):
    unit = '{ device = "sky130_fd_pr__cap_mim_m3_1", unit_w_um = 4.89, unit_l_um = 4.85 }'
    assert ota.read(edited(tmp_path, "cmfb", "cap_unit", unit)).cc == pytest.approx(100e-15)
