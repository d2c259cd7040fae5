// =============================================================================
// snecta_model_tb.sv : drives the model with a sine, ramp or list
// =============================================================================

`timescale 1ns / 1ps

module snecta_model_tb;

    localparam integer CYCLES = 14;
    localparam real    PI     = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Run settings from plusargs
    // -------------------------------------------------------------------------
    // +mode=sine   +amplitude=V +cycles=M      M input cycles in the record
    // +mode=ramp   +from=V +to=V               one input step a conversion
    // +mode=list   +inputs=FILE                one DC input a line
    // and +points=N +output=FILE, with +fclk, +vref, +vrefmid, +vincm.

    string  mode, output_path, inputs_path;
    real    fclk, vref_level, vrefmid_level, vincm;
    real    amplitude, from_v, to_v;
    integer points, input_cycles;
    real    list [0:4095];

    real    vinp, vinn, vref, vrefmid;
    logic   clk, rst_n;
    logic [9:0] code;
    logic   valid;

    snecta_model dut (
        .vinp    (vinp),
        .vinn    (vinn),
        .vref    (vref),
        .vrefmid (vrefmid),
        .clk     (clk),
        .rst_n   (rst_n),
        .code    (code),
        .valid   (valid)
    );

    function automatic real required_real(input string name);
        string pattern;
        real   value;
        pattern = {name, "=%f"};
        if (!$value$plusargs(pattern, value))
            $fatal(1, "snecta_model_tb: no +%s=", name);
        required_real = value;
    endfunction

    function automatic integer required_integer(input string name);
        string  pattern;
        integer value;
        pattern = {name, "=%d"};
        if (!$value$plusargs(pattern, value))
            $fatal(1, "snecta_model_tb: no +%s=", name);
        required_integer = value;
    endfunction

    task automatic read_list();
        integer file, count, index;
        string  line;
        real    value;
        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "snecta_model_tb: no +inputs=FILE");
        file = $fopen(inputs_path, "r");
        if (file == 0)
            $fatal(1, "snecta_model_tb: cannot open %s", inputs_path);
        index = 0;
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 0 && line.len() > 1) begin
                if ($sscanf(line, "%f", value) != 1)
                    $fatal(1, "snecta_model_tb: unread line in %s: %s", inputs_path, line);
                if (index >= 4096)
                    $fatal(1, "snecta_model_tb: more than 4096 inputs in %s", inputs_path);
                list[index] = value;
                index = index + 1;
            end
        end
        $fclose(file);
        if (index != points)
            $fatal(1, "snecta_model_tb: %0d inputs in %s, %0d expected", index, inputs_path, points);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "snecta_model_tb: no +mode=");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "snecta_model_tb: no +output=");
        fclk          = required_real("fclk");
        vref_level    = required_real("vref");
        vrefmid_level = required_real("vrefmid");
        vincm         = required_real("vincm");
        points        = required_integer("points");
        if (mode == "sine") begin
            amplitude    = required_real("amplitude");
            input_cycles = required_integer("cycles");
        end else if (mode == "ramp") begin
            from_v = required_real("from");
            to_v   = required_real("to");
        end else if (mode == "list") begin
            read_list();
        end else begin
            $fatal(1, "snecta_model_tb: unknown mode %s", mode);
        end
        if (points < 1)
            $fatal(1, "snecta_model_tb: +points must be positive");
    end

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------
    // Each edge is placed from its own count, so 1 ps rounding does not add
    // up over a long record. Reset is released a quarter cycle into a high
    // phase, so conversion 0 starts on the rising edge at 17 half periods and
    // holds at 24.

    real    half_ns;
    real    release_ns;
    integer edge_count;

    initial begin
        #0;
        half_ns    = 0.5e9 / fclk;
        release_ns = 15.5 * half_ns;
        clk   = 1'b0;
        rst_n = 1'b0;
        edge_count = 0;
        fork
            forever begin
                edge_count = edge_count + 1;
                #(edge_count * half_ns - $realtime);
                clk = !clk;
            end
            begin
                #(release_ns);
                rst_n = 1'b1;
            end
        join
    end

    // -------------------------------------------------------------------------
    // Input
    // -------------------------------------------------------------------------
    // Conversion k holds at first_hold + k conversions. The sine is written
    // at 1 ns steps over the last 5 ns before each hold, which is all that the
    // model's sampler reads of it. The ramp and the list step once a
    // conversion, half a conversion before each hold.

    real    conversion_ns, first_hold_ns;
    integer step_count, point;

    task automatic drive(input real difference);
        vinp = vincm + 0.5 * difference;
        vinn = vincm - 0.5 * difference;
    endtask

    function automatic real stepped_input(input integer index);
        if (index >= points) index = points - 1;
        if (mode == "ramp")
            stepped_input = from_v + (to_v - from_v) * index / (points > 1 ? points - 1 : 1);
        else
            stepped_input = list[index];
    endfunction

    initial begin
        #0;
        conversion_ns = CYCLES * 2.0 * half_ns;
        first_hold_ns = 24.0 * half_ns;
        vref          = vref_level;
        vrefmid       = vrefmid_level;
        step_count    = 0;
        if (mode == "sine") begin
            forever begin
                for (point = 4; point >= 0; point = point - 1) begin
                    #(first_hold_ns + step_count * conversion_ns - point - 0.5 - $realtime);
                    drive(amplitude * $sin(2.0 * PI * input_cycles * $realtime / (points * conversion_ns)));
                end
                step_count = step_count + 1;
            end
        end else begin
            forever begin
                drive(stepped_input(step_count));
                #(first_hold_ns + (step_count + 0.5) * conversion_ns - $realtime);
                step_count = step_count + 1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Record: one line a code, with the held difference of its conversion
    // -------------------------------------------------------------------------

    integer output_file, written;

    initial begin
        #0;
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "snecta_model_tb: cannot write %s", output_path);
        written = 0;
        while (written < points) begin
            @(posedge valid);
            #1;
            $fdisplay(output_file, "%0d %.9e", code, dut.core.held_v);
            written = written + 1;
        end
        $fclose(output_file);
        $finish;
    end

endmodule
