// Decoder and real-number model against every code, every carry both ways and a random sequence.
`timescale 1ns / 1ps

module stadac_logic_tb;
    import stadac_bench::*;

    parameter int    RANDOM_CODES = 4096;
    parameter int    SEED         = 1;

    localparam int PD_PERIODS   = 8;
    localparam int WAKE_PERIODS = 100;   // 5 us, which leaves the nominal wake-up within 0.001 LSB
    localparam real T_CHECK_NS   = 20.0;  // after the rising edge, 5 ns ahead of the cells' capture
    localparam real OUT_CHECK_NS = 48.0;  // after the rising edge, 23 ns after the outputs switched

    // DEVICE AND MODEL
    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [7:0]  d   = 8'd0;
    logic [19:0] t;
    real         ioutp, ioutn;

    stadac_decoder decoder (.clk, .pd, .d, .t);
    // Icarus cannot pass a string parameter on to an instance, so the file is a literal
    stadac_model #(.PARAMETERS("tests/cases/model_nominal.par")) model (.clk, .pd, .t, .ioutp, .ioutn);

    always #(PERIOD_NS / 2) clk = ~clk;

    // CODE SEQUENCE
    int codes [$];
    int seed = SEED;

    initial begin
        for (int code = 0; code < 256; code++)
            codes.push_back(code);
        for (int code = 255; code >= 0; code--)
            codes.push_back(code);
        for (int code = 0; code < 255; code++) begin
            codes.push_back(code);
            codes.push_back(code + 1);
            codes.push_back(code);
        end
        for (int n = 0; n < RANDOM_CODES; n++)
            codes.push_back($random(seed) & 8'hff);
    end

    // CHECKS
    // d changes on the falling edge, so the code read at T_CHECK_NS is the one the register took on this
    // rising edge, and the outputs at OUT_CHECK_NS show it.
    int  checks   = 0;
    int  failures = 0;
    bit  checking = 0;
    int  reported = 0;
    bit  outputs_due;
    int  code_checked;

    task automatic failure(input string message);
        failures++;
        if (reported++ < 10)
            $display("Mismatch at %.1f ns: %s", $realtime, message);
    endtask

    always @(posedge clk) begin
        #(T_CHECK_NS);
        outputs_due = checking;
        if (checking) begin
            code_checked = d;
            checks++;
            if (t !== thermometer(code_checked))
                failure($sformatf("code %0d gives t %b, expected %b", code_checked, t, thermometer(code_checked)));
        end
        #(OUT_CHECK_NS - T_CHECK_NS);
        if (outputs_due) begin
            checks += 2;
            if (!close_to(ioutp, code_checked * I_LSB))
                failure($sformatf("code %0d gives IOUTP %.6g uA, expected %.6g uA",
                                  code_checked, ioutp * 1e6, code_checked * I_LSB * 1e6));
            if (!close_to(ioutn, (255 - code_checked) * I_LSB))
                failure($sformatf("code %0d gives IOUTN %.6g uA, expected %.6g uA",
                                  code_checked, ioutn * 1e6, (255 - code_checked) * I_LSB * 1e6));
        end
    end

    // RUN
    initial begin
        repeat (PD_PERIODS) @(negedge clk);
        #10 pd = 1'b0;
        repeat (WAKE_PERIODS) @(negedge clk);

        checking = 1;
        foreach (codes[n]) begin
            d = codes[n];
            @(negedge clk);
        end
        checking = 0;
        #(PERIOD_NS);

        if (checks != 3 * codes.size())
            $fatal(1, "Error: %0d checks made of %0d", checks, 3 * codes.size());
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("codes = %0d", codes.size());
        $finish;
    end

    initial begin
        #((PD_PERIODS + WAKE_PERIODS + 6000 + RANDOM_CODES) * PERIOD_NS);
        $fatal(1, "Error: the bench did not finish");
    end

endmodule
