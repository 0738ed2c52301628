import math
import re
import subprocess
from pathlib import Path

import pytest

from eistrim.model import core, divider, ea, follower, noise
from eistrim.model.core import Balance, CoreBench, fit_lever, fit_ptat, fit_veb, lever_model, ptat_model, veb_model
from eistrim.model.decks import FIT_TEMPERATURES
from eistrim.model.ea import AmplifierBench, Offset
from eistrim.model.icarus import read_model_sweep, run_model, write_parameters
from eistrim.model.numerics import (KELVIN, ModelError, central_difference, crossing_time, find_zero, fit_polynomial,
                                    integrate, least_squares, polynomial, settle_time, spice_value, worst_error)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
T0_K = 27 + KELVIN
TEMPERATURES = list(range(-40, 126, 15))
SMALL_SWEEP = (0, 10, 5)
# graded trim steps, 1 at the reference code 16
GAINS = [1 + 0.0055 * (code - 16) * (1 + 0.002 * (code - 16)) for code in range(32)]


def series(coefficients, celsius, centre=27):
    return sum(c * (celsius - centre) ** power for power, c in enumerate(coefficients))


def ignore(text):
    pass


# ---- numerics ----
def test_least_squares_returns_the_line_through_exact_points():
    xs = [0, 1, 2, 3]
    assert least_squares([[1] * 4, xs], [2 - 3 * x for x in xs]) == pytest.approx([2, -3], abs=1e-12)


def test_least_squares_refuses_too_few_points_and_repeated_terms():
    with pytest.raises(ModelError):
        least_squares([[1, 1], [0, 1], [0, 1]], [1, 2])
    with pytest.raises(ModelError):
        least_squares([[1, 2, 3], [2, 4, 6]], [1, 2, 3])


def test_polynomial_fit_and_value_agree():
    coefficients = [1e-4, -2e-6, 3e-8, -1e-10]
    values = [polynomial(coefficients, t, 27) for t in TEMPERATURES]
    assert fit_polynomial(TEMPERATURES, values, 3, 27) == pytest.approx(coefficients, rel=1e-6)
    assert polynomial([1.0, 2.0], 28, 27) == pytest.approx(3.0)


def test_integrate_is_exact_for_a_density_linear_in_frequency():
    # 4 + 2 f from 0 to 10 on unequal steps: 4 * 10 + 10^2 = 140
    frequencies = [0.0, 1.0, 4.0, 10.0]
    assert integrate(frequencies, [4 + 2 * f for f in frequencies]) == pytest.approx(140.0)


@pytest.mark.parametrize("frequencies, power", [([1.0, 2.0, 3.0], [1.0, 1.0]), ([1.0], [1.0]),
                                                ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])])
def test_integrate_refuses_unequal_lengths_one_point_and_falling_frequencies(frequencies, power):
    with pytest.raises(ModelError):
        integrate(frequencies, power)


def test_central_difference_is_exact_on_a_parabola():
    # 3 x^2 - 2 x + 1 has slope 6 x - 2 = 10 at x = 2; readings at 1.5 and 2.5 are 4.75 and 14.75
    assert central_difference(4.75, 14.75, 0.5) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        central_difference(4.75, 14.75, 0.0)
    with pytest.raises(ModelError):
        central_difference(4.75, 14.75, -0.5)


def test_find_zero_finds_a_known_root_and_refuses_a_bracket_without_a_sign_change():
    root, _ = find_zero(lambda x: x * x - 2, 0.0, 2.0, 1e-12)
    assert root == pytest.approx(math.sqrt(2), abs=1e-11)
    with pytest.raises(ModelError):
        find_zero(lambda x: x * x - 2, 2.0, 3.0, 1e-12)


def test_the_bracket_of_find_zero_holds_the_function_at_its_ends():
    # x^3 + x - 0.5 on [0, 2] keeps one end for two steps running, where the Illinois rule halves its value
    function = lambda x: x ** 3 + x - 0.5
    _, (low, f_low, high, f_high) = find_zero(function, 0.0, 2.0, 1e-6)
    assert (f_low, f_high) == (function(low), function(high))


@pytest.mark.parametrize("text, value", [("100u", 1e-4), ("1meg", 1e6), ("2.5k", 2500.0), ("-3m", -3e-3),
                                         ("1e-6", 1e-6), ("0", 0.0)])
def test_spice_value_reads_a_number_with_its_scale(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "", "u"])
def test_spice_value_refuses_what_is_not_a_number(text):
    with pytest.raises(ModelError):
        spice_value(text)


def test_crossing_time_is_the_first_rise_through_the_level():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 0.2, 0.6, 0.3, 1.0]
    # between 0.2 at 1 s and 0.6 at 2 s, halfway; the second rise at 3 to 4 s is not taken
    assert crossing_time(times, volts, 0.4) == pytest.approx(1.5)
    with pytest.raises(ModelError):
        crossing_time(times, volts, 1.2)


def test_worst_error_is_the_largest_magnitude_with_its_sign():
    transistors = [0.8000, 0.8001, 0.8002, 0.8003]
    model = [0.8001, 0.7998, 0.8004, 0.8003]
    index, error = worst_error(model, transistors)
    assert index == 1 and error == pytest.approx(-0.3e-3)
    index, error = worst_error(model[::-1], transistors[::-1])
    assert index == 2 and error == pytest.approx(-0.3e-3)
    index, error = worst_error(transistors, model)
    assert index == 1 and error == pytest.approx(0.3e-3)


def test_worst_error_refuses_unequal_or_empty_lists():
    with pytest.raises(ModelError):
        worst_error([0.8, 0.8], [0.8])
    with pytest.raises(ModelError):
        worst_error([], [])
    with pytest.raises(ModelError):
        worst_error([0.8, math.nan], [0.8, 0.8])


def test_settle_time_of_a_single_pole():
    tau = 40e-6
    times = [index * 0.1e-6 for index in range(10001)]
    volts = [0.8 * (1 - math.exp(-time / tau)) for time in times]
    # within 0.1 % after tau ln(1000), 276 us
    assert settle_time(times, volts, 1e-3, 100e-6) == pytest.approx(tau * math.log(1000), abs=0.2e-6)


def test_settle_time_refuses_a_waveform_that_never_settles_or_never_moves():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settle_time(times, [0.0, 0.4, 0.7, 0.7, 0.7], 1e-3, 1.5) == 1.0
    with pytest.raises(ModelError):
        settle_time(times, [0.0, 0.4, 0.8, 0.75, 0.7], 1e-3, 1.5)
    with pytest.raises(ModelError):
        settle_time(times, [0.8, 0.8, 0.8, 0.8, 0.8], 1e-3, 1.5)


# ---- the blocks' fits ----
def test_veb_fit_recovers_a_known_diode():
    known = (0.7223, 1.1165, 3.92, 1.8e-3)
    volts = [veb_model(t + KELVIN, *known, T0_K) for t in TEMPERATURES]
    assert fit_veb(TEMPERATURES, volts) == pytest.approx(known, rel=1e-6)
    # the diode falls with temperature, about -2 mV/K near 27 C
    assert -2.6e-3 < (volts[-1] - volts[0]) / (TEMPERATURES[-1] - TEMPERATURES[0]) < -1.4e-3


def test_ptat_fit_recovers_a_known_term():
    known = [0.4954, 1.27e-4, -1.1e-7, 3e-10]
    volts = [ptat_model(t + KELVIN, known, T0_K) for t in TEMPERATURES]
    assert fit_ptat(TEMPERATURES, volts) == pytest.approx(known, rel=1e-6)
    # proportional to absolute temperature first: twice the kelvins, about twice the volts
    assert ptat_model(2 * T0_K, [0.5, 0, 0, 0], T0_K) == pytest.approx(1.0)


def test_lever_fit_recovers_a_known_law():
    known = (1.02, -2.9)
    volts = [lever_model(t + KELVIN, *known, T0_K) for t in TEMPERATURES]
    assert fit_lever(TEMPERATURES, volts) == pytest.approx(known, rel=1e-6)
    # Q3 at 8 uA against Q2's eight units at 6.5 uA: VEB2 - VEB3 = VT ln(6.5 / 64), about -59 mV at 27 C
    assert lever_model(T0_K, 1.0, math.log(6.5 / 64), T0_K) == pytest.approx(-0.05916, abs=1e-5)


def test_core_fit_recovers_the_laws_of_a_known_core():
    diode, ptat = (0.7223, 1.1165, 3.92, 1.8e-3), [0.4954, 1.27e-4, -1.1e-7]
    beta, lever = 2.4, (1.02, -2.9)
    trim_tc, slope, psr = (-5.8e-5, -2.7e-8), [0.21, -2e-4, 1e-6], [20e-6, 1e-7, 2e-9, -1e-11]

    def balanced(celsius, code, with_slope=False):
        kelvin, delta = celsius + KELVIN, celsius - 27
        gain = GAINS[code] + (GAINS[code] - 1) * (trim_tc[0] * delta + trim_tc[1] * delta ** 2)
        veb = veb_model(kelvin, *diode, T0_K)
        difference = lever_model(kelvin, *lever, T0_K)
        vtop = veb + ptat_model(kelvin, ptat, T0_K) * gain + beta * difference
        return Balance(vtop, vtop + 1e-4, veb, 0.77, series(slope, celsius) if with_slope else math.nan, difference)

    bench = CoreBench(list(FIT_TEMPERATURES), [balanced(t, core.REFERENCE_CODE, True) for t in FIT_TEMPERATURES],
                      [series(psr, t) for t in FIT_TEMPERATURES],
                      [balanced(27, code) for code in range(32)],
                      {code: [balanced(t, code) for t in FIT_TEMPERATURES] for code in (0, 31)},
                      balanced(27, core.NOISE_CODE, True), [], [])
    parameters, gains = core.fit(bench, ignore)
    assert parameters == pytest.approx(dict(
        T0_K=T0_K, VEB0=diode[0], VG0=diode[1], ETA=diode[2], VEB_CURRENT_TC=diode[3], P0=ptat[0], P_TC1=ptat[1],
        P_TC2=ptat[2], LEVER_BETA=beta, LEVER_DX=lever[0], LEVER_LN=lever[1], TRIM_TEMP_C=27.0, TRIM_TC1=trim_tc[0], TRIM_TC2=trim_tc[1],
        TAP_SLOPE_C0=slope[0], TAP_SLOPE_C1=slope[1], TAP_SLOPE_C2=slope[2], CORE_PSR_C0=psr[0], CORE_PSR_C1=psr[1],
        CORE_PSR_C2=psr[2], CORE_PSR_C3=psr[3]), rel=1e-6)
    assert gains == pytest.approx(GAINS, rel=1e-9)

    # a table that does not rise with the code is refused
    bench.codes[5], bench.codes[6] = bench.codes[6], bench.codes[5]
    with pytest.raises(ModelError):
        core.fit(bench, ignore)


def test_ea_fit_recovers_the_offset_its_supply_term_and_the_inverse_gain():
    vos, psr = [150e-6, -1.2e-6, 8e-9, -3e-11], [2e-4, 1e-6, -5e-9, 2e-11]
    amplifier = AmplifierBench(list(FIT_TEMPERATURES), [Offset(series(vos, t), 1e-4, 3e-7) for t in FIT_TEMPERATURES],
                               [series(psr, t) for t in FIT_TEMPERATURES], Offset(1e-4, 1e-4, -2e-7), [], [])
    # 1/A = gout / gm = -2e-7 / 1e-4, from the 27 C point alone
    assert ea.fit(amplifier, ignore) == pytest.approx(dict(
        EA_VOS_C0=vos[0], EA_VOS_C1=vos[1], EA_VOS_C2=vos[2], EA_VOS_C3=vos[3], EA_PSR_C0=psr[0], EA_PSR_C1=psr[1],
        EA_PSR_C2=psr[2], EA_PSR_C3=psr[3], EA_INV_GAIN=-2e-3), rel=1e-6)


def test_divider_fit_recovers_each_ratio_and_its_temperature_coefficient():
    known = {0: (0.657005, 3e-6), 1: (0.821256, -2e-6)}
    ratios = {s: [k0 * (1 + k1 * (t - 27)) for t in FIT_TEMPERATURES] for s, (k0, k1) in known.items()}
    assert divider.fit(divider.DividerBench(list(FIT_TEMPERATURES), ratios, [], {}, {}), ignore) == pytest.approx(
        dict(RATIO_RNG0_K0=0.657005, RATIO_RNG0_K1=3e-6, RATIO_RNG1_K0=0.821256, RATIO_RNG1_K1=-2e-6), rel=1e-6)


def test_follower_fit_recovers_its_offset_supply_term_output_resistance_and_gain():
    vos = {0: [2e-4, -1e-6, 2e-9, -1e-11], 1: [3e-4, -2e-6, 1e-9, -2e-11]}
    psr = {0: [1e-3, 2e-6, -1e-8, 3e-11], 1: [1.2e-3, -3e-6, 1e-8, -2e-11]}
    rout = {0: [4.0, 0.01, 5e-5, 2e-7, 1e-9], 1: [5.0, 0.012, -4e-5, -1e-7, 2e-9]}
    gain = {0: 0.9995, 1: 0.9993}

    def table(coefficients):
        return {s: [series(c, t) for t in FIT_TEMPERATURES] for s, c in coefficients.items()}

    stage = follower.FollowerBench(list(FIT_TEMPERATURES), table(vos), table(psr), table(rout), dict(gain),
                                   {0: 1e-6, 1: 1.2e-6})
    expected = {}
    for s, level in ((0, 0.8), (1, 1.0)):
        expected[f"FOL{s}_LEVEL"] = level
        expected.update((f"FOL{s}_VOS_C{k}", c) for k, c in enumerate(vos[s]))
        expected.update((f"FOL{s}_PSR_C{k}", c) for k, c in enumerate(psr[s]))
        expected.update((f"FOL{s}_ROUT_C{k}", c) for k, c in enumerate(rout[s]))
        expected[f"FOL{s}_GAIN"] = gain[s]
    assert follower.fit(stage, ignore) == pytest.approx(expected, rel=1e-6)

    # a follower with gain is not a follower
    stage.gain[1] = 1.01
    with pytest.raises(ModelError):
        follower.fit(stage, ignore)


def test_vref_rms_of_flat_densities_through_a_known_transfer():
    frequencies = [10 * 10 ** (k / 20) for k in range(81)]
    flat = lambda density: [density] * len(frequencies)
    held = Balance(1.2, 1.2, 0.7, 0.77, 0.25)
    # taps 30 nV and amplifier 40 nV make 50 nV/sqrt(Hz); over |S - 1/A| = |0.25 - 0.05| = 0.2, 250 nV at VTOP.
    # Through |H| = 0.48 that is 120 nV at VREF; with the path's own 160 nV, 200 nV/sqrt(Hz).
    # Over 10 Hz to 100 kHz, 99990 Hz: 200e-9 * 316.212 = 63.2424 uV, and 250e-9 * 316.212 = 79.0530 uV at VTOP.
    bench = CoreBench([], [], [], [], {}, held, frequencies, flat(30e-9))
    amplifier = AmplifierBench([], [], [], Offset(0.0, 2e-4, 1e-5), frequencies, flat(40e-9))
    path = divider.DividerBench([], {}, frequencies, {0: flat(0.48)}, {0: flat(160e-9)})
    assert noise.vref_rms(bench, amplifier, path, 0) == pytest.approx((63.2424e-6, 79.0530e-6), rel=1e-5)
    # the loop's gain enters by its magnitude: S - 1/A = 0.05 - 0.25 gives the same noise
    bench.noise_balance = Balance(1.2, 1.2, 0.7, 0.77, 0.05)
    amplifier.noise_offset = Offset(0.0, 2e-4, 5e-5)
    assert noise.vref_rms(bench, amplifier, path, 0) == pytest.approx((63.2424e-6, 79.0530e-6), rel=1e-5)
    with pytest.raises(ModelError):
        noise.vref_rms(bench, amplifier, divider.DividerBench([], {}, frequencies[1:], {}, {}), 0)


# ---- the model's sweep file ----
def test_the_sweep_reads_every_code_in_temperature_order():
    table = read_model_sweep(CASES / "model_sweep_small.csv", codes=2, sweep=SMALL_SWEEP)
    assert table == {0: pytest.approx([0.79, 0.7901, 0.7902]), 1: pytest.approx([0.792, 0.7921, 0.7922])}


@pytest.mark.parametrize("name", ["model_sweep_truncated.csv", "model_sweep_no_vref.csv", "model_sweep_nan.csv",
                                  "model_sweep_repeated.csv", "model_sweep_absent.csv"])
def test_a_broken_sweep_fails(name):
    with pytest.raises(ModelError):
        read_model_sweep(CASES / name, codes=2, sweep=SMALL_SWEEP)


def test_a_sweep_short_of_codes_fails():
    with pytest.raises(ModelError):
        read_model_sweep(CASES / "model_sweep_small.csv", codes=3, sweep=SMALL_SWEEP)


# ---- the model in Icarus ----
# Round parameters; T0 and the trim temperature at 25 C, a point of the sweep, so that every
# temperature term vanishes there; the lever's LN is 0 there, so that its term vanishes too.
PARAMETERS = dict(
    T0_K=25 + KELVIN, VEB0=0.72, VG0=1.1165, ETA=3.92, VEB_CURRENT_TC=1.8e-3, P0=0.5, P_TC1=1.27e-4, P_TC2=-1.1e-7,
    LEVER_BETA=2.5, LEVER_DX=1.0, LEVER_LN=0.0, TRIM_TEMP_C=25.0, TRIM_TC1=-5.8e-5, TRIM_TC2=-2.7e-8,
    TAP_SLOPE_C0=0.21, TAP_SLOPE_C1=-2e-4, TAP_SLOPE_C2=1e-6,
    CORE_PSR_C0=40e-6, CORE_PSR_C1=1e-7, CORE_PSR_C2=-2e-9, CORE_PSR_C3=1e-11,
    EA_VOS_C0=100e-6, EA_VOS_C1=-1.2e-6, EA_VOS_C2=8e-9, EA_VOS_C3=-3e-11, EA_PSR_C0=200e-6, EA_PSR_C1=1e-6,
    EA_PSR_C2=-5e-9, EA_PSR_C3=2e-11, EA_INV_GAIN=0.01,
    RATIO_RNG0_K0=0.65, RATIO_RNG0_K1=3e-6, RATIO_RNG1_K0=0.8125, RATIO_RNG1_K1=-2e-6,
    FOL0_LEVEL=0.8, FOL0_VOS_C0=2e-4, FOL0_VOS_C1=-1e-6, FOL0_VOS_C2=2e-9, FOL0_VOS_C3=-1e-11, FOL0_PSR_C0=1e-3,
    FOL0_PSR_C1=2e-6, FOL0_PSR_C2=-1e-8, FOL0_PSR_C3=3e-11, FOL0_ROUT_C0=4.0, FOL0_ROUT_C1=0.01, FOL0_ROUT_C2=5e-5,
    FOL0_ROUT_C3=2e-7, FOL0_ROUT_C4=1e-9, FOL0_GAIN=0.999,
    FOL1_LEVEL=1.0, FOL1_VOS_C0=3e-4, FOL1_VOS_C1=-2e-6, FOL1_VOS_C2=1e-9, FOL1_VOS_C3=-2e-11, FOL1_PSR_C0=1.2e-3,
    FOL1_PSR_C1=-3e-6, FOL1_PSR_C2=1e-8, FOL1_PSR_C3=-2e-11, FOL1_ROUT_C0=5.0, FOL1_ROUT_C1=0.012, FOL1_ROUT_C2=-4e-5,
    FOL1_ROUT_C3=-1e-7, FOL1_ROUT_C4=2e-9, FOL1_GAIN=0.998,
    VDD_FIT=1.8, ILOAD_FIT=100e-6, NOISE_BAND_HZ=100e3, NOISE_DENSITY_RNG0=2e-7, NOISE_DENSITY_RNG1=3e-7,
    START_DELAY_S=270e-6, VDD_START=1.65)


def laws(p, code, celsius, rng, vdd, iload):
    """VREF by the laws of model/eistrim.sv's header, block by block."""
    kelvin, delta = celsius + KELVIN, celsius - p["TRIM_TEMP_C"]
    supply, load = vdd - p["VDD_FIT"], iload - p["ILOAD_FIT"]

    def terms(prefix, count):
        return series([p[f"{prefix}{k}"] for k in range(count)], celsius, p["TRIM_TEMP_C"])

    gain = GAINS[code] + (GAINS[code] - 1) * (p["TRIM_TC1"] * delta + p["TRIM_TC2"] * delta ** 2)
    vtop0 = (veb_model(kelvin, p["VEB0"], p["VG0"], p["ETA"], p["VEB_CURRENT_TC"], p["T0_K"])
             + ptat_model(kelvin, [p["P0"], p["P_TC1"], p["P_TC2"]], p["T0_K"]) * gain
             + p["LEVER_BETA"] * lever_model(kelvin, p["LEVER_DX"], p["LEVER_LN"], p["T0_K"])
             + terms("CORE_PSR_C", 4) * supply)
    vos = terms("EA_VOS_C", 4) + terms("EA_PSR_C", 4) * supply
    vtop = vtop0 + vos / (terms("TAP_SLOPE_C", 3) - p["EA_INV_GAIN"])
    vfilt = p[f"RATIO_RNG{rng}_K0"] * (1 + p[f"RATIO_RNG{rng}_K1"] * delta) * vtop
    f = f"FOL{rng}_"
    return (vfilt + terms(f + "VOS_C", 4) + terms(f + "PSR_C", 4) * supply + (p[f + "GAIN"] - 1) * (vfilt - p[f + "LEVEL"])
            - terms(f + "ROUT_C", 5) * load)


@pytest.fixture
def parameters_folder(tmp_path):
    write_parameters(tmp_path / "eistrim_params.svh", PARAMETERS, GAINS, "Test parameters of tests/test_model.py")
    return tmp_path


# At 25 C, code 20, 1.75 V and 50 uA, calculated from the laws: g(20) = 1 + 0.0055 * 4 * 1.008 = 1.022176, and the
# supply is 50 mV low, so VTOP0 = 0.72 + 0.5 * 1.022176 - 40 uV/V * 50 mV = 1.231086 V.
# VOS = 100 - 200 * 0.05 = 90 uV, over S - 1/A = 0.21 - 0.01 = 0.2 it lifts VTOP by 450 uV to 1.231536 V.
#   RNG 0: VFILT = 0.65 * 1.231536 = 0.8004984; VREF = VFILT + 200 uV offset - 1e-3 * 50 mV supply
#          - 0.001 * 0.4984 mV gain + 4 ohm * 50 uA lighter load = 0.8008479016 V
#   RNG 1: VFILT = 0.8125 * 1.231536 = 1.000623; VREF = VFILT + 300 uV - 1.2e-3 * 50 mV
#          - 0.002 * 0.623 mV + 5 ohm * 50 uA = 1.001111754 V
# A lower supply lowers VREF with these positive supply terms, a lighter load raises it.
CALCULATED = {0: 0.8008479016, 1: 1.001111754}


@pytest.mark.parametrize("rng", [0, 1])
def test_the_model_in_icarus_gives_the_vref_of_its_laws(parameters_folder, rng):
    output = parameters_folder / "sweep.csv"
    run_model(parameters_folder, output, 1.75, 50e-6, rng, parameters_folder / "icarus.log")
    table = read_model_sweep(output)
    temperatures = list(range(-40, 126, 5))
    assert table[20][temperatures.index(25)] == pytest.approx(CALCULATED[rng], abs=2e-9)
    for code in (0, 7, 16, 31):
        for temperature, volts in zip(temperatures, table[code]):
            assert volts == pytest.approx(laws(PARAMETERS, code, temperature, rng, 1.75, 50e-6), abs=2e-9)
    # the range setting and the code move VREF the right way
    assert 0.75 < table[16][temperatures.index(25)] / (0.8 + 0.2 * rng) < 1.05
    assert all(table[code + 1][13] > table[code][13] for code in range(31))


def test_the_laws_give_the_calculated_vref():
    assert laws(PARAMETERS, 20, 25, 0, 1.75, 50e-6) == pytest.approx(CALCULATED[0], abs=1e-12)
    assert laws(PARAMETERS, 20, 25, 1, 1.75, 50e-6) == pytest.approx(CALCULATED[1], abs=1e-12)


def test_a_select_that_is_not_one_hot_gives_0_v_and_an_error(parameters_folder):
    output = parameters_folder / "sweep.csv"
    sources = ("model/eistrim.sv", "model/sweep_tb.sv", "tests/cases/model_trim_dec_twohot.sv")
    with pytest.raises(ModelError):
        run_model(parameters_folder, output, 1.8, 100e-6, 0, parameters_folder / "icarus.log", sources=sources)
    assert re.search(r"not one-hot", (parameters_folder / "icarus.log").read_text())
    table = read_model_sweep(output)
    assert all(volts == 0.0 for volts in table[5])
    assert all(volts > 0.7 for volts in table[4] + table[6])


def icarus(folder, top, *sources):
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] + [str(ROOT / s) for s in sources],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout


def test_vref_is_held_at_0_v_for_the_start_up_delay(parameters_folder):
    printed = icarus(parameters_folder, "model_startup_tb", "model/eistrim.sv", "rtl/trim_dec.sv",
                     "tests/cases/model_startup_tb.sv")
    assert "error" not in printed.lower()
    assert "start-up checked" in printed


def test_the_noise_has_the_rms_of_its_density_and_follows_its_seed(parameters_folder):
    printed = icarus(parameters_folder, "model_noise_tb", "model/eistrim.sv", "rtl/trim_dec.sv",
                     "tests/cases/model_noise_tb.sv")
    figures = dict(re.findall(r"(\w+) = (\S+)", printed))
    sigma = PARAMETERS["NOISE_DENSITY_RNG0"] * math.sqrt(PARAMETERS["NOISE_BAND_HZ"])
    level = laws(PARAMETERS, 16, 27.0, 0, 1.8, 100e-6)
    assert float(figures["mean_v"]) == pytest.approx(level, abs=3 * sigma / math.sqrt(20000))
    assert float(figures["rms_v"]) == pytest.approx(sigma, rel=0.05)
    # two seeds: independent draws, so their difference has sqrt(2) times the rms
    assert float(figures["difference_rms_v"]) == pytest.approx(math.sqrt(2) * sigma, rel=0.05)
    assert printed == icarus(parameters_folder, "model_noise_tb", "model/eistrim.sv", "rtl/trim_dec.sv",
                             "tests/cases/model_noise_tb.sv")
