// ------------------------------------------------------------------------------
// source_divider.v
// Leaf buffer and two dividers for the instance check
// ------------------------------------------------------------------------------

module undel_block (clk, reset_b, out, div);
    input clk;
    input reset_b;
    output out;
    output [1:0] div;

    undel__clkbuf_4 u_leaf (.A(clk), .X(out));
    undel__div2_1 u_divide_0 (.CLK(out), .RESET_B(reset_b), .Q(div[0]));
    undel__div2_1 u_divide_1 (.CLK(div[0]), .RESET_B(reset_b), .Q(div[1]));
endmodule
