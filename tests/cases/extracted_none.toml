# ------------------------------------------------------------------------
# extracted_none.toml
# An empty list of misses for the tests of check_extracted
# ------------------------------------------------------------------------
