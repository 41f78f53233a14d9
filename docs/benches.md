# Testbenches

The testbenches are plain ngspice decks under benches/. Each one instantiates
the whole integrator schematic once, with its own CMFB and bootstrap circuits
inside, and feeds it from the corner's vdd, which the runner writes before
the deck. A deck therefore never defines vdd, nor the parameters that a row
sets (cm_step and cm_periods of the loop rows). The levels that a deck copies
from design/ota.toml [conditions] are plain `.param` lines, and a test
compares each one with the design file. The gate drive of the bootstrapped
switches comes from benches/boost.inc, which `kahsettle bootstrap` writes
(boost_s1 to boost_s4, the least held gate-source voltage of each switch as
a fraction of vdd).

## 1 AC bench

The ac bench (benches/ac.sp) measures the gain and the loop gain of the
integrator in the integration phase, and `signoff run` runs it at every
corner.

### 1.1 Held phase

The clocks are held in p2 by DC sources, so S2 and S4 are on and S1 and S3
are off. The block is held as listed in the table below.

| Node | Held at | Held by |
|------|---------|---------|
| p2, p2d, p1b, p1db | vdd | DC source |
| p1, p1d, p2b, p2db | 0 | DC source |
| vip, vin, vdacp, vdacn, vcm | vcm_v | DC source |
| vcmi | vcmi_v | DC source |
| ibias | 10 uA from vdd | current source |
| bs2p, bs2n | vcmi_v + boost_s2 vdd | servo through 1e12 H |
| bs4p, bs4n | vcm_v + boost_s4 vdd (the DAC level plus the drive) | servo through 1e12 H |
| bs1p, bs1n, bs3p, bs3n | low, by their own bootstrap circuits | none |
| sump, sumn | vcmi with Vod at zero | differential servo through 1e12 H |
| cmc | output common mode at vcm | CM servo through 1e12 H, clamped to 0 and vdd |
| outp, outn | load CL = 0.5 pF each | bench capacitor |

An on bootstrapped gate has no DC level of its own, so S2 and S4 are held at
their level plus the drive that the bootstrap circuit reaches. The servos
are open above 1 Hz, so at ac these gates float as on their boost
capacitors, and the real CMFB acts on the outputs. The CM servo starts from
0.7 V with a gain of 200, so it leaves (cmc - 0.7 V) / 200 of common-mode
error, about 0.2 mV at tt, 1.8 V, 27 C.

### 1.2 Injection

Two ac analyses from 10 Hz to 10 GHz (50 points per decade) inject a
differential current of 1 A, first at sump and sumn and then at outp and
outn. The node voltages of the two runs are the columns of the impedance
matrix of the two-port between the summing nodes and the outputs, and the
loop gain is T = -y12 (y21 - y12) / (y11 y22 - y12^2).

### 1.3 Figures

The operating point holds where |Vod| is at most 1 mV and the output common
mode is within 1 mV of vcm. The figures and their failing values are listed
in the table below.

| Figure | Measurement | Failing value |
|--------|-------------|---------------|
| gain_db | Vod/Vid at 10 Hz from the summing-node injection | 0 where the operating point does not hold |
| ugf_mhz | unity crossing of T | 0 where the operating point does not hold, T never falls through 1, or T is 1 or more at 10 GHz |
| pm_deg | 180 deg plus the phase of T at the crossing | 0 in the same cases as ugf_mhz |

The deck also prints vod_op_mv, vocm_err_mv, loop_low_db, loop_top and
abeta_mhz. The product of A and beta reads the crossing low and is a
diagnostic only.

## 2 Loop bench

The loop bench (benches/loop.sp) measures the swing, the common-mode loop
and the noise with p2 held, and the common-mode step with the clocks
running. `signoff run` runs it at every corner with cm_step = 0.1 V and
cm_periods = 20.

### 2.1 Held phase

The block is held as in the ac bench (section 1.1), except that the
differential servo drives Vod to a target, which is zero except in the swing
steps. Its gain is 20 on each summing node, which leaves Vod within 1/40 of
the OTA's input offset. With the 5e3 of the ac bench, Newton failed at every
operating point away from zero Vod at ff, 1.62 V, 125 C. The operating point
starts from outp and outn at vcm_v, sump and sumn at vcmi_v and cmc at 0.7 V
(`.nodeset`), because without cmc the operating point at ss, 1.62 V, -40 C
took gmin stepping.

### 2.2 Analyses

The deck runs the analyses in the table below, in this order.

| Analysis | Set-up | Figure |
|----------|--------|--------|
| op | p2 held, servos in | operating-point check |
| op and ac at 10 Hz | target stepped from 0 towards +1.2 V and towards -1.2 V in 50 mV steps | swing_vpp |
| ac | 1 kHz to 10 GHz, 50 points per decade, 1 A into cmc, then 0.5 A into each output | cm_loop_db, cm_pm_deg |
| noise | differential output, 1 kHz to 3.125 MHz | noise_uvrms |
| tran | clocks running, 50 ps step, default gmin | cm_step_mv |

The swing comes from the incremental gain Vod/Vid along the target steps,
which an ac run at 10 Hz gives at each step from a differential current at
the summing nodes. During these runs the CM servo's inductor is 1 nH, so the
output common mode is held at 10 Hz as at DC. The edge of each side is where
the gain first falls below 10^(-6/20) of its value at zero output,
interpolated between the steps, and swing_vpp is the span between the two
edges. A side whose gain never falls that far ends at 1.2 V, so the figure
then holds the swept span on that side. A dc sweep with dVod/dVid taken by
difference needed a reltol of 1e-6 to resolve Vid, and at that reltol Newton
failed along the sweep at ff, 1.62 V, 125 C.

The common-mode loop is the same two-port expression as in section 1.2, with
port 1 at cmc and port 2 at the output common mode. cm_loop_db is |T| at
100 kHz and cm_pm_deg is 180 deg plus the phase of T where |T| falls through
1.

The noise is the integrated differential output noise referred to the input
by CI/Cs, with Cs and CI copied from design/ota.toml. A decade sweep ends at
its last point below 3.125 MHz, so the rest of the band is added from the
spectrum there.

### 2.3 CM step

The transient starts in p2 from the held operating point. The servos are cut
from the block by switches that open within the first 1 ps, and their
inductors are lowered to 1 nH first, so that no leakage current is carried
into the transient. Each period starts at the rise of p2, with the edges
given in the table below.

| Clock | High from | High to |
|-------|-----------|---------|
| p2 | 0 | 9.8 ns |
| p2d | 0 | 10.0 ns |
| p1 | 10.2 ns | 19.8 ns |
| p1d | 10.2 ns | 20.0 ns |

Every edge takes 0.1 ns, and p1b, p1db, p2b and p2db are the complements.
After two settling periods vcm steps by cm_step at the rise of p2 (40 ns).
The output common-mode error against the new vcm is read 0.1 ns before the
fall of p2 in the cm_periods-th period counted from the step, at 429.7 ns for
20 periods, and cm_step_mv is its magnitude. The deck also prints
cm_before_mv, the error at the same point of the period before the step. At
tt, 1.8 V, 27 C the 50 ps step read cm_step_mv 0.69 against 0.79 at 10 ps,
for a quarter of the CPU time.

### 2.4 Figures

The operating point holds as in the ac bench (section 1.3). The figures and
their failing values are listed in the table below.

| Figure | Row | Failing value | Printed where |
|--------|-----|---------------|---------------|
| swing_vpp | swing, at least 1.0 V | 0 | the operating point does not hold |
| cm_loop_db | cm_loop, at least 30 dB | 0 | the operating point does not hold |
| cm_pm_deg | cm_pm, at least 45 deg | 0 | the operating point does not hold, or T never falls through 1, or T is 1 or more at 10 GHz |
| cm_step_mv | cm_step, at most 5 mV | 1000 | the operating point does not hold, or the transient stops before its end |
| noise_uvrms | noise, stretch | 1e6 | the operating point does not hold |

A side of the swing whose ac run finds no operating point ends at its last
good step. The
crossing measure cm_ugf_hz fails where T never falls through 1, so the bench
lists it in its may_fail.

## 3 Rules

The rules come from the cases of the second plan review that hold
(Integrator loop cases, sections 2 to 4) and bind the benches and cells. The
ac and loop benches keep the first two rules, and the step, integ and sample
benches are not built yet. Each rule stays listed in signoff/pending under
kahsettle:miss until every part it binds exists and a run shows it. The
rules are listed in the table below with the part that must keep them.

| Part | Rule | Case |
|------|------|------|
| ac, step, integ and loop benches | The Cs units are the DAC capacitors. In p2 their bottom plates go to vdacp and vdacn through S4, which the shared circuit include drives, so no DAC capacitance is added at the summing nodes. | review-dac-load |
| ac and integ benches | ugf_mhz and pm_deg come from the two-port loop gain T = -y12 (y21 - y12) / (y11 y22 - y12^2), formed from the two current injections at the summing nodes and at the outputs. A and beta are printed only as diagnostics. The CMFB loop is measured in the same way. | review-loop-gain-product |
| switches cell | The input switches have bootstrapped gates, and the switch from the summing nodes to vcmi is sized and checked at its own level. | review-switch-overdrive |
| switches bench | The bench samples 0.5 V differential of both signs around the stated input common mode at every corner and compares the transferred charge with Cs times the input to 0.05 %. | review-switch-overdrive |

The sizing search sets vcmi in design/ota.toml [conditions], and the lower
end of the input common-mode range reaches 1.254 V at ss, 1.8 V, 125 C (OTA
and switches, section 3). That level lies inside the band from 0.62 V to
1.28 V where a regular transmission gate leaves more than 0.05 % of a step
after 9.6 ns at ss, 1.62 V, -40 C (Integrator loop cases, section 4), so S1
and S2 are bootstrapped nfet_01v8 and are checked at vcmi.
