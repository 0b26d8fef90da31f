# ------------------------------------------------------------------------------
# build_sizes_ss.toml
# Both inv_2 sizes accepted at ss
# ------------------------------------------------------------------------------

corner = "ss"

[[size]]
model  = "sky130_fd_pr__nfet_01v8"
width  = 0.84
length = 0.15
result = "ok"

[[size]]
model  = "sky130_fd_pr__pfet_01v8"
width  = 1.2
length = 0.15
result = "ok"
