# ------------------------------------------------------------------------------
# missing_condition.toml
# Targets without their condition
# ------------------------------------------------------------------------------

[undel__inv_2]
load_ff     = 10
slow_max_ps = 70
