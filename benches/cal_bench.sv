`timescale 1ps / 1ps

module cal_bench;

    localparam int  HALF          = 5000;     // ps, 100 MHz
    localparam int  SAMPLE_AT     = 4500;     // ps into hold, where the comparator and the next stage look
    localparam int  STEP_CYCLES   = 3;
    localparam int  STEPS         = 6;
    localparam int  HELD_COUNT    = 16;       // held samples averaged for the trimmed offset
    localparam real TRIMMED_LIMIT = 1.5e-3;   // V, offset after trim with the curvature residue
    localparam real MATCH         = 20e-6;    // V, trimmed offset against the model's own sweep

    // CLOCK, TRACK WHILE HIGH
    logic clk = 1'b0;

    always #HALF clk = !clk;

    // CALIBRATION LOOP
    logic       pd = 1'b1;
    real        vin = 0.0;
    logic [5:0] trim;
    logic       park, swap, cmp_en, s2_reset, ready, sat, cmp;
    real        vout;

    fesk_cal dut (
        .clk, .pd, .cmp, .trim, .park, .swap, .cmp_en, .s2_reset, .ready, .sat
    );

    fesk_model model (
        .clk, .pd, .vin, .trim, .park, .swap, .cmp_en, .s2_reset, .vout, .cmp
    );

    // The cycle counts come from the RTL's own parameters.
    int search_done;
    int ready_due;

    initial begin
        search_done = dut.N_WAIT + 2 * STEPS * STEP_CYCLES;
        ready_due   = search_done + dut.N_SETTLE;
    end

    // PROBE MODEL
    // A second, noiseless model driven by the bench gives the comparator's decision at every code
    // in park, both ways round, and the held offset at every code in normal hold.
    logic       probe_pd = 1'b1;
    logic [5:0] probe_trim = 6'd32;
    logic       probe_park = 1'b0, probe_swap = 1'b0, probe_cmp_en = 1'b0, probe_s2_reset = 1'b0;
    logic       probe_cmp;
    real        probe_vout;
    real        probe_vin = 0.0;

    fesk_model probe (
        .clk, .pd(probe_pd), .vin(probe_vin), .trim(probe_trim), .park(probe_park), .swap(probe_swap),
        .cmp_en(probe_cmp_en), .s2_reset(probe_s2_reset), .vout(probe_vout), .cmp(probe_cmp)
    );

    logic decision [2][64];
    real  held [64];

    task automatic sweep_probe();
        probe_pd = 1'b0;
        for (int swapped = 0; swapped < 2; swapped++) begin
            for (int code = 0; code < 64; code++) begin
                @(posedge clk);
                probe_trim     <= 6'(code);
                probe_park     <= 1'b1;
                probe_swap     <= 1'(swapped);
                probe_s2_reset <= 1'b1;
                @(posedge clk);
                probe_s2_reset <= 1'b0;
                @(posedge clk);
                probe_cmp_en <= 1'b1;
                @(posedge clk);
                probe_cmp_en <= 1'b0;
                decision[swapped][code] = probe_cmp;
            end
        end

        for (int code = 0; code < 64; code++) begin
            @(posedge clk);
            probe_trim <= 6'(code);
            probe_park <= 1'b0;
            probe_swap <= 1'b0;
            repeat (3) @(posedge clk);
            @(negedge clk);
            #SAMPLE_AT held[code] = probe_vout;
        end
        probe_pd = 1'b1;
    endtask

    // REFERENCE SEARCH
    function automatic logic [5:0] search(input int swapped);
        logic [5:0] code = '0;
        logic [5:0] trial;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = code | (6'd1 << bit_index);
            if (decision[swapped][trial] != 1'(swapped))
                code = trial;
        end
        return code;
    endfunction

    function automatic int best_code();
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(held[code]) < $abs(held[best]))
                best = code;
        return best;
    endfunction

    // OBSERVATION
    // Outputs are read at the falling edge, half a cycle away from every register update.
    int         edges;            // rising edges since pd fell
    int         ready_edge;
    logic [5:0] settled_trim;
    logic       settled_sat;
    logic       moved;            // trim or sat changed after the last search step

    always @(posedge clk)
        if (!pd)
            edges++;

    always @(negedge clk) begin
        if (!pd && edges == search_done) begin
            settled_trim = trim;
            settled_sat  = sat;
        end
        if (!pd && edges > search_done && (trim !== settled_trim || sat !== settled_sat))
            moved = 1'b1;
        if (!pd && ready === 1'b1 && ready_edge < 0)
            ready_edge = edges;
        if (!pd && ready !== 1'b1 && ready_edge >= 0)
            moved = 1'b1;
    end

    task automatic release_pd();
        @(negedge clk);
        #(HALF / 2);
        edges      = 0;
        ready_edge = -1;
        moved      = 1'b0;
        pd         = 1'b0;
    endtask

    // CHECKS
    int    failures = 0;
    int    case_checks;
    int    case_failures;
    string case_name;

    task automatic check(input logic passed, input string what);
        case_checks++;
        if (!passed) begin
            case_failures++;
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    function automatic string millivolts(input real volts);
        return $sformatf("%+.3f mV", volts * 1e3);
    endfunction

    // ONE CASE
    // interrupt_at is the rising edge after which pd is asserted for three cycles, or 0 for none.
    task automatic run_case(input string name, input real offset, input real cmp_offset,
                            input real noise_rms, input real cmp_noise_rms, input int seed,
                            input int interrupt_at);
        logic [5:0] code_a, code_b, expected;
        logic       expected_sat;
        int         best, tolerance, code;
        real        trimmed;
        string      verdict;

        case_name     = name;
        case_checks   = 0;
        case_failures = 0;

        model.offset        = offset;
        model.cmp_offset    = cmp_offset;
        model.noise_rms     = noise_rms;
        model.cmp_noise_rms = cmp_noise_rms;
        model.seed          = seed;
        probe.offset        = offset;
        probe.cmp_offset    = cmp_offset;
        probe.noise_rms     = 0.0;
        probe.cmp_noise_rms = 0.0;
        probe.seed          = seed;

        sweep_probe();
        code_a       = search(0);
        code_b       = search(1);
        expected     = 6'((int'(code_a) + int'(code_b) + 1) / 2);
        expected_sat = code_a == 6'd0 || code_a == 6'd63 || code_b == 6'd0 || code_b == 6'd63;
        best         = best_code();
        tolerance    = (noise_rms > 0.0 || cmp_noise_rms > 0.0) ? 1 : 0;

        release_pd();

        // A restart must look exactly like a first start.
        if (interrupt_at > 0) begin
            wait (edges == interrupt_at);
            @(negedge clk);
            #(HALF / 2) pd = 1'b1;
            repeat (3) @(negedge clk);
            check(trim === 6'd32 && {park, swap, cmp_en, s2_reset, ready, sat} === 6'b0,
                  $sformatf("outputs during pd are trim %0d and park, swap, cmp_en, s2_reset, ready, sat %b",
                            trim, {park, swap, cmp_en, s2_reset, ready, sat}));
            release_pd();
        end

        while (edges < ready_due + 10)
            @(negedge clk);

        trimmed = 0.0;
        repeat (HELD_COUNT) begin
            @(negedge clk);
            #SAMPLE_AT trimmed += vout / HELD_COUNT;
        end

        code = trim;
        check(code >= expected - tolerance && code <= expected + tolerance,
              $sformatf("final code %0d, the model's decisions give %0d (A %0d, B %0d)",
                        trim, expected, code_a, code_b));
        check(sat === expected_sat, $sformatf("sat %b, expected %b", sat, expected_sat));
        check(ready_edge == ready_due,
              $sformatf("ready rose at cycle %0d after pd release, expected %0d", ready_edge, ready_due));
        check(!moved && settled_trim === trim && settled_sat === sat,
              $sformatf("trim or sat moved after cycle %0d, or ready fell", search_done));
        check($abs(trimmed - held[trim]) <= MATCH + 4.0 * noise_rms / $sqrt(HELD_COUNT),
              $sformatf("trimmed offset %s, the model's sweep gives %s at code %0d",
                        millivolts(trimmed), millivolts(held[trim]), trim));

        // Saturated searches leave the offset wherever the rail puts it.
        if (!expected_sat)
            check($abs(trimmed) <= TRIMMED_LIMIT, $sformatf("trimmed offset %s", millivolts(trimmed)));
        if (!expected_sat && tolerance == 0)
            check(code >= best - 1 && code <= best + 1,
                  $sformatf("final code %0d, best code of the sweep in normal hold %0d", trim, best));

        // A higher code lowers outp - outn.
        if ($abs(offset) >= 2e-3)
            check(offset > 0.0 ? trim > 6'd32 : trim < 6'd32,
                  $sformatf("final code %0d is on the wrong side of 32 for an offset of %s",
                            trim, millivolts(offset)));

        verdict = "pass";
        if (case_failures > 0)
            verdict = $sformatf("%0d of %0d checks failed", case_failures, case_checks);
        $display("case %s: offset %s, comparator %s, code %0d, model %0d (A %0d, B %0d), best %0d, sat %b, ready at cycle %0d, trimmed offset %s: %s",
                 name, millivolts(offset), millivolts(cmp_offset), trim, expected, code_a, code_b, best, sat,
                 ready_edge, millivolts(trimmed), verdict);

        @(negedge clk);
        #(HALF / 2) pd = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // WATCHDOG
    initial begin
        #1ms;
        $fatal(1, "still running in case %s after 1 ms", case_name);
    end

    // CASES
    // Offsets are in volts. The model's own variables are written while pd is high.
    initial begin
        repeat (2) @(posedge clk);

        // untrimmed offsets across the range
        run_case("offset_m16", -16e-3, 0.0, 0.0, 0.0, 11, 0);
        run_case("offset_m9",  -9e-3,  0.0, 0.0, 0.0, 12, 0);
        run_case("offset_m4",  -4e-3,  0.0, 0.0, 0.0, 13, 0);
        run_case("offset_0",   0.0,    0.0, 0.0, 0.0, 14, 0);
        run_case("offset_p4",  4e-3,   0.0, 0.0, 0.0, 15, 0);
        run_case("offset_p9",  9e-3,   0.0, 0.0, 0.0, 16, 0);
        run_case("offset_p16", 16e-3,  0.0, 0.0, 0.0, 17, 0);

        // forced follower offset against a sweep in normal hold
        run_case("forced_p10", 10e-3, 0.0, 0.0, 0.0, 21, 0);

        // comparator offsets both ways
        run_case("cmp_p7_offset_p9", 9e-3,  7e-3,  0.0, 0.0, 31, 0);
        run_case("cmp_m7_offset_p9", 9e-3,  -7e-3, 0.0, 0.0, 32, 0);
        run_case("cmp_p7_offset_m9", -9e-3, 7e-3,  0.0, 0.0, 33, 0);
        run_case("cmp_m7_offset_m9", -9e-3, -7e-3, 0.0, 0.0, 34, 0);
        run_case("cmp_p7_offset_m4", -4e-3, 7e-3,  0.0, 0.0, 35, 0);
        run_case("cmp_m7_offset_p4", 4e-3,  -7e-3, 0.0, 0.0, 36, 0);
        run_case("cmp_p7_offset_0",  0.0,   7e-3,  0.0, 0.0, 37, 0);
        run_case("cmp_m3_offset_p1", 1e-3,  -3e-3, 0.0, 0.0, 38, 0);

        // held and comparator noise at their budgets
        run_case("noise_offset_p6", 6e-3,  -3e-3, 250e-6, 300e-6, 41, 0);
        run_case("noise_offset_m8", -8e-3, 5e-3,  250e-6, 300e-6, 42, 0);

        // codes at the rails
        run_case("rail_high",            30e-3,  0.0,   0.0, 0.0, 51, 0);
        run_case("rail_low",             -30e-3, 0.0,   0.0, 0.0, 52, 0);
        run_case("rail_high_one_search", 18e-3,  7e-3,  0.0, 0.0, 53, 0);
        run_case("rail_low_one_search",  -20e-3, -7e-3, 0.0, 0.0, 54, 0);

        // pd asserted in search A, and in search B after A has raised sat
        run_case("pd_in_search_a", 9e-3,  3e-3, 0.0, 0.0, 61, dut.N_WAIT + 8);
        run_case("pd_in_search_b", 18e-3, 7e-3, 0.0, 0.0, 62, dut.N_WAIT + STEPS * STEP_CYCLES + 8);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
