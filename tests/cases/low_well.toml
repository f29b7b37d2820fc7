# ------------------------------------------------------------------------
# low_well.toml
# Family file with the back gate below the PMOS source
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# vwell at 0 V with the strongest ibias_p (240 uA) forward-biases the
# sources of M3 and M4 past the 0.4 V row at tt. One grid point keeps the
# run short.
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
vwell   = ["0.0 V", "1.0 V"]
ibias_p = ["175 uA", "240 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.0 V"]
ibias_p = ["240 uA"]

[coupled_vco_8g7.weakest]
vwell   = "0.3 V"
ibias_p = "175 uA"

[coupled_vco_8g7.M1]
w  = "5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M2]
w  = "5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M3]
w  = "240 um"
l  = "0.13 um"
ng = 60

[coupled_vco_8g7.M4]
w  = "240 um"
l  = "0.13 um"
ng = 60

[coupled_vco_8g7.M6]
w  = "2.5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M8]
w  = "2.5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.C1]
w = "40.8 um"
l = "40.8 um"

[coupled_vco_8g7.C2]
w = "40.8 um"
l = "40.8 um"

[coupled_vco_8g7.C3]
w = "7.3 um"
l = "7.3 um"
