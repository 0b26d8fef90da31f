* ------------------------------------------------------------------------------
* delay_stub_div2.spice
* Toggle flop stand-in with set rise and fall delays
* ------------------------------------------------------------------------------

* An XSPICE toggle flop that powers up with Q high, so only a clear held
* from the DC operating point gives Q low before the first clock edge. Its
* rise and fall delays come from the parameters div2_rise and div2_fall,
* which the deck that includes this file must set. In ngspice runs of the
* delay bench both edges came out 2.7 ps above the set values.

.subckt undel__div2_1 CLK RESET_B Q VGND VNB VPB VPWR
ain    [CLK RESET_B VPWR] [dclk dreset_b dhigh] stub_adc
aclear dreset_b dclear stub_not
alow   dlow stub_low
atff   dhigh dclk dlow dclear dq dqn stub_tff
aout   [dq] [Q] stub_dac
.ends undel__div2_1

.model stub_adc  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-15 fall_delay=1e-15
.model stub_not  d_inverter rise_delay=1e-15 fall_delay=1e-15
.model stub_low  d_pulldown
.model stub_tff  d_tff clk_delay=1e-15 reset_delay=1e-15 ic=1 rise_delay={div2_rise} fall_delay={div2_fall}
.model stub_dac  dac_bridge out_low=0 out_high=1.8 t_rise=1e-12 t_fall=1e-12
