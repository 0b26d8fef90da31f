* ------------------------------------------------------------------------------
* handcalc_two_pieces.spice
* Pin A in two pieces, a device on pin AB
* ------------------------------------------------------------------------------

.subckt handcalc_probe A AB Y VGND VNB VPB VPWR
X0 Y A__p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 VPWR A__p2 Y VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
X2 Y AB__p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Rw0 A A__p1 100
Rw1 A A__p2 100
Rw2 AB AB__p1 100
Cw0 A__p1 VGND 1e-15
Cw1 A__p2 Y 2e-15
Cw2 A VNB 0.5f
Cw3 AB__p1 VGND 4e-15
Cw4 A__p1 A__p2 8e-15
.ends handcalc_probe
