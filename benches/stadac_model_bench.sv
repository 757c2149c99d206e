// Icarus bench that plays a file of codes through the decoder into the model and writes the two output currents.
`timescale 1ns / 1ps

module stadac_model_bench #(
    parameter string CODES      = "codes.txt",   // one code a line after a header line
    parameter string WAVES      = "model_out.txt",
    parameter real   PERIOD_NS  = 50,
    parameter real   RELEASE_NS = 100,           // power-down falls here
    parameter real   STEP_NS    = 3.125
);

    logic        clk = 1'b0;
    logic        pd  = 1'b1;
    logic [7:0]  d   = 8'd0;
    logic [19:0] t;
    real         ioutp, ioutn;
    integer      waves;
    longint      step = 0;

    stadac_decoder decoder (
        .clk (clk),
        .pd  (pd),
        .d   (d),
        .t   (t)
    );

    // Icarus takes only a literal for a string parameter of an instance, so the block results are read from
    // model.par in the folder the bench runs in.
    stadac_model #(.PARAMETERS("model.par"), .STEP_NS(STEP_NS)) model (
        .clk   (clk),
        .pd    (pd),
        .t     (t),
        .ioutp (ioutp),
        .ioutn (ioutn)
    );

    // CLOCK
    // Rises at every whole period and falls half a period later, as the fixture's clock does
    always begin
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    initial begin
        #(RELEASE_NS);
        pd = 1'b0;
    end

    // CODES
    // Code n is applied half a period after the rising edge that starts period n
    int codes [$];

    initial begin
        integer file, found, code;
        string  header;

        file = $fopen(CODES, "r");
        if (file == 0)
            $fatal(1, "stadac_model_bench: cannot open %s", CODES);
        found = $fgets(header, file);
        while (!$feof(file)) begin
            found = $fscanf(file, "%d\n", code);
            if (found != 1 || code < 0 || code > 255)
                $fatal(1, "stadac_model_bench: unreadable code in %s", CODES);
            codes.push_back(code);
        end
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "stadac_model_bench: no codes in %s", CODES);

        d = codes[0];
        #(PERIOD_NS * 1.5);
        for (int n = 1; n < codes.size(); n++) begin
            d = codes[n];
            #(PERIOD_NS);
        end
        #(PERIOD_NS * 2);
        $fclose(waves);
        $finish;
    end

    // OUTPUT RECORD
    // Sampled half a step after each update of the model and written with the update's time
    initial begin
        waves = $fopen(WAVES, "w");
        if (waves == 0)
            $fatal(1, "stadac_model_bench: cannot write %s", WAVES);
        #(STEP_NS / 2);
        forever begin
            $fwrite(waves, "%.6f %.9e %.9e\n", step * STEP_NS, ioutp, ioutn);
            step++;
            #(STEP_NS);
        end
    end

endmodule
