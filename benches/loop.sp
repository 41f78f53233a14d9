integrator swing, CMFB loop, CM step and noise
* ------------------------------------------------------------------------------
* loop.sp   swing, common-mode loop, CM step and noise of the integrator
* ------------------------------------------------------------------------------

* ==============================================================================
* Levels and timing
* ==============================================================================
* Copied from design/ota.toml [conditions]. The corner's vdd and the row's
* cm_step and cm_periods come from the runner, so the deck never defines them.
.param vcm_v   = 0.79
.param vcmi_v  = 1.35
.param iref_ua = 10
.param cs_pf   = 0.5
.param ci_pf   = 0.5
.param cl_pf   = 0.5
.param fs_mhz  = 50

* Gate-source voltage of each bootstrapped switch as a fraction of vdd
.include $ROOT/benches/boost.inc

* Two settling periods, the vcm step at the rise of p2, and the read 0.1 ns
* before the fall of p2 in the cm_periods-th period counted from the step.
* t_read is written without spaces, so that the runner sees it use cm_periods.
.param period = {1e-6 / fs_mhz}
.param half   = {period / 2}
.param t_step = {2 * period}
.param t_read = {t_step+(cm_periods-1)*period+half-0.3e-9}
.param t_stop = {t_read + 0.1e-9}

* Read by the control block
.csparam stop_at    = {t_stop}
.csparam read_at    = {t_read}
.csparam before_at  = {t_step - half - 0.3e-9}
.csparam referred   = {ci_pf / cs_pf}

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
vcm     vcm    0      dc {vcm_v} pulse({vcm_v} {vcm_v + cm_step} {t_step} 0.1n 0.1n 1 2)
vinp    vip    0      {vcm_v}
vinn    vin    0      {vcm_v}
vdacp   vdacp  0      {vcm_v}
vdacn   vdacn  0      {vcm_v}

* ==============================================================================
* Clocks, held in p2 at DC and running in the transient
* ==============================================================================
* Each period starts at the rise of p2, and the transient starts in p2 as the
* operating point does. p2 falls at 9.8 ns and p2d 0.2 ns later; p1 runs from
* 10.2 ns to 19.8 ns and p1d falls 0.2 ns after it.
vp2     p2     0      dc {vdd} pulse({vdd} 0 {half - 0.2n} 0.1n 0.1n {half + 0.1n} {period})
vp2b    p2b    0      dc 0     pulse(0 {vdd} {half - 0.2n} 0.1n 0.1n {half + 0.1n} {period})
vp2d    p2d    0      dc {vdd} pulse({vdd} 0 {half} 0.1n 0.1n {half - 0.1n} {period})
vp2db   p2db   0      dc 0     pulse(0 {vdd} {half} 0.1n 0.1n {half - 0.1n} {period})
vp1     p1     0      dc 0     pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.5n} {period})
vp1b    p1b    0      dc {vdd} pulse({vdd} 0 {half + 0.2n} 0.1n 0.1n {half - 0.5n} {period})
vp1d    p1d    0      dc 0     pulse(0 {vdd} {half + 0.2n} 0.1n 0.1n {half - 0.3n} {period})
vp1db   p1db   0      dc {vdd} pulse({vdd} 0 {half + 0.2n} 0.1n 0.1n {half - 0.3n} {period})

* ==============================================================================
* Load
* ==============================================================================
clp     outp   0      {cl_pf * 1e-12}
cln     outn   0      {cl_pf * 1e-12}

* ==============================================================================
* Servos, open above 1 Hz and cut at the start of the transient
* ==============================================================================
* The differential servo drives the summing nodes around vcmi until Vod equals
* the target, which is zero except in the swing steps. Its gain is 20, which
* leaves Vod within 1/40 of the OTA offset. With the ac bench's 5e3, Newton
* failed at every operating point away from zero Vod at ff, 1.62 V, 125 C and
* fell back to source stepping, about 20 s of CPU each. The CM servo holds the
* output common mode at vcm through cmc, clamped to the supply (unclamped it
* once settled at cmc = 178 V). S1 and S3 are off in p2 and their gates stay
* with their bootstrap circuits. S2 and S4 are held at their level plus the
* measured bootstrap drive, because an on bootstrapped gate has no DC level.
vtarget target 0      0
evodset vodset outn   target 0   1
esp     servop vcmi   outp vodset  20
esn     servon vcmi   vodset outp  20
ecm     servoc 0      value = {max(0, min(v(vdd), 0.7 + 200 * ((v(outp) + v(outn)) / 2 - v(vcm))))}
vboost2 boost2 0      {vcmi_v + boost_s2 * vdd}
vboost4 boost4 0      {vcm_v + boost_s4 * vdd}

lsp     servop heldsp 1e12
lsn     servon heldsn 1e12
lcm     servoc heldc  1e12
lbs2p   boost2 held2p 1e12
lbs2n   boost2 held2n 1e12
lbs4p   boost4 held4p 1e12
lbs4n   boost4 held4n 1e12

* Left in, the 1e12 H inductors carry the summing-node and gate leakage into
* the transient and upset its first time steps, so each servo is cut from its
* node in the first 1 ps. The inductors are lowered to 1 nH before the
* transient, which leaves nothing to store when the leakage is cut.
* The cuts are XSPICE switches, whose resistance follows v(closed) without a
* state. ngspice's own switch element made Newton fall back to gmin stepping
* at every point of a dc sweep of the target at tt, 1.8 V, 27 C. A cut over
* 50 ps left the servos acting through 1 nH long enough to kick cmc by 5 mV.
acutsp %v(closed) (heldsp sump) cut
acutsn %v(closed) (heldsn sumn) cut
acutc  %v(closed) (heldc cmc)   cut
acut2p %v(closed) (held2p bs2p) cut
acut2n %v(closed) (held2n bs2n) cut
acut4p %v(closed) (held4p bs4p) cut
acut4n %v(closed) (held4n bs4n) cut
vclosed closed 0      pwl(0 1 1p 0)
.model cut aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=1 log=TRUE)

* Start at the held levels, with cmc at the CM servo's start. Without cmc the
* operating point at ss, 1.62 V, -40 C took gmin stepping.
.nodeset v(outp)={vcm_v} v(outn)={vcm_v} v(sump)={vcmi_v} v(sumn)={vcmi_v} v(cmc)=0.7

* ==============================================================================
* Current injection
* ==============================================================================
* A differential current at the summing nodes for the swing, which is also the
* reference of the noise analysis, then one current into cmc and one split
* equally into both outputs for the common-mode loop
isump   0      sump   dc 0 ac 0
isumn   0      sumn   dc 0 ac 0
icmc    0      cmc    dc 0 ac 1
icmop   0      outp   dc 0 ac 0
icmon   0      outn   dc 0 ac 0

.control
set num_threads=1

* ==============================================================================
* Operating point
* ==============================================================================
op
let vod_op_mv   = 1e3 * (v(outp) - v(outn))
let vocm_op     = (v(outp) + v(outn)) / 2
let vocm_err_mv = 1e3 * (vocm_op - v(vcm))
let cmc_op      = v(cmc)
let held        = abs(vod_op_mv) le 1 and abs(vocm_err_mv) le 1
set opplot      = $curplot
print vod_op_mv vocm_op vocm_err_mv cmc_op

* ==============================================================================
* Swing
* ==============================================================================
* The target steps outward from zero on each side in 50 mV steps, and at each
* step an ac run at 10 Hz gives the incremental gain Vod/Vid from a
* differential current at the summing nodes. The CM servo's inductor is
* lowered to 1 nH for these runs, so that it holds the output common mode at
* 10 Hz as at DC. Left open, the capacitive CMFB alone held it there, and with
* Vod away from zero the gain read up to 18 times its value at zero at ss,
* 1.62 V, -40 C. While the gain is within 6 dB of its value at zero, the servo
* holds Vod at the target to better than 1e-4 of it, so the target stands for
* Vod. A side ends at its first step below the floor, interpolated back to
* the floor, or else at 1.2 V, where the figure reads the swept span on that
* side.
* A dc sweep with dVod/dVid taken by difference needed a reltol of 1e-6 to
* resolve Vid, and at that reltol Newton failed along the sweep at ff, 1.62 V,
* 125 C.
alter isump acmag = 1
alter isumn acmag = -1
alter lcm = 1e-9
let edges = vector(2)
let side  = 0
let floor = 10 ^ (-6 / 20)
let gain  = 0
foreach sign 1 -1
  let step = 0
  let target_last = 0
  let rel_last = 1
  let edge = 1.2 * ($sign)
  let open = 1
  while open
    let target = 0.05 * step * ($sign)
    alter vtarget dc = $&target
    ac lin 1 10 10
    strcmp ac_same $curplot $opplot
    if $ac_same ne 0
      let {$opplot}.gain = mag((v(outp) - v(outn)) / (v(sump) - v(sumn)))
      set acplot = $curplot
      setplot $opplot
      destroy $acplot
    else
      let gain = 0
    end

    * An ac run that found no operating point ends the side at the last step
    if step eq 0
      let gain_zero = gain
    end
    let rel = gain / (gain_zero + 1e-12)
    if rel lt floor
      let edge = target_last
      if $ac_same ne 0
        let edge = target_last + (target - target_last) * (rel_last - floor) / (rel_last - rel)
      end
      let open = 0
    else
      if abs(target) gt 1.2 - 0.025
        let open = 0
      else
        let target_last = target
        let rel_last = rel
        let step = step + 1
      end
    end
  end
  let edges[side] = edge
  let side = side + 1
end
alter vtarget dc = 0
alter isump acmag = 0
alter isumn acmag = 0
alter lcm = 1e12

let swing_high   = edges[0]
let swing_low    = edges[1]
let swing_vpp    = swing_high - swing_low
let gain_zero_db = 20 * log10(gain_zero + 1e-12)
print gain_zero_db swing_high swing_low

* ==============================================================================
* Common-mode loop
* ==============================================================================
ac dec 50 1k 10g
let c11 = v(cmc)
let c21 = (v(outp) + v(outn)) / 2
set cmcplot = $curplot

alter icmc acmag = 0
alter icmop acmag = 0.5
alter icmon acmag = 0.5
ac dec 50 1k 10g
let c12 = v(cmc)
let c22 = (v(outp) + v(outn)) / 2
let c11 = {$cmcplot}.c11
let c21 = {$cmcplot}.c21

let det           = c11 * c22 - c12 * c21
let y11           = c22 / det
let y12           = -c12 / det
let y21           = -c21 / det
let y22           = c11 / det
let cm_loop       = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)
let cm_loop_mag   = mag(cm_loop)
let cm_loop_phase = 180 + 180 / pi * cph(cm_loop)

* A failed crossing measure leaves the value set before it, so no crossing
* reads as zero. The loop must also be below unity at the top of the sweep.
meas ac cm_loop_at find cm_loop_mag at=100k
let cm_loop_db = 20 * log10(cm_loop_at)
let cm_ugf_hz = 0
meas ac cm_ugf_hz when cm_loop_mag=1 fall=1
let cm_loop_top = cm_loop_mag[length(cm_loop_mag) - 1]
let cm_crossed = cm_ugf_hz gt 0 and cm_loop_top lt 1
let cm_pm_at = 0
if cm_crossed
  meas ac cm_pm_at find cm_loop_phase at=cm_ugf_hz
end
let cm_ugf_mhz = cm_crossed * cm_ugf_hz / 1e6
let cm_pm_deg = cm_crossed * cm_pm_at
set cmplot = $curplot
print cm_loop_top cm_ugf_mhz

* ==============================================================================
* Noise
* ==============================================================================
* A decade sweep stops at its last point below 3.125 MHz, so the rest of the
* band is added from the spectrum there. A linear sweep, which ends on the
* band edge, gave nan as its total on the schematic.
noise v(outp, outn) isump dec 50 1k 3.125meg
set totalplot = $curplot
setplot previous
let last        = length(frequency) - 1
let tail        = onoise_spectrum[last] * onoise_spectrum[last] * (3.125e6 - frequency[last])
let noise_total = sqrt({$totalplot}.onoise_total * {$totalplot}.onoise_total + tail)
let noise_uvrms = 1e6 * noise_total * referred
set noiseplot = $curplot

* ==============================================================================
* CM step, clocks running
* ==============================================================================
* The servos only set the operating point of the transient, where an inductor
* is a short whatever its value, so the inductors are lowered to 1 nH. With
* 1e12 H the held-phase step of the sizing decks stopped at 1e-16 s.
alter lsp = 1e-9
alter lsn = 1e-9
alter lcm = 1e-9
alter lbs2p = 1e-9
alter lbs2n = 1e-9
alter lbs4p = 1e-9
alter lbs4n = 1e-9

* At tt the 50 ps step read cm_step_mv 0.69 against 0.79 at 10 ps, for a
* quarter of the CPU time. A transient that stops early reads 1 V.
set before_tran = $curplot
tran 50p $&stop_at
strcmp tran_same $curplot $before_tran
let tran_done = 0
if $tran_same ne 0
  let tran_done = time[length(time) - 1] ge stop_at * (1 - 1e-6)
end

let cm_step_mv = 1e3
if tran_done
  let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
  meas tran cm_error_read find cm_error at=$&read_at
  meas tran cm_error_before find cm_error at=$&before_at
  let cm_step_mv = 1e3 * abs(cm_error_read)
  let cm_before_mv = 1e3 * cm_error_before
  print cm_before_mv
end

* ==============================================================================
* Figures
* ==============================================================================
set tranplot = $curplot
setplot $opplot
let cm_loop_db  = {$cmplot}.cm_loop_db
let cm_pm_deg   = {$cmplot}.cm_pm_deg
let noise_uvrms = {$noiseplot}.noise_uvrms
let cm_step_mv  = {$tranplot}.cm_step_mv
let tran_done   = {$tranplot}.tran_done

* Failing values for all five where the servos failed to hold Vod at zero and
* the output common mode at vcm
if held eq 0
  let swing_vpp = 0
  let cm_loop_db = 0
  let cm_pm_deg = 0
  let cm_step_mv = 1e3
  let noise_uvrms = 1e6
end

print tran_done
print swing_vpp cm_loop_db cm_pm_deg cm_step_mv noise_uvrms
quit
.endc

.end
