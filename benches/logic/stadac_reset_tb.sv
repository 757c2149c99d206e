// Decoder and real-number model through power-down from time zero and twice more while running.
`timescale 1ns / 1ps

module stadac_reset_tb;
    import stadac_bench::*;

    parameter int SEED = 7;

    localparam int  PD_PERIODS  = 8;
    localparam int  RUN_PERIODS = 40;
    localparam real PD_SHIFT_NS = 10.0;   // after the falling edge, clear of both clock edges

    // DEVICE AND MODEL
    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [7:0]  d   = 8'd0;
    logic [19:0] t;
    real         ioutp, ioutn;

    stadac_decoder decoder (.clk, .pd, .d, .t);
    stadac_model #(.PARAMETERS("tests/cases/model_nominal.par")) model (.clk, .pd, .t, .ioutp, .ioutn);

    always #(PERIOD_NS / 2) clk = ~clk;

    // EXPECTED REGISTER
    // Code 0 while PD is high and on the first two rising edges after it falls, then the code at each edge
    int expected_code = 0;
    int edges_since_release = 0;

    always @(posedge clk or posedge pd)
        if (pd) begin
            expected_code <= 0;
            edges_since_release <= 0;
        end else if (edges_since_release < 2) begin
            edges_since_release <= edges_since_release + 1;
        end else begin
            expected_code <= d;
        end

    // CHECKS AT EVERY FALLING EDGE
    // The cells capture t on this edge. The outputs need only be finite, since the model wakes up in between.
    int  checks   = 0;
    int  failures = 0;
    int  unknowns = 0;
    int  reported = 0;
    bit  sampling = 1;

    task automatic report(input string message);
        if (reported++ < 10)
            $display("Unknown or wrong at %.1f ns: %s", $realtime, message);
    endtask

    always @(negedge clk) if (sampling) begin
        checks += 3;
        if (unknown_bits(t)) begin
            unknowns += unknown_bits(t);
            report($sformatf("t is %b", t));
        end
        if (t !== thermometer(expected_code)) begin
            failures++;
            report($sformatf("t is %b, expected code %0d", t, expected_code));
        end
        if (!finite(ioutp) || !finite(ioutn)) begin
            unknowns += !finite(ioutp) + !finite(ioutn);
            report($sformatf("IOUTP %g A, IOUTN %g A", ioutp, ioutn));
        end
    end

    // CODES
    // A new code at every falling edge, from time zero and through power-down
    int seed = SEED;

    always @(negedge clk)
        d <= $random(seed) & 8'hff;

    // RUN
    task automatic power_down(input real length_ns);
        @(negedge clk);
        #(PD_SHIFT_NS) pd = 1'b1;
        #(length_ns) pd = 1'b0;
    endtask

    initial begin
        repeat (PD_PERIODS) @(negedge clk);
        #(PD_SHIFT_NS) pd = 1'b0;
        repeat (RUN_PERIODS) @(negedge clk);

        power_down(5 * PERIOD_NS);
        repeat (RUN_PERIODS) @(negedge clk);

        // A pulse shorter than the high phase
        @(posedge clk);
        #5 pd = 1'b1;
        #10 pd = 1'b0;
        repeat (RUN_PERIODS) @(negedge clk);

        sampling = 0;
        if (checks == 0)
            $fatal(1, "Error: no checks made");
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #((PD_PERIODS + 4 * RUN_PERIODS + 20) * PERIOD_NS);
        $fatal(1, "Error: the bench did not finish");
    end

endmodule
