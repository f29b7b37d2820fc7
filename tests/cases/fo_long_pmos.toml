# ------------------------------------------------------------------------
# fo_long_pmos.toml
# Long PMOS pair run near cut-off
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# A PMOS pair of 40 um by 0.45 um, whose tail runs down to near cut-off at
# an ibias_p of 11 uA, where the gate-to-well capacitance of the pair is
# about as large as its gate-source capacitance. The 18 um NMOS pair sits
# on a 200 uA reference, and the case does not start at tt or ss_hot on
# the schematic (listed in fo_cases.toml). 6 nH chokes and a 10 um C3,
# after the schematic probe of the sizer issue.
[coupled_vco_8g7]
topology           = "coupled"
supply             = "1.0 V"
centre             = "8.7 GHz"
tank_inductor      = "2 nH"
choke_inductor     = "6 nH"
inductor_q         = 4
dc_resistance      = "0.5 ohm/nH"
coupling_capacitor = "2.5 pF"
pmos_ratio         = 16
nmos_ratio         = 16
ibias_n            = "200 uA"

[coupled_vco_8g7.controls]
vwell   = ["0.5 V", "1.0 V"]
ibias_p = ["11 uA", "144 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.5 V", "1.0 V"]
ibias_p = ["11 uA", "78 uA", "144 uA"]

[coupled_vco_8g7.weakest]
vwell   = "1.0 V"
ibias_p = "11 uA"

[coupled_vco_8g7.M1]
w  = "18 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M2]
w  = "18 um"
l  = "0.13 um"
ng = 8

[coupled_vco_8g7.M3]
w  = "40 um"
l  = "0.45 um"
ng = 8

[coupled_vco_8g7.M4]
w  = "40 um"
l  = "0.45 um"
ng = 8

[coupled_vco_8g7.M6]
w  = "1.5 um"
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
w = "10 um"
l = "10 um"
