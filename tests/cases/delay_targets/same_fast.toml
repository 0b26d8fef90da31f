# ------------------------------------------------------------------------------
# same_fast.toml
# Two delay cells without an order
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__dly2_1]
load_ff     = 5
fast_min_ps = 500
slow_max_ps = 650

[undel__dly4_1]
load_ff     = 5
fast_min_ps = 500
slow_max_ps = 1300
