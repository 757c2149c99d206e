// Input register and segment decoders of stadac, from the 8-bit code to the 20 retiming flip-flops.
module stadac_decoder (
    input  logic        clk,
    input  logic        pd,
    input  logic [7:0]  d,
    output logic [19:0] t
);

    // RESET SYNCHRONISER
    // Asserted at once by pd, released on the second rising clk edge after pd falls
    logic [1:0] release_sync;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    logic running;
    assign running = release_sync[1];

    // REGISTER CLOCK GATE
    // In power-down only the synchroniser sees the free clock
    logic register_clk;

    sky130_fd_sc_hd__dlclkp_1 register_gate (
        .GCLK (register_clk),
        .GATE (running),
        .CLK  (clk)
    );

    // INPUT REGISTER
    logic [7:0] code;

    always_ff @(posedge register_clk or negedge running) begin
        if (!running)
            code <= 8'd0;
        else
            code <= d;
    end

    // SEGMENT DECODERS
    // t[14:0] MSB thermometer of 16 units, t[17:15] NSB thermometer of 4 units, t[19:18] binary
    logic [3:0] msb;
    logic [1:0] nsb;
    assign msb = code[7:4];
    assign nsb = code[3:2];

    for (genvar k = 0; k < 15; k++) begin : msb_decoder
        assign t[k] = msb > k;
    end

    for (genvar k = 0; k < 3; k++) begin : nsb_decoder
        assign t[15 + k] = nsb > k;
    end

    assign t[18] = code[1];
    assign t[19] = code[0];

endmodule
