# ------------------------------------------------------------------------------
# constraint.sdc
# Clock and port timing of the Undel block
# ------------------------------------------------------------------------------

current_design undel_block

# 200 MHz reference clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# Divider chain, each Q the clock of the next stage. Each source is where
# the master clock is defined, not the divider's CLK pin: with the CLK pulse
# widths of the Liberty, a source on that pin sends OpenSTA's generated-clock
# search round the width arc from CLK to itself without end.
create_generated_clock -name clk_div2 -source [get_ports clk] -divide_by 2 [get_pins u_divide_0/Q]
create_generated_clock -name clk_div4 -source [get_pins u_divide_0/Q] -divide_by 2 [get_pins u_divide_1/Q]
create_generated_clock -name clk_div8 -source [get_pins u_divide_1/Q] -divide_by 2 [get_pins u_divide_2/Q]

# Strobe launched by an outside flop on the same clock
set_input_delay 1.0 -clock clk [get_ports strobe]
set_input_transition 0.1 [get_ports strobe]

# Reset is launched on the falling edge. Every divider edge follows a rising
# edge of clk by the tree and the stages ahead of it, and a release launched
# on that same rising edge would race the later stages in removal.
set_input_delay 1.0 -clock clk -clock_fall [get_ports reset_b]
set_input_transition 0.1 [get_ports reset_b]

# Every output feeds a flop or pad 1 ns from its capture edge
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
