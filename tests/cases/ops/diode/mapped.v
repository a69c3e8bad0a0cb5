// ----------------------------------------------------------------------------
// mapped.v: antenna diodes on a gate output and on an input
// ----------------------------------------------------------------------------

module diode (clk, rst_n, a, b, q, y);
  input  clk;
  input  rst_n;
  input  a;
  input  b;
  output q;
  output y;

  wire n_a;

  // antenna diodes
  sky130_fd_sc_hd__diode_2 d0 (.DIODE(n_a));
  sky130_fd_sc_hd__diode_2 d1 (.DIODE(b));

  // logic
  sky130_fd_sc_hd__inv_1   u0 (.A(a), .Y(n_a));
  sky130_fd_sc_hd__nand2_1 g0 (.A(n_a), .B(b), .Y(y));

  // register
  sky130_fd_sc_hd__dfrtp_4 r0 (.CLK(clk), .D(n_a), .RESET_B(rst_n), .Q(q));
endmodule
