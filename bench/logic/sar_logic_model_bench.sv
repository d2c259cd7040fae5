// =============================================================================
// sar_logic_model_bench.sv : sar_logic around the core model, against snecta_model
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_model_bench;

    localparam real PERIOD        = 1000.0 / 70.0;
    localparam real VINCM         = 0.9;
    localparam int  LAST_CYCLE    = 13;
    localparam int  SHOWN         = 10;

    // Known inputs, then random ones
    localparam int  KNOWN         = 24;
    localparam int  RANDOM_INPUTS = 300;

    real        vinp    = VINCM;
    real        vinn    = VINCM;
    real        vref;
    real        vrefmid;
    real        lsb;
    logic       clk     = 1'b0;
    logic       rst_n;

    wire        cmp;
    wire        sample;
    wire        cmp_clk;
    wire  [8:0] set;
    wire  [8:0] bitp;
    wire  [8:0] bitn;
    wire  [9:0] code;
    wire        valid;
    wire  [9:0] model_code;
    wire        model_valid;

    // ---------------------------------------------------------------------------
    // sar_logic closed around the analog model, and the whole model beside it
    // ---------------------------------------------------------------------------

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

    sar_core_model core (
        .vinp    (vinp),
        .vinn    (vinn),
        .vref    (vref),
        .vrefmid (vrefmid),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .set     (set),
        .bitp    (bitp),
        .bitn    (bitn),
        .cmp     (cmp)
    );

    snecta_model model (
        .vinp    (vinp),
        .vinn    (vinn),
        .vref    (vref),
        .vrefmid (vrefmid),
        .clk     (clk),
        .rst_n   (rst_n),
        .code    (model_code),
        .valid   (model_valid)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // ---------------------------------------------------------------------------
    // Inputs
    // ---------------------------------------------------------------------------

    integer     seed;
    int         conversion;
    real        held_input;
    real        previous_input;

    // Inputs in LSB, half an LSB either side of the transitions of D9, D8,
    // D7 and the end codes, and beyond full scale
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
            8:       return  127.5;
            9:       return  128.5;
            10:      return -127.5;
            11:      return -128.5;
            12:      return  383.5;
            13:      return  384.5;
            14:      return -383.5;
            15:      return -384.5;
            16:      return  510.5;
            17:      return  511.5;
            18:      return -510.5;
            19:      return -511.5;
            20:      return  512.5;
            21:      return -512.5;
            22:      return  600.0;
            default: return -600.0;
        endcase
    endfunction

    `include "inputs.svh"

    function automatic real next_input();
        conversion = conversion + 1;
        if (conversion <= KNOWN)
            return known_input(conversion - 1);
        return random_input();
    endfunction

    task automatic drive(real input_lsb);
        vinp = VINCM + 0.5 * input_lsb * lsb;
        vinn = VINCM - 0.5 * input_lsb * lsb;
    endtask

    // ---------------------------------------------------------------------------
    // Conversion count of the bench
    // ---------------------------------------------------------------------------
    // The bench counts its own cycles from release. A new input is driven on
    // the rising edge of cycle 0, and the code of a conversion that ran whole
    // is due with valid on the next one.

    int         cycle;
    logic       started;
    logic       code_due;

    always @(negedge rst_n) begin
        started  = 1'b0;
        cycle    = LAST_CYCLE;
        code_due = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            code_due = started && (cycle == LAST_CYCLE);
            if (cycle == LAST_CYCLE) begin
                previous_input = held_input;
                held_input     = next_input();
                drive(held_input);
                cycle = 0;
            end else begin
                cycle = cycle + 1;
            end
            started = 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Checks, late in every half cycle
    // ---------------------------------------------------------------------------
    // Reset is asserted before the clock's first edge, so every check sees
    // the registers of both designs in a known state.

    int         checks;
    int         failures;
    int         codes;
    int         ideal_failures;
    int         line_failures [0:6];
    string      line_names    [0:6];

    task automatic compare(int line, logic [9:0] actual, logic [9:0] expected, int width);
        checks = checks + 1;
        if (actual !== expected || $isunknown(expected)) begin
            failures = failures + 1;
            line_failures[line] = line_failures[line] + 1;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns, cycle %0d, reset %b: %s is %s, snecta_model %s",
                         $realtime, cycle, rst_n, line_names[line], bits(actual, width), bits(expected, width));
        end
    endtask

    // Under ideal figures the model itself must give the ideal code exactly
    // where one is due, or the comparison above proves nothing.
    task automatic check_ideal();
        logic due_valid;
        int   due_code;
        due_valid = code_due;
        due_code  = code_due ? ideal_code(previous_input) : -1;
        checks    = checks + 1;
        if (code_due)
            codes = codes + 1;
        if (model_valid !== due_valid || (code_due && model_code !== due_code)) begin
            ideal_failures = ideal_failures + 1;
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns: snecta_model gives code %0d, valid %b, for %0.3f LSB; due %b, ideal %0d",
                         $realtime, model_code, model_valid, previous_input, due_valid, due_code);
        end
    endtask

    always @(clk) begin
        #(0.4 * PERIOD);
        compare(0, sample,  model.sample,  1);
        compare(1, cmp_clk, model.cmp_clk, 1);
        compare(2, set,     model.set,     9);
        compare(3, bitp,    model.bitp,    9);
        compare(4, bitn,    model.bitn,    9);
        compare(5, valid,   model_valid,   1);
        compare(6, code,    model_code,    10);

        if (clk && rst_n)
            check_ideal();
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // Reset is released a quarter cycle into a high or a low phase, and is
    // asserted again part-way through a conversion for three cycles.

    task automatic release_reset(logic high_phase);
        if (high_phase)
            @(posedge clk);
        else
            @(negedge clk);
        #(0.25 * PERIOD);
        rst_n = 1'b1;
    endtask

    task automatic run_until(int target);
        wait (codes >= target);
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

    // A pulse shorter than the rest of a high phase, in the comparator's
    // cycles, must leave cmp_clk low until the next conversion
    task automatic short_reset_pulse();
        wait (cycle == 6);
        #(0.1 * PERIOD);
        rst_n = 1'b0;
        #(0.1 * PERIOD);
        rst_n = 1'b1;
    endtask

    initial begin
        // Reset falls from unknown just after time 0, so the registers see an edge
        #0.001 rst_n = 1'b0;

        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "sar_logic_model_bench: no +seed=");
        if (!$value$plusargs("vref=%f", vref))
            $fatal(1, "sar_logic_model_bench: no +vref=");
        vrefmid        = 0.5 * vref;
        lsb            = 2.0 * vref / 1024.0;
        started        = 1'b0;
        cycle          = LAST_CYCLE;
        code_due       = 1'b0;
        conversion     = 0;
        held_input     = 0.0;
        previous_input = 0.0;
        checks         = 0;
        failures       = 0;
        codes          = 0;
        ideal_failures = 0;
        line_names     = '{"sample", "cmp_clk", "set", "bitp", "bitn", "valid", "code"};
        line_failures  = '{0, 0, 0, 0, 0, 0, 0};

        repeat (4) @(posedge clk);

        release_reset(1'b1);
        run_until(KNOWN + RANDOM_INPUTS / 3);
        reset_during_conversion();

        release_reset(1'b0);
        run_until(KNOWN + 2 * RANDOM_INPUTS / 3);
        reset_during_conversion();

        release_reset(1'b1);
        run_until(KNOWN + 5 * RANDOM_INPUTS / 6);
        short_reset_pulse();
        run_until(KNOWN + RANDOM_INPUTS);
        repeat (2) @(posedge clk);

        for (int line = 0; line < 7; line++)
            $display("%s mismatches %0d", line_names[line], line_failures[line]);
        $display("conversions started %0d", conversion);
        $display("codes %0d", codes);
        $display("ideal failures %0d", ideal_failures);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
