* ------------------------------------------------------------------------------
* handcalc_no_gate.spice
* Pin A reaching only a capacitor
* ------------------------------------------------------------------------------

.subckt handcalc_probe A Y VGND VNB VPB VPWR
X0 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw0 A VGND 1e-15
.ends handcalc_probe
