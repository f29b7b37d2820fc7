# ------------------------------------------------------------------------
# weak_core.toml
# Family file with a core too weak to start
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- coupled_vco_8g7
# The controls are those of the first cut in tests/cases/first_cut.toml. The NMOS
# pair is halved to 2.5 um and the tail M5 to 20 um, so at tt the core
# settles at 0.185 V, below 0.4 V (signoff sim startup --schematic
# --corner tt --samples 0 on this file). With the NMOS pair cut alone
# (2, 1 and 0.5 um, tail at 40 um) the same run settled at 0.489, 0.432
# and 0.406 V, because the PMOS pair carries most of the loss.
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
