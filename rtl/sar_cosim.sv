// =============================================================================
// sar_cosim.sv : sar_logic behind vector ports for d_cosim
// =============================================================================
// ngspice's d_cosim lists each vector's bits from the highest index down.
// Its Icarus bridge passes at most 32 bits a port: a 33-bit output port was
// seen to stop the run. The outputs are therefore two vectors, the controls
// that go to the analog cells and the result. Each is a variable written by
// procedural code, as a port driven by a continuous assignment was seen to
// keep its first value.

`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0]  in_vec,
    output logic [28:0] ctl_vec,
    output logic [10:0] code_vec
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

    always_comb ctl_vec  = {sample, cmp_clk, set, bitp, bitn};
    always_comb code_vec = {code, valid};

endmodule
