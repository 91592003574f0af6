"""Device stress in the sampler: the largest voltage across any two terminals of any of its devices."""

import itertools
import os
import sys

import numpy as np

from deck import PERIOD, ROOT, BenchError, environment, held_controls, logical_lines, read_subcircuits, run
from fesk import RecordError
from fesk.waveform import read_waveforms

SAMPLER_CELLS = ("fesk_bootstrap", "fesk_samplecap", "fesk_plate_switch")
TOP_INSTANCE = "xdut"
TOP_NODES = ("inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss").split()

EDGE = 100e-12
FULL_SCALE = 0.225  # each side, 0.9 Vpp differential
OVER_RANGE = 1.1 * FULL_SCALE
COMMON_MODE = 0.9
TONE = 61 / 128 * 100e6
TRACK_WINDOW = 0.5e-9
FORWARD_LIMIT = 0.2

# Power-down, then +FS, -FS, a full-scale tone, and a second power-down with +FS across it, both
# toggled at a track start. Then the input 10 % over full scale, stepping between its ends in hold
# so that each track starts against the opposite held level, with a third power-down entered and
# left mid-hold.
PD_FIRST_EXIT = 20e-9
PLUS_END = 80e-9
MINUS_END = 140e-9
TONE_END = 215e-9
PD_ENTRY = 220e-9
PD_SECOND_EXIT = 250e-9
OVER_STEPS = ((295.5e-9, -1), (305.5e-9, 1), (315.5e-9, -1), (330.5e-9, 1))  # p side, 1 ns ramps
PD_MID_HOLD_ENTRY = 327.5e-9
PD_MID_HOLD_EXIT = 337.5e-9
STOP = 345e-9

PD_EDGES = (PD_FIRST_EXIT, PD_ENTRY, PD_SECOND_EXIT, PD_MID_HOLD_ENTRY, PD_MID_HOLD_EXIT)
PD_EXITS = (PD_FIRST_EXIT, PD_SECOND_EXIT, PD_MID_HOLD_EXIT)

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "cap_mim": ("top", "bottom")}
TERMINAL_NAMES = {"d": "drain", "g": "gate", "s": "source", "b": "bulk", "top": "top plate", "bottom": "bottom plate"}


class StressError(RuntimeError):
    pass


# NETLIST READING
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
        devices.append({"name": f"{path}.{instance}", "kind": kind, "cell": cell, "model": target,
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
def input_points(sign):
    """PWL points of one input: DC levels, the tone, then the over-range steps."""
    points = [(0.0, COMMON_MODE + sign * FULL_SCALE), (PLUS_END, COMMON_MODE + sign * FULL_SCALE),
              (PLUS_END + 5e-9, COMMON_MODE - sign * FULL_SCALE), (MINUS_END, COMMON_MODE - sign * FULL_SCALE),
              (MINUS_END + 5e-9, COMMON_MODE)]
    for time in np.arange(MINUS_END + 5e-9, TONE_END, 0.25e-9)[1:]:
        envelope = min(1.0, (time - MINUS_END - 5e-9) / 5e-9)
        phase = 2 * np.pi * TONE * (time - MINUS_END - 5e-9)
        points.append((time, COMMON_MODE + sign * envelope * FULL_SCALE * np.sin(phase)))
    level = COMMON_MODE + sign * FULL_SCALE
    points.append((TONE_END + 2e-9, level))
    for time, end in OVER_STEPS:
        points.append((time, level))
        level = COMMON_MODE + sign * end * OVER_RANGE
        points.append((time + 1e-9, level))
    points.append((STOP, level))
    return points


def input_waveform(sign):
    return " ".join(f"{time:.5g} {value:.5f}" for time, value in input_points(sign))


def toggle_points(first, second, edges):
    """PWL points of a signal that starts at first and swaps level at each edge."""
    points = [(0.0, first)]
    now, other = first, second
    for time in edges:
        points += [(time, now), (time + EDGE, other)]
        now, other = other, now
    return " ".join(f"{time:.5g} {value:.4g}" for time, value in points)


def deck(header, netlist, nodes, data_path, dvdd):
    saved = " ".join(sorted(node for node in nodes if node != "0"))
    return f"""Fesk stress: sampler terminal voltages over full-scale inputs, track starts and power-down
.include {header}
.include {netlist}
.include {ROOT}/spice/fesk_analog.spice

* SUPPLIES
vavdd avdd 0 {{vdd}}
vavss avss 0 0

* BENCH BIAS, A 10 UA SINK GATED OFF IN POWER-DOWN
ibias ibias 0 pwl({toggle_points(0, 10e-6, PD_EDGES)})

* INPUTS THROUGH 50 OHM
vsp sp 0 pwl({input_waveform(+1)})
vsn sn 0 pwl({input_waveform(-1)})
rsp sp inp 50
rsn sn inn 50

* CLOCK AND CONTROLS
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vpd pd 0 pwl({toggle_points(dvdd, 0, PD_EDGES)})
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


def junction_rows(devices, time, waves):
    """Each watched junction as (kind, device, p side node, n side node, reverse bias over time)."""
    rows = []
    for device in devices:
        if device["kind"] == "cap_mim":
            continue
        _, _, ports = device["cell"]
        substrate_node = ports.get("avss", "0")
        substrate = voltage(waves, substrate_node, len(time))
        bulk_node = device["nodes"]["b"]
        bulk = voltage(waves, bulk_node, len(time))
        if device["kind"] == "pfet":
            rows.append(("n-well to substrate", device, substrate_node, bulk_node, bulk - substrate))
        elif bulk_node != ports.get("avss"):
            deep = voltage(waves, ports["avdd"], len(time))
            rows.append(("p-well to deep n-well", device, bulk_node, ports["avdd"], deep - bulk))
            rows.append(("deep n-well to substrate", device, substrate_node, ports["avdd"], deep - substrate))
        for terminal in ("d", "s"):
            node = device["nodes"][terminal]
            diffusion = voltage(waves, node, len(time))
            if device["kind"] == "nfet":
                rows.append((f"{TERMINAL_NAMES[terminal]} to bulk", device, bulk_node, node, diffusion - bulk))
            else:
                rows.append((f"{TERMINAL_NAMES[terminal]} to bulk", device, node, bulk_node, bulk - diffusion))
    return rows


def junctions(devices, time, waves):
    """Reverse bias of the well junctions, smallest first; negative means forward."""
    summary = {}
    forward = []
    for kind, device, _, _, reverse in junction_rows(devices, time, waves):
        index = int(np.argmin(reverse))
        least = (float(reverse[index]), device["name"], float(time[index]))
        if kind not in summary or least[0] < summary[kind][0]:
            summary[kind] = least
        if least[0] < -FORWARD_LIMIT:
            forward.append((kind,) + least)
    forward.sort(key=lambda row: row[1])
    return summary, forward


def forward_bias(devices, time, waves):
    """The most forward-biased junction: (volts forward, kind, device, p side, n side, time)."""
    worst = None
    for kind, device, anode, cathode, reverse in junction_rows(devices, time, waves):
        index = int(np.argmin(reverse))
        if worst is None or -reverse[index] > worst[0]:
            worst = (float(-reverse[index]), kind, device, anode, cathode, float(time[index]))
    if worst is None:
        raise StressError("no junction to watch")
    return worst


def control_node(cell, devices):
    """The ctl node of a bootstrap cell, under its hierarchical or its flat extracted name."""
    _, path, _ = cell
    nodes = {node for device in devices if device["cell"] is cell for node in device["nodes"].values()}
    found = [node for node in (f"{path}.ctl", f"{path}_ctl") if node in nodes]
    if not found:
        raise StressError(f"{path}: no ctl node on its devices")
    return found[0]


def ctl_lift(devices, cells, time, waves):
    """Largest excursion of each bootstrap's ctl above its avdd, largest first: (volts, cell path, time)."""
    rows = []
    for cell in cells:
        name, path, ports = cell
        if name != "fesk_bootstrap":
            continue
        lift = voltage(waves, control_node(cell, devices), len(time)) - voltage(waves, ports["avdd"], len(time))
        index = int(np.argmax(lift))
        rows.append((float(lift[index]), path, float(time[index])))
    if len(rows) != 2:
        raise StressError(f"expected two bootstraps, found {len(rows)}")
    return sorted(rows, reverse=True)


def rising_edges(time, wave, threshold):
    above = wave > threshold
    indices = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return time[indices]


def track_start_stress(devices, time, waves, vdd, exits=PD_EXITS):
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
                      for exit_time in exits]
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
    lifts = ctl_lift(devices, cells, time, waves)
    forward, kind, device, anode, cathode, forward_at = forward_bias(devices, time, waves)
    print(f"max_terminal_v = {value:.4f}")
    print(f"above_avdd_mv = {(value - vdd) * 1e3:.1f}")
    print(f"ctl_lift_mv = {lifts[0][0] * 1e3:.1f}")
    print(f"forward_bias_v = {forward:.4f}")

    print(f"worst device {name}, {TERMINAL_NAMES[first]} to {TERMINAL_NAMES[second]}, {value:.3f} V at {at * 1e9:.2f} ns")
    print(f"{len(devices)} devices measured; next worst pairs of nodes:")
    by_name = {device["name"]: device for device in devices}
    seen = set()
    for value, name, first, second, at in ranking:
        pair = frozenset((by_name[name]["nodes"][first], by_name[name]["nodes"][second]))
        if pair in seen:
            continue
        seen.add(pair)
        if len(seen) > 1:
            print(f"  {name} {TERMINAL_NAMES[first]} to {TERMINAL_NAMES[second]} ({' and '.join(sorted(pair))}) "
                  f"{value:.3f} V at {at * 1e9:.2f} ns")
        if len(seen) == 6:
            break

    for lift, path, lift_at in lifts:
        print(f"ctl of {path} above avdd: {lift * 1e3:.1f} mV at {lift_at * 1e9:.2f} ns")
    print(f"most forward junction: {kind} of {device['name']} ({device.get('model', device['kind'])} in "
          f"{device['cell'][1]}), p side {anode}, n side {cathode}, {forward:.4f} V forward at {forward_at * 1e9:.2f} ns")

    print("junction reverse bias, least over the run:")
    summary, forward_rows = junctions(devices, time, waves)
    for kind, (reverse, name, at) in sorted(summary.items()):
        flag = "  FORWARD BIASED" if reverse < -FORWARD_LIMIT else ""
        print(f"  {kind}: {reverse:.3f} V at {name}, {at * 1e9:.2f} ns{flag}")
    if forward_rows:
        print(f"junctions forward biased by more than {FORWARD_LIMIT} V:")
    for kind, reverse, name, at in forward_rows:
        print(f"  {name} {kind}: {reverse:.3f} V at {at * 1e9:.2f} ns")

    print(f"gate to A of S1, peak in the first {TRACK_WINDOW * 1e9:.1f} ns of a track:")
    for name, (peak, start), exits, count in track_start_stress(devices, time, waves, vdd):
        after = ", ".join(f"{peak_after:.3f} V" for peak_after, _ in exits)
        print(f"  {name}: {peak:.3f} V over {count} track starts (track at {start * 1e9:.1f} ns); after pd exit {after}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, BenchError, RecordError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
