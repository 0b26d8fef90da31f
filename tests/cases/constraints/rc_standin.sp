* RC stand-in for the divider: Q follows CLK through a resistor
vclk clk 0 pwl(0 0 1n 0)
vclear reset_b 0 pwl(0 0 1n 0)
rq clk q 10k
cload q 0 1f
.end
