// ------------------------------------------------------------------------------
// source.v
// Three-instance netlist for the block instance check
// ------------------------------------------------------------------------------

module undel_block (clk, out, outn);
    input clk;
    output out;
    output outn;
    wire root;

    undel__clkbuf_4 u_root (.A(clk), .X(root));
    undel__clkbuf_4 u_leaf (.A(root), .X(out));
    undel__inv_2 u_invert (.A(root), .Y(outn));
endmodule
