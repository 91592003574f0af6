#!/usr/bin/env python3
"""Noise bench: differential output noise in hold, an estimate from .noise plus the sampled kT/C.

ngspice has no periodic noise analysis, so the held state is taken as a static circuit: park
holds S1 and S2 open and S3 closed, the floating A and B nodes get DC-only paths, and the
sampled kT/C of both 1 pF capacitors is added to the integrated output noise.
"""

import math
import os
import re
from pathlib import Path

from deck import ROOT, BenchError, environment, finish, held_controls, run
from stability import HELD_CORE, analog_copy, follower_subckt, held_core, simulated_core

BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITOR = 1e-12
BAND = "dec 20 10k 20g"
FOLLOWER_NETS = ("outp", "outn", "x_p", "x_n")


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


def main():
    folder, _, _ = environment()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    netlist_text = netlist.read_text()
    core_lines = simulated_core(netlist_text)
    core, _ = held_core(core_lines, netlist_text, probe=False)
    resistors = follower_resistors(core_lines, netlist_text)
    (folder / f"{HELD_CORE}.spice").write_text(core)
    (folder / "fesk_analog.spice").write_text(
        analog_copy((ROOT / "spice" / "fesk_analog.spice").read_text(), netlist_text))

    deck = f"""Fesk noise: held-state .noise of the whole macro
.include {os.environ["SIGNOFF_HEADER"]}
.include {netlist}
.include {folder / "fesk_analog.spice"}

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
    sampled = math.sqrt(2 * BOLTZMANN * temperature / SAMPLING_CAPACITOR)

    print("estimate, not a periodic noise analysis: held-state .noise from 10 kHz to 20 GHz "
          "plus the sampled kT/C of both capacitors")
    print(f"held-state noise {held * 1e6:.1f} uVrms, sampled kT/C {sampled * 1e6:.1f} uVrms, "
          f"follower poly resistors {poly * 1e6:.1f} uVrms")
    print(f"out_uvrms = {math.hypot(held, sampled) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    finish(main)
