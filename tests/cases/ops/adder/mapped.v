// ----------------------------------------------------------------------------
// mapped.v: half adder with both outputs loaded
// ----------------------------------------------------------------------------

module adder (clk, rst_n, a, b, q, carry);
  input  clk;
  input  rst_n;
  input  a;
  input  b;
  output q;
  output carry;

  wire n_sum;
  wire n_carry;

  // half adder
  sky130_fd_sc_hd__ha_1    h0 (.A(a), .B(b), .COUT(n_carry), .SUM(n_sum));

  // loads
  sky130_fd_sc_hd__inv_1   u0 (.A(n_carry), .Y(carry));
  sky130_fd_sc_hd__dfrtp_4 r0 (.CLK(clk), .D(n_sum), .RESET_B(rst_n), .Q(q));
endmodule
