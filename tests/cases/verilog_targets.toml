# ------------------------------------------------------------------------------
# verilog_targets.toml
# Delay targets for the Verilog path delay tests
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 10
slow_max_ps = 70

[undel__clkbuf_4]
load_ff     = 25
slow_max_ps = 170
