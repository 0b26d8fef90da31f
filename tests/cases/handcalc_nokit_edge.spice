* ------------------------------------------------------------------------------
* handcalc_nokit_edge.spice
* L on the edge between two nokit bins
* ------------------------------------------------------------------------------

.subckt handcalc_probe A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_nfet w=1 l=0.5
.ends handcalc_probe
