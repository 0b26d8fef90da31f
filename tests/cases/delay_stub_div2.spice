* ------------------------------------------------------------------------------
* delay_stub_div2.spice
* Toggle flop stand-in with set clock and clear delays
* ------------------------------------------------------------------------------

* An XSPICE toggle flop that powers up with Q high, so only a clear held
* from the DC operating point gives Q low before the first clock edge. Its
* rise and fall delays come from the parameters div2_rise and div2_fall,
* which the deck that includes this file must set. In ngspice runs of the
* delay bench both edges came out 2.7 ps above the set values.
*
* The clear reaches the flop through div2_clear_low while CLK is low and
* through div2_clear_high while CLK is high, which the deck must also set.
* Q then falls after that delay and div2_fall, and in ngspice runs of the
* delay bench it came out 4.7 to 5.7 ps later still. The release of the
* clear takes no time at either level.

.subckt undel__div2_1 CLK RESET_B Q VGND VNB VPB VPWR
ain       [CLK RESET_B VPWR] [dclk dreset_b dhigh] stub_adc
aclock    dclk dclk_b stub_not
alow      dreset_b dclear_low stub_clear_low
ahigh     dreset_b dclear_high stub_clear_high
apicklow  [dclear_low dclk_b] dpick_low stub_and
apickhigh [dclear_high dclk] dpick_high stub_and
aclear    [dpick_low dpick_high] dclear stub_or
apull     dlow stub_low
atff      dhigh dclk dlow dclear dq dqn stub_tff
aout      [dq] [Q] stub_dac
.ends undel__div2_1

.model stub_adc        adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-15 fall_delay=1e-15
.model stub_not        d_inverter rise_delay=1e-15 fall_delay=1e-15
.model stub_clear_low  d_inverter rise_delay={div2_clear_low} fall_delay=1e-15
.model stub_clear_high d_inverter rise_delay={div2_clear_high} fall_delay=1e-15
.model stub_and        d_and rise_delay=1e-15 fall_delay=1e-15
.model stub_or         d_or rise_delay=1e-15 fall_delay=1e-15
.model stub_low        d_pulldown
.model stub_tff        d_tff clk_delay=1e-15 reset_delay=1e-15 ic=1 rise_delay={div2_rise} fall_delay={div2_fall}
.model stub_dac        dac_bridge out_low=0 out_high=1.8 t_rise=1e-12 t_fall=1e-12
