"""The whole circuit that the model is held to: its 27 C trim search, VREF over temperature at the
code found, at other supplies and loads and at every code; and the noise and start-up benches'
own decks, run at the same corner."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import bench
from ..bench import check_level, set_code, sweep_by_points, write_deck
from ..ngspice import Session
from ..search import search
from .decks import CODES, FIT_LOAD, code_level
from .numerics import ModelError

ROOT = Path(__file__).resolve().parents[2]
# the comparison grid: every 5 C from -40 to 125 C
SWEEP = bench.SWEEP
# every code is compared at the ends of the range, where the trim's own temperature law shows most
CODE_TEMPERATURES = (-40, 125)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


@dataclass
class Whole:
    code: int
    temperatures: list
    sweeps: dict
    codes: dict


def conditions_of(run, supplies, loads):
    """The (VDD, ILOAD) pairs to sweep: the fit's first, then each other supply and load."""
    pairs = [(run.vdd, FIT_LOAD)]
    pairs += [(vdd, FIT_LOAD) for vdd in supplies if abs(vdd - run.vdd) > 1e-9]
    pairs += [(run.vdd, load) for load in loads if abs(load - FIT_LOAD) > 1e-12]
    return pairs


def set_supply(session, vdd, rng, code):
    """The supply, and the pins that sit on it (RNG and the trim bits) with it."""
    session.alter("vsupply", vdd)
    session.alter("vrng", vdd * rng)
    set_code(session, code, vdd)


def measure(run, pairs):
    """The 27 C search at the fit's supply and load, then VREF over the sweep at each (VDD, ILOAD)
    pair at the code found, and every code at the ends of the range."""
    nominal = bench.LEVELS[run.rng]
    deck = write_deck(run, ROOT / bench.TOP)
    sweeps = {}
    with Session(deck, run.folder / "ngspice.log") as session:
        session.command(f"alter iload dc = {FIT_LOAD!r}")

        def level_at(code):
            set_code(session, code, run.vdd)
            volts = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])["vref"]
            check_level(volts, nominal, f"search step code {code}, {bench.TRIM_TEMPERATURE} C")
            return volts

        found = search(level_at, nominal)
        for vdd, load in pairs:
            set_supply(session, vdd, run.rng, found.code)
            session.command(f"alter iload dc = {load!r}")
            temperatures, vref = sweep_by_points(session, "vref", SWEEP)
            for temperature, volts in zip(temperatures, vref):
                check_level(volts, nominal, f"code {found.code}, {temperature:g} C, {vdd:g} V, {load:g} A")
            sweeps[(vdd, load)] = vref
        set_supply(session, run.vdd, run.rng, found.code)
        session.command(f"alter iload dc = {FIT_LOAD!r}")

        # one temperature at a time, the codes in order, so that each operating point starts from its
        # neighbour's (a jump from 125 C at one code to -40 C at the next ended, at slow, in ngspice's
        # transient fallback)
        codes = {code: [] for code in range(CODES)}
        for temperature in CODE_TEMPERATURES:
            for code in range(CODES):
                set_code(session, code, run.vdd)
                volts = session.operating_point(temperature, ["vref"])["vref"]
                check_level(volts, code_level(run.rng, code), f"code {code}, {temperature:g} C")
                codes[code].append(volts)
    return Whole(found.code, temperatures, sweeps, codes)


def run_bench_deck(run, name, figures):
    """A plain bench deck of benches/ as signoff runs it, at this run's corner: the run's header,
    cells and top in place of the deck's own include; the first value printed under each name."""
    source = ROOT / "benches" / f"{name}.sp"
    lines = source.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*eistrim\.spice\s*$", line, re.IGNORECASE)]
    if len(body) != len(lines) - 2:
        raise ModelError(f"{source} does not include the top netlist once")
    holds_top = re.search(r"^\s*\.subckt\s+eistrim\s", run.netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    top = "" if holds_top else f'.include "{ROOT / bench.TOP}"'
    folder = run.folder / name
    folder.mkdir(exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], f'.include "{run.header}"', f'.include "{run.netlist}"', top] + body) + "\n")
    try:
        finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"the {name} deck did not run: {error}") from None
    (folder / "run.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise ModelError(f"the {name} deck failed (exit {finished.returncode}); see {folder / 'run.log'}")
    errors = [line for line in finished.stdout.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise ModelError(f"the {name} deck printed: {errors[0].strip()}")
    values = {}
    for line in finished.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in figures and match.group(1) not in values:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise ModelError(f"the {name} deck printed no {', '.join(missing)}; see {folder / 'run.log'}")
    return values
