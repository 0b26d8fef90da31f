// ------------------------------------------------------------------------------
// registered.v
// One hs flop behind an Undel buffer, a block with a clock sink
// ------------------------------------------------------------------------------

module undel_block (clk, d, q);
    input clk;
    input d;
    output q;
    wire root;

    undel__clkbuf_4 u_root (.A(clk), .X(root));
    sky130_fd_sc_hs__dfxtp_1 u_flop (.CLK(root), .D(d), .Q(q));
endmodule
