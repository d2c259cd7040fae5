// =============================================================================
// sar_logic_activity.sv : switching activity of whole conversions
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_activity;

    localparam real PERIOD      = 1000.0 / 70.0;
    localparam real DECISION_NS = 1.5;
    localparam int  CYCLES      = 14;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp   = 1'b0;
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

    always #(PERIOD / 2.0) clk = !clk;

    // ---------------------------------------------------------------------------
    // Comparator
    // ---------------------------------------------------------------------------
    // A fixed-seed random decision settles DECISION_NS after each rise of
    // cmp_clk, and the ten decisions of a conversion are kept as its code.

    integer     seed;
    logic [9:0] decisions;
    logic [9:0] expected;
    int         decision;

    always @(posedge cmp_clk) begin
        #(DECISION_NS);
        cmp = $random(seed);
        decisions[9 - decision] = cmp;
        decision = decision + 1;
        if (decision == 10) begin
            expected = decisions;
            decision = 0;
        end
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------
    // Each valid inside the dump must carry the decisions of the conversion
    // before it, with no unknown output.

    logic       dumping;
    int         codes;
    int         mismatches;
    int         unknown;

    always @(negedge clk) begin
        if (dumping) begin
            if ($isunknown(sample) || $isunknown(cmp_clk) || $isunknown(set) || $isunknown(bitp)
                    || $isunknown(bitn) || $isunknown(code) || $isunknown(valid))
                unknown = unknown + 1;
            if (valid === 1'b1) begin
                codes = codes + 1;
                if (code !== expected) begin
                    mismatches = mismatches + 1;
                    $display("mismatch at %0.3f ns: code %b, decisions %b", $realtime, code, expected);
                end
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // Reset is released a quarter period after a rising edge, so the next
    // rising edge begins the first conversion. That conversion runs undumped,
    // and the dump spans the next ones from rising edge to rising edge.

    int         conversions;
    string      vcd;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "sar_logic_activity: no +seed=");
        if (!$value$plusargs("conversions=%d", conversions))
            $fatal(1, "sar_logic_activity: no +conversions=");
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "sar_logic_activity: no +vcd=");
        decision   = 0;
        dumping    = 1'b0;
        codes      = 0;
        mismatches = 0;
        unknown    = 0;

        repeat (4) @(posedge clk);
        #(0.25 * PERIOD);
        rst_n = 1'b1;

        repeat (1 + CYCLES) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        dumping = 1'b1;

        repeat (conversions * CYCLES) @(posedge clk);
        $dumpall;
        $display("dumped from %0.3f ns, %0d conversions", $realtime - conversions * CYCLES * PERIOD, conversions);
        $display("codes %0d", codes);
        $display("code mismatches %0d", mismatches);
        $display("unknown outputs %0d", unknown);
        $finish;
    end

endmodule
