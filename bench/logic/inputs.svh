// =============================================================================
// inputs.svh : input, code and bit-string helpers of the logic benches
// =============================================================================
// Included inside a testbench module that declares the integer seed.

    // Inputs on a quarter-LSB grid offset by an eighth, so none is a code edge
    function automatic real random_input();
        return ($random(seed) % 2080) / 4.0 + 0.125;
    endfunction

    function automatic int ideal_code(real input_lsb);
        int level;
        level = $floor(input_lsb) + 512;
        if (level < 0)
            return 0;
        if (level > 1023)
            return 1023;
        return level;
    endfunction

    function automatic string bits(logic [9:0] value, int width);
        string text;
        text = "";
        for (int k = width - 1; k >= 0; k--)
            text = {text, (value[k] === 1'b1) ? "1" : (value[k] === 1'b0) ? "0" : (value[k] === 1'bz) ? "z" : "x"};
        return text;
    endfunction
