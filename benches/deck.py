"""Shared parts of the command benches: the run folder, the macro's drive, and ngspice."""

import dataclasses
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


# HELD-STATE NETLIST
HELD_CORE = "fesk_core_held"
DC_PATH_HENRY = 1e6  # open above a few kHz, a short for the operating point
FOLLOWERS = {"p": "xfp", "n": "xfn"}
PROBE_GATE = "g_probe"
KIT_PREFIX = "sky130_fd_pr__"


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


def subcircuits(text):
    """Every subcircuit of a netlist by its lowered name, as joined lines."""
    found = {}
    start = None
    lines = join_continuations(text)
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) >= 2 and words[0] in (".subckt", "**.subckt"):
            start = index
        elif start is not None and words and words[0] in (".ends", "**.ends"):
            found[lines[start].split()[1].lower()] = lines[start:index + 1]
            start = None
    return found


def follower_subckt(netlist_text):
    """The fesk_ssf subcircuit from the simulated netlist, as joined lines."""
    lines = subckt_lines(netlist_text, "fesk_ssf")
    if lines is None:
        raise BenchError("fesk_ssf is not in the netlist")
    return lines


def simulated_core(netlist_text):
    """fesk_core as simulated: the drawn cell from the bench's netlist, else the project's SPICE level."""
    lines = subckt_lines(netlist_text, "fesk_core")
    if lines is None:
        lines = subckt_lines((ROOT / "spice" / "fesk_core.spice").read_text(), "fesk_core")
    if lines is None:
        raise BenchError("fesk_core is neither in the netlist nor in spice/fesk_core.spice")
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
        raise BenchError(f"expected one NMOS with its diffusion on {output}, found {len(found)}")
    return changed, found[0]


def probe_copy(subckt_lines):
    """A copy of fesk_ssf with the loop opened at M2's gate by a voltage and a current probe."""
    header = subckt_lines[0].split()
    ports = header[2:]
    if "out" not in [port.lower() for port in ports]:
        raise BenchError("fesk_ssf has no port named out")
    body, gate = open_sink(subckt_lines[1:-1], "out", PROBE_GATE)
    return [".subckt fesk_ssf_probe " + " ".join(ports)] + body + [
        f"vprobe {gate} {PROBE_GATE} dc 0 ac 0",
        f"iprobe 0 {PROBE_GATE} dc 0 ac 0",
        ".ends fesk_ssf_probe",
    ], gate


def held_core(core_lines, netlist_text, probe=True, plates=None, inside=()):
    """fesk_core_held: the core with DC-only paths for the floating B and A nodes, both loops probed where asked.

    plates replaces the DC-only paths of b_p and b_n with the bench's own elements, and inside
    adds bench-only elements to the core. Returns the subcircuit text and, for each side, the
    probe sources and nodes as seen from the deck. The schematic core holds two fesk_ssf
    instances, which get a probed copy of fesk_ssf; a flat extracted core is probed in place.
    """
    body = core_lines[1:-1]
    ports = core_lines[0].split()[2:]
    if plates is None:
        plates = [f"lheld_bp b_p vcmi {DC_PATH_HENRY}", f"lheld_bn b_n vcmi {DC_PATH_HENRY}"]
    extra = list(plates) + [f"lheld_ap a_p inp {DC_PATH_HENRY}", f"lheld_an a_n inn {DC_PATH_HENRY}"]
    extra += list(inside)

    def is_follower(line):
        words = line.split()
        return bool(words) and words[0][0].lower() == "x" and words[-1].lower() == "fesk_ssf"

    followers = [line.split()[0].lower() for line in body if is_follower(line)]
    probes = {}
    appended = []
    if followers:
        if sorted(followers) != sorted(FOLLOWERS.values()):
            raise BenchError(f"expected the followers xfp and xfn in fesk_core, found {len(followers)}")
        if probe:
            body = [line + "_probe" if is_follower(line) else line for line in body]
            probe_lines, gate = probe_copy(follower_subckt(netlist_text))
            appended = probe_lines
            for side, instance in FOLLOWERS.items():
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
    gates add only some tens of femtofarads to the outputs.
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


def held_netlist(folder, netlist_text, probe=False, plates=None, inside=()):
    """Write the held core and the macro copy around it into the run folder.

    Returns the copy's path, which a deck includes after the corner's header and netlist, and
    the loop probes of held_core.
    """
    core, probes = held_core(simulated_core(netlist_text), netlist_text, probe, plates, inside)
    (folder / f"{HELD_CORE}.spice").write_text(core)
    analog = folder / "fesk_analog.spice"
    analog.write_text(analog_copy((ROOT / "spice" / "fesk_analog.spice").read_text(), netlist_text))
    return analog, probes


# DEVICES BY CONNECTION
@dataclasses.dataclass(frozen=True)
class Device:
    path: str  # instance of the kit cell below the deck's top level, as ngspice names it
    cell: str
    nets: tuple  # terminals in the nets of the level that was flattened

    @property
    def kind(self):
        for kind in ("nfet", "pfet", "cap_mim", "res"):
            if self.cell.startswith(KIT_PREFIX + kind):
                return kind
        return "other"

    def vector(self, parameter):
        """The ngspice vector of one of the device's parameters, by the kit's inner element."""
        if self.kind in ("nfet", "pfet"):
            return f"@m.{self.path}.m{self.cell}[{parameter}]"
        if self.kind == "cap_mim":
            return f"@c.{self.path}.c1[{parameter}]"
        raise BenchError(f"{self.path} ({self.cell}) has no vector named here")


def positional(words):
    """The words of an instance or header ahead of its first parameter."""
    kept = []
    for word in words:
        if "=" in word:
            break
        kept.append(word)
    return kept


def kit_devices(lines, cells, path, nets=None, prefix=""):
    """Every kit device of a subcircuit and of the subcircuits below it.

    lines is the subcircuit's definition and cells the definitions that it may instantiate.
    nets maps its ports to the nets of the level being flattened; a net inside an instance
    gets the instance's name ahead of its own, as Magic names it in a flat extraction (xfp_h).
    """
    ports = [word.lower() for word in positional(lines[0].split()[2:])]
    nets = {port: port for port in ports} if nets is None else nets
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        terminals = [word.lower() for word in positional(words[1:])]
        if len(terminals) < 2:
            raise BenchError(f"cannot read the instance {line.strip()[:80]!r}")
        cell, terminals = terminals[-1], terminals[:-1]
        connected = tuple(nets.get(net, prefix + net) for net in terminals)
        instance = f"{path}.{words[0].lower()}"
        if cell.startswith(KIT_PREFIX):
            devices.append(Device(instance, cell, connected))
        elif cell in cells:
            inner_ports = [word.lower() for word in positional(cells[cell][0].split()[2:])]
            if len(inner_ports) != len(connected):
                raise BenchError(f"{instance} has {len(connected)} nets for the {len(inner_ports)} ports of {cell}")
            devices += kit_devices(cells[cell], cells, instance, dict(zip(inner_ports, connected)),
                                   prefix + words[0].lower() + "_")
        else:
            raise BenchError(f"{instance}: {cell} is neither a kit device nor in the netlist")
    return devices


def instance_nets(parent_lines, cell, cells):
    """The instance of cell in a parent subcircuit: its name and the parent's net on each of its ports."""
    found = []
    for line in parent_lines[1:-1]:
        words = line.split()
        if words and words[0][0].lower() == "x" and positional(words)[-1].lower() == cell:
            found.append(words)
    if len(found) != 1:
        raise BenchError(f"expected one instance of {cell}, found {len(found)}")
    if cell not in cells:
        raise BenchError(f"{cell} is not in the netlist")
    ports = [word.lower() for word in positional(cells[cell][0].split()[2:])]
    terminals = [word.lower() for word in positional(found[0][1:])][:-1]
    if len(ports) != len(terminals):
        raise BenchError(f"{found[0][0]} has {len(terminals)} nets for the {len(ports)} ports of {cell}")
    return found[0][0].lower(), dict(zip(ports, terminals))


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
