# ------------------------------------------------------------------------------
# steps_fall_least.toml
# Stub delay cells with the smaller step falling
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__dly2_1]
load_ff     = 10
fast_min_ps = 1
slow_max_ps = 100

[undel__dly4_1]
load_ff     = 20
fast_min_ps = 2
slow_max_ps = 100
