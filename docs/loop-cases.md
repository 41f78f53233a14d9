# Integrator loop cases

## 1 Design

The first integrator is modelled in its integration phase as one half circuit
with an ideal amplifier. A VCCS of transconductance gm drives the output
through an output resistance of 1000/gm, which sets 60 dB of gain. Cs and a
parasitic Cp of 0.064 pF load the summing node, CI joins the summing node to
the output and CL loads the output. With Cs = CI = CL = 0.5 pF the feedback
factor is 0.470 and the effective load CL + (1 - beta) CI is 0.765 pF. gm is
set to 1.023 mS, which makes the loop gain cross unity at exactly 100 MHz.

The switch case uses a transmission gate of sky130_fd_pr__nfet_01v8
(W = 2 um) and sky130_fd_pr__pfet_01v8 (W = 4 um), both with L = 0.15 um,
bodies at vss and vdd and gates fully on. Cs = 0.5 pF is charged through it
in the 9.6 ns sampling phase of kahsettle architecture, section 1.1.

The three cases raised in the second review of the plan all hold. The
outcomes are listed in the table below.

| Case | Subject | Outcome | Figure |
|------|---------|---------|--------|
| 1 | Feedback DAC array absent from the benches | holds | crossing 100 MHz to 61.95 MHz, beta 0.470 to 0.320 |
| 2 | Transmission gates at 1.62 V | holds | 82 kOhm and tau 41 ns at 0.8 V (ss, 1.62 V, -40 C) |
| 3 | A beta product taken as the loop gain | holds | product crosses at 78.7 MHz against 100 MHz |

## 2 Loop gain measurement

The ugf row and pm_deg take the product of A, from a current injected at the
summing nodes, and beta, from a current injected at the outputs (kahsettle
architecture, section 4). In the first injection the output carries the whole
of CI as load and CI also feeds the input forward to the output. The product
therefore sees a load of CL + CI and a right-half-plane zero at gm/CI, while
in the closed loop CI is in series with Cs + Cp.

The deck compares three measures of the same half circuit, as listed below.
The equivalent load is gm beta divided by 2 pi times the crossing.

| Measure | Crossing (MHz) | PM (deg) | Load (pF) |
|---------|----------------|----------|-----------|
| Loop broken at the VCCS control input | 100.0 | 90.1 | 0.765 |
| A beta from the two injections | 78.7 | 76.5 | 0.972 |
| T = -y12 (y21 - y12) / (y11 y22 - y12^2) | 100.0 | 90.1 | 0.765 |

The product reads the crossing 21.3 % low and the phase margin 13.6 degrees
low, so a passing design can fail the ugf row. The two-port expression is
computed from the same two injections, with the node voltages of each
injection forming a column of the impedance matrix, and it matches the broken
loop exactly. It treats every reciprocal path as part of the feedback
network, which is the usual convention for the gate-drain capacitance of the
input pair.

The ac and integ benches should derive ugf_mhz and pm_deg from the two-port
expression and keep A and beta only as diagnostics.

## 3 Feedback DAC load

The summing nodes are ports because the modulator's feedback DAC array
connects there (kahsettle architecture, section 1.2), but no bench in
section 4 places that array. With a reference equal to full scale the array
totals Cs per side. The deck adds Cdac = 0.5 pF at the summing node and keeps
gm at its 100 MHz value.

The results with and without the array are given in the table below. The
error columns follow from the simulated loop gain. The static error is
1/(1 + T0) and the dynamic error is exp(-2 pi fc t) after t = 10 ns, for a
single pole without slewing.

| Summing node | beta | Crossing (MHz) | Static error (%) | Dynamic error (%) |
|--------------|------|----------------|------------------|-------------------|
| Without Cdac | 0.470 | 100.0 | 0.21 | 0.19 |
| With Cdac 0.5 pF | 0.320 | 61.95 | 0.31 | 2.04 |

The dynamic error alone is four times the settle limit of 0.5 % once the
array is in place. Either the DAC capacitance is stated and placed at sump
and sumn in the ac, step, integ and loop benches, or the Cs units also serve
as the DAC so that no capacitance is added. The second choice drives the Cs
bottom plates to the reference levels in p2 in place of vcm.

## 4 Sampling switches at 1.62 V

The deck sweeps the level of the transmission gate from 0 V to the supply
with 1 mV across it and reads the conductance of each device. A second
analysis charges Cs from vcm = 0.55 V to 0.8 V and to 0.3 V through the same
gate in 9.6 ns. The conductance at selected levels is given in the table
below.

| Corner | 0 V | 0.3 V | 0.55 V | 0.8 V | 1.2 V | Minimum |
|--------|-----|-------|--------|-------|-------|---------|
| tt, 1.8 V, 27 C | 2.56 | 1.98 | 1.34 | 0.525 | 0.444 | 0.173 at 0.975 V |
| ss, 1.62 V, 125 C | 1.58 | 1.10 | 0.597 | 0.146 | 0.500 | 0.136 at 0.835 V |
| ss, 1.62 V, -40 C | 2.58 | 1.69 | 0.692 | 0.0122 | 0.253 | 0.0020 at 0.885 V |

Conductances are in mS. At ss, 1.62 V, -40 C and 0.8 V the NMOS conducts
12.0 uS and the PMOS 0.20 uS. The settling of Cs is given in the table below,
together with the band of levels where the time constant exceeds the phase
and the band where more than 0.05 % of a step is left after 9.6 ns.

| Corner | tau at 0.8 V | Step to 0.8 V left at end | tau > 9.6 ns | Error > 0.05 % |
|--------|--------------|---------------------------|--------------|----------------|
| tt, 1.8 V, 27 C | 0.95 ns | 0.003 % | none | 0.84 V to 1.17 V |
| ss, 1.62 V, 125 C | 3.42 ns | 3.1 % | none | 0.64 V to 1.11 V |
| ss, 1.62 V, -40 C | 41.0 ns | 26.7 % | 0.74 V to 1.06 V | 0.62 V to 1.28 V |

The step to 0.3 V settles completely at every corner. At ss, 1.62 V, -40 C
both devices are lost between 0.74 V and 1.06 V, and the peak input of 0.8 V
lies inside that band. Conductance scales with width, so a gate ten times
wider would still leave a time constant of 25 ns at 0.885 V. Note that the
band also covers a likely vcmi for an NMOS input pair, so the switch from the
summing nodes to vcmi needs the same check.

The input switches of the switches cell should have bootstrapped gates. Its
bench should sample 0.5 V differential of both signs around the stated input
common mode at every corner, and compare the transferred charge with Cs times
the input to 0.05 %. The plan should state vcm, vcmi and the input common mode
per corner.

## 5 Decks

The decks are placed in tests/cases/review and run through run.sh, which
copies the deck into a scratch folder (RUN_DIR, default build/review) and
writes the .lib line for the kit from $PDK_ROOT. The commands behind the
figures are listed in the table below.

| Deck | Case | Command |
|------|------|---------|
| loopgain_ideal.sp | 3 | `tests/cases/review/run.sh loopgain_ideal` |
| dac_load.sp | 1 | `tests/cases/review/run.sh dac_load` |
| switch_ron.sp | 2 | `tests/cases/review/run.sh switch_ron ss 1.62 -40` |
| switch_ron.sp | 2 | `tests/cases/review/run.sh switch_ron ss 1.62 125` |
| switch_ron.sp | 2 | `tests/cases/review/run.sh switch_ron tt 1.8 27` |

The ideal decks use no kit models and run in under a second. Each run of
switch_ron.sp takes about 4 s.
