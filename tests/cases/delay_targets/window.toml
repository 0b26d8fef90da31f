# ------------------------------------------------------------------------------
# window.toml
# Window target of a delay cell
# ------------------------------------------------------------------------------

[condition]
transition_ns = 0.1
ss_factor     = 2.5

[undel__inv_2]
load_ff     = 10
fast_min_ps = 300
