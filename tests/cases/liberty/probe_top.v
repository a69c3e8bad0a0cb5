// -----------------------------------------------------------------------------
// probe_top.v: flop netlist for the OpenSTA sigma probe
// -----------------------------------------------------------------------------

module probe_top (clk, rst_n, d, q, cleared_q);
  input  clk, rst_n, d;
  output q, cleared_q;
  wire   q1, clear_n;

  // launch to capture
  sky130_fd_sc_hd__dfrtp_4 launch  (.CLK(clk), .D(d),  .RESET_B(rst_n),   .Q(q1));
  sky130_fd_sc_hd__dfrtp_4 capture (.CLK(clk), .D(q1), .RESET_B(rst_n),   .Q(q));

  // two-stage chain, CLK to Q of driver then RESET_B to Q of cleared
  sky130_fd_sc_hd__dfrtp_4 driver  (.CLK(clk), .D(d),  .RESET_B(rst_n),   .Q(clear_n));
  sky130_fd_sc_hd__dfrtp_4 cleared (.CLK(clk), .D(d),  .RESET_B(clear_n), .Q(cleared_q));
endmodule
