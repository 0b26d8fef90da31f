# ------------------------------------------------------------------------------
# window_misspelt.toml
# Window with a misspelt key
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__dly2_1]
load_ff      = 5
fast_min_pss = 500
slow_max_ps  = 650
