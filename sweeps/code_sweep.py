#!/usr/bin/env python3
"""Held offset at every trim code in normal track and hold, and the lopsided range it gives."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from deck import environment, finish  # noqa: E402
from offset import static_code_runs  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, default=40e-9, help="time before the first held sample, s")
    parser.add_argument("--count", type=int, default=2, help="held samples averaged at each code")
    parser.add_argument("--codes", default="0-63", help="first-last")
    arguments = parser.parse_args()
    first, last = (int(value) for value in arguments.codes.split("-"))
    codes = list(range(first, last + 1))

    folder, _, _ = environment()
    held = static_code_runs(folder, codes, settle=arguments.settle, count=arguments.count)
    with open(folder / "trim_transfer.csv", "w") as table:
        table.write("code,held_mv\n")
        table.writelines(f"{code},{held[code] * 1e3:.5f}\n" for code in codes)

    values = np.array([held[code] for code in codes])
    steps = -np.diff(values)
    print(f"held_code{first}_mv = {values[0] * 1e3:.4f}")
    print(f"held_code{last}_mv = {values[-1] * 1e3:.4f}")
    if first == 0 and last == 63:
        print(f"v0_minus_v32_mv = {(held[0] - held[32]) * 1e3:.4f}")
        print(f"v32_minus_v63_mv = {(held[32] - held[63]) * 1e3:.4f}")
        print(f"trim_step_mv = {(held[0] - held[63]) / 63 * 1e3:.4f}")
        print(f"step_min_mv = {steps.min() * 1e3:.4f}")
        print(f"step_max_mv = {steps.max() * 1e3:.4f}")
        print(f"steps of the wrong sign: {int((steps <= 0).sum())}")
    return 0


if __name__ == "__main__":
    finish(main)
