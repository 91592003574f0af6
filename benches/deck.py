"""Shared parts of the command benches: the run folder, the macro's drive, and ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesk import RecordError  # noqa: E402
from fesk.waveform import read_wrdata, sample_at  # noqa: E402

PERIOD = 10e-9
HELD_AT = 9.5e-9  # late in hold, before the next track
LSB = 0.9 / 256
# Output step, and with it ngspice's largest internal step, of the benches whose figures are
# held values late in hold (offset, wake-up); the clock edges still force short steps where
# they occur. At ss_cold sample 4 of offset, 200 ps gave the same trimmed offset (0.9730 mV)
# and code (33) as 50 ps, and an untrimmed offset 0.3 uV apart, in 35 % less CPU time.
HELD_STEP = "200p"

CODE_BITS = ["t0", "t1", "t2", "t3", "t4", "t5"]


class BenchError(RuntimeError):
    pass


def environment():
    """The run folder and the files that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return folder, vdd, float(os.environ.get("SIGNOFF_DVDD", vdd))


def analog_macro(inside=""):
    """The macro's netlist lines, with bench-only elements added inside it where given."""
    path = ROOT / "spice" / "fesk_analog.spice"
    if not inside:
        return f".include {path}"
    text = path.read_text()
    if ".ends fesk_analog" not in text:
        raise BenchError(f"{path} has no .ends fesk_analog")
    return text.replace(".ends fesk_analog", f"* BENCH ONLY\n{inside}\n.ends fesk_analog")


MACRO_LINE = ".include $ROOT/spice/fesk_analog.spice"


def project_deck(name, inside=""):
    """One of the project's plain decks, run by a command bench on the corner's netlists.

    The deck's own include of the macro is replaced by signoff's header and netlist and the
    macro, with bench-only elements inside it where given.
    """
    path = ROOT / "benches" / name
    text = path.read_text()
    if MACRO_LINE not in text:
        raise BenchError(f"{path} does not include the macro as {MACRO_LINE}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return text.replace(MACRO_LINE, f".include {header}\n.include {netlist}\n{analog_macro(inside)}")


def deck_record(text):
    """(Ns, Np) of a deck's '.param fs=... ns=... np=...' line."""
    found = re.search(r"^\.param\s+fs=\S+\s+ns=(\d+)\s+np=(\d+)\s*$", text, re.M)
    if not found:
        raise BenchError("the deck gives no '.param fs=... ns=... np=...' line")
    return int(found[1]), int(found[2])


def macro_deck(title, sources, control, inside="", analog=None, probes=()):
    """A deck around the whole macro with 1 pF on each output.

    inside adds bench-only elements within the macro. analog names a copy of the macro to
    simulate in its place, with the inner nets in probes brought out as extra ports of the
    same names.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cell = "fesk_analog" if analog is None else Path(analog).stem
    extra = "".join(f" {net}" for net in probes)
    return f"""{title}
.include {header}
.include {netlist}
{analog_macro(inside) if analog is None else f".include {analog}"}

* SUPPLIES
vavdd avdd 0 {{vdd}}
vavss avss 0 0
vdvdd dvdd 0 {{dvdd}}

{sources}

xdut inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss{extra}
+ {cell}
cloadp outp 0 1p
cloadn outn 0 1p

.options interp

.control
set num_threads=1
{control}
.endc
.end
"""


def held_controls(park=False, code=32):
    """Logic inputs that the bench holds: park, swap, cmp_en, s2_reset and, unless code is None, the trim bits."""
    levels = {"park": park, "swap": False, "cmp_en": False, "s2_reset": False}
    lines = [f"v{name} {name} 0 {'{dvdd}' if high else 0}" for name, high in levels.items()]
    if code is not None:
        lines += [f"v{bit} {bit} 0 {'{dvdd}' if code >> index & 1 else 0}" for index, bit in enumerate(CODE_BITS)]
    return "\n".join(lines)


def calibration_logic():
    """The calibration logic through d_cosim, with its bridges."""
    text = (ROOT / "benches" / "fesk_cal_cosim.inc").read_text()
    library = re.search(r"\$ROOT(\S*?\.so)", text)
    if library and not Path(str(ROOT) + library[1]).is_file():
        raise BenchError(f"the calibration library is not built: {ROOT}{library[1]} (run make cosim)")
    return text.replace("$ROOT", str(ROOT))


def run(folder, name, deck):
    """Run one deck in the folder; fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        finished = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|singular matrix|timestep too small|simulation interrupted|simulations? aborted", line, re.I)
              and "no error" not in line.lower()]
    if finished.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path} (exit {finished.returncode}): "
                         + "; ".join(errors[:3]))
    return text


def held_samples(folder, wave, first, count, column=0, columns=2):
    """Values late in each hold, for count periods from the period starting at first."""
    time, values = read_wrdata(folder / wave, columns=columns)
    instants = first + PERIOD * np.arange(count) + HELD_AT
    return instants, sample_at(time, values[column], instants)


def code_of(levels, vdd):
    """Trim code from the six bit levels t0..t5, each read as a logic level."""
    code = 0
    for bit, level in enumerate(levels):
        if vdd * 0.3 < level < vdd * 0.7:
            raise BenchError(f"trim bit t{bit} sits at {level:.3f} V, neither 0 nor 1")
        code |= (level > vdd / 2) << bit
    return code


def finish(main):
    """Run a bench's main; a failed measurement exits non-zero with its reason."""
    try:
        sys.exit(main())
    except (BenchError, RecordError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# NETLIST READING
def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and includes expanded."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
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
