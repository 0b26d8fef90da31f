# ------------------------------------------------------------------------------
# unknown_cell.toml
# Target of a cell the library lacks
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__nand9_1]
load_ff     = 10
slow_max_ps = 70
