# ------------------------------------------------------------------------------
# nan_slow.toml
# Delay target that is not a number
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 10
slow_max_ps = nan
