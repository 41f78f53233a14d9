# OTA and switches

## 1 Design

The first integrator holds a fully differential NMOS-input folded cascode with
a cascoded tail, PMOS sources and cascodes at the folding nodes, and NMOS
cascodes over NMOS sinks at the outputs. The sinks take their gates from cmc,
which the switched-capacitor CMFB drives. The bias network is fed from the
10 uA reference into `ibias`. An NMOS diode sets vbn for the tail and every
NMOS bias sink, a PMOS diode sets vbp for the sources, and each cascode gate
comes from a long diode of its own. The circuit is the one of the OTA model
(OTA model, section 1), group for group.

The integrator schematic joins four cells, each written by `kahsettle spice`
from the tile maps that `kahsettle maps` derives from `design/ota.toml`, and no
ideal element sits inside it.

| Cell | Contents |
|------|----------|
| `ota` | group arrays `pair`, `tailstack` (tail and its cascode), `pstack` (sources and PMOS cascodes in one n-well), `nstack` (NMOS cascodes and sinks), `nbias` and `pbias`, and the CMFB replica, whose units sit in the arrays they copy |
| `cmfb` | sensing capacitors Cc, refresh capacitors Cr and their LVT transmission gates with the cmc dummies (section 7) |
| `switches` | S1 to S4 of both half circuits, nfet_01v8 of 4/0.15 um fingers, each with its bootstrap circuit (section 8) |
| `caps` | Cs+, Cs-, CI+ and CI- of 500.6 fF in common centroid |

Each half circuit works as follows. S1 (p1) joins the Cs top plate to vcmi and
S2 (p2) joins it to the summing node. S3 (p1d) joins the input to the Cs
bottom plate, and S4 (p2d) joins the DAC level to it. CI+ sits from sump to
outp, and sump is the inverting input for outp. The boosted gate of every
switch and the net cmc are ports for test access, because a held-phase
testbench must give them a DC level (DR21).

The ports of `integrator` are listed in the table below.

| Port | Function |
|------|----------|
| vdd, vss | supply, 1.62 V to 1.8 V, and ground |
| vip, vin | differential input, sampled on Cs through S3 |
| vcmi | OTA input common mode, applied to the Cs top plates through S1, and the level of the S1 and S2 bootstraps |
| vcm | output common-mode target of the CMFB |
| vdacp, vdacn | DAC level, applied to the Cs bottom plates through S4 |
| sump, sumn | summing nodes (OTA inputs) |
| outp, outn | differential output |
| cmc | sink gate net, driven by the CMFB, for test access |
| ibias | 10 uA reference current, sunk by the block |
| p1, p1b, p1d, p1db, p2, p2b, p2d, p2db | phases, delayed phases and their complements. The clocked figures are taken with p2 and p2d high for 9.8 ns and 10.0 ns of each 20 ns period, p1 and p1d high from 0.2 ns after p2d falls, and 0.1 ns edges (Testbenches, section 2.3). A shorter p2 leaves more settling error. |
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
The counts of the sources, cascodes and sinks are rounded to multiples of 4
and those of the tail and its cascode to multiples of 8, so that the CMFB
replica is exactly a quarter of one output branch (section 7). The trial that
holds the least current among those that meet every margin was trial 327, and
138 of the 400 trials met every margin. The search writes the same file
again only on a host whose arithmetic matches that of the host that wrote it
(kahsettle:miss:search-rebuild-host).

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
| tail | nfet_01v8 | 0.5 | 48 | pbias_sink, pbias | n, pfet_01v8 | 0.5 | 2, 3 |
| tail_cascode | nfet_01v8 | 0.5 | 80 | pcbias_sink, pcbias | n, pfet_01v8 | 0.5, 2.0 | 1, 1 |
| psource | pfet_01v8 | 0.5 | 56 | ncbias_source, ncbias | p, nfet_01v8 | 0.5, 2.0 | 6, 1 |
| pcascode | pfet_01v8 | 0.5 | 36 | tcbias_source, tcbias | p, nfet_01v8 | 0.5, 2.0 | 6, 1 |
| ncascode | nfet_01v8 | 0.5 | 12 | | | | |
| sink | nfet_01v8 | 1.0 | 32 | | | | |

The levels are vcm = 0.79 V and vcmi = 1.35 V. S1 to S4 have 2, 4, 4 and 3
fingers of 4/0.15 um, and the model holds their gates 0.95 VDD above the
source while on. The model counts Cc + Cr = 150 fF from each output to cmc in
p2, the replica's source current and 4 uA of bootstrap recharge per switch in
idd (OTA model, section 1).

The folding-branch current is 60.8 uA at ss, 1.62 V, 125 C against 113 uA of
half the tail, with a sigma of 9.1 uA. With the branch four sigma low the
model still predicts 104.7 MHz and 0.06 %.

## 3 Predicted figures

The figures below are those that `kahsettle search` recorded in
`design/ota.toml` for the chosen trial (run of 2026-12-22). The swing is taken
at 1.62 V only, because more supply only widens it.

| Figure | ss 125 C 1.62 V | ff 125 C 1.62 V | ss -40 C 1.62 V | ff -40 C 1.62 V | tt 27 C 1.62 V | ss 125 C 1.8 V | ff 125 C 1.8 V | tt 27 C 1.8 V |
|--------|------|------|------|------|------|------|------|------|
| gain_db | 68.02 | 66.79 | 70.77 | 69.41 | 69.37 | 69.15 | 67.93 | 70.14 |
| ugf_mhz | 115.1 | 118.8 | 148.1 | 150.2 | 135.2 | 116.2 | 119.9 | 136.6 |
| settle_pct | 0.099 | 0.112 | 0.065 | 0.076 | 0.077 | 0.088 | 0.099 | 0.071 |
| swing_vpp | 1.238 | 1.270 | 1.742 | 1.767 | 1.538 | | | |
| cm_loop_db | 49.09 | 49.49 | 50.11 | 50.30 | 50.13 | 49.67 | 50.10 | 50.74 |
| least headroom (mV) | 137.4 | 139.6 | 96.4 | 102.6 | 118.0 | 130.7 | 142.6 | 119.7 |
| vcmi above the input range's low edge (mV) | 103.9 | 169.8 | 204.9 | 258.7 | 193.6 | 95.9 | 162.5 | 186.9 |
| S2 + S4 (ohm) | 218.4 | 168.2 | 145.2 | 100.4 | 153.4 | 188.6 | 149.1 | 133.0 |
| branch_ua | 60.8 | 62.3 | 50.0 | 50.7 | 55.5 | 64.1 | 65.6 | 59.4 |
| sigma_branch_ua | 9.10 | 9.43 | 11.48 | 11.87 | 10.51 | 9.27 | 9.61 | 10.75 |
| idd_ma | 0.486 | 0.491 | 0.446 | 0.448 | 0.466 | 0.496 | 0.501 | 0.478 |

These figures leave out the extracted capacitance of the caps cell, which
takes the crossover below the ugf row at the 125 C corners and slows
settling.

The search holds 0.501 mA at its worst point against the 0.6 mA row. The
previous sizing, made before the replica and the bootstraps were counted,
held 0.402 mA. Of the 0.099 mA between them, the whole-branch replica takes
44.7 uA, the bootstrap recharge 32 uA, and the sources the rest, because Cr
now loads the outputs in p2. The crossover at ss, 1.62 V, 125 C is the margin
that binds.

## 4 ac figures on the schematic

The ac bench (benches/ac.sp) holds p2 on the whole integrator schematic, with
the real CMFB, S2 and S4 on and their gates held at their levels plus the
bootstrap drive of benches/boost.inc through 1e12 H servos, S1 and S3 off
through their own bootstrap circuits, the DC servos of the summing nodes and
of cmc, and CL = 0.5 pF on each output. It injects a current at the summing
nodes and then at the outputs, and takes ugf_mhz and pm_deg from the two-port
loop gain. The figures below were printed by `signoff run
signoff/integrator.toml` on 2026-12-22 (started 07:27 UTC, ended `SIGNOFF OPEN`) on the schematic, and the
margin is taken to the row (gain at least 60 dB, ugf at least 100 MHz, and the
stretch goal of pm at least 60 deg). Every corner ran at its own supply.

| Corner | gain_db | Margin (dB) | ugf_mhz | Margin | pm_deg |
|--------|---------|-------------|---------|--------|--------|
| tt_1v80_27c | 70.18 | +10.18 | 132.3 | +32.3 % | 77.7 |
| tt_1v62_m40c | 70.20 | +10.20 | 145.3 | +45.3 % | 77.0 |
| tt_1v62_125c | 67.48 | +7.48 | 113.1 | +13.1 % | 78.9 |
| tt_1v80_m40c | 70.73 | +10.73 | 146.6 | +46.6 % | 77.0 |
| tt_1v80_125c | 68.61 | +8.61 | 114.0 | +14.0 % | 78.8 |
| ss_1v62_m40c | 69.85 | +9.85 | 144.5 | +44.5 % | 77.4 |
| ss_1v62_125c | 67.11 | +7.11 | 111.2 | +11.2 % | 79.0 |
| ss_1v80_m40c | 70.34 | +10.34 | 144.3 | +44.3 % | 77.0 |
| ss_1v80_125c | 68.16 | +8.16 | 112.1 | +12.1 % | 78.8 |
| ff_1v62_m40c | 70.91 | +10.91 | 147.7 | +47.7 % | 76.7 |
| ff_1v62_125c | 68.23 | +8.23 | 115.1 | +15.1 % | 79.0 |
| ff_1v80_m40c | 71.50 | +11.50 | 149.2 | +49.2 % | 77.0 |
| ff_1v80_125c | 69.49 | +9.49 | 116.1 | +16.1 % | 79.1 |
| sf_1v62_m40c | 70.26 | +10.26 | 145.7 | +45.7 % | 75.9 |
| sf_1v62_125c | 67.60 | +7.60 | 113.7 | +13.7 % | 78.1 |
| sf_1v80_m40c | 70.80 | +10.80 | 147.5 | +47.5 % | 76.2 |
| sf_1v80_125c | 68.72 | +8.72 | 114.8 | +14.8 % | 78.2 |
| fs_1v62_m40c | 70.08 | +10.08 | 145.7 | +45.7 % | 78.2 |
| fs_1v62_125c | 67.35 | +7.35 | 112.6 | +12.6 % | 79.7 |
| fs_1v80_m40c | 70.61 | +10.61 | 145.9 | +45.9 % | 77.8 |
| fs_1v80_125c | 68.48 | +8.48 | 113.3 | +13.3 % | 79.5 |

The least gain is 67.11 dB and the least crossover 111.2 MHz, both at ss,
1.62 V, 125 C, and the least phase margin 75.9 deg at sf, 1.62 V, -40 C. The
model predicted 68.02 dB and 115.1 MHz at ss, 1.62 V, 125 C. The rows are met
on the schematic only, because the integrator has no layout yet.

The table of the previous sign-off run, before the CMFB and the bootstraps,
had every 1.62 V corner simulated at 1.8 V: the ac deck defined `.param vdd`
itself, after the runner's corner value, and in ngspice the later definition
wins. The deck now leaves vdd to the runner, and tests/test_ac_bench.py and
tests/test_loop_bench.py refuse a deck that defines it.

With the extracted caps cell in place of its schematic the crossover falls
below 100 MHz at every 125 C corner, so the ugf row, and with it the yield
row, fails with the layout drawn so far.

## 5 Model against the schematic

The model was compared with the whole integrator schematic at two corners on
2026-12-22 by tests/test_schematic.py. Gain and crossover come from the ac
bench, cm_loop and swing from the loop bench (`signoff sim
signoff/integrator.toml ac|loop --schematic`), and tau from a held-phase DAC
step of 10 mV on the same schematic (benches/sizing/held_step.sp.j2), in which
the DC servos and the gate servos are cut from their nodes 50 ps into the
transient. The benches hold the gates of S2 and S4 at the drive of
benches/boost.inc, so the model was run with a boost of 0.9524, the lower of
the two. The figures are given in the table below.

| Figure | tt 1.8 V 27 C model | ngspice | ss 1.62 V 125 C model | ngspice | Bound |
|--------|------|------|------|------|------|
| gain_db | 70.14 | 70.18 | 68.02 | 67.11 | 3 dB |
| ugf_mhz | 136.6 | 132.3 | 115.1 | 111.2 | 10 % |
| cm_loop_db | 50.74 | 49.94 | 49.09 | 48.16 | 1 dB |
| swing_vpp | 1.755 | 1.711 | 1.238 | 1.211 | 10 % |
| tau_step_ns | 0.802 | 0.844 | 0.987 | 1.059 | 10 % |
| tau_ns (Ceq/gm) | 1.060 | 0.844 | 1.261 | 1.059 | 30 % |

Every figure lies inside its bound, the common-mode loop with the least room
(0.93 dB at ss, 1.62 V, 125 C). The model reads the crossover 3 % high and the
step time constant 5 % to 7 % low, because it leaves out the capacitance of
the CMFB transmission gates and the resistance in series with Cr. With ideal
capacitors in place of the CMFB the held step at ss, 1.62 V, 125 C read tau
1.000 ns. With LVT gates of 1/0.5 um it read 1.092 ns, 11 % above the model,
so the gates were shortened to 1/0.15 um (NMOS) and 1/0.35 um (PMOS).

The held-phase step is clean with the servos cut. The run without a step moved
Vod by at most 3.2e-6 mV, and the 10 mV step read 9.99 mV at both corners.

## 6 Planted fault

The fault "input pair W halved" (tests/faults/pair_width_halved.patch) gives
the pair 12 fingers per side in place of 24. The search recorded its figures at
the worst point in `design/ota.toml`: 106.7 MHz at ss, 1.62 V, 125 C, 66.1 dB
and 0.134 %. The faults check of `signoff run` read 102.4 MHz on the schematic
at the same corner, so the ugf row does not catch the fault. Halving the pair
lowers gm by less than half, because the smaller pair runs at a higher gm/ID,
and its gate capacitance halves, which raises the feedback factor (DR6). The
entry stays in signoff/faults.toml and is listed as
integrator:faults:pair_width_halved_ugf. The design is not weakened to catch
it. Its settle entry comes with the step bench.

## 7 CMFB

The CMFB is switched-capacitor. A sensing capacitor Cc joins each output to
cmc, which drives the gates of the NMOS sinks. A refresh capacitor Cr per side
sits between vcm and the refresh level cmref in p1, and beside Cc from its
output to cmc in p2. In steady state the charge of Cr sets the voltage across
Cc to vcm - cmref, so the output common mode settles at vcm + (cmc - cmref).
The refresh level must therefore equal the sink gate voltage that the output
branch needs, and it comes from a replica of a quarter of one output branch
with its share of the tail, whose sink is diode-connected across its cascode.
The replica units sit in the arrays of the devices they copy (DR26, DR38). The
sizes are listed in the table below.

| Part | Size | Reason |
|------|------|--------|
| Cc | 100 fF per output, two MIM units of 50.0 fF | sets the CM loop gain against the sink gate capacitance |
| Cr | 50 fF per side, one MIM unit | refresh in one phase without loading the outputs by more than Cc + Cr = 150 fF in p2 |
| replica | 1/4 of one branch: source 14, PMOS cascode 9, tail 6, tail cascode 10, NMOS cascode 3, sink 8 fingers | the search holds every count exact, so the replica's current density equals the branch's |
| transmission gates | nfet_01v8_lvt 2 x 1/0.15 um and pfet_01v8_lvt 2 x 1/0.35 um | LVT has no dead band at vcm at 1.62 V (DR17), and the shortest lengths the models hold slow the differential step least |
| cmc dummies | half-size gates on cmc, clocked by the complement of p2 | take back about half the channel charge of the cmc-side gates as they open |

A replica whose counts were rounded (6 % more current density) put the output
common mode 7 mV below vcm at the held operating point. With exact counts cmref
sat 0.18 mV (tt, 1.8 V, 27 C) and 0.12 mV (ss, 1.62 V, 125 C) from cmc there,
and the clocked CM step of the loop bench, which holds the static error of the
CMFB, read at most 1.55 mV (section 9).

## 8 Switches and bootstraps

Each switch is an nfet_01v8 driven by a bootstrap circuit of its own, whose
topology, sizes, measured drive and stress are given in Bootstrap circuits. The
held gate-source voltage is 0.952 to 0.964 VDD and the eight circuits draw 29
to 35 uA from vdd at the five corners of Bootstrap circuits, section 4. At
1.8 V and 125 C they draw more. A hand deck of the circuits read up
to 1.16 VDD on the discharge devices of S1 at turn-off, so the stress row is not
met by this circuit (Bootstrap circuits, section 5).

## 9 Loop figures

The loop bench (Testbenches, section 2) holds p2 for the swing, the
common-mode loop and the noise, and runs the clocks for the CM step. The
figures below were printed by `signoff run signoff/integrator.toml` on
2026-12-22 (started 07:27 UTC, ended `SIGNOFF OPEN`) on the schematic. The rows are swing at least 1.0 V,
cm_loop at least 30 dB, cm_pm at least 45 deg and cm_step at most 5 mV, and
noise is a stretch row without a bound.

| Corner | swing_vpp | cm_loop_db | cm_pm_deg | cm_step_mv | noise_uvrms |
|--------|-----------|------------|-----------|------------|-------------|
| tt_1v80_27c | 1.711 | 49.94 | 86.1 | 0.67 | 98.3 |
| tt_1v62_m40c | 1.701 | 49.41 | 85.7 | 0.48 | 96.1 |
| tt_1v62_125c | 1.204 | 48.52 | 86.0 | 0.37 | 103.6 |
| tt_1v80_m40c | 1.931 | 50.11 | 86.1 | 0.98 | 97.2 |
| tt_1v80_125c | 1.409 | 49.12 | 86.1 | 0.37 | 104.8 |
| ss_1v62_m40c | 1.708 | 49.20 | 84.4 | 0.34 | 96.4 |
| ss_1v62_125c | 1.211 | 48.16 | 85.6 | 0.44 | 103.7 |
| ss_1v80_m40c | 1.929 | 49.88 | 85.9 | 0.89 | 97.6 |
| ss_1v80_125c | 1.405 | 48.74 | 86.0 | 0.80 | 104.8 |
| ff_1v62_m40c | 1.681 | 49.70 | 86.1 | 0.40 | 95.7 |
| ff_1v62_125c | 1.185 | 48.96 | 86.2 | 0.11 | 103.2 |
| ff_1v80_m40c | 1.924 | 50.40 | 86.2 | 0.25 | 96.9 |
| ff_1v80_125c | 1.401 | 49.58 | 86.2 | 0.25 | 104.5 |
| sf_1v62_m40c | 1.732 | 49.33 | 86.2 | 0.81 | 95.3 |
| sf_1v62_125c | 1.228 | 48.64 | 86.2 | 0.88 | 102.3 |
| sf_1v80_m40c | 1.936 | 50.09 | 86.3 | 1.45 | 96.5 |
| sf_1v80_125c | 1.411 | 49.26 | 86.3 | 1.55 | 103.5 |
| fs_1v62_m40c | 1.666 | 49.39 | 84.7 | 0.39 | 96.8 |
| fs_1v62_125c | 1.176 | 48.34 | 85.6 | 0.38 | 104.8 |
| fs_1v80_m40c | 1.926 | 50.03 | 85.8 | 0.31 | 98.0 |
| fs_1v80_125c | 1.407 | 48.91 | 85.9 | 0.02 | 106.0 |

The least swing is 1.176 V at fs, 1.62 V, 125 C, the least CM loop gain
48.16 dB at ss, 1.62 V, 125 C, the least CM phase margin 84.4 deg at ss,
1.62 V, -40 C and the largest CM step error 1.55 mV at sf, 1.8 V, 125 C. The
noise of 95 to 106 uV over the signal band is the integrated output noise of
the held phase, referred by Cs/CI = 1. The rows are met on the schematic only,
because the integrator has no layout yet.

## 10 Coverage

The schematic and its figures leave out the following:

- the extracted capacitance of `pair` and `caps`, which the benches do not
  use yet, and the layout of every other cell;
- the step, integ and sample benches, so settle, idd, the yield and the sample
  and stress rows are not measured yet;
- the stress of the bootstrap devices over a clocked transient, which only a
  hand deck has read so far.
