* ------------------------------------------------------------------------------
* delay_stub_cells.spice
* Switch stand-ins with unequal rise and fall delays
* ------------------------------------------------------------------------------

* Each output is switched to one rail through its own resistor when the input
* crosses 0.9 V, so with vdd = 1.8 V its 50 % delay is R C ln 2. With 10 fF
* the 5 kohm edge takes 34.66 ps and the 2 kohm edge 13.86 ps. The inverter
* is slower rising and the buffer slower falling.

* The delay cell stand-ins are buffers, 5 kohm up and 2 kohm down for dly2
* and 8 kohm up and 5 kohm down for dly4. The steps between them are set by
* the loads of each case.

.model stub_switch sw vt=0.9 vh=0 ron=1 roff=1e12

.subckt undel__inv_2 A Y VGND VNB VPB VPWR
sup  VPWR up   VPWR A    stub_switch
sdn  down VGND A    VGND stub_switch
rup  up   Y    5k
rdn  Y    down 2k
.ends undel__inv_2

.subckt undel__clkbuf_4 A X VGND VNB VPB VPWR
sup  VPWR up   A    VGND stub_switch
sdn  down VGND VPWR A    stub_switch
rup  up   X    2k
rdn  X    down 5k
.ends undel__clkbuf_4

.subckt undel__dly2_1 A X VGND VNB VPB VPWR
sup  VPWR up   A    VGND stub_switch
sdn  down VGND VPWR A    stub_switch
rup  up   X    5k
rdn  X    down 2k
.ends undel__dly2_1

.subckt undel__dly4_1 A X VGND VNB VPB VPWR
sup  VPWR up   A    VGND stub_switch
sdn  down VGND VPWR A    stub_switch
rup  up   X    8k
rdn  X    down 5k
.ends undel__dly4_1
