# Budget record

## 1 Sign-off run

The stages of one whole sign-off run were timed on 2026-12-21, after
`make clean`, with `make build` followed by `signoff run
signoff/integrator.toml` on an 8-core machine of the project's kind. The run
ended `SIGNOFF OPEN` with the cells `pair` and `caps` and no bench yet. The
seconds of each stage are given in the table below. The check times are the
ones `signoff run` printed, and the build and total times were taken with
`/usr/bin/time`.

| Stage | Wall (s) | Note |
|-------|----------|------|
| build | 2.2 | Magic leaves, two layouts and two netlists, 6.1 s of CPU |
| drc | 6 | KLayout and Magic rules on both cells |
| lvs | 1 | both cells |
| pex | 1 | both cells, parasitics "c" |
| faults | 4 | one entry, ci_unit_dropped_lvs (rebuild and LVS of caps) |
| whole run | 11.2 | 14.6 s of CPU |

No bench exists yet, so the budget of the benches in the plan is not
measured. The tests of `make check` add one ngspice run with the kit's models
(test_hand_figures.py, about 7 s). A machine with 2 cores will take longer
where the checks overlap.

## 2 Settling study

`kahsettle settling --out build/settling` took 2.4 s of wall time and 3.5 s
of CPU on 2026-12-21 on the same machine, for 303 solutions of the required
GB_norm, the CSV and the PNG. It starts no ngspice run. The tests of the
settling model (tests/test_settling.py) took about 6 s, most of it in the four
runs of the command that they start.

## 3 Modulator study

`kahsettle modulator --out build/modulator` was timed on 2026-12-21 on the
same machine with `/usr/bin/time`. The times are given in the table below.
The budget of the plan is 10 s for the ideal SNDR at 2^16 samples. The
study starts no ngspice run.

| Part | Wall (s) | Note |
|------|----------|------|
| ideal run and SNDR, 65536 samples | 1.6 | printed by the command |
| whole study | 14.2 | ideal run, conventional stage, one pass of 16 OTA sets, five files; 15.4 s of CPU |

The tests of the modulator (tests/test_modulator.py) took about 24 s, of
which the two runs of the command that write a study at 4096 samples took
about 4.5 s each.

## 4 gm/ID and switch tables

The table build was timed on 2026-12-21 on the same machine with
`/usr/bin/time`, while other work shared it. Each build wrote the 15 tables
of the set (10 gm/ID tables and 5 switch tables) in 15 ngspice runs into an
empty folder. The wall and CPU seconds that the command printed are given in
the table below. The budget of the plan is 3 min in CI on 2 cores.

| Run | Wall (s) | CPU (s) |
|-----|----------|---------|
| `kahsettle gmid --jobs 2` | 72.4 | 144.3 |
| `taskset -c 0,1 kahsettle gmid`, 2 CPUs and so 2 jobs | 78.3 | 153.5 |
| `kahsettle gmid`, all 8 CPUs | 25.9 | 155.9 |
| `make tables` | 25.4 | 150.9 |
| `kahsettle gmid --device nfet_01v8 --corner tt_27c --w 2`, one table | 10.4 | 10.4 |

One gm/ID table costs about 10 s of CPU, most of it the start of ngspice
with the kit's models. An earlier `kahsettle gmid --jobs 2` on the same day,
under a heavier load from other work, took 93.3 s of wall time and 181.6 s of
CPU, which still leaves half of the budget.

The figures and the comparison were timed in the same way. `kahsettle gmid
--plot` took 15.0 s of wall time and 16.6 s of CPU for seven PNG files, and
starts no ngspice run. `kahsettle gmid-compare --points 100` took 10.8 s of
wall time and 38.8 s of CPU in five ngspice runs, one per corner.

The tests of the tables (`python3 -m pytest -q tests/test_gmid.py`, 54
tests) took 33.8 s of wall time and 39.1 s of CPU after `make tables`. They
start one ngspice run, for the direct operating points, and the test of
`kahsettle gmid --plot` takes about 16 s of that time.

The last `.ci/run` of the issue on a clean clone, with an empty HOME on the
same 8-core machine, built the 15 tables in 45.7 s of wall time and 267.1 s
of CPU with 8 jobs, and the whole run took 265.5 s of wall time (414 tests
passed and 1 was an expected failure, and `signoff run` ended `SIGNOFF
OPEN`). At that CPU time the tables would take about 2.2 min on 2 cores,
inside the 3 min of the plan.

## 5 OTA model and its checks

The model and its checks were timed on 2026-12-21 on the same machine with
`/usr/bin/time`. The seconds are given in the table below.

| Run | Wall (s) | CPU (s) | Note |
|-----|----------|---------|------|
| `kahsettle ota design/ota.toml --corner ss_125c --vdd 1.62` | 3.5 | 3.1 | one corner with the start of Python and the loading of its tables, no ngspice run |
| `ota.predict` again in the same process | 0.30 | 0.30 | mean of three calls, tables kept loaded, one BLAS thread |
| `ngspice -b` of the sizing deck at tt 27 C | 6.0 | 5.8 | op, two ac sweeps, two 12 ns transients and two common-mode ac points |
| `python3 -m pytest -q tests/test_ota.py` | 32.1 | 32.0 | three sizing decks (tt, ss 125 C, ss 125 C with resistor switches) and the model runs of the hand checks, one BLAS thread |
| `python3 -m pytest -q tests/test_switch_tables.py` | 14.0 | 15.6 | one switch table and one direct operating point |

Loading a corner's tables and their interpolation coefficients costs about
1 s, so the model keeps loaded tables while their files are unchanged. The
sizing search of the next release will call the model at every table corner
for each of its 400 trials, about 600 s of CPU at 0.30 s a call against a
budget of 2 min on 2 cores (240 s of CPU), so the model must become about
2.5 times faster before the search is built. With OpenBLAS left at its
default thread count a call of the model before it counted the overlaps
took 0.33 s of wall time but 1.14 s of CPU, so the Makefile sets one BLAS thread for every run.

## 6 Sizing search and ac bench

The sizing search was timed on 2026-12-22 on the same 8-core machine, pinned
to two cores with `taskset -c 0,1`, with `/usr/bin/time`. Each run wrote the
same design/ota.toml. The budget of the plan is 400 trials in 2 min on 2
cores. The seconds of each run are given in the table below.

| Run | Wall (s) | CPU (s) | Note |
|-----|----------|---------|------|
| `kahsettle search`, 2 jobs | 138.0 | 231.6 | eight points, model at 0.077 s a point |
| `kahsettle search`, 2 jobs | 126.4 | 208.1 | a 10 mV first grid for gate voltages, 24 bisection steps for node voltages |
| `kahsettle search`, 2 jobs | 118.7 | 196.9 | the swing taken at 1.62 V only, unit densities of the gm/ID variables cached |

An earlier search over all five table corners at both supplies took 145.2 s
of wall time and 246.7 s of CPU, before the model was made faster, so the cold
corners at 1.8 V were left out. In that search they held the worst of one figure only, a
common-mode phase margin of 89 deg against the 50 deg margin. The
model's prediction at one point fell from 0.15 s to 0.065 s on the way, through
one vector for both output sides in the swing, fewer bisection steps, cheaper
bounds checks and one gather in the table lookup, and the coarser gate grid.
The figures of the hand sizing at six points moved by less than 1e-6 of their
values. The last run is inside the budget by 1.3 s.
The search itself starts no ngspice run. Its test of a rebuild with the same
seed (tests/test_search.py) repeats the whole search with all available cores.

One run of the ac bench at ss_1v62_125c on the schematic took 4.8 to 7.2 s of
wall time and 5.1 to 7.3 s of user CPU with `signoff sim --schematic`, and
8.0 to 8.2 s of wall time with `ngspice -b` alone on the deck that signoff
wrote, against a budget of 12 s per run on the extracted netlist. The whole
`signoff run signoff/integrator.toml` with the 21 ac runs and the fault entry
pair_width_halved_ugf (21 more ac runs after a rebuild) took 62.6 s of wall
time and 254 s of CPU on the 8-core machine.

The held-phase step of the model check (benches/sizing/held_step.sp.j2) took
about 41 s of CPU at ss 1.62 V 125 C and 43 s at tt 1.8 V 27 C, most of it in
two 12 ns transients at a 2 ps step. tests/test_schematic.py runs it at those
two corners with two ac runs, about 2 min of wall time.

## 7 Whole integrator schematic

The netlister writes the units of one tile-map letter as one device line with
`m` and `mult`. With one line per finger the whole integrator schematic (920
kit devices) took 36.8 s of CPU in ngspice before any analysis, because the
set-up time grows with the square of the instance count, and with one line per
letter (179 lines) it takes 1.0 s. A single 2 um nfet written 250, 500 and
1000 times took 2.1, 5.8 and 25.1 s, which shows the square law (runs of
2026-12-22 outside the project).

The runs of this step were timed on 2026-12-22 on the same 8-core machine and
are given in the table below.

| Run | Wall (s) | CPU (s) | Note |
|-----|----------|---------|------|
| loop deck at tt 1.8 V 27 C | | 15.0 | `signoff sim` under `/usr/bin/time`; op, 49 ac points of the swing, two CM ac sweeps, noise and a 430 ns clocked transient at a 50 ps step, against the 60 s budget of the plan |
| loop deck at all 21 corners | 244 | 469 | `signoff sim`, two runs at once; 22 s of CPU a corner on average, the cold corners slowest |
| `kahsettle bootstrap` (`make boost`) | 44 | 71 | bootstrap bench at the five table corners, two runs at once |
| held step of the model check at ss 1.62 V 125 C | | about 20 | two 12 ns transients of the whole schematic |
| `signoff run signoff/integrator.toml` | 100.6 | 494 | 21 ac and 21 loop runs, the two fault entries (21 more ac runs after a rebuild) and the layout checks of pair and caps; ended `SIGNOFF OPEN` |

The whole sign-off run makes 21 ac, 21 loop and 21 fault ac runs today. With
the loop deck at 22 s of CPU a corner its 21 runs take about 8 min of CPU, so
a machine with 2 cores needs about 4 min of wall time for them, well inside
the 60 s a run that the plan allows.
