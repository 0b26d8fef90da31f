# ------------------------------------------------------------------------------
# zero_balance.toml
# Balance target just past its lower limit
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__clkbuf_4]
load_ff         = 40
slow_max_ps     = 170
balance_max_pct = 0
