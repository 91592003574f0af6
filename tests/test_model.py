import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from deck import BenchError  # noqa: E402
from fesk.model import (FitError, capacitance, cascade, harmonic_fit, harmonics, on_resistance,  # noqa: E402
                        resistance_fit, sampled_noise, settling_fit, trim_fit, trim_levels)
from test_benches import ANALOG, CORE  # noqa: E402

SWEEP = np.linspace(-0.45, 0.45, 13)


# STATIC TRANSFER
@pytest.mark.parametrize("gain, cubic", [(0.88, -0.0084), (0.5, 0.02), (1.0, 0.0)])
def test_harmonic_fit_recovers_a_cubic_transfer(gain, cubic):
    outputs = gain * (SWEEP + cubic * SWEEP ** 3)
    fitted = harmonic_fit(SWEEP, outputs, 0.4)
    assert fitted == pytest.approx((gain, cubic), abs=1e-9)


def test_harmonic_fit_ignores_offset_and_even_terms():
    outputs = 0.9 * (SWEEP - 0.01 * SWEEP ** 3) + 3e-3 + 0.05 * SWEEP ** 2
    assert harmonic_fit(SWEEP, outputs, 0.4) == pytest.approx((0.9, -0.01), abs=1e-9)


def test_third_harmonic_of_a_known_cubic():
    amplitude, cubic = 0.4, -0.0084
    first, third = harmonics(SWEEP, SWEEP + cubic * SWEEP ** 3, amplitude)
    assert third == pytest.approx(cubic * amplitude ** 3 / 4, rel=1e-9)
    assert first == pytest.approx(amplitude + 3 * cubic * amplitude ** 3 / 4, rel=1e-9)


@pytest.mark.parametrize("inputs, amplitude", [(np.linspace(-0.5, 0.5, 201), 0.1),
                                               (np.linspace(-0.5, 0.5, 201), 0.4), (SWEEP, 0.4)])
def test_third_harmonic_of_a_bending_transfer(inputs, amplitude):
    def bend(x):
        return 0.3 * np.tanh(x / 0.3)

    theta = 2 * math.pi * np.arange(4096) / 4096
    exact = 2 * np.mean(bend(amplitude * np.cos(theta)) * np.cos(3 * theta))
    assert harmonics(inputs, bend(inputs), amplitude)[1] == pytest.approx(exact, rel=0.02)


@pytest.mark.parametrize("inputs, outputs, amplitude, message", [
    (SWEEP, SWEEP, 0.5, "do not cover"),
    (SWEEP[::-1], SWEEP[::-1], 0.4, "monotonically"),
    (SWEEP[:4], SWEEP[:4], 0.1, "at least 5"),
    (SWEEP, np.where(SWEEP > 0, np.nan, SWEEP), 0.4, "finite"),
    (SWEEP, SWEEP[:-1], 0.4, "unequal"),
    (SWEEP, ["a"] * SWEEP.size, 0.4, "numeric"),
    (SWEEP, -SWEEP, 0.4, "not positive"),
])
def test_harmonic_fit_refuses_bad_data(inputs, outputs, amplitude, message):
    with pytest.raises(FitError, match=message):
        harmonic_fit(inputs, outputs, amplitude)


def test_cascade_multiplies_gains_and_scales_the_follower_cubic():
    assert cascade(0.9, -0.004, 0.96, -0.005) == pytest.approx((0.864, -0.004 - 0.005 * 0.81))
    for alpha in (0.0, 1.2):
        with pytest.raises(FitError, match="outside 0 to 1"):
            cascade(alpha, 0.0, 0.96, 0.0)


def test_settling_fit_recovers_both_terms():
    settled = np.linspace(-0.4, 0.4, 13)
    held = settled * (1 - 1.2e-3 - 2e-3 * settled ** 2)
    assert settling_fit(settled, held, 0.35) == pytest.approx((1.2e-3, 2e-3), abs=1e-10)
    # a held output above its settled value is a negative error
    assert settling_fit(settled, settled * 1.001, 0.35)[0] == pytest.approx(-1e-3, abs=1e-10)


# TRIM DAC
def test_trim_fit_recovers_the_square_root_law():
    codes = np.arange(64)
    levels = trim_levels(codes, 1.5e-3, 0.121, 0.01457)
    offset, scale, unit = trim_fit(codes, levels)
    assert offset == pytest.approx(1.5e-3, abs=1e-9)
    assert scale == pytest.approx(0.121, rel=1e-4)
    assert unit == pytest.approx(0.01457, rel=1e-4)


def test_trim_law_falls_with_the_code_by_its_step():
    levels = trim_levels([0, 32, 63], 0.0, 0.121, 0.01457)
    assert levels[1] == 0.0
    assert levels[0] > 0 > levels[2]
    assert levels[0] - levels[2] == pytest.approx(0.121 * (math.sqrt(1 + 0.01457 * 63) - 1))


@pytest.mark.parametrize("codes, levels, message", [
    ([0, 1, 2], [3e-3, 2e-3, 1e-3], "four codes"),
    ([0, 16, 48, 63], [-1e-2, -5e-3, 5e-3, 1e-2], "does not fall"),
    ([0, 16, 48, 64], [1e-2, 5e-3, -5e-3, -1e-2], "outside 0 to 63"),
])
def test_trim_fit_refuses_bad_curves(codes, levels, message):
    with pytest.raises(FitError, match=message):
        trim_fit(codes, levels)


# TRACKING
def test_on_resistance_from_drops():
    assert on_resistance([10.3e-3, 10.6e-3], [0.1e-3, 0.0], 300e-6) == pytest.approx([34.0, 35.333333])
    with pytest.raises(FitError, match="positive resistance"):
        on_resistance([1e-3], [2e-3], 300e-6)
    with pytest.raises(FitError, match="test current"):
        on_resistance([1e-3], [0.0], 0.0)


def test_resistance_fit_recovers_a_quadratic():
    levels = np.linspace(-0.225, 0.225, 7)
    resistance = 35 + 4.3 * levels + 12 * levels ** 2
    assert resistance_fit(levels, resistance) == pytest.approx((35, 4.3, 12))
    with pytest.raises(FitError, match="three input levels"):
        resistance_fit([0.1, 0.1, 0.2], [35, 35, 36])


# CAPACITANCE AND NOISE
def test_capacitance_from_an_ac_current():
    frequency = 10e6
    assert capacitance(2 * math.pi * frequency * 1.066e-12, frequency) == pytest.approx(1.066e-12)
    assert capacitance(-2 * math.pi * frequency * 1e-12, frequency) == pytest.approx(1e-12)
    with pytest.raises(FitError, match="no current"):
        capacitance(0.0, frequency)
    with pytest.raises(FitError, match="frequency"):
        capacitance(1e-6, 0.0)


def test_sampled_noise_of_two_one_picofarad_capacitors():
    assert sampled_noise(1.0, 1e-12, 27) == pytest.approx(91.0e-6, rel=1e-3)
    assert sampled_noise(0.5, 4e-12, 27) == pytest.approx(91.0e-6 / 4, rel=1e-3)
    with pytest.raises(FitError, match="absolute zero"):
        sampled_noise(1.0, 1e-12, -300)


# BENCH PARTS
def test_probed_copies_bring_out_a_and_b(tmp_path):
    text = model.probed_copies(CORE, ANALOG)
    lines = [line.split() for line in text.splitlines()]
    headers = {words[1]: words[2:] for words in lines if words and words[0] == ".subckt"}
    assert headers["fesk_core_probed"][-4:] == ["a_p", "a_n", "b_p", "b_n"]
    assert headers["fesk_analog_probed"][-4:] == ["a_p", "a_n", "b_p", "b_n"]
    core = [words for words in lines if words and words[0] == "xcore"]
    assert core[0][-5:] == ["a_p", "a_n", "b_p", "b_n", "fesk_core_probed"]


def test_probed_copies_need_the_nets():
    with pytest.raises(BenchError, match="no net b_n"):
        model.probed_copies(CORE.replace("b_n", "b_m"), ANALOG)


# MODEL IN ICARUS
PLAIN = {"gain": 0.88, "cubic": 0.0, "noise_rms": 0.0, "settle_error": 0.0, "settle_curve": 0.0,
         "cs": 1e-12, "ron": 0.0, "ron_slope": 0.0, "ron_curve": 0.0}


def third_harmonic_dbc(cubic, amplitude):
    ratio = cubic * amplitude ** 2 / 4 / (1 + 3 * cubic * amplitude ** 2 / 4)
    return -20 * math.log10(abs(ratio))


@pytest.mark.parametrize("cubic", [-0.0084, 0.02])
def test_model_record_carries_the_cubic(tmp_path, cubic):
    result = model.model_record(tmp_path, dict(PLAIN, cubic=cubic), 128, 61, "cubic.txt")
    assert result.spur_bin == 55
    assert result.sfdr_dbc == pytest.approx(third_harmonic_dbc(cubic, model.AMPLITUDE), abs=0.05)
    amplitude = model.AMPLITUDE
    assert result.signal_amplitude == pytest.approx(0.88 * (amplitude + 0.75 * cubic * amplitude ** 3), rel=1e-4)


def test_model_record_carries_the_tracking_term(tmp_path):
    curve = 2e4  # ohm/V^2, far above S1's, so that the tracking spur dominates
    result = model.model_record(tmp_path, dict(PLAIN, ron_curve=curve), 128, 61, "tracking.txt")
    omega = 2 * math.pi * 61 / 128 * 100e6
    expected = -20 * math.log10(1e-12 * curve * model.AMPLITUDE ** 2 * omega / 16)
    assert result.sfdr_dbc == pytest.approx(expected, abs=0.2)


def test_model_record_carries_the_settling_curve(tmp_path):
    result = model.model_record(tmp_path, dict(PLAIN, settle_curve=5e-3), 128, 61, "settling.txt")
    held = 0.88 * model.AMPLITUDE
    assert result.sfdr_dbc == pytest.approx(third_harmonic_dbc(-5e-3, held), abs=0.1)


def test_model_record_noise_sets_sinad(tmp_path):
    noise = 1e-3
    result = model.model_record(tmp_path, dict(PLAIN, noise_rms=noise), 1024, 487, "noise.txt")
    signal = 0.88 * model.AMPLITUDE / math.sqrt(2)
    assert result.sinad_db == pytest.approx(20 * math.log10(signal / noise), abs=0.5)


def test_model_record_fails_without_a_parameter(tmp_path):
    parameters = dict(PLAIN)
    del parameters["settle_curve"]
    with pytest.raises(BenchError, match="settle_curve"):
        model.model_record(tmp_path, parameters, 128, 61, "missing.txt")


STEP_BENCH = """
`timescale 1ps / 1ps
module step_tb;
    logic clk = 1'b1, pd = 1'b1, cmp;
    real vin = 0.0, vout;
    fesk_model #(.GAIN(0.9), .RON(1.0e3), .CS(1.0e-12)) dut (
        .clk(clk), .pd(pd), .vin(vin), .trim(6'd32), .park(1'b0), .swap(1'b0), .cmp_en(1'b0),
        .s2_reset(1'b0), .vout(vout), .cmp(cmp));
    always #5000 clk = ~clk;
    initial begin
        #20000 pd = 1'b0;
        #1 vin = 0.1;
        #2 vin = 0.2;
        @(negedge clk) #100 $display("held %.9f", vout);
        $finish;
    end
endmodule
"""


def test_model_sees_no_lag_once_a_step_has_settled(tmp_path):
    bench = tmp_path / "step_tb.sv"
    bench.write_text(STEP_BENCH)
    program = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(model.ROOT / "rtl" / "fesk_model.sv")],
                   check=True)
    printed = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    assert float(re.search(r"held (\S+)", printed)[1]) == pytest.approx(0.9 * 0.2, abs=1e-9)


def test_held_controls_can_leave_the_trim_bits_to_the_deck():
    lines = model.held_controls(code=None).splitlines()
    assert [line.split()[0] for line in lines] == ["vpark", "vswap", "vcmp_en", "vs2_reset"]
