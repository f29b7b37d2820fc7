# ------------------------------------------------------------------------
# sizer_cases.toml
# Sized blocks of make check-sizer and their listed misses
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- cases
[[case]]
name   = "sized"
family = "design/sized/coupled_vco_8g7.toml"
about  = "coupled_vco_8g7 as the sizer's committed record gives it"

# The planted fault of signoff's [[fault]] half_nmos_width, predicted on the
# same record with its tails and references left as they are.
[[case]]
name   = "half_nmos"
family = "design/sized/coupled_vco_8g7.toml"
patch  = "tests/faults/half_nmos_width.patch"
about  = "coupled_vco_8g7 with M1 and M2 halved by the planted fault"

# ---------------------------------------------------------------- listed misses
# As on the fixed cases, the span is predicted narrower than the tune bench
# gives where the swing is large. Record M5 runs a wider current range than
# the earlier records, so its span misses at tt and ss_hot as well, and the
# halved pair's at tt and ff_cold.
[[miss]]
case   = "sized"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "sized"
corner = "tt"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "sized"
corner = "ss_hot"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "half_nmos"
corner = "tt"
figure = "span"
row    = "dasil:miss:fo_span"

[[miss]]
case   = "half_nmos"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:fo_span"
