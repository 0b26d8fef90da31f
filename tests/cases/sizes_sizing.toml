# ------------------------------------------------------------------------------
# sizes_sizing.toml
# Fixed sizes for the size-table tests, in um
# ------------------------------------------------------------------------------

# inv_2 and the clkbuf_4 output stage share the nfet and pfet sizes, and
# the delay cells share every size but their channel length, and the
# divider takes only sizes of the drivers, so the table holds seven sizes.

[undel__inv_2]
sizes = { wn = 0.84, wp = 1.20 }

[undel__clkbuf_4]
sizes = { wn1 = 0.64, wp1 = 1.20, wn2 = 0.84, wp2 = 1.20 }

[undel__dly2_1]
sizes = { wn_in = 0.64, wp_in = 1.20, wn_d1 = 0.42, wp_d1 = 0.84, wn_d2 = 0.42, wp_d2 = 0.84, l_d = 0.3, wn_out = 0.84, wp_out = 1.20 }

[undel__dly4_1]
sizes = { wn_in = 0.64, wp_in = 1.20, wn_d1 = 0.42, wp_d1 = 0.84, wn_d2 = 0.42, wp_d2 = 0.84, l_d = 0.6, wn_out = 0.84, wp_out = 1.20 }

[undel__div2_1]
sizes = { wn = 0.64, wp = 1.20, wn_ck = 0.84, wp_ck = 1.20, wn_tm = 0.64, wp_tm = 1.20, wn_tg = 0.64, wp_tg = 1.20, wn_nand = 0.84, wp_nand = 1.20, wn_q = 0.84, wp_q = 1.20, wn_clr = 0.64, wp_clr = 1.20 }

[undel__tap_1]
sizes = {}
