import math

import pytest

from eistrim.trimsteps import trim_steps


def test_uniform_quarter_percent_steps():
    steps = trim_steps([0.8 * (1 + (code - 15.5) * 0.0025) for code in range(32)])
    assert steps.step_min_pct == pytest.approx(0.25, rel=1e-9)
    assert steps.step_max_pct == pytest.approx(0.25, rel=1e-9)
    assert steps.low_pct == pytest.approx(-3.875, rel=1e-9)
    assert steps.high_pct == pytest.approx(3.875, rel=1e-9)


def ladder(steps_mv, start=0.77):
    volts = [start]
    for step in steps_mv:
        volts.append(volts[-1] + step / 1000)
    return volts


@pytest.mark.parametrize("at", [0, 30])
def test_smallest_step_at_either_end(at):
    steps_mv = [2.0] * 31
    steps_mv[at] = 1.0
    volts = ladder(steps_mv)
    middle = (volts[15] + volts[16]) / 2
    result = trim_steps(volts)
    assert result.step_min_pct == pytest.approx(0.1 / middle, rel=1e-9)
    assert result.step_max_pct == pytest.approx(0.2 / middle, rel=1e-9)


@pytest.mark.parametrize("at", [0, 30])
def test_largest_step_at_either_end(at):
    steps_mv = [2.0] * 31
    steps_mv[at] = 3.0
    volts = ladder(steps_mv)
    middle = (volts[15] + volts[16]) / 2
    result = trim_steps(volts)
    assert result.step_max_pct == pytest.approx(0.3 / middle, rel=1e-9)
    assert result.step_min_pct == pytest.approx(0.2 / middle, rel=1e-9)


def test_ends_and_middle_by_calculation():
    # 1 mV steps except 3 mV from code 15 to 16: middle 0.7865 V, code 0 at 0.77 V, code 31 at 0.803 V
    steps_mv = [1.0] * 31
    steps_mv[15] = 3.0
    result = trim_steps(ladder(steps_mv))
    assert result.low_pct == pytest.approx((0.770 / 0.7865 - 1) * 100, rel=1e-9)
    assert result.high_pct == pytest.approx((0.803 / 0.7865 - 1) * 100, rel=1e-9)
    assert result.low_pct == pytest.approx(-2.09790, abs=1e-4)
    assert result.high_pct == pytest.approx(2.09790, abs=1e-4)


def test_unequal_reach_keeps_its_sign():
    steps_mv = [1.0] * 31
    steps_mv[2] = 4.0
    result = trim_steps(ladder(steps_mv))
    # middle 0.7885 V, code 0 at 0.770 V, code 31 at 0.804 V
    assert result.low_pct == pytest.approx((0.770 / 0.7885 - 1) * 100, rel=1e-9)
    assert result.high_pct == pytest.approx((0.804 / 0.7885 - 1) * 100, rel=1e-9)


def test_a_falling_step_reads_negative():
    steps_mv = [2.0] * 31
    steps_mv[9] = -0.5
    volts = ladder(steps_mv)
    assert trim_steps(volts).step_min_pct == pytest.approx(-0.05 / ((volts[15] + volts[16]) / 2), rel=1e-9)


@pytest.mark.parametrize("volts", [
    [0.8] * 31,
    [0.8] * 33,
    [0.8] * 15 + [math.nan] + [0.8] * 16,
    [0.8] * 31 + [math.inf],
    [-0.8] * 32,
])
def test_refuses_garbled_codes(volts):
    with pytest.raises(ValueError):
        trim_steps(volts)
