#!/usr/bin/env python3
"""Wake-up bench: power-down release to a held output within 1 LSB of its settled value."""

import numpy as np

from deck import (HELD_STEP, LSB, PERIOD, BenchError, calibration_logic, environment, finish, held_samples,
                  macro_deck, run)
from fesk.waveform import read_wrdata

RELEASE = 20.5e-9
STOP = 1.1e-6
SETTLED_PERIODS = 8
DIFFERENTIAL_INPUT = 0.2  # V, a DC level well inside full scale


def main():
    folder, _, dvdd = environment()
    half = DIFFERENTIAL_INPUT / 2
    sources = f"""* INPUT: A DC DIFFERENTIAL LEVEL THROUGH 50 OHM A SIDE
vsp sp 0 {0.9 + half}
vsn sn 0 {0.9 - half}
rsp sp inp 50
rsn sn inn 50

* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* POWER-DOWN RELEASE, BENCH BIAS GATED WITH IT
vpd pd 0 pwl(0 {{dvdd}} {RELEASE} {{dvdd}} {RELEASE + 100e-12} 0)
ibias ibias 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} 10u)

* CALIBRATION LOGIC
{calibration_logic()}"""
    control = f"""save v(outp) v(outn) v(ready)
tran {HELD_STEP} {STOP}
wrdata difference.txt v(outp)-v(outn)
wrdata ready.txt v(ready)"""
    run(folder, "wakeup", macro_deck("Fesk wakeup: power-down release with calibration", sources, control))

    count = int(STOP // PERIOD) - 1
    instants, held = held_samples(folder, "difference.txt", 0.0, count)
    settled = held[-SETTLED_PERIODS:]
    if np.ptp(settled) > LSB / 2:
        raise BenchError(f"the last {SETTLED_PERIODS} held samples spread by {np.ptp(settled) * 1e3:.2f} mV, "
                         "so the output has not settled by the end of the run")
    final = settled.mean()

    time, (ready,) = read_wrdata(folder / "ready.txt")
    high = np.flatnonzero(ready > dvdd / 2)
    if not high.size:
        raise BenchError("ready never rose")
    ready_at = time[high[0]]

    outside = np.flatnonzero((np.abs(held - final) > LSB) | (instants < ready_at))
    if outside.size and outside[-1] >= count - SETTLED_PERIODS:
        raise BenchError("inside the settled window the held output leaves the 1 LSB band or ready is low")
    valid = instants[outside[-1] + 1] if outside.size else instants[0]

    print(f"time_us = {(valid - RELEASE) * 1e6:.4f}")
    print(f"ready_us = {(ready_at - RELEASE) * 1e6:.4f}")
    print(f"settled_mv = {final * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    finish(main)
