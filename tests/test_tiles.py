# ------------------------------------------------------------------------------
# test_tiles.py   tile map reader and common-centroid check
# ------------------------------------------------------------------------------

from fractions import Fraction

import pytest

from kahsettle import tiles
from conftest import MAPS, ROOT, SIZING, kahsettle


def read(name):
    return tiles.read(MAPS / name, SIZING)


# ==============================================================================
# Reader
# ==============================================================================

def test_small_map_reads():
    tilemap = read("small.tiles")
    assert tilemap.counts() == {"A": 4, "B": 4, "x": 4}
    assert [unit.leaf for unit in tilemap.leaves()] == ["nfet_01v8_w1p50_l0p15"]
    assert tilemap.legend["x"].dummy and not tilemap.legend["A"].dummy


@pytest.mark.parametrize("name, message", [
    ("unknown_letter.tiles", "letter 'Q' is not in the legend"),
    ("ragged_row.tiles", "row has 5 tiles, the first row has 6"),
    ("missing_net.tiles", "net tail is missing from the ports and nets lines"),
    ("missing_terminal.tiles", "gives no net for terminal b"),
    ("lvt_device.tiles", "nfet_01v8_lvt is not one this project may use in cell small"),
    ("g5v0_device.tiles", "device sky130_fd_pr__nfet_g5v0d10v5 is not one this project may use$"),
    ("nokit.tiles", "kit nokit is not installed under PDK_ROOT"),
    ("order_unknown.tiles", "order names vdd, which is not a declared net"),
])
def test_garbled_map_fails_clearly(name, message):
    with pytest.raises(tiles.TileError, match=message):
        read(name)


@pytest.mark.parametrize("cell", ["swarray", "cmfbn", "cmfbp"])
def test_lvt_device_reads_in_switch_and_cmfb_arrays(tmp_path, cell):
    path = tmp_path / "lvt.tiles"
    path.write_text((MAPS / "lvt_switches.tiles").read_text().replace("cell   swarray", f"cell   {cell}"))
    tilemap = tiles.read(path, SIZING)
    assert tilemap.counts() == {"A": 2, "B": 2, "x": 4}
    assert [unit.leaf for unit in tilemap.leaves()] == ["nfet_01v8_lvt_w4p00_l0p35"]


# the composites switches and cmfb hold the arrays, never an LVT map of their own
@pytest.mark.parametrize("cell", ["ota", "switches", "cmfb", "boot1n", "boot1p"])
def test_lvt_device_refused_in_other_cells(tmp_path, cell):
    path = tmp_path / "lvt.tiles"
    path.write_text((MAPS / "lvt_switches.tiles").read_text().replace("cell   swarray", f"cell   {cell}"))
    with pytest.raises(tiles.TileError, match=f"nfet_01v8_lvt is not one this project may use in cell {cell} "):
        tiles.read(path, SIZING)


def test_nested_size_group_reads(tmp_path):
    tilemap = read("nested_size.tiles")
    assert tilemap.counts() == {"A": 4, "B": 4, "x": 4}
    assert tilemap.legend["A"].size == "nested.unit" and tilemap.legend["A"].w == 1.5
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("fingers = 4 }", "fingers = 3 }"))
    with pytest.raises(tiles.TileError, match="letter A has 4 units, \\[nested.unit\\] in design/ota.toml states 3"):
        tiles.read(MAPS / "nested_size.tiles", sizing)
    sizing.write_text(SIZING.read_text().replace("[nested]", "[other]"))
    with pytest.raises(tiles.TileError, match="size group \\[nested.unit\\] is not in design/ota.toml"):
        tiles.read(MAPS / "nested_size.tiles", sizing)


def test_device_must_match_its_size_group(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace('unit = { device = "nfet_01v8"', 'unit = { device = "pfet_01v8"'))
    with pytest.raises(tiles.TileError, match="letter A is sky130_fd_pr__nfet_01v8, "
                                              "\\[nested.unit\\] in design/ota.toml states pfet_01v8"):
        tiles.read(MAPS / "nested_size.tiles", sizing)


def test_missing_map_and_sizing_fail(tmp_path):
    with pytest.raises(tiles.TileError, match="tile map is missing"):
        tiles.read(tmp_path / "none.tiles", SIZING)
    with pytest.raises(tiles.TileError, match="sizing file is missing"):
        tiles.read(MAPS / "small.tiles", tmp_path / "none.toml")


def test_garbled_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[unit]\nw_finger_um = 0\nl_um = 0.15\n")
    with pytest.raises(tiles.TileError, match="w_finger_um must be a positive number"):
        tiles.read(MAPS / "small.tiles", sizing)
    sizing.write_text("[unit]\nw_finger_um = 1.505\nl_um = 0.15\n")
    with pytest.raises(tiles.TileError, match="w_finger_um = 1.505 is off the 0.01 um grid"):
        tiles.read(MAPS / "small.tiles", sizing)
    sizing.write_text("[unit\n")
    with pytest.raises(tiles.TileError, match="not valid TOML"):
        tiles.read(MAPS / "small.tiles", sizing)


def test_unit_count_must_match_sizing(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("fingers     = 4", "fingers     = 5"))
    with pytest.raises(tiles.TileError, match="letter A has 4 units, \\[unit\\] in design/ota.toml states 5"):
        tiles.read(MAPS / "small.tiles", sizing)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tiles.TileError, match="PDK_ROOT is not set"):
        read("small.tiles")


def test_garbled_map_writes_nothing(tmp_path):
    out = tmp_path / "build" / "gds" / "small.gds"
    result = kahsettle("--sizing", str(SIZING), "gds", str(MAPS / "ragged_row.tiles"), "--out", str(out))
    assert result.returncode == 1
    assert "row has 5 tiles" in result.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir())


# ==============================================================================
# Common centroid
# ==============================================================================

def test_centroid_holds_for_design_maps():
    names = sorted(path.stem for path in (ROOT / "design").glob("*.tiles"))
    boots = {f"boot{number}{polarity}" for number in "1234" for polarity in "np"}
    assert {"pair", "caps", "cmfbcap", "tailstack", "pstack", "nstack", "nbias", "pbias", "swarray", "cmfbn",
            "cmfbp"} | boots <= set(names)
    for name in names:
        tilemap = tiles.read(ROOT / "design" / f"{name}.tiles", ROOT / "design" / "ota.toml")
        offsets = tiles.check_centroid(tilemap)
        assert offsets and all(offset == (0, 0) for offset in offsets.values())
        assert sorted(offsets) == sorted(tilemap.held)


def test_centroid_key_names_the_held_letters(tmp_path):
    tilemap = read("centroid_a.tiles")
    assert tilemap.held == ["A"]
    assert tiles.check_centroid(tilemap) == {"A": (0, 0)}
    assert tiles.centroids(tilemap)["C"] == (2, 1)

    # the same map without the key holds C as well
    path = tmp_path / "all.tiles"
    path.write_text((MAPS / "centroid_a.tiles").read_text().replace("centroid A\n", ""))
    with pytest.raises(tiles.TileError, match="device C is off the common centroid by \\(\\+0.000, \\+0.500\\)"):
        tiles.check_centroid(tiles.read(path, SIZING))


@pytest.mark.parametrize("line, message", [
    ("centroid A Q", "centroid names 'Q', which is not in the legend"),
    ("centroid A x", "centroid names x, which is a dummy"),
    ("centroid A A", "centroid names a letter twice"),
    ("centroid", "centroid names no letter"),
])
def test_garbled_centroid_key_fails(tmp_path, line, message):
    path = tmp_path / "centroid.tiles"
    path.write_text((MAPS / "centroid_a.tiles").read_text().replace("centroid A\n", line + "\n"))
    with pytest.raises(tiles.TileError, match=message):
        tiles.read(path, SIZING)


def test_centroid_from_map():
    offsets = tiles.centroid_offsets(read("a_moved.tiles"))
    assert offsets["A"] == (Fraction(-1, 4), 0)
    assert offsets["B"] == (0, 0)


@pytest.mark.parametrize("name, device", [
    ("a_moved.tiles", "A"),
    ("a_moved_right.tiles", "A"),
    ("b_moved.tiles", "B"),
])
def test_one_unit_moved_fails(name, device):
    with pytest.raises(tiles.TileError, match=f"device {device} is off the common centroid by"):
        tiles.check_centroid(read(name))


@pytest.mark.parametrize("name, device, offset", [
    ("worst_b.tiles", "B", "\\+1.000"),
    ("worst_a.tiles", "A", "\\+1.000"),
])
def test_worst_device_is_named_in_both_orders(name, device, offset):
    with pytest.raises(tiles.TileError, match=f"device {device} is off the common centroid by \\({offset}"):
        tiles.check_centroid(read(name))
