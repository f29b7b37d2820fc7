# ------------------------------------------------------------------------
# fo_two_cases.toml
# Two fixed-size cases for the fo check's own tests
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- cases
[[case]]
name   = "first_cut"
family = "tests/cases/first_cut.toml"
about  = "the hand-sized first cut, whose ss_hot tune log the test empties"

[[case]]
name   = "probe_250"
family = "tests/cases/probe_250.toml"
about  = "the schematic probe sizing, whole at every corner"
