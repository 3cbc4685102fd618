#!/usr/bin/env python3
"""Extracted netlist with the fingers of each transistor merged into one device of the same total width, as the
schematic writes it (w total, nf fingers, junction areas and perimeters summed). Magic lists one device a finger,
which makes every oscillator run several times slower for the same circuit. Everything else is copied unchanged."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def merge(lines):
    """Lines of a netlist with each group of parallel fingers replaced by one device, and the number merged."""
    out, groups, merged = [], OrderedDict(), 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX" or len(words) < 6 or not MOS.fullmatch(words[5]):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        if "nf" in values or "m" in values or "mult" in values:
            raise ValueError(f"finger or multiplier already given: {line.strip()}")
        key = (model, values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            out.append(None)
        else:
            merged += 1
        group = groups[key]
        same = drain == group["drain"]
        group["w"] += number(values["w"])
        group["nf"] += 1
        for mine, other in (("ad", "as"), ("pd", "ps")):
            group[mine if same else other] += number(values.get(mine, "0"))
            group[other if same else mine] += number(values.get(other, "0"))
    for (model, length, gate, bulk, _), group in groups.items():
        out[group["at"]] = (f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                            f"w={group['w']:.6g} l={length} nf={group['nf']} ad={group['ad']:.6g} "
                            f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
    return out, merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()
    lines = Path(arguments.netlist).read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{arguments.netlist}: no subcircuit")
    out, merged = merge(lines)
    text = "* written by scripts/merge_fingers.py from " + arguments.netlist + "\n" + "".join(out)
    Path(arguments.output).write_text(text)
    print(f"{arguments.output}: {merged} fingers merged into their devices")


if __name__ == "__main__":
    main()
