// =============================================================================
// sar_logic.sv : Snecta conversion control, 14 cycles a conversion
// =============================================================================

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic       cmp_clk,
    output logic [8:0] set,
    output logic [8:0] bitp,
    output logic [8:0] bitn,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_CYCLE = 4'd13;

    logic [3:0] cycle;
    logic       track;
    logic       hold;
    logic       converting;
    logic       compare;
    logic [9:0] result;
    logic       result_ok;
    logic       compare_clk;

    // ---------------------------------------------------------------------------
    // Rising edge: cycle count, tracking, result out
    // ---------------------------------------------------------------------------
    // Reset parks the count on the last cycle, so the first rising edge after
    // release starts a whole conversion at cycle 0. converting is set on
    // leaving cycle 0, so its input is low on that first edge and a register
    // released an edge late cannot mark a partial conversion valid. code is
    // loaded only with valid, never with the partial result of the cycle 13
    // that follows release.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= LAST_CYCLE;
            track      <= 1'b0;
            converting <= 1'b0;
            code       <= '0;
            valid      <= 1'b0;
        end else begin
            cycle <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
            track <= (cycle == LAST_CYCLE) || (cycle < 4'd3);

            if (cycle == 4'd0)
                converting <= 1'b1;

            if (cycle == LAST_CYCLE) begin
                if (result_ok)
                    code <= result;
                valid <= result_ok;
            end else begin
                valid <= 1'b0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Falling edge: hold, decisions, capacitor switching
    // ---------------------------------------------------------------------------
    // bitp and bitn are separate registers loaded on the same edge, so the two
    // arrays move apart and the top-plate common mode stays put.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold      <= 1'b0;
            compare   <= 1'b0;
            set       <= '0;
            bitp      <= '0;
            bitn      <= '0;
            result    <= '0;
            result_ok <= 1'b0;
        end else begin
            hold    <= (cycle == 4'd3);
            compare <= (cycle >= 4'd3) && (cycle <= 4'd12);

            if (cycle >= 4'd4 && cycle <= 4'd12) begin
                set [4'd12 - cycle] <= 1'b1;
                bitp[4'd12 - cycle] <= cmp;
                bitn[4'd12 - cycle] <= !cmp;
            end

            if (cycle == LAST_CYCLE) begin
                result    <= {bitp, cmp};
                result_ok <= converting;
                set       <= '0;
                bitp      <= '0;
                bitn      <= '0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Comparator clock
    // ---------------------------------------------------------------------------
    // The kit's clock gate latches compare while clk is low, so cmp_clk cannot
    // glitch however the clock tree skews clk against the compare register.
    // Its latch powers up unknown and keeps its value through a high phase, so
    // a reset pulse within that phase would leave it open. compare itself,
    // cleared by reset and changed only while clk is low, closes the gate.

    sky130_fd_sc_hd__dlclkp_1 compare_gate (
        .CLK  (clk),
        .GATE (compare),
        .GCLK (compare_clk)
    );

    assign cmp_clk = compare_clk & compare;

    // ---------------------------------------------------------------------------
    // Sample
    // ---------------------------------------------------------------------------
    // sample rises on a rising edge and falls half a cycle later than a
    // rising-edge register could drop it.

    assign sample = track & !hold;

endmodule
