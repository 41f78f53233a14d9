# ------------------------------------------------------------------------------
# test_search.py   sizing search, its margins and its output
# ------------------------------------------------------------------------------

import dataclasses
import math
import tomllib

import pytest

from conftest import ROOT, TABLES, kahsettle, listed_miss
from kahsettle import gmid, ota, search

DESIGN = ROOT / "design" / "ota.toml"

SHORT_TRIALS = 12


@pytest.fixture(scope="module")
def start(tables):
    return search.sizing_of(search.START, TABLES)


def passing_point():
    """Figures of one point that meet every margin with room to spare."""
    figures = {}
    for name, (sense, bound) in search.MARGINS.items():
        figures[name] = bound * 1.5 if sense == "min" else bound * 0.5
    figures["idd_ma"] = 0.4
    return figures


def branch_point():
    return {name: bound * 1.5 if sense == "min" else bound * 0.5
            for name, (sense, bound) in search.BRANCH_ROWS.items()}


# ==============================================================================
# Margins
# ==============================================================================

@pytest.mark.parametrize("name", list(search.MARGINS))
def test_margin_just_past_each_bound(name):
    sense, bound = search.MARGINS[name]
    step = 1e-3 * abs(bound)
    for value, missed in ((bound - step if sense == "min" else bound + step, True),
                          (bound + step if sense == "min" else bound - step, False)):
        point = passing_point() | {name: value}
        figures = {("ss_125c", 1.62, ""): passing_point(), ("ff_125c", 1.62, ""): point}
        constraints = search.worst_violations(figures)
        assert (constraints[name] > 0) is missed, (name, value, constraints[name])
        assert all(other <= 0 for key, other in constraints.items() if key != name)


def test_swing_is_taken_where_it_is_given():
    low_supply = passing_point() | {"swing_vpp": 1.05}
    high_supply = {name: value for name, value in passing_point().items() if name != "swing_vpp"}
    figures = {("ss_125c", 1.62, ""): low_supply, ("ss_125c", 1.8, ""): high_supply}
    assert search.worst_violations(figures)["swing_vpp"] > 0
    with pytest.raises(search.SearchError, match="no point gives swing_vpp"):
        search.worst_violations({("ss_125c", 1.8, ""): high_supply})


@pytest.mark.parametrize("name", list(search.BRANCH_ROWS))
def test_branch_rows_just_past_each_bound(name):
    sense, bound = search.BRANCH_ROWS[name]
    step = 1e-3 * abs(bound)
    figures = {("ss_125c", 1.62, ""): passing_point(),
               ("ss_125c", 1.62, "branch"): branch_point() | {name: bound - step if sense == "min" else bound + step}}
    assert search.worst_violations(figures)[f"branch_{name}"] > 0
    figures[("ss_125c", 1.62, "branch")][name] = bound + step if sense == "min" else bound - step
    assert search.worst_violations(figures)[f"branch_{name}"] <= 0


@pytest.mark.parametrize("sense, values, expected", [
    ("min", (110.0, 130.0), ("ss_125c", 1.62)),
    ("min", (130.0, 110.0), ("ff_125c", 1.62)),
    ("max", (0.2, 0.3), ("ff_125c", 1.62)),
    ("max", (0.3, 0.2), ("ss_125c", 1.62)),
])
def test_worst_point_in_both_orders(sense, values, expected):
    for keys in ((("ss_125c", 1.62), ("ff_125c", 1.62)), (("ff_125c", 1.62), ("ss_125c", 1.62))):
        figures = {}
        for key in keys:
            figures[key] = {"figure": values[0] if key == ("ss_125c", 1.62) else values[1]}
        point, value = search.worst(figures, "figure", sense)
        assert point == expected and value == (min(values) if sense == "min" else max(values))


def test_worst_refuses_empty_and_bad_sense():
    with pytest.raises(search.SearchError, match="no point figures"):
        search.worst({}, "ugf_mhz", "min")
    with pytest.raises(search.SearchError, match="sense must be min or max"):
        search.worst({("tt_27c", 1.8): {"ugf_mhz": 1.0}}, "ugf_mhz", "low")


def test_failed_trial_misses_every_constraint():
    outcome = search.failed("the folding branch carries no current")
    assert math.isinf(outcome.idd_ma)
    assert set(outcome.constraints) == {*search.MARGINS, *(f"branch_{name}" for name in search.BRANCH_ROWS)}
    assert all(value > 0 for value in outcome.constraints.values())


# ==============================================================================
# Variables to a sizing
# ==============================================================================

# The pair's finger count is its current over one finger's current at the
# chosen gm/ID, read directly from the typical table.
def test_pair_fingers_by_hand(start):
    table = gmid.load(TABLES, "nfet_01v8", search.DENSITY_CORNER, search.WIDTH)
    vds, vsb = search.DENSITY_BIAS["pair"]
    one = table.from_gm_id(search.START["gm_id_pair"], search.START["l_pair_um"], vds, vsb)["id"]
    exact = search.START["tail_ua"] * 1e-6 / 2 / one
    assert start.groups["pair"].fingers % search.PAIR_STEP == 0
    assert abs(start.groups["pair"].fingers - exact) <= search.PAIR_STEP / 2


def nearest(count, step):
    return max(step, step * round(count / step))


def test_mirror_fingers_by_hand(start):
    reference = search.START["reference_fingers"]
    scale = search.REPLICA_SCALE
    assert start.groups["tail"].fingers == nearest(search.START["tail_ua"] / 10 * reference, 2 * scale)
    sink = start.bias["pbias_sink"].fingers
    assert sink == round(search.START["pbias_ua"] / 10 * reference)
    unit = 10 / reference * sink / search.START["pbias_fingers"]
    expected = (search.START["tail_ua"] / 2 + search.START["branch_ua"]) / unit
    assert start.groups["psource"].fingers == nearest(expected, scale)
    assert start.groups["tail"].l == start.bias["reference"].l == search.START["l_nmirror_um"]
    assert start.groups["psource"].l == start.bias["pbias"].l == search.START["l_pmirror_um"]


@pytest.mark.parametrize("units, step, expected", [
    (49.0, 8, 48), (55.0, 8, 56), (51.9, 8, 48), (52.1, 8, 56), (6.1, 4, 8), (1.0, 8, 8),
])
def test_fingers_round_to_the_nearest_multiple(units, step, expected):
    assert search.fingers(units * 1e-6, 1e-6, step) == expected


# A tail of 49 or 55 reference units (5 uA each) is held to 48 or 56 fingers,
# so that the replica takes exactly 6 or 7 of them.
@pytest.mark.parametrize("tail_ua, tail, replica", [(245.0, 48, 6), (275.0, 56, 7)])
def test_tail_just_off_a_multiple_keeps_the_replica_exact(tables, tail_ua, tail, replica):
    sizing = search.sizing_of(search.START | {"tail_ua": tail_ua}, TABLES)
    assert sizing.groups["tail"].fingers == tail
    assert sizing.replica["tail"].fingers == replica
    assert ota.replica_misfits(sizing) == []


def test_replica_copies_every_branch_group(start):
    assert start.replica_scale == search.REPLICA_SCALE == 4
    assert ota.replica_misfits(start) == []
    for name, share in ota.REPLICA_SHARES.items():
        copied, replica = start.groups[name], start.replica[name]
        assert (replica.device, replica.w, replica.l) == (copied.device, copied.w, copied.l)
        assert replica.fingers * share * search.REPLICA_SCALE == copied.fingers


def test_gm_id_outside_the_table_is_a_model_error(tables):
    values = search.START | {"gm_id_pair": 60.0}
    with pytest.raises(ota.OtaError, match="group pair"):
        search.sizing_of(values, TABLES)


def test_shortfall_lowers_the_branch_by_four_sigma(start):
    figures = ota.predict(start, *search.BRANCH_POINT, TABLES)["figures"]
    low = ota.predict(search.shortfall(start, figures), *search.BRANCH_POINT, TABLES)["figures"]
    drop = figures["branch_ua"] - low["branch_ua"]
    assert drop == pytest.approx(search.BRANCH_SIGMAS * figures["sigma_branch_ua"], rel=0.1)


def test_fault_needs_an_even_pair(start):
    groups = dict(start.groups)
    groups["pair"] = dataclasses.replace(groups["pair"], fingers=21)
    with pytest.raises(search.SearchError, match="21 fingers"):
        search.fault_figures(dataclasses.replace(start, groups=groups), TABLES)


def test_fault_figures_halve_the_pair(start):
    fault = search.fault_figures(start, TABLES)
    assert fault["fingers"] * 2 == start.groups["pair"].fingers
    point, value = fault["ugf_mhz"]
    assert value < ota.predict(start, *point, TABLES)["figures"]["ugf_mhz"]


def test_start_meets_every_margin(start):
    run, _ = search.runner(1)
    outcome = search.judge(start, TABLES, run)
    assert not outcome.error
    missed = {name: value for name, value in outcome.constraints.items() if value > 0}
    assert not missed


# ==============================================================================
# Study
# ==============================================================================

def test_same_seed_gives_the_same_file(tables):
    texts = []
    for _ in range(2):
        result = search.search(trials=SHORT_TRIALS, seed=3, tables_dir=TABLES)
        texts.append(search.render(result, 3, SHORT_TRIALS, "test"))
    assert texts[0] == texts[1]


def test_no_feasible_trial_names_the_nearest_constraint(tables, monkeypatch):
    margins = dict(search.MARGINS)
    margins["gain_db"] = ("min", 200.0)
    monkeypatch.setattr(search, "MARGINS", margins)
    with pytest.raises(search.SearchError) as error:
        search.search(trials=3, seed=1, tables_dir=TABLES)
    message = str(error.value)
    assert message.startswith("no trial of 3 met every constraint; the nearest to being met is gain_db")


def test_nearest_message_picks_least_miss_in_both_orders():
    near = search.Outcome(0.4, {"gain_db": 0.02, "ugf_mhz": 0.3}, {})
    far = search.Outcome(0.4, {"gain_db": 0.5, "ugf_mhz": 0.4}, {})
    for outcomes in ({0: ("a", near), 1: ("b", far)}, {0: ("a", far), 1: ("b", near)}):
        message = search.nearest_message(outcomes, 2)
        assert "nearest to being met is gain_db" in message
        number = next(number for number, (_, outcome) in outcomes.items() if outcome is near)
        assert f"in trial {number})" in message


def test_search_refuses_bad_counts(tables):
    with pytest.raises(search.SearchError, match="trial count"):
        search.search(trials=0, tables_dir=TABLES)
    with pytest.raises(search.SearchError, match="seed"):
        search.search(trials=1, seed="one", tables_dir=TABLES)


def test_search_refuses_a_missing_table_folder(tmp_path):
    with pytest.raises(gmid.GmidError, match="build it with kahsettle gmid"):
        search.search(trials=1, tables_dir=tmp_path)


def test_command_fails_without_tables(tmp_path):
    result = kahsettle("search", "--trials", "2", "--tables", str(tmp_path), "--out", str(tmp_path / "ota.toml"))
    assert result.returncode == 1
    assert result.stderr.startswith("kahsettle: ")
    assert not (tmp_path / "ota.toml").exists()


# ==============================================================================
# design/ota.toml
# ==============================================================================

def test_design_comes_from_the_search():
    data = tomllib.loads(DESIGN.read_text())
    assert data["source"]["made_by"] == "kahsettle search"
    assert data["source"]["command"].startswith("kahsettle search --seed ")
    assert "adjustments" not in data, "a hand change must say why under [adjustments]"


def test_design_holds_the_cmfb_replica_and_bootstraps():
    text = DESIGN.read_text()
    data = tomllib.loads(text)
    assert "replica_fingers" not in data["cmfb"]
    assert {key: data["cmfb"][key] for key in search.CMFB} == search.CMFB
    assert data["cmfb"]["replica_scale"] == search.REPLICA_SCALE
    assert list(data["replica"]) == list(ota.REPLICA_SHARES)
    assert text.count(search.CMFB_TEXT) == 1 and text.count(search.BOOTSTRAP_TEXT) == 1
    assert ota.replica_misfits(ota.read(DESIGN)) == []


def test_design_reads_as_a_sizing(tables):
    sizing = ota.read(DESIGN)
    data = tomllib.loads(DESIGN.read_text())
    rebuilt = search.sizing_of(data["variables"], TABLES)
    assert dataclasses.replace(rebuilt, source={}) == dataclasses.replace(sizing, source={})


class RebuildDiffers(AssertionError):
    pass


# The full search takes about two minutes on two cores; rebuilding the
# committed file with its own seed and trial count must change nothing. Only
# a differing file is the listed miss, so a search that fails still fails here.
@listed_miss("search-rebuild-host", raises=RebuildDiffers)
def test_rebuild_with_the_same_seed_changes_nothing(tables, tmp_path):
    data = tomllib.loads(DESIGN.read_text())["source"]
    out = tmp_path / "ota.toml"
    result = kahsettle("search", "--seed", str(data["seed"]), "--trials", str(data["trials"]),
                       "--out", str(out), "--tables", str(TABLES))
    assert result.returncode == 0, result.stderr
    rebuilt, committed = out.read_text().splitlines(), DESIGN.read_text().splitlines()
    if rebuilt != committed:
        changed = [f"{old!r} -> {new!r}" for old, new in zip(committed, rebuilt) if old != new]
        raise RebuildDiffers(f"{len(changed)} lines differ, first {changed[:3]}")
