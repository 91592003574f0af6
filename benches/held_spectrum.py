#!/usr/bin/env python3
"""Post script: held samples of outp - outn from a deck's waveform, and their spectrum."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fesk import RecordError, analyse  # noqa: E402
from fesk.waveform import read_wrdata, sample_at  # noqa: E402

FULL_SCALE = 0.9  # differential, peak to peak


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ns", type=int, required=True)
    parser.add_argument("--np", type=int, required=True)
    parser.add_argument("--first", type=float, default=100e-9, help="start of the first recorded period, s")
    parser.add_argument("--period", type=float, default=10e-9)
    parser.add_argument("--at", type=float, default=9.5e-9, help="sampling instant within the period, late in hold")
    parser.add_argument("--wave", default="held.txt")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (difference,) = read_wrdata(folder / args.wave)
        instants = args.first + args.period * np.arange(args.ns) + args.at
        held = sample_at(time, difference, instants)
        result = analyse(held, args.ns, args.np, full_scale=FULL_SCALE)
    except RecordError as error:
        print(f"held_spectrum: {error}", file=sys.stderr)
        return 1

    with open(folder / "held_samples.txt", "w") as record:
        record.writelines(f"{value:.9e}\n" for value in held)

    print(f"sinad_db = {result.sinad_db:.3f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")
    print(f"thd_db = {result.thd_db:.3f}")
    print(f"snr_db = {result.snr_db:.3f}")
    print(f"enob_bits = {result.enob:.3f}")
    print(f"amplitude_mv = {result.signal_amplitude * 1e3:.3f}")
    print(f"largest spur at bin {result.spur_bin} of {args.ns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
