* ------------------------------------------------------------------------------
* handcalc_nokit.spice
* Two nokit devices, drain and source swapped
* ------------------------------------------------------------------------------

.subckt handcalc_probe A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_nfet w=1 l=0.2
X1 VGND A Y VNB nokit_nfet w=1 l=0.2
.ends handcalc_probe
