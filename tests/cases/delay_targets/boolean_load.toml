# ------------------------------------------------------------------------------
# boolean_load.toml
# Load given as a boolean
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = true
slow_max_ps = 70
