// -----------------------------------------------------------------------------
// shifter.v: reset shift register with output latches
// -----------------------------------------------------------------------------

module shifter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       d,
    output reg  [1:0] q
);

    reg [2:0] stage;

    // ---------------------------------------------------------- shift register
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 3'b000;
        else
            stage <= {stage[1:0], d};

    // ---------------------------------------------------------- output latches
    always @*
        if (en)
            q = stage[2:1];

endmodule
