# ------------------------------------------------------------------------------
# zero_slow.toml
# Delay target just past its lower limit
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 10
slow_max_ps = 0
