integrator loop gain, p2 held
* ------------------------------------------------------------------------------
* ac.sp   held-phase gain and loop gain of the integrator
* ------------------------------------------------------------------------------

* ==============================================================================
* Levels
* ==============================================================================
* Copied from design/ota.toml [conditions]. The corner's vdd comes from the
* runner, so the deck never defines it.
.param vcm_v   = 0.79
.param vcmi_v  = 1.35
.param iref_ua = 10
.param cl_pf   = 0.5

* Gate-source voltage of each bootstrapped switch as a fraction of vdd
.include $ROOT/benches/boost.inc

* ==============================================================================
* Block
* ==============================================================================
xdut  vdd 0 vip vin vcmi vcm vdacp vdacn sump sumn outp outn cmc ibias
+     p1 p1b p1d p1db p2 p2b p2d p2db
+     bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n integrator

* ==============================================================================
* Supply, reference and levels
* ==============================================================================
vdd     vdd    0      {vdd}
iref    vdd    ibias  {iref_ua * 1e-6}
vcmi    vcmi   0      {vcmi_v}
vcm     vcm    0      {vcm_v}
vinp    vip    0      {vcm_v}
vinn    vin    0      {vcm_v}
vdacp   vdacp  0      {vcm_v}
vdacn   vdacn  0      {vcm_v}

* ==============================================================================
* Clocks held in p2
* ==============================================================================
vp1     p1     0      0
vp1b    p1b    0      {vdd}
vp1d    p1d    0      0
vp1db   p1db   0      {vdd}
vp2     p2     0      {vdd}
vp2b    p2b    0      0
vp2d    p2d    0      {vdd}
vp2db   p2db   0      0

* ==============================================================================
* Switch gates in p2
* ==============================================================================
* S1 and S3 are off, their gates held low by their own bootstrap circuits. A
* bootstrapped gate that is on has no DC level of its own, so S2 and S4 are set
* through a 1e12 H servo at their level plus the bootstrap's measured drive,
* and float at ac as on the boost capacitor.
vboost2 boost2 0      {vcmi_v + boost_s2 * vdd}
vboost4 boost4 0      {vcm_v + boost_s4 * vdd}
lbs2p   boost2 bs2p   1e12
lbs2n   boost2 bs2n   1e12
lbs4p   boost4 bs4p   1e12
lbs4n   boost4 bs4n   1e12

* ==============================================================================
* Load
* ==============================================================================
clp     outp   0      {cl_pf * 1e-12}
cln     outn   0      {cl_pf * 1e-12}

* ==============================================================================
* DC servos, open above 1 Hz
* ==============================================================================
* The differential servo holds Vod at zero whatever the offset and the leakage
* of the off switches, and the CM servo holds the output common mode at vcm.
* The CM servo is clamped to the supply, because unclamped it once settled at
* cmc = 178 V with both outputs near vdd, a false operating point.
* The CM servo starts from 0.7 V, near the sink gate level, so its gain of 200
* leaves about 0.1 mV of common-mode error at ss, 1.62 V, 125 C.
esp     servop vcmi   outp outn  5e3
esn     servon vcmi   outn outp  5e3
lsp     servop sump   1e12
lsn     servon sumn   1e12
ecm     servoc 0      value = {max(0, min(v(vdd), 0.7 + 200 * ((v(outp) + v(outn)) / 2 - v(vcm))))}
lcm     servoc cmc    1e12

* ==============================================================================
* Current injection
* ==============================================================================
iinjsp  0      sump   dc 0 ac 1
iinjsn  0      sumn   dc 0 ac -1
iinjop  0      outp   dc 0 ac 0
iinjon  0      outn   dc 0 ac 0

.control
set num_threads=1

* ==============================================================================
* Operating point
* ==============================================================================
op
let vod_op_mv = 1e3 * (v(outp) - v(outn))
let vocm_op   = (v(outp) + v(outn)) / 2
let vocm_err_mv = 1e3 * (vocm_op - v(vcm))
let held      = abs(vod_op_mv) le 1 and abs(vocm_err_mv) le 1
set opplot    = $curplot
print vod_op_mv vocm_op vocm_err_mv

* ==============================================================================
* Two-port from two injections
* ==============================================================================
ac dec 50 10 10g
let z11 = v(sump) - v(sumn)
let z21 = v(outp) - v(outn)
set sumplot = $curplot

alter iinjsp acmag = 0
alter iinjsn acmag = 0
alter iinjop acmag = 1
alter iinjon acmag = -1
ac dec 50 10 10g
let z12 = v(sump) - v(sumn)
let z22 = v(outp) - v(outn)
let z11 = {$sumplot}.z11
let z21 = {$sumplot}.z21

let det        = z11 * z22 - z12 * z21
let y11        = z22 / det
let y12        = -z12 / det
let y21        = -z21 / det
let y22        = z11 / det
let loop       = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)
let loop_mag   = mag(loop)
let loop_phase = 180 + 180 / pi * cph(loop)
let gain_mag   = mag(z21 / z11)
let abeta      = mag((z21 / z11) * (z12 / z22))

* ==============================================================================
* Figures
* ==============================================================================
* A failed crossing measure leaves the value set before it, so no crossing
* reads as zero. The loop must also be below unity at the top of the sweep.
let gain_db = 20 * log10(gain_mag[0])
let ugf_hz = 0
meas ac ugf_hz when loop_mag=1 fall=1
let loop_top = loop_mag[length(loop_mag) - 1]
let crossed = ugf_hz gt 0 and loop_top lt 1
let pm_at = 0
if crossed
  meas ac pm_at find loop_phase at=ugf_hz
end
let ugf_mhz = crossed * ugf_hz / 1e6
let pm_deg = crossed * pm_at

* Diagnostic only: A beta reads the crossing low
let abeta_hz = 0
meas ac abeta_hz when abeta=1 fall=1
let abeta_mhz = abeta_hz / 1e6

* Zero for all three where the servos failed to hold Vod at zero and the
* output common mode at vcm
let held = {$opplot}.held
if held eq 0
  let gain_db = 0
  let ugf_mhz = 0
  let pm_deg = 0
end

let loop_low_db = 20 * log10(loop_mag[0])
print loop_low_db loop_top abeta_mhz crossed
print gain_db ugf_mhz pm_deg
quit
.endc

.end
