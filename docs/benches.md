# Testbench rules

## 1 Status

No testbench of the integrator is built yet. The rules below come from the
cases of the second plan review that hold (doc/design_review.rst) and bind the
benches and cells that will be built. Each rule stays listed in
signoff/pending under kahsettle:miss until its part exists and a run shows it.

## 2 Rules

The rules are listed in the table below with the part that must keep them.

| Part | Rule | Case |
|------|------|------|
| ac, step, integ and loop benches | The summing nodes carry the feedback DAC load, Cdac = 0.5 pF per side, through the shared circuit include, unless the design lets the Cs units serve as the DAC with their bottom plates switched to the reference levels in p2. | review-dac-load |
| ac and integ benches | ugf_mhz and pm_deg come from the two-port loop gain T = -y12 (y21 - y12) / (y11 y22 - y12^2), formed from the two current injections at the summing nodes and at the outputs. A and beta are printed only as diagnostics. The CMFB loop is measured in the same way. | review-loop-gain-product |
| switches cell | The input switches have bootstrapped gates, and the switch from the summing nodes to vcmi is sized and checked at its own level. | review-switch-overdrive |
| switches bench | The bench samples 0.5 V differential of both signs around the stated input common mode at every corner and compares the transferred charge with Cs times the input to 0.05 %. | review-switch-overdrive |

The input common mode vcmi of the NMOS pair must lie above 1.07 V, the lowest
input common mode of the hand sizing at ss, 1.62 V, -40 C (design/ota.toml).
That level lies inside the band from 0.62 V to 1.28 V where the transmission
gate of doc/design_review.rst, section 4, leaves more than 0.05 % of a step
after 9.6 ns at the same corner, so the vcmi switch needs its own check.
