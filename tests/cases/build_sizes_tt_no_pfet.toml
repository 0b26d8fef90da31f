# ------------------------------------------------------------------------------
# build_sizes_tt_no_pfet.toml
# The inv_2 pfet size missing at tt
# ------------------------------------------------------------------------------

corner = "tt"

[[size]]
model  = "sky130_fd_pr__nfet_01v8"
width  = 0.84
length = 0.15
result = "ok"
