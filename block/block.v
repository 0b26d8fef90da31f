// ------------------------------------------------------------------------------
// block.v
// Clock distribution block built from Undel row cells
// ------------------------------------------------------------------------------

`default_nettype none

module undel_block (clk, strobe, reset_b, clk_out, clkn_out, strobe_out, clk_div);
    input clk;
    input strobe;
    input reset_b;
    output [15:0] clk_out;
    output [7:0] clkn_out;
    output strobe_out;
    output [2:0] clk_div;

    wire root;
    wire [1:0] trunk;
    wire [3:0] branch;
    wire [7:0] twig;
    wire [4:0] strobe_chain;

    // Clock tree, fan-out of two at each level
    undel__clkbuf_4 u_root (.A(clk), .X(root));

    undel__clkbuf_4 u_trunk_0 (.A(root), .X(trunk[0]));
    undel__clkbuf_4 u_trunk_1 (.A(root), .X(trunk[1]));

    undel__clkbuf_4 u_branch_0 (.A(trunk[0]), .X(branch[0]));
    undel__clkbuf_4 u_branch_1 (.A(trunk[0]), .X(branch[1]));
    undel__clkbuf_4 u_branch_2 (.A(trunk[1]), .X(branch[2]));
    undel__clkbuf_4 u_branch_3 (.A(trunk[1]), .X(branch[3]));

    undel__clkbuf_4 u_twig_0 (.A(branch[0]), .X(twig[0]));
    undel__clkbuf_4 u_twig_1 (.A(branch[0]), .X(twig[1]));
    undel__clkbuf_4 u_twig_2 (.A(branch[1]), .X(twig[2]));
    undel__clkbuf_4 u_twig_3 (.A(branch[1]), .X(twig[3]));
    undel__clkbuf_4 u_twig_4 (.A(branch[2]), .X(twig[4]));
    undel__clkbuf_4 u_twig_5 (.A(branch[2]), .X(twig[5]));
    undel__clkbuf_4 u_twig_6 (.A(branch[3]), .X(twig[6]));
    undel__clkbuf_4 u_twig_7 (.A(branch[3]), .X(twig[7]));

    // True leaves
    undel__clkbuf_4 u_leaf_0 (.A(twig[0]), .X(clk_out[0]));
    undel__clkbuf_4 u_leaf_1 (.A(twig[0]), .X(clk_out[1]));
    undel__clkbuf_4 u_leaf_2 (.A(twig[1]), .X(clk_out[2]));
    undel__clkbuf_4 u_leaf_3 (.A(twig[1]), .X(clk_out[3]));
    undel__clkbuf_4 u_leaf_4 (.A(twig[2]), .X(clk_out[4]));
    undel__clkbuf_4 u_leaf_5 (.A(twig[2]), .X(clk_out[5]));
    undel__clkbuf_4 u_leaf_6 (.A(twig[3]), .X(clk_out[6]));
    undel__clkbuf_4 u_leaf_7 (.A(twig[3]), .X(clk_out[7]));
    undel__clkbuf_4 u_leaf_8 (.A(twig[4]), .X(clk_out[8]));
    undel__clkbuf_4 u_leaf_9 (.A(twig[4]), .X(clk_out[9]));
    undel__clkbuf_4 u_leaf_10 (.A(twig[5]), .X(clk_out[10]));
    undel__clkbuf_4 u_leaf_11 (.A(twig[5]), .X(clk_out[11]));
    undel__clkbuf_4 u_leaf_12 (.A(twig[6]), .X(clk_out[12]));
    undel__clkbuf_4 u_leaf_13 (.A(twig[6]), .X(clk_out[13]));
    undel__clkbuf_4 u_leaf_14 (.A(twig[7]), .X(clk_out[14]));
    undel__clkbuf_4 u_leaf_15 (.A(twig[7]), .X(clk_out[15]));

    // Inverted leaves
    undel__inv_2 u_invert_0 (.A(twig[0]), .Y(clkn_out[0]));
    undel__inv_2 u_invert_1 (.A(twig[1]), .Y(clkn_out[1]));
    undel__inv_2 u_invert_2 (.A(twig[2]), .Y(clkn_out[2]));
    undel__inv_2 u_invert_3 (.A(twig[3]), .Y(clkn_out[3]));
    undel__inv_2 u_invert_4 (.A(twig[4]), .Y(clkn_out[4]));
    undel__inv_2 u_invert_5 (.A(twig[5]), .Y(clkn_out[5]));
    undel__inv_2 u_invert_6 (.A(twig[6]), .Y(clkn_out[6]));
    undel__inv_2 u_invert_7 (.A(twig[7]), .Y(clkn_out[7]));

    // Strobe path, four inversions and both delay cells
    undel__inv_2  u_strobe_0    (.A(strobe), .Y(strobe_chain[0]));
    undel__dly2_1 u_strobe_dly2 (.A(strobe_chain[0]), .X(strobe_chain[1]));
    undel__inv_2  u_strobe_1    (.A(strobe_chain[1]), .Y(strobe_chain[2]));
    undel__dly4_1 u_strobe_dly4 (.A(strobe_chain[2]), .X(strobe_chain[3]));
    undel__inv_2  u_strobe_2    (.A(strobe_chain[3]), .Y(strobe_chain[4]));
    undel__inv_2  u_strobe_3    (.A(strobe_chain[4]), .Y(strobe_out));

    // Ripple divider by 2, 4 and 8
    // The chain is clocked from leaf 0, at the depth of every true output. A
    // leaf buffer drives only its port, so it has room for the CLK pin.
    undel__div2_1 u_divide_0 (.CLK(clk_out[0]), .RESET_B(reset_b), .Q(clk_div[0]));
    undel__div2_1 u_divide_1 (.CLK(clk_div[0]), .RESET_B(reset_b), .Q(clk_div[1]));
    undel__div2_1 u_divide_2 (.CLK(clk_div[1]), .RESET_B(reset_b), .Q(clk_div[2]));
endmodule

`default_nettype wire
