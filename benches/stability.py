"""Phase margin of each follower's local loop, measured in the held state of the whole macro."""

import math
import os
import re
import sys
from pathlib import Path

from deck import ROOT, BenchError, environment, run

CODES = (0, 63)
LOADS = (0.2e-12, 1e-12)
MODES = ("differential", "common-mode")
SIDES = {"p": "xfp", "n": "xfn"}
BIT_NAMES = ["t0", "t1", "t2", "t3", "t4", "t5"]
PROBE_GATE = "g_probe"
HELD_CORE = "fesk_core_held"
DC_PATH_HENRY = 1e6  # open above a few kHz, a short for the operating point


class StabilityError(RuntimeError):
    pass


# NETLIST HANDLING
def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_lines(text, name):
    """One subcircuit of a netlist as joined lines, or None where it is not defined."""
    lines = join_continuations(text)
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) >= 2 and words[0] in (".subckt", "**.subckt") and words[1] == name:
            start = index
        elif start is not None and words and words[0] in (".ends", "**.ends"):
            return lines[start:index + 1]
    return None


def follower_subckt(netlist_text):
    """The fesk_ssf subcircuit from the simulated netlist, as joined lines."""
    lines = subckt_lines(netlist_text, "fesk_ssf")
    if lines is None:
        raise StabilityError("fesk_ssf is not in the netlist")
    return lines


def simulated_core(netlist_text):
    """fesk_core as simulated: the drawn cell from the bench's netlist, else the project's SPICE level."""
    lines = subckt_lines(netlist_text, "fesk_core")
    if lines is None:
        lines = subckt_lines((ROOT / "spice" / "fesk_core.spice").read_text(), "fesk_core")
    if lines is None:
        raise StabilityError("fesk_core is neither in the netlist nor in spice/fesk_core.spice")
    return lines


def open_sink(lines, output, probe_node):
    """Lines with the gate of the one NMOS whose diffusion is on output moved to probe_node.

    That NMOS is M2, found by connection and not by name, so the same search serves the
    follower's schematic and a flat extracted core, where fingers and names change.
    """
    found = []
    changed = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and "nfet" in words[5].lower() \
                and output in (words[1].lower(), words[3].lower()):
            found.append(words[2].lower())
            words[2] = probe_node
            line = " ".join(words)
        changed.append(line)
    if len(found) != 1:
        raise StabilityError(f"expected one NMOS with its diffusion on {output}, found {len(found)}")
    return changed, found[0]


def probe_copy(subckt_lines):
    """A copy of fesk_ssf with the loop opened at M2's gate by a voltage and a current probe."""
    header = subckt_lines[0].split()
    ports = header[2:]
    if "out" not in [port.lower() for port in ports]:
        raise StabilityError("fesk_ssf has no port named out")
    body, gate = open_sink(subckt_lines[1:-1], "out", PROBE_GATE)
    return [".subckt fesk_ssf_probe " + " ".join(ports)] + body + [
        f"vprobe {gate} {PROBE_GATE} dc 0 ac 0",
        f"iprobe 0 {PROBE_GATE} dc 0 ac 0",
        ".ends fesk_ssf_probe",
    ], gate


def held_core(core_lines, netlist_text, probe=True):
    """fesk_core_held: the core with DC-only paths for the floating B and A nodes, both loops probed.

    Returns the subcircuit text and, for each side, the probe sources and nodes as seen from the
    deck. The schematic core holds two fesk_ssf instances, which get a probed copy of fesk_ssf; a
    flat extracted core is probed in place.
    """
    body = core_lines[1:-1]
    ports = core_lines[0].split()[2:]
    extra = [f"lheld_bp b_p vcmi {DC_PATH_HENRY}", f"lheld_bn b_n vcmi {DC_PATH_HENRY}",
             f"lheld_ap a_p inp {DC_PATH_HENRY}", f"lheld_an a_n inn {DC_PATH_HENRY}"]
    def is_follower(line):
        words = line.split()
        return bool(words) and words[0][0].lower() == "x" and words[-1].lower() == "fesk_ssf"

    followers = [line.split()[0].lower() for line in body if is_follower(line)]
    probes = {}
    appended = []
    if followers:
        if sorted(followers) != sorted(SIDES.values()):
            raise StabilityError(f"expected the followers xfp and xfn in fesk_core, found {len(followers)}")
        if probe:
            body = [line + "_probe" if is_follower(line) else line for line in body]
            probe_lines, gate = probe_copy(follower_subckt(netlist_text))
            appended = probe_lines
            for side, instance in SIDES.items():
                path = f"xdut.xcore.{instance}"
                probes[side] = {"voltage": f"v.{path}.vprobe", "current": f"i.{path}.iprobe",
                                "gate": f"{path}.{gate}", "probe": f"{path}.{PROBE_GATE}"}
    elif probe:
        for side, output in (("p", "outn"), ("n", "outp")):
            node = f"{PROBE_GATE}_{side}"
            body, gate = open_sink(body, output, node)
            extra += [f"vprobe_{side} {gate} {node} dc 0 ac 0", f"iprobe_{side} 0 {node} dc 0 ac 0"]
            probes[side] = {"voltage": f"v.xdut.xcore.vprobe_{side}", "current": f"i.xdut.xcore.iprobe_{side}",
                            "gate": f"xdut.xcore.{gate}", "probe": f"xdut.xcore.{node}"}
    lines = [f".subckt {HELD_CORE} " + " ".join(ports)] + body + extra + [f".ends {HELD_CORE}"] + appended
    return "\n".join(lines) + "\n", probes


def analog_copy(text, netlist_text):
    """fesk_analog with the held core in place of fesk_core, less any instance whose cell the bench was not given.

    Such an instance is named in the output. The comparator is the likely one, and its input
    gates add only some tens of femtofarads to outputs that are swept from 0.2 to 1 pF.
    """
    defined = set(re.findall(r"^\s*\**\.subckt\s+(\S+)", netlist_text, re.I | re.M))
    defined |= set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)) | {"fesk_core"}
    out = []
    for line in join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".include" and "fesk_core" in words[-1]:
            continue
        if words and words[0][0].lower() == "x" and words[-1].lower() not in {name.lower() for name in defined}:
            print(f"left out: {words[0]} ({words[-1]} is not among the bench's cells)")
            continue
        if words and words[0][0].lower() == "x" and words[-1].lower() == "fesk_core":
            line = " ".join(words[:-1] + [HELD_CORE])
        out.append(line)
    return f".include {HELD_CORE}.spice\n" + "\n".join(out) + "\n"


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

    netlist_text = netlist.read_text()
    core, probes = held_core(simulated_core(netlist_text), netlist_text)
    (folder / f"{HELD_CORE}.spice").write_text(core)
    (folder / "fesk_analog.spice").write_text(
        analog_copy((ROOT / "spice" / "fesk_analog.spice").read_text(), netlist_text))

    text, cases = deck(header, netlist, folder / "fesk_analog.spice", vdd, folder, probes)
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
