// =============================================================================
// sar_logic_bench.sv : sar_logic against a cycle-level reference
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_bench;

    localparam real PERIOD        = 1000.0 / 70.0;
    localparam real DECISION_NS   = 1.5;
    localparam int  LAST_CYCLE    = 13;
    localparam int  SHOWN         = 10;

    localparam int  RANDOM_MODE   = 0;
    localparam int  INPUT_MODE    = 1;

    // Known inputs, then random ones, each held to its ideal code
    localparam int  KNOWN         = 18;
    localparam int  RANDOM_INPUTS = 300;

    logic       clk   = 1'b0;
    logic       rst_n;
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
    // Stimulus state
    // ---------------------------------------------------------------------------

    integer     seed;
    int         mode;
    int         conversion;
    real        held_input;
    real        previous_input;
    int         checks;
    int         failures;
    int         code_failures;

    // Inputs in LSB, off every code edge: either side of the first decisions'
    // steps, the ends of the range and beyond them
    function automatic real known_input(int index);
        case (index)
            0:       return    0.5;
            1:       return   -0.5;
            2:       return    1.5;
            3:       return   -1.5;
            4:       return  255.5;
            5:       return  256.5;
            6:       return -255.5;
            7:       return -256.5;
            8:       return  383.25;
            9:       return -383.75;
            10:      return  511.5;
            11:      return -511.5;
            12:      return  700.0;
            13:      return -700.0;
            14:      return    0.25;
            15:      return  127.9;
            16:      return -128.1;
            default: return  -42.6;
        endcase
    endfunction

    `include "inputs.svh"

    // Top-plate difference in LSB seen by the comparator, from the DUT's own
    // drive of the arrays: a set bit with bitp high lowers the P side
    function automatic real residue();
        real level;
        int  drive;
        level = held_input;
        for (int k = 0; k < 9; k++) begin
            drive = (bitp[k] === 1'b1 ? 1 : 0) - (bitn[k] === 1'b1 ? 1 : 0);
            if (set[k] === 1'b1)
                level = level - drive * (2 ** k);
        end
        return level;
    endfunction

    // ---------------------------------------------------------------------------
    // Reference
    // ---------------------------------------------------------------------------
    // The first rising edge after release sets started and begins cycle 0 of
    // a whole conversion. Until then every control is low.

    logic       started;
    int         cycle;
    logic [9:0] decisions;
    logic [9:0] reference_code;
    logic       reference_valid;

    always @(negedge rst_n) begin
        started         = 1'b0;
        cycle           = LAST_CYCLE;
        reference_code  = '0;
        reference_valid = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            if (cycle == LAST_CYCLE) begin
                reference_valid = started;
                if (started) begin
                    reference_code = decisions;
                    previous_input = held_input;
                    conversion     = conversion + 1;
                end
                cycle = 0;
                held_input = next_input();
            end else begin
                reference_valid = 1'b0;
                cycle = cycle + 1;
            end
            started = 1'b1;

            if (cycle >= 4) begin
                #(DECISION_NS);
                if (rst_n)
                    cmp = (mode == RANDOM_MODE) ? $random(seed) : (residue() > 0.0);
            end
        end
    end

    // Cycle 4 takes D9 and cycle 13 takes D0
    always @(negedge clk) begin
        if (rst_n && started && cycle >= 4)
            decisions[LAST_CYCLE - cycle] = cmp;
    end

    function automatic real next_input();
        if (mode != INPUT_MODE)
            return 0.0;
        if (conversion < KNOWN)
            return known_input(conversion);
        return random_input();
    endfunction

    // Bit k is switched in the low half of cycle 12 - k with decision D(k+1),
    // and every bit returns to vrefmid once D0 is taken
    function automatic logic [28:0] reference_controls(logic low_half);
        logic       expected_sample;
        logic       expected_cmp_clk;
        logic [8:0] expected_set;
        logic [8:0] expected_bitp;
        logic [8:0] expected_bitn;
        int         switched;

        expected_sample  = 1'b0;
        expected_cmp_clk = 1'b0;
        expected_set     = '0;
        expected_bitp    = '0;
        expected_bitn    = '0;

        if (rst_n && started) begin
            expected_sample  = (cycle <= 2) || (cycle == 3 && !low_half);
            expected_cmp_clk = (cycle >= 4) && !low_half;
            for (int k = 0; k < 9; k++) begin
                switched = 12 - k;
                expected_set[k] = (cycle == switched && low_half)
                               || (cycle > switched && cycle < LAST_CYCLE)
                               || (cycle == LAST_CYCLE && !low_half);
                expected_bitp[k] = expected_set[k] &&  decisions[k + 1];
                expected_bitn[k] = expected_set[k] && !decisions[k + 1];
            end
        end

        return {expected_sample, expected_cmp_clk, expected_set, expected_bitp, expected_bitn};
    endfunction

    // ---------------------------------------------------------------------------
    // Checks, late in every half cycle
    // ---------------------------------------------------------------------------

    task automatic compare(string name, logic [9:0] actual, logic [9:0] expected, int width);
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns, cycle %0d: %s is %s, reference %s",
                         $realtime, cycle, name, bits(actual, width), bits(expected, width));
        end
    endtask

    always @(clk) begin
        logic [28:0] expected;
        #(0.4 * PERIOD);
        expected = reference_controls(!clk);
        compare("sample",  sample,  expected[28],    1);
        compare("cmp_clk", cmp_clk, expected[27],    1);
        compare("set",     set,     expected[26:18], 9);
        compare("bitp",    bitp,    expected[17:9],  9);
        compare("bitn",    bitn,    expected[8:0],   9);
        compare("valid",   valid,   reference_valid, 1);
        compare("code",    code,    reference_code,  10);

        if (mode == INPUT_MODE && reference_valid && !clk) begin
            checks = checks + 1;
            if (code !== ideal_code(previous_input)) begin
                code_failures = code_failures + 1;
                failures = failures + 1;
                if (failures <= SHOWN)
                    $display("mismatch at %0.3f ns: code %0d for %0.3f LSB, ideal %0d",
                             $realtime, code, previous_input, ideal_code(previous_input));
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // Reset is released a quarter cycle into a high phase, as in the converter
    // deck, and asserted again part-way through a conversion.

    task automatic release_reset();
        @(posedge clk);
        #(0.25 * PERIOD);
        rst_n = 1'b1;
    endtask

    task automatic run(int conversions);
        int target;
        target = conversion + conversions;
        wait (conversion >= target);
    endtask

    task automatic reset_during_conversion();
        int at_cycle;
        at_cycle = 1 + ($unsigned($random(seed)) % LAST_CYCLE);
        wait (cycle == at_cycle);
        if ($random(seed) & 1)
            @(negedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        // Reset falls from unknown just after time 0, so the registers see an edge
        #0.001 rst_n = 1'b0;

        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        mode            = RANDOM_MODE;
        started         = 1'b0;
        cycle           = LAST_CYCLE;
        reference_code  = '0;
        reference_valid = 1'b0;
        conversion      = 0;
        held_input      = 0.0;
        checks          = 0;
        failures        = 0;
        code_failures   = 0;

        repeat (4) @(posedge clk);

        release_reset();
        run(300);
        reset_during_conversion();

        release_reset();
        run(100);
        reset_during_conversion();

        mode = INPUT_MODE;
        conversion = 0;
        release_reset();
        run(KNOWN + RANDOM_INPUTS);
        repeat (2) @(posedge clk);

        $display("code mismatches against ideal SAR arithmetic: %0d", code_failures);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
