# ------------------------------------------------------------------------------
# build_sizes_empty.toml
# Size table of tt without any size
# ------------------------------------------------------------------------------

corner = "tt"
