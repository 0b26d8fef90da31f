# ------------------------------------------------------------------------------
# final_hs_tap.def
# Routed block with an hs tap cell
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DESIGN undel_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - u_root undel__clkbuf_4 + PLACED ( 0 0 ) N ;
    - u_leaf undel__clkbuf_4 + PLACED ( 0 0 ) N ;
    - u_invert undel__inv_2 + PLACED ( 0 0 ) N ;
    - TAP_TAPCELL_ROW_0_0 undel__tap_1 + PLACED ( 0 0 ) N ;
    - FILLER_0_0 sky130_fd_sc_hs__fill_8 + PLACED ( 0 0 ) N ;
    - FILLER_0_8 sky130_fd_sc_hs__fill_1 + PLACED ( 0 0 ) N ;
    - TAP_1 sky130_fd_sc_hs__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
