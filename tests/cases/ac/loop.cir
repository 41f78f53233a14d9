ideal two-pole integrator loop under the ac bench's figures
* ------------------------------------------------------------------------------
* loop.cir   ideal loop for the figures of the ac bench
* ------------------------------------------------------------------------------

* ==============================================================================
* Integration phase
* ==============================================================================
.param cs_pf     = 0.5
.param ci_pf     = 0.5
.param cl_pf     = 0.5
.param a0        = 1000
.param gm_ms     = 1.0
.param pole_mhz  = 300
.param offset_mv = 0
.param vcm_mv    = 0
.param peak_ms   = 0
.param peak_ghz  = 10
.param twopi     = 6.283185307179586

* Each half senses its own summing node through a buffer, a pole and an
* optional second-order high-pass path that lifts the loop above unity near
* peak_ghz. Rdc only gives the summing node a DC path.
.subckt half sum out offset=0
rdc    sum   0     1e15
cs     sum   0     {cs_pf * 1e-12}
ci     sum   out   {ci_pf * 1e-12}
cl     out   0     {cl_pf * 1e-12}
ro     out   0     {a0 / (gm_ms * 1e-3)}
esense sense 0     sum   0  1
voff   shift sense {offset * 1e-3}
rpole  shift slow  1k
cpole  slow  0     {1 / (twopi * 1k * pole_mhz * 1e6)}
gmain  out   0     slow  0  {gm_ms * 1e-3}
chp1   sense hp1   {1 / (twopi * 1k * peak_ghz * 1e9)}
rhp1   hp1   0     1k
ehp    hp1b  0     hp1   0  1
chp2   hp1b  hp2   {1 / (twopi * 1k * peak_ghz * 1e9)}
rhp2   hp2   0     1k
gpeak  out   0     hp2   0  {peak_ms * 1e-3}
.ends half

xp  sump  outp  half  offset={offset_mv}
xn  sumn  outn  half

* The outputs sit near 0 V, so vcm moves the common-mode error
vcm vcm   0     {vcm_mv * 1e-3}

* ==============================================================================
* Current injection, as in the ac bench
* ==============================================================================
iinjsp  0  sump  dc 0 ac 1
iinjsn  0  sumn  dc 0 ac -1
iinjop  0  outp  dc 0 ac 0
iinjon  0  outn  dc 0 ac 0
