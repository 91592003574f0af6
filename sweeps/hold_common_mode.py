#!/usr/bin/env python3
"""B's common mode against VCMI late in hold, and B's extremes, with a full-scale input."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from deck import HELD_AT, PERIOD, environment, finish, held_controls, macro_deck, run  # noqa: E402
from fesk.waveform import read_wrdata, sample_at  # noqa: E402

SETTLE = 100e-9
SAMPLES = 32
CYCLES = 3  # input cycles in the record, so the held samples reach both peaks

FULL_SCALE = f"""* INPUT: FULL SCALE, 50 OHM A SIDE
vsp sp 0 sin(0.9 0.225 {CYCLES / (SAMPLES * PERIOD)})
vsn sn 0 sin(0.9 -0.225 {CYCLES / (SAMPLES * PERIOD)})
rsp sp inp 50
rsn sn inn 50

* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* NORMAL TRACK AND HOLD AT CODE 32
ibias ibias 0 10u
vpd pd 0 0"""

NETS = ["xdut.xcore.b_p", "xdut.xcore.b_n", "xdut.vcmi"]


def main():
    folder, _, _ = environment()
    sources = f"{FULL_SCALE}\n{held_controls()}"
    probes = " ".join(f"v({net})" for net in NETS)
    control = f"""save {probes}
tran 50p {SETTLE + (SAMPLES + 1) * PERIOD}
wrdata plates.txt {probes}"""
    run(folder, "plates", macro_deck("Fesk hold common mode: B against VCMI", sources, control))

    time, (b_p, b_n, vcmi) = read_wrdata(folder / "plates.txt", columns=6)
    instants = SETTLE + PERIOD * np.arange(SAMPLES) + HELD_AT
    late = {name: sample_at(time, wave, instants) for name, wave in (("b_p", b_p), ("b_n", b_n), ("vcmi", vcmi))}
    offset = (late["b_p"] + late["b_n"]) / 2 - late["vcmi"]
    plates = np.concatenate([late["b_p"], late["b_n"]])

    print(f"cm_minus_vcmi_min_mv = {offset.min() * 1e3:.3f}")
    print(f"cm_minus_vcmi_max_mv = {offset.max() * 1e3:.3f}")
    print(f"vcmi_v = {late['vcmi'].mean():.4f}")
    print(f"b_min_v = {plates.min():.4f}")
    print(f"b_max_v = {plates.max():.4f}")
    return 0


if __name__ == "__main__":
    finish(main)
