#!/usr/bin/env python3
"""Noise bench: differential output noise in hold, an estimate from .noise plus the sampled kT/C.

ngspice has no periodic noise analysis, so the held state is taken as a static circuit: park
holds S1 and S2 open and S3 closed, the floating A and B nodes get DC-only paths, and the
sampled kT/C of both sampling capacitors is added to the integrated output noise through the
held gain.
"""

import math
import os
import re
from pathlib import Path

from deck import (BenchError, environment, finish, follower_subckt, held_controls, held_netlist, kit_devices, run,
                  simulated_core, subcircuits)

BOLTZMANN = 1.380649e-23
BAND = "dec 20 10k 20g"
FOLLOWER_NETS = ("outp", "outn", "x_p", "x_n")
GAIN_FREQUENCY = 1e6  # B is a bare capacitance here: its DC path is open, the follower's poles far above
# Differential test current into B_p and out of B_n, for the held gain
INJECTION = ["iheld_gain_p avss b_p dc 0 ac 1", "iheld_gain_n b_n avss dc 0 ac 1"]


def resistor_noise_name(words, path):
    """The noise vector of a kit poly resistor; the fixed-width models wrap the generic one."""
    model = [word for word in words[1:] if "=" not in word][-1].lower()
    inner = ".x0" if model.endswith(("_0p35", "_0p69", "_1p41", "_2p85", "_5p73")) else ""
    return f"onoise_total_r.{path}.{words[0].lower()}{inner}.rbody"


def follower_resistors(core_lines, netlist_text):
    """Noise vectors of the followers' poly resistors, in the schematic core or a flat extracted one."""
    def is_resistor(words):
        return words and words[0][0].lower() == "x" and any("__res_" in word.lower() for word in words)

    names = []
    instances = [line.split() for line in core_lines[1:-1]]
    followers = [words[0].lower() for words in instances if words and words[-1].lower() == "fesk_ssf"]
    if followers:
        for words in (line.split() for line in follower_subckt(netlist_text)[1:-1]):
            if is_resistor(words):
                names += [resistor_noise_name(words, f"xdut.xcore.{follower}") for follower in followers]
    else:
        for words in instances:
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1] if words else []
            if is_resistor(words) and any(node in FOLLOWER_NETS or "xfp_" in node or "xfn_" in node
                                          for node in nodes):
                names.append(resistor_noise_name(words, "xdut.xcore"))
    if not names:
        raise BenchError("no poly resistor found in the followers")
    return names


def sampling_capacitors(core_lines, netlist_text):
    """Vectors of the capacitance between A and B of each side: the MIM devices and any extracted wiring.

    The MIM devices are found in the schematic core or a flat extracted one, and the simulator
    reports their capacitance at the corner. Wiring between the same two nets adds to Cs.
    """
    devices = kit_devices(core_lines, subcircuits(netlist_text), "xdut.xcore")
    found = {}
    for side in ("p", "n"):
        plates = {f"a_{side}", f"b_{side}"}
        mim = [device.vector("capacitance") for device in devices
               if device.kind == "cap_mim" and set(device.nets) == plates]
        if not mim:
            raise BenchError(f"no MIM capacitor between a_{side} and b_{side} in fesk_core")
        wiring = []
        for line in core_lines[1:-1]:
            words = line.lower().split()
            if len(words) >= 4 and words[0][0] == "c" and set(words[1:3]) == plates:
                wiring.append(f"@c.xdut.xcore.{words[0]}[capacitance]")
        found[side] = {"mim": mim, "wiring": wiring}
    return found


def sampled_noise(values, temperature):
    """The sampled kT/C at the output, with the held gain and the capacitances it comes from.

    When S2 opens, each B keeps a noise charge of kT C_B, where C_B is everything on B with
    A held. Through Cs that is sqrt(kT C_B) / Cs at the input, and the held gain, alpha = Cs / C_B
    times the follower's gain, takes it to the output. values holds the AC run's differential
    B for the test current (real and imaginary part), the follower's gain from B_p - B_n to
    outp - outn, and Cs of each side.
    """
    real, imaginary = values["plates_re"], values["plates_im"]
    if not imaginary < 0 or abs(real) > 0.1 * abs(imaginary):
        raise BenchError(f"B is not a capacitance at {GAIN_FREQUENCY / 1e6:g} MHz: "
                         f"{real:.4g} {imaginary:+.4g}j ohm for the test current")
    capacitors = [values["cs_p"], values["cs_n"]]
    if not all(value > 0 for value in capacitors):
        raise BenchError(f"sampling capacitances of {capacitors} F are not all positive")
    inverse_b = 2 * math.pi * GAIN_FREQUENCY * -imaginary  # 1/C_Bp + 1/C_Bn
    inverse_s = sum(1 / value for value in capacitors)
    alpha = inverse_b / inverse_s
    if not 0 < alpha <= 1:
        raise BenchError(f"alpha of {alpha:.4g} is no capacitive divider")
    gain = alpha * values["follower_gain"]
    output = gain * math.sqrt(BOLTZMANN * temperature * inverse_b) / alpha
    return {"alpha": alpha, "held_gain": gain, "b_capacitance": 2 / inverse_b, "output": output}


def main():
    folder, _, _ = environment()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    netlist_text = netlist.read_text()
    core_lines = simulated_core(netlist_text)
    resistors = follower_resistors(core_lines, netlist_text)
    capacitors = sampling_capacitors(core_lines, netlist_text)
    analog, _ = held_netlist(folder, netlist_text, inside=INJECTION)
    sums = {f"{part}_{side}": " + ".join(vectors[part]) or "0"
            for side, vectors in capacitors.items() for part in ("mim", "wiring")}

    deck = f"""Fesk noise: held-state .noise of the whole macro
.include {os.environ["SIGNOFF_HEADER"]}
.include {netlist}
.include {analog}

* SUPPLIES AND BIAS
vavdd avdd 0 {{vdd}}
vavss avss 0 0
ibias ibias 0 10u

* INPUTS AT THE COMMON MODE THROUGH 50 OHM
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9
rsp sp inp 50
rsn sn inn 50

* HELD STATE: PARK HOLDS S1 AND S2 OFF AND S3 ON, CODE 32
vclk clksrc 0 0
rclk clksrc clk 50
vpd pd 0 0
{held_controls(park=True)}

xdut inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss
+ fesk_analog
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set noisedetail
* ngspice runs .noise only with its own sparse solver, and the configuration selects KLU
option sparse

* HELD GAIN
ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}
let plates = v(xdut.xcore.b_p) - v(xdut.xcore.b_n)
let plates_re = real(plates)
let plates_im = imag(plates)
let follower_gain = mag(v(outp) - v(outn)) / mag(plates)
let mim_p = {sums["mim_p"]}
let mim_n = {sums["mim_n"]}
let wiring_p = {sums["wiring_p"]}
let wiring_n = {sums["wiring_n"]}
print plates_re plates_im follower_gain mim_p mim_n wiring_p wiring_n
alter i.xdut.xcore.iheld_gain_p acmag=0
alter i.xdut.xcore.iheld_gain_n acmag=0

* OUTPUT NOISE
noise v(outp,outn) vsp {BAND} 1
setplot noise2
print onoise_total {" ".join(resistors)}
.endc
.end
"""
    log = run(folder, "noise", deck)

    def total(name):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"the noise log holds {len(found)} values of {name}")
        return float(found[0])

    held = total("onoise_total")
    poly = math.sqrt(sum(total(name) ** 2 for name in resistors))
    if not poly > 0:
        raise BenchError("the followers' poly resistors show no noise, so the estimate is withheld")
    values = {name: total(name) for name in ("plates_re", "plates_im", "follower_gain")}
    for side in ("p", "n"):
        values[f"cs_{side}"] = total(f"mim_{side}") + total(f"wiring_{side}")
    sampled = sampled_noise(values, temperature)

    print("estimate, not a periodic noise analysis: held-state .noise from 10 kHz to 20 GHz "
          "plus the noise charge kT C_B that each B keeps when S2 opens, through Cs and the held gain")
    print(f"held-state noise {held * 1e6:.1f} uVrms, sampled {sampled['output'] * 1e6:.1f} uVrms, "
          f"follower poly resistors {poly * 1e6:.1f} uVrms")
    print(f"Cs {values['cs_p'] * 1e12:.4f} and {values['cs_n'] * 1e12:.4f} pF (MIM {total('mim_p') * 1e12:.4f} "
          f"and {total('mim_n') * 1e12:.4f} pF), B {sampled['b_capacitance'] * 1e12:.4f} pF a side, "
          f"alpha {sampled['alpha']:.4f}, follower gain {values['follower_gain']:.4f}")
    print(f"cs_p_pf = {values['cs_p'] * 1e12:.4f}")
    print(f"cs_n_pf = {values['cs_n'] * 1e12:.4f}")
    print(f"held_gain = {sampled['held_gain']:.4f}")
    print(f"ktc_uvrms = {sampled['output'] * 1e6:.2f}")
    print(f"out_uvrms = {math.hypot(held, sampled['output']) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    finish(main)
