# ------------------------------------------------------------------------------
# steps_first_pair_least.toml
# Three stub delay cells with the smaller first step
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__dly4_1]
load_ff     = 30
fast_min_ps = 3
slow_max_ps = 100

[undel__inv_2]
load_ff     = 10
fast_min_ps = 1
slow_max_ps = 100

[undel__dly2_1]
load_ff     = 15
fast_min_ps = 2
slow_max_ps = 100
