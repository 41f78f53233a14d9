# ------------------------------------------------------------------------------
# test_netlist.py   schematic written from the tile map
# ------------------------------------------------------------------------------

import pytest

from kahsettle import netlist, tiles
from conftest import MAPS, SIZING


def written(name, tmp_path):
    tilemap = tiles.read(MAPS / name, SIZING)
    out = tmp_path / f"{tilemap.cell}.spice"
    netlist.write(tilemap, out)
    return tilemap, out


def test_mos_netlist_matches_map(tmp_path):
    tilemap, out = written("small.tiles", tmp_path)
    found = netlist.check(tilemap, out)
    assert found == {"A": (4, 6.0, pytest.approx(0.9)), "B": (4, 6.0, pytest.approx(0.9)),
                     "x": (4, 6.0, pytest.approx(0.9))}
    text = out.read_text()
    assert ".subckt small ga gb da db tail vss\n" in text
    # Junctions of one finger by hand: 0.29 um of diffusion beside a 1.5 um gate
    assert "XA_1_1 da ga tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58\n" in text


def test_mim_netlist_matches_map(tmp_path):
    tilemap, out = written("caps4.tiles", tmp_path)
    found = netlist.check(tilemap, out)
    assert found["A"] == (2, 8.0, pytest.approx(32.0))
    assert found["x"] == (12, 48.0, pytest.approx(192.0))
    assert "XA_2_1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n" in out.read_text()


@pytest.mark.parametrize("letter", ["A", "B"])
def test_one_unit_missing_fails(tmp_path, letter):
    tilemap, out = written("small.tiles", tmp_path)
    lines = out.read_text().splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.startswith(f"X{letter}_"))
    out.write_text("\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n")
    with pytest.raises(tiles.TileError, match=f"letter {letter} has 3 units of total width 4.5 um, "
                                              f"the map gives 4 of 6 um"):
        netlist.check(tilemap, out)


def test_wrong_size_fails(tmp_path):
    tilemap, out = written("small.tiles", tmp_path)
    out.write_text(out.read_text().replace("XB_0_1 db gb tail vss sky130_fd_pr__nfet_01v8 w=1.5",
                                           "XB_0_1 db gb tail vss sky130_fd_pr__nfet_01v8 w=0.75"))
    with pytest.raises(tiles.TileError, match="letter B has 4 units of total width 5.25 um"):
        netlist.check(tilemap, out)


def test_garbled_or_missing_netlist_fails(tmp_path):
    tilemap, out = written("small.tiles", tmp_path)
    out.write_text(out.read_text().replace("w=1.5 l=0.15", "w=wide l=0.15", 1))
    with pytest.raises(tiles.TileError, match="unreadable device line"):
        netlist.check(tilemap, out)
    with pytest.raises(tiles.TileError, match="netlist is missing"):
        netlist.check(tilemap, tmp_path / "none.spice")
    out.write_text("* empty\n")
    with pytest.raises(tiles.TileError, match="no device line"):
        netlist.check(tilemap, out)


def test_writer_dropping_a_unit_keeps_output(tmp_path, monkeypatch):
    tilemap, out = written("small.tiles", tmp_path)
    before = out.read_text()
    honest = netlist.lines

    def dropping(tilemap):
        kept = list(honest(tilemap))
        return kept[:6] + kept[7:]

    monkeypatch.setattr(netlist, "lines", dropping)
    with pytest.raises(tiles.TileError, match="has 3 units"):
        netlist.write(tilemap, out)
    assert out.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["small.spice"]


def test_failed_write_keeps_output(tmp_path, monkeypatch):
    tilemap, out = written("small.tiles", tmp_path)
    before = out.read_text()

    def broken(_tilemap):
        yield "* first line"
        raise OSError("disk full")

    monkeypatch.setattr(netlist, "lines", broken)
    with pytest.raises(OSError):
        netlist.write(tilemap, out)
    assert out.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["small.spice"]


def test_lvt_switch_netlist_matches_map(tmp_path):
    tilemap, out = written("lvt_switches.tiles", tmp_path)
    assert netlist.check(tilemap, out)["A"] == (2, 8.0, pytest.approx(2.8))
    text = out.read_text()
    assert ".subckt switches sa sb top vss\n" in text
    assert "XA_1_1 top sa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58\n" in text
