# ------------------------------------------------------------------------------
# clear_on_inverter.toml
# Clear target of a cell without a clear
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff      = 10
slow_max_ps  = 70
clear_max_ps = 300
