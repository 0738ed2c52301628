"""Trim decoder in Icarus: the self-checking bench and the power-up test, `python3 -m eistrim.logic`."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench
from .bench import BenchError
from .model import parameters
from .model.icarus import write_parameters
from .model.numerics import ModelError
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_dec.sv"
BENCH = ROOT / "tb" / "trim_dec_tb.sv"
RESET_BENCH = ROOT / "tb" / "trim_dec_reset_tb.sv"
MODEL = ROOT / "model"
NETLIST = ROOT / "build" / "trim_dec" / "trim_dec.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# per RNG setting: 32 selects, 32 VREF readings, 31 steps and the range
BENCH_CHECKS = 2 * (32 + 32 + 31 + 1)
CODES = 32
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class LogicError(RuntimeError):
    pass


def parse_figures(text, names):
    """Whole-number figures printed as `name = N`, each exactly once."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in figures:
                raise LogicError(f"{name} printed twice")
            figures[name] = int(value)
        elif any(line.startswith(name) for name in names):
            raise LogicError(f"unparsed line: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError("no line for " + ", ".join(missing))
    return figures


def bench_failures(text):
    """Failures of the self-checking bench, held against its own FAIL lines and its count of checks.
    Each $error of the model (ERROR: in Icarus, which still exits 0) counts as one more."""
    lines = text.splitlines()
    if any(line.startswith("FATAL:") for line in lines):
        raise LogicError("the bench stopped on $fatal")
    figures = parse_figures(text, ("checks", "failures"))
    if figures["checks"] != BENCH_CHECKS:
        raise LogicError(f"the bench made {figures['checks']} checks, not {BENCH_CHECKS}")
    listed = sum(1 for line in lines if line.startswith("FAIL "))
    if listed != figures["failures"]:
        raise LogicError(f"the bench counts {figures['failures']} failures but lists {listed}")
    return figures["failures"] + sum(1 for line in lines if line.startswith("ERROR:"))


def reset_unknowns(text):
    """Output bits left X or Z by the power-up test."""
    figures = parse_figures(text, ("codes", "unknown_outputs"))
    if figures["codes"] != CODES:
        raise LogicError(f"the power-up test ran {figures['codes']} codes, not {CODES}")
    if not 0 <= figures["unknown_outputs"] <= 32:
        raise LogicError(f"{figures['unknown_outputs']} unknown outputs of 32")
    return figures["unknown_outputs"]


def simulate(name, top, sources, folder, options=()):
    """Compile with iverilog -g2012 and run in vvp; the run's printout."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"no file at {source}")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, *options, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog exited with {compiled.returncode}: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {ran.returncode}, see {log}")
    return ran.stdout


def logic(folder, model, parameters):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    cells = Path(pdk_root) / CELL_MODELS

    # power-up, RTL and gates
    if not NETLIST.is_file():
        raise LogicError(f"no gate netlist at {NETLIST}: run make decoder")
    unknown_rtl = reset_unknowns(simulate("reset_rtl", "trim_dec_reset_tb", [RESET_BENCH, RTL], folder))
    gates = [RESET_BENCH, NETLIST, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    unknown_gates = reset_unknowns(simulate("reset_gates", "trim_dec_reset_tb", gates, folder,
                                            ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]))

    # every code and RNG setting, decoder and model
    bench = simulate("bench", "trim_dec_tb", [BENCH, model / "eistrim.sv", RTL], folder,
                     ["-I", str(parameters), "-I", str(model)])
    failures = bench_failures(bench)
    print(f"  bench failures {failures}, unknown outputs: RTL {unknown_rtl}, gates {unknown_gates}", file=sys.stderr)
    return [("failures", failures), ("unknown_outputs", unknown_rtl + unknown_gates)]


def fresh_parameters(folder):
    """The model's parameters from the block benches of this signoff run (its corner, its cells), so
    that the bench runs the model that this circuit gives, not a committed file."""
    run = bench.conditions(os.environ)
    with open(folder / "parameters.log", "w") as log_file:

        def log(text):
            log_file.write(text + "\n")

        values, gains = parameters.make(run, log)
    write_parameters(folder / "eistrim_params.svh", values, gains,
                     f"Block benches of python3 -m eistrim.logic at corner {run.corner or 'none'} (VDD {run.vdd:g} V)")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.logic",
                                     description="Run the decoder's self-checking bench and power-up test in Icarus. "
                                                 "Under signoff, the model's parameters come from this run's block benches.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model", default=str(MODEL), help=f"folder of eistrim.sv (default {MODEL})")
    parser.add_argument("--parameters", help="folder of an eistrim_params.svh to use instead of this run's block benches")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic failed: no run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model = Path(arguments.model).resolve()
        if arguments.parameters:
            parameters = Path(arguments.parameters).resolve()
        elif os.environ.get("SIGNOFF_NETLIST"):
            parameters = fresh_parameters(folder)
        else:
            raise LogicError("no parameters: run under signoff (its block benches make them) or give --parameters")
        figures = logic(folder, model, parameters)
    except (LogicError, OSError, BenchError, SimulationError, ModelError, ValueError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
