# ------------------------------------------------------------------------------
# div2_clear.toml
# Divider with a clear target
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__div2_1]
load_ff      = 5
slow_max_ps  = 250
clear_max_ps = 300
