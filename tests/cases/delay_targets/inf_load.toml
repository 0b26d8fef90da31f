# ------------------------------------------------------------------------------
# inf_load.toml
# Load without bound
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = inf
slow_max_ps = 70
