#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "fesk_cal.sdc"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"

FLOW_MINUTES = 40
STA_MINUTES = 5
FLOW_VARIABLES = ["PLATFORM", "DESIGN_NICKNAME", "FLOW_VARIANT", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                  "SLOW_LIB_FILES", "FAST_LIB_FILES"]

# OpenSTA gives about 1e30 where no path was timed.
SLACK_LIMIT_NS = 100.0


class FlowError(RuntimeError):
    pass


# PARSING
def read_make_variables(text, names):
    """{name: value} from the 'NAME: value' lines of the flow's print- targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError("the flow gave no value for " + ", ".join(missing))
    return found


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its log and its report, which must agree."""
    if "DRT-0198" not in log_text:
        raise FlowError("the routing log does not say that detailed routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the routing log gives no violation count")

    listed = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if re.match(r"\s*violation type:", line):
            listed += 1
        elif line.strip() and not (listed and line[:1].isspace()):
            raise FlowError(f"line {number} of the routing report is not part of a violation: {line.strip()[:80]}")

    if int(counts[-1]) != listed:
        raise FlowError(f"the routing log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def read_figures(text, keys):
    """{key: [numbers]} from lines 'key number ...'; every line must parse and every key appear once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in keys or len(words) != keys[words[0]] + 1:
            raise FlowError(f"line {number} of the timing figures is not understood: {line.strip()[:80]}")
        if words[0] in found:
            raise FlowError(f"{words[0]} is given twice in the timing figures")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FlowError(f"line {number} of the timing figures holds no number: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise FlowError(f"line {number} of the timing figures is not finite: {line.strip()[:80]}")
        found[words[0]] = values
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError("the timing figures lack " + ", ".join(missing))
    return found


def slack(figures, side):
    value = figures[f"slack_{side}"][0]
    if abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"the {side} slack is {value:g} ns, so no path was timed")
    return value


# RUNNING
def run(argv, log, minutes, cwd, env):
    with open(log, "w") as output:
        try:
            done = subprocess.run(argv, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(argv[0]).name} had not finished after {minutes} minutes; see {log}") from None
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}: " + " | ".join(tail))


def corner_timing(folder, results, corner, liberty, side, env):
    figures = folder / f"sta_{corner}.txt"
    setup_check = folder / f"sta_{corner}_check_setup.rpt"
    for stale in (figures, setup_check):
        stale.unlink(missing_ok=True)
    corner_env = env | {
        "FESK_CAL_ODB": str(results / "6_final.odb"),
        "FESK_CAL_SPEF": str(results / "6_final.spef"),
        "FESK_CAL_LIBERTY": liberty,
        "FESK_CAL_SDC": str(SDC),
        "FESK_CAL_SIDE": side,
        "FESK_CAL_PATHS": str(folder / f"sta_{corner}_paths.rpt"),
        "FESK_CAL_SETUP_CHECK": str(setup_check),
        "FESK_CAL_FIGURES": str(figures),
    }
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(CORNER_STA)],
        folder / f"sta_{corner}.log", STA_MINUTES, folder, corner_env)

    complaints = setup_check.read_text().strip()
    if complaints:
        raise FlowError(f"check_setup at the {corner} corner: " + " | ".join(complaints.splitlines()[:4]))
    if not figures.is_file():
        raise FlowError(f"the {corner} timing run wrote no figures")
    keys = {f"slack_{side}": 1, "cells": 1, "cell_area_um2": 1, "die_um": 2, "core_um": 2}
    return read_figures(figures.read_text(), keys)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = os.environ | {"TMPDIR": "/tmp"}
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME names no OpenROAD flow")
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]

    # FLOW
    printed = subprocess.run(make + [f"print-{name}" for name in FLOW_VARIABLES], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=60)
    if printed.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {printed.stderr.strip()[:200]}")
    variables = read_make_variables(printed.stdout, FLOW_VARIABLES)
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # A stale run would let make skip steps, so this design's own folders are emptied first.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / kind / variables["PLATFORM"] / variables["DESIGN_NICKNAME"] / variables["FLOW_VARIANT"],
                      ignore_errors=True)
    start = time.monotonic()
    run(make, folder / "flow.log", FLOW_MINUTES, folder, env)
    flow_seconds = time.monotonic() - start

    needed = [results / "6_final.odb", results / "6_final.spef", results / "6_final.gds",
              logs / "5_2_route.log", reports / "5_route_drc.rpt"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowError("the flow left no " + ", ".join(missing))

    # FIGURES
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"),
                                  (reports / "5_route_drc.rpt").read_text(errors="replace"))
    slow = corner_timing(folder, results, "slow", variables["SLOW_LIB_FILES"], "max", env)
    fast = corner_timing(folder, results, "fast", variables["FAST_LIB_FILES"], "min", env)

    cells, cell_area = slow["cells"][0], slow["cell_area_um2"][0]
    die, core = slow["die_um"], slow["core_um"]
    print(f"cal_flow: {cells:.0f} cells of {cell_area:.1f} um2 in a {die[0]:.2f} x {die[1]:.2f} um die, "
          f"{100 * cell_area / (core[0] * core[1]):.1f}% of the {core[0]:.2f} x {core[1]:.2f} um core; "
          f"the flow took {flow_seconds:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {slack(slow, 'max'):.4f}")
    print(f"hold_slack_ns = {slack(fast, 'min'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"cal_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
