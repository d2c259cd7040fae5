// =============================================================================
// sar_logic_reset.sv : reset release of sar_logic at every clock phase
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_reset;

    localparam real PERIOD      = 1000.0 / 70.0;
    localparam int  PHASES      = 16;
    localparam real STEP        = PERIOD / PHASES;
    localparam int  CASES       = 2 * PHASES;
    localparam real DECISION_NS = 1.5;
    localparam int  SHOWN       = 10;

    int unknown_after_release;
    int high_in_reset;
    int samples;

    initial begin
        unknown_after_release = 0;
        high_in_reset         = 0;
        samples               = 0;
    end

    task automatic report_unknown(int index, string name, logic [9:0] value);
        if (^value === 1'bx) begin
            unknown_after_release = unknown_after_release + 1;
            if (unknown_after_release + high_in_reset <= SHOWN)
                $display("case %0d at %0.3f ns: %s is %b after release", index, $realtime, name, value);
        end
    endtask

    // ---------------------------------------------------------------------------
    // One DUT a case
    // ---------------------------------------------------------------------------
    // Case c starts its clock low for c < PHASES and high otherwise, holds reset
    // from power-up, releases it at phase c mod PHASES, asserts it again in the
    // middle of a conversion and releases it at a phase five steps later.
    // Samples fall a quarter step off the grid of edges and reset changes.

    genvar c;
    generate
        for (c = 0; c < CASES; c = c + 1) begin : cases
            logic       clk;
            logic       rst_n;
            logic       cmp;
            logic       in_reset;
            integer     seed;
            wire        sample;
            wire        cmp_clk;
            wire  [8:0] set;
            wire  [8:0] bitp;
            wire  [8:0] bitn;
            wire  [9:0] code;
            wire        valid;

            sar_logic dut (
                .clk     (clk),
                .rst_n   (rst_n),
                .cmp     (cmp),
                .sample  (sample),
                .cmp_clk (cmp_clk),
                .set     (set),
                .bitp    (bitp),
                .bitn    (bitn),
                .code    (code),
                .valid   (valid)
            );

            initial begin
                clk = (c >= PHASES);
                forever #(PERIOD / 2.0) clk = !clk;
            end

            initial begin
                seed     = 1000 + c;
                cmp      = 1'b0;
                in_reset = 1'b1;
                #0.001 rst_n = 1'b0;

                #(4 * PERIOD + (c % PHASES) * STEP - 0.001);
                rst_n    = 1'b1;
                in_reset = 1'b0;

                #(20 * PERIOD + 7 * STEP);
                rst_n    = 1'b0;
                in_reset = 1'b1;

                #(3 * PERIOD + 5 * STEP);
                rst_n    = 1'b1;
                in_reset = 1'b0;
            end

            // Comparator: a fresh random decision after each rising edge
            always @(posedge clk) begin
                #(DECISION_NS);
                cmp = $random(seed);
            end

            initial begin
                #(STEP / 4.0);
                forever begin
                    samples = samples + 1;
                    if (in_reset) begin
                        if ({sample, cmp_clk, set, bitp, bitn, valid} !== '0) begin
                            high_in_reset = high_in_reset + 1;
                            if (unknown_after_release + high_in_reset <= SHOWN)
                                $display("case %0d at %0.3f ns: controls %b %b %b %b %b %b in reset", c,
                                         $realtime, sample, cmp_clk, set, bitp, bitn, valid);
                        end
                    end else begin
                        report_unknown(c, "sample",  sample);
                        report_unknown(c, "cmp_clk", cmp_clk);
                        report_unknown(c, "set",     set);
                        report_unknown(c, "bitp",    bitp);
                        report_unknown(c, "bitn",    bitn);
                        report_unknown(c, "code",    code);
                        report_unknown(c, "valid",   valid);
                    end
                    #(STEP);
                end
            end
        end
    endgenerate

    // ---------------------------------------------------------------------------
    // End
    // ---------------------------------------------------------------------------
    // The last release is followed by two whole conversions.

    initial begin
        #(58 * PERIOD);
        $display("samples %0d", samples);
        $display("unknown after release %0d", unknown_after_release);
        $display("controls not low in reset %0d", high_in_reset);
        $finish;
    end

endmodule
