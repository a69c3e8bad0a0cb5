// -----------------------------------------------------------------------------
// generic_dff.v: netlist with an unmapped Yosys flop
// -----------------------------------------------------------------------------

module pipeline(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  \$_DFF_P_  _1_ (
    .C(clk),
    .D(d),
    .Q(q)
  );
endmodule
