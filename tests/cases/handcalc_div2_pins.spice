* ------------------------------------------------------------------------------
* handcalc_div2_pins.spice
* Divider input pins in pieces, with a capacitor between them
* ------------------------------------------------------------------------------

* The devices on RESET_B and CLK of undel__div2_1 at its starting sizes, two
* of them with drain and source named the other way round, and one device of
* the master latch on neither pin.

.subckt undel__div2_1 CLK RESET_B Q VGND VNB VPB VPWR
X0 ckb CLK__p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 ckb CLK__p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
X2 VGND RESET_B__p1 rst VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 rst RESET_B__p1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X4 na RESET_B__p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 VPWR RESET_B__p2 m2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X6 m2 m1 na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 CLK CLK__p1 120
Rw1 CLK CLK__p2 120
Rw2 RESET_B RESET_B__p1 150
Rw3 RESET_B RESET_B__p2 150
C0 RESET_B__p1 VGND 0.3f
C1 RESET_B__p2 rst 0.2f
C2 CLK__p1 RESET_B__p1 0.1f
C3 RESET_B__p1 RESET_B__p2 1f
C4 CLK VGND 0.25f
C5 m1 VGND 0.4f
.ends undel__div2_1
