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


def sfdr_deck(inside, analysis):
    """benches/sfdr.sp on the corner's netlists, with bench-only elements in the macro."""
    text = (ROOT / "benches" / "sfdr.sp").read_text()
    if MACRO_LINE not in text or ".tran 50p 1.4u" not in text:
        raise BenchError("benches/sfdr.sp no longer has the lines that this sweep replaces")
    title, body = text.split("\n", 1)
    macro = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
             + analog_macro(inside))
    return f"{title}\n" + body.replace(MACRO_LINE, macro).replace(".tran 50p 1.4u", analysis)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, required=True, help="VCMI above its own level, V")
    shift = parser.parse_args().shift
    folder, _, _ = environment()

    # OWN LEVEL
    log = run(folder, "level", sfdr_deck("", ".op").replace("wrdata held.txt v(outp)-v(outn)",
                                                           "print v(xdut.vcmi)"))
    found = [line for line in log.splitlines() if line.lower().startswith("v(xdut.vcmi) =")]
    if len(found) != 1:
        raise BenchError("the operating point printed no single v(xdut.vcmi)")
    level = float(found[0].split("=")[1])

    # SPECTRUM WITH VCMI FORCED
    forced = level + shift
    run(folder, "forced", sfdr_deck(f"vforce vcmi avss dc {forced:.6f}", ".tran 50p 1.4u"))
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
