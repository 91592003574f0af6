#!/usr/bin/env python3
"""Offset bench: untrimmed and trimmed offset through a calibration run, and the trim step."""

import os

import numpy as np

from deck import (HELD_AT, HELD_STEP, LSB, PERIOD, BenchError, calibration_logic, code_of, environment,
                  finish, held_samples, macro_deck, run)
from fesk.waveform import read_wrdata

RELEASE = 20.5e-9
STOP = 0.84e-6
CONTROLS = ["park", "ready", "sat"] + [f"t{bit}" for bit in range(6)]

ZERO_INPUT = """* INPUT: BOTH SIDES AT THE COMMON MODE THROUGH 50 OHM
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({dvdd} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50"""


def calibration_run(folder, dvdd, inside=""):
    """Power-down release, calibration, then normal track and hold with zero input."""
    sources = f"""{ZERO_INPUT}

* POWER-DOWN RELEASE, BENCH BIAS GATED WITH IT
vpd pd 0 pwl(0 {{dvdd}} {RELEASE} {{dvdd}} {RELEASE + 100e-12} 0)
ibias ibias 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} 10u)

* CALIBRATION LOGIC
{calibration_logic()}"""
    control = f"""save v(outp) v(outn) {" ".join(f"v({name})" for name in CONTROLS)}
tran {HELD_STEP} {STOP}
wrdata difference.txt v(outp)-v(outn)
wrdata controls.txt {" ".join(f"v({name})" for name in CONTROLS)}"""
    run(folder, "calibration", macro_deck("Fesk offset: calibration run", sources, control, inside))

    time, levels = read_wrdata(folder / "controls.txt", columns=2 * len(CONTROLS))
    levels = dict(zip(CONTROLS, levels))

    def rise(name):
        above = np.flatnonzero(levels[name] > dvdd / 2)
        if not above.size:
            raise BenchError(f"{name} never rose in {STOP * 1e9:.0f} ns")
        return time[above[0]]

    park, ready = rise("park"), rise("ready")
    periods_before_park = int((park - 1e-9 - HELD_AT) // PERIOD)
    _, untrimmed = held_samples(folder, "difference.txt", (periods_before_park - 3) * PERIOD, 4)
    first_after_ready = int(np.ceil(ready / PERIOD)) + 2
    if (first_after_ready + 8) * PERIOD > STOP:
        raise BenchError(f"ready rose at {ready * 1e9:.1f} ns, too late to measure the trimmed offset")
    _, trimmed = held_samples(folder, "difference.txt", first_after_ready * PERIOD, 8)

    final = [levels[f"t{bit}"][-1] for bit in range(6)]
    return {
        "untrimmed": untrimmed.mean(),
        "trimmed": trimmed.mean(),
        "trimmed_spread": np.ptp(trimmed),
        "code": code_of(final, dvdd),
        "sat": int(levels["sat"][-1] > dvdd / 2),
        "park": park,
        "ready": ready,
    }


def static_code_runs(folder, codes, settle=100e-9, count=5, inside="", park=False):
    """Held outp - outn with the trim bits held by the bench at each code.

    In normal track and hold every held sample counts. In park, S2 re-references B one period
    and opens, and the held sample is read where the comparator would decide, a period later.
    """
    bits = "\n".join(
        f"vt{bit} t{bit} 0 {{dvdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
        for bit in range(6))
    if park:
        reset_end = settle - 2 * PERIOD + 0.2e-9
        controls = (f"vpark park 0 {{dvdd}}\n"
                    f"vs2 s2_reset 0 pwl(0 {{dvdd}} {reset_end} {{dvdd}} {reset_end + 100e-12} 0)")
        first, count, name, wave = settle - PERIOD, 1, "park", "park"
    else:
        controls = "vpark park 0 0\nvs2 s2_reset 0 0"
        first, name, wave = settle, "codes", "code"
    sources = f"""{ZERO_INPUT}

* TRIM BITS FROM THE BENCH
.param code={codes[0]}
ibias ibias 0 10u
vpd pd 0 0
vswap swap 0 0
vcmpen cmp_en 0 0
{controls}
{bits}"""
    stop = first + (count + 1) * PERIOD
    steps = []
    for index, code in enumerate(codes):
        if index:
            steps.append(f"alterparam code={code}\nreset")
        steps.append(f"tran {HELD_STEP} {stop}\nwrdata {wave}{code}.txt v(outp)-v(outn)")
    control = "save v(outp) v(outn)\n" + "\n".join(steps)
    run(folder, name, macro_deck(f"Fesk offset: static trim codes, {name}", sources, control, inside))

    return {code: held_samples(folder, f"{wave}{code}.txt", first, count)[1].mean() for code in codes}


def main():
    folder, _, dvdd = environment()
    result = calibration_run(folder, dvdd)

    print(f"untrimmed_mv = {abs(result['untrimmed']) * 1e3:.4f}")
    print(f"trimmed_mv = {abs(result['trimmed']) * 1e3:.4f}")
    print(f"code = {result['code']}")
    print(f"sat = {result['sat']}")
    print(f"ready_ns = {result['ready'] * 1e9:.1f}")
    print(f"signed offsets: untrimmed {result['untrimmed'] * 1e3:+.3f} mV, "
          f"trimmed {result['trimmed'] * 1e3:+.3f} mV (spread {result['trimmed_spread'] * 1e3:.3f} mV), "
          f"one LSB {LSB * 1e3:.2f} mV")

    # The trim step is judged on the nominal run alone, so mismatch samples leave out the two
    # static code runs, about a quarter of the bench's time.
    if os.environ.get("SIGNOFF_SEED"):
        print(f"trim step not measured: mismatch sample {os.environ['SIGNOFF_SEED']}")
        return 0
    held = static_code_runs(folder, [0, 63])
    step = (held[0] - held[63]) / 63
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"V(0) - V(63) = {(held[0] - held[63]) * 1e3:+.3f} mV")
    return 0


if __name__ == "__main__":
    finish(main)
