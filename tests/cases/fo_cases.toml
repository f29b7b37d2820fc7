# ------------------------------------------------------------------------
# fo_cases.toml
# Fixed-size cases of make check-fo and their listed misses
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- cases
[[case]]
name   = "first_cut"
family = "tests/cases/first_cut.toml"
about  = "the hand-sized first cut of coupled_vco_8g7"

[[case]]
name   = "no_c3"
family = "tests/cases/fo_no_c3.toml"
about  = "the first cut without C3, where the pairs give the whole tank capacitance"

[[case]]
name   = "long_pmos"
family = "tests/cases/fo_long_pmos.toml"
about  = "a long PMOS pair near cut-off at the weakest setting"

[[case]]
name   = "probe_250"
family = "tests/cases/probe_250.toml"
about  = "the schematic probe's 250 um PMOS pair on mirrored tails, without C3"

# ---------------------------------------------------------------- listed misses
# The span is predicted narrower than the tune bench gives where the swing
# is large. fo itself is inside its aim everywhere the benches give a
# figure.
[[miss]]
case   = "first_cut"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "no_c3"
corner = "tt"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "no_c3"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:fo_span"

# With the NMOS pair on its 3.2 mA tail, long_pmos does not start at tt or
# ss_hot within the benches, and at ff_cold its span and its swing at the
# strongest setting are predicted high.
[[miss]]
case   = "long_pmos"
corner = "tt"
figure = "bench"
row    = "dasil:miss:long_pmos"

[[miss]]
case   = "long_pmos"
corner = "ss_hot"
figure = "bench"
row    = "dasil:miss:long_pmos"

[[miss]]
case   = "long_pmos"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:long_pmos"

[[miss]]
case   = "long_pmos"
corner = "ff_cold"
figure = "strong_swing"
row    = "dasil:miss:long_pmos"
