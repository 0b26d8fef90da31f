# ------------------------------------------------------------------------------
# build_sizes_garbled.toml
# Size table cut off inside an entry
# ------------------------------------------------------------------------------

corner = "tt"

[[size]]
model  = "sky130_fd_pr__nfet_01v8"
width  = 0.84
length =
