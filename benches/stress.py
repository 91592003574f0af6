"""Device stress in the sampler: the largest voltage across any two terminals of any of its devices."""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from deck import ROOT, BenchError, environment, held_controls, run

SAMPLER_CELLS = ("fesk_bootstrap", "fesk_samplecap", "fesk_plate_switch")
TOP_INSTANCE = "xdut"
TOP_NODES = ("inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss").split()

PERIOD = 10e-9
EDGE = 100e-12
FULL_SCALE = 0.225  # each side, 0.9 Vpp differential
COMMON_MODE = 0.9
TONE = 61 / 128 * 100e6
TRACK_WINDOW = 0.5e-9
FORWARD_LIMIT = 0.2

# Power-down, then +FS, -FS, a full-scale tone, and a second power-down with +FS across it.
PD_FIRST_EXIT = 20e-9
PLUS_END = 80e-9
MINUS_END = 140e-9
TONE_END = 215e-9
PD_ENTRY = 220e-9
PD_SECOND_EXIT = 250e-9
STOP = 290e-9

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "cap_mim": ("top", "bottom")}
TERMINAL_NAMES = {"d": "drain", "g": "gate", "s": "source", "b": "bulk", "top": "top plate", "bottom": "bottom plate"}


class StressError(RuntimeError):
    pass


# NETLIST READING
def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and includes expanded."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise StressError(f"{path}: no such netlist")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    for line in joined:
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            target = Path(match[1].replace("$ROOT", str(ROOT)))
            if not target.is_absolute():
                target = path.parent / target
            lines += logical_lines(target, seen)
        else:
            lines.append(line)
    return lines


def read_subcircuits(lines):
    """Each subcircuit's ports and instances, names lowered as ngspice does."""
    subcircuits = {}
    current = None
    for line in lines:
        line = re.sub(r"'[^']*'|\{[^}]*\}", "expr", line.lower())
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = {"ports": ports, "instances": []}
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return subcircuits


def device_kind(model):
    for kind in ("nfet", "pfet", "cap_mim"):
        if model.startswith("sky130_fd_pr__" + kind):
            return kind
    return None


def flat_core_cells(definition):
    """Sampler devices of a flat extracted fesk_core, sorted into the cells they were drawn from.

    Nets keep the schematic's names, so a device on one of a bootstrap's inner nets (xs1p_gate)
    or with its channel between an input and its plate belongs to that switch, and a device on
    a follower net (the outputs, x_p, x_n, or xfp_ and xfn_ nets) is not in the sampler.
    """
    followers = {"outp", "outn", "x_p", "x_n"}
    sides = {"xs1p": ("inp", "a_p"), "xs1n": ("inn", "a_n")}
    sorted_devices = {"core": [], "xs1p": [], "xs1n": []}
    for instance, nodes, target in definition["instances"]:
        kind = device_kind(target)
        if kind is None:
            continue
        if any(node in followers or "xfp_" in node or "xfn_" in node for node in nodes):
            continue
        owner = "core"
        for side, (source, plate) in sides.items():
            if any(side + "_" in node for node in nodes) or \
                    (kind == "nfet" and {nodes[0], nodes[2]} == {source, plate}):
                owner = side
        sorted_devices[owner].append((instance, nodes, target, kind))
    return sorted_devices


def sampler_devices(subcircuits, top_nodes=TOP_NODES):
    """Every kit device inside the sampler cells, with each terminal's hierarchical node.

    fesk_core is either the schematic, with the sampler cells as instances, or a flat extracted
    netlist, whose devices are sorted into the same cells by their nets.
    """
    if "fesk_analog" not in subcircuits:
        raise StressError("fesk_analog is not defined")
    core = subcircuits.get("fesk_core")
    flat = core is not None and not any(target in SAMPLER_CELLS for _, _, target in core["instances"])
    for cell in SAMPLER_CELLS if not flat else ():
        if cell not in subcircuits:
            raise StressError(f"{cell} is not in the netlist")
    devices = []
    cells = []

    def add(instance, hierarchical, target, cell, path):
        kind = device_kind(target)
        if len(hierarchical) != len(TERMINALS[kind]):
            raise StressError(f"{path}.{instance}: {len(hierarchical)} terminals for a {kind}")
        devices.append({"name": f"{path}.{instance}", "kind": kind, "cell": cell,
                        "nodes": dict(zip(TERMINALS[kind], hierarchical))})

    def walk(name, path, mapping, cell):
        definition = subcircuits[name]
        if len(definition["ports"]) != len(mapping):
            raise StressError(f"{path}: {len(mapping)} nodes for the {len(definition['ports'])} ports of {name}")
        local = dict(zip(definition["ports"], mapping))

        def node(word):
            if word in ("0", "gnd"):
                return "0"
            return local.get(word, f"{path}.{word}")

        if flat and name == "fesk_core":
            groups = flat_core_cells(definition)
            for side, (source, plate) in (("xs1p", ("inp", "a_p")), ("xs1n", ("inn", "a_n"))):
                ports = {"in": node(source), "out": node(plate), "phi1": node("phi1"), "phi1b": node("phi1b"),
                         "avdd": node("avdd"), "avss": node("avss")}
                side_cell = ("fesk_bootstrap", f"{path}.{side}", ports)
                cells.append(side_cell)
                for instance, nodes, target, _ in groups[side]:
                    add(instance, [node(word) for word in nodes], target, side_cell, path)
            core_cell = ("fesk_core", path, local)
            cells.append(core_cell)
            for instance, nodes, target, _ in groups["core"]:
                add(instance, [node(word) for word in nodes], target, core_cell, path)
            return

        if name in SAMPLER_CELLS and cell is None:
            cell = (name, path, local)
            cells.append(cell)
        for instance, nodes, target in definition["instances"]:
            hierarchical = [node(word) for word in nodes]
            if target in subcircuits and not target.startswith("sky130_fd_pr__"):
                walk(target, f"{path}.{instance}", hierarchical, cell)
            elif cell is not None and device_kind(target):
                add(instance, hierarchical, target, cell, path)

    walk("fesk_analog", TOP_INSTANCE, list(top_nodes), None)
    found = {cell[0] for cell in cells}
    for name in SAMPLER_CELLS if not flat else ("fesk_bootstrap", "fesk_core"):
        if name not in found:
            raise StressError(f"no instance of {name} under fesk_analog")
    if not devices:
        raise StressError("no devices found in the sampler cells")
    for cell in cells:
        if cell[0] == "fesk_bootstrap" and not any(device["cell"] is cell for device in devices):
            raise StressError(f"{cell[1]}: no devices found")
    return devices, cells


# STIMULUS
def input_waveform(sign):
    """PWL points of one input: DC levels, then the tone, each joined by a 5 ns ramp."""
    points = [(0.0, COMMON_MODE + sign * FULL_SCALE), (PLUS_END, COMMON_MODE + sign * FULL_SCALE),
              (PLUS_END + 5e-9, COMMON_MODE - sign * FULL_SCALE), (MINUS_END, COMMON_MODE - sign * FULL_SCALE),
              (MINUS_END + 5e-9, COMMON_MODE)]
    for time in np.arange(MINUS_END + 5e-9, TONE_END, 0.25e-9)[1:]:
        envelope = min(1.0, (time - MINUS_END - 5e-9) / 5e-9)
        phase = 2 * np.pi * TONE * (time - MINUS_END - 5e-9)
        points.append((time, COMMON_MODE + sign * envelope * FULL_SCALE * np.sin(phase)))
    points += [(TONE_END + 2e-9, COMMON_MODE + sign * FULL_SCALE), (STOP, COMMON_MODE + sign * FULL_SCALE)]
    return " ".join(f"{time:.5g} {value:.5f}" for time, value in points)


def toggle_points(first, second, edges):
    """PWL points of a signal that starts at first and swaps level at each edge."""
    points = [(0.0, first)]
    now, other = first, second
    for time in edges:
        points += [(time, now), (time + EDGE, other)]
        now, other = other, now
    return " ".join(f"{time:.5g} {value:.4g}" for time, value in points)


def deck(header, netlist, nodes, data_path, dvdd):
    pd_edges = [PD_FIRST_EXIT, PD_ENTRY, PD_SECOND_EXIT]
    saved = " ".join(sorted(node for node in nodes if node != "0"))
    return f"""Fesk stress: sampler terminal voltages over full-scale inputs, track starts and power-down
.include {header}
.include {netlist}
.include {ROOT}/spice/fesk_analog.spice

* SUPPLIES
vavdd avdd 0 {{vdd}}
vavss avss 0 0

* BENCH BIAS, A 10 UA SINK GATED OFF IN POWER-DOWN
ibias ibias 0 pwl({toggle_points(0, 10e-6, pd_edges)})

* INPUTS THROUGH 50 OHM
vsp sp 0 pwl({input_waveform(+1)})
vsn sn 0 pwl({input_waveform(-1)})
rsp sp inp 50
rsn sn inn 50

* CLOCK AND CONTROLS
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vpd pd 0 pwl({toggle_points(dvdd, 0, pd_edges)})
{held_controls()}

xdut {" ".join(TOP_NODES)} fesk_analog
cloadp outp 0 1p
cloadn outn 0 1p

.options interp
.tran 20p {STOP:.4g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata {data_path} {saved}
.endc
.end
"""


# MEASUREMENT
def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: ngspice wrote no waveforms")
    with path.open() as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StressError(f"{path}: cannot read the waveforms: {error}") from None
    if table.shape[0] < 100 or table.shape[1] != len(names):
        raise StressError(f"{path}: {table.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a waveform value is not finite")
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        name = name.lower()
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        waves[name] = table[:, index]
    return table[:, 0], waves


def voltage(waves, node, length):
    if node == "0":
        return np.zeros(length)
    if node not in waves:
        raise StressError(f"node {node} was not saved")
    return waves[node]


def worst_pairs(devices, time, waves):
    """Each device's largest terminal-pair voltage, largest first."""
    results = []
    for device in devices:
        best = None
        for first, second in itertools.combinations(device["nodes"], 2):
            difference = np.abs(voltage(waves, device["nodes"][first], len(time))
                                - voltage(waves, device["nodes"][second], len(time)))
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), first, second, float(time[index]))
        results.append((best[0], device["name"], best[1], best[2], best[3]))
    results.sort(reverse=True)
    return results


def junctions(devices, time, waves):
    """Reverse bias of the well junctions, smallest first; negative means forward."""
    rows = []
    for device in devices:
        if device["kind"] == "cap_mim":
            continue
        _, _, ports = device["cell"]
        substrate = voltage(waves, ports.get("avss", "0"), len(time))
        bulk = voltage(waves, device["nodes"]["b"], len(time))
        if device["kind"] == "pfet":
            rows.append(("n-well to substrate", device["name"], bulk - substrate))
        elif device["nodes"]["b"] != ports.get("avss"):
            deep = voltage(waves, ports["avdd"], len(time))
            rows.append(("p-well to deep n-well", device["name"], deep - bulk))
            rows.append(("deep n-well to substrate", device["name"], deep - substrate))
        for terminal in ("d", "s"):
            diffusion = voltage(waves, device["nodes"][terminal], len(time))
            reverse = diffusion - bulk if device["kind"] == "nfet" else bulk - diffusion
            rows.append((f"{TERMINAL_NAMES[terminal]} to bulk", device["name"], reverse))
    summary = {}
    forward = []
    for kind, name, reverse in rows:
        index = int(np.argmin(reverse))
        least = (float(reverse[index]), name, float(time[index]))
        if kind not in summary or least[0] < summary[kind][0]:
            summary[kind] = least
        if least[0] < -FORWARD_LIMIT:
            forward.append((kind,) + least)
    forward.sort(key=lambda row: row[1])
    return summary, forward


def rising_edges(time, wave, threshold):
    above = wave > threshold
    indices = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return time[indices]


def track_start_stress(devices, time, waves, vdd):
    """Peak gate-to-A voltage of each S1 in the first 0.5 ns of every track, and of the tracks after pd exit."""
    rows = []
    for device in devices:
        name, path, ports = device["cell"]
        if name != "fesk_bootstrap" or device["kind"] != "nfet":
            continue
        nodes = device["nodes"]
        if {nodes["d"], nodes["s"]} != {ports["in"], ports["out"]}:
            continue
        gate = voltage(waves, nodes["g"], len(time))
        plate = voltage(waves, ports["out"], len(time))
        starts = rising_edges(time, voltage(waves, ports["phi1"], len(time)), vdd / 2)
        if len(starts) < 10:
            raise StressError(f"{path}: only {len(starts)} track starts seen")
        peaks = []
        for start in starts:
            window = (time >= start) & (time <= start + TRACK_WINDOW)
            peaks.append((float(np.max(gate[window] - plate[window])), float(start)))
        after_exit = [max((peak for peak in peaks if exit_time < peak[1] < exit_time + PERIOD * 1.5), default=None)
                      for exit_time in (PD_FIRST_EXIT, PD_SECOND_EXIT)]
        if None in after_exit:
            raise StressError(f"{path}: no track start follows a power-down exit")
        rows.append((device["name"], max(peaks), after_exit, len(starts)))
    if len(rows) != 2:
        raise StressError(f"expected two sampling switches, found {len(rows)}")
    return rows


def main():
    folder, vdd, dvdd = environment()
    folder = folder.resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    lines = logical_lines(netlist) + logical_lines(ROOT / "spice" / "fesk_analog.spice")
    devices, cells = sampler_devices(read_subcircuits(lines))
    nodes = {node for device in devices for node in device["nodes"].values()}
    nodes |= {cell[2][port] for cell in cells for port in ("phi1", "avdd", "avss", "in", "out") if port in cell[2]}
    nodes.add("pd")

    data = folder / "stress.dat"
    if data.exists():
        data.unlink()
    # ngspice drops model check files into its working folder, and run() starts it in the bench's own.
    run(folder, "stress", deck(header, netlist, nodes, data, dvdd))

    time, waves = read_waveforms(data)
    ranking = worst_pairs(devices, time, waves)
    value, name, first, second, at = ranking[0]
    print(f"max_terminal_v = {value:.4f}")
    print(f"worst device {name}, {TERMINAL_NAMES[first]} to {TERMINAL_NAMES[second]}, {value:.3f} V at {at * 1e9:.2f} ns")
    print(f"{len(devices)} devices measured; next worst:")
    for value, name, first, second, at in ranking[1:6]:
        print(f"  {name} {TERMINAL_NAMES[first]} to {TERMINAL_NAMES[second]} {value:.3f} V at {at * 1e9:.2f} ns")

    print("junction reverse bias, least over the run:")
    summary, forward = junctions(devices, time, waves)
    for kind, (reverse, name, at) in sorted(summary.items()):
        flag = "  FORWARD BIASED" if reverse < -FORWARD_LIMIT else ""
        print(f"  {kind}: {reverse:.3f} V at {name}, {at * 1e9:.2f} ns{flag}")
    if forward:
        print(f"junctions forward biased by more than {FORWARD_LIMIT} V:")
    for kind, reverse, name, at in forward:
        print(f"  {name} {kind}: {reverse:.3f} V at {at * 1e9:.2f} ns")

    print(f"gate to A of S1, peak in the first {TRACK_WINDOW * 1e9:.1f} ns of a track:")
    for name, (peak, start), exits, count in track_start_stress(devices, time, waves, vdd):
        print(f"  {name}: {peak:.3f} V over {count} track starts (track at {start * 1e9:.1f} ns); "
              f"after pd exit {exits[0][0]:.3f} V and {exits[1][0]:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (StressError, BenchError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
