# ------------------------------------------------------------------------
# probe_250.toml
# Current-biased probe sizing of coupled_vco_8g7
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# A hand-written sizing after the schematic probe of the current-biased
# core: a 250 um by 0.18 um PMOS pair on a 52 um mirrored tail, no C3, and
# a 10 um NMOS pair on a 40 um tail at 2 mA. Both mirrors repeat their
# reference 16 times.
[coupled_vco_8g7]
topology           = "coupled"
supply             = "1.0 V"
centre             = "8.7 GHz"
tank_inductor      = "2 nH"
choke_inductor     = "6.7 nH"
inductor_q         = 4
dc_resistance      = "0.5 ohm/nH"
coupling_capacitor = "2.5 pF"
pmos_ratio         = 16
nmos_ratio         = 16
ibias_n            = "125 uA"

[coupled_vco_8g7.controls]
vwell   = ["0.25 V", "1.0 V"]
ibias_p = ["160 uA", "300 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.25 V", "1.0 V"]
ibias_p = ["160 uA", "230 uA", "300 uA"]

[coupled_vco_8g7.weakest]
vwell   = "0.25 V"
ibias_p = "160 uA"

[coupled_vco_8g7.strongest]
vwell   = "0.25 V"
ibias_p = "300 uA"

[coupled_vco_8g7.M1]
w  = "10 um"
l  = "0.13 um"
ng = 4

[coupled_vco_8g7.M2]
w  = "10 um"
l  = "0.13 um"
ng = 4

[coupled_vco_8g7.M3]
w  = "250.04 um"
l  = "0.18 um"
ng = 76

[coupled_vco_8g7.M4]
w  = "250.04 um"
l  = "0.18 um"
ng = 76

[coupled_vco_8g7.M6]
w  = "3.25 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.M8]
w  = "2.5 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.C1]
w = "40.77 um"
l = "40.77 um"

[coupled_vco_8g7.C2]
w = "40.77 um"
l = "40.77 um"
