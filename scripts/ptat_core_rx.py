#!/usr/bin/env python3
"""Metal resistance of the drawn PTAT core's branch nets, from Magic's resistance extraction.

Run after make layout: python3 scripts/ptat_core_rx.py (make core-rx). Magic flattens
build/layout/ptat_core.gds and extracts it with resistance (extract do resistance, ext2sim,
extresist, ext2spice extresist on) twice: with the kit's technology file, and with a copy of it in
which local interconnect, the diffusion and poly contacts and mcon have no resistance. The first
figure is Magic's whole path between the devices' terminals, which charges again the resistor's
contact head and the emitter's contacts that the kit's models hold (res_high_po's head term, the
pnp's re); the second is the metal and vias alone. Each figure is the resistance between device
terminals in the extracted network, found by solving its conductance matrix.
"""

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ptat_core import high_po  # noqa: E402  (the kit's res_high_po law, as the generator uses it)

ROOT = Path(__file__).resolve().parent.parent
MAGIC_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic"

EXTRACT = """gds read {gds}
load ptat_core
flatten ptat_core_flat
load ptat_core_flat
# extresist follows the nets that hold a port; C and SB0 are inner nets, named by their labels
foreach name {{C SB0}} {{ goto $name; port make }}
extract no all
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o ptat_core_rx.spice
quit -noprompt
"""


def metal_only(tech):
    """The kit's technology with local interconnect and every contact below metal1 at 1 milliohm."""
    start = tech.index("\nextract")
    end = tech.index("\nend", start)
    section = re.sub(r"(resist \(allli\)/locali\s+)\d+", r"\g<1>1", tech[start:end])
    section = re.sub(r"(contact (?:ndc,nsc|ndic,ndilvtc,nndic|pdc,psc|pdic,pdilvtc,pdihvtc|pc,xpc|mcon)\s+)\d+",
                     r"\g<1>1", section)
    return tech[:start] + section + tech[end:]


def extract(folder, gds, tech=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rx.tcl").write_text(EXTRACT.format(gds=gds))
    if tech is None:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_TECH / "sky130A.magicrc"), "rx.tcl"]
    else:
        command = ["magic", "-dnull", "-noconsole", "-T", str(tech), "rx.tcl"]
    with open(folder / "rx.log", "w") as log:
        subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True)
    netlist = folder / "ptat_core_rx.spice"
    if not netlist.is_file():
        sys.exit(f"Magic wrote no {netlist}; see {folder / 'rx.log'}")
    return netlist


def read(netlist):
    """Resistors (a, b, ohms) of Magic's .res.ext, and devices (model, terminals, length) of the
    ext2spice netlist. The resistors come from .res.ext because ext2spice gives a subcell's label
    inside a net (the pnp cell's Emitter) the net's own name, which would join that point to the
    net's port in the SPICE netlist."""
    resistors, devices = [], []
    for line in (netlist.parent / "ptat_core_flat.res.ext").read_text().splitlines():
        if line.startswith("resist "):
            a, b, ohms = shlex.split(line)[1:4]
            resistors.append((a, b, float(ohms)))
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X":
            model = next(field for field in fields[1:] if field.startswith("sky130_fd_pr__"))
            terminals = fields[1:fields.index(model)]
            length = next((float(field[2:]) for field in fields if field.startswith("l=")), None)
            devices.append((model, terminals, length))
    return resistors, devices


def net(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def resistance(resistors, sources, sinks):
    """Ohms from the nodes of sources, joined, to those of sinks, joined, through the network."""
    nodes = {node for group in (sources, sinks) for node in group}
    grown = True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in nodes) != (b in nodes):
                nodes |= {a, b}
                grown = True
    index = {}
    for node in nodes:
        group = 0 if node in sources else 1 if node in sinks else None
        index[node] = group if group is not None else len(index) + 2
    size = max(index.values()) + 1
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, ohms in resistors:
        if a in index and b in index and index[a] != index[b]:
            g = 1.0 / max(ohms, 1e-9)
            i, j = index[a], index[b]
            matrix[i][i] += g
            matrix[j][j] += g
            matrix[i][j] -= g
            matrix[j][i] -= g
    # 1 A into the sources (row 0), the sinks (row 1) held at 0 V: drop the sinks, solve for the rest
    keep = [k for k in range(size) if k != 1 and any(matrix[k])]
    a = [[matrix[i][j] for j in keep] + [1.0 if i == 0 else 0.0] for i in keep]
    for col in range(len(keep)):
        pivot = max(range(col, len(keep)), key=lambda row: abs(a[row][col]))
        a[col], a[pivot] = a[pivot], a[col]
        for row in range(len(keep)):
            if row != col and a[row][col]:
                factor = a[row][col] / a[col][col]
                a[row] = [x - factor * y for x, y in zip(a[row], a[col])]
    return a[0][-1] / a[0][0]


def figures(netlist):
    resistors, devices = read(netlist)

    def resistor_end(name, other):
        """The terminal on net name of the resistor whose other end is on net other."""
        for model, terminals, _ in devices:
            if "res_" in model and {net(terminals[0]), net(terminals[1])} == {name, other}:
                return terminals[0] if net(terminals[0]) == name else terminals[1]
        raise SystemExit(f"no resistor from {name} to {other} in {netlist}")

    emitters = {}
    for model, terminals, _ in devices:
        if "pnp" in model:
            emitters.setdefault(net(terminals[2]), []).append(terminals[2])
    rows = [
        ("A", "R4AL's end to Q1's emitter", [resistor_end("A", "TA0")], emitters["A"]),
        ("C", "R1's end to Q2's eight emitters, joined", [resistor_end("C", "B")], emitters["C"]),
        ("C", "R1's end to the farthest of Q2's emitters", [resistor_end("C", "B")], None),
        ("B", "R4BL's end to R1's end", [resistor_end("B", "SB0")], [resistor_end("B", "C")]),
        ("TA0", "RSA's end to R4AL's end", [resistor_end("TA0", "TA31")], [resistor_end("TA0", "A")]),
        ("SB0", "RSB's end to R4BL's end", [resistor_end("SB0", "SB31")], [resistor_end("SB0", "B")]),
    ]
    upper = [t for model, terminals, _ in devices if "res_" in model and {net(x) for x in terminals[:2]} == {"TB", "SB16"}
             for t in terminals[:2] if net(t) == "TB"]
    lower = [t for model, terminals, _ in devices if "res_" in model and {net(x) for x in terminals[:2]} == {"TB", "SB15"}
             for t in terminals[:2] if net(t) == "TB"]
    rows += [
        ("TB", "the upper halves' ends to the lower halves' ends", upper, lower),
        ("TB", "the port to the upper halves' ends", ["TB"], upper),
        ("TB", "the port to the lower halves' ends", ["TB"], lower),
    ]
    out = []
    for name, path, sources, sinks in rows:
        if sinks is None:
            ohms = max(resistance(resistors, sources, [emitter]) for emitter in emitters["C"])
        else:
            ohms = resistance(resistors, sources, sinks)
        out.append((name, path, ohms))
    return out


def main():
    gds = ROOT / "build" / "layout" / "ptat_core.gds"
    if not gds.is_file():
        sys.exit(f"{gds}: run make layout first")
    folder = ROOT / "build" / "layout" / "rx"
    kit = figures(extract(folder / "kit", gds))
    tech = folder / "sky130A_metal.tech"
    folder.mkdir(parents=True, exist_ok=True)
    tech.write_text(metal_only((MAGIC_TECH / "sky130A.tech").read_text()))
    metal = figures(extract(folder / "metal", gds, tech))
    print("| net | path | Magic, kit's technology (ohm) | metal and vias only (ohm) |")
    print("|---|---|---|---|")
    for (name, path, whole), (_, _, bare) in zip(kit, metal):
        print(f"| {name} | {path} | {whole:.2f} | {bare:.2f} |")
    # below the trim taps the B branch's metal adds to R1 and the A branch's takes from it
    ohms = {path: bare for _, path, bare in metal}
    excess = (ohms["RSB's end to R4BL's end"] + ohms["R4BL's end to R1's end"]
              + ohms["R1's end to Q2's eight emitters, joined"]
              - ohms["RSA's end to R4AL's end"] - ohms["R4AL's end to Q1's emitter"])
    _, width, length = re.search(r"set size\(R1\) \{(\S+) (\S+) (\S+)\}",
                                  (ROOT / "xschem" / "ptat_core_sizes.tcl").read_text()).groups()
    r1 = high_po(float(width), float(length))
    print(f"\nmetal below the taps, B branch less A branch: {excess:.2f} ohm, {excess / r1 * 100:.3f} % of R1 "
          f"({r1:.0f} ohm at 27 C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
