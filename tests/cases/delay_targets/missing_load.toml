# ------------------------------------------------------------------------------
# missing_load.toml
# Cell without its load
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
slow_max_ps = 70
