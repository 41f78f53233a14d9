# ------------------------------------------------------------------------------
# test_place.py   leaves, placer and router
# ------------------------------------------------------------------------------

import gdstk
import pytest

from kahsettle import place, tiles
from conftest import MAPS, SIZING, kahsettle


def read(name, sizing=SIZING):
    return tiles.read(MAPS / name, sizing)


def labels(path):
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert len(top) == 1
    return {label.text: (label.layer, label.texttype) for label in top[0].labels}


# ==============================================================================
# Arrays
# ==============================================================================

def test_mos_array_labels_every_port(leaf_dir, tmp_path):
    out = tmp_path / "small.gds"
    area = place.build(read("small.tiles"), leaf_dir, out)
    assert area > 0
    assert labels(out) == {net: (70, 5) for net in ("ga", "gb", "da", "db", "tail", "vss")}


def test_mim_array_labels_every_port(leaf_dir, tmp_path):
    out = tmp_path / "caps4.gds"
    place.build(read("caps4.tiles"), leaf_dir, out)
    assert labels(out) == {net: (71, 5) for net in ("a_top", "a_bot", "b_top", "b_bot", "vss")}


def gate_buses(path):
    """Nets of the gate buses of the lowest row, from the pads down, named by their trunks.

    The lowest bus of all is the tie of the guard ring, so it is skipped.
    """
    top = gdstk.read_gds(str(path)).top_level()[0]
    trunks = {round(label.origin[0], 3): label.text for label in top.labels}
    buses = []
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (69, 20) and x1 - x0 > 5 * (y1 - y0):
            buses.append(((y0 + y1) / 2, trunks.get(round(x0 + 0.25, 3))))
    lowest_row = sorted(buses)[1:4]
    return [net for _, net in sorted(lowest_row, reverse=True)]


def test_bus_order_follows_the_map(leaf_dir, tmp_path):
    plain = tmp_path / "plain.gds"
    shielded = tmp_path / "shielded.gds"
    place.build(read("small.tiles"), leaf_dir, plain)
    place.build(read("ordered.tiles"), leaf_dir, shielded)
    assert gate_buses(plain) == ["ga", "gb", "vss"]
    assert gate_buses(shielded) == ["ga", "vss", "gb"]


def test_pmos_array_shares_one_well(leaf_dir, tmp_path):
    out = tmp_path / "pmos.gds"
    place.build(read("pmos.tiles"), leaf_dir, out)
    top = gdstk.read_gds(str(out)).top_level()[0]
    wells = [p for p in top.polygons if (p.layer, p.datatype) == (64, 20)]
    assert len(wells) == 1
    (x0, y0), (x1, y1) = wells[0].bounding_box()
    corners = [reference.bounding_box() for reference in top.references]
    assert x0 <= min(c[0][0] for c in corners) + 1e-3 and y0 <= min(c[0][1] for c in corners) + 1e-3
    assert x1 >= max(c[1][0] for c in corners) - 1e-3 and y1 >= max(c[1][1] for c in corners) - 1e-3


def test_pmos_array_needs_ntap_ring(leaf_dir, tmp_path):
    with pytest.raises(tiles.TileError, match="a PMOS array needs an ntap ring as its first ring"):
        place.build(read("pmos_ptap.tiles"), leaf_dir, tmp_path / "pmos.gds")
    assert not (tmp_path / "pmos.gds").exists()


def test_uneven_channels_move_the_placed_centroid(leaf_dir, tmp_path):
    tilemap = read("uneven_rows.tiles")
    assert tiles.check_centroid(tilemap)
    with pytest.raises(tiles.TileError, match="row spacing moves devices off the centroid of device A: "
                                              "B by \\(\\+0.000, \\+1.000\\) um, "
                                              "C by \\(\\+0.000, \\+1.000\\) um"):
        place.build(tilemap, leaf_dir, tmp_path / "uneven.gds")
    assert not (tmp_path / "uneven.gds").exists()


def test_finger_too_short_for_its_buses(leaf_dir, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("w_finger_um = 1.5", "w_finger_um = 1.0"))
    tilemap = read("small.tiles", sizing)
    tilemap_leaf = tmp_path / "leaf"
    tilemap_leaf.mkdir()
    result = kahsettle("--sizing", str(sizing), "leaves", str(MAPS / "small.tiles"), "--out", str(tilemap_leaf))
    assert result.returncode == 0, result.stderr
    with pytest.raises(tiles.TileError, match="needs 3 source and drain buses, the finger width holds 2"):
        place.build(tilemap, tilemap_leaf, tmp_path / "small.gds")


# ==============================================================================
# Failures keep the last good output
# ==============================================================================

def test_missing_leaf_fails_and_keeps_output(tmp_path):
    out = tmp_path / "small.gds"
    out.write_bytes(b"last good layout")
    empty = tmp_path / "leaf"
    empty.mkdir()
    with pytest.raises(tiles.TileError, match="leaf nfet_01v8_w1p50_l0p15 is missing"):
        place.build(read("small.tiles"), empty, out)
    assert out.read_bytes() == b"last good layout"
    assert [path.name for path in tmp_path.iterdir()] == ["small.gds", "leaf"] or \
        sorted(path.name for path in tmp_path.iterdir()) == ["leaf", "small.gds"]


def test_garbled_leaf_fails(tmp_path):
    leaf = tmp_path / "leaf"
    leaf.mkdir()
    (leaf / "nfet_01v8_w1p50_l0p15.gds").write_bytes(b"not a layout")
    with pytest.raises(tiles.TileError, match="unreadable GDS"):
        place.build(read("small.tiles"), leaf, tmp_path / "small.gds")
    assert not (tmp_path / "small.gds").exists()


def test_failed_magic_keeps_leaves(tmp_path):
    out = tmp_path / "leaf"
    out.mkdir()
    (out / "nfet_01v8_w1p50_l0p15.gds").write_bytes(b"last good leaf")
    result = kahsettle("--sizing", str(SIZING), "leaves", str(MAPS / "small.tiles"),
                       "--out", str(out), "--magic", "false")
    assert result.returncode == 1
    assert "magic drew no leaf" in result.stderr
    assert (out / "nfet_01v8_w1p50_l0p15.gds").read_bytes() == b"last good leaf"
    assert sorted(path.name for path in out.iterdir()) == ["magic.log", "nfet_01v8_w1p50_l0p15.gds"]


def test_missing_magic_fails(tmp_path):
    result = kahsettle("--sizing", str(SIZING), "leaves", str(MAPS / "small.tiles"),
                       "--out", str(tmp_path), "--magic", "no-such-magic")
    assert result.returncode == 1
    assert "no-such-magic is not installed" in result.stderr
