#!/usr/bin/env python3
"""Self-checking logic testbench in Icarus: compile, run, and print the testbench's own figure."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME_OUT = 600  # s
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
SUMMARY = re.compile(r"^case \w+: \S.*$")


class SimulationError(Exception):
    pass


def read_output(text, figure, marker):
    """The figure's value, once every line of the run's output is accounted for.

    The testbench prints a line per miss, starting with the marker, a summary line per case and then
    the figure as "name = count". Any other line means the run went wrong.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not FINISH.match(lines[-1]):
        raise SimulationError("the simulation ended without $finish")
    value = None
    misses = cases = 0
    for line in lines[:-1]:
        match = FIGURE.match(line)
        if match and match[1] == figure and value is None:
            value = int(match[2])
        elif line.startswith(marker + " ") and value is None:
            misses += 1
        elif SUMMARY.match(line) and value is None:
            cases += 1
        else:
            raise SimulationError(f"unexpected line in the simulation output: {line!r}")
    if value is None:
        raise SimulationError(f"no line '{figure} = N' before $finish")
    if not cases:
        raise SimulationError("no case ran")
    if misses != value:
        raise SimulationError(f"{figure} = {value}, but {misses} lines start with {marker}")
    return value


def simulate(folder, sources, top):
    """Compile the sources afresh in the folder and run them; the run's output."""
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or re.search(r"\bsorry\b", compiled.stderr):
        raise SimulationError("iverilog failed:\n" + compiled.stderr.strip())
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)

    try:
        run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                             timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp ran longer than {TIME_OUT} s") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}:\n" + (run.stdout + run.stderr).strip()[-2000:])
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sources", nargs="+", help="testbench first, then the RTL it needs")
    parser.add_argument("--figure", required=True, help="name of the count that the testbench prints")
    parser.add_argument("--marker", required=True, help="first word of each line that the figure counts")
    options = parser.parse_args()
    top = Path(options.sources[0]).stem

    output = ""
    try:
        if os.environ.get("SIGNOFF_DIR"):
            output = simulate(Path(os.environ["SIGNOFF_DIR"]), options.sources, top)
        else:
            with tempfile.TemporaryDirectory(prefix=top) as folder:
                output = simulate(Path(folder), options.sources, top)
        read_output(output, options.figure, options.marker)
    except (SimulationError, OSError) as error:
        if output:
            print(output, end="", file=sys.stderr)
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
