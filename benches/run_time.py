#!/usr/bin/env python3
"""Time taken by each bench in a signoff run folder, from its files' times.

signoff runs one single-threaded ngspice a core, so a run's wall time stands for its CPU
time. A run starts when signoff writes its deck and ends with its last written file.
"""

import re
import sys
from pathlib import Path

TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.M | re.I)
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
FIRST_WRITTEN = ("cells.spice", "header.spice", "run.sp")


def seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munp]?)s?", word.lower())
    if not match:
        raise ValueError(f"cannot read the stop time {word!r}")
    return float(match[1]) * SCALE[match[2]]


def bench_time(folder):
    """Seconds, simulated seconds of transient, and runs of one bench."""
    taken = simulated = 0.0
    runs = 0
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        files = [path for path in run.iterdir() if path.is_file()]
        starts = [path.stat().st_mtime for path in files if path.name in FIRST_WRITTEN]
        if not starts or len(files) <= len(starts):
            raise ValueError(f"{run}: no deck or no output, so the run's time is unknown")
        taken += max(path.stat().st_mtime for path in files) - min(starts)
        runs += 1
        for deck in run.glob("*.sp"):
            simulated += sum(seconds(word) for word in TRAN.findall(deck.read_text(errors="replace")))
    if not runs:
        raise ValueError(f"{folder}: no runs")
    return taken, simulated, runs


def label(spec, folder):
    """A bench's name, after its fault's where a planted fault's run made it (faults/NAME/run/spec)."""
    if spec.parent.name == "run" and spec.parent.parent.parent.name == "faults":
        return f"{spec.parent.parent.name}/{folder.name}"
    return folder.name


def main():
    if len(sys.argv) < 2:
        print("usage: run_time.py build/signoff/NAME/spec [...]", file=sys.stderr)
        return 2
    benches = []
    for spec in map(Path, sys.argv[1:]):
        found = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        if not found:
            print(f"run_time: no bench folders in {spec}", file=sys.stderr)
            return 1
        benches += [(label(spec, folder), folder) for folder in found]

    print("Each run is one ngspice on one core, so its wall time stands for its CPU time.")
    print(f"{'bench':<28} {'runs':>5} {'seconds':>9} {'s/us':>9}")
    total = 0.0
    for name, folder in benches:
        try:
            taken, simulated, runs = bench_time(folder)
        except ValueError as error:
            print(f"run_time: {error}", file=sys.stderr)
            return 1
        total += taken
        rate = f"{taken / (simulated * 1e6):9.1f}" if simulated else f"{'(no tran)':>9}"
        print(f"{name:<28} {runs:5d} {taken:9.1f} {rate}")
    print(f"{'all':<28} {'':5} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
