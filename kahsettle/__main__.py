# ------------------------------------------------------------------------------
# __main__.py   command line of kahsettle
# ------------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy

from . import (assemble, bootstrap, gmid, maps, modulator, netlist, ota, place, search, settling,
               switch_tables, tiles)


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
    if Path(args.map).suffix == ".floor":
        floor = assemble.read(args.map, args.sizing)
        assemble.write(floor, args.out)
        print(f"{floor.cell}: {args.out}, {len(assemble.below(floor)) + 1} subcircuits")
        return
    tilemap = tiles.read(args.map, args.sizing)
    netlist.write(tilemap, args.out)
    print(f"{tilemap.cell}: {args.out}")


def check(args):
    for path in args.maps:
        tilemap = tiles.read(path, args.sizing)
        held = sorted(tiles.check_centroid(tilemap))
        exempt = sorted(set(tiles.centroids(tilemap)) - set(held))
        print(f"{tilemap.cell}: common centroid holds for {', '.join(held)}"
              + (f" ({', '.join(exempt)} exempt)" if exempt else ""))


def write_maps(args):
    for path in maps.write(args.sizing, args.out, args.arrays or maps.NAMES):
        tilemap = tiles.read(path, args.sizing)
        print(f"{tilemap.cell}: {path}, {len(tilemap.rows)} rows of {len(tilemap.rows[0])} tiles")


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


def build_tables(out_dir, kit_name, jobs=None):
    workers = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if not isinstance(workers, int) or workers < 1:
        raise gmid.GmidError(f"--jobs must be a whole number of at least 1, got {workers!r}")

    # Every model is looked up first, so a wrong kit or device costs no ngspice start.
    # Device tables are queued ahead of the shorter switch decks.
    tasks = gmid.table_jobs(out_dir, kit_name) + switch_tables.table_jobs(out_dir, kit_name)
    gmid.ngspice_version()

    written = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(task) for task in tasks]
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                written.append(future.result())
                print(f"table {future.result()}")
    return written


def plot_tables(tables_dir, out_dir, kit_name):
    devices = gmid.plot_tables(tables_dir, kit_name)
    switches = switch_tables.load_set(tables_dir, kit_name)
    return [*gmid.plot(devices, out_dir), switch_tables.plot(switches, Path(out_dir) / "switch_resistance.png")]


def gmid_tables(args):
    single = (args.device, args.corner, args.w)
    if args.plot:
        if any(value is not None for value in single):
            raise gmid.GmidError("--plot draws the whole set and takes no --device, --corner or --w")
        for path in plot_tables(args.tables, args.out or "docs/figures/gmid", args.kit):
            print(f"figure {path}")
        return

    out_dir = args.out or "build/gmid"
    if any(value is not None for value in single) and None in single:
        raise gmid.GmidError("give --device, --corner and --w together, or none of them for the whole set")
    wall, cpu = time.perf_counter(), gmid.cpu_seconds()
    if args.device is None:
        count = len(build_tables(out_dir, args.kit, args.jobs))
    else:
        print(f"table {gmid.build(args.device, args.corner, args.w, out_dir, args.kit)}")
        count = 1
    print(f"{count} table{'s' if count > 1 else ''} in {time.perf_counter() - wall:.1f} s wall, "
          f"{gmid.cpu_seconds() - cpu:.1f} s CPU")


def lookup(args):
    result = gmid.lookup(args.tables, args.device, args.corner, args.w, args.l, args.vds, args.vsb,
                         vgs=args.vgs, gm_id=args.gm_id, kit=args.kit)
    rows = [("id_ua", result["id"] * 1e6), ("gm_us", result["gm"] * 1e6), ("gds_us", result["gds"] * 1e6),
            ("cgg_ff", result["cgg"] * 1e15), ("vth_mv", result["vth"] * 1e3)]
    if args.gm_id is not None:
        rows = [("vgs_mv", result["vgs"] * 1e3), *rows,
                ("id_per_um_ua", result["id_per_um"] * 1e6), ("gain", result["gain"]),
                ("ft_ghz", result["ft"] / 1e9), ("cgg_total_ff", result["cgg_total"] * 1e15),
                ("cgg_per_um_ff", result["cgg_per_um"] * 1e15)]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}} = {value:.6g}")


def gmid_compare(args):
    if args.points < 1:
        raise gmid.GmidError(f"--points must be at least 1, got {args.points}")
    points = gmid.compare_points(args.points, args.seed)
    corners = args.corners or list(gmid.CORNERS)
    for name in corners:
        gmid.corner(name)
    workers = len(os.sched_getaffinity(0)) if args.jobs is None else args.jobs
    if workers < 1:
        raise gmid.GmidError(f"--jobs must be at least 1, got {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = [row for part in pool.map(lambda name: gmid.compare(args.tables, name, points,
                                                                   Path(args.out) / name, args.kit), corners)
                for row in part]

    # Error in percent, per corner and device, then by drain voltage
    quantities = gmid.COMPARED
    groups = [(name, part, lambda row, name=name: row["corner"] == name)
              for name in corners for part, _ in gmid.TABLE_SET]
    groups += [(band, part, test) for band, test in (("all", lambda row: True),
                                                     ("VDS<0.1", lambda row: row["vds"] < 0.1),
                                                     ("VDS>=0.1", lambda row: row["vds"] >= 0.1))
               for part, _ in gmid.TABLE_SET]
    print(f"{'points':<9} {'device':<10} {'count':>5}  " + "  ".join(f"{q + ' max':>8}" for q in quantities)
          + "  " + "  ".join(f"{q + ' rms':>8}" for q in quantities))
    for label, part, test in groups:
        chosen = [row for row in rows if row["device"] == part and test(row)]
        if not chosen:
            continue
        errors = {q: numpy.abs([row[q] for row in chosen]) * 100 for q in quantities}
        print(f"{label:<9} {part:<10} {len(chosen):>5}  "
              + "  ".join(f"{errors[q].max():>8.3f}" for q in quantities) + "  "
              + "  ".join(f"{math.sqrt(numpy.mean(errors[q] ** 2)):>8.3f}" for q in quantities))
    for quantity in quantities:
        worst = max(rows, key=lambda row: abs(row[quantity]))
        print(f"largest {quantity} error {100 * worst[quantity]:+.3f} % at {worst['device']} {worst['corner']} "
              f"L = {worst['l']:g} um, VGS = {worst['vgs']:g} V, VDS = {worst['vds']:g} V, VSB = {worst['vsb']:g} V")

def ota_figures(args):
    sizing = ota.read(args.sizing_file)
    result = ota.predict(sizing, args.corner, args.vdd, args.tables, args.kit)
    print(f"{args.sizing_file} at {args.corner}, {args.vdd:g} V")
    print(ota.report(result))
    outside = ota.unsaturated(result)
    if outside:
        print(f"out of saturation at {args.corner}, {args.vdd:g} V: {', '.join(outside)}")


def sizing_search(args):
    jobs = min(len(os.sched_getaffinity(0)), len(search.POINTS)) if args.jobs is None else args.jobs
    if jobs < 1:
        raise search.SearchError(f"--jobs must be at least 1, got {jobs}")
    wall, cpu = time.perf_counter(), gmid.cpu_seconds()
    result = search.search(trials=args.trials, seed=args.seed, tables_dir=args.tables, jobs=jobs)
    command = f"kahsettle search --seed {args.seed} --trials {args.trials}"
    search.write(result, args.out, args.seed, args.trials, command)
    figures = result.outcome.figures
    print(f"trial {result.trial} of {args.trials} ({result.feasible} met every margin): "
          f"idd {result.outcome.idd_ma:.4f} mA at the worst point")
    for name, (sense, bound) in search.MARGINS.items():
        point, value = search.worst({key: values for key, values in figures.items()
                                     if not key[2] and name in values}, name, sense)
        print(f"  {name:<13s} {value:10.4g}  {sense} {bound:g}  at {search.point_name(*point[:2])}")
    print(f"wrote {args.out} in {time.perf_counter() - wall:.1f} s wall, {gmid.cpu_seconds() - cpu:.1f} s CPU "
          f"with {jobs} job{'s' if jobs > 1 else ''}")


def bootstrap_bench(args):
    wall = time.perf_counter()
    results = bootstrap.run(bootstrap.CORNERS, args.netlist, args.bench, args.out, args.kit, args.jobs)
    picked, report = bootstrap.write(results, args.netlist, args.include, args.out)
    for switch, (ratio, name) in picked.items():
        print(f"boost_{switch} = {bootstrap.floor4(ratio):.4f}  (least at {name})")
    print(f"wrote {args.include} and {report} in {time.perf_counter() - wall:.1f} s wall")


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

    command = commands.add_parser("spice", help="write the schematic of a tile map or a floor plan")
    command.add_argument("map", help="design/CELL.tiles or design/CELL.floor")
    command.add_argument("--out", required=True)
    command.set_defaults(run=spice)

    command = commands.add_parser("check-maps", help="common-centroid check of tile maps")
    command.add_argument("maps", nargs="+")
    command.set_defaults(run=check)

    command = commands.add_parser("maps", help="tile maps of the OTA arrays and switches from the sizing")
    command.add_argument("arrays", nargs="*", metavar="ARRAY", help=f"some of {', '.join(maps.NAMES)}")
    command.add_argument("--out", default="design")
    command.set_defaults(run=write_maps)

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

    command = commands.add_parser("gmid", help="gm/ID and switch tables from the kit's models, or their figures")
    command.add_argument("--device")
    command.add_argument("--corner")
    command.add_argument("--w", type=float, help="finger width (um)")
    command.add_argument("--out", help="build/gmid, or docs/figures/gmid with --plot")
    command.add_argument("--kit", default=gmid.KIT)
    command.add_argument("--jobs", type=int, help="parallel ngspice runs (default: CPUs available)")
    command.add_argument("--plot", action="store_true", help="write the figures from built tables")
    command.add_argument("--tables", default="build/gmid", help="tables read by --plot")
    command.set_defaults(run=gmid_tables)

    command = commands.add_parser("lookup", help="one finger from the gm/ID tables")
    command.add_argument("device")
    command.add_argument("corner")
    command.add_argument("--w", type=float, required=True, help="finger width (um)")
    command.add_argument("--l", type=float, required=True, help="length (um)")
    bias = command.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float, help="V, magnitude for PMOS")
    bias.add_argument("--gm-id", type=float, help="1/V")
    command.add_argument("--vds", type=float, required=True, help="V, magnitude for PMOS")
    command.add_argument("--vsb", type=float, required=True, help="V, magnitude for PMOS")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--kit", default=gmid.KIT)
    command.set_defaults(run=lookup)

    command = commands.add_parser("gmid-compare", help="gm/ID tables against direct ngspice operating points")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--points", type=int, default=100, help="per device and corner")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--corner", dest="corners", action="append")
    command.add_argument("--jobs", type=int)
    command.add_argument("--out", default="build/gmid/compare")
    command.add_argument("--kit", default=gmid.KIT)
    command.set_defaults(run=gmid_compare)

    command = commands.add_parser("ota", help="OTA figures of a sizing at one corner, from the tables")
    command.add_argument("sizing_file", metavar="SIZING")
    command.add_argument("--corner", required=True, choices=sorted(gmid.CORNERS))
    command.add_argument("--vdd", type=float, required=True, help="V")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--kit", default=gmid.KIT)
    command.set_defaults(run=ota_figures)

    command = commands.add_parser("search", help="sizing search of the OTA and its switches")
    command.add_argument("--out", default="design/ota.toml")
    command.add_argument("--trials", type=int, default=search.TRIALS)
    command.add_argument("--seed", type=int, default=search.SEED)
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--jobs", type=int, help="parallel model runs (default: CPUs available)")
    command.set_defaults(run=sizing_search)

    command = commands.add_parser("bootstrap", help="bootstrap bench at the table corners, writes boost.inc")
    command.add_argument("--netlist", default="build/spice/switches.spice")
    command.add_argument("--bench", default="benches/bootstrap.sp")
    command.add_argument("--include", default="benches/boost.inc")
    command.add_argument("--out", default="build/bootstrap")
    command.add_argument("--kit", default=gmid.KIT)
    command.add_argument("--jobs", type=int, default=bootstrap.JOBS, help="ngspice runs at once, 1 or 2")
    command.set_defaults(run=bootstrap_bench)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (tiles.TileError, settling.SettlingError, modulator.ModulatorError, gmid.GmidError,
            ota.OtaError, search.SearchError, bootstrap.BootstrapError) as error:
        print(f"kahsettle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
