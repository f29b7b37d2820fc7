# ------------------------------------------------------------------------
# layout_j.toml
# Smallest devices of the sizer's search, long PMOS pair
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
[coupled_vco_8g7]
topology           = "coupled"
supply             = "1.0 V"
centre             = "8.7 GHz"
tank_inductor      = "2 nH"
choke_inductor     = "3.5 nH"
inductor_q         = 4
dc_resistance      = "0.5 ohm/nH"
coupling_capacitor = "2.5 pF"
pmos_ratio         = 16
nmos_ratio         = 16
ibias_n            = "125 uA"

[coupled_vco_8g7.controls]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["160 uA", "300 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["160 uA", "230 uA", "300 uA"]

[coupled_vco_8g7.weakest]
vwell   = "0.3 V"
ibias_p = "160 uA"

[coupled_vco_8g7.M1]
w  = "6 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M2]
w  = "6 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M3]
w  = "152 um"
l  = "0.25 um"
ng = 76

[coupled_vco_8g7.M4]
w  = "152 um"
l  = "0.25 um"
ng = 76

[coupled_vco_8g7.M6]
w  = "2.5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M8]
w  = "1.25 um"
l  = "0.13 um"
ng = 1

[coupled_vco_8g7.C1]
w  = "40.8 um"
l  = "40.8 um"

[coupled_vco_8g7.C2]
w  = "40.8 um"
l  = "40.8 um"

[coupled_vco_8g7.C3]
w  = "2 um"
l  = "2 um"
