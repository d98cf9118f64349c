"""Merge the fingers of each drawn transistor in a Magic extraction into one device, for simulation.

Usage: python3 layout/merge_fingers.py IN.spice OUT.spice

Magic writes every finger of a multi-finger transistor as its own device (the comparator's 40-finger tail
becomes 40 instances of 4 um). The kit's MOS model takes the per-finger width from w / ng, so one device with
the summed w, ng = the number of fingers and the summed junction areas and perimeters is the same transistor
to the model, at a fraction of the evaluation time. Two
fingers are merged when they have the same model, gate, bulk and length and the same pair of source and drain
nets (in either order). Every other line (capacitors, the .subckt line) is copied unchanged. ng is the number
of drawn fingers, which may exceed the schematic's where a pair is drawn in quarter fingers for its dummies.
The result is meant for the `extracted` key of a drawn cell in signoff/escflash.toml (not set yet: see its
comment), where signoff checks it against the schematic and against Magic's capacitance itself.
"""

import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """SPICE number with an engineering suffix (0.76p, 4.38u, 1e-6) as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """The extraction's lines with parallel MOS fingers merged; devices keep the first finger's name."""
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not words or not words[0][:1].upper() == "X" or not any(w.endswith("mos") for w in words):
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if set(params) - {"ad", "pd", "as", "ps", "w", "l", "pre_layout", "ng"}:
            raise ValueError(f"unexpected parameters in: {line}")
        key = (model, gate, bulk, params["l"], tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "l": params["l"], "ng": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "pre_layout": params.get("pre_layout", "0")}
            out.append(("device", key))
        group = groups[key]
        fingers = int(params.get("ng", "1"))
        group["ng"] += fingers
        group["w"] += value(params["w"])
        # a finger listed with drain and source the other way round adds its areas to the other side
        same = drain == group["drain"]
        group["ad"] += value(params.get("ad" if same else "as", "0"))
        group["as"] += value(params.get("as" if same else "ad", "0"))
        group["pd"] += value(params.get("pd" if same else "ps", "0"))
        group["ps"] += value(params.get("ps" if same else "pd", "0"))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        g = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        text.append(f"{g['name']} {g['drain']} {gate} {g['source']} {bulk} {model} "
                    f"ad={g['ad']:.6g} pd={g['pd']:.6g} as={g['as']:.6g} ps={g['ps']:.6g} "
                    f"w={g['w']:.6g} l={g['l']} ng={g['ng']} pre_layout={g['pre_layout']}")
    return text, sum(1 for kind, _ in out if kind == "device")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source = open(argv[1]).read().replace("\n+", " ")
    lines = source.split("\n")
    before = sum(1 for line in lines if line[:1].upper() == "X")
    text, after = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(text))
    print(f"{argv[1]}: {before} fingers merged into {after} transistors -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
