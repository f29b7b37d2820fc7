# ------------------------------------------------------------------------
# weak_core.toml
# Family file with a core too weak to start
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# The first cut of tests/cases/first_cut.toml with the NMOS pair halved to
# 2.5 um on a 60 uA reference, and the PMOS tail halved by a 1.25 um M6 on
# 87 to 120 uA. At tt the core does not start (signoff sim startup
# --schematic --corner tt --samples 0 on this file prints a swing of 0 V).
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
ibias_n            = "60 uA"

[coupled_vco_8g7.controls]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["87 uA", "120 uA"]

[coupled_vco_8g7.grid]
vwell   = ["0.3 V", "1.0 V"]
ibias_p = ["87 uA", "104 uA", "120 uA"]

[coupled_vco_8g7.weakest]
vwell   = "0.3 V"
ibias_p = "87 uA"

[coupled_vco_8g7.M1]
w  = "2.5 um"
l  = "0.13 um"
ng = 1

[coupled_vco_8g7.M2]
w  = "2.5 um"
l  = "0.13 um"
ng = 1

[coupled_vco_8g7.M3]
w  = "240 um"
l  = "0.13 um"
ng = 60

[coupled_vco_8g7.M4]
w  = "240 um"
l  = "0.13 um"
ng = 60

[coupled_vco_8g7.M6]
w  = "1.25 um"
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
