"""Pieces the schematic generators share: kit MOSFET symbols with their junction formulas and pin labels."""

# kit symbols' junction formulas, kept as the symbols write them
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
    "nf=1 mult=1"
)

# pin offsets of the kit's MOSFET symbols
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}


def label(labels, x, y, net, left, extra=""):
    """A lab_pin; labels is the sheet's counter of label names."""
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{next(labels)} {extra}lab={net}}}"


def mosfet(labels, name, symbol, width, length, nets, reason, x, y, extra=""):
    """A kit MOSFET at (x, y) with a label on each of D G S B and its reason beside it."""
    pins = PMOS_PINS if symbol.startswith("pfet") else NMOS_PINS
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nW={width}\n"
             f"{JUNCTIONS}\nmodel={symbol}\nspiceprefix=X\n}}"]
    for pin, net in zip("DGSB", nets):
        dx, dy = pins[pin]
        lines.append(label(labels, x + dx, y + dy, net, left=pin == "G", extra=extra))
    lines.append(f"T {{{reason}}} {x + 70} {y + 20} 0 0 0.2 0.2 {{}}")
    return lines
