# ------------------------------------------------------------------------------
# no_cell.toml
# Condition without any cell
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5
