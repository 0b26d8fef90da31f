# ------------------------------------------------------------------------------
# zero_ss_factor.toml
# ss factor just past its lower limit
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 0

[undel__inv_2]
load_ff     = 10
slow_max_ps = 70
