// Coherent sine record of the real-number model's held samples, its parameters taken from plusargs.

`timescale 1ps / 1ps

module model_tb;

    localparam realtime PERIOD  = 10000;  // 100 MS/s
    localparam realtime STEP    = 10;     // input update
    localparam realtime HELD_AT = 4500;   // after the falling edge, as the next stage samples
    localparam int      WARM_UP = 4;      // periods after pd falls

    logic       clk = 1'b1;
    logic       pd  = 1'b1;
    real        vin = 0.0;
    real        vout;
    logic       cmp;

    fesk_model dut (
        .clk(clk), .pd(pd), .vin(vin), .trim(6'd32), .park(1'b0), .swap(1'b0), .cmp_en(1'b0),
        .s2_reset(1'b0), .vout(vout), .cmp(cmp)
    );

    // CLOCK, TRACK WHILE HIGH
    always #(PERIOD / 2) clk = ~clk;

    // PARAMETERS
    int    samples, cycles, file;
    real   amplitude, frequency;
    string record;

    task automatic required(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_tb: +%s= is missing", name);
    endtask

    initial begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("record=%s", record))
            $fatal(1, "model_tb: +samples=, +cycles= and +record= are required");
        required("amplitude", amplitude);
        frequency = 1.0e12 / PERIOD * cycles / samples;

        // The model sets its defaults at time zero, so the fitted values go in one step later.
        #1;
        required("gain", dut.gain);
        required("cubic", dut.cubic);
        required("noise_rms", dut.noise_rms);
        required("settle_error", dut.settle_error);
        required("settle_curve", dut.settle_curve);
        required("cs", dut.cs);
        required("ron", dut.ron);
        required("ron_slope", dut.ron_slope);
        required("ron_curve", dut.ron_curve);
        if (!$value$plusargs("seed=%d", dut.seed))
            $fatal(1, "model_tb: +seed= is missing");

        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", record);
    end

    // INPUT
    // Updates fall between clock edges, so the sampled input is never half updated.
    initial begin
        #(STEP / 2);
        forever begin
            vin = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-12);
            #STEP;
        end
    end

    // RECORD
    initial begin
        #(2 * PERIOD);
        pd = 1'b0;
        repeat (WARM_UP) @(negedge clk);
        repeat (samples) begin
            @(negedge clk);
            #HELD_AT;
            $fdisplay(file, "%.12e", vout);
        end
        $fclose(file);
        $finish;
    end

endmodule
