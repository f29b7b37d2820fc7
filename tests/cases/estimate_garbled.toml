# ------------------------------------------------------------------------
# estimate_garbled.toml
# Wiring estimate cut off inside a table
# ------------------------------------------------------------------------
run   = "hand"
block = "coupled_vco_8g7"

[resistance."M1.D"]
form         = ["1", "M1.inverse_w"
coefficients = [1.0, 40.0]
