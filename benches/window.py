#!/usr/bin/env python3
import os
from pathlib import Path

import numpy as np

from deck import (CODE_BITS, HELD_AT, HELD_STEP, PERIOD, ROOT, BenchError, environment, finish, held_controls,
                  held_netlist, instance_nets, join_continuations, kit_devices, macro_deck, run, simulated_core,
                  subcircuits)
from fesk.waveform import read_wrdata, sample_at
from fesk.window import Sweep, figures, read_table

SWING = 0.225  # each side at full scale
COMMON_MODE = 0.9
SETTLE_PERIODS = 15  # VCMI and B's hold common mode settle over some 100 ns
LEVEL_PERIODS = 4
VCMI_BUDGET = 0.030
MINIMUM = 0.050
CODES = (0, 32, 63)
BALANCED_CODE = 32
SWEEP_START = -0.25
SWEEP_STEP = 0.005
RAMP_STEP_TIME = 0.5e-6  # for each step of the sweep
SOURCES = ("I1", "I2", "MSH")
PARAMETERS = ("vds", "vdsat", "id")


# DEVICES BY CONNECTION
def diffusions(device):
    return {device.nets[0], device.nets[2]}


def follower_devices(devices):
    """I1, M1, I2, MSH and M2 of each side, found by connection in the core's kit devices.

    Side p is the follower whose M1 has its drain on x_p. Names change between the schematic
    and an extraction, the nets named in fesk_core's ports and B do not.
    """
    pmos = [device for device in devices if device.kind == "pfet"]
    nmos = [device for device in devices if device.kind == "nfet"]
    found = {}
    for side in ("p", "n"):
        x, b = f"x_{side}", f"b_{side}"
        roles = {"M1": [device for device in pmos if device.nets[1] == b and x in diffusions(device)]}
        outputs = {net for device in roles["M1"] for net in diffusions(device) - {x}}
        if len(outputs) != 1:
            raise BenchError(f"expected one PMOS from {b} to {x} with one output, found {len(roles['M1'])} "
                             f"with outputs {sorted(outputs)}")
        out = outputs.pop()
        roles["I1"] = [device for device in pmos if out in diffusions(device) and device not in roles["M1"]]
        roles["M2"] = [device for device in nmos if out in diffusions(device)]
        roles["I2"] = [device for device in nmos if x in diffusions(device) and device.nets[1] not in diffusions(device)]
        found[side] = {"out": out, "roles": roles}

    for side, follower in found.items():
        for role in ("I1", "M2", "I2"):
            if not follower["roles"][role]:
                raise BenchError(f"no {role} found on side {side}")
        gates = {device.nets[1] for device in follower["roles"]["I1"]}
        supplies = {net for device in follower["roles"]["I1"] for net in diffusions(device) - {follower["out"]}}
        outputs = {other["out"] for other in found.values()}
        follower["roles"]["MSH"] = []
        for device in pmos:
            if device.nets[1] not in gates or diffusions(device) & outputs:
                continue
            drain = diffusions(device) - supplies
            # MSH's drain, H, reaches X of its own side through the shift diode
            if any(drain & set(other.nets) and f"x_{side}" in other.nets for other in devices if other is not device):
                follower["roles"]["MSH"].append(device)
        if not follower["roles"]["MSH"]:
            raise BenchError(f"no MSH found on side {side}")
    return found


def trim_devices(netlist_text, followers):
    """The trim DAC's unit sources and cascodes: NMOS gated by a bias port, at avss or with a diffusion on X.

    A bias port is one of the DAC's ports that is neither X, a trim bit nor a supply. The
    switches have their gates on the bits, so they are not counted.
    """
    analog = join_continuations((ROOT / "spice" / "fesk_analog.spice").read_text())
    cells = subcircuits("\n".join(analog))
    cells.update(subcircuits(netlist_text))
    cells["fesk_core"] = simulated_core(netlist_text)
    start = next((index for index, line in enumerate(analog) if line.lower().split()[:2] == [".subckt", "fesk_analog"]),
                 None)
    if start is None:
        raise BenchError("spice/fesk_analog.spice has no fesk_analog")
    parent = analog[start:]
    _, core_nets = instance_nets(parent, "fesk_core", cells)
    instance, dac_nets = instance_nets(parent, "fesk_trimdac", cells)
    dac = kit_devices(cells["fesk_trimdac"], cells, f"xdut.{instance}", dac_nets, instance + "_")

    fixed = {"x_p", "x_n", "dump_p", "dump_n", "avdd", "avss"} | {f"t{bit}" for bit in range(6)}
    bias = {dac_nets[port] for port in dac_nets if port not in fixed}
    if not bias:
        raise BenchError("the trim DAC has no bias port")
    ground = dac_nets["avss"]
    outputs = {core_nets[f"x_{side}"] for side in followers}
    gated = [device for device in dac if device.kind == "nfet" and device.nets[1] in bias]
    units = [device for device in gated if ground in diffusions(device)]
    cascodes = [device for device in gated if diffusions(device) & outputs]
    if not units:
        raise BenchError(f"no trim DAC unit source on a bias port {sorted(bias)}")
    return units + cascodes


# NEEDED RANGE
def held_plates(folder):
    """B_p and B_n late in each hold with the input held at +full scale, then at -full scale."""
    switch = (SETTLE_PERIODS + LEVEL_PERIODS) * PERIOD + 0.5e-9
    stop = switch - 0.5e-9 + LEVEL_PERIODS * PERIOD
    high, low = COMMON_MODE + SWING, COMMON_MODE - SWING
    sources = f"""* INPUT: +FS, THEN -FS FROM A TRACK PHASE ON, 50 OHM A SIDE
vsp sp 0 pwl(0 {high} {switch:.4g} {high} {switch + 100e-12:.4g} {low})
vsn sn 0 pwl(0 {low} {switch:.4g} {low} {switch + 100e-12:.4g} {high})
rsp sp inp 50
rsn sn inn 50

* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* NORMAL TRACK AND HOLD AT CODE {BALANCED_CODE}
ibias ibias 0 10u
vpd pd 0 0
{held_controls(code=BALANCED_CODE)}"""
    control = f"""save v(xdut.xcore.b_p) v(xdut.xcore.b_n)
tran {HELD_STEP} {stop:.4g}
wrdata plates.txt v(xdut.xcore.b_p) v(xdut.xcore.b_n)"""
    run(folder, "plates", macro_deck("Fesk window: held B at both ends of full scale", sources, control))

    time, plates = read_wrdata(folder / "plates.txt", columns=4)
    periods = np.r_[SETTLE_PERIODS:SETTLE_PERIODS + LEVEL_PERIODS,
                    SETTLE_PERIODS + LEVEL_PERIODS:SETTLE_PERIODS + 2 * LEVEL_PERIODS]
    instants = periods * PERIOD + HELD_AT
    return np.concatenate([sample_at(time, wave, instants) for wave in plates])


# WINDOW SWEEPS
def ramp(vdd):
    """Steps of the sweep from its start to AVDD, and the ramp's end time and level."""
    steps = round((vdd - SWEEP_START) / SWEEP_STEP)
    return steps * RAMP_STEP_TIME, SWEEP_START + steps * SWEEP_STEP


def plate_drive(vdd):
    """B_p ramped from the sweep's start to AVDD, and B_n on B_p, inside the held core."""
    stop, level = ramp(vdd)
    return [f"vwindow b_p avss pwl(0 {SWEEP_START} {stop:.6g} {level:.6g})", "ewindow b_n avss b_p avss 1"]


def sweep_deck(analog, devices, vdd, dvdd):
    """B_p and B_n swept together in the held state, one sweep a trim code.

    The sweep is a slow transient ramp and not a DC sweep. In the HSPICE compatibility mode of
    the configuration, ngspice solves every DC point from scratch, about 35 Newton iterations
    each, where a time step starts from the last one. At 5 mV in 0.5 us the ramp matched a DC
    sweep to 0.1 mV in every voltage.
    """
    nodes = ["v(xdut.xcore.b_p)", "v(outp)", "v(outn)", "v(xdut.vcmi)"]
    vectors = nodes + [device.vector(parameter) for device in devices for parameter in PARAMETERS]
    sources = f"""* INPUTS AT THE COMMON MODE THROUGH 50 OHM
vsp sp 0 {COMMON_MODE}
vsn sn 0 {COMMON_MODE}
rsp sp inp 50
rsn sn inn 50

* HELD STATE: PARK HOLDS S1 AND S2 OFF AND S3 ON, B DRIVEN FROM INSIDE THE CORE
vclk clksrc 0 0
rclk clksrc clk 50
ibias ibias 0 10u
vpd pd 0 0
{held_controls(park=True, code=0)}"""
    steps = ["save " + " ".join(vectors), "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        steps += [f"alter v{bit} dc={dvdd if code >> index & 1 else 0}" for index, bit in enumerate(CODE_BITS)]
        steps += [f"tran {RAMP_STEP_TIME:.6g} {ramp(vdd)[0]:.6g}", f"wrdata window_{code}.txt " + " ".join(vectors)]
    deck = macro_deck("Fesk window: follower and trim DAC headroom over B in hold", sources, "\n".join(steps),
                      analog=analog)
    return deck, nodes


def read_sweeps(folder, followers, trim, nodes):
    names = nodes + [device.vector(parameter) for device in all_devices(followers, trim) for parameter in PARAMETERS]
    sweeps = {}
    for code in CODES:
        _, columns = read_table(folder / f"window_{code}.txt", names)
        b = columns["v(xdut.xcore.b_p)"]

        def margin(device):
            return np.abs(columns[device.vector("vds")]) - np.abs(columns[device.vector("vdsat")])

        follower, out = {}, {}
        for side, found in followers.items():
            follower[side] = {role: np.min([margin(device) for device in group], axis=0)
                              for role, group in found["roles"].items()}
            out[side] = columns[f"v({found['out']})"]
        dac = {device.path: (margin(device), np.abs(columns[device.vector("id")])) for device in trim}
        sweeps[code] = Sweep(b, follower, out, dac, float(np.median(columns["v(xdut.vcmi)"])))
    return sweeps


def all_devices(followers, trim):
    return [device for found in followers.values() for group in found["roles"].values() for device in group] + trim


def main():
    folder, vdd, dvdd = environment()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    core = simulated_core(netlist_text)
    followers = follower_devices(kit_devices(core, subcircuits(netlist_text), "xdut.xcore"))
    trim = trim_devices(netlist_text, followers)
    for side, found in followers.items():
        print(f"side {side}: " + ", ".join(f"{role} {' '.join(device.path for device in group)}"
                                            for role, group in found["roles"].items()))

    held = held_plates(folder)

    analog, _ = held_netlist(folder, netlist_text, plates=plate_drive(vdd))
    deck, nodes = sweep_deck(analog, all_devices(followers, trim), vdd, dvdd)
    run(folder, "window", deck)

    values, notes = figures(read_sweeps(folder, followers, trim, nodes), held, MINIMUM, VCMI_BUDGET, SOURCES,
                            BALANCED_CODE)
    for line in notes:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    finish(main)
