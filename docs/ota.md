# OTA and switches

## 1 Design

The first integrator holds a fully differential NMOS-input folded cascode with
a cascoded tail, PMOS sources and cascodes at the folding nodes, and NMOS
cascodes over NMOS sinks at the outputs. The sinks take their gates from cmc,
which the CMFB will drive and which a servo of the testbench holds until then.
The bias network is fed from the 10 uA reference into `ibias`. An NMOS diode
sets vbn for the tail and every NMOS bias sink, a PMOS diode sets vbp for the
sources, and each cascode gate comes from a long diode of its own. The circuit
is the one of the OTA model (OTA model, section 1), group for group.

The integrator schematic joins three cells, each written by `kahsettle spice`
from the tile maps that `kahsettle maps` derives from `design/ota.toml`.

| Cell | Contents |
|------|----------|
| `ota` | group arrays `pair`, `tailstack` (tail and its cascode), `pstack` (sources and PMOS cascodes in one n-well), `nstack` (NMOS cascodes and sinks), `nbias` and `pbias` |
| `switches` | S1 to S4 of both half circuits, bootstrapped nfet_01v8 of 4/0.15 um fingers |
| `caps` | Cs+, Cs-, CI+ and CI- of 500.6 fF in common centroid |

Each half circuit works as follows. S1 joins the Cs top plate to vcmi and S2
joins it to the summing node. S3 joins the input to the Cs bottom plate, and S4
joins the DAC level to it. CI+ sits from sump to outp, and sump is the inverting
input for outp. The gates of the four switches are ports of the integrator
until the bootstrap circuits exist, and the held-phase testbenches set them.
The CMFB sensing capacitors (Cc = 100 fF per output) stand in the ac bench as
bench capacitors until the `cmfb` cell exists.

The ports of `integrator` are listed in the table below.

| Port | Function |
|------|----------|
| vdd, vss | supply, 1.62 V to 1.8 V, and ground |
| vip, vin | differential input, sampled on Cs through S3 |
| vcmi | OTA input common mode, applied to the Cs top plates through S1 |
| vdacp, vdacn | DAC level, applied to the Cs bottom plates through S4 |
| sump, sumn | summing nodes (OTA inputs) |
| outp, outn | differential output |
| cmc | sink gate net, for the CMFB and for test access |
| ibias | 10 uA reference current, sunk by the block |
| bs1p, bs1n to bs4p, bs4n | boosted gate of each switch, for test access |

## 2 Sizing

The sizing is written by `kahsettle search --seed 1 --trials 400` (`make
search`) into `design/ota.toml`, which states the command, the seed, the
trial count and the chosen trial. The search is an Optuna TPE search that
minimises the supply current at the worst of eight table points (every table
corner at 1.62 V, and tt 27 C, ss 125 C and ff 125 C at 1.8 V). A trial that
misses a margin at ss 125 C or ff 125 C, 1.62 V, is not taken further. The
variables are the currents of the tail, the folding branch and the bias
branches, the gm/ID and L of the pair, the cascodes and the sinks, the mirror
lengths and finger counts, vcm, vcmi and the finger counts of S1 to S4. A
current becomes a finger count through the mirror ratio to the 10 uA
reference, and a gm/ID through the current of one finger in the typical table.
The trial that holds the least current among those that meet every margin was
trial 359, and 143 of the 400 trials met every margin.

The margins are given in the table below. Each holds at every point, and the
last two hold at ss, 1.62 V, 125 C with the folding-branch current four sigma
below its mean (DR27).

| Figure | Margin | Row of the specification |
|--------|--------|--------------------------|
| gain_db | at least 63 dB | gain, at least 60 dB |
| ugf_mhz | at least 115 MHz | ugf, at least 100 MHz |
| cm_loop_db | at least 33 dB | cm_loop, at least 30 dB |
| cm_pm_deg | at least 50 deg | cm_pm, at least 45 deg |
| settle_pct | at most 0.35 % | settle, at most 0.5 % |
| swing_vpp | at least 1.1 V, taken at 1.62 V | swing, at least 1.0 V |
| headroom of every device | at least 50 mV above VDSAT | swing |
| vcmi inside the input range | 50 mV to spare at each edge | |
| S2 + S4 resistance | at most 300 ohm | section 1 of the architecture |
| S1 + S3 time constant on Cs | at most 1.2 ns | section 1 of the architecture |
| ugf_mhz, branch 4 sigma low | at least 100 MHz | ugf |
| settle_pct, branch 4 sigma low | at most 0.5 % | settle |

The groups of the searched sizing are listed in the table below, in fingers
of 2 um (per side for the output branch).

| Group | Device | L (um) | Fingers | Group | Device | L (um) | Fingers |
|-------|--------|--------|---------|-------|--------|--------|---------|
| pair | nfet_01v8 | 0.25 | 24 | reference | nfet_01v8 | 0.5 | 2 |
| tail | nfet_01v8 | 0.5 | 49 | pbias_sink, pbias | n, pfet_01v8 | 0.5 | 4, 6 |
| tail_cascode | nfet_01v8 | 0.5 | 44 | pcbias_sink, pcbias | n, pfet_01v8 | 0.5, 2.0 | 1, 1 |
| psource | pfet_01v8 | 0.5 | 48 | ncbias_source, ncbias | p, nfet_01v8 | 0.5, 2.0 | 7, 1 |
| pcascode | pfet_01v8 | 0.5 | 18 | tcbias_source, tcbias | p, nfet_01v8 | 0.5, 2.0 | 6, 1 |
| ncascode | nfet_01v8 | 0.5 | 5 | | | | |
| sink | nfet_01v8 | 1.0 | 4 | | | | |

The levels are vcm = 0.76 V and vcmi = 1.37 V. S1 to S4 have 1, 5, 6 and 4
fingers of 4/0.15 um, and the model holds their gates 0.95 VDD above the
source while on. Cc and Cr stay at 100 fF and 50 fF, and the replica takes
5 PMOS fingers, until the CMFB is designed.

The folding-branch current is 34.6 uA at ss, 1.62 V, 125 C against 114 uA of
half the tail, so the falling output edge slews on the branch current. Its
sigma is 5.6 uA, and with the branch four sigma low the model still predicts
101.1 MHz and 0.19 %. The yield row and the step bench will show whether the
settling model holds for an edge this slow.

## 3 Predicted figures

The figures below are those that `kahsettle search` recorded in
`design/ota.toml` for the chosen trial (run of 2026-12-22). The swing is taken
at 1.62 V only, because more supply only widens it.

| Figure | ss 125 C 1.62 V | ff 125 C 1.62 V | ss -40 C 1.62 V | ff -40 C 1.62 V | tt 27 C 1.62 V | ss 125 C 1.8 V | ff 125 C 1.8 V | tt 27 C 1.8 V |
|--------|------|------|------|------|------|------|------|------|
| gain_db | 67.85 | 66.64 | 71.53 | 70.08 | 69.73 | 68.49 | 67.33 | 70.08 |
| ugf_mhz | 117.6 | 120.8 | 148.9 | 150.2 | 136.6 | 119.4 | 122.6 | 139.0 |
| settle_pct | 0.094 | 0.110 | 0.061 | 0.072 | 0.075 | 0.087 | 0.102 | 0.072 |
| swing_vpp | 1.151 | 1.184 | 1.693 | 1.724 | 1.473 | | | |
| cm_loop_db | 45.95 | 46.52 | 48.17 | 48.56 | 47.72 | 46.27 | 46.85 | 48.09 |
| least headroom (mV) | 55.1 | 54.4 | 57.3 | 58.5 | 58.2 | 52.5 | 51.9 | 53.7 |
| vcmi above the input range's low edge (mV) | 135.6 | 202.4 | 237.1 | 291.1 | 226.0 | 127.6 | 195.0 | 219.3 |
| S2 + S4 (ohm) | 168.4 | 129.7 | 111.9 | 77.4 | 118.3 | 145.4 | 115.0 | 102.5 |
| branch_ua | 34.6 | 35.8 | 26.7 | 27.3 | 30.6 | 37.2 | 38.5 | 33.8 |
| sigma_branch_ua | 5.60 | 5.80 | 7.07 | 7.31 | 6.46 | 5.70 | 5.91 | 6.61 |
| idd_ma | 0.389 | 0.393 | 0.356 | 0.358 | 0.373 | 0.397 | 0.402 | 0.383 |

The search holds 0.402 mA at its worst point against the 0.6 mA row, where the
start of the search, the hand sizing in its variables, held 0.465 mA.
The crossover at ss, 1.62 V, 125 C and the headroom at ff, 1.8 V, 125 C are
the margins that bind.

## 4 ac figures on the schematic

The ac bench (benches/ac.sp) holds p2, with S2 and S4 on and their gates held
VDD above their levels through 1e12 H servos, S1 and S3 off, the DC servos of
the summing nodes and of cmc, CL = 0.5 pF and Cc = 100 fF on each output. It
injects a current at the summing nodes and then at the outputs, and takes
ugf_mhz and pm_deg from the two-port loop gain. The figures below were printed
by `signoff run signoff/integrator.toml` on 2026-12-22 on the schematic, and
the margin is taken to the row (gain at least 60 dB, ugf at least 100 MHz,
and the stretch goal of pm at least 60 deg). The run ended `SIGNOFF OPEN`.

| Corner | gain_db | Margin (dB) | ugf_mhz | Margin | pm_deg |
|--------|---------|-------------|---------|--------|--------|
| tt_1v80_27c | 70.15 | +10.15 | 139.6 | +39.6 % | 74.9 |
| tt_1v62_m40c | 70.94 | +10.94 | 150.6 | +50.6 % | 73.4 |
| tt_1v62_125c | 67.33 | +7.33 | 119.5 | +19.5 % | 75.9 |
| tt_1v80_m40c | 71.06 | +11.06 | 153.6 | +53.6 % | 74.3 |
| tt_1v80_125c | 68.01 | +8.01 | 121.3 | +21.3 % | 76.2 |
| ss_1v62_m40c | 70.55 | +10.55 | 148.0 | +48.0 % | 73.1 |
| ss_1v62_125c | 66.99 | +6.99 | 117.5 | +17.5 % | 75.5 |
| ss_1v80_m40c | 70.63 | +10.63 | 150.9 | +50.9 % | 73.9 |
| ss_1v80_125c | 67.61 | +7.61 | 119.2 | +19.2 % | 75.9 |
| ff_1v62_m40c | 71.70 | +11.70 | 153.2 | +53.2 % | 73.7 |
| ff_1v62_125c | 68.01 | +8.01 | 121.6 | +21.6 % | 76.4 |
| ff_1v80_m40c | 71.86 | +11.86 | 156.3 | +56.3 % | 74.6 |
| ff_1v80_125c | 68.76 | +8.76 | 123.4 | +23.4 % | 76.8 |
| sf_1v62_m40c | 71.32 | +11.32 | 149.3 | +49.3 % | 72.5 |
| sf_1v62_125c | 67.74 | +7.74 | 119.5 | +19.5 % | 75.2 |
| sf_1v80_m40c | 71.46 | +11.46 | 153.1 | +53.1 % | 73.5 |
| sf_1v80_125c | 68.44 | +8.44 | 121.5 | +21.5 % | 75.6 |
| fs_1v62_m40c | 70.47 | +10.47 | 151.3 | +51.3 % | 74.4 |
| fs_1v62_125c | 66.86 | +6.86 | 119.4 | +19.4 % | 76.6 |
| fs_1v80_m40c | 70.57 | +10.57 | 154.0 | +54.0 % | 75.1 |
| fs_1v80_125c | 67.50 | +7.50 | 121.0 | +21.0 % | 76.9 |

The least gain is 66.86 dB at fs, 1.62 V, 125 C, the least crossover
117.5 MHz at ss, 1.62 V, 125 C and the least phase margin 72.5 deg at sf,
1.62 V, -40 C. The model predicted 67.85 dB and 117.6 MHz at ss, 1.62 V,
125 C with the gates 0.95 VDD above their levels. The rows are met on the
schematic only, because the integrator has no layout yet.

## 5 Model against the schematic

The model was compared with the integrator schematic at two corners on
2026-12-22 by tests/test_schematic.py. Gain and crossover come from the ac
bench (`signoff sim signoff/integrator.toml ac --schematic`), and tau from a
held-phase DAC step of 10 mV on the same schematic
(benches/sizing/held_step.sp.j2), in which the three DC servos are cut from
their nodes 50 ps into the transient and their inductors shorted. The ac bench
holds the bootstrapped gates VDD above their levels, so the model was run with
a boost of 1.0 for this comparison. The figures are given in the table below.

| Figure | tt 1.8 V 27 C model | ngspice | ss 1.62 V 125 C model | ngspice | Bound |
|--------|------|------|------|------|------|
| gain_db | 70.08 | 70.15 | 67.85 | 66.99 | 3 dB |
| ugf_mhz | 139.0 | 139.6 | 117.6 | 117.5 | 30 % |
| tau_step_ns | 0.708 | 0.680 | 0.850 | 0.820 | 10 % |
| tau_ns (Ceq/gm) | 0.992 | 0.680 | 1.175 | 0.820 | 30 % |

Gain, crossover and the time constant of the model's own step response lie
well inside their bounds. The single-pole time constant Ceq/gm of the settling
model reads 46 % and 43 % high against the two-point reading of the step
(from the 1/e and e^-3 points), outside the 30 % bound. The model's step
response of the same half circuit reads within 4 % of ngspice, so the gap lies
between the single-pole estimate and a step that is not single-pole, and not
in the circuit figures. On the hand sizing the same gap was 20 % to 22 %
(OTA model, section 4). The settle prediction takes its GB_norm from the step
response and not from Ceq/gm. The miss is listed in signoff/pending as
kahsettle:miss:tau-single-pole.

The held-phase step is clean with the servos cut. At ss, 1.62 V, 125 C the run
without a step moved Vod by 1.2e-6 mV, and the 10 mV step read 9.989 mV. The
operating point at tt, 1.8 V needs a nodeset of cmc and the outputs at vcm,
without which every stepping method failed and the run fell back to a slow
transient start.

## 6 Planted fault

The fault "input pair W halved" (tests/faults/pair_width_halved.patch) gives
the pair 12 fingers per side in place of 24. The search recorded its figures at
the worst point in `design/ota.toml`: 110.6 MHz at ss, 1.62 V, 125 C, 65.9 dB
and 0.124 %. The faults check of `signoff run` read 109.8 MHz on the schematic
at the same corner, so the ugf row does not catch the fault. Halving the pair
lowers gm by less than half, because the smaller pair runs at a higher gm/ID,
and its gate capacitance halves, which raises the feedback factor (DR6). The
entry stays in signoff/faults.toml and is listed as
integrator:faults:pair_width_halved_ugf. The design is not weakened to catch
it. Its settle entry comes with the step bench.

## 7 Coverage

The schematic and its figures leave out the following:

- the bootstrap circuits, whose gates the ac bench holds VDD above the level
  where the bootstrap will reach about 0.95 VDD, so the switch resistance reads
  a few percent low (DR21);
- the CMFB, whose sensing capacitors stand in the bench and whose replica
  devices are not yet in the `ota` cell, although the model counts the
  replica current in idd;
- the layout of every cell but `pair` and `caps`, and so all extracted
  capacitance;
- the clocked benches (step, loop, integ and sample), so settle, idd, swing,
  the CMFB rows and the yield are not measured yet.
