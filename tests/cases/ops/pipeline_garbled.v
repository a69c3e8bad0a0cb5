// -----------------------------------------------------------------------------
// pipeline_garbled.v: the pipeline's top with a missing semicolon
// -----------------------------------------------------------------------------

module pipeline (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q0
);

    wire sync0_q

    sky130_fd_sc_hd__dfrtp_4 sync0 (
        .CLK     (clk),
        .D       (d),
        .RESET_B (rst_n),
        .Q       (q0)
    );

endmodule
