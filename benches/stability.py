"""Phase margin of each follower's local loop, measured in the held state of the whole macro."""

import math
import os
import sys
from pathlib import Path

from deck import BenchError, environment, held_netlist, run

CODES = (0, 63)
LOADS = (0.2e-12, 1e-12)
MODES = ("differential", "common-mode")
BIT_NAMES = ["t0", "t1", "t2", "t3", "t4", "t5"]


class StabilityError(RuntimeError):
    pass


# DECK
def deck(header, netlist, analog, vdd, folder, probes):
    lines = [
        "Fesk stability: follower loop gain in hold, Middlebrook double injection at M2's gate",
        f".include {header}",
        f".include {netlist}",
        f".include {analog}",
        "",
        "* SUPPLIES AND BIAS",
        f"vavdd avdd 0 {vdd}",
        "vavss avss 0 0",
        "ibias ibias 0 10u",
        "",
        "* INPUTS AT THE COMMON MODE THROUGH 50 OHM",
        "vsp sp 0 0.9",
        "vsn sn 0 0.9",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "",
        "* HELD STATE: PARK HOLDS S1 AND S2 OFF AND S3 ON",
        "vclk clksrc 0 0",
        "rclk clksrc clk 50",
        "vpd pd 0 0",
        f"vpark park 0 {vdd}",
        "vswap swap 0 0",
        "vcmpen cmp_en 0 0",
        "vs2 s2_reset 0 0",
    ]
    lines += [f"v{bit} {bit} 0 0" for bit in BIT_NAMES]
    lines += [
        "",
        "xdut inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss",
        "+ fesk_analog",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        ".control",
        "set num_threads=1",
    ]
    plot = 0
    cases = []
    for code in CODES:
        for bit, name in enumerate(BIT_NAMES):
            lines.append(f"alter v{name} dc={vdd if code >> bit & 1 else 0}")
        for load in LOADS:
            lines += [f"alter cloadp c={load}", f"alter cloadn c={load}"]
            for mode in MODES:
                sign_n = -1 if mode == "differential" else 1
                lines += [
                    f"alter {probes['p']['voltage']} acmag=1",
                    f"alter {probes['n']['voltage']} acmag={sign_n}",
                    f"alter {probes['p']['current']} acmag=0",
                    f"alter {probes['n']['current']} acmag=0",
                    "ac dec 40 10k 20g",
                ]
                plot += 1
                voltage_plot = f"ac{plot}"
                lines += [
                    f"alter {probes['p']['voltage']} acmag=0",
                    f"alter {probes['n']['voltage']} acmag=0",
                    f"alter {probes['p']['current']} acmag=1",
                    f"alter {probes['n']['current']} acmag={sign_n}",
                    "ac dec 40 10k 20g",
                ]
                plot += 1
                vectors = []
                for side, names in probes.items():
                    injection = 1 if side == "p" else sign_n
                    lines += [
                        f"let tv_{side} = -{voltage_plot}.v({names['gate']})/{voltage_plot}.v({names['probe']})",
                        f"let ti_{side} = -i({names['voltage']})/(i({names['voltage']}) + ({injection}))",
                        f"let t_{side} = (tv_{side}*ti_{side} - 1)/(tv_{side} + ti_{side} + 2)",
                        f"let db_{side} = db(t_{side})",
                        f"let ph_{side} = 180/pi*cph(t_{side})",
                    ]
                    vectors += [f"db_{side}", f"ph_{side}"]
                result = folder / f"loop_{code}_{load * 1e12:g}p_{mode}.txt"
                lines.append(f"wrdata {result} " + " ".join(vectors))
                cases.append((code, load, mode, result))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), cases


# MEASUREMENT
def phase_margin(rows):
    """Phase margin at the first fall of |T| through 0 dB, interpolated in log frequency."""
    if not rows or rows[0][1] <= 0:
        raise StabilityError("loop gain is below 0 dB at the lowest frequency")
    for previous, current in zip(rows, rows[1:]):
        if previous[1] > 0 >= current[1]:
            share = previous[1] / (previous[1] - current[1])
            frequency = math.exp(math.log(previous[0]) + share * (math.log(current[0]) - math.log(previous[0])))
            phase = previous[2] + share * (current[2] - previous[2])
            return 180 + phase, frequency
    raise StabilityError("loop gain has no unity-gain crossing")


def read_loop(path):
    """Rows of (frequency, dB, degrees) for each side from a wrdata file."""
    if not path.is_file():
        raise StabilityError(f"{path.name}: ngspice wrote no result")
    sides = {"p": [], "n": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        values = line.split()
        if not values:
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            numbers = []
        if len(numbers) != 8 or not all(map(math.isfinite, numbers)):
            raise StabilityError(f"{path.name}, line {number}: expected 8 finite numbers, read {line.strip()[:80]!r}")
        sides["p"].append((numbers[0], numbers[1], numbers[3]))
        sides["n"].append((numbers[0], numbers[5], numbers[7]))
    if not sides["p"]:
        raise StabilityError(f"{path.name}: no data")
    return sides



def main():
    folder, vdd, _ = environment()
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    analog, probes = held_netlist(folder, netlist.read_text(), probe=True)
    text, cases = deck(header, netlist, analog, vdd, folder, probes)
    run(folder, "stability", text)

    worst = None
    by_mode = {}
    for code, load, mode, path in cases:
        for side, rows in read_loop(path).items():
            margin, crossing = phase_margin(rows)
            print(f"side {side}, {mode}, {load * 1e12:g} pF, code {code}: {margin:.1f} deg at {crossing / 1e6:.0f} MHz")
            if worst is None or margin < worst[0]:
                worst = (margin, side, mode, load, code)
            by_mode[mode] = min(margin, by_mode.get(mode, margin))
    margin, side, mode, load, code = worst
    print(f"worst case: side {side}, {mode}, {load * 1e12:g} pF load, trim code {code}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"differential_margin_deg = {by_mode['differential']:.2f}")
    print(f"common_mode_margin_deg = {by_mode['common-mode']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, BenchError, OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
