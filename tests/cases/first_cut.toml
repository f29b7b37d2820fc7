# ------------------------------------------------------------------------
# first_cut.toml
# Hand-sized first cut of coupled_vco_8g7
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# First cut, sized by hand (doc/first_cut.rst), kept as a fixed-size case
# of the tank equations and of the tests after the sizer took the block over.
# Its 40 um PMOS tail is now 16 times the 2.5 um reference M6, and the NMOS
# pair sits on a tail of 16 times the 2.5 um M8 at 125 uA.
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
ibias_p = ["175 uA", "240 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["175 uA", "208 uA", "240 uA"]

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
