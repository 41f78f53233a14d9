# ------------------------------------------------------------------------------
# test_maps.py   tile maps generated from the sizing
# ------------------------------------------------------------------------------

import random
import re

import pytest

from kahsettle import maps, tiles
from conftest import ROOT, kahsettle

DESIGN = ROOT / "design"
OTA_SIZING = DESIGN / "ota.toml"

# The hand sizing keeps fixed counts, so its maps can be named tile by tile
HAND = ROOT / "tests" / "cases" / "ota" / "hand.toml"

# the hand-drawn pair before the generator
PAIR_16 = ["x A B B A A B B A A B B A A B B A x",
           "x B A A B B A A B B A A B B A A B x"]


def resized(tmp_path, changes):
    """design/ota.toml with new finger counts, as {group: fingers} with bias.NAME for nested groups."""
    text = OTA_SIZING.read_text()
    for name, fingers in changes.items():
        if "." in name:
            table, key = name.split(".")
            pattern = rf"(\[{table}\][^\[]*?\n{key}\s*=\s*\{{[^}}]*fingers\s*=\s*)\d+"
        else:
            pattern = rf"(\[{name}\]\n(?:[^\[\n]*\n)*?fingers\s*=\s*)\d+"
        text, count = re.subn(pattern, rf"\g<1>{fingers}", text, count=1)
        assert count == 1, name
    path = tmp_path / "ota.toml"
    path.write_text(text)
    return path


def generated(sizing, out_dir):
    paths = maps.write(sizing, out_dir)
    return {path.stem: tiles.read(path, sizing) for path in paths}


def fingers(sizing, size):
    return tiles.size_group(tiles.read_sizing(sizing), size)["fingers"]


# finger counts as the sizing states them, from the size group or the count key
def stated(sizing, cell):
    array = next(array for array in maps.ARRAYS if array.cell == cell)
    table = tiles.read_sizing(sizing)
    result = {}
    for letter, (group, nets) in zip("ABCDEFGHIJKLMNOP", ((group, nets) for group in array.groups
                                                          for nets in group.sides)):
        key = group.count or f"{group.size}.fingers"
        result[letter] = maps.finger_count(table, key)
    return result


def check_array(tilemap, sizing):
    counts = tilemap.counts()
    wanted = stated(sizing, tilemap.cell)
    for letter, unit in tilemap.legend.items():
        if not unit.dummy:
            assert counts[letter] == wanted[letter], (tilemap.cell, letter)
    offsets = tiles.check_centroid(tilemap)
    assert set(offsets) == set(tilemap.held)
    assert all(offset == (0, 0) for offset in offsets.values())
    for row in tilemap.rows:
        assert tilemap.legend[row[0]].dummy and tilemap.legend[row[-1]].dummy
        assert len({tilemap.legend[letter].leaf for letter in row}) == 1


# ==============================================================================
# Design sizing
# ==============================================================================

def test_committed_maps_follow_the_sizing():
    sizing = tiles.read_sizing(OTA_SIZING)
    for array in maps.ARRAYS:
        path = DESIGN / f"{array.cell}.tiles"
        assert path.read_text() == maps.text(array, sizing), \
            f"{path} differs from design/ota.toml; run kahsettle maps and commit the maps"


def test_design_maps_count_and_centre(tmp_path):
    arrays = generated(OTA_SIZING, tmp_path)
    assert sorted(arrays) == sorted(maps.NAMES)
    for tilemap in arrays.values():
        check_array(tilemap, OTA_SIZING)
    assert [" ".join(row) for row in generated(HAND, tmp_path / "hand")["pair"].rows] == PAIR_16

    # The two sides of every matched group sit on the centroid. A group of
    # one finger per side cannot, so its two sides mirror each other instead.
    for name, letters in [("pair", "AB"), ("pstack", "ABCD"), ("nstack", "ABCD"), ("swarray", "ABCDEFGH"),
                          ("tailstack", "AB")]:
        tilemap = arrays[name]
        single = {letter for letter in letters if stated(OTA_SIZING, name)[letter] == 1}
        assert set(letters) - single <= set(tilemap.held), name
        places = {letter: (row, column) for row, column, unit in tilemap.units() for letter in [unit.letter]}
        height, width = len(tilemap.rows), len(tilemap.rows[0])
        for first, second in zip(sorted(single)[::2], sorted(single)[1::2]):
            row, column = places[first]
            assert places[second] == (height - 1 - row, width - 1 - column), (name, first, second)


def test_arrays_hold_the_ota_groups(tmp_path):
    arrays = generated(OTA_SIZING, tmp_path)
    sizes = {name: sorted({unit.size for unit in tilemap.legend.values()}) for name, tilemap in arrays.items()}
    assert sizes["tailstack"] == ["replica.tail", "replica.tail_cascode", "tail", "tail_cascode"]
    assert sizes["pstack"] == ["pcascode", "psource", "replica.pcascode", "replica.psource"]
    assert sizes["nstack"] == ["ncascode", "replica.ncascode", "replica.sink", "sink"]
    assert sizes["nbias"] == ["bias.ncbias", "bias.pbias_sink", "bias.pcbias_sink", "bias.reference",
                              "bias.tcbias"]
    assert sizes["pbias"] == ["bias.ncbias_source", "bias.pbias", "bias.pcbias", "bias.tcbias_source"]
    assert sizes["swarray"] == [f"switches.s{index}" for index in range(1, 5)]
    assert arrays["pstack"].rings == [("ntap", "vdd")] and arrays["pbias"].rings == [("ntap", "vdd")]
    assert arrays["pair"].rings == [("ptap", "vss"), ("ntap", "vdd")]
    assert arrays["pair"].order == ["gp", "vss", "gn", "dp", "tail", "dn", "vdd"]
    assert {unit.device for unit in arrays["pstack"].legend.values()} == {"sky130_fd_pr__pfet_01v8"}
    assert len(arrays["nstack"].leaves()) == 2


# ==============================================================================
# Changed sizing
# ==============================================================================

@pytest.mark.parametrize("per_side, width", [(20, 22), (12, 14)])
def test_pair_keeps_two_rows(tmp_path, per_side, width):
    sizing = resized(tmp_path, {"pair": per_side})
    tilemap = generated(sizing, tmp_path)["pair"]
    check_array(tilemap, sizing)
    assert len(tilemap.rows) == 2 and len(tilemap.rows[0]) == width
    assert tilemap.rows[0] == "x" + "ABBA" * (per_side // 4) + "x"
    assert tilemap.rows[1] == "x" + "BAAB" * (per_side // 4) + "x"


def test_odd_pair_takes_a_centre_row(tmp_path):
    sizing = resized(tmp_path, {"pair": 15})
    tilemap = generated(sizing, tmp_path)["pair"]
    check_array(tilemap, sizing)
    assert len(tilemap.rows) == 3 and tilemap.held == ["A", "B"]


def test_odd_bias_and_switch_fingers(tmp_path):
    sizing = resized(tmp_path, {"bias.reference": 3, "bias.pbias_sink": 5, "bias.ncbias": 3,
                                "bias.pbias": 5, "bias.tcbias_source": 8, "switches.s1": 3,
                                "switches.s3": 5, "ncascode": 13, "sink": 21, "psource": 81})
    arrays = generated(sizing, tmp_path)
    for tilemap in arrays.values():
        check_array(tilemap, sizing)

    # Odd counts of one size share the centre row, so the odd letters of a
    # second size are exempt, here the sinks beside the odd cascodes and the
    # long diodes of nbias. The replica units (E and F) of pstack and nstack
    # share the bands of the devices they copy.
    assert arrays["swarray"].held == list("ABCDEFGH")
    assert arrays["pstack"].held == list("ABCDEF")
    assert arrays["nstack"].held == ["A", "B", "E", "F"]
    assert arrays["nbias"].held == ["A", "B", "C"]
    assert arrays["pbias"].held == ["A", "C", "D"]


def test_single_finger_switch_is_exempt(tmp_path):
    sizing = resized(tmp_path, {"switches.s1": 1})
    tilemap = generated(sizing, tmp_path)["swarray"]
    check_array(tilemap, sizing)
    assert tilemap.held == list("CDEFGH")
    assert "centroid C D E F G H" in tilemap.path.read_text()
    offsets = tiles.centroids(tilemap)
    assert offsets["A"][0] + offsets["B"][0] == len(tilemap.rows[0]) - 1


def test_random_sizings_read_and_centre(tmp_path):
    generator = random.Random(7)
    choices = [2, 3, 4, 5, 6, 7, 8, 9, 12, 15, 16, 21, 34, 48]
    names = ["pair", "tail", "tail_cascode", "psource", "pcascode", "ncascode", "sink"]
    names += [f"bias.{name}" for name in ("reference", "pbias_sink", "pbias", "pcbias_sink", "pcbias",
                                          "ncbias_source", "ncbias", "tcbias_source", "tcbias")]
    names += [f"switches.s{index}" for index in range(1, 5)]
    for trial in range(12):
        folder = tmp_path / str(trial)
        folder.mkdir()
        sizing = resized(folder, {name: generator.choice(choices) for name in names})
        for tilemap in generated(sizing, folder).values():
            check_array(tilemap, sizing)


# ==============================================================================
# Refused sizings and the command
# ==============================================================================

@pytest.mark.parametrize("old, new, message", [
    ('[psource]\ndevice      = "pfet_01v8"', '[psource]\ndevice      = "nfet_01v8"',
     "\\[psource\\] in design/ota.toml states nfet_01v8, but the pstack array holds PMOS devices"),
    ('s4    = { device = "nfet_01v8"', 's4    = { device = "nfet_01v8_lvt"',
     "the swarray array would hold more than one device type"),
    ('s2    = { device = "nfet_01v8", ', 's2    = { ', "\\[switches.s2\\] in design/ota.toml gives no device"),
    ("[ncascode]", "[ncascodes]", "size group \\[ncascode\\] of the nstack array is not in design/ota.toml"),
    ("fingers     = 48", "fingers     = 4.5", "fingers must be a whole number of at least 1, got 4.5"),
    ("fingers     = 16", "fingers     = 1", "no device of the pair array can sit on the common centroid"),
    ("l_um        = 0.25", "l_um        = 0.255", "l_um = 0.255 is off the 0.01 um grid"),
])
def test_refused_sizing_fails_clearly(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    sizing = tmp_path / "ota.toml"
    sizing.write_text(text.replace(old, new, 1))
    with pytest.raises(tiles.TileError, match=message):
        maps.write(sizing, tmp_path / "design")
    assert not (tmp_path / "design").exists() or not any((tmp_path / "design").iterdir())


def test_lvt_switches_are_accepted(tmp_path):
    text = HAND.read_text()
    for name in ("s1", "s2", "s3", "s4"):
        text = text.replace(f'{name}    = {{ device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.15',
                            f'{name}    = {{ device = "nfet_01v8_lvt", w_finger_um = 4.0, l_um = 0.35')
    sizing = tmp_path / "ota.toml"
    sizing.write_text(text)
    tilemap = generated(sizing, tmp_path)["swarray"]
    assert [unit.leaf for unit in tilemap.leaves()] == ["nfet_01v8_lvt_w4p00_l0p35"]


# ==============================================================================
# CMFB gates, replica and bootstraps
# ==============================================================================

def test_cmfb_gates_are_lvt_transmission_gates(tmp_path):
    arrays = generated(OTA_SIZING, tmp_path)
    nmos, pmos = arrays["cmfbn"], arrays["cmfbp"]
    assert {unit.device for unit in nmos.legend.values()} == {"sky130_fd_pr__nfet_01v8_lvt"}
    assert {unit.device for unit in pmos.legend.values()} == {"sky130_fd_pr__pfet_01v8_lvt"}

    # each NMOS half has its PMOS half on the same nets with the complement gate
    complement = {"p1": "p1b", "p2": "p2b", "p2b": "p2"}
    for letter, unit in nmos.legend.items():
        if unit.dummy:
            continue
        partner = pmos.legend[letter]
        assert (unit.nets["d"], unit.nets["s"]) == (partner.nets["d"], partner.nets["s"])
        assert partner.nets["g"] == complement[unit.nets["g"]]
        assert (unit.nets["b"], partner.nets["b"]) == ("vss", "vdd")

    # the cmc dummies are half the size of the cmc-side gates and close as they open
    counts = nmos.counts()
    cmc_side = [letter for letter, unit in nmos.legend.items() if unit.nets["d"] == "cmc" and unit.nets["s"] != "cmc"]
    dummies = [letter for letter, unit in nmos.legend.items() if unit.nets["d"] == unit.nets["s"] == "cmc"]
    assert len(cmc_side) == len(dummies) == 2
    assert all(2 * counts[dummy] == counts[gate] for dummy, gate in zip(dummies, cmc_side))
    assert {nmos.legend[letter].nets["g"] for letter in dummies} == {"p2b"}


def test_replica_units_sit_in_the_arrays_they_copy(tmp_path):
    arrays = generated(OTA_SIZING, tmp_path)
    sizing = tiles.read_sizing(OTA_SIZING)
    scale = sizing["cmfb"]["replica_scale"]
    for cell, name, divisor in [("tailstack", "tail", 2 * scale), ("tailstack", "tail_cascode", 2 * scale),
                                ("pstack", "psource", scale), ("pstack", "pcascode", scale),
                                ("nstack", "ncascode", scale), ("nstack", "sink", scale)]:
        tilemap = arrays[cell]
        counts = tilemap.counts()
        letter = next(letter for letter, unit in tilemap.legend.items() if unit.size == f"replica.{name}")
        assert counts[letter] * divisor == sizing[name]["fingers"], name
    sink = next(unit for unit in arrays["nstack"].legend.values() if unit.size == "replica.sink")
    assert sink.nets["g"] == "cmref" and sink.nets["d"] == "lowr"


def test_bootstrap_maps_take_their_counts(tmp_path):
    arrays = generated(OTA_SIZING, tmp_path)
    sizing = tiles.read_sizing(OTA_SIZING)
    for number in "1234":
        counts = {**arrays[f"boot{number}n"].counts(), **{}}
        nmos = arrays[f"boot{number}n"]
        capacitor = next(letter for letter, unit in nmos.legend.items() if unit.size == "bootstrap.cap")
        assert counts[capacitor] == sizing["bootstrap"][f"s{number}"]["cap"]
        pmos = arrays[f"boot{number}p"]
        assert pmos.rings == [("ntap", "top")]
        assert all(unit.nets["b"] == "top" for unit in pmos.legend.values())

    # the gate discharge device is driven from x, never from vdd
    discharge = [unit for unit in arrays["boot2n"].legend.values() if unit.nets["d"] == "gate"]
    assert [unit.nets["g"] for unit in discharge] == ["x"]


def test_missing_bootstrap_count_fails(tmp_path):
    text = OTA_SIZING.read_text()
    line = next(line for line in text.splitlines() if line.startswith("s2   = { cap"))
    assert ", mi = " in line
    sizing = tmp_path / "ota.toml"
    sizing.write_text(text.replace(line, re.sub(r", mi = \d+", "", line), 1))
    with pytest.raises(tiles.TileError, match="bootstrap.s2.mi in design/ota.toml: fingers must be a whole number"):
        maps.write(sizing, tmp_path / "design")


def test_maps_command_writes_and_keeps_maps_on_failure(tmp_path):
    out = tmp_path / "design"
    result = kahsettle("--sizing", str(HAND), "maps", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.tiles" for name in maps.NAMES)
    assert "pair: " in result.stdout and "2 rows of 18 tiles" in result.stdout
    before = {path.name: path.read_text() for path in out.iterdir()}

    garbled = tmp_path / "ota.toml"
    garbled.write_text(HAND.read_text().replace("[sink]", "[sinks]"))
    result = kahsettle("--sizing", str(garbled), "maps", "--out", str(out))
    assert result.returncode == 1
    assert "size group [sink] of the nstack array is not in design/ota.toml" in result.stderr
    assert {path.name: path.read_text() for path in out.iterdir()} == before

    result = kahsettle("--sizing", str(OTA_SIZING), "maps", "nosuch", "--out", str(out))
    assert result.returncode == 1 and "no generated array is called nosuch" in result.stderr

    result = kahsettle("--sizing", str(tmp_path / "none.toml"), "maps", "--out", str(out))
    assert result.returncode == 1 and "sizing file is missing" in result.stderr
