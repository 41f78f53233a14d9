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
    ("lvt_device.tiles", "is not one this project may use"),
    ("nokit.tiles", "kit nokit is not installed under PDK_ROOT"),
    ("order_unknown.tiles", "order names vdd, which is not a declared net"),
])
def test_garbled_map_fails_clearly(name, message):
    with pytest.raises(tiles.TileError, match=message):
        read(name)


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
    for name in ("pair", "caps"):
        tilemap = tiles.read(ROOT / "design" / f"{name}.tiles", ROOT / "design" / "ota.toml")
        offsets = tiles.check_centroid(tilemap)
        assert offsets and all(offset == (0, 0) for offset in offsets.values())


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
