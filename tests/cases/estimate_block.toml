# ------------------------------------------------------------------------
# estimate_block.toml
# Block of the hand-written estimate and extraction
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
pmos_ratio         = 10
nmos_ratio         = 8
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
w  = "20 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M2]
w  = "20 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M3]
w  = "100 um"
l  = "0.18 um"
ng = 20

[coupled_vco_8g7.M4]
w  = "100 um"
l  = "0.18 um"
ng = 20

[coupled_vco_8g7.M6]
w  = "4 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M8]
w  = "2 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.C1]
w = "40 um"
l = "40 um"

[coupled_vco_8g7.C2]
w = "40 um"
l = "40 um"

[coupled_vco_8g7.C3]
w = "5 um"
l = "5 um"
