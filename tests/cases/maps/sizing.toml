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
