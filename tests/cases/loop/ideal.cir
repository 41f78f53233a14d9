ideal integrator block under the loop bench's figures
* ------------------------------------------------------------------------------
* ideal.cir   ideal block with the integrator's ports for the loop bench
* ------------------------------------------------------------------------------

* ==============================================================================
* Block
* ==============================================================================
.param gm_ms     = 10
.param ro_k      = 10
.param pos_ua    = 60
.param neg_ua    = 45
.param offset_mv = 0
.param gcm_ms    = 0.5
.param cmc_level = 0.7
.param pole_mhz  = 50
.param cc_ff     = 100
.param cp_ff     = 100
.param cs_pf     = 0.5
.param cmfb_ms   = 0.06
.param cm_mv     = 0
.param twopi     = 6.283185307179586

* The differential current saturates at pos_ua where Vod is positive and at
* neg_ua where it is negative, so the 6 dB edges of Vod lie at 0.70627 Ro
* times each. The limit moves from pos_ua to neg_ua within 0.1 uV of zero
* input, far inside the edges. offset_mv is an input offset of the stage. The split node carries the current times Ro, so that
* it is solved to the voltage tolerance of a volt-sized node. The sinks take gcm times a filtered cmc from both outputs, and
* in p1 the refresh pulls cmc until the output common mode is cm_mv above vcm.
.subckt integrator vdd vss vip vin vcmi vcm vdacp vdacn sump sumn outp outn cmc ibias
+ p1 p1b p1d p1db p2 p2b p2d p2db bs1p bs1n bs2p bs2n bs3p bs3n bs4p bs4n
csump  sump  vss   {cs_pf * 1e-12}
csumn  sumn  vss   {cs_pf * 1e-12}
bstage stage vss   v = v(sump, sumn) + {offset_mv * 1e-3}
bimax  imax  vss   v = {(pos_ua + neg_ua) * 5e-7} - {(pos_ua - neg_ua) * 5e-7} * tanh(v(stage) * 1e7)
bsplit split vss   v = {ro_k * 1e3} * v(imax) * tanh({gm_ms * 1e-3} * v(stage) / v(imax))
bip    0     outp  i = -v(split) * {0.5e-3 / ro_k} + {gcm_ms * 1e-3} * ({cmc_level} - v(cmf))
bin    0     outn  i = v(split) * {0.5e-3 / ro_k} + {gcm_ms * 1e-3} * ({cmc_level} - v(cmf))
rop    outp  vcm   {ro_k * 1e3}
ron    outn  vcm   {ro_k * 1e3}
ccp    outp  cmc   {cc_ff * 1e-15}
ccn    outn  cmc   {cc_ff * 1e-15}
cpar   cmc   vss   {cp_ff * 1e-15}
ebuf   cmb   vss   cmc vss 1
rf     cmb   cmf   1k
cf     cmf   vss   {1 / (twopi * 1k * pole_mhz * 1e6)}
bcmfb  0     cmc   i = {cmfb_ms * 1e-3} * v(p1) / v(vdd) * ((v(outp) + v(outn)) / 2 - v(vcm) - {cm_mv * 1e-3})

* Loads that give the unused ports a DC path
rbias  ibias vss   10k
rbs1p  bs1p  vss   1meg
rbs1n  bs1n  vss   1meg
rbs3p  bs3p  vss   1meg
rbs3n  bs3n  vss   1meg
.ends integrator
