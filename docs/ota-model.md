# OTA model

## 1 Design

`kahsettle ota SIZING --corner CORNER --vdd V` predicts the figures of the
NMOS-input folded cascode in the integration phase of the first integrator
from the gm/ID and switch tables (gm/ID tables, sections 1 and 3). The model
is kahsettle/ota.py. Its circuit is the one netlisted by the sizing deck
(benches/sizing/loop.sp.j2), so each device of the deck is a group of the
model.

| Group | Device | Drain | Gate | Source |
|-------|--------|-------|------|--------|
| pair | nfet_01v8 | folding node | summing node | tail |
| tail_cascode | nfet_01v8 | tail | vbnct | middle |
| tail | nfet_01v8 | middle | vbn | vss |
| psource | pfet_01v8 | folding node | vbp | vdd |
| pcascode | pfet_01v8 | output | vbpc | folding node |
| ncascode | nfet_01v8 | output | vbnc | low |
| sink | nfet_01v8 | low | cmc | vss |

The bias network is fed from the 10 uA reference into `ibias`. An NMOS diode
(reference) sets vbn for the tail and for the NMOS bias sinks, and a PMOS
diode (pbias) sets vbp for the sources. Each cascode gate comes from a long
diode of its own (pcbias, ncbias, tcbias) fed by a mirror of vbn or vbp. The
CMFB is represented by its capacitors from each output to cmc and by the
replica that sets its refresh level, and cmc is held by the CM servo of the
deck.

The model works in four steps, all at the corner's table:

1. The bias voltages follow from the diodes at their currents, and the tail
   and source currents from the mirrors at their own VDS. The folding-branch
   current is the source current less half the tail current, and cmc is the
   sink gate voltage that carries it, as the CM servo sets it.
2. The node voltages with zero differential output and the output common
   mode at vcm follow by fixed-point iteration, and every device's operating
   point is read from the table, with the overlap capacitances of its bin
   added to the operating-point capacitances, which leave them out. A device
   counts as saturated while its VDS exceeds VDSAT by 50 mV.
3. The half circuit of the integration phase is solved as a nodal admittance
   matrix: Cs in series with S2 and S4, CI, CL and Cc + Cr on the output, the
   pair's capacitance and the junctions of S1 and S2 at the summing node and
   the top plate, the drain overlaps of the off switches S1 and S3, and the
   folding node with its own capacitance. The on switches S2 and S4 add no
   gate capacitance, because a bootstrapped gate follows its source in p2
   (DR21). Two current
   injections, at the summing node and at the output, give the two-port loop
   gain T = -y12 (y21 - y12) / (y11 y22 - y12^2), as the benches take it
   (Integrator loop cases, section 2). gain_db is Vod/Vid at 10 Hz.
4. The settling figures come from the settling model. beta, ceq and tau are
   its feedback factor, closed-loop load and time constant Ceq/gm, with the
   pair's gate-drain capacitance counted at the summing node with its Miller
   factor 1 + gm1/(gm5 + gmb5), because the folding node swings that much
   against it. The slew rate of each output edge is the edge current over
   beta Ceq, where the rising side gets half the tail current and the falling
   side the smaller of that and the folding-branch current. veff_mv is that
   output slew rate over pi GBW, 2 I/(beta gm1), because the settling model
   compares Veff with the output step. The small-signal response of the same
   half circuit to a DAC step is solved in time through the exponential of
   its state matrix. tau_step_ns is read from it at the 1/e and e^-3 points,
   as the sizing deck reads its transient, and its error at the read, 0.1 ns
   before p2 falls and so 9.7 ns into the 10 ns phase, gives
   gb_norm = -ln(error)/pi. That GB_norm counts the folding
   node, the switches and the feedforward through CI, which a single pole at
   the crossover leaves out. settle_pct is the mean of the two edges' errors of
   the settling model at that GB_norm for the 0.2 V step, plus the static
   error of the finite gain.

The swing is found by the row's own rule. The differential output is stepped
in 4 mV steps with the sinks at their cmc, the current of each output branch
is solved from its NMOS stack, the folding node from its PMOS cascode, and the
incremental gain gm1 (Rup || Rdown) of both sides is averaged. swing_vpp is
twice the differential output at which that gain has fallen by 6 dB. cm_loop_db
is the CMFB loop gain at 100 kHz of the common-mode half circuit, closed
through Cc + Cr to the sink gates, with the tail and its cascode in the loop
(DR24). It is formed by the same two-port expression from injections at cmc
and at the output. The input range runs between the vcmi at which the tail
cascode and the one at which the pair meets the saturation margin, each with
the pair's VGS at the tail voltage of that edge. The noise is the thermal noise of the pair, the sources and the
sinks (gamma = 1) and of S2 and S4, integrated from 1 kHz to 3.125 MHz and
referred to the input by Cs/CI. The sigma of each branch current comes from
the kit's threshold mismatch (sw_mm_vth0 over sqrt(W L) with the device's
geometry factor, each finger drawn alone) and the gm/ID of each mirror, with
the reference and the PMOS diode shared by the tail and the sources (DR27).
idd is twice the source current plus the bias branches, the reference, the
replica and the bootstrap circuits.

The switched-capacitor CMFB is described in the integration phase. Cr is
switched in p1 between vcm and the refresh level cmref, and in p2 it sits from
its output to cmc beside Cc, so each output sees Cc + Cr (150 fF) to cmc. A
differential signal leaves cmc at rest, so that capacitance loads the output
of the half circuit and counts in the closed-loop load of the settling
figures. In the common-mode half circuit it is the coupling from the output
to cmc, which divides against the sink gates. Adding Cr to Cc cost the hand
sizing 5 % of its crossover (117.4 to 111.6 MHz at ss, 1.62 V, 125 C) and
raised its CM loop gain by 2.3 dB, close to the 2.35 dB that the capacitive
divider alone gives (DR26).

The replica is a copy of one output branch and half the tail at
1/replica_scale (4), whose diode-connected sink sets cmref. It is counted in
idd by its source current, the current of the main source times the ratio of
its fingers, which is a quarter of one side's source current. The refresh
level is exact only when every replica count is the copied count over the
scale, or over twice the scale for the tail and tail cascode, so the search
keeps those groups at whole multiples and `ota.replica_misfits` names any
group that is not.

Each of the eight bootstrapped switches draws its recharge current from vdd.
The model counts 4 uA per switch, 32 uA in all, which is the held-out
prototype's figure. It is the constant BOOTSTRAP_CURRENT in kahsettle/ota.py
and will be replaced by the figure that the bootstrap bench measures. The
figures replica_ua and bootstrap_ua give both parts of idd.

## 2 Hand sizing

The hand sizing, kept as tests/cases/ota/hand.toml, is the first point at
which the model is checked. The sizing search has since replaced it in
design/ota.toml (OTA and switches, section 2), and it stays as the case of the
comparisons below. The groups are listed in the table below, with fingers of 2 um per side
for the output branch.

| Group | L (um) | Fingers | Group | L (um) | Fingers |
|-------|--------|---------|-------|--------|---------|
| pair | 0.25 | 16 | reference | 0.5 | 2 |
| tail | 0.5 | 48 | pbias_sink, pbias | 0.5 | 2, 4 |
| tail_cascode | 0.5 | 48 | pcbias_sink, pcbias | 0.5, 2.0 | 1, 1 |
| psource | 0.5 | 80 | ncbias_source, ncbias | 0.5, 2.0 | 7, 1 |
| pcascode | 0.5 | 34 | tcbias_source, tcbias | 0.5, 2.0 | 7, 1 |
| ncascode | 0.5 | 12 | | | |
| sink | 1.0 | 22 | | | |

The levels are vcm = 0.75 V and vcmi = 1.30 V, and Cc = 100 fF and
Cr = 50 fF. The replica has 6, 6, 20, 9, 3 and 6 fingers for the tail, tail
cascode, source, PMOS cascode, NMOS cascode and sink. The PMOS cascode and the
sink of this sizing (34 and 22 fingers) are no multiples of 4, so their
replica counts are rounded and the hand replica's refresh level is not exact. S1 to S4 are bootstrapped nfet_01v8 of 2, 3, 4 and 4 fingers of
4/0.15 um, with the gate held 0.95 VDD above the source.

## 3 Predicted figures

The figures below were printed by `kahsettle ota tests/cases/ota/hand.toml --corner
CORNER --vdd V` on 2026-12-22, with Cc + Cr on the outputs, the whole-branch
replica and the bootstrap current counted. Every device is saturated at these
six points.

| Figure | tt 1.8 V 27 C | ss 1.62 V 125 C | ss 1.62 V -40 C | ff 1.62 V -40 C | ff 1.62 V 125 C | ss 1.8 V 125 C |
|--------|------|------|------|------|------|------|
| gain_db | 66.64 | 64.68 | 67.27 | 66.43 | 63.90 | 65.39 |
| ugf_mhz | 131.9 | 111.6 | 142.9 | 146.0 | 115.9 | 112.5 |
| pm_deg | 80.0 | 80.8 | 79.0 | 79.4 | 81.2 | 80.7 |
| beta | 0.462 | 0.462 | 0.460 | 0.461 | 0.463 | 0.462 |
| tau_ns | 1.111 | 1.316 | 1.017 | 0.994 | 1.264 | 1.309 |
| tau_step_ns | 0.893 | 1.090 | 0.782 | 0.787 | 1.070 | 1.080 |
| gb_norm | 3.27 | 2.64 | 3.79 | 3.75 | 2.70 | 2.67 |
| sr_rise_vus | 112.0 | 113.9 | 108.0 | 108.9 | 115.1 | 114.4 |
| sr_fall_vus | 76.0 | 77.8 | 65.2 | 66.4 | 79.9 | 81.3 |
| veff_mv | 168.9 | 204.7 | 132.7 | 132.0 | 202.1 | 212.9 |
| settle_pct | 0.104 | 0.151 | 0.095 | 0.104 | 0.158 | 0.139 |
| swing_vpp | 1.744 | 1.259 | 1.738 | 1.756 | 1.286 | 1.489 |
| icmr_low_v | 1.146 | 1.227 | 1.131 | 1.078 | 1.161 | 1.234 |
| cm_loop_db | 50.1 | 48.1 | 49.5 | 50.0 | 48.9 | 48.5 |
| noise_uvrms | 26.6 | 33.4 | 22.3 | 22.2 | 32.8 | 33.5 |
| r_s2s4_worst_ohm | 133 | 218 | 145 | 100 | 168 | 189 |
| branch_ua | 73.5 | 75.6 | 63.4 | 64.0 | 77.1 | 79.0 |
| sigma_branch_ua | 11.45 | 9.68 | 12.26 | 12.65 | 10.02 | 9.86 |
| replica_ua | 45.5 | 46.6 | 42.1 | 42.3 | 47.1 | 47.5 |
| idd_ma | 0.500 | 0.510 | 0.466 | 0.469 | 0.515 | 0.520 |

The falling edge is the slow one at every corner, because the folding-branch
current lies below half the tail current. The sigma of the folding-branch
current is 13 % to 20 % of its value. It is set by the few-finger devices of
the bias network, first the two-finger sink of the PMOS diode and then the
four-finger diode itself, so the bias devices need more fingers before the
yield row (DR27).

The branch sigmas were compared once with ngspice outside CI, on 2026-12-21.
The sizing deck of section 4 at tt, 1.8 V, 27 C was run 40 times at an
operating point with the kit's tt_mm section and `.option seed=N` for N = 1
to 40, and the drain currents of the cascodes, the tail and one source were
read. The standard deviations are given in the table below against the
model. The standard error of a 40-sample deviation is about 11 %.

| Current | Model mean (uA) | ngspice mean (uA) | Model sigma (uA) | ngspice sigma (uA) |
|---------|------|------|------|------|
| tail | 216.7 | 215.2 | 10.4 | 12.4 |
| source, one side | 181.8 | 180.3 | 13.8 | 12.6 |
| folding branch, one side | 73.5 | 72.7 | 11.45 | 8.6 |

The model reads the folding-branch sigma 33 % high, so the 4-sigma rule of
the search will be conservative with it. The two sides' branch currents
moved together (correlation 0.994), because the sinks, which share cmc, set
the current of each side.

## 4 Model against ngspice

The sizing deck is rendered from the hand sizing by `ota.sizing_deck` and run
with ngspice-45. It holds the whole OTA with its bias network from the 10 uA
reference and the replica, Cs, CI, CL and Cc + Cr (one 150 fF capacitor per
side) as bench capacitors, S2 and S4 as real
bootstrapped devices with their gates held at DC, S1 and S3 off, the DC
servos of the ac bench (kahsettle architecture, section 4) and the two injections of
the two-port loop gain. Two runs inject at cmc and at both outputs together,
which gives the common-mode loop gain at 100 kHz from the same two-port
expression as the model. tau is read from a held-phase transient of a 10 mV
DAC step, as the difference of a run with the step and one without. The
figures of the deck's runs on 2026-12-22 (the deck of tests/test_ota.py) are
given in the table below against the bounds of the comparison.

| Figure | tt 1.8 V 27 C model | ngspice | ss 1.62 V 125 C model | ngspice | Bound |
|--------|------|------|------|------|------|
| gain_db | 66.64 | 66.72 | 64.68 | 64.70 | 3 dB |
| ugf_mhz | 131.9 | 129.6 | 111.6 | 109.5 | 30 % |
| pm_deg | 80.0 | 78.9 | 80.8 | 79.8 | 5 deg |
| tau_ns | 1.111 | 0.908 | 1.316 | 1.108 | 30 % |
| tau_step_ns | 0.893 | 0.908 | 1.090 | 1.108 | 10 % |
| idd_ma without the bootstraps | 0.4684 | 0.4685 | 0.4784 | 0.4785 | 5 % |
| cm_loop_db | 50.11 | 49.64 | 48.07 | 47.65 | 1 dB |

The deck holds no bootstrap circuits, so the model's idd is compared without
their 32 uA.

The operating points agree to a few millivolts at tt (tail 476 mV, folding
node 1.542 V, sink drain 184 mV, cmc 0.699 V in both). The model reads the
crossover 1.8 % high at tt and 1.9 % high at ss, 1.62 V, 125 C. Most of that
is the gate capacitance of S2 (about 2 fF per finger on each side), which the
deck's DC-held gate puts on the summing node and the top plate, and which the
model leaves out. Before Cr was counted, a trial run of the model with that
capacitance added gave 137.2 MHz at tt against 136.4 MHz from ngspice. Before
the model counted the
overlap capacitances, which the operating-point vectors of the tables leave
out, it read the crossover 6.5 % high. tau is the time constant Ceq/gm of the
settling model, and the transient settles 16 % to 18 % faster than that. The
step response of the half circuit, which counts the folding node, the
switches and the feedforward through CI, reads 1.6 % below the transient at
both corners. The model reads the common-mode loop about 0.5 dB high at both
corners, which was not traced.

The replica's output cmref drives nothing in the deck. At the operating point
it lay 0.18 mV below cmc at tt, 1.8 V, 27 C and 0.12 mV below at ss, 1.62 V,
125 C for the searched sizing of design/ota.toml, whose replica counts are
exact. The hand replica, with its two rounded counts, lay 6.4 mV and 7.6 mV
below (operating-point runs of the deck on 2026-12-22).

The three DC servos set the operating point and are opened 50 ps into each
transient, where a switch cuts each from its node and shorts its inductor.
Left in, their 1e12 H inductors carried the junction leakage of the switches
at ss, 1.62 V, 125 C and moved Vod by hundreds of millivolts from the first
time steps (DR20). The transients keep ngspice's default gmin, because a gmin
of 1e-15 stalled the transient operating point of some mismatch samples
(DR39). With the servos opened, the run without a step moved Vod by less than
2e-6 mV at both corners, and the 10 mV step gave a 9.99 mV change.

## 5 Coverage

The model covers the integration phase with p2 held, at the five table
corners and at either supply. It leaves out the following:

- the sampling phase, the bootstrap circuits apart from their recharge
  current, and the charge the switches inject;
- slewing beyond the settling model's relations, which take the linear error
  of the half circuit but treat the slewing part as a single pole, and the
  common-mode disturbance of unequal edges;
- the flicker noise and the noise of the bias network and the CMFB;
- the CMFB's own switches and their junctions on the outputs and cmc, its
  static offset and its refresh phase;
- the CM servo's hold of cmc at every output level in the swing sweep, where
  cmc stays at its value for zero output;
- mismatch of the input pair (offset), which the settle figure subtracts.
