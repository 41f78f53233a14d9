ideal gm-C integrator, loop gain against A*beta and the two-port estimate
* ------------------------------------------------------------------------------
* loopgain_ideal.sp   ideal gm-C loop gain, three methods
* ------------------------------------------------------------------------------

* Integration phase, half circuit
.param cs   = 0.5p
.param ci   = 0.5p
.param cl   = 0.5p
.param cp   = 0.064p
.param a0   = 1000
.param fc   = 100meg
.param beta = {ci/(ci+cs+cp)}
.param cld  = {cl+(1-beta)*ci}

* gm is chosen so that the loop gain with finite a0 crosses exactly at fc.
.param gm   = {2*3.14159265358979*fc*cld/sqrt(beta*beta-1/(a0*a0))}
.param ro   = {a0/gm}

* Rdc only gives the summing node a DC path for the operating point.
.subckt half sum out ctl
Cs   sum  0    {cs}
Cp   sum  0    {cp}
Ci   sum  out  {ci}
Cl   out  0    {cl}
Gm   out  0    ctl  0  {gm}
Ro   out  0    {ro}
Rdc  sum  0    1e15
.ends

* Loop broken at the VCCS control input
Xbrk  sumb outb ctlb  half
Vt    ctlb 0    dc 0 ac 1

* Current injected at the summing node
Xin1  sum1 out1 sum1  half
I1    0    sum1 dc 0 ac 1

* Current injected at the output
Xin2  sum2 out2 sum2  half
I2    0    sum2 dc 0 ac 0
I3    0    out2 dc 0 ac 1

.control
set num_threads=1
ac dec 200 1k 10g

* Loop gain, true and as products
let t_true = -v(sumb)/v(ctlb)
let a_ota  = -v(out1)/v(sum1)
let b_fb   = v(sum2)/v(out2)
let t_ab   = a_ota*b_fb

* Two-port from the same two injections
let z11 = v(sum1)
let z21 = v(out1)
let z12 = v(sum2)
let z22 = v(out2)
let det = z11*z22-z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let t_2p = -y12*(y21-y12)/(y11*y22-y12*y12)

* Crossings
let m_true = mag(t_true)
let m_ab   = mag(t_ab)
let m_2p   = mag(t_2p)
meas ac ugf_true  when m_true=1 fall=1
meas ac ugf_ab    when m_ab=1   fall=1
meas ac ugf_2p    when m_2p=1   fall=1
let m_b    = mag(b_fb)
meas ac beta_1m   find m_b at=1meg

* Phase margins
let p_true = 180+180/3.14159265358979*cph(t_true)
let p_ab   = 180+180/3.14159265358979*cph(t_ab)
let p_2p   = 180+180/3.14159265358979*cph(t_2p)
meas ac pm_true   find p_true at=ugf_true
meas ac pm_ab     find p_ab   at=ugf_ab
meas ac pm_2p     find p_2p   at=ugf_2p

* Summary
let ugf_true_mhz = ugf_true/1e6
let ugf_ab_mhz   = ugf_ab/1e6
let ugf_2p_mhz   = ugf_2p/1e6
let ab_low_pct   = 100*(1-ugf_ab/ugf_true)
let gm_ms        = 1e3*@g.xbrk.gm[gain]
let load_true_pf = 1e9*gm_ms*beta_1m/(2*3.14159265358979*ugf_true)
let load_ab_pf   = 1e9*gm_ms*beta_1m/(2*3.14159265358979*ugf_ab)
print gm_ms beta_1m ugf_true_mhz ugf_ab_mhz ugf_2p_mhz ab_low_pct load_true_pf load_ab_pf pm_true pm_ab pm_2p
quit
.endc
.end
