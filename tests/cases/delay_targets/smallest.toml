# ------------------------------------------------------------------------------
# smallest.toml
# Smallest values the loader takes
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.001
ss_factor     = 0.001

[undel__clkbuf_4]
load_ff         = 0.001
slow_max_ps     = 0.001
balance_max_pct = 0.001
