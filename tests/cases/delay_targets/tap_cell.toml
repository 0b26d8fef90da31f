# ------------------------------------------------------------------------------
# tap_cell.toml
# Target of a cell without a signal path
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__tap_1]
load_ff     = 10
slow_max_ps = 70
