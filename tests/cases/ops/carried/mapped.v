// ----------------------------------------------------------------------------
// mapped.v: tie outputs carried through gates
// ----------------------------------------------------------------------------

module carried (clk, rst_n, a, b, q, y, z);
  input  clk;
  input  rst_n;
  input  a;
  input  b;
  output q;
  output y;
  output z;

  wire n_hi;
  wire n_low;
  wire n_inverted;
  wire n_fixed;
  wire n_y;

  // ties
  sky130_fd_sc_hd__conb_1  tie0 (.HI(n_hi), .LO());
  sky130_fd_sc_hd__conb_1  tie1 (.HI(), .LO(n_low));

  // HI through an inverter to a NOR input, which leaves A switching
  sky130_fd_sc_hd__inv_1   u0 (.A(n_hi), .Y(n_inverted));
  sky130_fd_sc_hd__nor2_1  g0 (.A(b), .B(n_inverted), .Y(n_y));

  // LO on a NAND input fixes its output at 1, and with it the next gate
  sky130_fd_sc_hd__nand2_1 g1 (.A(n_low), .B(a), .Y(n_fixed));
  sky130_fd_sc_hd__inv_1   u1 (.A(n_fixed), .Y(z));

  // register
  sky130_fd_sc_hd__dfrtp_4 r0 (.CLK(clk), .D(n_y), .RESET_B(rst_n), .Q(q));
  sky130_fd_sc_hd__inv_1   u2 (.A(n_y), .Y(y));
endmodule
