# Testbench rules

## 1 Status

The ac bench (benches/ac.sp) is the first testbench of the integrator, and
`signoff run` measures gain, ugf and pm with it on the schematic at every
corner (OTA and switches, section 4). It keeps the first two rules of the
table below. The step, integ, loop and sample benches are not built yet. The
rules come from the cases of the second plan review that hold (Integrator loop
cases, sections 2 to 4) and bind the benches and cells still to be built. Each
rule stays listed in signoff/pending under kahsettle:miss until every part it
binds exists and a run shows it.

## 2 Rules

The rules are listed in the table below with the part that must keep them.

| Part | Rule | Case |
|------|------|------|
| ac, step, integ and loop benches | The Cs units are the DAC capacitors. In p2 their bottom plates go to vdacp and vdacn through S4, which the shared circuit include drives, so no DAC capacitance is added at the summing nodes. | review-dac-load |
| ac and integ benches | ugf_mhz and pm_deg come from the two-port loop gain T = -y12 (y21 - y12) / (y11 y22 - y12^2), formed from the two current injections at the summing nodes and at the outputs. A and beta are printed only as diagnostics. The CMFB loop is measured in the same way. | review-loop-gain-product |
| switches cell | The input switches have bootstrapped gates, and the switch from the summing nodes to vcmi is sized and checked at its own level. | review-switch-overdrive |
| switches bench | The bench samples 0.5 V differential of both signs around the stated input common mode at every corner and compares the transferred charge with Cs times the input to 0.05 %. | review-switch-overdrive |

The sizing search sets vcmi to 1.37 V, and the lower end of the input
common-mode range reaches 1.242 V at ss, 1.8 V, 125 C (OTA and switches,
section 3). That level lies inside the band from 0.62 V to 1.28 V where a regular
transmission gate leaves more than 0.05 % of a step after 9.6 ns at ss,
1.62 V, -40 C (Integrator loop cases, section 4), so S1 and S2 are
bootstrapped nfet_01v8 and are checked at vcmi.
