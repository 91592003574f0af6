#!/usr/bin/env python3
"""Calibration against a forced +10 mV follower offset, checked by a 64-code sweep in normal hold."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from deck import BenchError, environment, finish  # noqa: E402
from offset import calibration_run, static_code_runs  # noqa: E402

TARGET = 10e-3
TRIAL_CURRENT = 1e-6


def forcing(current):
    """Extra current drawn from X of the follower that drives outp: more |Vgs1| there, so outp rises."""
    return f"ioffset x_n avss dc {current:.6e}"


def main():
    folder, _, dvdd = environment()

    # CURRENT FOR +10 MV
    bare = static_code_runs(folder, [32], settle=40e-9, count=2)[32]
    trial = static_code_runs(folder, [32], settle=40e-9, count=2, inside=forcing(TRIAL_CURRENT))[32]
    if trial - bare <= 0:
        raise BenchError(f"current drawn from x_n moved outp - outn by {(trial - bare) * 1e3:+.3f} mV")
    current = TRIAL_CURRENT * (TARGET - bare) / (trial - bare)
    inside = forcing(current)

    # CALIBRATION, THEN EVERY CODE IN NORMAL HOLD AND THE RANGE ENDS IN PARK
    result = calibration_run(folder, dvdd, inside)
    held = static_code_runs(folder, list(range(64)), settle=40e-9, count=2, inside=inside)
    parked = static_code_runs(folder, [0, 63], inside=inside, park=True)

    values = np.array([held[code] for code in range(64)])
    best = int(np.argmin(np.abs(values)))
    step_hold = (held[0] - held[63]) / 63
    step_park = (parked[0] - parked[63]) / 63
    with open(folder / "forced_transfer.csv", "w") as table:
        table.write("code,held_mv\n")
        table.writelines(f"{code},{values[code] * 1e3:.5f}\n" for code in range(64))

    print(f"forcing_current_ua = {current * 1e6:.4f}")
    print(f"untrimmed_mv = {result['untrimmed'] * 1e3:.4f}")
    print(f"code = {result['code']}")
    print(f"sat = {result['sat']}")
    print(f"trimmed_mv = {result['trimmed'] * 1e3:.4f}")
    print(f"best_code = {best}")
    print(f"best_offset_mv = {values[best] * 1e3:.4f}")
    print(f"code_error = {abs(result['code'] - best)}")
    print(f"step_hold_mv = {step_hold * 1e3:.4f}")
    print(f"step_park_mv = {step_park * 1e3:.4f}")
    print(f"step_difference_pct = {abs(step_park / step_hold - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    finish(main)
