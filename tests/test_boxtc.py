import math

import pytest

from eistrim.boxtc import box_tc_ppm

TEMPERATURES = list(range(-40, 126, 5))


def test_linear_slope_reads_its_own_tc_rising_and_falling():
    for slope in (20e-6, -20e-6):
        volts = [0.8 * (1 + slope * (t - 27)) for t in TEMPERATURES]
        assert box_tc_ppm(TEMPERATURES, volts, 0.8) == pytest.approx(20.0, rel=1e-9)


def test_bow_uses_the_extremes_not_the_ends():
    # 1 + 1e-6 (T - 27)^2: max at 125 C (98^2), min at 25 C (2^2), so 9600e-6 / 165
    volts = [0.8 * (1 + 1e-6 * (t - 27) ** 2) for t in TEMPERATURES]
    assert box_tc_ppm(TEMPERATURES, volts, 0.8) == pytest.approx(9600 / 165, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    volts = [1.0] * len(TEMPERATURES)
    volts[3], volts[30] = 1.0 + order * 0.001, 1.0 - order * 0.002
    assert box_tc_ppm(TEMPERATURES, volts, 1.0) == pytest.approx(0.003 / 165 * 1e6, rel=1e-9)


def test_scaled_by_vref27_and_the_temperature_span():
    assert box_tc_ppm([0, 50], [1.0, 1.001], 0.5) == pytest.approx(0.001 / (0.5 * 50) * 1e6)
    assert box_tc_ppm([-40, 125], [0.8, 0.8001], 0.8) == pytest.approx(0.0001 / (0.8 * 165) * 1e6)


def test_flat_sweep_is_zero():
    assert box_tc_ppm(TEMPERATURES, [0.8] * len(TEMPERATURES), 0.8) == 0


@pytest.mark.parametrize("temperatures, volts, vref27", [
    ([27], [0.8], 0.8),
    ([], [], 0.8),
    ([0, 50, 100], [0.8, 0.8], 0.8),
    ([0, 100, 50], [0.8, 0.81, 0.82], 0.8),
    ([0, 50, 50], [0.8, 0.81, 0.82], 0.8),
    ([0, 50, 100], [0.8, math.nan, 0.82], 0.8),
    ([0, math.nan, 100], [0.8, 0.81, 0.82], 0.8),
    ([0, 50, 100], [0.8, 0.81, 0.82], math.inf),
    ([0, 50, 100], [0.8, 0.81, 0.82], 0.0),
])
def test_refuses_garbled_sweeps(temperatures, volts, vref27):
    with pytest.raises(ValueError):
        box_tc_ppm(temperatures, volts, vref27)
