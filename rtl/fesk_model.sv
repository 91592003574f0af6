// Real-number model of the Fesk track-and-hold, its trim DAC and its comparator, one held sample a clock.

`timescale 1ps / 1ps

module fesk_model #(
    parameter real GAIN          = 0.878,    // held outp - outn over inp - inn
    parameter real CUBIC         = 0.0,      // cubic term of the held transfer, 1/V^2
    parameter real OFFSET        = 0.0,      // untrimmed offset at code 32, V
    parameter real TRIM_SCALE    = 0.121,    // V
    parameter real TRIM_UNIT     = 0.01457,  // DAC unit over M1's own current
    parameter real NOISE_RMS     = 0.0,      // held-sample noise of outp - outn, V
    parameter real SETTLE_ERROR  = 0.0,      // fraction of the held step still missing at the instant
    parameter real SETTLE_CURVE  = 0.0,      // growth of that fraction with the step squared, 1/V^2
    parameter real CMP_OFFSET    = 0.0,      // comparator offset, V
    parameter real CMP_NOISE_RMS = 0.0,      // comparator input noise, V
    parameter real CS            = 1.0e-12,  // sampling capacitance of each side, F
    parameter real SOURCE_R      = 50.0,     // source resistance of each input, ohm
    parameter real RON           = 0.0,      // S1 at the input common mode, ohm
    parameter real RON_SLOPE     = 0.0,      // ohm/V against the side's input less its common mode
    parameter real RON_CURVE     = 0.0,      // ohm/V^2
    parameter int  SEED          = 1
) (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,      // inp - inn
    input  logic [5:0] trim,
    input  logic       park,
    input  logic       swap,
    input  logic       cmp_en,
    input  logic       s2_reset,
    output real        vout,     // outp - outn, as the next stage samples it
    output logic       cmp
);

    // PARAMETERS
    // A testbench may overwrite these before pd falls.
    real gain, cubic, offset, trim_scale, trim_unit, noise_rms, settle_error, cmp_offset, cmp_noise_rms;
    real settle_curve, cs, source_r, ron, ron_slope, ron_curve;
    int  seed;

    initial begin
        gain          = GAIN;
        cubic         = CUBIC;
        offset        = OFFSET;
        trim_scale    = TRIM_SCALE;
        trim_unit     = TRIM_UNIT;
        noise_rms     = NOISE_RMS;
        settle_error  = SETTLE_ERROR;
        settle_curve  = SETTLE_CURVE;
        cmp_offset    = CMP_OFFSET;
        cmp_noise_rms = CMP_NOISE_RMS;
        cs            = CS;
        source_r      = SOURCE_R;
        ron           = RON;
        ron_slope     = RON_SLOPE;
        ron_curve     = RON_CURVE;
        seed          = SEED;
    end

    // TRIM DAC
    // The code adds current to M1 of the side that drives outn, and |Vgs1| grows as the square root
    // of that current, so a higher code lowers outp - outn by a step that shrinks with the code.
    function automatic real trim_offset(input logic [5:0] code);
        return -trim_scale * ($sqrt(1.0 + trim_unit * code) - $sqrt(1.0 + trim_unit * 32.0));
    endfunction

    // NOISE
    function automatic real gaussian(input real sigma);
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = $unsigned($random(seed)) / 4294967296.0;
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // TRACKING
    // Each side's plate lags its input by (source + S1) Cs, and S1's resistance moves with that
    // side's input, so the held sample is the input a signal-dependent time earlier. Over tens of
    // picoseconds the lag is the input's slope times the time constant.
    real     last_vin, slope;
    realtime last_change, interval;

    initial begin
        last_vin    = 0.0;
        slope       = 0.0;
        last_change = 0;
        interval    = 0;
    end

    always @(vin) begin
        if ($realtime > last_change) begin
            interval = $realtime - last_change;
            slope    = (vin - last_vin) / (interval * 1.0e-12);
        end
        last_vin    = vin;
        last_change = $realtime;
    end

    // An input that has stood still for longer than its last update interval is flat, so a
    // testbench that steps vin and then holds it sees no lag.
    function automatic real rate();
        return $realtime - last_change <= interval ? slope : 0.0;
    endfunction

    function automatic real time_constant(input real side);
        return cs * (source_r + ron + ron_slope * side + ron_curve * side ** 2);
    endfunction

    function automatic real tracked(input real v, input real input_slope);
        return v - 0.5 * (time_constant(0.5 * v) + time_constant(-0.5 * v)) * input_slope;
    endfunction

    // HELD SAMPLE
    // In park S1 stays open and S3 shorts both inputs, so the held sample is the offset alone.
    real sampled, rest, held;

    always @(negedge clk or posedge pd) begin
        if (pd) begin
            vout <= 0.0;
        end else begin
            sampled = park ? 0.0 : tracked(vin, rate());
            rest    = offset + trim_offset(trim);
            held    = gain * (sampled + cubic * sampled ** 3) + gaussian(noise_rms);
            vout    <= rest + (1.0 - settle_error - settle_curve * held ** 2) * held;
        end
    end

    // The output returns to its track level in every track phase.
    always @(posedge clk) begin
        if (!pd)
            vout <= offset + trim_offset(trim);
    end

    // COMPARATOR
    // It is strobed as clk falls with cmp_en high, and its latch settles about 1.5 ns later at the
    // slow corners. The swap reverses its inputs, not its own offset.
    localparam realtime DECISION = 1500;

    real seen;

    always @(negedge clk or posedge pd) begin
        if (pd) begin
            cmp <= 1'b0;
        end else if (cmp_en) begin
            #DECISION;
            seen = swap ? -vout : vout;
            if (!pd)
                cmp <= seen + cmp_offset + gaussian(cmp_noise_rms) > 0.0;
        end
    end

endmodule
