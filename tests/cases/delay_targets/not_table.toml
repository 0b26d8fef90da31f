# ------------------------------------------------------------------------------
# not_table.toml
# Cell given as a value
# ------------------------------------------------------------------------------

undel__inv_2 = 70

[condition]
transition_ns = 0.1
ss_factor     = 2.5
