// -----------------------------------------------------------------------------
// pipeline.v: flop left for Yosys to infer
// -----------------------------------------------------------------------------

module pipeline (
    input  wire clk,
    input  wire d,
    output reg  q
);

    always @(posedge clk)
        q <= d;

endmodule
