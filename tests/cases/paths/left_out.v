// ----------------------------------------------------------------------------
// left_out.v: counter bit through nor2_1 B, cut from the mapped pipeline
// ----------------------------------------------------------------------------

module pipeline(clk, rst_n, a, b, q);
  input clk;
  input rst_n;
  input a;
  input b;
  output q;

  wire _07_;
  wire _10_;
  wire _20_;
  wire count0_q;

  sky130_fd_sc_hd__dfrtp_4 count0 (
    .CLK(clk),
    .D(a),
    .Q(count0_q),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _33_ (
    .A(count0_q),
    .B(b),
    .Y(_10_)
  );
  sky130_fd_sc_hd__inv_1 _45_ (
    .A(count0_q),
    .Y(_07_)
  );
  sky130_fd_sc_hd__nor2_1 _46_ (
    .A(_07_),
    .B(_10_),
    .Y(_20_)
  );
  sky130_fd_sc_hd__dfrtp_4 count3 (
    .CLK(clk),
    .D(_20_),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
