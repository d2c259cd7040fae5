// =============================================================================
// sar_cosim.sv : sar_logic behind one input and one output vector
// =============================================================================
// ngspice's d_cosim lists each vector's bits from the highest index down.

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0]  in_vec,
    output logic [39:0] out_vec
);

    logic       sample;
    logic       cmp_clk;
    logic [8:0] set;
    logic [8:0] bitp;
    logic [8:0] bitn;
    logic [9:0] code;
    logic       valid;

    sar_logic logic_core (
        .clk     (in_vec[2]),
        .rst_n   (in_vec[1]),
        .cmp     (in_vec[0]),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .set     (set),
        .bitp    (bitp),
        .bitn    (bitn),
        .code    (code),
        .valid   (valid)
    );

    assign out_vec = {sample, cmp_clk, set, bitp, bitn, code, valid};

endmodule
