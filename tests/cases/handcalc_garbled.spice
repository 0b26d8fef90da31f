* ------------------------------------------------------------------------------
* handcalc_garbled.spice
* A line the netlist reader does not know
* ------------------------------------------------------------------------------

.subckt handcalc_probe A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Q0 Y A VGND npn_probe
.ends handcalc_probe
