# ------------------------------------------------------------------------
# extracted_unknown_figure.toml
# A listed miss naming a figure the check lacks
# ------------------------------------------------------------------------
[[miss]]
block  = "coupled_vco_8g7"
corner = "ss_hot"
figure = "startup"
row    = "dasil:miss:extracted_fmax"
reason = "the start-up time is not a figure of check_extracted"
