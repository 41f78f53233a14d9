switch bootstrap gate drive and supply current, clocks running
* ------------------------------------------------------------------------------
* bootstrap.sp   held gate-source voltage and vdd current of the bootstraps
* ------------------------------------------------------------------------------

* ==============================================================================
* Levels and timing
* ==============================================================================
* Copied from design/ota.toml [conditions]. The corner's vdd comes from the
* runner, so the deck never defines it.
.param vcm_v   = 0.79
.param vcmi_v  = 1.35
.param cs_pf   = 0.5
.param fs_mhz  = 50

* Input and DAC level swing per side
.param swing_v = 0.25

* The level steps and the reads below are written in ns for the 20 ns period

.param period = {1e-6 / fs_mhz}
.param half   = {period / 2}

* ==============================================================================
* Block
* ==============================================================================
xdut  vip vin vcmi vdacp vdacn sump sumn csp_top csp_bot csn_top csn_bot
+     p1 p1b p1d p1db p2 p2b p2d p2db bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n
+     vdd 0 switches

* ==============================================================================
* Supply, levels and sampling capacitors
* ==============================================================================
* The input steps in the middle of p2 and the DAC level in the middle of p1,
* while the switch that passes each is open. They move in opposite directions,
* so S3 and S4 close onto a plate at the opposite full scale in the first and
* last pair of periods.
vdd     vdd    0      {vdd}
vcmi    vcmi   0      {vcmi_v}
vsump   sump   0      {vcmi_v}
vsumn   sumn   0      {vcmi_v}
vinp    vip    0      pwl(0 {vcm_v - swing_v} 45n {vcm_v - swing_v} 45.1n {vcm_v} 85n {vcm_v}
+                         85.1n {vcm_v + swing_v})
vinn    vin    0      pwl(0 {vcm_v + swing_v} 45n {vcm_v + swing_v} 45.1n {vcm_v} 85n {vcm_v}
+                         85.1n {vcm_v - swing_v})
vdacp   vdacp  0      pwl(0 {vcm_v + swing_v} 35n {vcm_v + swing_v} 35.1n {vcm_v} 75n {vcm_v}
+                         75.1n {vcm_v - swing_v})
vdacn   vdacn  0      pwl(0 {vcm_v - swing_v} 35n {vcm_v - swing_v} 35.1n {vcm_v} 75n {vcm_v}
+                         75.1n {vcm_v + swing_v})
ccsp    csp_top csp_bot {cs_pf * 1e-12}
ccsn    csn_top csn_bot {cs_pf * 1e-12}

* ==============================================================================
* Clocks
* ==============================================================================
* Every phase is low at the operating point, so each boost capacitor starts
* charged and each gate at vss. p2 rises at 0, p2 falls at 9.8 ns and p2d at
* 10 ns, p1 rises at 10.2 ns and falls at 19.8 ns, and p1d falls at 20 ns
* (edge starts).
vp2     p2     0      pulse(0 {vdd} 0 0.1n 0.1n {half - 0.3n} {period})
vp2b    p2b    0      pulse({vdd} 0 0 0.1n 0.1n {half - 0.3n} {period})
vp2d    p2d    0      pulse(0 {vdd} 0 0.1n 0.1n {half - 0.1n} {period})
vp2db   p2db   0      pulse({vdd} 0 0 0.1n 0.1n {half - 0.1n} {period})
vp1     p1     0      pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.5n} {period})
vp1b    p1b    0      pulse({vdd} 0 {half + 0.2n} 0.1n 0.1n {half - 0.5n} {period})
vp1d    p1d    0      pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.3n} {period})
vp1db   p1db   0      pulse({vdd} 0 {half + 0.2n} 0.1n 0.1n {half - 0.3n} {period})

.control
set num_threads=1
tran 10p 120n

* ==============================================================================
* Held gate-source voltage
* ==============================================================================
* Read 0.1 ns before each phase falls, in the second period at each level
* (periods 1, 3 and 5), on both sides. The source is the terminal the netlist
* names: vcmi for S1, the top plate for S2, the bottom plate for S3 and the
* DAC level for S4.
let reads = vector(6)

let vgs1p = v(bs1p) - v(vcmi)
let vgs1n = v(bs1n) - v(vcmi)
meas tran s1p1 find vgs1p at=39.7n
meas tran s1p3 find vgs1p at=79.7n
meas tran s1p5 find vgs1p at=119.7n
meas tran s1n1 find vgs1n at=39.7n
meas tran s1n3 find vgs1n at=79.7n
meas tran s1n5 find vgs1n at=119.7n
let reads[0] = s1p1
let reads[1] = s1p3
let reads[2] = s1p5
let reads[3] = s1n1
let reads[4] = s1n3
let reads[5] = s1n5
let vgs_s1 = vecmin(reads)

let vgs2p = v(bs2p) - v(csp_top)
let vgs2n = v(bs2n) - v(csn_top)
meas tran s2p1 find vgs2p at=29.7n
meas tran s2p3 find vgs2p at=69.7n
meas tran s2p5 find vgs2p at=109.7n
meas tran s2n1 find vgs2n at=29.7n
meas tran s2n3 find vgs2n at=69.7n
meas tran s2n5 find vgs2n at=109.7n
let reads[0] = s2p1
let reads[1] = s2p3
let reads[2] = s2p5
let reads[3] = s2n1
let reads[4] = s2n3
let reads[5] = s2n5
let vgs_s2 = vecmin(reads)

let vgs3p = v(bs3p) - v(csp_bot)
let vgs3n = v(bs3n) - v(csn_bot)
meas tran s3p1 find vgs3p at=39.9n
meas tran s3p3 find vgs3p at=79.9n
meas tran s3p5 find vgs3p at=119.9n
meas tran s3n1 find vgs3n at=39.9n
meas tran s3n3 find vgs3n at=79.9n
meas tran s3n5 find vgs3n at=119.9n
let reads[0] = s3p1
let reads[1] = s3p3
let reads[2] = s3p5
let reads[3] = s3n1
let reads[4] = s3n3
let reads[5] = s3n5
let vgs_s3 = vecmin(reads)

let vgs4p = v(bs4p) - v(vdacp)
let vgs4n = v(bs4n) - v(vdacn)
meas tran s4p1 find vgs4p at=29.9n
meas tran s4p3 find vgs4p at=69.9n
meas tran s4p5 find vgs4p at=109.9n
meas tran s4n1 find vgs4n at=29.9n
meas tran s4n3 find vgs4n at=69.9n
meas tran s4n5 find vgs4n at=109.9n
let reads[0] = s4p1
let reads[1] = s4p3
let reads[2] = s4p5
let reads[3] = s4n1
let reads[4] = s4n3
let reads[5] = s4n5
let vgs_s4 = vecmin(reads)

* ==============================================================================
* Supply current over the last period
* ==============================================================================
meas tran idd_mean avg i(vdd) from=100n to=120n
let idd_ua = -1e6 * idd_mean

* ==============================================================================
* Figures
* ==============================================================================
* vdd_v lets the runner check that the corner's supply reached the deck
let vdd_v = v(vdd)[0]
print vdd_v
print vgs_s1 vgs_s2 vgs_s3 vgs_s4
print idd_ua
quit
.endc

.end
