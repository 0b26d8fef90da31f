# ------------------------------------------------------------------------------
# garbled.toml
# Targets that are not TOML
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2
load_ff = 10
