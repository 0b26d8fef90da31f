# ------------------------------------------------------------------------------
# fast_above_slow.toml
# Window edges just past each other
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__dly2_1]
load_ff     = 5
fast_min_ps = 650.5
slow_max_ps = 650
