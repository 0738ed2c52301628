"""What the block benches share: their temperatures and conditions, the lines that open a deck, the
pins' drivers, and the readings of .noise and of a transient."""

import math
import re
from pathlib import Path

from .. import bench
from ..search import BITS
from .numerics import ModelError

CODES = 2 ** BITS
# The fits take their points here, none on the comparison grid (every 5 C from -40 to 125 C) and
# none at 27 C: every 15 C from -42.5 to 122.5 C, and 127.5 C to hold the top end.
FIT_TEMPERATURES = [-42.5 + 15 * index for index in range(12)] + [127.5]
# the model's parameters are taken at the corner's supply and the full ADC load
FIT_LOAD = 100e-6
# The amplifiers' supply terms are slopes taken at the middle of the specification's supply range,
# 1.84 V, from 50 mV either side: for a law with a curvature of second order that slope is the chord
# from 1.7 to 1.98 V, which the model then follows from the fit's supply to either end. The core's law
# bends more than that (vi's copy, core.py), so its term is the chord itself.
SUPPLY_RANGE = (1.7, 1.98)
SUPPLY_MIDDLE = sum(SUPPLY_RANGE) / 2
SUPPLY_STEP = 0.05
NOISE_BAND = (10, 100e3)
NOISE_POINTS_PER_DECADE = 20
# A VTOP source stands in for the error amplifier's drive, through a small resistance (the closed
# loop's own output resistance at VTOP was not measured); the branches' few microamperes drop about
# 0.1 mV on it, so the benches read VTOP at the node itself.
VTOP_SOURCE_OHMS = 10
# where each search for the core's balance starts: about V_t, the VTOP of zero slope
VTOP_GUESS = 1.12
# the curvature lever's current source, as the top wires it (spice/eistrim.spice): S3 on X3 at the core
LEVER_SOURCE = "xvi vdd 0 vtop nb_ea x3 x3 e3 a vh vi"


def wire_loads(*nets):
    """The top's wire estimates (its Cw<NET> lines in spice/eistrim.spice) on the named nets, as the
    bench's capacitors to ground, so that a block bench loads its nets as the top does."""
    top = (Path(__file__).resolve().parents[2] / bench.TOP).read_text()
    found = {}
    for name, net, value in re.findall(r"^Cw(\w+)\s+(\w+)\s+VSS\s+(\S+)\s*$", top, re.IGNORECASE | re.MULTILINE):
        found.setdefault(net.lower(), []).append((name.lower(), value))
    missing = [net for net in nets if net not in found]
    if missing:
        raise ModelError(f"{bench.TOP} has no wire estimate on {', '.join(missing)}")
    # a net may carry more than one wire (X3: the force and the sense line), each its own capacitor
    return "\n".join(f"cw{name} {net} 0 {value}" for net in nets for name, value in found[net])


def opening(run, title):
    return f"""\
* {title} ({run.corner or 'no corner'})
.include "{run.header}"
.include "{run.netlist}"
"""


def supply_pin(vdd, ac=False):
    return f"vsupply supply 0 dc {vdd!r}{' ac 1' if ac else ''}\nrsupply supply vdd 1"


def select_pins(code=None, ramp=None, vdd=None):
    """The trim switches' 32 selects, each from a source through 1 kohm, as the decoder drives them:
    static at 0 V (set by select), or with the select of code rising with the supply's ramp."""
    lines = []
    for index in range(CODES):
        drive = f"pwl(0 0 {ramp!r} {vdd!r})" if ramp is not None and index == code else "dc 0"
        lines += [f"vsel{index} sel{index}_drive 0 {drive}", f"rsel{index} sel{index}_drive sel{index} 1k"]
    return "\n".join(lines)


def select(session, code, vdd):
    """One-hot select of code at the supply's level, the decoder's function, the rest at 0 V."""
    for index in range(CODES):
        session.alter(f"vsel{index}", vdd if index == code else 0.0)


def rng_pin(vdd, rng):
    return f"vrng rng_drive 0 dc {vdd * rng!r}\nrrng rng_drive rng 1k"


def lever_blocks():
    """vi with what feeds it and what it loads: the bias (NB_EA) and the range divider (VH) with its filter."""
    return f"""{LEVER_SOURCE}
xbias vdd 0 vtop nb_ea nb_fol bias
xdiv vtop 0 vdd rng vsel vh rng_div
xlpf vsel vfilt 0 lpf"""


def lever_nodesets(vdd):
    """vi's output gate reaches ground only through its amplifier, off at Newton's all-zero start (as the
    amplifiers' N1): vi starts near its working point, as the whole-circuit decks do."""
    return f"v(x3)={VTOP_GUESS!r} v(xvi.en)={vdd!r} v(xvi.g)={vdd - 0.9!r}"


def selects():
    return " ".join(f"sel{index}" for index in range(CODES))


def taps():
    return " ".join(f"ta{index}" for index in range(CODES))


def code_level(rng, code):
    """The level that the trim bench holds each code to, at one RNG setting."""
    return bench.code_level(bench.LEVELS[rng], code)


def noise_points():
    low, high = NOISE_BAND
    return round(math.log10(high / low) * NOISE_POINTS_PER_DECADE) + 1


def noise_density(session, output, source):
    """(frequencies, output V/sqrt(Hz), input-referred density) of .noise over the noise band, at
    the operating point that the session's last analysis left (checked there by its caller)."""
    low, high = NOISE_BAND
    points = noise_points()
    totals = session.analysis(f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}")
    # plot numbers run on from earlier sessions in the same process, so the spectrum's plot is found by its title
    spectra = [line.split()[0] for line in session.command("setplot") if "Noise Spectral Density" in line]
    if len(spectra) != 1:
        raise ModelError(f"expected one noise spectrum after .noise, found {spectra}")
    frequencies = session.vector(spectra[0], "frequency", points)
    density = session.vector(spectra[0], "onoise_spectrum", points)
    referred = session.vector(spectra[0], "inoise_spectrum", points)
    session.command(f"destroy {spectra[0]} {totals}")
    return frequencies, density, referred


def transfer(session, expression):
    """|expression| of an AC run over the noise band, at the frequencies of noise_density."""
    low, high = NOISE_BAND
    plot = session.analysis(f"ac dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}")
    session.command(f"let transfer = mag({expression})")
    values = session.vector(plot, "transfer", noise_points())
    session.command(f"destroy {plot}")
    return values


def transient(session, command, nodes):
    """(times, {node: volts}) of one transient run."""
    plot = session.analysis(command)
    printed = " ".join(session.command("print length(time)"))
    match = re.search(r"=\s*([0-9.e+-]+)", printed)
    if not match:
        raise ModelError(f"can't read the length of the transient from {printed!r}")
    length = round(float(match.group(1)))
    times = session.vector(plot, "time", length)
    values = {node: session.vector(plot, node, length) for node in nodes}
    session.command(f"destroy {plot}")
    return times, values
