# ------------------------------------------------------------------------
# sizer_cases.toml
# Sized blocks of make check-sizer and their listed misses
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- cases
[[case]]
name   = "sized"
family = "design/sized/coupled_vco_8g7.toml"
about  = "coupled_vco_8g7 as the sizer's committed record gives it"

# ---------------------------------------------------------------- listed misses
# As on the fixed cases, the span is predicted narrower than the tune bench
# gives where the swing is large (ff_cold).
[[miss]]
case   = "sized"
corner = "ff_cold"
figure = "span"
row    = "dasil:miss:fo_span"
