# ------------------------------------------------------------------------
# sizer_explicit.toml
# First cut with every size explicit, for the sizer tests
# ------------------------------------------------------------------------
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

[coupled_vco_8g7.budget]
start_up_margin = 1.3
swing_margin    = 0.10
current_margin  = 0.03
span_margin     = 0.10
low_margin      = 0.0
high_margin     = 0.035
balance_margin  = 0.05
stress_margin   = 0.05
forward_margin  = 0.10
saturation_margin = "0 V"

[coupled_vco_8g7.search]
seed        = 1
population  = 2
generations = 1

[coupled_vco_8g7.controls]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["175 uA", "240 uA"]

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
