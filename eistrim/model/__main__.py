"""The model bench run by signoff, one corner and RNG a run: `python3 -m eistrim.model`.

The model's parameters come from the block benches (eistrim/model/parameters.py) at the corner's
supply and the full load; the model in Icarus is then held to the whole circuit at the code that
its 27 C search picks, at every 5 C point, at the supplies 1.7 and 1.98 V and with no load, and at
every code at -40 and 125 C. Its noise and start-up delay are set against the noise and start-up
benches' own decks at the same corner, as ratios.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from .. import bench
from ..bench import BenchError
from ..ngspice import SimulationError
from ..search import SearchError
from . import parameters, startup, transistors
from .decks import FIT_LOAD
from .icarus import full_sweep, read_model_sweep, run_model, write_parameters
from .numerics import ModelError, worst_error

SUPPLIES = (1.7, 1.98)
LOADS = (0.0,)


def model_tables(run, pairs, log):
    tables = {}
    for index, (vdd, load) in enumerate(pairs):
        output = run.folder / f"model_sweep_{index}.csv"
        run_model(run.folder, output, vdd, load, run.rng, run.folder / f"icarus_{index}.log")
        tables[(vdd, load)] = read_model_sweep(output)
    log(f"model in Icarus at {len(pairs)} supplies and loads")
    return tables


def agreement(run, log):
    values, gains = parameters.make(run, log)
    write_parameters(run.folder / "eistrim_params.svh", values, gains,
                     f"Block benches of python3 -m eistrim.model at corner {run.corner or 'none'} "
                     f"(VDD {run.vdd:g} V, load {FIT_LOAD * 1e6:g} uA, RNG {run.rng} run)")
    pairs = transistors.conditions_of(run, SUPPLIES, LOADS)
    model = model_tables(run, pairs, log)
    whole = transistors.measure(run, pairs)
    code = whole.code
    fit = (run.vdd, FIT_LOAD)

    def sweep_error(pair):
        index, error = worst_error(model[pair][code], whole.sweeps[pair])
        log(f"code {code}, VDD {pair[0]:g} V, load {pair[1] * 1e6:g} uA: worst model - transistors "
            f"{error * 1e3:+.4f} mV at {whole.temperatures[index]:g} C")
        return abs(error)

    def step_error(pair, other):
        """The error of the model's change from pair to other, against the transistors' change."""
        model_step = [b - a for a, b in zip(model[pair][code], model[other][code])]
        transistor_step = [b - a for a, b in zip(whole.sweeps[pair], whole.sweeps[other])]
        index, error = worst_error(model_step, transistor_step)
        log(f"from VDD {pair[0]:g} V, {pair[1] * 1e6:g} uA to {other[0]:g} V, {other[1] * 1e6:g} uA: transistors move "
            f"{min(transistor_step) * 1e6:+.1f} to {max(transistor_step) * 1e6:+.1f} uV, model - transistors "
            f"{error * 1e6:+.2f} uV worst, at {whole.temperatures[index]:g} C")
        return abs(error)

    bench.write_csv(run.folder / "agreement.csv", ["vdd_v", "iload_a", "temp_c", "transistors_v", "model_v"],
                    [(vdd, load, temperature, volts, value)
                     for (vdd, load) in pairs
                     for temperature, volts, value in zip(whole.temperatures, whole.sweeps[(vdd, load)],
                                                          model[(vdd, load)][code])])
    figures = [("code", code), ("max_err_mv", sweep_error(fit) * 1e3)]

    columns = [whole.temperatures.index(temperature) for temperature in transistors.CODE_TEMPERATURES]
    code_errors = []
    for each in range(len(whole.codes)):
        for column, volts in zip(columns, whole.codes[each]):
            code_errors.append((abs(model[fit][each][column] - volts), each, whole.temperatures[column]))
    worst, worst_code, worst_temperature = max(code_errors)
    log(f"every code at {' and '.join(f'{t:g}' for t in transistors.CODE_TEMPERATURES)} C: worst model - transistors "
        f"{worst * 1e3:.4f} mV, code {worst_code} at {worst_temperature:g} C")
    figures.append(("codes_err_mv", worst * 1e3))

    supplies = [(vdd, FIT_LOAD) if abs(vdd - run.vdd) > 1e-9 else fit for vdd in SUPPLIES]
    figures.append(("supply_err_mv", max(sweep_error(pair) for pair in supplies) * 1e3))
    figures.append(("supply_step_err_uv", step_error(supplies[0], supplies[1]) * 1e6))
    unloaded = (run.vdd, LOADS[0])
    figures.append(("load_err_mv", sweep_error(unloaded) * 1e3))
    figures.append(("load_step_err_uv", step_error(fit, unloaded) * 1e6))

    # noise and start-up against the benches' own decks, run here at the same corner
    noise = transistors.run_bench_deck(run, "noise", ["vn_uvrms"])["vn_uvrms"]
    model_noise = values[f"NOISE_DENSITY_RNG{run.rng}"] * math.sqrt(values["NOISE_BAND_HZ"]) * 1e6
    log(f"noise, 10 Hz to 100 kHz, code 15: model {model_noise:.2f} uVrms, noise bench {noise:.2f} uVrms")
    settle = transistors.run_bench_deck(run, "startup", ["settle_us"])["settle_us"]
    model_settle = (startup.RAMP * startup.VDD_START / run.vdd + values["START_DELAY_S"]) * 1e6
    log(f"start-up on the 10 us ramp, to 0.1 %: model {model_settle:.1f} us, start-up bench {settle:.1f} us")
    figures += [("noise_ratio", model_noise / noise), ("delay_ratio", model_settle / settle)]
    return figures


def main():
    run = bench.conditions(os.environ)
    with open(run.folder / "model.log", "w") as log_file:

        def log(text):
            print(text, file=sys.stderr)
            log_file.write(text + "\n")
            log_file.flush()

        log(f"corner {run.corner}, VDD {run.vdd:g} V, RNG {run.rng}")
        return agreement(run, log)


def command_line(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.model",
                                     description="With no arguments, the model bench run by signoff (one corner and RNG a run).")
    commands = parser.add_subparsers(dest="command")
    sweep = commands.add_parser("sweep", help="the model's full code x temperature table from a parameter file")
    sweep.add_argument("--params", required=True, help="folder of eistrim_params.svh")
    sweep.add_argument("--out", required=True, help="CSV to write")
    sweep.add_argument("--vdd", type=float, default=1.8)
    sweep.add_argument("--iload", type=float, default=100e-6)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sweep":
            if not (Path(arguments.params) / "eistrim_params.svh").is_file():
                raise ModelError(f"no eistrim_params.svh in {arguments.params}")
            count = full_sweep(Path(arguments.params).resolve(), Path(arguments.out).resolve(), arguments.vdd, arguments.iload)
            print(f"{count} points of the model in {arguments.out}")
            return 0
        figures = main()
    except (BenchError, SimulationError, SearchError, ModelError, ValueError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    return 0 if bench.print_figures("model", figures) else 1


if __name__ == "__main__":
    sys.exit(command_line(sys.argv[1:]))
