# ------------------------------------------------------------------------
# family_no_block.toml
# Family file holding comments and no block
# ------------------------------------------------------------------------
