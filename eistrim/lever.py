"""The curvature lever's bench: the core alone under a VTOP source, with no amplifier loop.

The core here is the trim switches (their selects from sources, one-hot, as the decoder drives them),
the PTAT core with Q3, R_NL and R3, vi (the lever's current I3 = 2 VTOP / R3), the bias (vi's tail
hangs on NB_EA), the range divider (vi's threshold VH is its tap) and the filter on the divider's
output, each net loaded with the top's wire estimates. VTOP comes from a source through 10 ohm; at
each temperature a search on that source finds the VTOP at which the taps that the error amplifier
compares are equal (INA = TB). Benches run by signoff:

    python3 -m eistrim.lever sweep [--jobs N]    the lever over R_NL and R3 (lever/lever.toml, make lever)
    python3 -m eistrim.lever cliff [--short-nl] [--temperatures=T1,T2,..]
                                                 the margins of the core's second resting state
                                                 (signoff/eistrim.toml; with the what-if, lever/lever.toml)

and `python3 -m eistrim.lever record ...` writes doc/lever.md from make lever's runs.

sweep: for each variant of the core (the generator scripts/ptat_core.py with NL_LENGTH and R3_UNITS
set, its own design() and devices() written out as a subcircuit in the run folder), VTOP(T) from -40
to 125 C at codes 0, 16 and 31; at code 16 the curvature left after a straight-line fit (the box of
the fit's residual) and the line's slope; the code of zero slope, interpolated between codes, its
VTOP at 27 C (V_t) and the box TC there.

cliff: with vi forced on, the core has a second resting state: below a VTOP (the cliff) the lever's
current holds Q2's emitter up and INA - TB turns negative, so the loop would pull VTOP down, not up.
vi as built releases its current only once Q1's emitter A lies below VH. The release must lie above
the cliff and below the working VTOP. The bench trims the core alone at 27 C, then at -40 C (the
working margin is least there) and 125 C (the release margin is least there) finds the working VTOP
(INA = TB with vi as built), the release (vi's enable EN at half the supply, VTOP rising) and the
cliff (the lowest VTOP of the window, ending at the working point, where INA - TB > 0, with a copy of
vi whose enable is tied on: a what-if of the block, not the product), and prints both margins in mV.
With --short-nl it also finds the cliff of a generated core with R_NL a third under its value.
"""

import argparse
import csv
import importlib.util
import math
import multiprocessing
import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench
from .bench import BenchError
from .boxtc import box_tc_ppm
from .model import decks
from .model.numerics import ModelError, find_zero, least_squares
from .ngspice import Session, SimulationError
from .search import SearchError, search

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "scripts" / "ptat_core.py"

SWEEP = bench.SWEEP
TRIM_TEMPERATURE = bench.TRIM_TEMPERATURE
MID_CODE = 16
END_CODES = (0, 31)
# the variants of make lever: R_NL of NL_UNITS units of these lengths (um), R3 of these many units of R1
NL_LENGTHS = (28.0, 32.0, 36.0, 40.0, 44.0)
R3_UNITS = (20, 26, 32)

# the cliff: at -40 C the working margin is least, at 125 C the release margin (27 C lies between)
CLIFF_TEMPERATURES = (-40, 125)
# the scan of INA - TB against the VTOP source, from the working point down in SCAN_STEP until the
# window ends (never under SCAN_FLOOR), then each crossing searched to CROSSING_TOLERANCE on the source
SCAN_FLOOR = 0.3
SCAN_STEP = 20e-3
CROSSING_TOLERANCE = 100e-6
# R_NL a third under its value: the cliff's distance from the lever's best weight; its balance is
# searched up to this far above the committed core's
SHORT_NL = 2 / 3
SHORT_NL_ABOVE = 0.05
# a balance outside this window is the wrong operating point, not a measurement
VTOP_WINDOW = (0.95, 1.30)
# the balance: a bracket of BALANCE_STEP either side of the guess, moved on (at most BALANCE_MOVES
# times) towards the zero, then regula falsi on INA - TB to BALANCE_TOLERANCE (a few nV of VTOP)
BALANCE_STEP = 3e-3
BALANCE_MOVES = 20
BALANCE_TOLERANCE = 1e-10


class LeverError(RuntimeError):
    pass


# ---- measurements (pure functions) ----

def line_fit(xs, ys):
    """(value at x = 0, slope) of the least-squares straight line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise LeverError(f"a line needs two points or more, as many x as y ({len(xs)} against {len(ys)})")
    intercept, slope = least_squares([[1.0] * len(xs), list(xs)], list(ys))
    return intercept, slope


def interpolate(xs, ys, x):
    """ys at x, linear between the two neighbouring points of a rising xs (no extrapolation)."""
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise LeverError("interpolation needs two points or more on a rising axis")
    if not xs[0] <= x <= xs[-1]:
        raise LeverError(f"{x} lies outside {xs[0]} to {xs[-1]}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def curvature(temperatures, volts, reference):
    """(curvature in ppm/C, slope in V/C) of a sweep: the slope of its straight-line fit, and the box
    of what the line leaves, (max - min of the residual) / (reference (Tmax - Tmin))."""
    intercept, slope = line_fit(temperatures, volts)
    if not reference > 0 or not temperatures[-1] > temperatures[0]:
        raise LeverError("the curvature needs a positive reference and rising temperatures")
    residual = [value - (intercept + slope * t) for t, value in zip(temperatures, volts)]
    return (max(residual) - min(residual)) / (reference * (temperatures[-1] - temperatures[0])) * 1e6, slope


def zero_crossings(xs, ys):
    """Every x at which ys changes sign between neighbouring points, linear between them, as
    (x, rising) pairs; a point exactly at zero counts once, with the sign of the points around it."""
    found = []
    for index in range(len(xs) - 1):
        (x0, y0), (x1, y1) = (xs[index], ys[index]), (xs[index + 1], ys[index + 1])
        if y0 == 0:
            continue
        if y1 == 0:
            # the sign after the zero decides; a touch of zero without a change is no crossing
            after = next((y for y in ys[index + 2:] if y != 0), None)
            if after is not None and (after > 0) != (y0 > 0):
                found.append((x1, after > 0))
            continue
        if (y0 > 0) != (y1 > 0):
            found.append((x0 - y0 * (x1 - x0) / (y1 - y0), y1 > 0))
    return found


def zero_slope_code(codes, slopes):
    """(code, inside) where the slope crosses zero, linear between the measured codes; outside the
    measured codes the line through the two nearest is extended and inside is False."""
    if len(codes) != len(slopes) or len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise LeverError("a zero-slope code needs two codes or more, rising")
    for (c0, s0), (c1, s1) in zip(zip(codes, slopes), zip(codes[1:], slopes[1:])):
        if s0 == 0:
            return c0, True
        if s0 * s1 <= 0:
            return c0 - s0 * (c1 - c0) / (s1 - s0), True
    # no change of sign: extend the end segment nearer to zero
    (c0, s0), (c1, s1) = (zip(codes[:2], slopes[:2]) if abs(slopes[0]) < abs(slopes[-1])
                          else zip(codes[-2:], slopes[-2:]))
    if s1 == s0:
        raise LeverError("the slope does not move with the code")
    return c0 - s0 * (c1 - c0) / (s1 - s0), False


def window_floor(vtops, differences, working):
    """The cliff: the lowest VTOP of the window below the working point where INA - TB > 0.

    Walking down from the highest point below the working VTOP while the difference stays positive,
    the window ends at the first point where it is zero or negative; the crossing there is linear
    between the two points. Returns (cliff, index of the last positive point): cliff is None when the
    difference stays positive down to the lowest point (no second state in the range), and the
    working VTOP itself when the point just below it is not positive (no window at all)."""
    below = [index for index, vtop in enumerate(vtops) if vtop < working]
    if not below:
        raise LeverError(f"no point of the scan lies below the working VTOP {working}")
    if any(b <= a for a, b in zip(vtops, vtops[1:])):
        raise LeverError("the scan's VTOP must rise")
    top = below[-1]
    if not differences[top] > 0:
        return working, None
    index = top
    while index > 0 and differences[index - 1] > 0:
        index -= 1
    if index == 0:
        return None, 0
    v0, d0, v1, d1 = vtops[index - 1], differences[index - 1], vtops[index], differences[index]
    return v0 - d0 * (v1 - v0) / (d1 - d0), index


def release_point(vtops, enable, working, level):
    """The VTOP at which vi's enable rises through level, on the way up to the working point: walking
    down from the highest point below it while the enable stays above level; None if it never falls."""
    below = [index for index, vtop in enumerate(vtops) if vtop < working]
    if not below:
        raise LeverError(f"no point of the scan lies below the working VTOP {working}")
    index = below[-1]
    if not enable[index] > level:
        raise LeverError(f"vi is not released just under the working VTOP (EN {enable[index]:.3f} V at "
                         f"{vtops[index]:.4f} V)")
    while index > 0 and enable[index - 1] > level:
        index -= 1
    if index == 0:
        return None, 0
    v0, e0, v1, e1 = vtops[index - 1], enable[index - 1], vtops[index], enable[index]
    return v0 + (level - e0) * (v1 - v0) / (e1 - e0), index


def bisect(function, low, high, tolerance, fractions=(0.5, 0.3, 0.7), skip=()):
    """(x, low, high) where function changes sign between low and high: the bracket cut until it is
    under tolerance, x then linear between its ends. A cut at the middle that raises one of skip (a
    point with no operating point) is tried at the other fractions of the bracket before it fails."""
    f_low, f_high = function(low), function(high)
    if f_low == 0 or f_high == 0:
        x = low if f_low == 0 else high
        return x, x, x
    if (f_low > 0) == (f_high > 0):
        raise LeverError(f"no change of sign between {low!r} ({f_low:.4g}) and {high!r} ({f_high:.4g})")
    while high - low > tolerance:
        for fraction in fractions:
            middle = low + fraction * (high - low)
            try:
                f_middle = function(middle)
                break
            except skip as error:
                failure = error
        else:
            raise LeverError(f"no point of the bracket {low!r} to {high!r} could be measured: {failure}")
        if f_middle == 0:
            return middle, middle, middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return low - f_low * (high - low) / (f_high - f_low), low, high


# ---- the core's variants, from the generator ----

def generator():
    """A fresh copy of scripts/ptat_core.py as a module, so that one variant's settings can't reach another."""
    spec = importlib.util.spec_from_file_location("ptat_core_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def variant_name(nl_length, r3_units):
    return f"ptat_core_nl{nl_length:g}_r3x{r3_units}".replace(".", "p")


@dataclass
class Variant:
    name: str
    nl_length: float
    r3_units: int
    nl_units: int
    values: dict
    text: str
    built: bool


def core_subcircuit(module, name):
    """The core's subcircuit as the generator draws it (its devices() and the schematic's pnps)."""
    values = module.design()
    ports = ["VTOP", "VSS", *[f"TA{code}" for code in range(module.CODES)], "TB", "A", "B", "E3", "X3"]
    lines = [f".subckt {name} " + " ".join(ports)]
    for device, model, width, length, top, bottom in module.devices(values):
        if model == "res_high_po":
            lines.append(f"X{device} {bottom} {top} VSS sky130_fd_pr__res_high_po W={width} L={length:.3f} mult=1 m=1")
        elif model == "res_generic_po":
            lines.append(f"X{device} {bottom} {top} sky130_fd_pr__res_generic_po W={width} L={length:.3f} m=1")
        else:
            raise LeverError(f"the generator lists a {model}, which this writer does not know")
    pnp = "sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1"
    lines.append(f"XQ1 VSS VSS A {pnp}")
    lines.append(f"XQ3 VSS VSS E3 {pnp}")
    lines += [f"XQ2{letter} VSS VSS C {pnp}" for letter in "ABCDEFGH"[:module.RATIO]]
    lines += [f"XQD{index} VSS VSS VSS {pnp}" for index in range(module.DUMMY_PNPS)]
    lines.append(".ends")
    return values, lines


def variant(nl_length, r3_units):
    """A core with R_NL of units of nl_length and R3 of r3_units units, typed out by the generator."""
    module = generator()
    built = (nl_length, r3_units) == (module.NL_LENGTH, module.R3_UNITS)
    module.NL_LENGTH, module.R3_UNITS = float(nl_length), int(r3_units)
    name = variant_name(nl_length, r3_units)
    values, lines = core_subcircuit(module, name)
    head = [f"* {name}: generated by eistrim/lever.py from scripts/ptat_core.py (design() and devices()) with",
            f"* NL_LENGTH = {nl_length:g} um and R3_UNITS = {r3_units}; every other size the generator's own"
            + (" (these are its committed values)." if built else "."),
            f"* R_NL {values['r_nl'] / 1e3:.2f} kohm, R3 {values['r3'] / 1e3:.1f} kohm, I3 {values['i3'] * 1e6:.2f} uA "
            f"at 27 C by the generator's equations."]
    return Variant(name, float(nl_length), int(r3_units), module.NL_UNITS, values, "\n".join(head + lines) + "\n", built)


def short_nl_length(factor=SHORT_NL):
    """The unit length (um, on the grid) that makes R_NL factor times its committed value."""
    module = generator()
    ohms = factor * module.high_po(module.HP_WIDTH, module.NL_LENGTH)
    return module.snap(module.high_po_length(module.HP_WIDTH, ohms))


# ---- vi forced on: a what-if of the block, not the product ----

def subcircuit_text(netlist, name):
    """The lines of one subcircuit in a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + raw[1:].strip()
            continue
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(raw.rstrip())
            if words and words[0].lower() == ".ends":
                return lines
    raise LeverError(f"no subcircuit {name} in the netlist" if not inside else f"subcircuit {name} has no .ends")


def forced_on(vi_lines, name="vi_forced_on", enable="EN", supply="VDD"):
    """A copy of vi whose enable is tied on: every MOS gate on EN goes to VDD (the tail's switch MEN
    conducts and the pull-up MPOFF stays off); the comparator and inverter stay, driving EN alone."""
    out, moved = [], []
    for line in vi_lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = name
        elif words[0][0].lower() == "x" and len(words) > 5 and "fet" in " ".join(words[5:6]).lower():
            if words[2].lower() == enable.lower():
                words[2] = supply
                moved.append(words[0])
        out.append(" ".join(words))
    if not moved:
        raise LeverError(f"no MOS gate of vi sits on {enable}: the what-if can't tie it on")
    head = [f"* {name}: a what-if of vi, not the product. Generated by eistrim/lever.py from the run's vi:",
            f"* the gates of {', '.join(moved)} moved from {enable} to {supply}, so vi's current flows whatever",
            "* its comparator says."]
    return "\n".join(head + out) + "\n", moved


# ---- the bench ----

def deck(run, path, core="ptat_core", vi="vi", includes=()):
    extra = "\n".join(f'.include "{include}"' for include in includes)
    text = f"""\
* Eistrim lever bench: trim switches, PTAT core ({core}), vi ({vi}), bias and range divider under a
* VTOP source, no amplifier loop ({run.corner or 'no corner'})
.include "{run.header}"
.include "{run.netlist}"
{extra}
{decks.supply_pin(run.vdd)}
{decks.select_pins()}
{decks.rng_pin(run.vdd, run.rng)}
* VTOP from a source through 10 ohm, in place of the error amplifier's output device
vtop_drive vtop_source 0 dc 1.12
rtop vtop_source vtop {decks.VTOP_SOURCE_OHMS}

xmux vdd 0 {decks.selects()} {decks.taps()} ina trim_mux
xptat vtop 0 {decks.taps()} tb a b e3 x3 {core}
xvi vdd 0 vtop nb_ea x3 x3 e3 a vh {vi}
xbias vdd 0 vtop nb_ea nb_fol bias
xdiv vtop 0 vdd rng vsel vh rng_div
* the divider's tap into its next stage, the filter (the follower's gate beyond draws no current)
xlpf vsel vfilt 0 lpf
* the top's wire estimates; the error amplifier's, the start-up's and the follower's gates draw no current
{decks.wire_loads("vtop", "ina", "tb", "nb_ea", "e3", "x3", "a", "vh", "nb_fol")}
.nodeset {decks.lever_nodesets(run.vdd)}
.end
"""
    path.write_text(text)
    return path


def check_balance(point, where):
    if not VTOP_WINDOW[0] <= point.vtop <= VTOP_WINDOW[1]:
        raise LeverError(f"wrong operating point at {where}: VTOP {point.vtop:.4f} V lies outside "
                         f"{VTOP_WINDOW[0]} to {VTOP_WINDOW[1]} V")


def enabled(session, temperature, vdd, where):
    """vi's enable at the present source: it must be released at a working point."""
    level = session.operating_point(temperature, ["xvi.en"])["xvi.en"]
    if not level > 0.9 * vdd:
        raise LeverError(f"vi is not released at {where} (EN {level:.3f} V of {vdd:g} V)")
    return level


@dataclass
class Balance:
    source: float
    vtop: float


def bracket(function, guess, step, moves):
    """(low, high) with function of opposite signs at the two ends: guess - step to guess + step,
    moved on by its own width towards the side where the zero lies, at most moves times."""
    low, high = guess - step, guess + step
    for _ in range(moves + 1):
        f_low, f_high = function(low), function(high)
        if (f_low > 0) != (f_high > 0) or f_low == 0 or f_high == 0:
            return low, high
        # both of one sign: the zero lies on the side of the smaller magnitude
        shift = (high - low) if abs(f_high) < abs(f_low) else -(high - low)
        low, high = low + shift, high + shift
    raise LeverError(f"no change of sign within {moves} moves of {2 * step * 1e3:g} mV from {guess:.4f} V")


def find_balance(session, temperature, guess, where):
    """The VTOP where INA = TB at one temperature, searched on the VTOP source from guess; every
    operating point is kept, so that no source value is run twice."""
    points = {}

    def difference(source):
        if source not in points:
            session.alter("vtop_drive", source)
            points[source] = session.operating_point(temperature, ["vtop", "ina", "tb"])
        return points[source]["ina"] - points[source]["tb"]

    try:
        low, high = bracket(difference, guess, BALANCE_STEP, BALANCE_MOVES)
        source, _ = find_zero(difference, low, high, BALANCE_TOLERANCE)
    except (LeverError, ModelError) as error:
        raise LeverError(f"no balance at {where}: {error}") from None
    difference(source)
    session.alter("vtop_drive", source)
    point = Balance(source, points[source]["vtop"])
    check_balance(point, where)
    return point


@dataclass
class Sweep:
    temperatures: list
    vtop: dict          # code -> VTOP at each temperature
    vtop27: dict        # code -> VTOP at 27 C


def sweep_variant(run, core, includes, log):
    low, high, step = SWEEP
    temperatures = [low + index * step for index in range(round((high - low) / step) + 1)]
    path = deck(run, run.folder / f"lever_{core}.spice", core=core, includes=includes)
    vtop, vtop27 = {}, {}
    with Session(path, run.folder / f"lever_{core}.log") as session:
        guess = 1.12
        for code in (MID_CODE, *END_CODES):
            decks.select(session, code, run.vdd)
            scale = decks.code_level(run.rng, code) / decks.code_level(run.rng, MID_CODE)
            point = find_balance(session, TRIM_TEMPERATURE, guess * scale, f"{core}, code {code}, 27 C")
            enabled(session, TRIM_TEMPERATURE, run.vdd, f"{core}, code {code}, 27 C")
            vtop27[code] = point.vtop
            if code == MID_CODE:
                guess = point.source
            values, start = [], point.source
            for temperature in temperatures:
                point = find_balance(session, temperature, start, f"{core}, code {code}, {temperature} C")
                values.append(point.vtop)
                start = point.source
                if temperature in (temperatures[0], temperatures[-1]):
                    # vi must be released at both ends (its margin is least at the cold end)
                    enabled(session, temperature, run.vdd, f"{core}, code {code}, {temperature} C")
            vtop[code] = values
            log(f"{core}, code {code}: VTOP {vtop27[code]:.5f} V at 27 C, {min(values):.5f} to {max(values):.5f} V")
    return Sweep(temperatures, vtop, vtop27)


@dataclass
class Lever:
    variant: Variant
    curvature_ppm: float
    slope_uv: float
    slope_ppm: float
    zero_code: float
    inside: bool
    vt: float
    trimmed_box_ppm: float
    vtop_mid: float


def evaluate(variant, sweep):
    """The table's figures of one variant from its sweeps."""
    temperatures = sweep.temperatures
    mid = sweep.vtop[MID_CODE]
    curvature_ppm, slope = curvature(temperatures, mid, sweep.vtop27[MID_CODE])
    codes = sorted(sweep.vtop)
    slopes = [line_fit(temperatures, sweep.vtop[code])[1] for code in codes]
    code, inside = zero_slope_code(codes, slopes)
    if inside:
        vt = interpolate(codes, [sweep.vtop27[c] for c in codes], code)
        curve = [interpolate(codes, [sweep.vtop[c][index] for c in codes], code) for index in range(len(temperatures))]
        trimmed = box_tc_ppm(temperatures, curve, vt)
    else:
        # beyond the trim: V_t on the line through the two nearest codes, no box
        pair = codes[:2] if code < codes[0] else codes[-2:]
        v0, v1 = sweep.vtop27[pair[0]], sweep.vtop27[pair[1]]
        vt = v0 + (v1 - v0) * (code - pair[0]) / (pair[1] - pair[0])
        trimmed = math.nan
    return Lever(variant, curvature_ppm, slope * 1e6, slope / sweep.vtop27[MID_CODE] * 1e6, code, inside, vt, trimmed,
                 sweep.vtop27[MID_CODE])


def sweep_one(task):
    """One variant's sweep and figures, in a process of its own (one ngspice session a process)."""
    run, nl_length, r3_units = task
    each = variant(nl_length, r3_units)
    path = run.folder / f"{each.name}.spice"
    path.write_text(each.text)
    lines = []
    try:
        sweep = sweep_variant(run, each.name, [path], lines.append)
        write_sweep(run.folder / f"{each.name}_vtop.csv", sweep)
        return evaluate(each, sweep), lines, None
    except (LeverError, SimulationError, ModelError, ValueError, OSError) as error:
        return None, lines, f"{each.name}: {error}"


def run_sweep(run, log, jobs=1):
    tasks = [(run, nl_length, r3_units) for r3_units in R3_UNITS for nl_length in NL_LENGTHS]
    levers, errors = [], []
    with multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1) as pool:
        for lever, lines, error in pool.imap(sweep_one, tasks):
            for line in lines:
                log(line)
            if error:
                errors.append(error)
                log(f"failed: {error}")
            else:
                levers.append(lever)
                log(row_text(lever))
    if errors:
        raise LeverError(f"{len(errors)} of {len(tasks)} variants failed: " + "; ".join(errors))
    write_table(run.folder / "lever.csv", levers)
    built = [lever for lever in levers if lever.variant.built]
    if len(built) != 1:
        raise LeverError("the committed core is not one of the variants")
    chosen, best = built[0], min(levers, key=lambda lever: lever.curvature_ppm)
    return [("curvature_ppm", chosen.curvature_ppm), ("slope_uv_per_c", chosen.slope_uv),
            ("zero_slope_code", chosen.zero_code), ("vt_v", chosen.vt), ("trimmed_box_ppm", chosen.trimmed_box_ppm),
            ("least_curvature_ppm", best.curvature_ppm)]


def write_sweep(path, sweep):
    codes = sorted(sweep.vtop)
    bench.write_csv(path, ["temp_c", *[f"vtop_code{code}_v" for code in codes]],
                    [(t, *[sweep.vtop[code][index] for code in codes]) for index, t in enumerate(sweep.temperatures)])


TABLE_HEADER = ["variant", "nl_units", "nl_length_um", "r_nl_kohm", "r3_units", "r3_kohm", "i3_ua", "vtop_mid_v",
                "curvature_ppm", "slope_uv_per_c", "slope_ppm", "zero_slope_code", "inside", "vt_v", "trimmed_box_ppm",
                "built"]


def write_table(path, levers):
    rows = []
    for lever in levers:
        values = lever.variant.values
        rows.append([lever.variant.name, lever.variant.nl_units, lever.variant.nl_length, values["r_nl"] / 1e3,
                     lever.variant.r3_units, values["r3"] / 1e3, values["i3"] * 1e6, lever.vtop_mid,
                     lever.curvature_ppm, lever.slope_uv, lever.slope_ppm, lever.zero_code, int(lever.inside), lever.vt,
                     lever.trimmed_box_ppm, int(lever.variant.built)])
    bench.write_csv(path, TABLE_HEADER, rows)


def row_text(lever):
    return (f"{lever.variant.name}: curvature {lever.curvature_ppm:.2f} ppm/C, slope {lever.slope_uv:+.2f} uV/C at code "
            f"{MID_CODE}, zero slope at code {lever.zero_code:.2f}{'' if lever.inside else ' (beyond the trim)'}, "
            f"V_t {lever.vt:.4f} V")


# ---- the cliff ----

@dataclass
class Scan:
    sources: list
    vtop: list
    difference: list
    enable: list


def walk_down(session, temperature, top_source, done):
    """INA - TB and vi's enable from the VTOP source top_source downwards in SCAN_STEP, one operating
    point a step, until done(scan) holds; the scan holds its points lowest first."""
    rows, source = [], top_source
    while source >= SCAN_FLOOR - 1e-12:
        session.alter("vtop_drive", source)
        point = session.operating_point(temperature, ["vtop", "ina", "tb", "xvi.en"])
        rows.append((source, point["vtop"], point["ina"] - point["tb"], point["xvi.en"]))
        found = Scan(*map(list, zip(*reversed(rows))))
        if done(found):
            return found
        source -= SCAN_STEP
    raise LeverError(f"at {temperature} C the scan reached {SCAN_FLOOR} V of VTOP without finding its end; "
                     "the floor must be lower")


def fell_after_rise(values, level=0.0):
    """True once the lowest value is at or under level and some value above it is over level."""
    return values[0] <= level and any(value > level for value in values[1:])


def refine(session, temperature, low, high, measure):
    """(source, VTOP node) where measure(point) changes sign between the sources low and high: by
    bisection on the source to CROSSING_TOLERANCE, the node linear between the last bracket's ends (no
    operating point is run at the crossing itself, where vi's comparator sits at its switching point)."""
    nodes = {}

    def value(source):
        session.alter("vtop_drive", source)
        point = session.operating_point(temperature, ["vtop", "ina", "tb", "xvi.en"])
        nodes[source] = point["vtop"]
        return measure(point)

    source, low, high = bisect(value, low, high, CROSSING_TOLERANCE, skip=(SimulationError,))
    if high == low:
        return source, nodes[source]
    return source, nodes[low] + (nodes[high] - nodes[low]) * (source - low) / (high - low)


def difference(point):
    return point["ina"] - point["tb"]


def trim_code(session, run, log):
    """The core's own 27 C trim: the code whose balance lies nearest the VTOP that puts the range
    divider's selected tap at its level (the divider's ratio read at code 16)."""
    decks.select(session, MID_CODE, run.vdd)
    point = find_balance(session, TRIM_TEMPERATURE, 1.12, f"code {MID_CODE}, {TRIM_TEMPERATURE} C")
    ratio = session.operating_point(TRIM_TEMPERATURE, ["vsel", "vtop"])
    target = bench.LEVELS[run.rng] / (ratio["vsel"] / ratio["vtop"])
    balances = {MID_CODE: point}

    def measure(code):
        decks.select(session, code, run.vdd)
        if code not in balances:
            scale = decks.code_level(run.rng, code) / decks.code_level(run.rng, MID_CODE)
            balances[code] = find_balance(session, TRIM_TEMPERATURE, point.source * scale,
                                          f"code {code}, {TRIM_TEMPERATURE} C")
        return balances[code].vtop

    try:
        found = search(measure, target)
    except SearchError as error:
        raise LeverError(f"the core's trim found no code for VTOP {target:.4f} V: {error}") from None
    log(f"trim at {TRIM_TEMPERATURE} C: VTOP {target:.5f} V puts the divider's tap at {bench.LEVELS[run.rng]} V; "
        f"code {found.code}, VTOP {found.volts:.5f} V")
    return found.code, target


@dataclass
class Window:
    temperature: float
    working: float
    release: float
    cliff: float
    peak: float


def working_point(session, run, temperature, code, guess):
    decks.select(session, code, run.vdd)
    point = find_balance(session, temperature, guess, f"code {code}, {temperature} C")
    enabled(session, temperature, run.vdd, f"the working point, code {code}, {temperature} C")
    return point


def release_of(session, run, temperature, working, record):
    """vi's release as built: EN at half the supply, VTOP rising, below the working point."""
    level = run.vdd / 2
    found = walk_down(session, temperature, working.source - SCAN_STEP / 2,
                      lambda scan: fell_after_rise(scan.enable, level))
    record("as_built", temperature, found)
    release, index = release_point(found.vtop, found.enable, working.vtop, level)
    return refine(session, temperature, found.sources[index - 1], found.sources[index],
                  lambda point: point["xvi.en"] - level)[1]


def cliff_of(session, temperature, working, found):
    """The cliff in a scan with vi forced on: the lowest VTOP of the window below the working point
    where INA - TB > 0, searched again; and the largest INA - TB in that window."""
    cliff, index = window_floor(found.vtop, found.difference, working.vtop)
    if cliff is None:
        raise LeverError(f"at {temperature} C INA - TB stays positive down to {found.vtop[0]:.3f} V")
    if index is None:
        return cliff, 0.0
    peak = max(d for v, d in zip(found.vtop[index:], found.difference[index:]) if v < working.vtop)
    return refine(session, temperature, found.sources[index - 1], found.sources[index], difference)[1], peak


def own_working_point(session, temperature, found):
    """The working point of a core whose balance is not known: the highest VTOP of a scan at which
    INA - TB falls through zero (the loop's stable point), searched again."""
    falling = [x for x, rising in zero_crossings(found.sources, found.difference) if not rising]
    if not falling:
        raise LeverError(f"at {temperature} C INA - TB does not fall through zero below {found.sources[-1]:.3f} V")
    index = next(i for i, source in enumerate(found.sources) if source > falling[-1])
    return refine(session, temperature, found.sources[index - 1], found.sources[index], difference)


@dataclass
class Point:
    source: float
    vtop: float


def run_cliff(run, log, temperatures=CLIFF_TEMPERATURES, short_nl=False):
    netlist = run.netlist.read_text()
    what_if, moved = forced_on(subcircuit_text(netlist, "vi"))
    forced_path = run.folder / "vi_forced_on.spice"
    forced_path.write_text(what_if)
    log(f"what-if copy of vi: gates of {', '.join(moved)} on VDD ({forced_path.name})")

    scans = []

    def record(label, temperature, found):
        scans.extend((label, temperature, *row) for row in
                     zip(found.sources, found.vtop, found.difference, found.enable))

    built_deck = deck(run, run.folder / "cliff_built.spice")
    forced_deck = deck(run, run.folder / "cliff_forced_on.spice", vi="vi_forced_on", includes=[forced_path])
    workings, releases = {}, {}
    with Session(built_deck, run.folder / "cliff_built.log") as session:
        code, target = trim_code(session, run, log)
        for temperature in temperatures:
            workings[temperature] = working_point(session, run, temperature, code, target)
            releases[temperature] = release_of(session, run, temperature, workings[temperature], record)
    windows = []
    with Session(forced_deck, run.folder / "cliff_forced_on.log") as session:
        decks.select(session, code, run.vdd)
        for temperature in temperatures:
            working, release = workings[temperature], releases[temperature]
            found = walk_down(session, temperature, working.source - SCAN_STEP / 2,
                              lambda scan: fell_after_rise(scan.difference))
            record("forced_on", temperature, found)
            cliff, peak = cliff_of(session, temperature, working, found)
            windows.append(Window(temperature, working.vtop, release, cliff, peak))
            log(f"{temperature:g} C, code {code}: working VTOP {working.vtop:.4f} V, vi released at {release:.4f} V, "
                f"cliff (vi forced on) {cliff:.4f} V; margins {(release - cliff) * 1e3:.1f} mV and "
                f"{(working.vtop - release) * 1e3:.1f} mV; INA - TB at most {peak * 1e3:.2f} mV in the window")

    short_figures = short_nl_cliff(run, log, code, temperatures[0], workings[temperatures[0]], releases[temperatures[0]],
                                   forced_path, record) if short_nl else []

    bench.write_csv(run.folder / "cliff_scan.csv", ["case", "temp_c", "source_v", "vtop_v", "ina_minus_tb_v", "en_v"],
                    scans)
    bench.write_csv(run.folder / "cliff.csv", ["temp_c", "code", "working_v", "release_v", "cliff_v", "peak_v"],
                    [(w.temperature, code, w.working, w.release, w.cliff, w.peak) for w in windows])
    figures = [("code", code), ("vt_divider_v", target)]
    for window in windows:
        tag = f"{window.temperature:g}".replace("-", "m")
        figures += [(f"working_{tag}_v", window.working), (f"release_{tag}_v", window.release),
                    (f"cliff_{tag}_v", window.cliff), (f"peak_{tag}_mv", window.peak * 1e3),
                    (f"release_margin_{tag}_mv", (window.release - window.cliff) * 1e3),
                    (f"working_margin_{tag}_mv", (window.working - window.release) * 1e3)]
    figures += [("release_margin_mv", min(w.release - w.cliff for w in windows) * 1e3),
                ("working_margin_mv", min(w.working - w.release for w in windows) * 1e3)]
    figures += short_figures
    bench.write_csv(run.folder / "figures.csv", ["name", "value"], figures)
    return figures


def short_nl_cliff(run, log, code, cold, working, release, forced_path, record):
    """What-if: R_NL a third under its value (a core generated with the shorter unit), vi forced on, at
    the coldest point. Its balance moves with its weight, so its own working point is found first;
    vi's release is the committed core's (R_NL does not reach Q1's branch, whose emitter vi watches)."""
    short = variant(short_nl_length(), generator().R3_UNITS)
    short_path = run.folder / f"{short.name}.spice"
    short_path.write_text(short.text)
    log(f"what-if: R_NL a third under its value, {short.name}, R_NL {short.values['r_nl'] / 1e3:.2f} kohm")
    short_deck = deck(run, run.folder / "cliff_short_nl.spice", core=short.name, vi="vi_forced_on",
                      includes=[forced_path, short_path])
    with Session(short_deck, run.folder / "cliff_short_nl.log") as session:
        decks.select(session, code, run.vdd)
        # down from above the committed core's working point: through the short core's own balance
        # (INA - TB falling through zero), then to the end of its window
        found = walk_down(session, cold, working.source + SHORT_NL_ABOVE, lambda scan: fell_after_rise(scan.difference))
        record("short_nl_forced_on", cold, found)
        short_working = Point(*own_working_point(session, cold, found))
        short_cliff, short_peak = cliff_of(session, cold, short_working, found)
    log(f"R_NL a third under ({short.values['r_nl'] / 1e3:.2f} kohm), vi forced on, {cold:g} C: working VTOP "
        f"{short_working.vtop:.4f} V, cliff {short_cliff:.4f} V, INA - TB at most {short_peak * 1e3:.2f} mV in the window")
    return [("working_short_nl_v", short_working.vtop), ("cliff_short_nl_v", short_cliff),
            ("peak_short_nl_mv", short_peak * 1e3), ("release_margin_short_nl_mv", (release - short_cliff) * 1e3),
            ("working_margin_short_nl_mv", (short_working.vtop - release) * 1e3)]


# ---- the record of make lever ----

def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def run_folders(folder, bench_name, written="figures.csv"):
    """{run name: folder} of one bench's runs under a signoff sim --out folder, each holding written."""
    order = {"tt": 0, "slow": 1, "fast": 2}
    paths = sorted((Path(folder) / "spec" / bench_name).glob(f"*/{written}"),
                   key=lambda path: (order.get(path.parent.name, 3), path.parent.name))
    found = {path.parent.name: path.parent for path in paths}
    if not found:
        raise LeverError(f"no run of {bench_name} with its {written} under {folder}")
    return found


def figures_of(folder):
    return {row["name"]: float(row["value"]) for row in read_csv(folder / "figures.csv")}


def millivolts(volts):
    return f"{volts * 1e3:.1f}"


def sweep_table(rows):
    lines = ["| R_NL | R3 | I3 at 27 C | VTOP, code 16, 27 C | curvature after a line | slope at code 16 | "
             "zero-slope code | V_t | box TC at the zero-slope code |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        mark = " (committed)" if row["built"] == "1" else ""
        inside = row["inside"] == "1"
        box = f"{float(row['trimmed_box_ppm']):.2f} ppm/C" if inside else "beyond the trim"
        lines.append(f"| {row['nl_units']} x {float(row['nl_length_um']):g} um, {float(row['r_nl_kohm']):.2f} kohm{mark} | "
                     f"{row['r3_units']} units, {float(row['r3_kohm']):.0f} kohm | {float(row['i3_ua']):.2f} uA | "
                     f"{float(row['vtop_mid_v']):.4f} V | {float(row['curvature_ppm']):.2f} ppm/C | "
                     f"{float(row['slope_uv_per_c']):+.2f} uV/C | {float(row['zero_slope_code']):.2f}"
                     f"{'' if inside else ' (outside 0 to 31)'} | {float(row['vt_v']):.4f} V | {box} |")
    return lines


def corner_table(runs, temperatures):
    lines = ["| corner | code | temperature | working VTOP | release (vi as built) | cliff (vi forced on) | "
             "release - cliff | working - release | largest INA - TB in the window |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, folder in runs.items():
        figures = figures_of(folder)
        for row in read_csv(folder / "cliff.csv"):
            working, release, cliff = (float(row[key]) for key in ("working_v", "release_v", "cliff_v"))
            lines.append(f"| {name} | {int(figures['code'])} | {float(row['temp_c']):g} C | {working:.4f} V | "
                         f"{release:.4f} V | {cliff:.4f} V | {millivolts(release - cliff)} mV | "
                         f"{millivolts(working - release)} mV | {float(row['peak_v']) * 1e3:.2f} mV |")
    return lines


def what_if_lines(runs):
    lines = ["| corner | working VTOP, R_NL a third under | its cliff | release - cliff | working - release | "
             "largest INA - TB in its window |", "|---|---|---|---|---|---|"]
    for name, folder in runs.items():
        f = figures_of(folder)
        lines.append(f"| {name} | {f['working_short_nl_v']:.4f} V | {f['cliff_short_nl_v']:.4f} V | "
                     f"{f['release_margin_short_nl_mv']:.1f} mV | {f['working_margin_short_nl_mv']:.1f} mV | "
                     f"{f['peak_short_nl_mv']:.2f} mV |")
    return lines


def sample_lines(runs):
    figures = {name: figures_of(folder) for name, folder in runs.items()}
    lines = ["| figure | least | run | mean | sigma | greatest |", "|---|---|---|---|---|---|"]
    for key, words in (("release_margin_mv", "release - cliff, least of -40 and 125 C"),
                       ("working_margin_mv", "working - release, least of -40 and 125 C"),
                       ("release_margin_m40_mv", "release - cliff at -40 C"),
                       ("release_margin_125_mv", "release - cliff at 125 C"),
                       ("working_margin_m40_mv", "working - release at -40 C")):
        values = {name: f[key] for name, f in figures.items()}
        least = min(values, key=values.get)
        sigma = statistics.stdev(values.values()) if len(values) > 1 else math.nan
        lines.append(f"| {words} | {values[least]:.1f} mV | {least} | {statistics.mean(values.values()):.1f} mV | "
                     f"{sigma:.2f} mV | {max(values.values()):.1f} mV |")
    codes = sorted({int(f["code"]) for f in figures.values()})
    return lines, len(figures), codes


def record(sweep_folder, corners_folder, samples_folder, commit, commands):
    sweep_rows = read_csv(next(iter(run_folders(sweep_folder, "lever_sweep", "lever.csv").values())) / "lever.csv")
    corners = run_folders(corners_folder, "lever_what_if")
    samples = {name: folder for name, folder in run_folders(samples_folder, "lever_cliff").items() if "_sample_" in name}
    if not samples:
        raise LeverError(f"no mismatch sample among the runs under {samples_folder}")
    sample_table, count, codes = sample_lines(samples)
    lines = [
        "# Curvature lever: the core alone over R_NL and R3, and the margin of its second state", "",
        f"Written by `make lever` (eistrim/lever.py) on the schematic at commit {commit}; edit the script, not this "
        "file. The runs:", ""]
    lines += [f"    {command}" for command in commands]
    lines += [
        "",
        "The bench is the core alone: the trim switches (one-hot selects from sources through 1 kohm), the PTAT "
        "core, vi, the bias and the range divider into the filter, with the top's wire estimates, VTOP from a "
        "source through 10 ohm and no amplifier loop. At each temperature a search on the source finds the VTOP "
        "where INA = TB. Every figure is from ngspice on the kit's models at the named corner.",
        "",
        "## The lever over R_NL and R3 (tt)",
        "",
        "Each variant is the core's generator (scripts/ptat_core.py) with NL_LENGTH and R3_UNITS set and every "
        "other number its own, so the trim string is typed again for each; R4 stays 109.2 kohm, so VTOP and "
        "V_t move with the lever's weight. VTOP(T) from -40 to 125 C every 5 C at codes 0, 16 and 31. The "
        "curvature is the box of what a least-squares straight line leaves of VTOP(T) at code 16, over VTOP at "
        "27 C and 165 C; the slope is that line's. The zero-slope code lies where the lines' slopes cross zero, "
        "linear between the codes measured; V_t is VTOP at 27 C there, and the box TC there is of VTOP(T) "
        "interpolated between the two neighbouring codes (the core alone trimmed to zero slope, before the "
        "trim's quantisation). I3 is the generator's figure at 27 C.",
        "",
        *sweep_table(sweep_rows),
        "",
        "## The values chosen",
        "",
        *choice(sweep_rows, corners),
        "",
        "## The second resting state",
        "",
        "With vi's current on and the core far below its working current, INA - TB turns negative below a "
        "VTOP, the cliff: the loop would pull VTOP down there, not up. vi releases its current only once Q1's "
        "emitter A lies below VH (0.83 VTOP, a tap of the range divider). The release must lie above the cliff "
        "and below the working VTOP. The bench trims the core alone at 27 C (the code whose balance puts the "
        "divider's tap nearest its level, RNG 0), then at each temperature finds the working VTOP (INA = TB, vi "
        "as built), vi's release (its enable EN at half the supply, VTOP rising; vi as built) and the cliff "
        "(the lowest VTOP of the window below the working point where INA - TB > 0, with a copy of vi whose "
        "enable is tied on: a what-if of the block, not the product). Scans in 20 mV steps, each crossing "
        "searched to 0.1 mV.",
        "",
        *corner_table(corners, None),
        "",
        "The what-if of R_NL a third under its value (a generated core, vi forced on, -40 C); its balance moves "
        "with the weight, so its own working point is found first, and the release is the committed core's at "
        "the same corner (R_NL does not reach Q1's branch, whose emitter vi watches):",
        "",
        *what_if_lines(corners),
        "",
        f"Over {count} mismatch samples at tt (lever_cliff, -40 and 125 C, each sample trimmed at 27 C; codes "
        f"{codes[0]} to {codes[-1]}):",
        "",
        *sample_table,
        "",
        "## What was not run",
        "",
        "The drawn core (its layout is being redrawn; every run here is on the schematic), the corner "
        "crossings, the supply's ends other than each corner's own, the error amplifier's offset (the bench "
        "compares the taps themselves), and the sweep at any corner but tt.",
    ]
    return "\n".join(lines) + "\n"


def choice(rows, corners):
    """The paragraph of the values chosen, its figures from the runs."""
    number = lambda row, key: float(row[key])
    built = next(row for row in rows if row["built"] == "1")
    least = min(rows, key=lambda row: number(row, "curvature_ppm"))
    column = sorted((row for row in rows if row["r3_units"] == built["r3_units"]), key=lambda row: number(row, "nl_length_um"))
    near = [row for row in column if abs(number(row, "nl_length_um") - number(built, "nl_length_um")) <= 4]
    spread = max(number(row, "curvature_ppm") for row in near) - min(number(row, "curvature_ppm") for row in near)
    figures = {name: figures_of(folder) for name, folder in corners.items()}
    divider = figures[next(iter(figures))]["vt_divider_v"]
    short = {name: f["working_short_nl_v"] - f["cliff_short_nl_v"] for name, f in figures.items()}
    full = {name: f["working_m40_v"] - f["cliff_m40_v"] for name, f in figures.items()}
    same_length = [row for row in rows if row["nl_length_um"] == built["nl_length_um"] and row is not built]
    moves = [abs(number(row, "zero_slope_code") - number(built, "zero_slope_code")) for row in same_length]
    peaks = [f["peak_short_nl_mv"] / f["peak_m40_mv"] for f in figures.values()]
    name = lambda row: f"R_NL {row['nl_units']} x {number(row, 'nl_length_um'):g} um, R3 {row['r3_units']} units"
    text = (f"{name(built)} ({number(built, 'r_nl_kohm'):.2f} kohm, {number(built, 'r3_kohm'):.0f} kohm, I3 "
            f"{number(built, 'i3_ua'):.2f} uA) stay, the generator's committed values: curvature "
            f"{number(built, 'curvature_ppm'):.2f} ppm/C after a line, box TC {number(built, 'trimmed_box_ppm'):.2f} "
            f"ppm/C at its zero-slope code {number(built, 'zero_slope_code'):.2f}, V_t {number(built, 'vt_v'):.4f} V "
            f"against the range divider's {divider:.4f} V (the VTOP that puts its tap at 0.8 V). The least curvature "
            f"of the table is {number(least, 'curvature_ppm'):.2f} ppm/C ({name(least)}). The reasons: in the "
            f"committed R3 column the curvature moves by {spread:.2f} ppm/C within 4 um of the committed length, so "
            "the length is not critical; the committed pair keeps the zero-slope code at the middle of the trim, "
            f"where R4 was re-centred and the divider re-tapped, while the other R3 move it by {min(moves):.1f} to "
            f"{max(moves):.1f} codes at the same length (R4 and the divider typed again, or the trim's reach about "
            "V_t one-sided); R3 of 20 units draws "
            f"{number(next(r for r in same_length if r['r3_units'] == '20'), 'i3_ua') - number(built, 'i3_ua'):.1f} uA "
            "more I3; and a shorter R_NL raises the lever's weight towards the second state: with R_NL a third "
            "under its value the window between the cliff and the working VTOP at -40 C narrows from "
            f"{min(full.values()) * 1e3:.0f} to {min(short.values()) * 1e3:.0f} mV (least of the corners), and its "
            f"largest INA - TB to {min(peaks):.2f} to {max(peaks):.2f} of the committed core's (below). ")
    over = [row for row in rows if number(row, "curvature_ppm") > 4.0]
    if len(over) == len(rows):
        text += ("No variant reaches the 4 ppm/C that the plan \"Eistrim architecture\" (section \"Principle (as "
                 "built)\", curvature lever 2) budgets for the curvature residual (doc/failures.md, \"Lever: "
                 "curvature left over its budget\").")
    return [text]


def temperature_list(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of temperatures") from None
    if any(b <= a for a, b in zip(values, values[1:])):
        raise argparse.ArgumentTypeError("the temperatures must rise")
    return tuple(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.lever", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("sweep", "cliff", "record"))
    parser.add_argument("--sweep", help="record: the --out folder of the lever_sweep run")
    parser.add_argument("--corners", help="record: the --out folder of the lever_what_if runs at the corners")
    parser.add_argument("--samples", help="record: the --out folder of the lever_cliff runs over the samples")
    parser.add_argument("--commit", help="record: the commit the runs were made on")
    parser.add_argument("--command", action="append", default=[], help="record: a command of the runs (repeated)")
    parser.add_argument("--out", help="record: the record to write (doc/lever.md)")
    parser.add_argument("--jobs", type=int, default=1, help="variants of the sweep run at once (default 1)")
    parser.add_argument("--short-nl", action="store_true",
                        help="cliff: also the what-if of R_NL a third under its value, at the coldest point")
    parser.add_argument("--temperatures", type=temperature_list, default=CLIFF_TEMPERATURES,
                        help="the cliff's temperatures, coldest first (default -40,125)")
    arguments = parser.parse_args(argv)
    if arguments.bench == "record":
        missing = [name for name in ("sweep", "corners", "samples", "commit", "out") if not getattr(arguments, name)]
        if missing:
            parser.error("record needs " + ", ".join(f"--{name}" for name in missing))
        try:
            text = record(arguments.sweep, arguments.corners, arguments.samples, arguments.commit, arguments.command)
        except (LeverError, OSError, KeyError, ValueError, StopIteration) as error:
            print(f"lever record failed: {error}", file=sys.stderr)
            return 1
        Path(arguments.out).write_text(text)
        print(f"{arguments.out} written")
        return 0
    try:
        run = bench.conditions(os.environ)
        start = time.monotonic()
        with open(run.folder / "lever.log", "w") as stream:
            def log(text):
                stream.write(f"[{time.monotonic() - start:7.1f} s] {text}\n")
                stream.flush()
            if arguments.bench == "cliff":
                figures = run_cliff(run, log, arguments.temperatures, arguments.short_nl)
            else:
                figures = run_sweep(run, log, max(1, arguments.jobs))
    except (LeverError, BenchError, SimulationError, ModelError, ValueError, OSError) as error:
        print(f"lever {arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0 if bench.print_figures(f"lever {arguments.bench}", figures) else 1


if __name__ == "__main__":
    sys.exit(main())
