# Behavioural modulator study

## 1 Architecture

The behavioural modulator (kahsettle/modulator.py) is the low-distortion
cascade 2(4b)-1-1-1(4b) of section 3 of "A Wideband Low-Power Cascade
Sigma-Delta Modulator Based on Considerations of the Integrator Settling
Behavior". Every integrator is H(z) = z^-1/(1 - z^-1), the oversampling ratio
is 8 and the full scale is 1.0 Vpp differential, which is 1 in the model's
units. The stages are listed in the table below.

| Stage | Order | Quantizer | Integrator input | DAC level |
|-------|-------|-----------|------------------|-----------|
| 1 | 2 | 4 bit, 16 levels from -1 to +1 | X - V1, then x1 | 1 |
| 2 | 1 | 1 bit | w1 - v1 - 0.5 v2 | 0.5 |
| 3 | 1 | 1 bit | w2 - 0.5 v2 - 0.5 v3 | 0.5 |
| 4 | 1 | 4 bit | w3 - 0.5 v3 - v4 | 1 |

The first stage feeds the input forward to its quantizer,
w1 = X + 2 x1 + x2, so V1 = X + (1 - z^-1)^2 E1 and both of its integrators
(Cs/CI = 1) see only shaped quantization noise. Each later stage takes the
quantization error of the stage before, w - c v, where c is that stage's DAC
level. The digital cancellation then leaves
Y = X z^-3 + E4 (1 - z^-1)^5, equation (15) of the paper with N = 4.

The paper's list of scaling factors names g_i1 twice. It is read as
g_i1 = 1, g_i2 = 1 and g_i3 = 0.5 for the middle stages, and g_N1 = 1,
g_N2 = 0.5 and g_N3 = 1 for the last. The value g_i2 = 1 fits stage 2, which
follows the 4-bit first stage. Stage 3 follows a 1-bit stage, whose DAC level
is 0.5, so it takes g_32 = 0.5 like the last stage. Taken as written,
g_32 = 1 gives the same output after one more digital path, but the third
integrator then also takes the 0.5 DAC step of stage 2, and its largest input
rises from 1.0 to 1.5 of full scale. Both readings are run by the tests
(tests/test_modulator.py).

The conventional stage that the input levels are compared with is the
second-order Boser-Wooley loop with a 1-bit quantizer, integrator gains of
0.5 and feedback of 0.5 to both integrators. It is the first stage of the
classic cascades that the paper compares with in section 3, and it gives the
same noise transfer function (1 - z^-1)^2.

## 2 Integrator model

Each sample, every integrator takes the step d of that sample, which is
Cs/CI times the difference of its input and its DAC level. The step passes
through the settling model (kahsettle/settling.py) at that sample's own
level, Vnorm = d times 0.25 V per side, with the OTA's GB_norm and
Veff = SR/(pi GBW). The error of that step is equation (12), (13) or full
slewing, whichever applies. Finite DC gain A enters through the charge
balance at the summing node, so each update is
x(n+1) = p x(n) + s d (1 - error), with s = 1/(1 + 1/(A beta)) and
p = 1 - s (Cs/CI)/A. The feedback factor is beta = CI/(CI + Cs), because each
Cs unit is also a DAC unit and the summing node has no other capacitance in
the model. In a later stage the DAC levels of both stages are applied to
the one sampling capacitor, whose Cs/CI is g1.

A batch of OTA parameter sets runs in one pass, because the state of every
integrator is a numpy array over the batch. The same OTA is applied to every
integrator, as in the paper's Fig. 5. The run also counts the samples in
which a 4-bit quantizer's input lies more than half a step beyond its outer
level, and prints their share as overload_pct.

## 3 Input levels at -3 dBFS

The level that sets the settling of an integrator is its step,
|Cs/CI (input - DAC level)|, which equals the input of the low-distortion
stage's first integrator since its Cs/CI is 1. The share of samples at each
level of the first integrator's step is given in the table below, for a
-3 dBFS sine at bin 983 of 65536 samples (0.24 of the band, the paper's
3 MHz in 12.5 MHz). No quantizer was overloaded.

| Level (full scale) | Low-distortion (%) | Conventional (%) |
|--------------------|--------------------|------------------|
| 0 to 0.1 | 68.89 | 0.00 |
| 0.1 to 0.2 | 29.05 | 29.80 |
| 0.2 to 0.3 | 2.06 | 19.62 |
| 0.3 to 0.4 | 0.00 | 12.80 |
| 0.4 to 0.5 | 0.00 | 10.17 |
| 0.5 to 0.9 | 0.00 | 27.61 |
| 0.9 and above | 0.00 | 0.00 |

The largest first-integrator input of the low-distortion stage is 0.260 of
full scale, 0.130 V differential (largest_input_fs and largest_input_vdiff). The settle row steps by vstep = 0.2 V
differential, 0.400 of full scale, so the row's step is larger than any step
the first integrator takes at -3 dBFS, with a margin of 0.140 of full scale
(70 mV differential). It is also the linear limit of equation (10) at
Veff = 200 mV, so every step of the first integrator settles linearly at that
Veff. The conventional stage reaches 0.854 of full scale.

## 4 Ideal SNDR

The ideal SNDR is given in the table below beside the published figure and
the hand figure. The hand figure is the noise of a uniform 4-bit quantization
error (step 2/15) shaped by (1 - z^-1)^5 and integrated over the band.

| Figure | SNDR (dB) |
|--------|-----------|
| behavioural model, 65536 samples, Hann window | 82.26 |
| hand noise floor | 82.56 |
| published, Fig. 6(a) of the paper | 84.2 |

The model lies 0.3 dB below its hand floor and 1.9 dB below the published
figure. The comparison with the published figure is printed and gates
nothing. The paper does not state its full-scale reference or its quantizer
levels, so the gap was not traced further.

## 5 SNDR against GB_norm

The SNDR with a finite GB_norm in every integrator is given in the table
below, at Veff = 200 mV (so SR = pi Veff GB_norm fs at fs = 50 MHz). All 16
sets ran in one pass.

| GB_norm | SR (V/us) | SNDR, ideal gain (dB) | SNDR, 55 dB (dB) |
|---------|-----------|-----------------------|------------------|
| 0.5 | 15.7 | 53.49 | 53.42 |
| 0.75 | 23.6 | 61.66 | 61.52 |
| 1.0 | 31.4 | 68.88 | 68.65 |
| 1.25 | 39.3 | 75.25 | 74.39 |
| 1.5 | 47.1 | 79.51 | 78.32 |
| 2.0 | 62.8 | 82.24 | 81.23 |
| 2.5 | 78.5 | 82.36 | 81.83 |
| 3.0 | 94.3 | 82.06 | 81.29 |

With ideal gain the SNDR is within 0.2 dB of its ideal value from
GB_norm = 2 upward, which agrees with the paper's statement that the
proposed cascade needs a gain-bandwidth product of only 2 fs. Differences
of a few tenths of a dB are not resolved by one record. The ideal run at the
neighbouring tone bins 979 to 987 gave 82.12 to 82.52 dB (`simulate` and
`sndr` called from Python on 2026-12-21, outside the command). Below that the first integrators settle
linearly but incompletely, so their gain is low and the first stage's
quantization error leaks past the cancellation. With the paper's non-ideal
set (55 dB, GB_norm = 2, here at Veff = 200 mV) the loss against the ideal case is 1.0 dB, against
1.7 dB in the paper, which also counts 0.1 % capacitor mismatch.

## 6 Run

The figures of sections 3 to 5 come from the run below, made by `make study`
on 2026-12-21. It writes summary.txt, sweep.csv, histogram.png, spectrum.png
and sweep.png into build/modulator. The seconds are recorded in the
Budget record, section 3.

    kahsettle modulator --out build/modulator

The samples, the OSR, the amplitude and the stage pattern can be set with
`--samples`, `--osr`, `--amplitude` and `--pattern`. A pattern is the first
stage's order (1 or 2) and later stages of order 1, each with its bits in
parentheses where it has more than one. An OSR below 1, an amplitude that
is not a number or above 0 dBFS, and a pattern of another form each fail
with a message and write nothing.

## 7 Limits of the model

The model leaves out capacitor mismatch, thermal and kT/C noise, clock
jitter, the parasitic capacitance at the summing node, DAC unit mismatch and
the difference between the rising and falling slew rates of the OTA. The
conventional stage is run ideal only.
