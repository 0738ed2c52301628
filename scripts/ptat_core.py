#!/usr/bin/env python3
"""Type out xschem/ptat_core.sch: the clamped PTAT core with its graded trim string.

The trim string's units come from the core's equations, so that every code moves VTOP by the same
0.25 % at 27 C although the trim also moves the branch current. Run: python3 scripts/ptat_core.py
"""

import math
import sys
from pathlib import Path

# core at 27 C
VT = 1.380649e-23 * 300.15 / 1.602176634e-19
RATIO = 8
STEP = 0.0025
CODES = 32
F_GENERIC = 0.5
# R4 puts the middle of the trim (between codes 15 and 16) on the zero-slope VTOP, V_t = 1.2043 V
# (scripts/rng_div.py): at 94.4 kohm the whole circuit's middle sat at 1.2012 V in the tc bench at
# tt; the PTAT drop R4 I (0.472 V) rises by 3.1 mV at 95.0 kohm, and the branch current stays set by R1.
R4_TOTAL = 95.0e3
K_TAP = 0.10

# sheets of the kit at 27 C (high_po body referred to its 30 C tnom)
HP_WIDTH = 1.41
R1_LENGTH = 45.5
STRING_WIDTH = 2.0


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


def branch_current(r1, r4, tap, k):
    """Current in the Q1 branch with the A-side tap at height tap above A (balanced taps)."""
    share = (r4 - tap) / ((1 - k) * r4)
    return VT * math.log(RATIO / share) / (r1 * share + r4 * (share - 1))


def vtop_shift(r1, r4, tap, k):
    middle = branch_current(r1, r4, k * r4, k)
    current = branch_current(r1, r4, tap, k)
    return VT * math.log(current / middle) + r4 * (current - middle)


def tap_heights(r1, r4, k, vtop_mid):
    heights = []
    for code in range(CODES):
        wanted = vtop_mid * STEP * (code - (CODES - 1) / 2)
        low, high = 0.5 * k * r4, 1.5 * k * r4
        for _ in range(200):
            middle = 0.5 * (low + high)
            if vtop_shift(r1, r4, middle, k) < wanted:
                low = middle
            else:
                high = middle
        heights.append(0.5 * (low + high))
    return heights


def design():
    r1 = high_po(HP_WIDTH, R1_LENGTH)
    current = VT * math.log(RATIO) / r1
    veb = VT * math.log(current / 7.19e-18) - 0.03  # rough, only for the printed estimate
    vtop_mid = veb + R4_TOTAL * current
    heights = tap_heights(r1, R4_TOTAL, K_TAP, vtop_mid)
    units = [b - a for a, b in zip(heights, heights[1:])]
    string = sum(units)
    low = heights[0]
    generic = F_GENERIC * R4_TOTAL - string
    mid = R4_TOTAL - low - string - generic
    return dict(r1=r1, current=current, vtop_mid=vtop_mid, units=units, low=low, generic=generic, mid=mid, string=string)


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
    ports = ["VTOP", "VSS", *[f"TA{code}" for code in range(CODES)], "TB", "A", "B"]
    for index, net in enumerate(ports):
        sheet.port(index, net)
    sheet.text(-400, -1000, "Generated by scripts/ptat_core.py from the core's equations; edit the script, not this file.", 0.3)
    sheet.text(-400, -960, "Clamped PTAT core: the error amplifier forces TA(code) = TB, so both branches carry "
               f"VT ln 8 / R1 = {values['current'] * 1e6:.2f} uA at 27 C and VTOP = VEB1 + (R4/R1) VT ln 8.", 0.3)

    # branches: A over Q1, B over R1 over Q2
    string_ohms = values["units"]
    for side, x in (("A", 0), ("B", 600)):
        top = "VTOP"
        y = -700
        sheet.resistor(x, y, f"R4{side}G", "res_generic_po", 1, generic_po_length(1, values["generic"]), top, f"G{side}")
        sheet.capacitor(x + 200, y, f"Cw{side}", "60f", f"G{side}")
        y += 100
        node = "TA" if side == "A" else "SB"
        sheet.resistor(x, y, f"R4{side}H", "res_high_po", HP_WIDTH, high_po_length(HP_WIDTH, values["mid"]), f"G{side}", f"{node}31")
        y += 100
        for unit in reversed(range(CODES - 1)):
            upper, lower = f"{node}{unit + 1}", f"{node}{unit}"
            if side == "B" and unit == (CODES - 1) // 2:
                half = generic_po_length(STRING_WIDTH, string_ohms[unit] / 2)
                sheet.resistor(x, y, f"RT{side}{unit}U", "res_generic_po", STRING_WIDTH, half, upper, "TB")
                y += 70
                sheet.resistor(x, y, f"RT{side}{unit}L", "res_generic_po", STRING_WIDTH, half, "TB", lower)
            else:
                sheet.resistor(x, y, f"RT{side}{unit}", "res_generic_po", STRING_WIDTH,
                               generic_po_length(STRING_WIDTH, string_ohms[unit]), upper, lower)
            y += 70
        sheet.resistor(x, y + 30, f"R4{side}L", "res_high_po", HP_WIDTH, high_po_length(HP_WIDTH, values["low"]), f"{node}0", side)
    sheet.resistor(600, 2200, "R1", "res_high_po", HP_WIDTH, R1_LENGTH, "B", "C")
    sheet.pnp(0, 2300, "Q1", "A")
    for index, letter in enumerate("ABCDEFGH"):
        sheet.pnp(600 + 150 * index, 2400, f"Q2{letter}", "C")

    # sizes and reasons
    sheet.text(220, -740, f"R4 = {R4_TOTAL / 1e3:.1f} kohm a branch, of which f = {F_GENERIC} is res_generic_po "
               "(tc1 892 against 514 ppm/K), so R4/R1 rises by about f x 378 ppm/K against the VEB curvature.")
    sheet.text(220, -710, "f is bounded by the spread: the sheets vary apart (sigma 3.5 % and 2.5 %), so R4/R1 moves "
               "VTOP by 5.2 f % at 3 sigma, 2.6 % at f = 0.5; with offsets and corners that stays inside the +-3.875 % trim.")
    sheet.text(220, -680, "The kit's process Monte Carlo does not move the poly sheets in ngspice, so this bound is "
               "set here by hand; full cancellation would need f ~ 2.")
    sheet.text(220, -600, f"high_po part of R4, w = {HP_WIDTH} um: mid {values['mid'] / 1e3:.2f} kohm")
    sheet.text(220, -500, f"graded string, res_generic_po w = {STRING_WIDTH} um: {min(string_ohms):.1f} to "
               f"{max(string_ohms):.1f} ohm, each code +0.25 % of VTOP; TB sits at the electrical middle of codes 15 and 16")
    sheet.text(220, -470, f"tap height k = {K_TAP}: the error amplifier's common mode stays at 0.55 to 0.95 V over corners")
    sheet.text(820, 2170, f"R1 {values['r1'] / 1e3:.2f} kohm sets {values['current'] * 1e6:.2f} uA a branch")
    sheet.text(220, 2260, "Q1 one unit, Q2 eight repeated units (each its own mismatch draw); 3x3 common centroid, Q1 in the centre")
    sheet.text(220, -630, "wire estimate: 60 fF for the generic segment's routing", 0.15)
    return "\n".join(sheet.lines) + "\n"


def main():
    values = design()
    target = Path(__file__).resolve().parent.parent / "xschem" / "ptat_core.sch"
    target.write_text(schematic(values))
    units = ", ".join(f"{ohms:.1f}" for ohms in values["units"])
    print(f"R1 {values['r1']:.0f} ohm, I {values['current'] * 1e6:.3f} uA, string {values['string']:.0f} ohm")
    print(f"low {values['low']:.0f}, mid {values['mid']:.0f}, generic {values['generic']:.0f} ohm")
    print(f"units: {units}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
