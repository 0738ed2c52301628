"""The model's parameters from the block benches at one corner: each block's bench and fit in its own
file (core, ea, divider, follower, startup), put together here."""

import math

from .. import bench
from . import core, divider, ea, follower, noise, startup
from .decks import FIT_LOAD, NOISE_BAND


def make(run, log):
    """(parameters, trim gains) of model/eistrim.sv at the run's corner and supply, full load."""
    log(f"block benches at corner {run.corner or 'none'}, VDD {run.vdd:g} V, load {FIT_LOAD * 1e6:g} uA, "
        f"RNG {run.rng} for the amplifier's load and the start-up")
    core_bench = core.measure(run)
    parameters, gains = core.fit(core_bench, log)

    amplifier = ea.measure(run, core_bench)
    parameters.update(ea.fit(amplifier, log))

    vtop = core_bench.codes[core.REFERENCE_CODE].vtop
    path = divider.measure(run, vtop)
    parameters.update(divider.fit(path, log))

    stage = follower.measure(run, vtop)
    parameters.update(follower.fit(stage, log))

    parameters["NOISE_BAND_HZ"] = float(NOISE_BAND[1])
    for setting in sorted(bench.LEVELS):
        rms, top = noise.vref_rms(core_bench, amplifier, path, setting)
        parameters[f"NOISE_DENSITY_RNG{setting}"] = rms / math.sqrt(NOISE_BAND[1])
        log(f"noise, RNG {setting}: {rms * 1e6:.2f} uVrms at VREF, {top * 1e6:.2f} uVrms at VTOP, "
            f"{NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz, code {core.NOISE_CODE}")

    delay, _ = startup.measure(run)
    lag = stage.lag[run.rng]
    log(f"start-up: VFILT settles {delay * 1e6:.1f} us after VDD reaches {startup.VDD_START} V; the follower "
        f"lags it by {lag * 1e6:.2f} us (its run's largest step is 1 us)")
    parameters.update(START_DELAY_S=delay + lag, VDD_START=startup.VDD_START, VDD_FIT=run.vdd, ILOAD_FIT=FIT_LOAD)
    return parameters, gains
