#!/usr/bin/env python3
"""The sfdr deck with VCMI forced away from its own level by a given shift."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from deck import HELD_AT, PERIOD, ROOT, BenchError, analog_macro, environment, finish, run  # noqa: E402
from fesk import analyse  # noqa: E402
from fesk.waveform import read_wrdata, sample_at  # noqa: E402

MACRO_LINE = ".include $ROOT/spice/fesk_analog.spice"
SAMPLES, CYCLES, FIRST = 128, 61, 100e-9


ANALYSIS = ".tran 50p 1.4u"
CONTROL = "run\nwrdata held.txt v(outp)-v(outn)"


def sfdr_deck(inside, operating_point=False):
    """benches/sfdr.sp on the corner's netlists, with bench-only elements in the macro.

    For the operating point the analysis moves into the control block, because a batch run of
    .op prints every device's model parameters.
    """
    text = (ROOT / "benches" / "sfdr.sp").read_text()
    if MACRO_LINE not in text or ANALYSIS not in text or CONTROL not in text:
        raise BenchError("benches/sfdr.sp no longer has the lines that this sweep replaces")
    macro = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
             + analog_macro(inside))
    text = text.replace(MACRO_LINE, macro)
    if operating_point:
        text = text.replace(ANALYSIS, "").replace(CONTROL, "op\nprint v(xdut.vcmi)")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, required=True, help="VCMI above its own level, V")
    shift = parser.parse_args().shift
    folder, _, _ = environment()

    # OWN LEVEL
    log = run(folder, "level", sfdr_deck("", operating_point=True))
    found = [line for line in log.splitlines() if line.lower().startswith("v(xdut.vcmi) =")]
    if len(found) != 1:
        raise BenchError("the operating point printed no single v(xdut.vcmi)")
    level = float(found[0].split("=")[1])

    # SPECTRUM WITH VCMI FORCED
    forced = level + shift
    run(folder, "forced", sfdr_deck(f"vforce vcmi avss dc {forced:.6f}"))
    time, (difference,) = read_wrdata(folder / "held.txt")
    held = sample_at(time, difference, FIRST + PERIOD * np.arange(SAMPLES) + HELD_AT)
    result = analyse(held, SAMPLES, CYCLES, full_scale=0.9)

    print(f"vcmi_own_v = {level:.4f}")
    print(f"vcmi_forced_v = {forced:.4f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")
    print(f"sinad_db = {result.sinad_db:.3f}")
    return 0


if __name__ == "__main__":
    finish(main)
