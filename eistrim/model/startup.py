"""The core loop's own start: trim switches (their select from a source that rises with the supply),
core, error amplifier, bias, start-up, range divider and filter, from the supply's ramp, with no
source at VTOP.

Its bench times VFILT, the follower's input, from the supply crossing VDD_START until it stays
within 0.1 % of its final value; the follower's lag behind VFILT (its own bench) is added:
    START_DELAY = t(VFILT settled) - t(VDD = VDD_START) + lag.
The model holds VREF at 0 V for START_DELAY after its supply reaches VDD_START.
"""

from .. import bench
from ..ngspice import Session
from . import decks
from .numerics import crossing_time, settle_time

# the start-up bench's ramp (benches/startup.sp) and its code, the untrimmed 15
RAMP = 10e-6
CODE = 15
STOP = 700e-6
SETTLE_TOLERANCE = 1e-3
SETTLE_HOLD = 100e-6
# The model gives VREF from this supply up; nothing below the specification's 1.7 V was simulated.
VDD_START = 1.65


def deck(run):
    text = decks.opening(run, "Eistrim core loop from the supply's ramp, code 15") + f"""
vsupply supply 0 pwl(0 0 {RAMP!r} {run.vdd!r})
rsupply supply vdd 1
vrng rng_drive 0 pwl(0 0 {RAMP!r} {run.vdd * run.rng!r})
rrng rng_drive rng 1k
* the select of code 15 rises with the supply, as the decoder's output does
{decks.select_pins(CODE, RAMP, run.vdd)}

xmux vdd 0 {decks.selects()} {decks.taps()} ina trim_mux
xptat vtop 0 {decks.taps()} tb a b e3 x3 ptat_core
{decks.LEVER_SOURCE}
xea ina tb vtop vdd 0 nb_ea ea
xbias vdd 0 vtop nb_ea nb_fol bias
xstart vdd 0 nb_ea vtop startup
xdiv vtop 0 vdd rng vsel vh rng_div
xlpf vsel vfilt 0 lpf
* the top's wire estimates; VFILT carries the follower's input gate and its wire (estimate)
{decks.wire_loads("vtop", "ina", "tb", "nb_ea", "nb_fol", "e3", "x3", "a", "vh")}
cwvfilt vfilt 0 50f
.end
"""
    path = run.folder / "core_start.spice"
    path.write_text(text)
    return path


def measure(run):
    """(VFILT's settling time from the supply's crossing of VDD_START, the crossing time)."""
    with Session(deck(run), run.folder / "core_start.log") as session:
        times, volts = decks.transient(session, f"tran 0.1u {STOP!r} 0 1u", ["vdd", "vfilt"])
    bench.check_level(volts["vfilt"][-1], bench.LEVELS[run.rng], "the end of the core loop's start")
    crossing = crossing_time(times, volts["vdd"], VDD_START)
    return settle_time(times, volts["vfilt"], SETTLE_TOLERANCE, SETTLE_HOLD) - crossing, crossing
