# ------------------------------------------------------------------------------
# sizes_sizing.toml
# Fixed sizes for the size-table tests, in um
# ------------------------------------------------------------------------------

# inv_2 and the clkbuf_4 output stage share the nfet and pfet sizes, so the
# table holds three sizes for four devices of each kind.

[undel__inv_2]
sizes = { wn = 0.84, wp = 1.20 }

[undel__clkbuf_4]
sizes = { wn1 = 0.64, wp1 = 1.20, wn2 = 0.84, wp2 = 1.20 }

[undel__tap_1]
sizes = {}
