{{ title }}
* ------------------------------------------------------------------------------
* held_step.sp.j2   DAC step of the integrator schematic, p2 held
* ------------------------------------------------------------------------------

.lib "{{ library }}" {{ process }}
.temp {{ temp }}
.include "{{ netlist }}"

xdut  vdd 0 vip vin vcmi vcm vdacp vdacn sump sumn outp outn cmc ibias
+     p1 p1b p1d p1db p2 p2b p2d p2db
+     bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n integrator

* ==============================================================================
* Supply, reference and levels
* ==============================================================================
vdd     vdd    0      {{ vdd }}
iref    vdd    ibias  {{ iref }}
vcmi    vcmi   0      {{ vcmi }}
vcm     vcm    0      {{ vcm }}
vinp    vip    0      {{ vcm }}
vinn    vin    0      {{ vcm }}
vdacp   vdacp  vcm    dc 0 pulse(0 {{ step_half }} 1n 10p 10p 1 2)
vdacn   vdacn  vcm    dc 0 pulse(0 {{ -step_half }} 1n 10p 10p 1 2)

* ==============================================================================
* Clocks held in p2
* ==============================================================================
vp1     p1     0      0
vp1b    p1b    0      {{ vdd }}
vp1d    p1d    0      0
vp1db   p1db   0      {{ vdd }}
vp2     p2     0      {{ vdd }}
vp2b    p2b    0      0
vp2d    p2d    0      {{ vdd }}
vp2db   p2db   0      0

* ==============================================================================
* Switch gates in p2 and load
* ==============================================================================
* S1 and S3 are held off by their own bootstrap circuits. The boosted gates of
* S2 and S4 have no DC level of their own in a held phase, so each is set
* through a servo, which is cut with the DC servos below, and floats in the
* transient as on its boost capacitor.
vboost2 boost2 0      {{ gate_top }}
vboost4 boost4 0      {{ gate_bottom }}
lbs2p   boost2 held2p 1e12
lbs2n   boost2 held2n 1e12
lbs4p   boost4 held4p 1e12
lbs4n   boost4 held4n 1e12
scut2p  held2p bs2p   closed 0 servo
scut2n  held2n bs2n   closed 0 servo
scut4p  held4p bs4p   closed 0 servo
scut4n  held4n bs4n   closed 0 servo
sshort2p boost2 held2p opened 0 servo
sshort2n boost2 held2n opened 0 servo
sshort4p boost4 held4p opened 0 servo
sshort4n boost4 held4n opened 0 servo

clp     outp   0      {{ cl }}
cln     outn   0      {{ cl }}

* ==============================================================================
* DC servos, opened 50 ps into the transient
* ==============================================================================
* Left in, the 1e12 H inductors carry the summing-node leakage through the
* transient and move Vod from its first time steps. Each servo is cut from its
* node and its inductor shorted, so the inductor current circulates and the
* node floats as in the modulator. The transient stopped at 1e-16 s with
* 1e12 H in the DC servos and failed at its first time point with 1e12 H in
* the gate servos, so every servo is lowered to 1 nH after the operating
* point, where an inductor is a short whatever its value.
esp     servop vcmi   outp outn  5e3
esn     servon vcmi   outn outp  5e3
ecm     servoc 0      value = {max(0, min(v(vdd), 0.7 + 200 * ((v(outp) + v(outn)) / 2 - v(vcm))))}
lsp     servop heldp  1e12
lsn     servon heldn  1e12
lcm     servoc heldc  1e12
scutp   heldp  sump   closed 0 servo
scutn   heldn  sumn   closed 0 servo
scutc   heldc  cmc    closed 0 servo
sshortp servop heldp  opened 0 servo
sshortn servon heldn  opened 0 servo
sshortc servoc heldc  opened 0 servo
vclosed closed 0      pwl(0 1 50p 0)
vopened opened 0      pwl(0 0 50p 1)
.model servo sw vt=0.5 vh=0 ron=1 roff=1e15

* Without a start near the held point the operating point at tt, 1.8 V fell
* through every stepping method to a slow transient start
.nodeset v(cmc)={{ vcm }} v(outp)={{ vcm }} v(outn)={{ vcm }}

.control
set num_threads=1
op
let vod_op_mv = 1e3 * (v(outp) - v(outn))
let vod_op = vod_op_mv / 1e3
set opplot = $curplot
print vod_op_mv
alter lsp = 1e-9
alter lsn = 1e-9
alter lcm = 1e-9
alter lbs2p = 1e-9
alter lbs2n = 1e-9
alter lbs4p = 1e-9
alter lbs4n = 1e-9

* The response is the difference of a run with the step and one without
tran 2p 12n
let vod_step = v(outp) - v(outn)
set steprun = $curplot
alter @vdacp[pulse] = [ 0 0 1n 10p 10p 1 2 ]
alter @vdacn[pulse] = [ 0 0 1n 10p 10p 1 2 ]
tran 2p 12n
let response = {$steprun}.vod_step - (v(outp) - v(outn))
let disturbance_mv = 1e3 * vecmax(abs(v(outp) - v(outn) - {$opplot}.vod_op))
meas tran change find response at=12n
let level_one = change * (1 - exp(-1))
let level_three = change * (1 - exp(-3))
meas tran t_one when response=level_one cross=1
meas tran t_three when response=level_three cross=1
let tau_ns = 1e9 * (t_three - t_one) / 2
let change_mv = 1e3 * change
print tau_ns change_mv disturbance_mv
quit
.endc

.end
