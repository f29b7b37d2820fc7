# Limits file that names the typical corner only
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.0
temp    = 27
