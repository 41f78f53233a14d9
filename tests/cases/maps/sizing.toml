# ------------------------------------------------------------------------------
# sizing.toml   sizes for the array test maps
# ------------------------------------------------------------------------------

[unit]
w_finger_um = 1.5
l_um        = 0.15
fingers     = 4

[cap]
unit_w_um = 4.0
unit_l_um = 4.0
units     = 2

[loose]
unit_w_um = 4.0
unit_l_um = 4.0

[single]
w_finger_um = 1.5
l_um        = 0.15
fingers     = 1

[lvt]
device      = "nfet_01v8_lvt"
w_finger_um = 4.0
l_um        = 0.35
fingers     = 2

[nested]
unit = { device = "nfet_01v8", w_finger_um = 1.5, l_um = 0.15, fingers = 4 }
