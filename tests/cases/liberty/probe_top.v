// -----------------------------------------------------------------------------
// probe_top.v: two-flop netlist for the OpenSTA sigma probe
// -----------------------------------------------------------------------------

module probe_top (clk, rst_n, d, q);
  input  clk, rst_n, d;
  output q;
  wire   q1;

  sky130_fd_sc_hd__dfrtp_4 launch  (.CLK(clk), .D(d),  .RESET_B(rst_n), .Q(q1));
  sky130_fd_sc_hd__dfrtp_4 capture (.CLK(clk), .D(q1), .RESET_B(rst_n), .Q(q));
endmodule
