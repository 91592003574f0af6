#!/usr/bin/env python3
"""The sfdr deck with VCMI forced away from its own level by a given shift."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from deck import BenchError, deck_record, environment, finish, held_samples, project_deck, run  # noqa: E402
from fesk import analyse  # noqa: E402

FIRST = 100e-9  # start of the first recorded period, as in the sfdr bench's post script
ANALYSIS = ".tran 50p 1.4u"
CONTROL = "run\nwrdata held.txt v(outp)-v(outn)"


def operating_point(deck):
    """The deck with its transient swapped for an operating point in the control block, because a
    batch run of .op prints every device's model parameters."""
    if ANALYSIS not in deck or CONTROL not in deck:
        raise BenchError("benches/sfdr.sp no longer has the lines that this sweep replaces")
    return deck.replace(ANALYSIS, "").replace(CONTROL, "op\nprint v(xdut.vcmi)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, required=True, help="VCMI above its own level, V")
    shift = parser.parse_args().shift
    folder, _, _ = environment()

    # OWN LEVEL
    log = run(folder, "level", operating_point(project_deck("sfdr.sp")))
    found = [line for line in log.splitlines() if line.lower().startswith("v(xdut.vcmi) =")]
    if len(found) != 1:
        raise BenchError("the operating point printed no single v(xdut.vcmi)")
    level = float(found[0].split("=")[1])

    # SPECTRUM WITH VCMI FORCED
    forced = level + shift
    deck = project_deck("sfdr.sp", f"vforce vcmi avss dc {forced:.6f}")
    samples, cycles = deck_record(deck)
    run(folder, "forced", deck)
    _, held = held_samples(folder, "held.txt", FIRST, samples)
    result = analyse(held, samples, cycles, full_scale=0.9)

    print(f"vcmi_own_v = {level:.4f}")
    print(f"vcmi_forced_v = {forced:.4f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")
    print(f"sinad_db = {result.sinad_db:.3f}")
    return 0


if __name__ == "__main__":
    finish(main)
