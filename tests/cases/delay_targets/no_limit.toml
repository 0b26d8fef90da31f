# ------------------------------------------------------------------------------
# no_limit.toml
# Cell without a delay target
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff = 10
