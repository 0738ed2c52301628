#!/usr/bin/env python3
"""Type out xschem/ptat_core.sch: the clamped PTAT core with its graded trim string and the
curvature lever's Q3, R_NL and R3.

The trim string's units come from the core's equations, lever included, so that every code moves
VTOP by the same 0.25 % at 27 C although the trim also moves the branch current and with it the
lever's current into Q2. Run: python3 scripts/ptat_core.py
"""

import math
import sys
from pathlib import Path

# core at 27 C
VT = 1.380649e-23 * 300.15 / 1.602176634e-19
RATIO = 8
STEP = 0.0025
CODES = 32
# R4 centres the trim on the untrimmed spread, not on tt alone: the slow corner reads high and the
# fast corner low, with the sheets together and 3 sigma apart (make spread, doc/spread.md). At 97.3
# kohm the tt corner trims at code 16, next to the middle of the codes, to -0.025 % of the nominal
# VREF (signoff sim signoff/eistrim.toml tc --corner tt --samples 0 --at rng=0, commit 4aa8d7f).
R4_TOTAL = 109.2e3
K_TAP = 0.10

# sheets of the kit at 27 C (high_po body referred to its 30 C tnom)
HP_WIDTH = 1.41
R1_LENGTH = 45.5
# R4's high_po part above the string is MID_UNITS units of R1's own size, so that R1 and R4 are
# drawn from one unit; what is left of R4 is res_generic_po (f = 0.23, printed on the schematic)
MID_UNITS = 7
GENERIC_UNITS = 8
GENERIC_WIDTH = 1.0
# The string is res_high_po like R1, so that the trim's range follows R1's sheet. Its units are far
# above the 40 to 56 ohm steps because the kit's high_po head alone is 220 ohm at this width: the
# string of 31 units hangs across one high_po section RS of 1/STRING_SHARE of the string, so a
# unit of (STRING_SHARE + 1) steps moves the tap by one step.
STRING_SHARE = 29

# Curvature lever 2 (Filanovsky and Chan; Malcovati et al., "Curvature-compensated BiCMOS bandgap
# with 1-V supply voltage"): a unit pnp Q3 (a dummy of the 5x5 array) at a flat current I3 from vi,
# I3 = MIRROR x VTOP / R3, and R_NL from Q2's emitter C to Q3's emitter E3. It adds
# beta (VEB2 - VEB3) to VTOP, beta = R4 / (ln 8 (R_NL + VT / I_Q3 + r_E2)), the T ln T shape of the
# sign that cancels VEB1's. R3 is R3_UNITS units of R1's size (its ratio to R1 sets I2 / I3, a ratio
# of one sheet); vi copies its current MIRROR times into E3 (xschem/vi.sch).
R3_UNITS = 26
MIRROR = 2
NL_UNITS = 2
NL_LENGTH = 36.0


def high_po(width, length, celsius=27.0):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = 345.8312 / (weff + 0.1558)
    delta = celsius - 30.0
    body = 325.0 * (length + 0.247) / weff * (1 + 0.514e-3 * delta + 0.122e-5 * delta**2)
    return head + body


def high_po_length(width, ohms):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = 345.8312 / (weff + 0.1558)
    scale = 1 + 0.514e-3 * -3.0 + 0.122e-5 * 9.0
    return (ohms - head) * weff / (325.0 * scale) - 0.247


def generic_po_length(width, ohms):
    return ohms * (width - 0.056) / 48.2


def snap(length):
    """Lengths on the kit's 5 nm grid, so that the drawing and the schematic agree."""
    return round(length / 0.005) * 0.005


SATURATION = 7.19e-18  # a unit pnp's saturation current at 27 C, rough: the steps use differences only


def bisect(function, low, high, steps=64):
    """The zero of a function rising from low to high."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lever_current(i_b, vtop, r3, r_nl):
    """I_NL from E3 into C: (VEB3 - VEB2) / R_NL with Q3 at I3 - I_NL and Q2 at I_B + I_NL."""
    i3 = MIRROR * vtop / r3
    return bisect(lambda i_nl: i_nl * r_nl - VT * math.log(RATIO * (i3 - i_nl) / (i_b + i_nl)),
                  -0.99 * i_b, 0.999 * i3)


def branch_current(r1, r4, tap, k, r3, r_nl):
    """Current in the Q1 branch with the A-side tap at height tap above A (balanced taps): I_B =
    share I_A, and A - B = (share - 1) I_A r4 with A = VEB1 and B = VEB2 + I_B R1."""
    share = (r4 - tap) / ((1 - k) * r4)

    def excess(i_a):
        veb1 = VT * math.log(i_a / SATURATION)
        i_b = share * i_a
        i_nl = lever_current(i_b, veb1 + r4 * i_a, r3, r_nl)
        veb2 = VT * math.log((i_b + i_nl) / (RATIO * SATURATION))
        return veb2 + i_b * r1 + (share - 1) * i_a * r4 - veb1

    return bisect(excess, 0.1e-6, 50e-6)


def vtop_shift(r1, r4, tap, k, r3, r_nl):
    middle = branch_current(r1, r4, k * r4, k, r3, r_nl)
    current = branch_current(r1, r4, tap, k, r3, r_nl)
    return VT * math.log(current / middle) + r4 * (current - middle)


def tap_heights(r1, r4, k, vtop_mid, r3, r_nl):
    heights = []
    for code in range(CODES):
        wanted = vtop_mid * STEP * (code - (CODES - 1) / 2)
        heights.append(bisect(lambda tap: vtop_shift(r1, r4, tap, k, r3, r_nl) - wanted, 0.5 * k * r4, 1.5 * k * r4, 60))
    return heights


def design():
    r1 = high_po(HP_WIDTH, R1_LENGTH)
    r3 = R3_UNITS * r1
    r_nl = NL_UNITS * high_po(HP_WIDTH, NL_LENGTH)
    current = branch_current(r1, R4_TOTAL, K_TAP * R4_TOTAL, K_TAP, r3, r_nl)
    veb = VT * math.log(current / SATURATION)
    vtop_mid = veb + R4_TOTAL * current
    i_nl = lever_current(current, vtop_mid, r3, r_nl)
    heights = tap_heights(r1, R4_TOTAL, K_TAP, vtop_mid, r3, r_nl)
    steps = [b - a for a, b in zip(heights, heights[1:])]
    string = sum(steps)
    low = heights[0]
    mid = MID_UNITS * r1
    generic = R4_TOTAL - low - string - mid
    # string units and the section they hang across, from steps of the equivalent series string
    units = [(STRING_SHARE + 1) * step for step in steps]
    section = sum(units) / STRING_SHARE
    return dict(r1=r1, current=current, vtop_mid=vtop_mid, steps=steps, units=units, section=section, low=low,
                generic=generic, mid=mid, string=string, f=generic / R4_TOTAL, r3=r3, r_nl=r_nl,
                i3=MIRROR * vtop_mid / r3, i_nl=i_nl)


def devices(values):
    """Every resistor of the core: (name, model, width, length, top net, bottom net), top of R4 first."""
    parts = []
    hp = lambda ohms: snap(high_po_length(HP_WIDTH, ohms))
    for side in "AB":
        node = "TA" if side == "A" else "SB"
        generic = snap(generic_po_length(GENERIC_WIDTH, values["generic"] / GENERIC_UNITS))
        upper = "VTOP"
        for unit in range(GENERIC_UNITS):
            lower = f"G{side}" if unit == GENERIC_UNITS - 1 else f"G{side}{unit + 1}"
            parts.append((f"R4{side}G{unit}", "res_generic_po", GENERIC_WIDTH, generic, upper, lower))
            upper = lower
        for unit in range(MID_UNITS):
            lower = f"{node}31" if unit == MID_UNITS - 1 else f"H{side}{unit + 1}"
            parts.append((f"R4{side}H{unit}", "res_high_po", HP_WIDTH, R1_LENGTH, upper, lower))
            upper = lower
        parts.append((f"RS{side}", "res_high_po", HP_WIDTH, hp(values["section"]), f"{node}31", f"{node}0"))
        for unit in reversed(range(CODES - 1)):
            upper, lower = f"{node}{unit + 1}", f"{node}{unit}"
            length = hp(values["units"][unit])
            if side == "B" and unit == (CODES - 1) // 2:
                # TB at the electrical middle: two halves, each two units of this size in parallel
                for half, (top, bottom) in (("U", (upper, "TB")), ("L", ("TB", lower))):
                    for copy in "12":
                        parts.append((f"RTB{unit}{half}{copy}", "res_high_po", HP_WIDTH, length, top, bottom))
            else:
                parts.append((f"RT{side}{unit}", "res_high_po", HP_WIDTH, length, upper, lower))
        parts.append((f"R4{side}L", "res_high_po", HP_WIDTH, hp(values["low"]), f"{node}0", side))
    parts.append(("R1", "res_high_po", HP_WIDTH, R1_LENGTH, "B", "C"))
    # the lever: R_NL from C to E3, and R3 from X3 (held at VTOP by vi) to VSS, units of R1's width
    upper = "C"
    for unit in range(NL_UNITS):
        lower = "E3" if unit == NL_UNITS - 1 else f"N{unit + 1}"
        parts.append((f"RNL{unit}", "res_high_po", HP_WIDTH, NL_LENGTH, upper, lower))
        upper = lower
    upper = "X3"
    for unit in range(R3_UNITS):
        lower = "VSS" if unit == R3_UNITS - 1 else f"X3{unit + 1}"
        parts.append((f"R3{unit}", "res_high_po", HP_WIDTH, R1_LENGTH, upper, lower))
        upper = lower
    # dummies at both ends of each drawn row, on VSS
    for row, like in (("G", "R4AG0"), ("H", "R4AH0"), ("S", "RSA")):
        model, width, length = next(part[1:4] for part in parts if part[0] == like)
        parts += [(f"RD{row}{end}", model, width, length, "VSS", "VSS") for end in range(2)]
    return parts


DUMMY_PNPS = 15


NF = ("nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
      "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, index, net):
        self.lines.append(f"C {{devices/iopin.sym}} -400 {-800 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def resistor(self, x, y, name, model, width, length, top, bottom, body="VSS"):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length:.3f} model={model} spiceprefix=X mult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if model == "res_high_po":
            self.label(x - 20, y, body, right=False)

    def pnp(self, x, y, name, emitter):
        self.lines.append(f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name} model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}}")
        self.label(x + 20, y - 30, emitter)
        self.label(x - 20, y, "VSS", right=False)
        self.label(x + 20, y + 30, "VSS")

    def capacitor(self, x, y, name, value, node):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, node)
        self.label(x, y + 30, "VSS")


def schematic(values):
    sheet = Sheet()
    ports = ["VTOP", "VSS", *[f"TA{code}" for code in range(CODES)], "TB", "A", "B", "E3", "X3"]
    for index, net in enumerate(ports):
        sheet.port(index, net)
    sheet.text(-400, -1000, "Generated by scripts/ptat_core.py from the core's equations; edit the script, not this file.", 0.3)
    sheet.text(-400, -960, "Clamped PTAT core: the error amplifier forces TA(code) = TB, so both branches carry "
               f"VT ln 8 / R1 = {values['current'] * 1e6:.2f} uA at 27 C and VTOP = VEB1 + (R4/R1) VT ln 8.", 0.3)

    # branches: A over Q1, B over R1 over Q2, one column a branch (and one for B's parallel halves)
    rows = {"A": -700, "B": -700, "L": -700}
    for name, model, width, length, top, bottom in devices(values):
        if name.startswith(("RNL", "R3")):
            side = "L"
        else:
            side = "B" if name == "R1" or "B" in name[1:4] or name.startswith("RD") and name[-1] == "1" else "A"
        x = {"A": 0, "B": 600, "L": 1400}[side]
        if name.endswith("2") and name.startswith("RTB"):
            x += 150
        else:
            rows[side] += 70
        sheet.resistor(x, rows[side], name, model, width, length, top, bottom)
    sheet.pnp(0, 2300, "Q1", "A")
    sheet.pnp(2000, 2300, "Q3", "E3")
    sheet.text(2220, 2260, "Q3: one unit, a dummy of the array's ring; fed with I3 by vi at E3")
    for index, letter in enumerate("ABCDEFGH"):
        sheet.pnp(600 + 150 * index, 2400, f"Q2{letter}", "C")
    for index in range(DUMMY_PNPS):
        sheet.pnp(600 + 150 * index, 2600, f"QD{index}", "VSS")
    sheet.text(220, 2560, "the drawn array's ring of dummies, emitter, base and collector on VSS")

    # sizes and reasons
    sheet.text(220, -740, f"R4 = {R4_TOTAL / 1e3:.1f} kohm a branch, of which f = {values['f']:.2f} is res_generic_po "
               f"in {GENERIC_UNITS} straight units (tc1 892 against 514 ppm/K), so R4/R1 rises by about f x 378 ppm/K "
               "against the VEB curvature.")
    sheet.text(220, -710, "f is bounded by the spread: the sheets vary apart (sigma 3.5 % and 2.5 %), so R4/R1 moves "
               f"VTOP by about 7.0 f % ({7.0 * values['f']:.1f} %) with the sheets 3 sigma apart; with the mismatch "
               "samples and corners that must stay inside the trim's reach (make spread, doc/spread.md).")
    sheet.text(220, -680, "The kit's process Monte Carlo does not move the poly sheets in ngspice, so this bound is "
               "set by the spread run; at f = 0.5 the sheets 3 sigma apart left no code for 0.8 V.")
    sheet.text(220, -600, f"high_po part of R4 above the string: {MID_UNITS} units of R1's size (w {HP_WIDTH}, "
               f"l {R1_LENGTH} um), {values['mid'] / 1e3:.2f} kohm")
    sheet.text(220, -570, f"trim string: {CODES - 1} res_high_po units of {min(values['units']):.0f} to "
               f"{max(values['units']):.0f} ohm across section RS ({values['section']:.0f} ohm), equal to a series "
               f"string of {min(values['steps']):.1f} to {max(values['steps']):.1f} ohm steps, each code +0.25 % of VTOP")
    sheet.text(220, -540, "A high_po step of 50 ohm is impossible (the head is 220 ohm at this width), and a generic "
                 "poly string made the trim's range follow the ratio of the sheets; this one follows R1.")
    sheet.text(220, -510, "TB sits at the electrical middle of codes 15 and 16: that unit is two halves of two "
               "parallel units each, so every string piece is a full unit.")
    sheet.text(220, -470, f"tap height k = {K_TAP}: the error amplifier's common mode stays at 0.55 to 0.95 V over corners")
    sheet.text(820, 2170, f"R1 {values['r1'] / 1e3:.2f} kohm sets {values['current'] * 1e6:.2f} uA a branch")
    sheet.text(1620, -740, f"lever: R_NL {values['r_nl'] / 1e3:.1f} kohm ({NL_UNITS} units, w {HP_WIDTH}, l {NL_LENGTH}) from Q2's "
               f"emitter C to Q3's E3; about {values['i_nl'] * 1e6:.1f} uA into Q2 at 27 C")
    sheet.text(1620, -710, f"R3 {values['r3'] / 1e3:.0f} kohm: {R3_UNITS} units of R1's size, held at VTOP by vi (X3), "
               f"which copies its current {MIRROR} times into E3: I3 {values['i3'] * 1e6:.1f} uA at 27 C")
    sheet.text(1620, -680, "beta = R4 / (ln 8 (R_NL + VT / I_Q3 + r_E2)); I2 / I3 is a ratio of res_high_po values, "
               "so neither sheet moves the lever's law")
    sheet.text(220, 2260, "Q1 one unit, Q2 eight repeated units (each its own mismatch draw); 3x3 common centroid, Q1 in the centre")
    sheet.text(220, -630, "No wire estimates: the core is drawn (layout/ptat_core.tcl) and simulated extracted.", 0.15)
    return "\n".join(sheet.lines) + "\n"


def sizes(values):
    """Tcl of every resistor's size, read by layout/ptat_core.tcl, so that the drawing follows the schematic."""
    lines = ["# Generated by scripts/ptat_core.py with xschem/ptat_core.sch; edit the script, not this file.",
             f"set generic_units {GENERIC_UNITS}", f"set mid_units {MID_UNITS}", f"set codes {CODES}",
             "# name: model w l (um)"]
    lines += [f"set size({name}) {{{model} {width} {length:.3f}}}" for name, model, width, length, _, _ in devices(values)]
    return "\n".join(lines) + "\n"


def main():
    values = design()
    folder = Path(__file__).resolve().parent.parent / "xschem"
    (folder / "ptat_core.sch").write_text(schematic(values))
    (folder / "ptat_core_sizes.tcl").write_text(sizes(values))
    units = ", ".join(f"{ohms:.0f}" for ohms in values["units"])
    print(f"R1 {values['r1']:.0f} ohm, I {values['current'] * 1e6:.3f} uA, string {values['string']:.0f} ohm as steps")
    print(f"low {values['low']:.0f}, mid {values['mid']:.0f}, generic {values['generic']:.0f} ohm (f {values['f']:.3f}), "
          f"section {values['section']:.0f} ohm")
    print(f"string units: {units}")
    print(f"lever: R3 {values['r3']:.0f} ohm, I3 {values['i3'] * 1e6:.2f} uA, R_NL {values['r_nl']:.0f} ohm, "
          f"I_NL {values['i_nl'] * 1e6:.2f} uA, branch {values['current'] * 1e6:.3f} uA, VTOP {values['vtop_mid']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
