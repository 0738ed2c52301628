"""Untrimmed spread and trim reach with the two poly sheets drawn apart: `python3 -m eistrim.spread`.

The kit's corners move res_high_po and res_generic_po together and its `mc` moves neither, so this
run sets the sheets itself in a run-time copy of the kit's resistor parameters (a `.param` placed
after the kit's include is ignored), checks the copy by an operating point of probe resistors, and
runs the whole circuit's trim search with the mismatch samples of signoff's header.
"""

import argparse
import csv
import math
import multiprocessing
import os
import random
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .bench import LEVELS, TOP, TRIM_TEMPERATURE, BenchError, Conditions, check_level, code_level, set_code, write_deck
from .ngspice import Session, SimulationError
from .search import SearchError, search
from .trimsteps import CODES

ROOT = Path(__file__).resolve().parent.parent
# the leaf cells in the order of their instances in the top, as signoff's netlist has them
CELLS = ["trim_mux", "ptat_core", "vi", "ea", "bias", "startup", "rng_div", "lpf", "follower"]
# signoff's own ngspice settings (its .spiceinit); without ng_nomodcheck ngspice stops on a BSIM4
# parameter check of the start-up's pull-up at the slow corner
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
SAMPLES = 30
SEED = 2026

# kit terms: res_high_po's body, res_generic_po, the poly head (res_high_po's contact ends)
TERMS = {"high_po": "sw_sky130_fd_pr__res_high_po_rs", "generic": "sw_rp1", "head": "sw_poly_head_res"}
# process sigma of each term, from the kit's own vary statements (models_global.spice)
SIGMA = {"high_po": 0.035, "generic": 0.025, "head": 0.025}


@dataclass(frozen=True)
class Corner:
    name: str
    fet: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def rescap(self):
        return {"nom": "typical", "high": "high", "low": "low"}[self.res]


CORNERS = {
    "tt": Corner("tt", "tt", "nom", "nom", 1.8, 27),
    "slow": Corner("slow", "ss", "high", "high", 1.7, -40),
    "fast": Corner("fast", "ff", "low", "low", 1.98, 125),
}

# the two cases of the design review (R3-7), each sheet 3 sigma and apart, generic's head kept
APART = {"apart_high": {"high_po": 0.105, "generic": -0.075}, "apart_low": {"high_po": -0.105, "generic": 0.075}}

TERM_LINE = re.compile(r"^\s*\.param\s+(?P<name>\w+)\s*=\s*\{\s*(?P<nominal>[-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                       r"(?P<shift>[-+0-9.eE]+)\s*\}(?P<rest>.*)$")


class SpreadError(RuntimeError):
    pass


# ---- the kit's resistor parameters ----

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SpreadError(f"no combined model folder at {folder}")
    return folder


def term_values(text):
    """{term: (nominal, corner shift)} of the three terms in a parameters_res file."""
    found = {}
    for line in text.splitlines():
        if match := TERM_LINE.match(line):
            if match["name"] in TERMS.values():
                if match["name"] in found:
                    raise SpreadError(f"{match['name']} is set twice")
                found[match["name"]] = (float(match["nominal"]), float(match["shift"]))
    missing = [name for name in TERMS.values() if name not in found]
    if missing:
        raise SpreadError("no readable line for " + ", ".join(missing))
    return found


def drawn_parameters(text, factors):
    """The file with each term's corner value scaled by factors[key] (1 keeps it).

    The process sigma term after the braces stays, so that the mismatch draws of the run keep
    the order of signoff's header.
    """
    corner = term_values(text)
    by_name = {TERMS[key]: factor for key, factor in factors.items()}
    lines = []
    for line in text.splitlines():
        match = TERM_LINE.match(line)
        if match and match["name"] in by_name:
            nominal, shift = corner[match["name"]]
            value = (nominal + shift) * by_name[match["name"]]
            line = f".param {match['name']} = {{{value!r}}}{match['rest']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner, parameters, sample, seed_options):
    """signoff's header of one corner and sample, with the resistor parameters from the run's own copy."""
    kit = kit_folder()
    continuous = kit / "continuous"
    switch = 1 if sample else 0
    lines = [f"* {corner.name} sample {sample}, poly sheets drawn by eistrim/spread.py",
             f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{corner.fet}.spice",
             f".include {parameters}",
             f".include {continuous}/parameters_cap_{corner.cap}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{corner.fet}.spice",
              f".include {kit}/corners/{corner.fet}/specialized_cells.spice",
              f".include {kit}/rescap/res_{corner.rescap}__cap_{corner.rescap}.spice",
              f".include {kit}/rescap/res_{corner.rescap}__cap_{corner.rescap}__lin.spice",
              f".option seed={max(sample, 1)} {seed_options}",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd!r}"]
    return lines


def spice_options():
    """[spice] options and includes of the sign-off configuration, so both runs see one circuit."""
    text = (ROOT / "signoff" / "eistrim.toml").read_text()
    options = re.search(r'^options\s*=\s*"([^"]+)"', text, re.MULTILINE)
    include = re.search(r"^include\s*=\s*\[([^\]]+)\]", text, re.MULTILINE)
    if not options or not include:
        raise SpreadError("signoff/eistrim.toml has no [spice] options or include line")
    files = [os.path.expandvars(item.strip().strip('"')) for item in include[1].split(",") if item.strip()]
    files = [str(path if Path(path).is_absolute() else ROOT / path) for path in files]
    for path in files:
        if not Path(path).is_file():
            raise SpreadError(f"no file at {path} ([spice] include)")
    return options[1], files


# ---- probe of the copied sheets ----

PROBES = {"short": 20.0, "long": 220.0}
PROBE_WIDTH = 1.41
PROBE_GENERIC = (1.0, 100.0)


def probe_deck(head_lines):
    """Each probe resistor across its own 1 V source."""
    lines = ["* probe resistors of the poly sheets", *head_lines]
    for name, length in PROBES.items():
        lines += [f"v_xhp_{name} n_hp_{name} 0 dc 1",
                  f"xhp_{name} n_hp_{name} 0 0 sky130_fd_pr__res_high_po w={PROBE_WIDTH} l={length}"]
    lines += ["v_xgp n_gp 0 dc 1", f"xgp n_gp 0 sky130_fd_pr__res_generic_po w={PROBE_GENERIC[0]} l={PROBE_GENERIC[1]}",
              ".end"]
    return "\n".join(lines) + "\n"


def probe_resistances(deck, log):
    """{xhp_short, xhp_long, xgp} in ohms at 30 C, the high_po body's tnom."""
    with Session(deck, log) as session:
        plot = session.analysis("dc temp 30 30 1")
        values = {}
        for name in ("xhp_short", "xhp_long", "xgp"):
            current = -session.vector(plot, f"v_{name}#branch", 1)[0]
            if not current > 0:
                raise SpreadError(f"probe {name} carries {current} A")
            values[name] = 1 / current
    return values


def sheet_ratios(probed, reference):
    """Body, head and generic sheet of a probed copy over the kit's own, from the probe resistances."""
    def split(values):
        body = (values["xhp_long"] - values["xhp_short"]) / (PROBES["long"] - PROBES["short"])
        head = values["xhp_short"] - body * (PROBES["short"] + 0.247)
        return body, head
    body, head = split(probed)
    body_kit, head_kit = split(reference)
    if not (body_kit > 0 and head_kit > 0 and reference["xgp"] > 0):
        raise SpreadError(f"the kit's own probes read {reference}")
    return {"high_po": body / body_kit, "head": head / head_kit, "generic": probed["xgp"] / reference["xgp"]}


def check_sheets(measured, wanted, tolerance=1e-6):
    wrong = [f"{key} reads x{measured[key]:.6f}, wanted x{wanted[key]:.6f}"
             for key in TERMS if not abs(measured[key] - wanted[key]) <= tolerance * max(1.0, abs(wanted[key]))]
    if wrong:
        raise SpreadError("the copied parameters did not reach the models: " + "; ".join(wrong))


# ---- one run: a corner, a sample, a set of sheets and an RNG setting ----

@dataclass(frozen=True)
class Run:
    case: str
    corner: str
    sample: int
    rng: int
    factors: tuple  # ((key, factor), ...)

    @property
    def name(self):
        return f"{self.case}_{self.corner}_s{self.sample}_rng{self.rng}"


@dataclass
class Outcome:
    run: Run
    codes: dict = field(default_factory=dict)
    middle_pct: float = math.nan
    code: int = -1
    trimmed_pct: float = math.nan
    failure: str = ""
    error: str = ""


def draws(samples, seed=SEED):
    """Seeded, independent factors of the three terms, one set a sample (1 .. samples)."""
    generator = random.Random(seed)
    return {sample: {key: 1 + SIGMA[key] * generator.gauss(0, 1) for key in TERMS} for sample in range(1, samples + 1)}


def plan(samples, rngs, cases, corners=tuple(CORNERS)):
    runs = []
    drawn = draws(SAMPLES)
    for case in cases:
        for corner in (["tt"] if case == "drawn" else [name for name in CORNERS if name in corners]):
            for sample in range(0 if case != "drawn" else 1, samples + 1):
                if case == "drawn":
                    factors = drawn[sample]
                elif case == "kit":
                    factors = {key: 1.0 for key in TERMS}
                else:
                    factors = {"head": 1.0, **{key: 1 + delta for key, delta in APART[case].items()}}
                for rng in rngs:
                    runs.append(Run(case, corner, sample, rng, tuple(sorted(factors.items()))))
    return runs


def sheet_file(out, run):
    """Where the run's copy of the resistor parameters lies, one for each corner and set of sheets."""
    key = f"{run.case}_{run.corner}" + (f"_s{run.sample}" if run.case == "drawn" else "")
    return out / "sheets" / key / "parameters_res.spice"


def write_sheets(path, corner_name, factors, options):
    """The copy of the corner's resistor parameters with the factors, checked against the kit's own."""
    corner = CORNERS[corner_name]
    kit = kit_folder() / "continuous" / f"parameters_res_{corner.res}.spice"
    folder = path.parent
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(drawn_parameters(kit.read_text(), factors))

    # probes: the kit's file and the run's copy, no mismatch
    reference = folder / "probe_kit.spice"
    reference.write_text(probe_deck(header(corner, kit, 0, options)))
    probed = folder / "probe_copy.spice"
    probed.write_text(probe_deck(header(corner, path, 0, options)))
    ratios = sheet_ratios(probe_resistances(probed, folder / "probe_copy.log"),
                          probe_resistances(reference, folder / "probe_kit.log"))
    check_sheets(ratios, factors)
    return ratios


def prepare(run, folder, options, includes, parameters):
    """The run's header and netlist over its checked copy of the resistor parameters."""
    corner = CORNERS[run.corner]
    if not parameters.is_file():
        raise SpreadError(f"no checked sheets at {parameters}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = header(corner, parameters, run.sample, options)
    lines.append(f".param rng={float(run.rng)!r}")
    lines += [f'.include "{path}"' for path in includes]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("".join(f'.include "{ROOT}/build/xschem/{cell}.spice"\n' for cell in CELLS))
    for cell in CELLS:
        if not (ROOT / "build" / "xschem" / f"{cell}.spice").is_file():
            raise SpreadError(f"no netlist of {cell}: run make all")
    return Conditions(folder / "header.spice", folder / "cells.spice", folder, run.corner, corner.vdd, run.rng, "100u")


def execute(run, out, options, includes):
    outcome = Outcome(run)
    folder = out / "runs" / run.name
    nominal = LEVELS[run.rng]
    try:
        conditions = prepare(run, folder, options, includes, sheet_file(out, run))
        deck = write_deck(conditions, ROOT / TOP)
        with Session(deck, folder / "ngspice.log") as session:

            def read(code):
                set_code(session, code, conditions.vdd)
                return session.operating_point(TRIM_TEMPERATURE, ["vref"])["vref"]

            # An untrimmed part sits a few % off, so the middle is held to the nominal level and every
            # other code to the level that this part's own middle gives it.
            for code in (CODES // 2 - 1, CODES // 2):
                outcome.codes[code] = read(code)
                check_level(outcome.codes[code], nominal, f"code {code}, {TRIM_TEMPERATURE} C")
            middle = (outcome.codes[15] + outcome.codes[16]) / 2
            outcome.middle_pct = (middle / nominal - 1) * 100

            def measure(code):
                if code not in outcome.codes:
                    outcome.codes[code] = read(code)
                    check_level(outcome.codes[code], code_level(middle, code), f"code {code}, {TRIM_TEMPERATURE} C")
                return outcome.codes[code]

            for code in (0, CODES - 1):
                measure(code)
            try:
                found = search(measure, nominal)
                outcome.code = found.code
                outcome.trimmed_pct = (found.volts / nominal - 1) * 100
            except SearchError as error:
                outcome.failure = str(error)
    except (SimulationError, BenchError, SpreadError, OSError, ValueError) as error:
        outcome.error = str(error)
    return outcome


def _worker(arguments):
    # ngspice writes its BSIM4 check file in the working folder
    os.chdir(arguments[1])
    return execute(*arguments)


def _sheet_worker(arguments):
    path, corner, factors, options = arguments
    os.chdir(path.parent.parent)
    try:
        return path, write_sheets(path, corner, factors, options), ""
    except (SimulationError, SpreadError, OSError, ValueError) as error:
        return path, None, str(error)


# ---- the record ----

def spread_3sigma(values):
    """Mean and three sample sigmas of a list, in its own units."""
    values = list(values)
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise SpreadError(f"a spread needs two or more finite values, not {values}")
    return statistics.fmean(values), 3 * statistics.stdev(values)


def worst(values):
    """The value farthest from zero; the first one on a tie."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)):
        raise SpreadError(f"no worst of {values}")
    return max(values, key=abs)


def reach_pct(outcome):
    """Code 0 and code 31 in % of nominal."""
    nominal = LEVELS[outcome.run.rng]
    return tuple((outcome.codes[code] / nominal - 1) * 100 for code in (0, CODES - 1))


def write_results(path, outcomes):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["case", "corner", "sample", "rng", "high_po", "generic", "head", "code0_pct", "middle_pct",
                         "code31_pct", "code", "trimmed_pct", "failure", "error"])
        for outcome in outcomes:
            run, factors = outcome.run, dict(outcome.run.factors)
            low, high = reach_pct(outcome) if len(outcome.codes) >= 4 else (math.nan, math.nan)
            writer.writerow([run.case, run.corner, run.sample, run.rng, f"{factors['high_po']:.5f}",
                             f"{factors['generic']:.5f}", f"{factors['head']:.5f}", f"{low:.4f}", f"{outcome.middle_pct:.4f}",
                             f"{high:.4f}", outcome.code, f"{outcome.trimmed_pct:.4f}", outcome.failure, outcome.error])


def summary(outcomes):
    """Rows of the record, one a case, corner and RNG setting."""
    groups = {}
    for outcome in outcomes:
        groups.setdefault((outcome.run.case, outcome.run.corner, outcome.run.rng), []).append(outcome)
    rows = []
    for (case, corner, rng), group in groups.items():
        samples = [outcome for outcome in group if outcome.run.sample > 0 and not outcome.error]
        nominal = [outcome for outcome in group if outcome.run.sample == 0 and not outcome.error]
        row = {"case": case, "corner": corner, "rng": rng, "runs": len(group),
               "errors": sum(bool(outcome.error) for outcome in group),
               "failed": [outcome for outcome in group if outcome.failure]}
        row["nominal"] = nominal[0] if nominal else None
        if len(samples) >= 2:
            row["mean"], row["spread"] = spread_3sigma(outcome.middle_pct for outcome in samples)
        trimmed = [outcome for outcome in group if not outcome.error and not outcome.failure]
        row["codes"] = (min(o.code for o in trimmed), max(o.code for o in trimmed)) if trimmed else None
        row["trimmed_worst"] = worst(o.trimmed_pct for o in trimmed) if trimmed else math.nan
        measured = [o for o in group if not o.error]
        row["middle_worst"] = worst(o.middle_pct for o in measured) if measured else math.nan
        row["low_worst"] = max(reach_pct(o)[0] for o in measured) if measured else math.nan
        row["high_worst"] = min(reach_pct(o)[1] for o in measured) if measured else math.nan
        rows.append(row)
    return rows


def record(rows, command, commit):
    lines = ["# Spread of the untrimmed reference and reach of the trim",
             "",
             f"Written by `{command}` (eistrim/spread.py) on the schematic at commit {commit}; edit the script, "
             "not this file. Every figure is VREF of the whole circuit at 27 C from ngspice, in % of the nominal "
             "0.8 V or 1.0 V.",
             "",
             "The kit's corners move both poly sheets together and its process Monte Carlo moves neither, so "
             "the run sets the sheets itself. Case `drawn` draws res_high_po's body (sigma 3.5 %), res_generic_po "
             "(2.5 %) and the poly head of res_high_po (2.5 %, the kit's own sigma) independently for each of "
             f"the {SAMPLES} mismatch samples at tt (seed {SEED}). Case `kit` keeps each corner's own sheets. "
             "Cases `apart_high` and `apart_low` hold res_high_po at +10.5 % and res_generic_po at -7.5 %, "
             "and the opposite pair, at each corner. Sample 0 is nominal devices; samples 1 to 30 carry "
             "the mismatch of signoff's seeds 1 to 30. The middle is the mean of codes 15 and 16; the "
             "spread is three sample sigmas of the middle over the mismatch samples.",
             "",
             "| case | corner | RNG | runs | middle, nominal devices | middle, mean and 3 sigma | farthest middle | "
             "code 0, highest | code 31, lowest | codes picked | worst after trim | failed searches |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        nominal = f"{row['nominal'].middle_pct:+.2f} %" if row["nominal"] else ""
        spread = f"{row['mean']:+.2f} +- {row['spread']:.2f} %" if "spread" in row else ""
        codes = f"{row['codes'][0]} to {row['codes'][1]}" if row["codes"] else "none"
        failed = len(row["failed"]) + row["errors"]
        lines.append(f"| {row['case']} | {row['corner']} | {row['rng']} | {row['runs']} | {nominal} | {spread} | "
                     f"{row['middle_worst']:+.2f} % | {row['low_worst']:+.2f} % | {row['high_worst']:+.2f} % | {codes} | "
                     f"{row['trimmed_worst']:+.3f} % | {failed} |")
    failures = [outcome for row in rows for outcome in row["failed"]]
    lines.append("")
    if failures:
        lines.append("Failed searches:")
        lines.append("")
        lines += [f"- {o.run.case}, {o.run.corner}, RNG {o.run.rng}, sample {o.run.sample}: {o.failure}" for o in failures]
    else:
        lines.append("Every search found a code within half a step of the nominal level.")
    errors = sum(row["errors"] for row in rows)
    if errors:
        lines += ["", f"{errors} runs stopped on an error; results.csv under build/spread names them."]
    return "\n".join(lines) + "\n"


def commit_name():
    try:
        name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpreadError(f"git can't name the commit: {error}") from None
    return name.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.spread")
    parser.add_argument("--out", default="build/spread")
    parser.add_argument("--record", help="also write the record here (doc/spread.md)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--rng", type=int, choices=(0, 1), action="append")
    parser.add_argument("--case", choices=("drawn", "kit", *APART), action="append")
    parser.add_argument("--corner", choices=tuple(CORNERS), action="append", help="corners of the cases other than drawn")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    if not 0 <= arguments.samples <= SAMPLES:
        parser.error(f"--samples takes 0 to {SAMPLES}")
    cases = arguments.case or ["drawn", "kit", *APART]
    if "drawn" in cases and arguments.samples < 2:
        parser.error("case drawn needs two or more samples")
    rngs = arguments.rng or [0, 1]
    out = (ROOT / arguments.out).resolve()
    try:
        # the commit is named when the circuit is read, not after the runs
        commit = commit_name()
        options, includes = spice_options()
        runs = plan(arguments.samples, rngs, cases, arguments.corner or tuple(CORNERS))
        out.mkdir(parents=True, exist_ok=True)
        (out / "spice").mkdir(exist_ok=True)
        (out / "spice" / ".spiceinit").write_text("\n".join(INIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")
        jobs = [(run, out, options, includes) for run in runs]
        sheets = {sheet_file(out, run): (run.corner, dict(run.factors)) for run in runs}
        (out / "sheets").mkdir(exist_ok=True)
        with multiprocessing.get_context("fork").Pool(arguments.jobs, maxtasksperchild=10) as pool:
            for path, ratios, error in pool.imap(_sheet_worker, [(path, *value, options) for path, value in sheets.items()]):
                if error:
                    raise SpreadError(f"sheets of {path.parent.name}: {error}")
                print(f"sheets {path.parent.name}: " + ", ".join(f"{key} x{ratio:.4f}" for key, ratio in sorted(ratios.items())))
            outcomes = []
            for outcome in pool.imap(_worker, jobs):
                outcomes.append(outcome)
                state = outcome.error or outcome.failure or f"code {outcome.code}"
                print(f"{outcome.run.name}: middle {outcome.middle_pct:+.3f} %, {state}", flush=True)
        write_results(out / "results.csv", outcomes)
        text = record(summary(outcomes), "make spread" if arguments.record else "python3 -m eistrim.spread", commit)
        (out / "spread.md").write_text(text)
        if arguments.record:
            Path(ROOT / arguments.record).write_text(text)
    except SpreadError as error:
        print(f"spread run failed: {error}", file=sys.stderr)
        return 1
    print(text)
    errors = [outcome for outcome in outcomes if outcome.error]
    failures = [outcome for outcome in outcomes if outcome.failure]
    if errors:
        print(f"spread run failed: {len(errors)} runs stopped on an error", file=sys.stderr)
        return 1
    if failures:
        print(f"spread run: {len(failures)} trim searches failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
