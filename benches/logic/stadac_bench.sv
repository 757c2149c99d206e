// Shared clock, expected thermometer code and output levels of the decoder's Icarus benches.
`timescale 1ns / 1ps

package stadac_bench;

    localparam real PERIOD_NS     = 50.0;             // 20 MHz
    localparam real I_LSB         = 1.0e-3 / 255.0;   // A, 1 mA full scale
    localparam real TOLERANCE_LSB = 0.01;

    // EXPECTED CELL PATTERN
    // Each field is a run of ones from bit 0 of the field, as long as the field's count of units
    function automatic logic [19:0] thermometer(input int code);
        int msb_cells, nsb_cells;
        logic [19:0] pattern;
        msb_cells = code / 16;
        nsb_cells = (code % 16) / 4;
        pattern = '0;
        pattern[14:0] = (16'd1 << msb_cells) - 16'd1;
        pattern[17:15] = (4'd1 << nsb_cells) - 4'd1;
        pattern[18] = (code % 4) >= 2;
        pattern[19] = code % 2;
        return pattern;
    endfunction

    // OUTPUT LEVELS
    // A nan or infinite current never lies within the tolerance
    function automatic bit close_to(input real current, input real expected);
        real error;
        error = (current - expected) / I_LSB;
        return error <= TOLERANCE_LSB && error >= -TOLERANCE_LSB;
    endfunction

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    function automatic int unknown_bits(input logic [19:0] pattern);
        int count;
        count = 0;
        for (int k = 0; k < 20; k++)
            if (pattern[k] !== 1'b0 && pattern[k] !== 1'b1)
                count++;
        return count;
    endfunction

endpackage
