"""The range divider: VTOP from a source, the divider's selected tap VSEL, its filter, and the follower
with the ADC load as their next stages.

Its bench reads the ratio VSEL / VTOP of each RNG setting over temperature; the fit is
    K(RNG, T) = K0 (1 + K1 (T - 27 C)),
both taps of one string of res_high_po units, so K moves by a few ppm at most. The same deck gives
the output path's transfer from VTOP to VREF and its own noise at VREF, for the model's noise.
"""

from dataclasses import dataclass

from .. import bench
from ..ngspice import Session
from . import decks
from .decks import FIT_LOAD, FIT_TEMPERATURES
from .numerics import ModelError, fit_polynomial, worst_residual

RATIO_DEGREE = 1


def deck(run, vtop):
    text = decks.opening(run, "Eistrim range divider from a VTOP source, filter, follower and ADC load") + f"""
{decks.supply_pin(run.vdd)}
{decks.rng_pin(run.vdd, run.rng)}
vtop_drive vtop_source 0 dc {vtop!r} ac 1
rtop vtop_source vtop {decks.VTOP_SOURCE_OHMS}

* the bias takes its current from VTOP and feeds the follower
xbias vdd 0 vtop nb_ea nb_fol bias
xdiv vtop 0 vdd rng vsel vh rng_div
xlpf vsel vfilt 0 lpf
xfol vdd 0 vfilt vref vref nb_fol follower
{decks.wire_loads("vtop", "nb_fol", "vh")}
cload vref 0 20p
iload vref 0 dc {FIT_LOAD!r}

.nodeset v(vsel)={bench.LEVELS[run.rng]!r} v(vfilt)={bench.LEVELS[run.rng]!r} v(vref)={bench.LEVELS[run.rng]!r}
{bench.amplifier_nodesets(run.vdd, ea=None, follower="xfol")}
.end
"""
    path = run.folder / "divider.spice"
    path.write_text(text)
    return path


@dataclass
class DividerBench:
    temperatures: list
    ratios: dict
    frequencies: list
    transfer: dict
    own_noise: dict


def measure(run, vtop):
    """Per RNG setting: the ratio at each fit temperature; at 27 C, VTOP's transfer to VREF and the
    path's own noise at VREF."""
    result = DividerBench(list(FIT_TEMPERATURES), {}, [], {}, {})
    with Session(deck(run, vtop), run.folder / "divider.log") as session:
        for setting in sorted(bench.LEVELS):
            session.alter("vrng", run.vdd * setting)
            level = bench.LEVELS[setting]
            ratios = []
            for temperature in FIT_TEMPERATURES:
                point = session.operating_point(temperature, ["vtop", "vsel", "vref"])
                bench.check_level(point["vref"], level, f"divider bench, RNG {setting}, {temperature:g} C")
                ratios.append(point["vsel"] / point["vtop"])
            result.ratios[setting] = ratios
            point = session.operating_point(bench.TRIM_TEMPERATURE, ["vref"])
            bench.check_level(point["vref"], level, f"divider bench's noise point, RNG {setting}")
            result.transfer[setting] = decks.transfer(session, "v(vref)")
            result.frequencies, result.own_noise[setting], _ = decks.noise_density(session, "v(vref)", "vtop_drive")
    return result


def fit(divider, log):
    t0_c = bench.TRIM_TEMPERATURE
    parameters = {}
    for setting, ratios in sorted(divider.ratios.items()):
        coefficients = fit_polynomial(divider.temperatures, ratios, RATIO_DEGREE, t0_c)
        if not coefficients[0] > 0:
            raise ModelError(f"the divider's ratio at RNG {setting} is {coefficients[0]}")
        spread = (max(ratios) - min(ratios)) / coefficients[0]
        log(f"divider, RNG {setting}: K0 {coefficients[0]:.8f}, K1 {coefficients[1] / coefficients[0]:.3e} /K, "
            f"spread {spread * 1e6:.2f} ppm, fit residual "
            f"{worst_residual(coefficients, divider.temperatures, ratios, t0_c) / coefficients[0] * 1e6:.2f} ppm")
        parameters[f"RATIO_RNG{setting}_K0"] = coefficients[0]
        parameters[f"RATIO_RNG{setting}_K1"] = coefficients[1] / coefficients[0]
    return parameters
