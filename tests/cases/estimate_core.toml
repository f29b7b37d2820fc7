# ------------------------------------------------------------------------
# estimate_core.toml
# Hand-written wiring estimate of estimate_core.spice
# ------------------------------------------------------------------------
# Its forms give the figures of estimate_core.spice exactly for the block
# of estimate_block.toml, and its two cases set the fitted range. The
# small case gives a capacitance allowance, and the large case's extracted
# bench finds no resonance, so it gives none.

run   = "hand"
block = "coupled_vco_8g7"

# ---------------------------------------------------------------- resistance

[resistance."M1.D"]
form         = ["1", "M1.inverse_w"]
coefficients = [1.0, 40.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.D", "M2.D"]

[resistance."M2.D"]
form         = ["1", "M1.inverse_w"]
coefficients = [1.0, 40.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.D", "M2.D"]

[resistance."M1.S"]
form         = ["1"]
coefficients = [5.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.S", "M2.S"]

[resistance."M2.S"]
form         = ["1"]
coefficients = [5.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.S", "M2.S"]

[resistance."M1.G"]
form         = ["1"]
coefficients = [2.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.G", "M2.G"]

[resistance."M2.G"]
form         = ["1"]
coefficients = [2.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M1.G", "M2.G"]

[resistance."M3.D"]
form         = ["1"]
coefficients = [1.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.D", "M4.D"]

[resistance."M4.D"]
form         = ["1"]
coefficients = [1.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.D", "M4.D"]

[resistance."M3.S"]
form         = ["1"]
coefficients = [4.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.S", "M4.S"]

[resistance."M4.S"]
form         = ["1"]
coefficients = [4.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.S", "M4.S"]

[resistance."M3.G"]
form         = ["1"]
coefficients = [1.5]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.G", "M4.G"]

[resistance."M4.G"]
form         = ["1"]
coefficients = [1.5]
error        = 0.0
worst        = 0.0
fitted_on    = ["M3.G", "M4.G"]

[resistance."M7.D"]
form         = ["1"]
coefficients = [2.5]
error        = 0.0
worst        = 0.0
fitted_on    = ["M7.D"]

[resistance."M5.D"]
form         = ["1"]
coefficients = [2.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M5.D"]

[resistance."M5.S"]
form         = ["1"]
coefficients = [2.5]
error        = 0.0
worst        = 0.0
fitted_on    = ["M5.S"]

[resistance."M7.S"]
form         = ["1"]
coefficients = [2.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["M7.S"]

[resistance."C1.PLUS"]
form         = ["1"]
coefficients = [0.1]
error        = 0.0
worst        = 0.0
fitted_on    = ["C1.PLUS", "C2.PLUS"]

[resistance."C2.PLUS"]
form         = ["1"]
coefficients = [0.1]
error        = 0.0
worst        = 0.0
fitted_on    = ["C1.PLUS", "C2.PLUS"]

[resistance."C1.MINUS"]
form         = ["1"]
coefficients = [0.4]
error        = 0.0
worst        = 0.0
fitted_on    = ["C1.MINUS", "C2.MINUS"]

[resistance."C2.MINUS"]
form         = ["1"]
coefficients = [0.4]
error        = 0.0
worst        = 0.0
fitted_on    = ["C1.MINUS", "C2.MINUS"]

[resistance."C3.PLUS"]
form         = ["1"]
coefficients = [0.1]
error        = 0.0
worst        = 0.0
fitted_on    = ["C3.PLUS"]

[resistance."C3.MINUS"]
form         = ["1", "C3.area"]
coefficients = [0.3, 0.02]
error        = 0.0
worst        = 0.0
fitted_on    = ["C3.MINUS"]

[resistance."nsrc.pair"]
form         = ["1"]
coefficients = [5.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["nsrc.pair"]

[resistance."psrc.pair"]
form         = ["1"]
coefficients = [4.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["psrc.pair"]

# ---------------------------------------------------------------- capacitance

[capacitance.ntank_p]
form         = ["1", "M1.w"]
coefficients = [10.0, 1.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["ntank_p", "ntank_n"]

[capacitance.ntank_n]
form         = ["1", "M1.w"]
coefficients = [10.0, 1.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["ntank_p", "ntank_n"]

[capacitance.ptank_p]
form         = ["1"]
coefficients = [90.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["ptank_p", "ptank_n"]

[capacitance.ptank_n]
form         = ["1"]
coefficients = [90.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["ptank_p", "ptank_n"]

[capacitance.psrc]
form         = ["1", "M3.w"]
coefficients = [50.0, 0.5]
error        = 0.0
worst        = 0.0
fitted_on    = ["psrc"]

[capacitance.nsrc]
form         = ["1"]
coefficients = [30.0]
error        = 0.0
worst        = 0.0
fitted_on    = ["nsrc"]

# ---------------------------------------------------------------- capacitance allowance

# Wiring capacitance that the kit's model already holds, in fF per um of
# the pair's gate width on each side of the tank.
[capacitance_allowance]
unit      = "fF/um"
value     = 0.4
cases     = ["small"]
least     = 0.4
greatest  = 0.4
deviation = 0.0

[capacitance_allowance.left_out]
large = "the extracted admittance bench failed: no figures (no parallel resonance between 4 and 16 GHz)"

# ---------------------------------------------------------------- cases

[[case]]
name   = "small"
source = "hand-written"

[case.sizes]
"M1.w"  = 10.0
"M1.l"  = 0.13
"M1.ng" = 4.0
"M3.w"  = 50.0
"M3.l"  = 0.13
"M3.ng" = 10.0
"M5.w"  = 20.0
"M5.l"  = 0.13
"M5.ng" = 10.0
"M7.w"  = 8.0
"M7.l"  = 0.13
"M7.ng" = 8.0
"C1.w"  = 38.0
"C1.l"  = 38.0
"C3.w"  = 3.0
"C3.l"  = 3.0

[case.resistance]
"M1.D"      = 5.0
"M2.D"      = 5.0
"M1.S"      = 5.0
"M2.S"      = 5.0
"M1.G"      = 2.0
"M2.G"      = 2.0
"M3.D"      = 1.0
"M4.D"      = 1.0
"M3.S"      = 4.0
"M4.S"      = 4.0
"M3.G"      = 1.5
"M4.G"      = 1.5
"M7.D"      = 2.5
"M5.D"      = 2.0
"M5.S"      = 2.5
"M7.S"      = 2.0
"C1.PLUS"   = 0.1
"C2.PLUS"   = 0.1
"C1.MINUS"  = 0.4
"C2.MINUS"  = 0.4
"C3.PLUS"   = 0.1
"C3.MINUS"  = 0.48
"nsrc.pair" = 5.0
"psrc.pair" = 4.0

[case.capacitance]
ntank_p    = 20.0
ntank_n    = 20.0
ptank_p    = 90.0
ptank_n    = 90.0
psrc       = 75.0
nsrc       = 30.0

[case.bench]
fo_schematic_ghz    = 8.8
fo_extracted_ghz    = 8.5
core_schematic_ms   = -5.2
core_extracted_ms   = -4.6
allowance_ff_per_um = 0.4
core_predicted_ms   = -4.7
share               = 0.7

[[case]]
name   = "large"
source = "hand-written"

[case.sizes]
"M1.w"  = 40.0
"M1.l"  = 0.25
"M1.ng" = 16.0
"M3.w"  = 200.0
"M3.l"  = 0.45
"M3.ng" = 40.0
"M5.w"  = 80.0
"M5.l"  = 0.13
"M5.ng" = 40.0
"M7.w"  = 32.0
"M7.l"  = 0.13
"M7.ng" = 32.0
"C1.w"  = 44.0
"C1.l"  = 44.0
"C3.w"  = 10.0
"C3.l"  = 10.0

[case.resistance]
"M1.D"      = 2.0
"M2.D"      = 2.0
"M1.S"      = 5.0
"M2.S"      = 5.0
"M1.G"      = 2.0
"M2.G"      = 2.0
"M3.D"      = 1.0
"M4.D"      = 1.0
"M3.S"      = 4.0
"M4.S"      = 4.0
"M3.G"      = 1.5
"M4.G"      = 1.5
"M7.D"      = 2.5
"M5.D"      = 2.0
"M5.S"      = 2.5
"M7.S"      = 2.0
"C1.PLUS"   = 0.1
"C2.PLUS"   = 0.1
"C1.MINUS"  = 0.4
"C2.MINUS"  = 0.4
"C3.PLUS"   = 0.1
"C3.MINUS"  = 2.3
"nsrc.pair" = 5.0
"psrc.pair" = 4.0

[case.capacitance]
ntank_p    = 50.0
ntank_n    = 50.0
ptank_p    = 90.0
ptank_n    = 90.0
psrc       = 150.0
nsrc       = 30.0

[case.bench]
fo_schematic_ghz    = 8.6
core_schematic_ms   = -4.9
reason              = "the extracted admittance bench failed: no figures (no parallel resonance between 4 and 16 GHz)"
