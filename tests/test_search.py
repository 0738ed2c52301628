import math

import pytest

from eistrim.search import SearchError, search


def ladder(codes):
    """measure(code) over a list of volts, counting each call."""
    calls = []

    def measure(code):
        calls.append(code)
        return codes[code]

    return measure, calls


def uniform(start=0.77, step=0.002):
    return [start + step * code for code in range(32)]


@pytest.mark.parametrize("code", range(31))
def test_picks_the_nearer_code_on_either_side(code):
    volts = uniform()
    below, above = volts[code], volts[code + 1]
    assert search(ladder(volts)[0], below + 0.3 * (above - below)).code == code
    assert search(ladder(volts)[0], below + 0.7 * (above - below)).code == code + 1


def test_exact_hit_and_returned_volts():
    volts = uniform()
    result = search(ladder(volts)[0], volts[21])
    assert result.code == 21
    assert result.volts == volts[21]
    assert result.measured[21] == volts[21]


def test_tie_takes_the_lower_code():
    # dyadic values, so the two distances are exactly equal
    volts = [0.5 + code / 256 for code in range(32)]
    assert search(ladder(volts)[0], 0.5 + 13.5 / 256).code == 13


def test_graded_steps_agree_with_a_full_scan():
    volts, level = [], 0.76
    for code in range(32):
        volts.append(level)
        level += 0.0016 + 0.00005 * code
    for target in [volts[0] + fraction * (volts[-1] - volts[0]) for fraction in (0.01, 0.2, 0.37, 0.5, 0.81, 0.99)]:
        nearest = min(range(32), key=lambda code: (abs(volts[code] - target), code))
        assert search(ladder(volts)[0], target).code == nearest


def test_measures_each_code_once_and_at_most_seven():
    measure, calls = ladder(uniform())
    search(measure, 0.8013)
    assert len(calls) == len(set(calls)) <= 7


@pytest.mark.parametrize("target, code", [(0.7695, 0), (0.8328, 31)])
def test_half_a_step_beyond_an_end_is_that_end(target, code):
    assert search(ladder(uniform())[0], target).code == code


@pytest.mark.parametrize("target", [0.7685, 0.8335])
def test_more_than_half_a_step_beyond_an_end_is_refused(target):
    with pytest.raises(SearchError, match="half a step"):
        search(ladder(uniform())[0], target)


def test_falling_vref_is_refused():
    with pytest.raises(SearchError, match="does not rise"):
        search(ladder(uniform()[::-1])[0], 0.8)


def test_a_kink_on_the_search_path_is_refused():
    volts = uniform()
    volts[24] = volts[16] - 0.001
    with pytest.raises(SearchError, match="does not rise"):
        search(ladder(volts)[0], 0.82)


def test_equal_neighbours_are_refused():
    volts = uniform()
    volts[17] = volts[16]
    with pytest.raises(SearchError, match="does not rise"):
        search(ladder(volts)[0], volts[16] + 0.0001)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.8"])
def test_a_measurement_that_is_no_number_is_refused(bad):
    volts = uniform()
    volts[16] = bad
    with pytest.raises(SearchError, match="code 16 measured"):
        search(ladder(volts)[0], 0.8)


def test_nan_target_is_refused():
    with pytest.raises(SearchError):
        search(ladder(uniform())[0], math.nan)
