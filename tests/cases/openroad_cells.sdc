# ------------------------------------------------------------------------------
# openroad_cells.sdc
# Clock and ports of the hold race case
# ------------------------------------------------------------------------------

current_design openroad_cells

create_clock -name clk -period 5.0 [get_ports clk]

# third takes its clock 1 ns late, so second to third misses hold by about
# 0.85 ns and hold repair has to insert delay
set_clock_latency 1.0 [get_pins third/CLK]

set_input_delay  0.5 -clock clk [get_ports d]
set_output_delay 0.5 -clock clk [get_ports q]
