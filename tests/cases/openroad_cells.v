// ------------------------------------------------------------------------------
// openroad_cells.v
// Three hs flops with a hold race for OpenROAD
// ------------------------------------------------------------------------------

module openroad_cells (clk, d, q);
  input  clk;
  input  d;
  output q;

  wire stage_1;
  wire stage_2;

  sky130_fd_sc_hs__dfxtp_1 first  (.CLK(clk), .D(d),       .Q(stage_1));
  sky130_fd_sc_hs__dfxtp_1 second (.CLK(clk), .D(stage_1), .Q(stage_2));
  sky130_fd_sc_hs__dfxtp_1 third  (.CLK(clk), .D(stage_2), .Q(q));
endmodule
