{{ title }}
* ------------------------------------------------------------------------------
* loop.sp.j2   hand-sized OTA in the integrator, p2 held
* ------------------------------------------------------------------------------

.lib "{{ library }}" {{ process }}
.temp {{ temp }}
* ngspice's default gmin is kept, because 1e-15 stalled the transient
* operating point of some mismatch samples once the servos were switches.
.option interp

* ==============================================================================
* Supply, reference and levels
* ==============================================================================
vdd    vdd   0  {{ vdd }}
iref   vdd   ibias  {{ iref }}
vcmi   vcmi  0  {{ vcmi }}
vcm    vcm   0  {{ vcm }}
vdacp  dacp  vcm  dc 0 pulse(0 {{ step_half }} 1n 10p 10p 1 2)
vdacn  dacn  vcm  dc 0 pulse(0 {{ -step_half }} 1n 10p 10p 1 2)

* ==============================================================================
* Bias network
* ==============================================================================
{% for line in bias -%}
{{ line }}
{% endfor %}
* ==============================================================================
* OTA core
* ==============================================================================
{% for line in core -%}
{{ line }}
{% endfor %}
* ==============================================================================
* Switches in p2: S2 and S4 on, S1 and S3 off
* ==============================================================================
{% for line in switches -%}
{{ line }}
{% endfor %}
* ==============================================================================
* Integrator capacitors and load
* ==============================================================================
csp   topp  botp  {{ cs }}
csn   topn  botn  {{ cs }}
cip   sump  outp  {{ ci }}
cin   sumn  outn  {{ ci }}
clp   outp  0     {{ cl }}
cln   outn  0     {{ cl }}
ccp   outp  cmc   {{ cc }}
ccn   outn  cmc   {{ cc }}



* ==============================================================================
* DC servos, open above 1 Hz and opened 50 ps into the transient
* ==============================================================================
* The differential servo sets Vod to zero whatever the offset, and the CM
* servo holds the output common mode at vcm through cmc. Left in through the
* transient, the 1e12 H inductors carry the junction leakage of the switches
* and move Vod from the first time steps. Each servo is therefore cut from its
* node and its inductor shorted, so the inductor current circulates and the
* node floats as in the modulator. The CM servo is clamped to the supply as in
* the ac bench, because at ss, 1.62 V, 125 C the operating point failed
* without the clamp at the default gmin.
esp      servop  vcmi   outp  outn  5e3
esn      servon  vcmi   outn  outp  5e3
ecm      servoc  0      value = {max(0, min(v(vdd), {{ cmc_start }} + 200 * ((v(outp) + v(outn)) / 2 - v(vcm))))}
lsp      servop  heldp  1e12
lsn      servon  heldn  1e12
lcm      servoc  heldc  1e12
scutp    heldp   sump   closed  0  servo
scutn    heldn   sumn   closed  0  servo
scutc    heldc   cmc    closed  0  servo
sshortp  servop  heldp  opened  0  servo
sshortn  servon  heldn  opened  0  servo
sshortc  servoc  heldc  opened  0  servo
vclosed  closed  0      pwl(0 1 50p 0)
vopened  opened  0      pwl(0 0 50p 1)
.model servo sw vt=0.5 vh=0 ron=1 roff=1e15

* A start near the held point halved the CPU time of the deck at ss, 1.62 V, 125 C
.nodeset v(cmc)={{ vcm }} v(outp)={{ vcm }} v(outn)={{ vcm }}

* ==============================================================================
* Current injection
* ==============================================================================
iinjsp  0  sump  dc 0 ac 1
iinjsn  0  sumn  dc 0 ac -1
iinjop  0  outp  dc 0 ac 0
iinjon  0  outn  dc 0 ac 0
icmc    0  cmc   dc 0 ac 0
icmop   0  outp  dc 0 ac 0
icmon   0  outn  dc 0 ac 0

.control
set num_threads=1
op
let vod_op_mv = 1e3 * abs(v(outp) - v(outn))
let idd_ma = -1e3 * i(vdd)
let vocm_op = (v(outp) + v(outn)) / 2
let vod_op = v(outp) - v(outn)
set opplot = $curplot
print vod_op_mv idd_ma vocm_op v(tail) v(fp) v(lowp) v(cmc) v(sump)

ac dec 100 1 10g
let z11 = v(sump) - v(sumn)
let z21 = v(outp) - v(outn)
set sumrun = $curplot
alter iinjsp acmag = 0
alter iinjsn acmag = 0
alter iinjop acmag = 1
alter iinjon acmag = -1
ac dec 100 1 10g
let z12 = v(sump) - v(sumn)
let z22 = v(outp) - v(outn)
let z11 = {$sumrun}.z11
let z21 = {$sumrun}.z21

let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let loop = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)
let loop_mag = mag(loop)
let loop_phase = 180 + 180 / pi * cph(loop)
let gain_mag = mag(z21 / z11)
let product = mag((z21 / z11) * (z12 / z22))
meas ac gain_low find gain_mag at=10
meas ac ugf when loop_mag=1 fall=1
meas ac pm find loop_phase at=ugf
meas ac ugf_product when product=1 fall=1
let gain_db = 20 * log10(gain_low)
let ugf_mhz = ugf / 1e6
let pm_deg = pm
let ugf_product_mhz = ugf_product / 1e6
print gain_db ugf_mhz pm_deg ugf_product_mhz

* Common-mode loop at 100 kHz from the same two-port expression, with one
* injection at cmc and one of equal currents at both outputs
alter iinjop acmag = 0
alter iinjon acmag = 0
alter icmc acmag = 1
ac lin 1 100k 100k
let c11 = v(cmc)
let c21 = (v(outp) + v(outn)) / 2
set cmcrun = $curplot
alter icmc acmag = 0
alter icmop acmag = 0.5
alter icmon acmag = 0.5
ac lin 1 100k 100k
let c12 = v(cmc)
let c22 = (v(outp) + v(outn)) / 2
let c11 = {$cmcrun}.c11
let c21 = {$cmcrun}.c21
let cdet = c11 * c22 - c12 * c21
let k11 = c22 / cdet
let k12 = -c12 / cdet
let k21 = -c21 / cdet
let k22 = c11 / cdet
let cm_loop = -k12 * (k21 - k12) / (k11 * k22 - k12 * k12)
let cm_loop_db = 20 * log10(mag(cm_loop))
print cm_loop_db

* Closed-loop time constant of a small DAC step, as the difference of a run
* with the step and one without. The servos are lowered to 1 nH after the
* operating point, where an inductor is a short whatever its value, because
* the held step of the schematic stopped at 1e-16 s with 1e12 H.
alter lsp = 1e-9
alter lsn = 1e-9
alter lcm = 1e-9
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
