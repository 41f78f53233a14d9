# ------------------------------------------------------------------------------
# test_netlist.py   schematic written from the tile map
# ------------------------------------------------------------------------------

import re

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

    # one line per letter, the junctions of one finger by hand (0.29 um of
    # diffusion beside a 1.5 um gate)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("X")] == ["Xx_dummy", "XB", "XA"]
    assert ("XA da ga tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 "
            "m=4 mult=4\n") in text


def test_mim_netlist_matches_map(tmp_path):
    tilemap, out = written("caps4.tiles", tmp_path)
    found = netlist.check(tilemap, out)
    assert found["A"] == (2, 8.0, pytest.approx(32.0))
    assert found["x"] == (12, 48.0, pytest.approx(192.0))

    # capacitor units stay one line each
    text = out.read_text()
    assert "XA_2_1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n" in text
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 16
    assert "m=" not in text


def letter_line(out, letter):
    lines = out.read_text().splitlines()
    return next(index for index, line in enumerate(lines) if line.startswith(f"X{letter} ")), lines


@pytest.mark.parametrize("letter", ["A", "B"])
@pytest.mark.parametrize("count", [3, 5])
def test_one_unit_missing_or_extra_fails(tmp_path, letter, count):
    tilemap, out = written("small.tiles", tmp_path)
    index, lines = letter_line(out, letter)
    assert lines[index].endswith(" m=4 mult=4")
    lines[index] = lines[index].replace(" m=4 mult=4", f" m={count} mult={count}")
    out.write_text("\n".join(lines) + "\n")
    with pytest.raises(tiles.TileError, match=f"letter {letter} has {count} units of total width "
                                              f"{1.5 * count:g} um and area {0.225 * count:g} um2, "
                                              f"the map gives 4 of 6 um and 0.9 um2"):
        netlist.check(tilemap, out)


@pytest.mark.parametrize("letter", ["A", "B"])
def test_letter_line_missing_fails(tmp_path, letter):
    tilemap, out = written("small.tiles", tmp_path)
    index, lines = letter_line(out, letter)
    out.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(tiles.TileError, match=f"letter {letter} has 0 units of total width 0 um and area "
                                              f"0 um2, the map gives 4 of 6 um and 0.9 um2"):
        netlist.check(tilemap, out)


# A wrong length keeps the width, so only the area total tells it apart
@pytest.mark.parametrize("old, new, message", [
    ("w=1.5 l=0.15", "w=0.75 l=0.15", "letter B has 4 units of total width 3 um and area 0.45 um2, the map gives 4 of 6 um"),
    ("w=1.5 l=0.15", "w=1.5 l=0.3", "letter B has 4 units of total width 6 um and area 1.8 um2, the map gives 4 of 6 um and 0.9 um2"),
])
def test_wrong_size_fails(tmp_path, old, new, message):
    tilemap, out = written("small.tiles", tmp_path)
    index, lines = letter_line(out, "B")
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    out.write_text("\n".join(lines) + "\n")
    with pytest.raises(tiles.TileError, match=message):
        netlist.check(tilemap, out)


# m and mult are read as one count and must agree, in both orders
@pytest.mark.parametrize("multiplier", ["m=4", "mult=4", "m=4 mult=3", "m=3 mult=4", "m=0 mult=0",
                                        "m=four mult=four"])
def test_unequal_or_partial_multiplier_fails(tmp_path, multiplier):
    tilemap, out = written("small.tiles", tmp_path)
    index, lines = letter_line(out, "A")
    assert lines[index].endswith(" m=4 mult=4")
    lines[index] = lines[index].replace("m=4 mult=4", multiplier)
    out.write_text("\n".join(lines) + "\n")
    with pytest.raises(tiles.TileError, match=re.escape(f"{out}:{index + 1}: unreadable device line")):
        netlist.check(tilemap, out)


def test_garbled_or_missing_netlist_fails(tmp_path):
    tilemap, out = written("small.tiles", tmp_path)
    out.write_text(out.read_text().replace("w=1.5 l=0.15", "w=wide l=0.15", 1))
    with pytest.raises(tiles.TileError, match="unreadable device line"):
        netlist.check(tilemap, out)
    out.write_text(out.read_text().replace("w=wide l=0.15", "l=0.15", 1))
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
        return [line.replace(" m=4 mult=4", " m=3 mult=3") if line.startswith("XB ") else line
                for line in honest(tilemap)]

    monkeypatch.setattr(netlist, "lines", dropping)
    with pytest.raises(tiles.TileError, match="letter B has 3 units"):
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
    assert ".subckt swarray sa sb top vss\n" in text
    assert ("XA top sa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
            "m=2 mult=2\n") in text
