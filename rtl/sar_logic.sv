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

    localparam int BITS       = 9;
    localparam int HOLD_CYCLE = 3;
    localparam int LAST_CYCLE = 13;

    // Yosys would otherwise encode the count one-hot, fourteen registers on
    // the free clock.
    (* fsm_encoding = "none" *)
    logic [3:0]      cycle;
    logic [3:0]      next_cycle;
    logic            started;
    logic            last;
    logic            track;
    logic            hold;
    logic [BITS-1:0] result;

    logic [BITS-1:0] bit_clk;
    logic            result_clk;
    logic            hold_clk;
    logic            track_clk;
    logic            code_clk;
    logic            valid_clk;

    // ---------------------------------------------------------------------------
    // Cycle count
    // ---------------------------------------------------------------------------
    // The count steps on the falling edge, so while clk is high it holds the
    // present cycle and while clk is low the next one. Every clock enable is
    // decoded from it and is still while clk is high. Reset parks the count
    // on cycle 0, and it stays there until the first rising edge after
    // release has set started and so begun a whole conversion. Cycle n is
    // held as the Gray code of n + 1, so every step, the wrap from 13 to 0
    // included, changes one register.

    function automatic logic [3:0] count_of(int n);
        return 4'((n + 1) ^ ((n + 1) >> 1));
    endfunction

    always_comb begin
        next_cycle = count_of(0);
        for (int n = 0; n < LAST_CYCLE; n++)
            if (cycle == count_of(n))
                next_cycle = count_of(n + 1);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= count_of(0);
        else if (started)
            cycle <= next_cycle;
    end

    assign last = (cycle == count_of(LAST_CYCLE));

    // ---------------------------------------------------------------------------
    // Clock gates
    // ---------------------------------------------------------------------------
    // Plain kit AND gates, as every enable changes only while clk is low. Each
    // gated clock pulses in the high phase of the cycles that its enable names.

    for (genvar k = 0; k < BITS; k++) begin : bit_gates
        localparam logic [3:0] OWN_CYCLE = count_of(12 - k);

        sky130_fd_sc_hd__and2_1 gate (.A(clk), .B(cycle == OWN_CYCLE || last), .X(bit_clk[k]));
    end

    logic first;
    logic second;
    logic hold_next;

    assign first     = (cycle == count_of(0));
    assign second    = (cycle == count_of(1));
    assign hold_next = (cycle == count_of(HOLD_CYCLE));

    sky130_fd_sc_hd__and2_1 result_gate (.A(clk), .B(last),              .X(result_clk));
    sky130_fd_sc_hd__and2_1 hold_gate   (.A(clk), .B(hold_next || last), .X(hold_clk));
    sky130_fd_sc_hd__and2_1 track_gate  (.A(clk), .B(first || last),     .X(track_clk));
    sky130_fd_sc_hd__and2_1 code_gate   (.A(clk), .B(first),             .X(code_clk));
    sky130_fd_sc_hd__and2_1 valid_gate  (.A(clk), .B(first || second),   .X(valid_clk));

    // ---------------------------------------------------------------------------
    // Capacitor switching
    // ---------------------------------------------------------------------------
    // Bit k is switched on the falling edge of cycle 12 - k with decision
    // D(k+1), and every bit returns to vrefmid on the falling edge of cycle
    // 13. bitp and bitn are separate registers on the same edge, so the two
    // arrays move apart and the top-plate common mode stays put.

    for (genvar k = 0; k < BITS; k++) begin : bits
        always_ff @(negedge bit_clk[k] or negedge rst_n) begin
            if (!rst_n) begin
                set[k]  <= 1'b0;
                bitp[k] <= 1'b0;
                bitn[k] <= 1'b0;
            end else begin
                set[k]  <= !last;
                bitp[k] <= !last &&  cmp;
                bitn[k] <= !last && !cmp;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Result
    // ---------------------------------------------------------------------------
    // D9 to D1 are kept from bitp on the edge that clears it. D0 is read from
    // cmp on the next rising edge, where code is loaded: the comparator's SR
    // latch holds it, as cmp_clk stays low from cycle 13 until cycle 4. On the
    // first rising edge after release, result is still clear from reset and
    // started is low, so code keeps its reset value and valid stays low.

    always_ff @(negedge result_clk or negedge rst_n) begin
        if (!rst_n)
            result <= '0;
        else
            result <= bitp;
    end

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= '0;
            started <= 1'b0;
        end else begin
            code    <= {result, cmp && started};
            started <= 1'b1;
        end
    end

    always_ff @(posedge valid_clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= started && first;
    end

    // ---------------------------------------------------------------------------
    // Sample and comparator clock
    // ---------------------------------------------------------------------------
    // track rises on the rising edge of cycle 0 and falls on that of cycle 13.
    // hold rises on the falling edge of cycle 3 and falls on that of cycle 13.
    // Neither moves on the other's edge, so sample cannot glitch. hold is
    // cleared by reset and changes only while clk is low, so it also gates
    // cmp_clk.

    always_ff @(posedge track_clk or negedge rst_n) begin
        if (!rst_n)
            track <= 1'b0;
        else
            track <= first;
    end

    always_ff @(negedge hold_clk or negedge rst_n) begin
        if (!rst_n)
            hold <= 1'b0;
        else
            hold <= hold_next;
    end

    sky130_fd_sc_hd__and2_1 compare_gate (.A(clk), .B(hold), .X(cmp_clk));

    assign sample = track && !hold;

endmodule
