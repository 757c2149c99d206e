// Real-number model of stadac from the decoder's thermometer code to the two output currents.
`timescale 1ns / 1ps

module stadac_model #(
    parameter string PARAMETERS = "model.par",   // key-value lines written by the model bench
    parameter real   STEP_NS    = 3.125           // output update grid, 16 points a 20 MHz period
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [19:0] t,
    output real         ioutp,     // A, into each output's load
    output real         ioutn
);

    // CELL WEIGHTS
    // t[14:0] 16 units, t[17:15] 4 units, t[18] 2 units, t[19] 1 unit
    function automatic int weight_class(input int k);
        return k < 15 ? 0 : k < 18 ? 1 : k == 18 ? 2 : 3;
    endfunction

    // BLOCK RESULTS
    real r_load;              // Ohm, each output
    real i_cell [20];         // A, a cell's current into 0 V
    real g_cell [20];         // S, its output conductance
    real q_on   [4];          // C, charge beyond the step into the output a cell turns to, by weight
    real q_off  [4];          // C, charge beyond the step into the output it leaves
    real t_switch;            // s, falling clock edge to the switching of the outputs
    real tau_settle;          // s, first-order settling of each output
    real t_wake_delay;        // s, PD falling to the start of the reference loop's rise
    real tau_wake;            // s, time constant of that rise

    // Every key once, in any order; an unknown, repeated or missing key stops the run
    localparam int KEYS = 53;

    function automatic string key_name(input int n);
        string scalars [13] = '{"r_load", "t_switch", "tau_settle", "t_wake_delay", "tau_wake",
                                "q_on_16", "q_on_4", "q_on_2", "q_on_1", "q_off_16", "q_off_4", "q_off_2", "q_off_1"};
        if (n < 13)
            return scalars[n];
        return $sformatf("%s_cell_%0d", (n - 13) % 2 ? "g" : "i", (n - 13) / 2);
    endfunction

    task automatic store(input int n, input real value);
        case (n)
            0: r_load = value;
            1: t_switch = value;
            2: tau_settle = value;
            3: t_wake_delay = value;
            4: tau_wake = value;
            5, 6, 7, 8: q_on[n - 5] = value;
            9, 10, 11, 12: q_off[n - 9] = value;
            default:
                if ((n - 13) % 2)
                    g_cell[(n - 13) / 2] = value;
                else
                    i_cell[(n - 13) / 2] = value;
        endcase
    endtask

    task automatic read_parameters();
        integer file, found, n;
        string  key;
        real    value;
        int     seen [KEYS];

        foreach (seen[m])
            seen[m] = 0;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "stadac_model: cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", key, value);
            if (found != 2)
                $fatal(1, "stadac_model: unreadable line in %s", PARAMETERS);
            for (n = 0; n < KEYS && key_name(n) != key; n++)
                ;
            if (n == KEYS)
                $fatal(1, "stadac_model: unknown key %s in %s", key, PARAMETERS);
            if (seen[n])
                $fatal(1, "stadac_model: %s given twice in %s", key, PARAMETERS);
            seen[n] = 1;
            store(n, value);
        end
        $fclose(file);

        for (n = 0; n < KEYS; n++)
            if (!seen[n])
                $fatal(1, "stadac_model: %s is missing from %s", key_name(n), PARAMETERS);
        if (tau_settle <= 0 || tau_wake <= 0 || r_load <= 0 || t_switch < 0 || t_wake_delay < 0)
            $fatal(1, "stadac_model: time constants and load must be positive");
    endtask

    // RETIMING
    // The cells capture t on the falling edge and hold code 0 while PD is high
    logic [19:0] captured = '0;
    logic [19:0] steered  = '0;   // 1: the cell's current goes to IOUTP

    always @(negedge clk or posedge pd)
        if (pd)
            captured <= '0;
        else
            captured <= t;

    always @(captured)
        steered <= #(t_switch * 1e9) captured;

    // SETTLED LEVELS
    // Each steered cell gives i - g V into its output, and V = r_load I, so I = sum(i) / (1 + r_load sum(g))
    function automatic real settled(input logic [19:0] on);
        real current, conductance;
        current = 0;
        conductance = 0;
        for (int k = 0; k < 20; k++)
            if (on[k]) begin
                current += i_cell[k];
                conductance += g_cell[k];
            end
        return current / (1 + r_load * conductance);
    endfunction

    // SETTLING AND GLITCH
    // After a switching at ts each output follows I = target + (start - target + Q / tau) exp(-(t - ts) / tau),
    // which is the first-order step plus the glitch charge Q as an impulse through the same pole
    real switched_at = 0;
    real start_p = 0, start_n = 0;
    real target_p = 0, target_n = 0;
    real charge_p = 0, charge_n = 0;
    logic [19:0] previous = '0;

    // Code 0 steers every cell to IOUTN, and no switching event announces it
    initial begin
        read_parameters();
        target_p = settled('0);
        target_n = settled('1);
        start_p = target_p;
        start_n = target_n;
    end

    function automatic real follow(input real start, input real target, input real charge, input real now);
        return target + (start - target + charge / tau_settle) * $exp(-(now - switched_at) / tau_settle);
    endfunction

    always @(steered) begin
        real now;
        now = $realtime * 1e-9;
        start_p = follow(start_p, target_p, charge_p, now);
        start_n = follow(start_n, target_n, charge_n, now);
        charge_p = 0;
        charge_n = 0;
        for (int k = 0; k < 20; k++)
            if (steered[k] != previous[k]) begin
                charge_p += steered[k] ? q_on[weight_class(k)] : q_off[weight_class(k)];
                charge_n += steered[k] ? q_off[weight_class(k)] : q_on[weight_class(k)];
            end
        target_p = settled(steered);
        target_n = settled(~steered);
        switched_at = now;
        previous = steered;
    end

    // REFERENCE LOOP
    // The bias is cut in power-down and rises after a delay with one time constant once PD falls
    real released_at = -1;

    always @(pd)
        released_at = pd ? -1 : $realtime * 1e-9;

    function automatic real bias(input real now);
        if (released_at < 0 || now < released_at + t_wake_delay)
            return 0;
        return 1 - $exp(-(now - released_at - t_wake_delay) / tau_wake);
    endfunction

    // OUTPUTS
    always begin
        real now;
        now = $realtime * 1e-9;
        ioutp = bias(now) * follow(start_p, target_p, charge_p, now);
        ioutn = bias(now) * follow(start_n, target_n, charge_n, now);
        #(STEP_NS);
    end

endmodule
