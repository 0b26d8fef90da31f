# ------------------------------------------------------------------------------
# verilog_targets_buffer.toml
# Delay targets without the inverter
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__clkbuf_4]
load_ff     = 25
slow_max_ps = 170
