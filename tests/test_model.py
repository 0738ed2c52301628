import math
import re
import subprocess
from pathlib import Path

import pytest

from eistrim.model import (KELVIN, ModelError, equation, fit_polynomial, fit_ptat, fit_veb, least_squares,
                           polynomial, ptat_model, read_model_sweep, run_model, settle_time, veb_model,
                           worst_error, write_parameters)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
T0_K = 27 + KELVIN
TEMPERATURES = list(range(-40, 126, 15))
SMALL_SWEEP = (0, 10, 5)

# ---- fits ----
def test_least_squares_returns_the_line_through_exact_points():
    xs = [0, 1, 2, 3]
    assert least_squares([[1] * 4, xs], [2 - 3 * x for x in xs]) == pytest.approx([2, -3], abs=1e-12)


def test_least_squares_refuses_too_few_points_and_repeated_terms():
    with pytest.raises(ModelError):
        least_squares([[1, 1], [0, 1], [0, 1]], [1, 2])
    with pytest.raises(ModelError):
        least_squares([[1, 2, 3], [2, 4, 6]], [1, 2, 3])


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


def test_polynomial_fit_and_value_agree():
    coefficients = [1e-4, -2e-6, 3e-8, -1e-10]
    values = [polynomial(coefficients, t) for t in TEMPERATURES]
    assert fit_polynomial(TEMPERATURES, values, 3) == pytest.approx(coefficients, rel=1e-6)
    assert polynomial([1.0, 2.0], 28) == pytest.approx(3.0)


# ---- worst error ----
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


# ---- settling ----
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
# parameters of the size met at the typical corner, rounded, about 25 C (a point of the sweep); graded trim steps
PARAMETERS = dict(T0_K=25 + KELVIN, VEB0=0.7223, VG0=1.1165, ETA=3.92, VEB_CURRENT_TC=1.8e-3, P0=0.4954, P_TC1=1.27e-4,
                  P_TC2=-1.1e-7, P_TC3=3e-10, TRIM_TEMP_C=25.0, TRIM_TC1=-5.8e-5, TRIM_TC2=-2.7e-8,
                  RATIO_RNG0=0.657005, FOL0_C0=2e-4, FOL0_C1=-1e-6, FOL0_C2=2e-9, FOL0_C3=-1e-11, LOAD_OHM_RNG0=3.9,
                  SUPPLY_GAIN_RNG0=1e-4, RATIO_RNG1=0.821256, FOL1_C0=3e-4, FOL1_C1=-2e-6, FOL1_C2=1e-9,
                  FOL1_C3=-2e-11, LOAD_OHM_RNG1=4.0, SUPPLY_GAIN_RNG1=1.2e-4, NOISE_BAND_HZ=100e3,
                  NOISE_DENSITY_RNG0=2e-7, NOISE_DENSITY_RNG1=3e-7, START_DELAY_S=270e-6, VDD_START=1.65,
                  VDD_PARAM=1.8, ILOAD_PARAM=100e-6)
GAINS = [1 + 0.0055 * (code - 16) * (1 + 0.002 * (code - 16)) for code in range(32)]


@pytest.fixture
def parameters_folder(tmp_path):
    write_parameters(tmp_path / "eistrim_params.svh", PARAMETERS, GAINS, "Test parameters of tests/test_model.py")
    return tmp_path


@pytest.mark.parametrize("rng", [0, 1])
def test_the_model_in_icarus_follows_its_equation(parameters_folder, rng):
    output = parameters_folder / "sweep.csv"
    run_model(parameters_folder, output, 1.75, 50e-6, rng, parameters_folder / "icarus.log")
    table = read_model_sweep(output)
    temperatures = list(range(-40, 126, 5))
    for code in (0, 7, 16, 31):
        for temperature, volts in zip(temperatures, table[code]):
            assert volts == pytest.approx(equation(PARAMETERS, GAINS, code, temperature, rng, 1.75, 50e-6), abs=2e-9)

    # at 25 C by calculation: the diode and PTAT terms are VEB0 and P0 there
    ratio = PARAMETERS[f"RATIO_RNG{rng}"]
    offset = PARAMETERS[f"FOL{rng}_C0"]
    calculated = (ratio * (0.7223 + 0.4954 * GAINS[20]) + offset + PARAMETERS[f"SUPPLY_GAIN_RNG{rng}"] * (1.75 - 1.8)
                  + PARAMETERS[f"LOAD_OHM_RNG{rng}"] * 50e-6)
    assert table[20][temperatures.index(25)] == pytest.approx(calculated, abs=2e-9)
    # the range setting and the code move VREF the right way
    assert 0.75 < table[16][temperatures.index(25)] / (0.8 + 0.2 * rng) < 1.05
    assert all(table[code + 1][13] > table[code][13] for code in range(31))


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
    level = equation(PARAMETERS, GAINS, 16, 27.0, 0, 1.8, 100e-6)
    assert float(figures["mean_v"]) == pytest.approx(level, abs=3 * sigma / math.sqrt(20000))
    assert float(figures["rms_v"]) == pytest.approx(sigma, rel=0.05)
    # two seeds: independent draws, so their difference has sqrt(2) times the rms
    assert float(figures["difference_rms_v"]) == pytest.approx(math.sqrt(2) * sigma, rel=0.05)
    assert printed == icarus(parameters_folder, "model_noise_tb", "model/eistrim.sv", "rtl/trim_dec.sv",
                             "tests/cases/model_noise_tb.sv")
