# ------------------------------------------------------------------------------
# build_sizes_sizing.toml
# Fixed inv_2 sizes for the size-table build tests, in um
# ------------------------------------------------------------------------------

[undel__inv_2]
sizes = { wn = 0.84, wp = 1.20 }

[undel__tap_1]
sizes = {}
