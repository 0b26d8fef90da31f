# ------------------------------------------------------------------------------
# zero_load.toml
# Load just past its lower limit
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 0
slow_max_ps = 70
