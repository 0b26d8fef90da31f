# ------------------------------------------------------------------------------
# constraint.sdc
# Clock and port timing of the Undel block
# ------------------------------------------------------------------------------

current_design undel_block

# 200 MHz reference clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# Strobe launched by an outside flop on the same clock
set_input_delay 1.0 -clock clk [get_ports strobe]
set_input_transition 0.1 [get_ports strobe]

# Every output feeds a flop or pad 1 ns from its capture edge
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
