# ------------------------------------------------------------------------------
# sink_20.toml   20 sink fingers, sink just out of saturation at ss_m40c
# ------------------------------------------------------------------------------

[source]
made_by = "tests/cases/ota/hand.toml with sink.fingers 22 changed to 20"
command = "kahsettle ota tests/cases/ota/sink_20.toml --corner ss_m40c --vdd 1.62"

# ==============================================================================
# Conditions
# ==============================================================================

[conditions]
vcm_v   = 0.75
vcmi_v  = 1.30
iref_ua = 10
cs_pf   = 0.5
ci_pf   = 0.5
cl_pf   = 0.5
fs_mhz  = 50
vstep_v = 0.2

# ==============================================================================
# OTA groups, fingers per side for the output branch
# ==============================================================================
# An NMOS pair folds into PMOS sources and cascodes, with NMOS cascodes over
# NMOS sinks at the outputs. cmc drives the sinks, and the tail is cascoded to
# keep its output conductance out of the common-mode loop.

[pair]
device      = "nfet_01v8"
w_finger_um = 2.0
l_um        = 0.25
fingers     = 16

[tail]
device      = "nfet_01v8"
w_finger_um = 2.0
l_um        = 0.5
fingers     = 48

[tail_cascode]
device      = "nfet_01v8"
w_finger_um = 2.0
l_um        = 0.5
fingers     = 48

[psource]
device      = "pfet_01v8"
w_finger_um = 2.0
l_um        = 0.5
fingers     = 80

[pcascode]
device      = "pfet_01v8"
w_finger_um = 2.0
l_um        = 0.5
fingers     = 34

[ncascode]
device      = "nfet_01v8"
w_finger_um = 2.0
l_um        = 0.5
fingers     = 12

[sink]
device      = "nfet_01v8"
w_finger_um = 2.0
l_um        = 1.0
fingers     = 20

# ==============================================================================
# Bias network from the 10 uA reference
# ==============================================================================
# reference sets vbn for the tail and every NMOS bias sink, pbias sets vbp,
# and the cascode gates come from long diodes of their own.

[bias]
reference     = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 2 }
pbias_sink    = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 2 }
pbias         = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 4 }
pcbias_sink   = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 1 }
pcbias        = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 2.0, fingers = 1 }
ncbias_source = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 7 }
ncbias        = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 2.0, fingers = 1 }
tcbias_source = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 7 }
tcbias        = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 2.0, fingers = 1 }

# ==============================================================================
# CMFB and switches
# ==============================================================================
# Cc stays from each output to cmc, and Cr joins it there in p2. The replica
# copies one output branch and half the tail at 1/4 scale. The PMOS cascode
# and the sink of this sizing are no multiples of 4, so their replica counts
# are rounded and the refresh level is not exact. The model counts only the
# replica's source current.

[cmfb]
cc_ff         = 100
cr_ff         = 50
replica_scale = 4
cap_unit      = { device = "sky130_fd_pr__cap_mim_m3_1", unit_w_um = 4.85, unit_l_um = 4.85 }
cc_units      = 2
cr_units      = 1
switch_n      = { device = "nfet_01v8_lvt", w_finger_um = 1.0, l_um = 0.5, fingers = 2 }
switch_p      = { device = "pfet_01v8_lvt", w_finger_um = 1.0, l_um = 0.5, fingers = 2 }
dummy_n       = { device = "nfet_01v8_lvt", w_finger_um = 1.0, l_um = 0.5, fingers = 1 }
dummy_p       = { device = "pfet_01v8_lvt", w_finger_um = 1.0, l_um = 0.5, fingers = 1 }

[replica]
tail         = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 6 }
tail_cascode = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 6 }
psource      = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 20 }
pcascode     = { device = "pfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 9 }
ncascode     = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 0.5, fingers = 3 }
sink         = { device = "nfet_01v8", w_finger_um = 2.0, l_um = 1.0, fingers = 6 }

# Bootstrapped nfet_01v8 fingers of 4/0.15 um, gate held boost x VDD above the
# source while on
[switches]
boost = 0.95
s1    = { device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.15, fingers = 2 }
s2    = { device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.15, fingers = 3 }
s3    = { device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.15, fingers = 4 }
s4    = { device = "nfet_01v8", w_finger_um = 4.0, l_um = 0.15, fingers = 4 }

# ==============================================================================
# Capacitor array
# ==============================================================================

[bootstrap]
nmos = { device = "nfet_01v8", w_finger_um = 1, l_um = 0.15 }
pmos = { device = "pfet_01v8", w_finger_um = 1, l_um = 0.15 }
cap  = { device = "nfet_01v8", w_finger_um = 4, l_um = 2 }
s1   = { cap = 13, mc = 2, mp = 3, my = 1, mb = 2, mi = 1, mxn = 1, mxp = 1, mg1 = 1, mg2 = 1, mg3 = 3 }
s2   = { cap = 26, mc = 4, mp = 8, my = 1, mb = 6, mi = 3, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 4 }
s3   = { cap = 22, mc = 4, mp = 8, my = 1, mb = 6, mi = 3, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 4 }
s4   = { cap = 17, mc = 4, mp = 6, my = 1, mb = 4, mi = 2, mxn = 1, mxp = 1, mg1 = 2, mg2 = 1, mg3 = 3 }

[caps]
device         = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um      = 7.76
unit_l_um      = 7.76
units          = 4
value_ff       = 500.6

[caps.calculation]
model      = "C = 2.0 fF/um2 x (w + 0.15 um) x (l + 0.15 um), the kit's typical MIM model"
unit_ff    = 125.14
units      = "4 units per capacitor, so Cs+, Cs-, CI+ and CI- are 500.6 fF each against 0.5 pF"
