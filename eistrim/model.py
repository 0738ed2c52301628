"""The real-number model against the transistors: `python3 -m eistrim.model`, one corner and RNG a run."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench
from .bench import BenchError, check_level, set_code, sweep_by_points, write_deck
from .ngspice import Session, SimulationError
from .search import BITS, SearchError, search

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/eistrim.sv", "model/sweep_tb.sv", "rtl/trim_dec.sv")
CODES = 2 ** BITS
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5

# block simulations
REFERENCE_CODE = 16
END_CODES = (0, 31)
# every 15 C, and the trim temperature, where the divider ratio and the start-up are taken
FIT_TEMPERATURES = sorted(set(range(-40, 126, 15)) | {bench.TRIM_TEMPERATURE})
END_SWEEP = (-40, 125, 33)
SUPPLY_STEP = 0.05
NOISE_BAND = (10, 100e3)
NOISE_POINTS_PER_DECADE = 20
START_RAMP = 10e-6
START_STOP = 800e-6
SETTLE_TOLERANCE = 1e-3
SETTLE_HOLD = 100e-6
# The model gives VREF from this supply up; nothing below the specification's 1.7 V was simulated.
VDD_START = 1.65
# The output-path deck drives VTOP through this resistance, a stand-in for the core loop's low
# output resistance (not measured); the divider's and the bias's few microamperes drop microvolts.
VTOP_SOURCE_OHMS = 10

# the model's own sweep, as the whole circuit's
SWEEP = bench.SWEEP
FOLLOWER_DEGREE = 3


class ModelError(RuntimeError):
    pass


# ---- fits ----
def least_squares(columns, values):
    """Coefficients x of min |sum x_k columns[k] - values|, by modified Gram-Schmidt."""
    count = len(values)
    if not columns or any(len(column) != count for column in columns) or count < len(columns):
        raise ModelError(f"a fit of {len(columns)} terms needs at least as many points; it has {count}")
    basis = []
    upper = [[0.0] * len(columns) for _ in columns]
    for index, column in enumerate(columns):
        vector = [float(value) for value in column]
        for previous, unit in enumerate(basis):
            projection = sum(a * b for a, b in zip(unit, vector))
            upper[previous][index] = projection
            vector = [a - projection * b for a, b in zip(vector, unit)]
        norm = math.sqrt(sum(a * a for a in vector))
        scale = math.sqrt(sum(float(a) ** 2 for a in column))
        if scale == 0 or norm <= 1e-12 * scale:
            raise ModelError(f"term {index} of the fit is not independent of the ones before it")
        upper[index][index] = norm
        basis.append([a / norm for a in vector])
    right = [sum(a * b for a, b in zip(unit, values)) for unit in basis]
    solution = [0.0] * len(columns)
    for row in reversed(range(len(columns))):
        solution[row] = (right[row] - sum(upper[row][k] * solution[k] for k in range(row + 1, len(columns)))) / upper[row][row]
    return solution


def veb_model(kelvin, veb0, vg0, eta, current_tc, t0_k):
    thermal = BOLTZMANN_OVER_Q * kelvin
    return (vg0 - (vg0 - veb0) * kelvin / t0_k - (eta - 1) * thermal * math.log(kelvin / t0_k)
            - current_tc * thermal * (kelvin - t0_k))


def ptat_model(kelvin, coefficients, t0_k):
    p0, *tcs = coefficients
    delta = kelvin - t0_k
    return p0 * kelvin / t0_k * (1 + sum(tc * delta ** (power + 1) for power, tc in enumerate(tcs)))


def fit_veb(temperatures, volts, t0_c=bench.TRIM_TEMPERATURE):
    """VEB0, VG0, eta and the current's TC of
    VEB(T) = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0) - TC VT (T - T0).

    The last term is the branch current's departure from a power of T (it follows 1/R1).
    """
    t0_k = t0_c + KELVIN
    kelvins = [temperature + KELVIN for temperature in temperatures]
    columns = [[kelvin / t0_k for kelvin in kelvins],
               [1 - kelvin / t0_k for kelvin in kelvins],
               [-BOLTZMANN_OVER_Q * kelvin * math.log(kelvin / t0_k) for kelvin in kelvins],
               [-BOLTZMANN_OVER_Q * kelvin * (kelvin - t0_k) for kelvin in kelvins]]
    veb0, vg0, eta_less_one, current_tc = least_squares(columns, volts)
    return veb0, vg0, eta_less_one + 1, current_tc


def fit_ptat(temperatures, volts, degree=3, t0_c=bench.TRIM_TEMPERATURE):
    """P0, TC1 .. TCn of P(T) = P0 T/T0 (1 + TC1 (T - T0) + ... + TCn (T - T0)^n)."""
    t0_k = t0_c + KELVIN
    kelvins = [temperature + KELVIN for temperature in temperatures]
    columns = [[kelvin / t0_k * (kelvin - t0_k) ** power for kelvin in kelvins] for power in range(degree + 1)]
    p0, *rest = least_squares(columns, volts)
    return [p0] + [coefficient / p0 for coefficient in rest]


def fit_polynomial(temperatures, values, degree, centre=bench.TRIM_TEMPERATURE):
    """Coefficients c0 .. cN of sum c_k (T - centre)^k."""
    return least_squares([[(temperature - centre) ** power for temperature in temperatures] for power in range(degree + 1)],
                         values)


def polynomial(coefficients, temperature, centre=bench.TRIM_TEMPERATURE):
    return sum(coefficient * (temperature - centre) ** power for power, coefficient in enumerate(coefficients))


def equation(parameters, gains, code, celsius, rng, vdd, iload):
    """VREF of the real-number model with noise off, after start-up: model/eistrim.sv's equation."""
    value = parameters.__getitem__
    kelvin = celsius + KELVIN
    veb = veb_model(kelvin, value("VEB0"), value("VG0"), value("ETA"), value("VEB_CURRENT_TC"), value("T0_K"))
    ptat = ptat_model(kelvin, [value("P0"), value("P_TC1"), value("P_TC2"), value("P_TC3")], value("T0_K"))
    delta = celsius - value("TRIM_TEMP_C")
    gain = gains[code] + (gains[code] - 1) * (value("TRIM_TC1") * delta + value("TRIM_TC2") * delta * delta)
    follower = polynomial([value(f"FOL{rng}_C{power}") for power in range(FOLLOWER_DEGREE + 1)], celsius,
                          value("TRIM_TEMP_C"))
    return (value(f"RATIO_RNG{rng}") * (veb + ptat * gain) + follower
            + value(f"SUPPLY_GAIN_RNG{rng}") * (vdd - value("VDD_PARAM"))
            - value(f"LOAD_OHM_RNG{rng}") * (iload - value("ILOAD_PARAM")))


def worst_error(model, transistors):
    """(index, model - transistors) of the largest magnitude of two equal-length lists of volts."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model points against {len(transistors)} transistor points")
    errors = [a - b for a, b in zip(model, transistors)]
    if not all(map(math.isfinite, errors)):
        raise ModelError("a model or transistor point is not a number")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return index, errors[index]


def settle_time(times, volts, tolerance, hold):
    """Last time that volts lies outside tolerance (relative) of its final value; the run must
    stay inside for hold seconds after it."""
    if len(times) != len(volts) or len(times) < 2:
        raise ModelError("a settling time needs a waveform of two points or more")
    final = volts[-1]
    if not final > 0:
        raise ModelError(f"the waveform ends at {final} V")
    outside = [time for time, value in zip(times, volts) if abs(value / final - 1) > tolerance]
    if not outside:
        raise ModelError("the waveform starts within its tolerance: no start-up seen")
    if times[-1] - outside[-1] < hold:
        raise ModelError(f"the waveform settles {times[-1] - outside[-1]:.3g} s before its end, not the {hold:.3g} s asked")
    return outside[-1]


def read_model_sweep(path, codes=CODES, sweep=SWEEP):
    """{code: [volts at each temperature of the sweep]} from the model's CSV, every point present once."""
    low, high, step = sweep
    temperatures = [low + index * step for index in range(round((high - low) / step) + 1)]
    table = {}
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise ModelError(f"can't read the model's sweep: {error}") from None
    if not rows or [name.strip() for name in rows[0]] != ["code", "temp_c", "vref_v"]:
        raise ModelError(f"{path}: the header is not code,temp_c,vref_v")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise ModelError(f"{path}, line {number}: {len(row)} fields, not 3")
        try:
            code, temperature, volts = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise ModelError(f"{path}, line {number}: not numbers: {row}") from None
        if not math.isfinite(volts) or not 0 <= code < codes:
            raise ModelError(f"{path}, line {number}: code {row[0]} or VREF {row[2]} is out of range")
        if not any(abs(temperature - wanted) < 1e-6 for wanted in temperatures):
            raise ModelError(f"{path}, line {number}: {temperature} C is not a point of the sweep")
        slot = round((temperature - low) / step)
        points = table.setdefault(code, {})
        if slot in points:
            raise ModelError(f"{path}, line {number}: code {code} at {temperature} C is there twice")
        points[slot] = volts
    for code in range(codes):
        if len(table.get(code, {})) != len(temperatures):
            raise ModelError(f"{path}: code {code} has {len(table.get(code, {}))} of {len(temperatures)} temperatures")
    return {code: [table[code][slot] for slot in range(len(temperatures))] for code in range(codes)}


# ---- decks ----
def pins(run, trims=True):
    lines = [f"vsupply supply 0 dc {run.vdd!r} ac 1", "rsupply supply vdd 1",
             f"vrng rng_drive 0 dc {run.vdd * run.rng!r}", "rrng rng_drive rng 1k"]
    if trims:
        for bit in reversed(range(BITS)):
            lines += [f"vtrim{bit} trim{bit}_drive 0 dc 0", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return "\n".join(lines)


def core_deck(run):
    selects = " ".join(f"sel{index}" for index in range(CODES))
    taps = " ".join(f"ta{index}" for index in range(CODES))
    level = bench.LEVELS[run.rng]
    deck = f"""\
* Eistrim core loop: decoder, trim switches, PTAT core, error amplifier, bias, start-up, range divider ({run.corner or 'no corner'})
.include "{run.header}"
.include "{run.netlist}"

{pins(run)}

xdec vdd 0 trim4 trim3 trim2 trim1 trim0 {selects} trim_dec
xmux vdd 0 {selects} {taps} ina trim_mux
xptat vtop 0 {taps} tb a b ptat_core
xea ina tb vtop vdd 0 nb_ea ea
xbias vdd 0 vtop nb_ea nb_fol bias
xstart vdd 0 nb_ea vtop startup
* VTOP's load: the range divider and its filter
xdiv vtop 0 vdd rng vsel rng_div
xlpf vsel vfilt 0 lpf

.nodeset v(vtop)=1.2 v(vsel)={level!r} v(vfilt)={level!r}
* the ea's N1, D1 and D2 start off at zero, where Newton fails
{bench.amplifier_nodesets(run.vdd, ea="xea", follower=None)}
.end
"""
    path = run.folder / "core.spice"
    path.write_text(deck)
    return path


def output_deck(run, vtop, transient=False):
    level = bench.LEVELS[run.rng]
    if transient:
        supply = f"vsupply supply 0 pwl(0 0 {START_RAMP!r} {run.vdd!r})"
        top = f"vtop_drive vtop_source 0 pwl(0 0 {START_RAMP!r} {vtop!r})"
        rng = f"vrng rng_drive 0 pwl(0 0 {START_RAMP!r} {run.vdd * run.rng!r})"
        start = ""
    else:
        supply = f"vsupply supply 0 dc {run.vdd!r}"
        top = f"vtop_drive vtop_source 0 dc {vtop!r} ac 1"
        rng = f"vrng rng_drive 0 dc {run.vdd * run.rng!r}"
        start = (f".nodeset v(vsel)={level!r} v(vfilt)={level!r} v(vref)={level!r}\n"
                 f"{bench.amplifier_nodesets(run.vdd, ea=None, follower='xfol')}")
    deck = f"""\
* Eistrim output path: bias, range divider, filter and follower from VTOP ({run.corner or 'no corner'})
.include "{run.header}"
.include "{run.netlist}"

{supply}
rsupply supply vdd 1
{rng}
rrng rng_drive rng 1k
{top}
rtop vtop_source vtop {VTOP_SOURCE_OHMS}

xbias vdd 0 vtop nb_ea nb_fol bias
xdiv vtop 0 vdd rng vsel rng_div
xlpf vsel vfilt 0 lpf
xfol vdd 0 vfilt vref vref nb_fol follower

* ADC reference load
cload vref 0 20p
iload vref 0 dc {run.iload}

{start}
.end
"""
    path = run.folder / ("startup.spice" if transient else "output.spice")
    path.write_text(deck)
    return path


def temperatures_of(sweep):
    low, high, step = sweep
    return [low + index * step for index in range(round((high - low) / step) + 1)]


def noise_density(session, output, source, level_node, level):
    """(frequencies, V/sqrt(Hz)) of .noise at output over the noise band, at the deck's temperature.

    The operating point is checked first, at level_node against level: .noise recomputes the same
    point and would give the noise of a wrong one without a word.
    """
    plot = session.analysis("op")
    check_level(session.vector(plot, level_node, 1)[0], level, f"the operating point of .noise at {output}")
    session.command(f"destroy {plot}")
    low, high = NOISE_BAND
    points = round(math.log10(high / low) * NOISE_POINTS_PER_DECADE) + 1
    totals = session.analysis(f"noise v({output}) {source} dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}")
    # plot numbers run on from earlier sessions in the same process, so the spectrum's plot is found by its title
    spectra = [line.split()[0] for line in session.command("setplot") if "Noise Spectral Density" in line]
    if len(spectra) != 1:
        raise ModelError(f"expected one noise spectrum after .noise, found {spectra}")
    frequencies = session.vector(spectra[0], "frequency", points)
    density = session.vector(spectra[0], "onoise_spectrum", points)
    session.command(f"destroy {spectra[0]} {totals}")
    return frequencies, density


def integrate(frequencies, power):
    return sum((f1 - f0) * (p0 + p1) / 2 for f0, f1, p0, p1 in zip(frequencies, frequencies[1:], power, power[1:]))


# ---- block simulations ----
@dataclass
class Core:
    fit_temperatures: list
    veb: list
    vtop: list
    end_temperatures: list
    end_vtop: dict
    codes_vtop: list
    codes_veb: list
    supply_gain: float
    frequencies: list
    density: list


def core_loop(run):
    deck = core_deck(run)
    with Session(deck, run.folder / "core.log") as session:
        set_code(session, REFERENCE_CODE, run.vdd)
        frequencies, density = noise_density(session, "vtop", "vsupply", "vsel", bench.LEVELS[run.rng])

        fit_temperatures, veb, vtop = list(FIT_TEMPERATURES), [], []
        for temperature in fit_temperatures:
            point = session.operating_point(temperature, ["vtop", "a", "vsel"])
            check_level(point["vsel"], bench.LEVELS[run.rng], f"core loop, code {REFERENCE_CODE}, {temperature} C")
            veb.append(point["a"])
            vtop.append(point["vtop"])

        supply = []
        for step in (-SUPPLY_STEP, SUPPLY_STEP):
            session.alter("vsupply", run.vdd + step)
            supply.append(session.operating_point(bench.TRIM_TEMPERATURE, ["vtop"])["vtop"])
        session.alter("vsupply", run.vdd)
        supply_gain = (supply[1] - supply[0]) / (2 * SUPPLY_STEP)

        end_temperatures, end_vtop = temperatures_of(END_SWEEP), {}
        for code in END_CODES:
            set_code(session, code, run.vdd)
            nominal = bench.LEVELS[run.rng] * (1 + (code - bench.MIDDLE_CODE) * bench.STEP_PCT / 100)
            end_vtop[code] = []
            for temperature in end_temperatures:
                point = session.operating_point(temperature, ["vtop", "vsel"])
                check_level(point["vsel"], nominal, f"core loop, code {code}, {temperature} C")
                end_vtop[code].append(point["vtop"])

        codes_vtop, codes_veb = [], []
        for code in range(CODES):
            set_code(session, code, run.vdd)
            point = session.operating_point(bench.TRIM_TEMPERATURE, ["vtop", "a", "vsel"])
            # each code held to its own level, as the trim bench does
            nominal = bench.LEVELS[run.rng] * (1 + (code - bench.MIDDLE_CODE) * bench.STEP_PCT / 100)
            check_level(point["vsel"], nominal, f"core loop, code {code}, {bench.TRIM_TEMPERATURE} C")
            codes_vtop.append(point["vtop"])
            codes_veb.append(point["a"])
    return Core(fit_temperatures, veb, vtop, end_temperatures, end_vtop, codes_vtop, codes_veb, supply_gain,
                frequencies, density)


@dataclass
class OutputPath:
    ratio: dict
    ratio_spread: dict
    offset: dict
    load_ohms: dict
    supply_gain: dict
    frequencies: list
    density: dict
    transfer: dict


def output_path(run, temperatures, vtop):
    """Per RNG setting: divider ratio, follower offset over temperature, load and supply terms."""
    middle = temperatures.index(bench.TRIM_TEMPERATURE)
    deck = output_deck(run, vtop[middle])
    load = spice_value(run.iload)
    # the load term from the run's load and no load, or 100 uA for a run without load
    other_load = 0.0 if load > 0 else 100e-6
    result = OutputPath({}, {}, {}, {}, {}, [], {}, {})
    with Session(deck, run.folder / "output.log") as session:
        for setting in sorted(bench.LEVELS):
            session.alter("vrng", run.vdd * setting)
            level = bench.LEVELS[setting]
            session.alter("vtop_drive", vtop[middle])

            # noise of the path and its transfer from VTOP
            low, high = NOISE_BAND
            points = round(math.log10(high / low) * NOISE_POINTS_PER_DECADE) + 1
            plot = session.analysis(f"ac dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}")
            session.command("let transfer = mag(v(vref))")
            result.transfer[setting] = session.vector(plot, "transfer", points)
            session.command(f"destroy {plot}")
            result.frequencies, result.density[setting] = noise_density(session, "vref", "vtop_drive", "vref", level)

            ratios, offsets = [], []
            for temperature, top in zip(temperatures, vtop):
                session.alter("vtop_drive", top)
                point = session.operating_point(temperature, ["vtop", "vsel", "vref"])
                check_level(point["vref"], level, f"output path, RNG {setting}, {temperature} C")
                ratios.append(point["vsel"] / point["vtop"])
                offsets.append(point["vref"] - point["vsel"])
            result.ratio[setting] = ratios[middle]
            result.ratio_spread[setting] = max(abs(ratio / ratios[middle] - 1) for ratio in ratios)
            result.offset[setting] = offsets

            session.alter("vtop_drive", vtop[middle])
            loaded = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])["vref"]
            session.alter("iload", other_load)
            other = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])["vref"]
            session.alter("iload", load)
            result.load_ohms[setting] = (other - loaded) / (load - other_load)

            supply = []
            for step in (-SUPPLY_STEP, SUPPLY_STEP):
                session.alter("vsupply", run.vdd + step)
                supply.append(session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])["vref"])
            session.alter("vsupply", run.vdd)
            result.supply_gain[setting] = (supply[1] - supply[0]) / (2 * SUPPLY_STEP)
    return result


def start_delay(run, vtop):
    deck = output_deck(run, vtop, transient=True)
    with Session(deck, run.folder / "startup.log") as session:
        plot = session.analysis(f"tran 0.1u {START_STOP!r} 0 1u")
        printed = " ".join(session.command("print length(time)"))
        match = re.search(r"=\s*([0-9.e+-]+)", printed)
        if not match:
            raise ModelError(f"can't read the length of the start-up run from {printed!r}")
        length = round(float(match.group(1)))
        times = session.vector(plot, "time", length)
        volts = session.vector(plot, "vref", length)
    check_level(volts[-1], bench.LEVELS[run.rng], "the end of the start-up run")
    return settle_time(times, volts, SETTLE_TOLERANCE, SETTLE_HOLD)


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


# ---- parameters ----
def fit_parameters(core, log):
    t0_c = bench.TRIM_TEMPERATURE
    t0_k = t0_c + KELVIN
    veb0, vg0, eta, current_tc = fit_veb(core.fit_temperatures, core.veb)
    ptat = [top - veb for top, veb in zip(core.vtop, core.veb)]
    ptat_coefficients = fit_ptat(core.fit_temperatures, ptat)

    def veb_fit(celsius):
        return veb_model(celsius + KELVIN, veb0, vg0, eta, current_tc, t0_k)

    def ptat_fit(celsius):
        return ptat_model(celsius + KELVIN, ptat_coefficients, t0_k)

    def residual(fit, values):
        return max(abs(fit(temperature) - value) for temperature, value in zip(core.fit_temperatures, values)) * 1e6

    log(f"VEB1 fit: VEB0 {veb0:.6f} V, VG0 {vg0:.5f} V, eta {eta:.4f}, current TC {current_tc:.4e} /K; "
        f"worst residual {residual(veb_fit, core.veb):.1f} uV over {len(core.veb)} points")
    log(f"P fit: P0 {ptat_coefficients[0]:.6f} V, TC1..3 " + ", ".join(f"{tc:.4e}" for tc in ptat_coefficients[1:])
        + f"; worst residual {residual(ptat_fit, ptat):.1f} uV, of VTOP "
        f"{residual(lambda celsius: veb_fit(celsius) + ptat_fit(celsius), core.vtop):.1f} uV")

    # the table makes the model exact at 27 C for every code
    gains = [(top - veb_fit(t0_c)) / ptat_fit(t0_c) for top in core.codes_vtop]
    steps = [(b - a) / a * 100 for a, b in zip(core.codes_vtop, core.codes_vtop[1:])]
    log(f"trim gain: g(0) {gains[0]:.5f}, g({REFERENCE_CODE}) {gains[REFERENCE_CODE]:.5f}, g(31) {gains[-1]:.5f}; "
        f"VTOP steps {min(steps):.4f} to {max(steps):.4f} %; VEB1 moves {(max(core.codes_veb) - min(core.codes_veb)) * 1e3:.3f} mV "
        f"over the codes (kept in the table)")
    if not all(b > a for a, b in zip(gains, gains[1:])):
        raise ModelError("the trim gain does not rise with the code")

    # the trimmed share's own temperature coefficient, from the end codes
    rows, targets = [], []
    for code in END_CODES:
        for temperature, top in zip(core.end_temperatures, core.end_vtop[code]):
            share = ptat_fit(temperature) * (gains[code] - 1)
            rows.append((share * (temperature - t0_c), share * (temperature - t0_c) ** 2))
            targets.append(top - veb_fit(temperature) - ptat_fit(temperature) * gains[code])
    before = max(map(abs, targets))
    trim_tc1, trim_tc2 = least_squares([[row[0] for row in rows], [row[1] for row in rows]], targets)
    after = max(abs(t - (trim_tc1 * a + trim_tc2 * b)) for t, (a, b) in zip(targets, rows))
    log(f"trim TC: TC1 {trim_tc1:.4e} /K, TC2 {trim_tc2:.4e} /K2; end codes' worst VTOP error {before * 1e6:.1f} uV "
        f"without it, {after * 1e6:.1f} uV with it")

    parameters = dict(T0_K=t0_k, VEB0=veb0, VG0=vg0, ETA=eta, VEB_CURRENT_TC=current_tc, P0=ptat_coefficients[0])
    parameters.update((f"P_TC{power}", tc) for power, tc in enumerate(ptat_coefficients[1:], start=1))
    parameters.update(TRIM_TEMP_C=float(t0_c), TRIM_TC1=trim_tc1, TRIM_TC2=trim_tc2)
    return parameters, gains


def write_parameters(path, values, gains, origin):
    """The model's include file: origin is the line that says what made it."""
    lines = [f"// {origin}", "// Generated by eistrim/model.py; do not edit.", ""]
    for name, value in values.items():
        lines.append(f"localparam real {name} = {float(value)!r};")
    lines += ["", "function automatic real trim_gain(input int code);", "  case (code)"]
    lines += [f"    {code}: trim_gain = {gain!r};" for code, gain in enumerate(gains)]
    lines += ["    default: trim_gain = 0.0;", "  endcase", "endfunction", ""]
    Path(path).write_text("\n".join(lines))


# ---- the model in Icarus ----
def run_model(parameters_folder, output, vdd, iload, rng, log_path, sources=MODEL_SOURCES):
    """Compile the model with the parameters in parameters_folder and run its sweep bench into output."""
    binary = Path(log_path).with_suffix(".vvp")
    compile_command = (["iverilog", "-g2012", "-I", str(parameters_folder), "-o", str(binary)]
                       + [str(ROOT / source) for source in sources])
    simulate_command = ["vvp", "-n", str(binary), f"+rng={rng}", f"+vdd={vdd!r}", f"+iload={iload!r}", f"+out={output}"]
    with open(log_path, "w") as log:
        for command in (compile_command, simulate_command):
            log.write("$ " + " ".join(command) + "\n")
            log.flush()
            try:
                finished = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise ModelError(f"{command[0]} failed: {error}") from None
            log.write(finished.stdout)
            # Icarus reports $error and $fatal on the output and may still exit 0
            if finished.returncode != 0 or re.search(r"\b(error|fatal)\b", finished.stdout, re.IGNORECASE):
                raise ModelError(f"{command[0]} failed (exit {finished.returncode}); see {log_path}")
    return finished.stdout


# ---- whole circuit ----
def transistors(run):
    """The whole circuit's 27 C search, then VREF over the sweep at the code it picked."""
    nominal = bench.LEVELS[run.rng]
    deck = write_deck(run, ROOT / bench.TOP)
    with Session(deck, run.folder / "ngspice.log") as session:

        def measure(code):
            set_code(session, code, run.vdd)
            volts = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])["vref"]
            check_level(volts, nominal, f"search step code {code}, {bench.TRIM_TEMPERATURE} C")
            return volts

        found = search(measure, nominal)
        set_code(session, found.code, run.vdd)
        temperatures, vref = sweep_by_points(session, "vref", SWEEP)
    for temperature, volts in zip(temperatures, vref):
        check_level(volts, nominal, f"code {found.code}, {temperature} C")
    return found.code, temperatures, vref


def main():
    run = bench.conditions(os.environ)
    with open(run.folder / "model.log", "w") as log_file:

        def log(text):
            print(text, file=sys.stderr)
            log_file.write(text + "\n")
            log_file.flush()

        return agreement(run, log)


def agreement(run, log):
    load = spice_value(run.iload)
    log(f"corner {run.corner}, VDD {run.vdd:g} V, RNG {run.rng}, load {run.iload}A")

    core = core_loop(run)
    parameters, gains = fit_parameters(core, log)
    log(f"core supply term: {core.supply_gain * 1e3:.4f} mV/V at VTOP")

    path = output_path(run, core.fit_temperatures, core.vtop)
    for setting in sorted(bench.LEVELS):
        coefficients = fit_polynomial(core.fit_temperatures, path.offset[setting], FOLLOWER_DEGREE)
        worst = max(abs(polynomial(coefficients, t) - v) for t, v in zip(core.fit_temperatures, path.offset[setting]))
        log(f"RNG {setting}: ratio {path.ratio[setting]:.8f} (spread over temperature {path.ratio_spread[setting] * 1e6:.2f} ppm); "
            f"follower offset {min(path.offset[setting]) * 1e3:.4f} to {max(path.offset[setting]) * 1e3:.4f} mV, cubic fit "
            f"residual {worst * 1e6:.1f} uV; load {path.load_ohms[setting]:.3f} ohm; supply "
            f"{path.supply_gain[setting] * 1e3:.4f} mV/V at VTOP fixed")
        parameters[f"RATIO_RNG{setting}"] = path.ratio[setting]
        for power, coefficient in enumerate(coefficients):
            parameters[f"FOL{setting}_C{power}"] = coefficient
        parameters[f"LOAD_OHM_RNG{setting}"] = path.load_ohms[setting]
        parameters[f"SUPPLY_GAIN_RNG{setting}"] = path.ratio[setting] * core.supply_gain + path.supply_gain[setting]

    # noise: VTOP's density through the output path, plus the path's own
    if path.frequencies != core.frequencies:
        raise ModelError("the noise runs of the core loop and the output path have different frequencies")
    band = NOISE_BAND[1] - NOISE_BAND[0]
    parameters["NOISE_BAND_HZ"] = float(NOISE_BAND[1])
    for setting in sorted(bench.LEVELS):
        power = [(gain * top) ** 2 + own ** 2
                 for gain, top, own in zip(path.transfer[setting], core.density, path.density[setting])]
        rms = math.sqrt(integrate(path.frequencies, power))
        parameters[f"NOISE_DENSITY_RNG{setting}"] = rms / math.sqrt(band)
        log(f"RNG {setting}: noise at VREF, {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz: {rms * 1e6:.2f} uVrms")
    log(f"noise at VTOP over the same band: {math.sqrt(integrate(core.frequencies, [c * c for c in core.density])) * 1e6:.2f} uVrms")

    delay = start_delay(run, core.vtop[core.fit_temperatures.index(bench.TRIM_TEMPERATURE)])
    log(f"start-up of the output path to {SETTLE_TOLERANCE * 100:g} %: {delay * 1e6:.1f} us")
    parameters.update(START_DELAY_S=delay, VDD_START=VDD_START, VDD_PARAM=run.vdd, ILOAD_PARAM=load)

    write_parameters(run.folder / "eistrim_params.svh", parameters, gains,
                     f"Block simulations of python3 -m eistrim.model at corner {run.corner or 'none'} "
                     f"(VDD {run.vdd:g} V, load {run.iload}A, RNG {run.rng} run)")
    sweep_csv = run.folder / "model_sweep.csv"
    run_model(run.folder, sweep_csv, run.vdd, load, run.rng, run.folder / "icarus.log")
    model = read_model_sweep(sweep_csv)
    # Icarus against the same equation in Python: a wrong include or a misread parameter shows here
    mismatch = max(abs(volts - equation(parameters, gains, code, temperature, run.rng, run.vdd, load))
                   for code, row in model.items() for temperature, volts in zip(temperatures_of(SWEEP), row))
    log(f"model in Icarus against its equation in Python: {mismatch * 1e6:.3f} uV worst")
    if not mismatch < 1e-6:
        raise ModelError(f"the model in Icarus departs from its equation by {mismatch * 1e3:.4f} mV")

    code, temperatures, vref = transistors(run)
    bench.write_csv(run.folder / "agreement.csv", ["temp_c", "transistors_v", "model_v"],
                    zip(temperatures, vref, model[code]))
    index, error = worst_error(model[code], vref)
    log(f"code {code}: worst model - transistors {error * 1e3:+.4f} mV at {temperatures[index]:g} C")
    return code, abs(error) * 1e3


def full_sweep(parameters_folder, output, vdd, iload):
    """The model's code x temperature table at both RNG settings, one CSV with an rng column."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for setting in sorted(bench.LEVELS):
        part = output.with_name(f"{output.stem}_rng{setting}.csv")
        run_model(parameters_folder, part, vdd, iload, setting, output.with_name(f"{output.stem}_rng{setting}.log"))
        for code, volts in read_model_sweep(part).items():
            rows += [(setting, code, temperature, value) for temperature, value in zip(temperatures_of(SWEEP), volts)]
    bench.write_csv(output, ["rng", "code", "temp_c", "vref_v"], rows)
    return len(rows)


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
        code, error_mv = main()
    except (BenchError, SimulationError, SearchError, ModelError, ValueError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"max_err_mv = {error_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(command_line(sys.argv[1:]))
