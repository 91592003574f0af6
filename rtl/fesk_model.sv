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
    parameter real CMP_OFFSET    = 0.0,      // comparator offset, V
    parameter real CMP_NOISE_RMS = 0.0,      // comparator input noise, V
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
    int  seed;

    initial begin
        gain          = GAIN;
        cubic         = CUBIC;
        offset        = OFFSET;
        trim_scale    = TRIM_SCALE;
        trim_unit     = TRIM_UNIT;
        noise_rms     = NOISE_RMS;
        settle_error  = SETTLE_ERROR;
        cmp_offset    = CMP_OFFSET;
        cmp_noise_rms = CMP_NOISE_RMS;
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

    // HELD SAMPLE
    // In park S1 stays open and S3 shorts both inputs, so the held sample is the offset alone.
    real sampled, rest, held;

    always @(negedge clk or posedge pd) begin
        if (pd) begin
            vout <= 0.0;
        end else begin
            sampled = park ? 0.0 : vin;
            rest    = offset + trim_offset(trim);
            held    = gain * (sampled + cubic * sampled ** 3) + gaussian(noise_rms);
            vout    <= rest + (1.0 - settle_error) * held;
        end
    end

    // The output returns to its track level in every track phase.
    always @(posedge clk) begin
        if (!pd)
            vout <= offset + trim_offset(trim);
    end

    // COMPARATOR
    // It fires late in a hold with cmp_en high; the swap reverses its inputs, not its own offset.
    real seen;

    always @(negedge clk or posedge pd) begin
        if (pd) begin
            cmp <= 1'b0;
        end else if (cmp_en) begin
            #4500;
            seen = swap ? -vout : vout;
            cmp  <= seen + cmp_offset + gaussian(cmp_noise_rms) > 0.0;
        end
    end

endmodule
