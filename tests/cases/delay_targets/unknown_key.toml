# ------------------------------------------------------------------------------
# unknown_key.toml
# Cell with a misspelt key
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 10
slow_max_ps = 70
slew_max_ps = 50
