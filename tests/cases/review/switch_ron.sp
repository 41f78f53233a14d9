sky130 transmission gate, on-conductance against level and sampling settling
* ------------------------------------------------------------------------------
* switch_ron.sp   transmission gate conductance and Cs settling
* ------------------------------------------------------------------------------

* Corner include sets the .lib section, vsup and .temp
.include corner.inc

.param wn   = 2
.param wp   = 4
.param lsw  = 0.15
.param cs   = 0.5p
.param vcm  = 0.55
.param vhi  = 0.8
.param vlo  = 0.3

Vdd   vdd  0    {vsup}

* Conductance sweep, 1 mV across the gate
Vlev  b    0    dc 0
Vdrop a    b    dc 1m
Vn    a    an   dc 0
Vp    a    ap   dc 0
Xn    an   vdd  b    0    sky130_fd_pr__nfet_01v8 w={wn} l={lsw}
Xp    ap   0    b    vdd  sky130_fd_pr__pfet_01v8 w={wp} l={lsw}

* Sampling steps from vcm onto Cs
Vhi   ih   0    pwl(0 {vcm} 0.1n {vhi})
Xnh   ih   vdd  ch   0    sky130_fd_pr__nfet_01v8 w={wn} l={lsw}
Xph   ih   0    ch   vdd  sky130_fd_pr__pfet_01v8 w={wp} l={lsw}
Csh   ch   0    {cs}
Vlo   il   0    pwl(0 {vcm} 0.1n {vlo})
Xnl   il   vdd  cl   0    sky130_fd_pr__nfet_01v8 w={wn} l={lsw}
Xpl   il   0    cl   vdd  sky130_fd_pr__pfet_01v8 w={wp} l={lsw}
Csl   cl   0    {cs}

.control
set num_threads=1
let vstop = @vdd[dc]-1m
dc vlev 0 $&vstop 5m

* Conductance of each device
let g_n   = i(vn)/1m
let g_p   = i(vp)/1m
let g_tg  = g_n+g_p
let cs_f  = @csh[capacitance]
meas dc g_min   min g_tg
meas dc v_gmin  min_at g_tg
meas dc g_00    find g_tg at=0
meas dc g_03    find g_tg at=0.3
meas dc g_055   find g_tg at=0.55
meas dc g_08    find g_tg at=0.8
meas dc gn_08   find g_n  at=0.8
meas dc gp_08   find g_p  at=0.8
meas dc g_12    find g_tg at=1.2
let r_min_kohm  = 1e-3/g_min
let r_08_kohm   = 1e-3/g_08
let tau_08_ns   = 1e9*cs_f/g_08
let tau_max_ns  = 1e9*cs_f/g_min
print v_gmin r_min_kohm r_08_kohm tau_08_ns tau_max_ns gn_08 gp_08
print g_00 g_03 g_055 g_08 g_12
wrdata switch_ron_dc.txt g_n g_p g_tg

* Levels where the gate is lost
* g_phase gives tau equal to the 9.6 ns phase, g_settle leaves 0.05 % after it.
let g_phase  = cs_f/9.6n
let g_settle = cs_f*ln(2000)/9.6n
meas dc v_phase_lo  when g_tg=$&g_phase  fall=1
meas dc v_phase_hi  when g_tg=$&g_phase  rise=1
meas dc v_settle_lo when g_tg=$&g_settle fall=1
meas dc v_settle_hi when g_tg=$&g_settle rise=1
print v_phase_lo v_phase_hi
print v_settle_lo v_settle_hi

* Sampling phase, 9.6 ns
tran 5p 9.6n
meas tran v_start   find v(ch) at=0
meas tran v_hi_in   find v(ih) at=9.6n
meas tran v_lo_in   find v(il) at=9.6n
meas tran v_hi_end  find v(ch) at=9.6n
meas tran v_lo_end  find v(cl) at=9.6n
let err_hi_pct = 100*(v_hi_in-v_hi_end)/(v_hi_in-v_start)
let err_lo_pct = 100*(v_lo_in-v_lo_end)/(v_lo_in-v_start)
print err_hi_pct err_lo_pct
quit
.endc
.end
