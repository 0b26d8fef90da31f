* ------------------------------------------------------------------------------
* handcalc_nokit_short.spice
* A nokit device whose bin has no cgdo
* ------------------------------------------------------------------------------

.subckt handcalc_probe A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_nfet w=1 l=2
.ends handcalc_probe
