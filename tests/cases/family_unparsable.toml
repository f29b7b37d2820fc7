# ------------------------------------------------------------------------
# family_unparsable.toml
# Family file with an unclosed table header
# ------------------------------------------------------------------------
[coupled_vco_8g7
topology = "coupled"
