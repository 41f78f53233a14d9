# kahsettle

kahsettle sizes, lays out and signs off the first integrator of a wideband
switched-capacitor delta-sigma modulator on SKY130. The integrator holds a
fully differential folded-cascode OTA with switched-capacitor common-mode
feedback, its sampling and integrating capacitors and its switches. The OTA is
sized from settling theory, each cell is drawn from a tile map, and the block
is signed off after extraction over corners and mismatch.

## 1 Set-up

Two commands are needed on a fresh machine, run from the repository root.

| Command      | Job |
|--------------|-----|
| `make`       | draws every leaf device, layout and netlist from source, builds the gm/ID and switch tables, runs the settling and modulator studies, prints the OTA model's figures and runs the sign-off |
| `make check` | builds the cells and the tables, runs the tests (pytest) and then `signoff run signoff/integrator.toml` whole |

The tools below must be on the PATH. CI (`.ci/run`) installs the Python
packages itself and fails with a clear message when a tool is missing.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification, faults) |
| Magic | leaf devices from the kit's device generators |
| Netgen, KLayout, ngspice | run by `signoff` |
| Python 3.11 | numpy, scipy, optuna, jinja2, gdstk, klayout, matplotlib, pytest (pyproject.toml) |

The SKY130 kit is read from `$PDK_ROOT/sky130A`. Every named Python package is
served by the registry, so none was replaced.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that
ends `SIGNOFF OPEN` has every failure on the pending list, `signoff/pending`,
which CI prints.

## 2 Data flow

Data flows one way. The settling model in `kahsettle/settling.py` comes first,
and `kahsettle settling` writes its study of the required GB_norm against the
integrator input level into `build/settling`. `kahsettle modulator` runs the
behavioural 2(4b)-1-1-1(4b) cascade, in which every integrator update passes
through the settling model, and writes the first-stage input histogram, the
ideal SNDR and an SNDR sweep against GB_norm into `build/modulator`.
`kahsettle gmid` runs the kit's models through ngspice into the gm/ID tables of
nfet_01v8 and pfet_01v8 and the switch tables, at five corners, in
`build/gmid`, `kahsettle lookup` reads one finger from them, and
`kahsettle gmid-compare` measures their interpolation error against direct
ngspice operating points.
`kahsettle ota` predicts the OTA's figures in the integrator from a sizing and
those tables, and calls the settling model for the closed-loop load and the
settling error. `kahsettle search` (`make search`) sizes the OTA and the switches
with that model: an Optuna TPE search with a fixed seed and trial count finds
the least supply current that meets every row with a margin at the table
corners, and writes `design/ota.toml` with the sizes, the predicted figures and
the command that made it. `kahsettle maps` writes the tile maps of the OTA's
group arrays and of the switches from `design/ota.toml` into `design/*.tiles`,
and `make` runs it whenever the sizing changes.
`kahsettle leaves` draws each distinct unit once in Magic (`magic/leaf.tcl`) into
`build/leaf`. `kahsettle gds` places and routes the units of one map into
`build/gds/CELL.gds`, and `kahsettle spice` writes the schematic of the same
map into `build/spice/CELL.spice`, one device line per letter with `m` and
`mult`. For a composite cell (`design/ota.floor`, `design/switches.floor`,
`design/cmfb.floor`, `design/integrator.floor` and the bootstrap floors) it
writes one instance line per subcell and every subcircuit below it.
`kahsettle bootstrap` (`make boost`) runs the bootstrap bench at the table
corners and writes the held gate drive of each switch into
`benches/boost.inc`, which the held-phase benches include. A failing step keeps
the last good output or writes none.

## 3 Cells

The cells built so far are listed below. The areas are the figures that
`signoff run signoff/integrator.toml` printed on 2026-12-22 for the searched
sizing. The cells without an area exist as schematics only.

| Cell | Contents | Area (um2) |
|------|----------|------------|
| `pair` | NMOS input pair, 24 fingers of 2 um by 0.25 um per side, common centroid in two rows with a dummy column at each end, ptap guard ring and an outer ntap ring | 695.3 |
| `caps` | Cs+, Cs-, CI+ and CI-, four cap_mim_m3_1 units of 7.76 um each (500.6 fF), common centroid inside a ring of dummy units tied to vss | 7961.3 |
| `ota` | folded cascode from its group arrays (pair, tailstack, pstack, nstack, nbias, pbias) with the CMFB replica in the arrays it copies | |
| `cmfb` | switched-capacitor CMFB: Cc and Cr (cmfbcap) and their LVT transmission gates with cmc dummies (cmfbn, cmfbp) | |
| `switches` | S1 to S4 of both half circuits (swarray), bootstrapped nfet_01v8, each with its bootstrap circuit (boot1 to boot4) | |
| `integrator` | ota, cmfb, caps and switches, with no ideal element inside | |

## 4 Documents

| Document | Contents |
|----------|----------|
| docs/settling-study.md | settling model, GB_norm study and its reading for the integrator |
| docs/modulator-study.md | behavioural cascade modulator, input levels, SNDR and its sweep against GB_norm |
| docs/tile-maps.md | tile map format and the routing of each array style |
| docs/review.md | the findings of the design review and what shows each fix |
| docs/budget.md | measured run times |
| docs/benches.md | the ac and loop testbenches, and the rules that the testbenches still to be built must keep |
| docs/bootstrap.md | bootstrap circuits of the switches, their sizes, drive, current and stress |
| docs/loop-cases.md | cases of the second plan review, with the simulations that show them |
| docs/gmid.md | gm/ID and switch tables, their figures and what they cover |
| docs/ota-model.md | OTA model, hand sizing, predicted figures and the comparison with ngspice |
| docs/ota.md | searched sizing, the whole integrator schematic with its CMFB and bootstraps, and its ac and loop figures at every corner |
