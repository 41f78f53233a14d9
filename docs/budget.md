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
