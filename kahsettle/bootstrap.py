# ------------------------------------------------------------------------------
# bootstrap.py   bootstrap bench at the table corners, boost.inc
# ------------------------------------------------------------------------------

import hashlib
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = kit.ROOT
BENCH = ROOT / "benches" / "bootstrap.sp"
NETLIST = ROOT / "build" / "spice" / "switches.spice"
INCLUDE = ROOT / "benches" / "boost.inc"
OUT = ROOT / "build" / "bootstrap"
COMMAND = "kahsettle bootstrap"

SWITCHES = ("s1", "s2", "s3", "s4")
FIGURES = ("vdd_v", *(f"vgs_{switch}" for switch in SWITCHES), "idd_ua")
BOOTSTRAPS = 2 * len(SWITCHES)

# Held gate-source voltage over VDD outside this range is a broken run, not a design
RATIO_LOW, RATIO_HIGH = 0.5, 1.0

# Two ngspice runs at once at most, one thread each
JOBS = 2


class BootstrapError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


# The table corners, in run and report order
CORNERS = (
    Corner("tt_1v80_27c",  "tt", 27.0,  1.80),
    Corner("ss_1v62_125c", "ss", 125.0, 1.62),
    Corner("ss_1v62_m40c", "ss", -40.0, 1.62),
    Corner("ff_1v62_m40c", "ff", -40.0, 1.62),
    Corner("ff_1v62_125c", "ff", 125.0, 1.62),
)


def corner(name):
    for item in CORNERS:
        if item.name == name:
            return item
    raise BootstrapError(f"corner {name} is not a table corner ({', '.join(item.name for item in CORNERS)})")


# ==============================================================================
# Deck
# ==============================================================================

def check_bench(text, path=BENCH):
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise BootstrapError(f"{path} has no title line")
    for line in lines:
        if re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            raise BootstrapError(f"{path} defines vdd itself, which would override the corner's supply")
    return lines


def deck(item, bench_text, netlist, kit_name=kit.KIT, bench_path=BENCH):
    try:
        library = kit.library(kit_name)
    except kit.GmidError as error:
        raise BootstrapError(str(error)) from None
    lines = check_bench(bench_text, bench_path)
    header = [
        f"* bootstrap bench at {item.process}, {item.vdd:g} V, {item.temp:g} C",
        f'.lib "{library}" {item.process}',
        f".temp {item.temp:g}",
        f".param vdd={item.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
    ]
    return "\n".join(header + lines[1:]) + "\n"


# ==============================================================================
# Log
# ==============================================================================

def parse(text, item, source="log"):
    problems = []
    for line in text.splitlines():
        if re.search(r"\bfailed!", line) or re.match(r"\s*(Error|ERROR|error)\b", line):
            problems.append(line.strip())
    if problems:
        raise BootstrapError(f"{source} at {item.name}: {problems[0]}")

    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match[1] not in FIGURES:
            continue
        name, rest = match[1], match[2].strip()
        try:
            value = float(rest)
        except ValueError:
            raise BootstrapError(f"{source} at {item.name}: unreadable {name} line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BootstrapError(f"{source} at {item.name}: {name} is {rest}")
        if name in figures:
            raise BootstrapError(f"{source} at {item.name}: {name} is printed twice")
        figures[name] = value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BootstrapError(f"{source} at {item.name} lacks {', '.join(missing)}")
    if abs(figures["vdd_v"] - item.vdd) > 1e-6:
        raise BootstrapError(f"{source} at {item.name} ran at {figures['vdd_v']:g} V, not the corner's "
                             f"{item.vdd:g} V")
    if figures["idd_ua"] <= 0:
        raise BootstrapError(f"{source} at {item.name}: idd_ua = {figures['idd_ua']:g}, the bootstraps "
                             "must draw from vdd")
    ratios(figures, item, source)
    return figures


def ratios(figures, item, source="log"):
    result = {}
    for switch in SWITCHES:
        ratio = figures[f"vgs_{switch}"] / item.vdd
        if not RATIO_LOW <= ratio <= RATIO_HIGH:
            raise BootstrapError(f"{source} at {item.name}: {switch} holds Vgs/VDD = {ratio:.4f}, outside "
                                 f"{RATIO_LOW:g} to {RATIO_HIGH:g}, so the run is not believed")
        result[switch] = ratio
    return result


# ==============================================================================
# Least of the corners
# ==============================================================================

def least(results):
    """Least Vgs/VDD of each switch and the corner where it occurs."""
    if not results:
        raise BootstrapError("no corner results to pick from")
    picked = {}
    for item, figures in results:
        for switch, ratio in ratios(figures, item).items():
            if switch not in picked or ratio < picked[switch][0]:
                picked[switch] = (ratio, item.name)
    return picked


def floor4(value):
    return math.floor(value * 1e4) / 1e4


# ==============================================================================
# Outputs
# ==============================================================================

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def include_text(picked, netlist_name, netlist_digest, corners):
    lines = [
        "* ------------------------------------------------------------------------------",
        "* boost.inc   bootstrap gate drive for the held-phase benches",
        "* ------------------------------------------------------------------------------",
        f"* Generated by {COMMAND} (kahsettle/bootstrap.py) from benches/bootstrap.sp",
        f"* on {netlist_name} (sha256 {netlist_digest}). Do not edit, rerun the command.",
        "* Each value is the least held Vgs/VDD of the switch over both sides, every",
        f"* level and the corners {', '.join(corners)},",
        "* rounded down to four places.",
        "*",
        "* switch  least    corner",
    ]
    lines += [f"* {switch:<6}  {floor4(ratio):.4f}   {name}" for switch, (ratio, name) in picked.items()]
    lines += [""]
    lines += [f".param boost_{switch} = {floor4(ratio):.4f}" for switch, (ratio, name) in picked.items()]
    return "\n".join(lines) + "\n"


def report_text(results, picked, netlist_name, netlist_digest):
    lines = [
        f"bootstrap bench, {COMMAND}",
        f"netlist {netlist_name} (sha256 {netlist_digest})",
        "",
        "corner         vdd_v  " + "  ".join(f"vgs_{switch} (ratio)  " for switch in SWITCHES)
        + "idd_ua  per bootstrap",
    ]
    for item, figures in results:
        shares = ratios(figures, item)
        cells = "  ".join(f"{figures[f'vgs_{switch}']:6.4f} ({shares[switch]:6.4f})" for switch in SWITCHES)
        lines.append(f"{item.name:<13}  {figures['vdd_v']:5.3f}  {cells}  {figures['idd_ua']:6.2f}  "
                     f"{figures['idd_ua'] / BOOTSTRAPS:6.2f}")
    lines += ["", "least Vgs/VDD over the corners"]
    lines += [f"  {switch}  {ratio:.5f}  at {name}" for switch, (ratio, name) in picked.items()]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def run_corner(item, text, run_dir, program="ngspice"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "run.sp").write_text(text)
    try:
        result = subprocess.run([program, "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BootstrapError(f"{program} is not installed") from None
    log = run_dir / "run.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BootstrapError(f"ngspice exited {result.returncode} at {item.name}; see {log}")
    return parse(log.read_text(), item, str(log))


def run(corners=CORNERS, netlist=NETLIST, bench=BENCH, out_dir=OUT, kit_name=kit.KIT, jobs=JOBS,
        program="ngspice"):
    if not isinstance(jobs, int) or not 1 <= jobs <= JOBS:
        raise BootstrapError(f"--jobs must be 1 or {JOBS}, got {jobs!r}")
    netlist, bench = Path(netlist), Path(bench)
    if not netlist.is_file():
        raise BootstrapError(f"{netlist} is missing; build the switches netlist first")
    if not bench.is_file():
        raise BootstrapError(f"{bench} is missing")
    texts = [deck(item, bench.read_text(), netlist, kit_name, bench) for item in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, item, text, Path(out_dir) / item.name, program)
                   for item, text in zip(corners, texts)]
        return [(item, future.result()) for item, future in zip(corners, futures)]


def write(results, netlist=NETLIST, include=INCLUDE, out_dir=OUT):
    netlist = Path(netlist).resolve()
    name = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    picked = least(results)
    code = digest(netlist)
    report = Path(out_dir) / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(results, picked, name, code))
    Path(include).write_text(include_text(picked, name, code, [item.name for item, _ in results]))
    return picked, report
