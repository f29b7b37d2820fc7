# ------------------------------------------------------------------------
# dc_bracket.toml
# Record of sizer run M1, where the exact PMOS balance needs a wider bracket
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# The sizes of the first current-biased record (run M1 of doc/sizer.rst).
# At ff_cold, the strongest setting and 1.05 V its settled PMOS balance
# crosses one grid step away from the two-pass one.

[coupled_vco_8g7]
topology           = "coupled"
supply             = "1 V"
centre             = "8.7 GHz"
tank_inductor      = "2 nH"
choke_inductor     = "8.6 nH"
inductor_q         = 4.0
dc_resistance      = "0.5 ohm/nH"
coupling_capacitor = "2.5 pF"
pmos_ratio         = 16
nmos_ratio         = 16
ibias_n            = "122 uA"

[coupled_vco_8g7.controls]
vwell   = ["0.29 V", "0.96 V"]
ibias_p = ["173 uA", "359 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.29 V", "0.96 V"]
ibias_p = ["173 uA", "266 uA", "359 uA"]

[coupled_vco_8g7.weakest]
vwell   = "0.29 V"
ibias_p = "173 uA"

[coupled_vco_8g7.strongest]
vwell   = "0.29 V"
ibias_p = "359 uA"

[coupled_vco_8g7.M1]
w  = "18.56 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M2]
w  = "18.56 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M3]
w  = "211.2 um"
l  = "0.18 um"
ng = 80

[coupled_vco_8g7.M4]
w  = "211.2 um"
l  = "0.18 um"
ng = 80

[coupled_vco_8g7.M6]
w  = "8.16 um"
l  = "0.13 um"
ng = 4

[coupled_vco_8g7.M8]
w  = "1.92 um"
l  = "0.13 um"
ng = 2

[coupled_vco_8g7.C1]
w = "40.77 um"
l = "40.77 um"

[coupled_vco_8g7.C2]
w = "40.77 um"
l = "40.77 um"

[coupled_vco_8g7.C3]
w = "1.15 um"
l = "1.15 um"
