"""The error amplifier alone: its inputs from sources at the core's tap voltage, its output on a VTOP
source at the core's balance, loaded by its next stages (the core, the bias, the start-up and the
range divider with its filter).

Its bench finds the input difference VOS at which the amplifier's output current just carries that
load, so that the VTOP source gives no current: the input offset that the core loop must make up.
The fit reads it as
    VOS(T, VDD) = VOS(T) + PSR(T) (VDD - VDD_FIT)
and the core loop then settles where the core's taps differ by VOS:
    VTOP = VTOP0 + VOS / (S - 1/A),
with A the amplifier's gain into its load (gm over the output conductance, the bias's
feedback from VTOP included).
"""

from dataclasses import dataclass

from .. import bench
from ..ngspice import Session
from . import decks
from .decks import FIT_TEMPERATURES, SUPPLY_MIDDLE, SUPPLY_STEP
from .numerics import ModelError, central_difference, find_zero, fit_polynomial, worst_residual

OFFSET_WINDOW = 1e-3
CURRENT_TOLERANCE = 1e-11
VTOP_STEP = 1e-3
OFFSET_DEGREE = 3
PSR_DEGREE = 3


def deck(run, rng):
    level = bench.LEVELS[rng]
    text = decks.opening(run, "Eistrim error amplifier alone, inputs from sources, output on a VTOP source") + f"""
{decks.supply_pin(run.vdd)}
{decks.rng_pin(run.vdd, rng)}
* inputs at the core's TB and TB + VOS, through noiseless resistors (the core's own noise is in its bench)
vinn inn_source 0 dc 0.77
vdiff inp_source inn_source dc 0 ac 1
rinp inp_source inp 1k noisy=0
rinn inn_source inn 1k noisy=0
* output on VTOP held at the core's balance; the current in this source is what the amplifier leaves over
vtop_drive vtop_source 0 dc {decks.VTOP_GUESS!r}
rtop vtop_source vtop {decks.VTOP_SOURCE_OHMS} noisy=0

xea inp inn vtop vdd 0 nb_ea ea
* its load: the core's two branches, the bias, the start-up and the range divider with its filter
xptat vtop 0 {decks.taps()} tb a b e3 x3 ptat_core
{decks.LEVER_SOURCE}
xbias vdd 0 vtop nb_ea nb_fol bias
xstart vdd 0 nb_ea vtop startup
xdiv vtop 0 vdd rng vsel vh rng_div
xlpf vsel vfilt 0 lpf
* the top's wire estimates on the nets between these blocks
{decks.wire_loads("vtop", "nb_ea", "e3", "x3", "a", "vh")}

.nodeset v(vsel)={level!r} v(vfilt)={level!r} {decks.lever_nodesets(run.vdd)}
{bench.amplifier_nodesets(run.vdd, ea="xea", follower=None)}
.end
"""
    path = run.folder / "ea.spice"
    path.write_text(text)
    return path


@dataclass
class Offset:
    vos: float
    gm: float
    gout: float

    @property
    def inverse_gain(self):
        """1/A = gout/gm: with the bias fed from VTOP, gout can be of either sign and near zero."""
        return self.gout / self.gm


def offset(session, temperature, vtop, tb):
    """VOS at one temperature, with the transconductance and the output conductance there."""
    session.alter("vtop_drive", vtop)
    session.alter("vinn", tb)

    def leftover(difference):
        session.alter("vdiff", difference)
        return session.operating_point(temperature, ["vtop_drive#branch"])["vtop_drive#branch"]

    vos, (low, f_low, high, f_high) = find_zero(leftover, -OFFSET_WINDOW, OFFSET_WINDOW, CURRENT_TOLERANCE)
    gm = (f_high - f_low) / (high - low)
    session.alter("vdiff", vos)
    readings = []
    for top in (vtop - VTOP_STEP, vtop + VTOP_STEP):
        session.alter("vtop_drive", top)
        readings.append(session.operating_point(temperature, ["vtop_drive#branch"])["vtop_drive#branch"])
    session.alter("vtop_drive", vtop)
    # the source's branch current is the amplifier's current less the load's, flowing into the source
    gout = -central_difference(*readings, VTOP_STEP)
    if not gm > 0:
        raise ModelError(f"the amplifier's transconductance at {temperature:g} C is {gm:.3g} A/V, not positive")
    return Offset(vos, gm, gout)


@dataclass
class AmplifierBench:
    temperatures: list
    offsets: list
    supply: list
    noise_offset: Offset
    frequencies: list
    referred_noise: list


def measure(run, core):
    """The offset at each fit temperature (at the core's reference code) and at the supply's steps;
    the input-referred noise at the core's noise point."""
    with Session(deck(run, run.rng), run.folder / "ea.log") as session:
        offsets, supply = [], []
        for temperature, point in zip(FIT_TEMPERATURES, core.reference):
            offsets.append(offset(session, temperature, point.vtop, point.tb))
            steps = []
            for vdd in (SUPPLY_MIDDLE - SUPPLY_STEP, SUPPLY_MIDDLE + SUPPLY_STEP):
                session.alter("vsupply", vdd)
                session.alter("vrng", vdd * run.rng)
                steps.append(offset(session, temperature, point.vtop, point.tb).vos)
            session.alter("vsupply", run.vdd)
            session.alter("vrng", run.vdd * run.rng)
            supply.append(central_difference(*steps, SUPPLY_STEP))

        held = core.noise_balance
        noise_offset = offset(session, bench.TRIM_TEMPERATURE, held.vtop, held.tb)
        session.operating_point(bench.TRIM_TEMPERATURE, ["vtop"])
        frequencies, _, referred = decks.noise_density(session, "v(vtop,vtop_source)", "vdiff")
    return AmplifierBench(list(FIT_TEMPERATURES), offsets, supply, noise_offset, frequencies, referred)


def fit(amplifier, log):
    t0_c = bench.TRIM_TEMPERATURE
    temperatures = amplifier.temperatures
    vos = [point.vos for point in amplifier.offsets]
    inverse = [point.inverse_gain for point in amplifier.offsets]
    offset_fit = fit_polynomial(temperatures, vos, OFFSET_DEGREE, t0_c)
    psr_fit = fit_polynomial(temperatures, amplifier.supply, PSR_DEGREE, t0_c)
    log(f"ea, offset: {min(vos) * 1e6:.3f} to {max(vos) * 1e6:.3f} uV, fit residual "
        f"{worst_residual(offset_fit, temperatures, vos, t0_c) * 1e9:.1f} nV; supply term "
        f"{min(amplifier.supply) * 1e6:.3f} to {max(amplifier.supply) * 1e6:.3f} uV/V, fit residual "
        f"{worst_residual(psr_fit, temperatures, amplifier.supply, t0_c) * 1e9:.1f} nV/V")
    log(f"ea, 1/A into its load: {min(inverse):.3e} to {max(inverse):.3e} (transconductance "
        f"{min(p.gm for p in amplifier.offsets):.4g} A/V and up; the bias fed from VTOP gives the load either sign)")
    parameters = {f"EA_VOS_C{power}": value for power, value in enumerate(offset_fit)}
    parameters.update((f"EA_PSR_C{power}", value) for power, value in enumerate(psr_fit))
    # 1/A at 27 C, from the noise point
    parameters["EA_INV_GAIN"] = amplifier.noise_offset.inverse_gain
    return parameters
