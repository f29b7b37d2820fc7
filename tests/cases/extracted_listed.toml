# ------------------------------------------------------------------------
# extracted_listed.toml
# One listed miss of check_extracted for its tests
# ------------------------------------------------------------------------
[[miss]]
block  = "coupled_vco_8g7"
corner = "ss_hot"
figure = "fmax"
row    = "dasil:miss:extracted_fmax"
reason = "the top end of the band is predicted high after extraction"
