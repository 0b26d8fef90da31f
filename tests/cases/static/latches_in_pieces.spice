* ------------------------------------------------------------------------------
* latches_in_pieces.spice
* Divider latches with nets in extraction pieces
* ------------------------------------------------------------------------------

* The transmission gates and clocked feedback of undel__div2_1, with s1 and
* the clocks split into pieces, the slave feedback's nfet named with drain
* and source the other way round, and the master feedback on m1.

.subckt undel__div2_1 CLK RESET_B Q VGND VNB VPB VPWR
X0 m1__p1 ckb__p1 s1__p1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 s1__p2 ck__p1 m1__p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 m2__p1 ck__p2 s1__p3 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X3 s1__p3 ckb__p2 m2__p2 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
X4 ng__p1 ckb__p3 s1__p4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 s1__p4 ck pg VPB sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15
X6 ng s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 pg s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 m1 ck__p2 nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 pf ckb m1__p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 s1 s1__p1 120
R1 s1__p1 s1__p2 80
R2 s1__p2 s1__p3 95
R3 s1__p3 s1__p4 60
R4 ng ng__p1 40
C0 s1__p3 VGND 0.6f
C1 s1__p4 ck 0.1f
.ends undel__div2_1
