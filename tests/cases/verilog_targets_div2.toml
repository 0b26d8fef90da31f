# ------------------------------------------------------------------------------
# verilog_targets_div2.toml
# Delay target of the divider for the Verilog flop tests
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__div2_1]
load_ff     = 5
slow_max_ps = 250
