#!/usr/bin/env python3
"""Join the fingers of each transistor in an extracted netlist back into one device with nf.

Magic extracts every finger as a device of its own, which multiplies the simulated device
count. Fingers in parallel (same model and length, same gate and bulk, the same two diffusion
nets in either order) become one device whose width and junction areas are the sums and
whose nf is the count. A device with every terminal on one net (an end dummy, a dummy capacitor
in the ring) carries nothing and is left out. Every other line, parasitic capacitors included, is
kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, _, value = word.partition("=")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"cannot read the parameter {word!r}") from None
    return values


def shorted(words):
    """A kit device whose terminals all sit on one net."""
    if not words or words[0][0].lower() != "x":
        return False
    nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
    model = [word for word in words[1:] if "=" not in word][-1:]
    return bool(model) and model[0].startswith("sky130_fd_pr__") and len(nodes) >= 2 and len(set(nodes)) == 1


def merge(text):
    """The netlist with parallel fingers joined, and the device counts before and after."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    out, groups, before = [], OrderedDict(), 0
    for line in lines:
        words = line.split()
        if shorted(words):
            continue
        if not words or words[0][0].lower() != "x" or len(words) < 7 or "fet" not in words[5].lower():
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model = (word.lower() for word in words[1:6])
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise MergeError(f"{words[0]} has no w or l")
        if values.get("nf", 1) != 1 or "m" in values:
            raise MergeError(f"{words[0]} is already a multi-finger or multiplied device")
        key = (model, values["l"], gate, bulk) + tuple(sorted((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": (drain, gate, source, bulk), "values": values, "count": 1}
            out.append(key)
        else:
            group = groups[key]
            if (drain, source) != (group["nodes"][0], group["nodes"][2]):
                values = dict(values, ad=values.get("as", 0.0), pd=values.get("ps", 0.0),
                              **{"as": values.get("ad", 0.0), "ps": values.get("pd", 0.0)})
            for name in SUMMED:
                group["values"][name] = group["values"].get(name, 0.0) + values.get(name, 0.0)
            group["count"] += 1

    text_lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            values = dict(group["values"], nf=group["count"])
            fields = " ".join(f"{name}={values[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w", "l", "nf")
                              if name in values)
            text_lines.append(f"{group['name']} {' '.join(group['nodes'])} {item[0]} {fields}")
        else:
            text_lines.append(item)
    return "\n".join(text_lines) + "\n", before, len(groups)


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if not before:
        print(f"merge_fingers: {source}: no transistors", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {before} transistor fingers joined into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
