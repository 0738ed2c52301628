"""The core alone: the trim switches and the PTAT core with its curvature lever (vi and the blocks
that feed it: the bias and the range divider's VH tap) under a VTOP source, with no amplifier loop;
the switches' selects come from sources, one-hot, as the decoder (a block of its own) drives them.

Its bench finds, at each temperature, the VTOP at which the two taps that the error amplifier
compares are equal (INA = TB), by a search on the VTOP source. The fit reads that balance as
    VTOP0(T, code) = VEB1(T) + P(T) g(code, T) + BETA (VEB2 - VEB3)(T)
with VEB1 the emitter-base voltage of Q1 (node A), P the PTAT term, g the trim gain, and the lever's
term: BETA = R4 / (ln 8 (R_NL + VT / I_Q3 + r_E2)) times the difference of Q2's and Q3's
emitter-base voltages (nodes C and E3, read at each balance), whose law is
    VEB2 - VEB3 = VT (LEVER_DX ln(T / T0) + LEVER_LN)
with LEVER_DX = x2 - x3 (the two currents' temperature exponents) and LEVER_LN = ln(I2 / (8 I3)) at
T0. The taps' difference around the balance is INA - TB = S(T) (VTOP - VTOP0). The balance moves
with the supply, which reaches the core through the trim switches (their supply and their selects'
level) and through vi's copy of its current, by PSR(T) (VDD - VDD_FIT), PSR the chord from 1.7 to
1.98 V: some hundreds of uV/V at VTOP.
"""

import math
from dataclasses import dataclass

from .. import bench
from ..ngspice import Session
from . import decks
from .decks import CODES, FIT_TEMPERATURES, SUPPLY_RANGE
from .numerics import (BOLTZMANN_OVER_Q, KELVIN, ModelError, central_difference, find_zero, fit_polynomial,
                       least_squares, worst_residual)

REFERENCE_CODE = 16
END_CODES = (0, 31)
# the noise bench's code (benches/noise.sp), for the noise that the model is held to
NOISE_CODE = 15
SLOPE_DEGREE = 2
# P's own temperature law beside the lever's T ln T: the resistors' first and second order
PTAT_DEGREE = 2
PSR_DEGREE = 3
BALANCE_WINDOW = 0.03
BALANCE_TOLERANCE = 1e-10
SLOPE_STEP = 1e-3


def deck(run):
    text = decks.opening(run, "Eistrim core alone: trim switches and PTAT core under a VTOP source") + f"""
{decks.supply_pin(run.vdd)}
{decks.select_pins()}
vtop_drive vtop_source 0 dc {decks.VTOP_GUESS!r} ac 1
rtop vtop_source vtop {decks.VTOP_SOURCE_OHMS}
{decks.rng_pin(run.vdd, run.rng)}

xmux vdd 0 {decks.selects()} {decks.taps()} ina trim_mux
xptat vtop 0 {decks.taps()} tb a b e3 x3 ptat_core
* the lever's current and what it takes: the bias line and the range divider's VH tap
{decks.lever_blocks()}
* the error amplifier's inputs as the taps' load: the top's wire estimates (its gates draw no current)
{decks.wire_loads("ina", "tb", "nb_ea", "nb_fol", "e3", "x3", "a", "vh")}
.nodeset {decks.lever_nodesets(run.vdd)}
.end
"""
    path = run.folder / "core.spice"
    path.write_text(text)
    return path


@dataclass
class Balance:
    vtop: float
    source: float
    veb: float
    tb: float
    slope: float
    lever: float = math.nan  # VEB2 - VEB3, nodes C and E3


def balance(session, temperature, guess, with_slope=False):
    """VTOP where INA = TB at one temperature, and (with_slope) the slope d(INA - TB)/dVTOP there."""

    def difference(source):
        session.alter("vtop_drive", source)
        point = session.operating_point(temperature, ["ina", "tb"])
        return point["ina"] - point["tb"]

    source, _ = find_zero(difference, guess - BALANCE_WINDOW, guess + BALANCE_WINDOW, BALANCE_TOLERANCE)
    session.alter("vtop_drive", source)
    point = session.operating_point(temperature, ["vtop", "a", "tb", "xptat.c", "e3"])
    lever = point["xptat.c"] - point["e3"]
    if not with_slope:
        return Balance(point["vtop"], source, point["a"], point["tb"], math.nan, lever)
    # the source's resistance drops a share of each step: the slope is taken against VTOP itself
    steps = []
    for step in (-SLOPE_STEP, SLOPE_STEP):
        session.alter("vtop_drive", source + step)
        steps.append(session.operating_point(temperature, ["ina", "tb", "vtop"]))
    session.alter("vtop_drive", source)
    below, above = (step["ina"] - step["tb"] for step in steps)
    slope = central_difference(below, above, (steps[1]["vtop"] - steps[0]["vtop"]) / 2)
    return Balance(point["vtop"], source, point["a"], point["tb"], slope, lever)


@dataclass
class CoreBench:
    temperatures: list
    reference: list
    supply: list
    codes: list
    ends: dict
    noise_balance: Balance
    frequencies: list
    tap_noise: list


def measure(run):
    with decks_session(run) as session:
        decks.select(session, REFERENCE_CODE, run.vdd)
        reference, supply, guess = [], [], decks.VTOP_GUESS
        for temperature in FIT_TEMPERATURES:
            reference.append(balance(session, temperature, guess, with_slope=True))
            guess = reference[-1].source
            # The core's supply term is the chord over the whole supply range, not a slope at its
            # middle: vi's copy of R3's current into E3 moves faster with the supply near 1.7 V, where
            # MP1 has the least voltage across it, than a slope at 1.84 V shows.
            steps = []
            for vdd in SUPPLY_RANGE:
                supply_at(session, vdd, REFERENCE_CODE)
                steps.append(balance(session, temperature, guess).vtop)
            supply_at(session, run.vdd, REFERENCE_CODE)
            supply.append(central_difference(*steps, (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) / 2))

        trimmed = balance(session, bench.TRIM_TEMPERATURE, guess)
        codes = []
        for code in range(CODES):
            decks.select(session, code, run.vdd)
            scale = decks.code_level(run.rng, code) / decks.code_level(run.rng, REFERENCE_CODE)
            codes.append(balance(session, bench.TRIM_TEMPERATURE, trimmed.source * scale))

        ends = {}
        for code in END_CODES:
            decks.select(session, code, run.vdd)
            ends[code], guess = [], codes[code].source
            for temperature in FIT_TEMPERATURES:
                ends[code].append(balance(session, temperature, guess))
                guess = ends[code][-1].source

        # the taps' difference noise, VTOP held, at the noise bench's code and 27 C
        decks.select(session, NOISE_CODE, run.vdd)
        held = balance(session, bench.TRIM_TEMPERATURE, codes[NOISE_CODE].source, with_slope=True)
        session.operating_point(bench.TRIM_TEMPERATURE, ["vtop"])
        frequencies, tap_noise, _ = decks.noise_density(session, "v(ina,tb)", "vtop_drive")
    return CoreBench(list(FIT_TEMPERATURES), reference, supply, codes, ends, held, frequencies, tap_noise)


def supply_at(session, vdd, code):
    """The supply, and the trim pins that sit on it, at vdd."""
    session.alter("vsupply", vdd)
    decks.select(session, code, vdd)


def decks_session(run):
    return Session(deck(run), run.folder / "core.log")


# ---- the core's laws ----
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


def fit_ptat(temperatures, volts, degree=3, t0_c=bench.TRIM_TEMPERATURE, lever=None):
    """P0, TC1 .. TCn of P(T) = P0 T/T0 (1 + TC1 (T - T0) + ... + TCn (T - T0)^n); with lever (the
    lever's voltage at each temperature), the volts are P(T) + BETA lever(T), and BETA comes last."""
    t0_k = t0_c + KELVIN
    kelvins = [temperature + KELVIN for temperature in temperatures]
    columns = [[kelvin / t0_k * (kelvin - t0_k) ** power for kelvin in kelvins] for power in range(degree + 1)]
    if lever is None:
        p0, *rest = least_squares(columns, volts)
        return [p0] + [coefficient / p0 for coefficient in rest]
    *coefficients, beta = least_squares(columns + [list(lever)], volts)
    p0, *rest = coefficients
    return [p0] + [coefficient / p0 for coefficient in rest] + [beta]


def lever_model(kelvin, dx, ln_ratio, t0_k):
    """VEB2 - VEB3 = VT (DX ln(T/T0) + LN): DX = x2 - x3, LN = ln(I2 / (8 I3)) at T0."""
    return BOLTZMANN_OVER_Q * kelvin * (dx * math.log(kelvin / t0_k) + ln_ratio)


def fit_lever(temperatures, volts, t0_c=bench.TRIM_TEMPERATURE):
    """DX and LN of the lever's voltage VEB2 - VEB3 (lever_model)."""
    t0_k = t0_c + KELVIN
    kelvins = [temperature + KELVIN for temperature in temperatures]
    columns = [[BOLTZMANN_OVER_Q * kelvin * math.log(kelvin / t0_k) for kelvin in kelvins],
               [BOLTZMANN_OVER_Q * kelvin for kelvin in kelvins]]
    return tuple(least_squares(columns, volts))


def fit(core, log):
    """The core's parameters and its trim gain table."""
    t0_c = bench.TRIM_TEMPERATURE
    t0_k = t0_c + KELVIN
    temperatures = core.temperatures
    veb = [point.veb for point in core.reference]
    vtop = [point.vtop for point in core.reference]
    veb0, vg0, eta, current_tc = fit_veb(temperatures, veb)
    lever = [point.lever for point in core.reference]
    lever_dx, lever_ln = fit_lever(temperatures, lever)

    def veb_fit(celsius):
        return veb_model(celsius + KELVIN, veb0, vg0, eta, current_tc, t0_k)

    def lever_fit(celsius):
        return lever_model(celsius + KELVIN, lever_dx, lever_ln, t0_k)

    # P(T) and the lever's weight together: VTOP0 - VEB1 = P(T) + BETA (VEB2 - VEB3)(T)
    ptat = [top - base for top, base in zip(vtop, veb)]
    *ptat_coefficients, beta = fit_ptat(temperatures, ptat, PTAT_DEGREE, lever=[lever_fit(t) for t in temperatures])

    def ptat_fit(celsius):
        return ptat_model(celsius + KELVIN, ptat_coefficients, t0_k)

    def lever_term(celsius):
        return beta * lever_fit(celsius)

    def residual(function, values):
        return max(abs(function(temperature) - value) for temperature, value in zip(temperatures, values)) * 1e6

    log(f"core, VEB1: VEB0 {veb0:.6f} V, VG0 {vg0:.5f} V, eta {eta:.4f}, current TC {current_tc:.4e} /K; "
        f"worst residual {residual(veb_fit, veb):.1f} uV over {len(veb)} points")
    log(f"core, lever VEB2 - VEB3: x2 - x3 {lever_dx:.4f}, ln(I2 / 8 I3) {lever_ln:.4f} ({lever_fit(t0_c) * 1e3:.3f} mV "
        f"at {t0_c} C); worst residual {residual(lever_fit, lever):.1f} uV")
    log(f"core, P: P0 {ptat_coefficients[0]:.6f} V, TC1..{PTAT_DEGREE} " + ", ".join(f"{tc:.4e}" for tc in ptat_coefficients[1:])
        + f"; lever weight BETA {beta:.4f}; worst residual of VTOP0 "
        f"{residual(lambda celsius: veb_fit(celsius) + ptat_fit(celsius) + lever_term(celsius), vtop):.1f} uV")

    # the gain of each code at the trim temperature, where the part is trimmed
    gains = [(point.vtop - veb_fit(t0_c) - lever_term(t0_c)) / ptat_fit(t0_c) for point in core.codes]
    steps = [(b.vtop - a.vtop) / a.vtop * 100 for a, b in zip(core.codes, core.codes[1:])]
    moved = max(point.veb for point in core.codes) - min(point.veb for point in core.codes)
    log(f"core, trim gain at {t0_c} C: g(0) {gains[0]:.5f}, g({REFERENCE_CODE}) {gains[REFERENCE_CODE]:.5f}, "
        f"g(31) {gains[-1]:.5f}; VTOP0 steps {min(steps):.4f} to {max(steps):.4f} %; VEB1 moves {moved * 1e3:.3f} mV "
        f"over the codes (kept in the table)")
    if not all(b > a for a, b in zip(gains, gains[1:])):
        raise ModelError("the trim gain does not rise with the code")

    # the trimmed share's own temperature coefficient, from the end codes
    rows, targets = [], []
    for code in END_CODES:
        for temperature, point in zip(temperatures, core.ends[code]):
            share = ptat_fit(temperature) * (gains[code] - 1)
            rows.append((share * (temperature - t0_c), share * (temperature - t0_c) ** 2))
            targets.append(point.vtop - veb_fit(temperature) - ptat_fit(temperature) * gains[code] - lever_term(temperature))
    before = max(map(abs, targets))
    trim_tc1, trim_tc2 = least_squares([[row[0] for row in rows], [row[1] for row in rows]], targets)
    after = max(abs(t - (trim_tc1 * a + trim_tc2 * b)) for t, (a, b) in zip(targets, rows))
    log(f"core, trim TC: TC1 {trim_tc1:.4e} /K, TC2 {trim_tc2:.4e} /K2; end codes' worst VTOP0 error "
        f"{before * 1e6:.1f} uV without it, {after * 1e6:.1f} uV with it")

    slopes = [point.slope for point in core.reference]
    slope = fit_polynomial(temperatures, slopes, SLOPE_DEGREE, t0_c)
    log(f"core, tap slope S = d(INA - TB)/dVTOP: {min(slopes):.5f} to {max(slopes):.5f}; fit residual "
        f"{worst_residual(slope, temperatures, slopes, t0_c):.2e}")

    psr = fit_polynomial(temperatures, core.supply, PSR_DEGREE, t0_c)
    log(f"core, supply term dVTOP0/dVDD (through the trim switches and vi's copy), chord from 1.7 to 1.98 V: {min(core.supply) * 1e6:.2f} to "
        f"{max(core.supply) * 1e6:.2f} uV/V, fit residual {worst_residual(psr, temperatures, core.supply, t0_c) * 1e9:.1f} nV/V")

    parameters = dict(T0_K=t0_k, VEB0=veb0, VG0=vg0, ETA=eta, VEB_CURRENT_TC=current_tc, P0=ptat_coefficients[0])
    parameters.update((f"P_TC{power}", tc) for power, tc in enumerate(ptat_coefficients[1:], start=1))
    parameters.update(LEVER_BETA=beta, LEVER_DX=lever_dx, LEVER_LN=lever_ln)
    parameters.update(TRIM_TEMP_C=float(t0_c), TRIM_TC1=trim_tc1, TRIM_TC2=trim_tc2)
    parameters.update((f"TAP_SLOPE_C{power}", value) for power, value in enumerate(slope))
    parameters.update((f"CORE_PSR_C{power}", value) for power, value in enumerate(psr))
    return parameters, gains

