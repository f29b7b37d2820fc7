# ------------------------------------------------------------------------
# extracted_misses.toml
# Listed misses of python -m dasil.check_extracted
# ------------------------------------------------------------------------

# The equations take the wiring as a fixed capacitance and a series
# resistance at each tank. The extraction narrows the span further where
# the swing is small, so the span is predicted wide at tt and ss_hot (run
# X2 of doc/wiring.rst). The family's span margin covers it.
[[miss]]
block  = "coupled_vco_8g7"
corner = "tt"
figure = "span"
row    = "dasil:miss:extracted_span"
reason = "the extraction narrows the span more than a fixed wiring capacitance does in the equations"

[[miss]]
block  = "coupled_vco_8g7"
corner = "ss_hot"
figure = "span"
row    = "dasil:miss:extracted_span"
reason = "the extraction narrows the span more than a fixed wiring capacitance does in the equations"
