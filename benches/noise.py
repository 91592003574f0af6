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
from stability import HELD_CORE, analog_copy, held_core, simulated_core

BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITOR = 1e-12
BAND = "dec 20 10k 20g"
SHIFT_RESISTORS = ("xdut.xcore.xfp.xrsh", "xdut.xcore.xfn.xrsh")


def main():
    folder, _, _ = environment()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    netlist_text = netlist.read_text()
    core, _ = held_core(simulated_core(netlist_text), netlist_text, probe=False)
    (folder / f"{HELD_CORE}.spice").write_text(core)
    (folder / "fesk_analog.spice").write_text(
        analog_copy((ROOT / "spice" / "fesk_analog.spice").read_text(), netlist_text))

    resistors = " ".join(f"onoise_total_r.{name}.rbody" for name in SHIFT_RESISTORS)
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
noise v(outp,outn) vsp {BAND} 1
setplot noise2
print onoise_total {resistors}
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
    shift = math.sqrt(sum(total(f"onoise_total_r.{name}.rbody") ** 2 for name in SHIFT_RESISTORS))
    if not shift > 0:
        raise BenchError("the follower's shift resistors show no noise, so the estimate is withheld")
    sampled = math.sqrt(2 * BOLTZMANN * temperature / SAMPLING_CAPACITOR)

    print("estimate, not a periodic noise analysis: held-state .noise from 10 kHz to 20 GHz "
          "plus the sampled kT/C of both capacitors")
    print(f"held-state noise {held * 1e6:.1f} uVrms, sampled kT/C {sampled * 1e6:.1f} uVrms, "
          f"shift resistors {shift * 1e6:.1f} uVrms")
    print(f"out_uvrms = {math.hypot(held, sampled) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    finish(main)
