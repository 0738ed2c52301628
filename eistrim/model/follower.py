"""The follower: its input from a source through the reference filter, its bias from a VTOP source,
the ADC reference load at its output.

Its bench reads, for each RNG level VL, the offset VREF - VFILT over temperature, its change with
the supply and with the load, and the gain from VFILT to VREF. The fit is
    VREF = VFILT + VOS(T) + PSR(T) (VDD - VDD_FIT) + (G - 1) (VFILT - VL) - ROUT(T) (ILOAD - ILOAD_FIT).
A transient of the same stage gives how far VREF lags VFILT at the end of the start-up.
"""

from dataclasses import dataclass

from .. import bench
from ..ngspice import Session
from . import decks
from .decks import FIT_LOAD, FIT_TEMPERATURES, SUPPLY_MIDDLE, SUPPLY_STEP
from .numerics import ModelError, central_difference, fit_polynomial, settle_time, worst_residual

OFFSET_DEGREE = 3
PSR_DEGREE = 3
ROUT_DEGREE = 4
INPUT_STEP = 1e-3
# start-up lag: the input steps at 1 us on a 10 ns edge; both nodes are held to the start-up
# bench's 0.1 %, with 100 us settled before the run's end
STEP_AT = 1e-6
STEP_EDGE = 10e-9
LAG_STOP = 600e-6
SETTLE_TOLERANCE = 1e-3
SETTLE_HOLD = 100e-6


def deck(run, vtop, rng, transient=False):
    level = bench.LEVELS[rng]
    if transient:
        drive = f"vin_drive vin 0 pwl(0 0 {STEP_AT!r} 0 {STEP_AT + STEP_EDGE!r} {level!r})"
        # a resistive load, as the start-up bench: an ideal sink would pull the output below ground
        load = f"rload vref 0 {level / FIT_LOAD!r}"
        start = ""
    else:
        drive = f"vin_drive vin 0 dc {level!r}"
        load = f"iload vref 0 dc {FIT_LOAD!r}"
        start = (f".nodeset v(vfilt)={level!r} v(vref)={level!r}\n"
                 f"{bench.amplifier_nodesets(run.vdd, ea=None, follower='xfol')}")
    text = decks.opening(run, "Eistrim follower from a source through the reference filter, bias from a VTOP source") + f"""
{decks.supply_pin(run.vdd)}
vtop_drive vtop_source 0 dc {vtop!r}
rtop vtop_source vtop {decks.VTOP_SOURCE_OHMS}
{drive}

xbias vdd 0 vtop nb_ea nb_fol bias
xlpf vin vfilt 0 lpf
xfol vdd 0 vfilt vref vref nb_fol follower
{decks.wire_loads("nb_fol")}
cload vref 0 20p
{load}

{start}
.end
"""
    path = run.folder / f"follower_rng{rng}{'_start' if transient else ''}.spice"
    path.write_text(text)
    return path


@dataclass
class FollowerBench:
    temperatures: list
    offsets: dict
    supply: dict
    rout: dict
    gain: dict
    lag: dict


def measure(run, vtop):
    result = FollowerBench(list(FIT_TEMPERATURES), {}, {}, {}, {}, {})
    for setting in sorted(bench.LEVELS):
        level = bench.LEVELS[setting]
        with Session(deck(run, vtop, setting), run.folder / f"follower_rng{setting}.log") as session:

            def output(temperature, where):
                point = session.operating_point(temperature, ["vfilt", "vref"])
                bench.check_level(point["vref"], level, f"follower bench, RNG {setting}, {temperature:g} C, {where}")
                return point["vref"] - point["vfilt"]

            offsets, supply, rout = [], [], []
            for temperature in FIT_TEMPERATURES:
                offsets.append(output(temperature, "at the fit's supply and load"))
                steps = []
                for vdd in (SUPPLY_MIDDLE - SUPPLY_STEP, SUPPLY_MIDDLE + SUPPLY_STEP):
                    session.alter("vsupply", vdd)
                    steps.append(output(temperature, f"at {vdd:g} V"))
                session.alter("vsupply", run.vdd)
                supply.append(central_difference(*steps, SUPPLY_STEP))
                session.command("alter iload dc = 0")
                unloaded = output(temperature, "unloaded")
                session.command(f"alter iload dc = {FIT_LOAD!r}")
                rout.append((unloaded - offsets[-1]) / FIT_LOAD)

            readings = []
            for volts in (level - INPUT_STEP, level + INPUT_STEP):
                session.alter("vin_drive", volts)
                point = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])
                readings.append(point["vref"])
            session.alter("vin_drive", level)
            result.gain[setting] = central_difference(*readings, INPUT_STEP)
        result.offsets[setting], result.supply[setting], result.rout[setting] = offsets, supply, rout

        with Session(deck(run, vtop, setting, transient=True), run.folder / f"follower_rng{setting}_start.log") as session:
            times, volts = decks.transient(session, f"tran 0.1u {LAG_STOP!r} 0 1u", ["vfilt", "vref"])
        bench.check_level(volts["vref"][-1], level, f"the end of the follower's start, RNG {setting}")
        result.lag[setting] = (settle_time(times, volts["vref"], SETTLE_TOLERANCE, SETTLE_HOLD)
                               - settle_time(times, volts["vfilt"], SETTLE_TOLERANCE, SETTLE_HOLD))
    return result


def fit(follower, log):
    t0_c = bench.TRIM_TEMPERATURE
    temperatures = follower.temperatures
    parameters = {}
    for setting in sorted(follower.offsets):
        offsets, supply, rout = follower.offsets[setting], follower.supply[setting], follower.rout[setting]
        offset_fit = fit_polynomial(temperatures, offsets, OFFSET_DEGREE, t0_c)
        psr_fit = fit_polynomial(temperatures, supply, PSR_DEGREE, t0_c)
        rout_fit = fit_polynomial(temperatures, rout, ROUT_DEGREE, t0_c)
        if not 0.9 < follower.gain[setting] <= 1.0 + 1e-6:
            raise ModelError(f"the follower's gain at RNG {setting} is {follower.gain[setting]}")
        log(f"follower, RNG {setting}: offset {min(offsets) * 1e3:.4f} to {max(offsets) * 1e3:.4f} mV (fit residual "
            f"{worst_residual(offset_fit, temperatures, offsets, t0_c) * 1e9:.0f} nV); supply term "
            f"{min(supply) * 1e6:.2f} to {max(supply) * 1e6:.2f} uV/V; output resistance {min(rout):.3f} to "
            f"{max(rout):.3f} ohm (fit residual {worst_residual(rout_fit, temperatures, rout, t0_c) * 1e3:.1f} mohm); "
            f"gain 1 - {1 - follower.gain[setting]:.3e}; start-up lag behind VFILT {follower.lag[setting] * 1e6:.2f} us")
        prefix = f"FOL{setting}"
        parameters[f"{prefix}_LEVEL"] = bench.LEVELS[setting]
        parameters.update((f"{prefix}_VOS_C{power}", value) for power, value in enumerate(offset_fit))
        parameters.update((f"{prefix}_PSR_C{power}", value) for power, value in enumerate(psr_fit))
        parameters.update((f"{prefix}_ROUT_C{power}", value) for power, value in enumerate(rout_fit))
        parameters[f"{prefix}_GAIN"] = follower.gain[setting]
    return parameters
