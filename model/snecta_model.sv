// =============================================================================
// snecta_model.sv : real-number model of sar_core and the conversion
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Analog top: sampler, arrays, drivers and comparator
// -----------------------------------------------------------------------------
// The block figures come from a parameter file, one "name value" pair a line,
// named by the plusarg +model_parameters=FILE. A missing file, a missing or
// unknown name or an unreadable value stops the run with $fatal.

module sar_core_model (
    input  var real    vinp,
    input  var real    vinn,
    input  var real    vref,
    input  var real    vrefmid,
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [8:0] set,
    input  logic [8:0] bitp,
    input  logic [8:0] bitn,
    output logic       cmp
);

    localparam integer BITS       = 9;
    localparam integer ORDER      = 15;
    localparam real    PI         = 3.14159265358979;
    localparam real    SAMPLED_NS = 2.0;

    // Bits whose bottom plates follow the input while sample is high, as in
    // sar_core: bits 4 and 2
    localparam logic [BITS-1:0] TRACKED = 9'b0_0001_0100;

    // -------------------------------------------------------------------------
    // Block figures
    // -------------------------------------------------------------------------

    real    weight [0:BITS-1];       // differential step of each bit over vref
    real    offset_v;                // input that flips the decision after a 0
    real    memory_v;                // offset after a 1 less offset_v
    real    top_load_per_v;          // a of the plates' charge x + a |x| x
    real    noise_v;                 // comparator rms noise, .noise estimate
    real    ktc_v;                   // differential kT/C rms of the arrays
    real    t0_rise_ns, tau_rise_ns; // delay = t0 + tau ln(vx / |dvin|), q rising
    real    t0_fall_ns, tau_fall_ns; // the same, q falling
    real    vx_v;
    real    fit_amplitude_v;         // sine of the sampler run
    real    fit_frequency_hz;
    real    static_term [0:ORDER];   // error terms in (input / amplitude)^n
    real    slope_term  [0:ORDER];   // the same, times the normalised slope
    integer seed;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real    held_v;                  // top-plate difference at the hold
    real    input_v  [0:2];          // pin difference at its last steps, newest first
    real    input_ns [0:2];
    integer inputs_seen;
    integer evaluation;
    real    decision_v;
    real    delay_ns;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    localparam integer SCALARS = 13;
    localparam integer NAMES   = BITS + 2 * (ORDER + 1) + SCALARS;

    function automatic string scalar_name(input integer index);
        case (index)
            0:       scalar_name = "offset_v";
            1:       scalar_name = "noise_v";
            2:       scalar_name = "ktc_v";
            3:       scalar_name = "t0_rise_ns";
            4:       scalar_name = "tau_rise_ns";
            5:       scalar_name = "t0_fall_ns";
            6:       scalar_name = "tau_fall_ns";
            7:       scalar_name = "vx_v";
            8:       scalar_name = "fit_amplitude_v";
            9:       scalar_name = "fit_frequency_hz";
            10:      scalar_name = "memory_v";
            11:      scalar_name = "top_load_per_v";
            default: scalar_name = "seed";
        endcase
    endfunction

    // position of a name in the file's list, or -1
    function automatic integer name_index(input string name);
        integer index;
        name_index = -1;
        for (index = 0; index < BITS; index = index + 1)
            if (name == $sformatf("weight_%0d", index)) name_index = index;
        for (index = 0; index <= ORDER; index = index + 1) begin
            if (name == $sformatf("static_%0d", index)) name_index = BITS + index;
            if (name == $sformatf("slope_%0d", index))  name_index = BITS + ORDER + 1 + index;
        end
        for (index = 0; index < SCALARS; index = index + 1)
            if (name == scalar_name(index)) name_index = BITS + 2 * (ORDER + 1) + index;
    endfunction

    task automatic assign_parameter(input integer index, input real value);
        if (index < BITS)
            weight[index] = value;
        else if (index <= BITS + ORDER)
            static_term[index - BITS] = value;
        else if (index <= BITS + 2 * ORDER + 1)
            slope_term[index - BITS - ORDER - 1] = value;
        else case (index - BITS - 2 * (ORDER + 1))
            0:       offset_v         = value;
            1:       noise_v          = value;
            2:       ktc_v            = value;
            3:       t0_rise_ns       = value;
            4:       tau_rise_ns      = value;
            5:       t0_fall_ns       = value;
            6:       tau_fall_ns      = value;
            7:       vx_v             = value;
            8:       fit_amplitude_v  = value;
            9:       fit_frequency_hz = value;
            10:      memory_v         = value;
            11:      top_load_per_v   = value;
            default: seed             = $rtoi(value);
        endcase
    endtask

    task automatic read_parameters();
        string  path, line, name;
        real    value;
        integer file, count, index, found;
        bit     given [0:NAMES-1];
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "sar_core_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar_core_model: cannot open %s", path);
        for (index = 0; index < NAMES; index = index + 1)
            given[index] = 1'b0;
        found = 0;
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 0 && line.len() > 1 && line[0] != "#") begin
                count = $sscanf(line, "%s %f", name, value);
                if (count != 2)
                    $fatal(1, "sar_core_model: unread line in %s: %s", path, line);
                index = name_index(name);
                if (index < 0)
                    $fatal(1, "sar_core_model: unknown name %s in %s", name, path);
                if (given[index])
                    $fatal(1, "sar_core_model: %s given twice in %s", name, path);
                given[index] = 1'b1;
                assign_parameter(index, value);
                found = found + 1;
            end
        end
        $fclose(file);
        if (found != NAMES)
            $fatal(1, "sar_core_model: %0d names in %s, %0d needed", found, path, NAMES);
    endtask

    initial begin
        read_parameters();
        cmp         = 1'b0;
        held_v      = 0.0;
        inputs_seen = 0;
        evaluation  = 0;
    end

    // -------------------------------------------------------------------------
    // Fixed-seed Gaussian draws
    // -------------------------------------------------------------------------

    function automatic real uniform();
        integer draw;
        draw    = $random(seed);
        uniform = ((draw & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius   = $sqrt(-2.0 * $ln(uniform()));
        angle    = 2.0 * PI * uniform();
        gaussian = radius * $cos(angle);
    endfunction

    // -------------------------------------------------------------------------
    // Tracking
    // -------------------------------------------------------------------------
    // A real-valued pin changes in steps. Steps at most SAMPLED_NS apart are
    // taken as samples of a continuous input, and the hold takes the parabola
    // through the last three at the hold instant, with its slope. Steps
    // further apart have settled on the top plates, so the hold takes the
    // last value with no slope.

    always @(vinp, vinn) begin
        if (inputs_seen > 0 && $realtime == input_ns[0]) begin
            input_v[0] = vinp - vinn;
        end else begin
            input_v[2]  = input_v[1];
            input_ns[2] = input_ns[1];
            input_v[1]  = input_v[0];
            input_ns[1] = input_ns[0];
            input_v[0]  = vinp - vinn;
            input_ns[0] = $realtime;
            inputs_seen = inputs_seen + 1;
        end
    end

    // input and slope (V/s) at the instant
    task automatic tracked(input real now_ns, output real value, output real slope);
        real step, ahead, first, second;
        value = vinp - vinn;
        slope = 0.0;
        step  = input_ns[0] - input_ns[1];
        ahead = now_ns - input_ns[0];
        if (inputs_seen >= 3 && step <= SAMPLED_NS && ahead <= step
                && input_ns[1] - input_ns[2] > 0.999 * step && input_ns[1] - input_ns[2] < 1.001 * step) begin
            first  = (3.0 * input_v[0] - 4.0 * input_v[1] + input_v[2]) / (2.0 * step);
            second = (input_v[0] - 2.0 * input_v[1] + input_v[2]) / (step * step);
            value  = input_v[0] + first * ahead + 0.5 * second * ahead * ahead;
            slope  = (first + second * ahead) * 1e9;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sampler: hold, distortion and kT/C
    // -------------------------------------------------------------------------
    // The distortion is an error in the input u and its slope v, each scaled
    // to the sine of the sampler run, so a held error that changes sign with
    // the slope keeps it.

    function automatic real sampler_error(input real value, input real slope);
        real u, v, power;
        integer n;
        u = value / fit_amplitude_v;
        v = slope / (2.0 * PI * fit_frequency_hz * fit_amplitude_v);
        sampler_error = 0.0;
        power = 1.0;
        for (n = 0; n <= ORDER; n = n + 1) begin
            sampler_error = sampler_error + (static_term[n] + slope_term[n] * v) * power;
            power = power * u;
        end
    endfunction

    always @(negedge sample) begin : hold
        real value, slope;
        tracked($realtime, value, slope);
        held_v = plate_difference(plate_charge(value) - tracked_share() * value)
               + sampler_error(value, slope) + ktc_v * gaussian();
    end

    // -------------------------------------------------------------------------
    // Arrays and drivers
    // -------------------------------------------------------------------------
    // The tracked bits' plates hold none of the sampled charge: they sit at
    // the input while the top plates do, and move to vrefmid after the hold.
    // That takes their own share of the input off the difference, so the
    // held difference is the input times one less the share, in charge.
    // A kept 1 on a bit (bitp high, bitn low) grounds the P plate and takes
    // the N plate to vref, so the difference falls by the bit's weight times
    // vref. set low parks both plates at vrefmid, which moves only the common
    // mode and so does not enter the difference.
    //
    // The load on the top plates falls off as they part, so a step moves a
    // fixed charge q = x + a |x| x rather than a fixed difference x. Each
    // weight was measured as a step from x = 0.

    function automatic real plate_charge(input real x);
        plate_charge = x + top_load_per_v * (x < 0.0 ? -x : x) * x;
    endfunction

    function automatic real plate_difference(input real q);
        real magnitude;
        magnitude = q < 0.0 ? -q : q;
        if (top_load_per_v != 0.0)
            magnitude = ($sqrt(1.0 + 4.0 * top_load_per_v * magnitude) - 1.0) / (2.0 * top_load_per_v);
        plate_difference = q < 0.0 ? -magnitude : magnitude;
    endfunction

    function automatic real tracked_share();
        integer k;
        tracked_share = 0.0;
        for (k = 0; k < BITS; k = k + 1)
            if (TRACKED[k]) tracked_share = tracked_share + plate_charge(weight[k] * vref) / vref;
    endfunction

    function automatic real top_plate_difference();
        integer k;
        real charge;
        charge = plate_charge(held_v);
        for (k = 0; k < BITS; k = k + 1)
            if (set[k])
                charge = charge - (real'(bitp[k]) - real'(bitn[k])) * plate_charge(weight[k] * vref);
        top_plate_difference = plate_difference(charge);
    endfunction

    // -------------------------------------------------------------------------
    // Comparator: offset, noise and regeneration delay
    // -------------------------------------------------------------------------
    // The SR latch keeps its last state, so a decision that is not out before
    // cmp_clk falls leaves cmp where the previous one put it. A tau of zero
    // puts every decision out at once. The latch outputs keep a trace of the
    // previous decision through the reset, so the offset follows cmp.

    task automatic settle(input integer mine, input real wait_ns, input logic decision);
        #(wait_ns);
        if (mine == evaluation && cmp_clk) cmp = decision;
    endtask

    function automatic real regeneration_ns(input real dvin, input logic rising);
        real t0, tau;
        t0  = rising ? t0_rise_ns  : t0_fall_ns;
        tau = rising ? tau_rise_ns : tau_fall_ns;
        if (tau <= 0.0)
            regeneration_ns = 0.0;
        else if (dvin == 0.0)
            regeneration_ns = 1e6;
        else
            regeneration_ns = t0 + tau * $ln(vx_v / (dvin < 0.0 ? -dvin : dvin));
        if (regeneration_ns < 0.0) regeneration_ns = 0.0;
    endfunction

    always @(posedge cmp_clk) begin
        evaluation = evaluation + 1;
        decision_v = top_plate_difference() - offset_v - (cmp ? memory_v : 0.0)
                   + noise_v * gaussian();
        delay_ns   = regeneration_ns(decision_v, decision_v > 0.0);
        fork
            settle(evaluation, delay_ns, decision_v > 0.0);
        join_none
    end

endmodule

// -----------------------------------------------------------------------------
// Converter: conversion control around the analog top
// -----------------------------------------------------------------------------
// Cycle 0 starts on a rising edge. sample is high through cycles 0 to 2 and
// the first half of cycle 3; the comparator is clocked in the first halves of
// cycles 4 to 13, and each decision is taken on the falling edge after it.

module snecta_model (
    input  var real    vinp,
    input  var real    vinn,
    input  var real    vref,
    input  var real    vrefmid,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] code,
    output logic       valid
);

    localparam integer LAST = 13;

    integer     cycle;
    logic       running;
    logic       complete;
    logic [9:0] decisions;
    logic       sample;
    logic       compare;
    logic       cmp_clk;
    logic [8:0] set;
    logic [8:0] bitp;
    logic [8:0] bitn;
    logic       cmp;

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

    assign cmp_clk = clk && compare;

    // -------------------------------------------------------------------------
    // Rising edge: cycle count, tracking and result
    // -------------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= LAST;
            running <= 1'b0;
            sample  <= 1'b0;
            code    <= '0;
            valid   <= 1'b0;
        end else begin
            cycle   <= (cycle == LAST) ? 0 : cycle + 1;
            running <= 1'b1;
            sample  <= (cycle == LAST) || (cycle < 3);
            valid   <= (cycle == LAST) && complete;
            if (cycle == LAST && complete) code <= decisions;
        end
    end

    // -------------------------------------------------------------------------
    // Falling edge: hold, decisions and capacitor switching
    // -------------------------------------------------------------------------
    // sample falls and the comparator clock is enabled on the edge opposite to
    // the one that moves the count, so neither glitches as it moves. Decision
    // D(13 - cycle) is kept on the falling edge of its cycle, and D9 to D1 each
    // switch the next capacitor, bit (12 - cycle).

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            compare   <= 1'b0;
            set       <= '0;
            bitp      <= '0;
            bitn      <= '0;
            decisions <= '0;
            complete  <= 1'b0;
        end else begin
            compare <= running && cycle >= 3 && cycle < LAST;
            if (cycle == 3) sample <= 1'b0;
        end
        if (rst_n && running && cycle >= 4) begin
            decisions[LAST - cycle] <= cmp;
            if (cycle < LAST) begin
                set [12 - cycle] <= 1'b1;
                bitp[12 - cycle] <= cmp;
                bitn[12 - cycle] <= !cmp;
            end else begin
                set      <= '0;
                bitp     <= '0;
                bitn     <= '0;
                complete <= 1'b1;
            end
        end
    end

endmodule
