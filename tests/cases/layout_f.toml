# ------------------------------------------------------------------------
# layout_f.toml
# 5 um NMOS and 6 um PMOS fingers, no C3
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

[coupled_vco_8g7.controls]
vwell   = ["0.3 V", "1.0 V"]
vbias_p = ["0.0 V", "0.1 V"]

[coupled_vco_8g7.grid]
vwell   = ["0.3 V", "1.0 V"]
vbias_p = ["0.0 V", "0.05 V", "0.1 V"]

[coupled_vco_8g7.weakest]
vwell   = "0.3 V"
vbias_p = "0.1 V"

[coupled_vco_8g7.M1]
w  = "10 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M2]
w  = "10 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M3]
w  = "24 um"
l  = "0.13 um"
ng = 4

[coupled_vco_8g7.M4]
w  = "24 um"
l  = "0.13 um"
ng = 4

[coupled_vco_8g7.M5]
w  = "12 um"
l  = "0.13 um"
ng = 6

[coupled_vco_8g7.C1]
w = "38 um"
l = "38 um"

[coupled_vco_8g7.C2]
w = "38 um"
l = "38 um"
