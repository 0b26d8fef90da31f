# ------------------------------------------------------------------------------
# extra_condition.toml
# Condition with an unknown key
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5
corner        = "nokit"

[undel__inv_2]
load_ff     = 10
slow_max_ps = 70
