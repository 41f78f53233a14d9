ideal gm-C integrator, loop gain with and without the feedback DAC array
* ------------------------------------------------------------------------------
* dac_load.sp   DAC array load on the summing node
* ------------------------------------------------------------------------------

* Integration phase, half circuit
.param cs   = 0.5p
.param ci   = 0.5p
.param cl   = 0.5p
.param cp   = 0.064p
.param cdac = 0.5p
.param a0   = 1000
.param fc   = 100meg
.param beta = {ci/(ci+cs+cp)}
.param cld  = {cl+(1-beta)*ci}

* gm is set for a 100 MHz crossing without the DAC array and then kept.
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

.subckt halfdac sum out ctl
Xh   sum  out  ctl  half
Cd   sum  0    {cdac}
.ends

* Loop broken at the VCCS control input
Xnod  sum0 out0 ctl0  half
V0    ctl0 0    dc 0 ac 1
Xdac  sum1 out1 ctl1  halfdac
V1    ctl1 0    dc 0 ac 1

.control
set num_threads=1
ac dec 200 10 10g

* Loop gain and feedback factor
let t0 = -v(sum0)/v(ctl0)
let t1 = -v(sum1)/v(ctl1)
let m0 = mag(t0)
let m1 = mag(t1)
let b0 = mag(v(sum0)/v(out0))
let b1 = mag(v(sum1)/v(out1))
meas ac ugf_nodac when m0=1 fall=1
meas ac ugf_dac   when m1=1 fall=1
meas ac beta_nodac find b0 at=1meg
meas ac beta_dac   find b1 at=1meg
meas ac tdc_nodac  find m0 at=10
meas ac tdc_dac    find m1 at=10

* Errors after one integration phase
let ugf_nodac_mhz  = ugf_nodac/1e6
let ugf_dac_mhz    = ugf_dac/1e6
let static_nodac_pct  = 100/(1+tdc_nodac)
let static_dac_pct    = 100/(1+tdc_dac)
let dynamic_nodac_pct = 100*exp(-2*3.14159265358979*ugf_nodac*10n)
let dynamic_dac_pct   = 100*exp(-2*3.14159265358979*ugf_dac*10n)
print ugf_nodac_mhz ugf_dac_mhz beta_nodac beta_dac
print static_nodac_pct static_dac_pct dynamic_nodac_pct dynamic_dac_pct
quit
.endc
.end
