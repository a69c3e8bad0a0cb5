// ----------------------------------------------------------------------------
// mapped.v: three-state buffer driving an inverter and a flop
// ----------------------------------------------------------------------------

module tristate (clk, rst_n, a, en_n, q, y);
  input  clk;
  input  rst_n;
  input  a;
  input  en_n;
  output q;
  output y;

  wire n_bus;

  // three-state driver
  sky130_fd_sc_hd__ebufn_1 b0 (.A(a), .TE_B(en_n), .Z(n_bus));

  // loads
  sky130_fd_sc_hd__inv_1   u0 (.A(n_bus), .Y(y));
  sky130_fd_sc_hd__dfrtp_4 r0 (.CLK(clk), .D(n_bus), .RESET_B(rst_n), .Q(q));
endmodule
