"""Command benches of the whole circuit: `python3 -m eistrim.bench tc` and `python3 -m eistrim.bench trim`."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .boxtc import box_tc_ppm
from .ngspice import Session, SimulationError
from .search import BITS, SearchError, search
from .trimsteps import CODES, trim_steps

TOP = "spice/eistrim.spice"
LEVELS = {0: 0.8, 1: 1.0}
TRIM_TEMPERATURE = 27
SWEEP = (-40, 125, 5)
# The sweep is one operating point a temperature, each a one-point DC sweep with the deck's
# nodesets. One DC sweep of temp over the range was seen to fail twice: at gmin 1e-15 its points
# from 20 C on reached ngspice's transient fallback (VREF 0.24 V); at gmin 1e-12 it ran at tt and
# fast, but at slow ngspice stopped on a fatal BSIM4 parameter check (Pclm of the start-up's
# pull-up) that the separate points did not raise.
WINDOW_PCT = 5
STEP_PCT = 0.25
MIDDLE_CODE = 15.5
# Each amplifier's first-stage output N1 (and the error amplifier's cascode sources D1/D2) reach
# ground only through channels that are off at Newton's all-zero start, where the output PMOS is fully
# on. Newton from there failed at every point, and each operating point came from gmin stepping
# (seconds a point). Starting them near their working values lets Newton converge on its own.
EA_N1_BELOW_VDD = 0.75
FOLLOWER_N1_BELOW_VDD = 0.7
EA_CASCODE_SOURCES = 0.6


def amplifier_nodesets(vdd, ea="xdut.xcore.xea", follower="xdut.xcore.xfol"):
    """The .nodeset line of both amplifiers' N1 and the error amplifier's D1 and D2 (either may be None)."""
    terms = []
    if ea:
        terms += [f"v({ea}.n1)={vdd - EA_N1_BELOW_VDD:.4g}", f"v({ea}.d1)={EA_CASCODE_SOURCES}",
                  f"v({ea}.d2)={EA_CASCODE_SOURCES}"]
    if follower:
        terms.append(f"v({follower}.n1)={vdd - FOLLOWER_N1_BELOW_VDD:.4g}")
    return ".nodeset " + " ".join(terms)
SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


@dataclass
class Conditions:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    rng: int
    iload: str


def conditions(environment):
    """The run's conditions from signoff's SIGNOFF_* variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environment.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    header, netlist, folder = (Path(environment[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    if not folder.is_dir():
        raise BenchError(f"no run folder at {folder}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        rng = float(environment.get("SIGNOFF_RNG") or 0)
    except ValueError as error:
        raise BenchError(f"bad supply or RNG setting: {error}") from None
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"supply of {vdd} V is outside any setting of this part")
    if rng not in LEVELS:
        raise BenchError(f"RNG must be 0 or 1, not {environment.get('SIGNOFF_RNG')}")
    iload = (environment.get("SIGNOFF_ILOAD") or "100u").strip()
    if not SPICE_NUMBER.fullmatch(iload):
        raise BenchError(f"load current {iload!r} is not a SPICE number")
    return Conditions(header, netlist, folder, environment.get("SIGNOFF_CORNER", ""), vdd, int(rng), iload)


def write_deck(run, top):
    top = Path(top).resolve()
    if not top.is_file():
        raise BenchError(f"no top-level netlist at {top}")
    trims = "\n".join(f"vtrim{bit} trim{bit}_drive 0 dc 0\nrtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in reversed(range(BITS)))
    level = LEVELS[run.rng]
    holds_top = re.search(r"^\s*\.subckt\s+eistrim\s", run.netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    top_include = "* the netlist holds the top" if holds_top else f'.include "{top}"'
    deck = f"""\
* Eistrim whole circuit, trim search and temperature sweep ({run.corner or 'no corner'}, RNG {run.rng})
.include "{run.header}"
.include "{run.netlist}"
{top_include}

* supply through 1 ohm
vsupply supply 0 dc {run.vdd!r}
rsupply supply vdd 1

* static pins through 1 kohm, levels set by alter
vrng rng_drive 0 dc {run.vdd * run.rng!r}
rrng rng_drive rng 1k
{trims}

* ADC reference load
cload vref 0 20p
iload vref 0 dc {run.iload}

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim
* start Newton near the working point; every point is still checked against its level
.nodeset v(xdut.vtop)=1.12 v(xdut.xcore.x3)=1.12 v(xdut.xcore.xvi.en)={run.vdd!r} v(xdut.xcore.xvi.g)={run.vdd - 0.9!r} v(xdut.xcore.vsel)={level!r} v(xdut.xcore.vfilt)={level!r} v(vref)={level!r}
{amplifier_nodesets(run.vdd)}
.end
"""
    path = run.folder / "tb.spice"
    path.write_text(deck)
    return path


def set_code(session, code, vdd):
    for bit in range(BITS):
        session.alter(f"vtrim{bit}", vdd if code >> bit & 1 else 0.0)


def check_level(volts, expected, where):
    error_pct = (volts / expected - 1) * 100
    if not abs(error_pct) <= WINDOW_PCT:
        raise BenchError(f"wrong operating point at {where}: VREF {volts:.5g} V is {error_pct:+.2f} % from {expected:.5g} V "
                         f"(the window is {WINDOW_PCT} %)")


def code_level(middle, code):
    """The level each code is held to: its share of the trim range about the middle value."""
    return middle * (1 + (code - MIDDLE_CODE) * STEP_PCT / 100)


def print_figures(bench, figures):
    """Print `name = value` once every figure is a finite number; False (and nothing printed) if not."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{bench} bench failed: {name} is not a number", file=sys.stderr)
            return False
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return True


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def sweep_by_points(session, node, sweep=SWEEP):
    """One node over the sweep, as one operating point a temperature, coldest first."""
    low, high, step = sweep
    count = round((high - low) / step) + 1
    if count < 2 or abs(low + (count - 1) * step - high) > 1e-9:
        raise BenchError(f"a sweep from {low} to {high} C in steps of {step} C does not end on {high} C")
    temperatures = [low + index * step for index in range(count)]
    values = [session.operating_point(temperature, [node])[node] for temperature in temperatures]
    return temperatures, values


def tc(run, top):
    nominal = LEVELS[run.rng]
    deck = write_deck(run, top)
    with Session(deck, run.folder / "ngspice.log") as session:

        def measure(code):
            set_code(session, code, run.vdd)
            volts = session.operating_point(TRIM_TEMPERATURE, ["vref"])["vref"]
            check_level(volts, nominal, f"search step code {code}, {TRIM_TEMPERATURE} C")
            return volts

        found = search(measure, nominal)
        write_csv(run.folder / "tc_search.csv", ["code", "vref_v"], sorted(found.measured.items()))

        set_code(session, found.code, run.vdd)
        temperatures, vref = sweep_by_points(session, "vref")
    write_csv(run.folder / "tc_sweep.csv", ["temp_c", "vref_v"], zip(temperatures, vref))

    wrong = [f"{temperature:g} C ({volts:.5g} V)" for temperature, volts in zip(temperatures, vref)
             if not abs(volts / nominal - 1) * 100 <= WINDOW_PCT]
    if wrong:
        raise BenchError(f"wrong operating point at code {found.code}: VREF is more than {WINDOW_PCT} % from {nominal} V at "
                         + ", ".join(wrong))
    return [("code", found.code),
            ("vref_err_pct", (found.volts / nominal - 1) * 100),
            ("tc_ppm", box_tc_ppm(temperatures, vref, found.volts))]


def trim(run, top):
    nominal = LEVELS[run.rng]
    deck = write_deck(run, top)
    volts = []
    with Session(deck, run.folder / "ngspice.log") as session:
        for code in range(CODES):
            set_code(session, code, run.vdd)
            volts.append(session.operating_point(TRIM_TEMPERATURE, ["vref"])["vref"])
    write_csv(run.folder / "trim_codes.csv", ["code", "vref_v"], enumerate(volts))

    # The end codes sit near 3.9 % from nominal by design, so each code is held to its own level.
    for code, value in enumerate(volts):
        check_level(value, code_level(nominal, code), f"code {code}, {TRIM_TEMPERATURE} C")
    steps = trim_steps(volts)
    return [("step_min_pct", steps.step_min_pct), ("step_max_pct", steps.step_max_pct),
            ("low_pct", steps.low_pct), ("high_pct", steps.high_pct)]


BENCHES = {"tc": tc, "trim": trim}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.bench",
                                     description="Whole-circuit benches run by signoff, one corner and sample a run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--top", default=TOP, help=f"netlist of the eistrim subcircuit (default {TOP})")
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](conditions(os.environ), arguments.top)
    except (BenchError, SimulationError, SearchError, ValueError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        return 1
    # figures only once every check has passed
    return 0 if print_figures(arguments.bench, figures) else 1


if __name__ == "__main__":
    sys.exit(main())
