#!/usr/bin/env python3
"""CPU time of each bench in a signoff run folder, from ngspice's own analysis time."""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.M | re.I)
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munp]?)s?", word.lower())
    if not match:
        raise ValueError(f"cannot read the stop time {word!r}")
    return float(match[1]) * SCALE[match[2]]


def bench_time(folder):
    """CPU seconds, simulated seconds of transient, and runs of one bench."""
    cpu = simulated = 0.0
    runs = 0
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs += 1
        logs = [log for log in run.glob("*.log") if log.name not in ("command.log", "post.log")]
        found = [float(value) for log in logs for value in TIME.findall(log.read_text(errors="replace"))]
        if not found:
            raise ValueError(f"{run}: no ngspice log reports its analysis time")
        cpu += sum(found)
        for deck in run.glob("*.sp"):
            simulated += sum(seconds(word) for word in TRAN.findall(deck.read_text(errors="replace")))
    return cpu, simulated, runs


def main():
    if len(sys.argv) != 2:
        print("usage: cpu_time.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    spec = Path(sys.argv[1])
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"cpu_time: no bench folders in {spec}", file=sys.stderr)
        return 1

    print(f"{'bench':<12} {'runs':>5} {'CPU s':>9} {'CPU s/us':>9}")
    total = 0.0
    for folder in benches:
        try:
            cpu, simulated, runs = bench_time(folder)
        except ValueError as error:
            print(f"cpu_time: {error}", file=sys.stderr)
            return 1
        total += cpu
        rate = f"{cpu / (simulated * 1e6):9.1f}" if simulated else f"{'(no tran)':>9}"
        print(f"{folder.name:<12} {runs:5d} {cpu:9.1f} {rate}")
    print(f"{'all':<12} {'':5} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
