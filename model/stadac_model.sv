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

    function automatic int weight(input int class_index);
        return class_index == 0 ? 16 : class_index == 1 ? 4 : class_index == 2 ? 2 : 1;
    endfunction

    // BLOCK RESULTS
    // Levels are differential, (IOUTP - IOUTN) over full scale from -1 to 1. A charge's level is that of the output
    // it flows into, the other output's being its negative.
    real r_load;              // Ohm, each output
    real i_cell [20];         // A, a cell's current into 0 V
    real g_cell [20];         // S, its output conductance
    real level [3];           // knots in rising order, between which the tables below are interpolated
    real t_switch [3];        // s, falling clock edge to the switching of the outputs, by level
    real q_on [4][3];         // C, charge beyond the step into the output a cell turns to, by weight and level
    real q_off [4][3];        // C, charge beyond the step into the output it leaves
    real tau_settle;          // s, first-order settling of each output
    real tau_vbp;             // s, decay of VBP to its settled level
    real tau_vcasc;
    real kick_vbp [3];        // V, jump of VBP at a switching by the change of level squared, of level and of units
    real kick_vcasc [3];
    real gain_vbp;            // 1/V, relative change of every cell's current with VBP
    real gain_vcasc;
    real t_wake_delay;        // s, PD falling to the start of the reference loop's rise
    real tau_wake;            // s, time constant of that rise

    // Every key once, in any order; an unknown, repeated or missing key stops the run
    localparam int SCALARS = 14;
    localparam int TABLES  = SCALARS + 30;
    localparam int KEYS    = TABLES + 40;

    function automatic string key_name(input int n);
        string scalars [SCALARS] = '{"r_load", "tau_settle", "t_wake_delay", "tau_wake", "tau_vbp", "tau_vcasc",
                                     "gain_vbp", "gain_vcasc", "kick_vbp_level", "kick_vbp_direction",
                                     "kick_vbp_units", "kick_vcasc_level", "kick_vcasc_direction",
                                     "kick_vcasc_units"};
        if (n < SCALARS)
            return scalars[n];
        if (n < SCALARS + 3)
            return $sformatf("level_%0d", n - SCALARS);
        if (n < SCALARS + 6)
            return $sformatf("t_switch_%0d", n - SCALARS - 3);
        if (n < SCALARS + 18)
            return $sformatf("q_on_%0d_%0d", weight((n - SCALARS - 6) / 3), (n - SCALARS - 6) % 3);
        if (n < TABLES)
            return $sformatf("q_off_%0d_%0d", weight((n - SCALARS - 18) / 3), (n - SCALARS - 18) % 3);
        return $sformatf("%s_cell_%0d", (n - TABLES) % 2 ? "g" : "i", (n - TABLES) / 2);
    endfunction

    task automatic store(input int n, input real value);
        case (n)
            0: r_load = value;
            1: tau_settle = value;
            2: t_wake_delay = value;
            3: tau_wake = value;
            4: tau_vbp = value;
            5: tau_vcasc = value;
            6: gain_vbp = value;
            7: gain_vcasc = value;
            8, 9, 10: kick_vbp[n - 8] = value;
            11, 12, 13: kick_vcasc[n - 11] = value;
            default:
                if (n < SCALARS + 3)
                    level[n - SCALARS] = value;
                else if (n < SCALARS + 6)
                    t_switch[n - SCALARS - 3] = value;
                else if (n < SCALARS + 18)
                    q_on[(n - SCALARS - 6) / 3][(n - SCALARS - 6) % 3] = value;
                else if (n < TABLES)
                    q_off[(n - SCALARS - 18) / 3][(n - SCALARS - 18) % 3] = value;
                else if ((n - TABLES) % 2)
                    g_cell[(n - TABLES) / 2] = value;
                else
                    i_cell[(n - TABLES) / 2] = value;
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
        if (tau_settle <= 0 || tau_wake <= 0 || tau_vbp <= 0 || tau_vcasc <= 0 || r_load <= 0 || t_wake_delay < 0)
            $fatal(1, "stadac_model: time constants and load must be positive");
        if (t_switch[0] < 0 || t_switch[1] < 0 || t_switch[2] < 0)
            $fatal(1, "stadac_model: a switching delay is negative");
        if (!(level[0] < level[1] && level[1] < level[2]))
            $fatal(1, "stadac_model: levels must rise from level_0 to level_2");
    endtask

    // LEVEL TABLES
    // Straight lines between the knots, held flat beyond the outer ones
    function automatic real across(input real low, input real middle, input real high, input real at);
        if (at <= level[0])
            return low;
        if (at <= level[1])
            return low + (middle - low) * (at - level[0]) / (level[1] - level[0]);
        if (at <= level[2])
            return middle + (high - middle) * (at - level[1]) / (level[2] - level[1]);
        return high;
    endfunction

    function automatic real charge(input logic on, input int k, input real at);
        int w;
        w = weight_class(k);
        return on ? across(q_on[w][0], q_on[w][1], q_on[w][2], at) : across(q_off[w][0], q_off[w][1], q_off[w][2], at);
    endfunction

    // Nominal level of a steering, from the cells' weights
    function automatic real level_of(input logic [19:0] on);
        int units;
        units = 0;
        for (int k = 0; k < 20; k++)
            units += on[k] ? weight(weight_class(k)) : 0;
        return (2.0 * units - 255) / 255;
    endfunction

    function automatic real units_between(input logic [19:0] earlier, input logic [19:0] later);
        int units;
        units = 0;
        for (int k = 0; k < 20; k++)
            units += earlier[k] != later[k] ? weight(weight_class(k)) : 0;
        return units / 255.0;
    endfunction

    // RETIMING
    // The cells capture t on the falling edge and hold code 0 while PD is high
    logic [19:0] captured = '0;
    logic [19:0] steered  = '0;   // 1: the cell's current goes to IOUTP

    always @(negedge clk or posedge pd)
        if (pd)
            captured <= '0;
        else
            captured <= t;

    // The delay is taken at the level halfway through the step
    logic [19:0] latest = '0;

    always @(captured) begin
        real midway;
        midway = (level_of(latest) + level_of(captured)) / 2;
        steered <= #(across(t_switch[0], t_switch[1], t_switch[2], midway) * 1e9) captured;
        latest = captured;
    end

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
    // which is the first-order step plus the glitch charge Q as an impulse through the same pole, times the bias
    // lines' scaling
    real switched_at = 0;
    real start_p = 0, start_n = 0;
    real target_p = 0, target_n = 0;
    real charge_p = 0, charge_n = 0;
    logic [19:0] previous = '0;

    // The same before the last switching, for the output step that holds it
    real prior_at = 0;
    real prior_start_p = 0, prior_start_n = 0;
    real prior_target_p = 0, prior_target_n = 0;
    real prior_charge_p = 0, prior_charge_n = 0;

    // Code 0 steers every cell to IOUTN, and no switching event announces it
    initial begin
        read_parameters();
        target_p = settled('0);
        target_n = settled('1);
        start_p = target_p;
        start_n = target_n;
        keep_prior();
    end

    task automatic keep_prior();
        prior_at = switched_at;
        prior_start_p = start_p;
        prior_start_n = start_n;
        prior_target_p = target_p;
        prior_target_n = target_n;
        prior_charge_p = charge_p;
        prior_charge_n = charge_n;
    endtask

    function automatic real follow(input real start, input real target, input real charge, input real now);
        return target + (start - target + charge / tau_settle) * $exp(-(now - switched_at) / tau_settle);
    endfunction

    // Integral of that from t1 to t2 after a switching at ts
    function automatic real area(input real start, input real target, input real charge, input real ts,
                                 input real t1, input real t2);
        return target * (t2 - t1) + (start - target + charge / tau_settle) * tau_settle
               * ($exp(-(t1 - ts) / tau_settle) - $exp(-(t2 - ts) / tau_settle));
    endfunction

    // BIAS LINES
    // Each line jumps at a switching and decays to its settled level, and its departure scales every cell's current.
    // The on cells' common nodes follow their outputs into the cascodes' gate-drain capacitance, so the level term
    // goes with the change of level squared.
    real vbp_at = 0, vcasc_at = 0;   // V, departures at the last switching

    function automatic real kick(input int line, input real from, input real to, input real units);
        if (line == 0)
            return kick_vbp[0] * (to * to - from * from) + kick_vbp[1] * (to - from) + kick_vbp[2] * units;
        return kick_vcasc[0] * (to * to - from * from) + kick_vcasc[1] * (to - from) + kick_vcasc[2] * units;
    endfunction

    function automatic real scale(input real now);
        return 1 + gain_vbp * vbp_at * $exp(-(now - switched_at) / tau_vbp)
                 + gain_vcasc * vcasc_at * $exp(-(now - switched_at) / tau_vcasc);
    endfunction

    always @(steered) begin
        real now, from, to, midway, units;
        now = $realtime * 1e-9;
        from = level_of(previous);
        to = level_of(steered);
        midway = (from + to) / 2;
        keep_prior();
        start_p = follow(start_p, target_p, charge_p, now);
        start_n = follow(start_n, target_n, charge_n, now);
        units = units_between(previous, steered);
        vbp_at = vbp_at * $exp(-(now - switched_at) / tau_vbp) + kick(0, from, to, units);
        vcasc_at = vcasc_at * $exp(-(now - switched_at) / tau_vcasc) + kick(1, from, to, units);
        charge_p = 0;
        charge_n = 0;
        for (int k = 0; k < 20; k++)
            if (steered[k] != previous[k]) begin
                charge_p += charge(steered[k], k, midway);
                charge_n += charge(!steered[k], k, -midway);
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
    // Each update is the mean over the step that it ends, so a glitch far shorter than the step keeps its charge in
    // a record of the updates wherever it falls on the grid. Switchings are a period apart, so a step holds one at most.
    function automatic real mean(input logic positive, input real last, input real now);
        if (switched_at <= last)
            return (positive ? area(start_p, target_p, charge_p, switched_at, last, now)
                             : area(start_n, target_n, charge_n, switched_at, last, now)) / (now - last);
        if (positive)
            return (area(prior_start_p, prior_target_p, prior_charge_p, prior_at, last, switched_at)
                    + area(start_p, target_p, charge_p, switched_at, switched_at, now)) / (now - last);
        return (area(prior_start_n, prior_target_n, prior_charge_n, prior_at, last, switched_at)
                + area(start_n, target_n, charge_n, switched_at, switched_at, now)) / (now - last);
    endfunction

    always begin
        real now, last, factor;
        now = $realtime * 1e-9;
        last = now - STEP_NS * 1e-9;
        factor = bias(now);
        if (factor > 0)
            factor *= scale(now);
        ioutp = factor * mean(1'b1, last, now);
        ioutn = factor * mean(1'b0, last, now);
        #(STEP_NS);
    end

endmodule
