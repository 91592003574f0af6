`timescale 1ps / 1ps

module cal_reset;

    localparam int HALF       = 5000;   // ps, 100 MHz
    localparam int DECIDE_AT  = 4500;   // ps into hold
    localparam int RESTART_AT = 45;     // rising edge in search A where pd is asserted again

    // CLOCK AND POWER-DOWN FROM TIME ZERO
    logic clk = 1'b0;
    logic pd  = 1'b1;

    always #HALF clk = !clk;

    // DESIGN
    logic [5:0] trim;
    logic       park, swap, cmp_en, s2_reset, ready, sat;
    logic       cmp = 1'bx;

    fesk_cal dut (
        .clk, .pd, .cmp, .trim, .park, .swap, .cmp_en, .s2_reset, .ready, .sat
    );

    // COMPARATOR
    // It is powered only while the track-and-hold is parked, and its output is unknown while it is
    // off and until its first decision.
    int          seed = 7;
    logic [31:0] draw;

    always @(negedge clk) begin
        if (pd !== 1'b0 || park !== 1'b1) begin
            cmp = 1'bx;
        end else if (cmp_en === 1'b1) begin
            #DECIDE_AT draw = $random(seed);
            cmp = draw[11];
        end
    end

    // WATCH
    // Every change of an output is looked at, from just after the first rising edge on. Before that
    // edge the outputs may be unknown, because a level set at time zero gives no edge on pd.
    localparam int OUTPUTS = 7;

    logic  watching = 1'b0;
    logic  seen [OUTPUTS];
    int    unknown_outputs = 0;
    int    phase_unknowns = 0;
    string phase = "power_up";

    task automatic note(input int index, input string name, input logic unknown);
        if (unknown && !seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
            phase_unknowns++;
            $display("UNKNOWN %s: first seen at %.3f ns in %s", name, $realtime / 1000.0, phase);
        end
    endtask

    task automatic look();
        note(0, "trim", $isunknown(trim));
        note(1, "park", $isunknown(park));
        note(2, "swap", $isunknown(swap));
        note(3, "cmp_en", $isunknown(cmp_en));
        note(4, "s2_reset", $isunknown(s2_reset));
        note(5, "ready", $isunknown(ready));
        note(6, "sat", $isunknown(sat));
    endtask

    always @(trim, park, swap, cmp_en, s2_reset, ready, sat)
        if (watching)
            look();

    always @(clk)
        if (watching)
            #1 look();

    // first instant with every output known, for the record
    realtime known_at = -1.0;

    // Icarus misreads $isunknown of a concatenation, so each output is tested on its own.
    always @(trim, park, swap, cmp_en, s2_reset, ready, sat)
        if (known_at < 0.0 && !($isunknown(trim) || $isunknown(park) || $isunknown(swap) || $isunknown(cmp_en)
                                || $isunknown(s2_reset) || $isunknown(ready) || $isunknown(sat)))
            known_at = $realtime;

    // SEQUENCE
    int edges = 0;

    always @(posedge clk)
        if (!pd)
            edges++;

    task automatic end_phase(input string next, input string what);
        if (phase_unknowns == 0)
            $display("case %s: %s, every output known", phase, what);
        else
            $display("case %s: %s, %0d outputs unknown for the first time", phase, what, phase_unknowns);
        phase          = next;
        phase_unknowns = 0;
    endtask

    task automatic release_pd();
        @(negedge clk);
        #(HALF / 2);
        edges = 0;
        pd    = 1'b0;
    endtask

    task automatic assert_pd();
        @(negedge clk);
        #(HALF / 2);
        pd = 1'b1;
    endtask

    task automatic calibrate(input string next);
        int limit;
        int ready_edge;
        limit = dut.N_WAIT + 36 + dut.N_SETTLE + 10;
        while (ready !== 1'b1 && edges < limit)
            @(negedge clk);
        if (ready !== 1'b1)
            $fatal(1, "ready did not rise within %0d cycles of pd release", limit);
        ready_edge = edges;
        repeat (10) @(posedge clk);
        end_phase(next, $sformatf("ready at cycle %0d, trim %0d, sat %b", ready_edge, trim, sat));
    endtask

    // WATCHDOG
    initial begin
        #100us;
        $fatal(1, "still running in %s after 100 us", phase);
    end

    initial begin
        for (int index = 0; index < OUTPUTS; index++)
            seen[index] = 1'b0;

        @(posedge clk);
        #1 watching = 1'b1;
        look();
        repeat (10) @(posedge clk);
        if (known_at < 0.0)
            end_phase("calibration", "pd high from time zero with the clock running, some output never known");
        else
            end_phase("calibration", $sformatf("pd high from time zero with the clock running, outputs known from %.3f ns",
                                               known_at / 1000.0));

        release_pd();
        calibrate("power_down_again");

        assert_pd();
        repeat (5) @(posedge clk);
        end_phase("restart_in_search", "pd asserted after ready");

        release_pd();
        wait (edges == RESTART_AT);
        assert_pd();
        repeat (3) @(posedge clk);
        release_pd();
        calibrate("done");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
