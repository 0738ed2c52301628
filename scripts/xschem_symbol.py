#!/usr/bin/env python3
"""Type out an xschem symbol (box with pins) for a leaf schematic, from its ipin/opin/iopin labels."""

import re
import sys
from pathlib import Path

PIN = re.compile(r"^C \{devices/(ipin|opin|iopin)\.sym\}.*\blab=([^\s}]+)", re.M)
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}


def ports(schematic_text):
    return [(label, DIRECTION[kind]) for kind, label in PIN.findall(schematic_text)]


def symbol(name, pins):
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    rows = max(len(left), len(right), 1)
    half = 10 * rows + 10
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 -60 {half} 60 {half} {{}}",
        f"L 4 -60 {-half} -60 {half} {{}}", f"L 4 60 {-half} 60 {half} {{}}",
    ]
    # pins in schematic order, so that @pinlist keeps the .subckt order
    place = {}
    for side, group in ((-1, left), (1, right)):
        for index, (label, _) in enumerate(group):
            place[label] = (side * 80, -half + 20 + 20 * index, side)
    for label, direction in pins:
        x, y, side = place[label]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={label} dir={direction}}}")
        lines.append(f"L 7 {x} {y} {side * 60} {y} {{}}")
        anchor = (-55, 0) if side < 0 else (55, 1)
        lines.append(f"T {{{label}}} {anchor[0]} {y - 4} 0 {anchor[1]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {-half - 20} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {half + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def main(paths):
    for path in map(Path, paths):
        pins = ports(path.read_text())
        if not pins:
            sys.exit(f"{path}: no ipin, opin or iopin found")
        path.with_suffix(".sym").write_text(symbol(path.stem, pins))


if __name__ == "__main__":
    main(sys.argv[1:])
