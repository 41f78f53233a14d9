# ------------------------------------------------------------------------------
# __main__.py   command line of kahsettle
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import modulator, netlist, place, settling, tiles


def leaves(args):
    maps = [tiles.read(path, args.sizing) for path in args.maps]
    kits = {tilemap.kit for tilemap in maps}
    if len(kits) != 1:
        raise tiles.TileError(f"the tile maps name more than one kit: {', '.join(sorted(kits))}")
    kit = kits.pop()
    rcfile = tiles.kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"

    units = {}
    for tilemap in maps:
        for unit in tilemap.leaves():
            units[unit.leaf] = f"{unit.leaf} {unit.device} {unit.w:g} {unit.l:g}"
        for kind, _ in tilemap.rings:
            units[f"{kind}_tile"] = f"{kind}_tile {kind}"

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=".stage-") as stage:
        stage = Path(stage).resolve()
        (stage / "units.txt").write_text("\n".join(units[name] for name in sorted(units)) + "\n")
        environment = dict(os.environ, KAHSETTLE_UNITS=str(stage / "units.txt"),
                           KAHSETTLE_LEAF_DIR=str(stage))
        script = Path(args.script).resolve()
        try:
            result = subprocess.run([args.magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                    cwd=stage, env=environment, capture_output=True, text=True,
                                    timeout=600, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise tiles.TileError(f"{args.magic} is not installed") from None
        (out_dir / "magic.log").write_text(result.stdout + result.stderr)
        missing = [name for name in units if not (stage / f"{name}.gds").is_file()
                   or (stage / f"{name}.gds").stat().st_size < 200]
        if result.returncode or missing:
            raise tiles.TileError(f"magic drew no leaf for {', '.join(sorted(missing)) or 'some units'} "
                                  f"(exit {result.returncode}); see {out_dir / 'magic.log'}")
        for name in units:
            os.replace(stage / f"{name}.gds", out_dir / f"{name}.gds")
    for name in sorted(units):
        print(f"leaf {name}")


def gds(args):
    tilemap = tiles.read(args.map, args.sizing)
    area = place.build(tilemap, args.leaves, args.out)
    print(f"{tilemap.cell}: {args.out}, bounding box {area:.1f} um2")


def spice(args):
    tilemap = tiles.read(args.map, args.sizing)
    netlist.write(tilemap, args.out)
    print(f"{tilemap.cell}: {args.out}")


def check(args):
    for path in args.maps:
        tilemap = tiles.read(path, args.sizing)
        tiles.check_centroid(tilemap)
        print(f"{tilemap.cell}: common centroid holds for {', '.join(sorted(tiles.centroids(tilemap)))}")


def settling_study(args):
    rows = settling.study(veff=args.veff, full_scale=args.full_scale)
    settling.write_study(args.out, rows, args.veff, args.full_scale)
    print(settling.table(rows, args.veff, args.full_scale))
    print(f"wrote {Path(args.out) / 'gbnorm.csv'} and {Path(args.out) / 'gbnorm.png'}")


def modulator_study(args):
    start = time.perf_counter()
    result = modulator.study(samples=args.samples, osr=args.osr, amplitude_dbfs=args.amplitude,
                             pattern=args.pattern)
    written = modulator.write_study(args.out, result)
    print(f"{result['pattern']}, OSR {result['osr']}, {result['samples']} samples, "
          f"tone at bin {result['bin']}, {result['amplitude_dbfs']:g} dBFS")
    print()
    print(modulator.histogram_table(result))
    print()
    print(modulator.sweep_table(result))
    print()
    print(modulator.summary(result))
    print(f"ideal run and SNDR took {result['ideal_seconds']:.1f} s, the study {time.perf_counter() - start:.1f} s")
    print(f"wrote {', '.join(str(path) for path in written)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kahsettle")
    parser.add_argument("--sizing", default="design/ota.toml")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("leaves", help="draw the leaf units of tile maps in Magic")
    command.add_argument("maps", nargs="+")
    command.add_argument("--out", default="build/leaf")
    command.add_argument("--script", default="magic/leaf.tcl")
    command.add_argument("--magic", default=shutil.which("magic") or "magic")
    command.set_defaults(run=leaves)

    command = commands.add_parser("gds", help="place and route one tile map")
    command.add_argument("map")
    command.add_argument("--leaves", default="build/leaf")
    command.add_argument("--out", required=True)
    command.set_defaults(run=gds)

    command = commands.add_parser("spice", help="write the schematic of one tile map")
    command.add_argument("map")
    command.add_argument("--out", required=True)
    command.set_defaults(run=spice)

    command = commands.add_parser("check-maps", help="common-centroid check of tile maps")
    command.add_argument("maps", nargs="+")
    command.set_defaults(run=check)

    command = commands.add_parser("settling", help="required GB_norm against integrator input level")
    command.add_argument("--out", default="build/settling")
    command.add_argument("--veff", type=float, default=settling.STUDY_VEFF, help="V")
    command.add_argument("--full-scale", type=float, default=settling.FULL_SCALE, help="V per side")
    command.set_defaults(run=settling_study)

    command = commands.add_parser("modulator", help="behavioural cascade modulator, histograms and SNDR")
    command.add_argument("--out", default="build/modulator")
    command.add_argument("--samples", type=int, default=modulator.SAMPLES)
    command.add_argument("--osr", type=int, default=modulator.OSR)
    command.add_argument("--amplitude", type=float, default=modulator.AMPLITUDE, help="dBFS")
    command.add_argument("--pattern", default=modulator.PATTERN)
    command.set_defaults(run=modulator_study)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (tiles.TileError, settling.SettlingError, modulator.ModulatorError) as error:
        print(f"kahsettle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
