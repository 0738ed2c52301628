from pathlib import Path

import pytest

from eistrim.bench import BenchError, sweep_from_middle
from eistrim.ngspice import Session, SimulationError

CASES = Path(__file__).parent / "cases"


def divider(temperature):
    return 1 / (2 + 2e-3 * (temperature - 27))


def test_two_sweeps_from_the_middle_join_in_order_with_the_right_values():
    with Session(CASES / "divider_tc.spice") as session:
        temperatures, values = sweep_from_middle(session, "out")
    assert temperatures == pytest.approx(list(range(-40, 126, 5)))
    # each value belongs to its own temperature: a reversed or shifted half would miss here
    assert values == pytest.approx([divider(t) for t in range(-40, 126, 5)], rel=1e-9)
    assert values[0] > values[-1]


def test_a_middle_off_the_grid_fails():
    with Session(CASES / "divider_tc.spice") as session:
        with pytest.raises((SimulationError, BenchError)):
            sweep_from_middle(session, "out", middle=27)


def test_a_sweep_that_does_not_reach_both_ends_fails():
    class Short:
        def temperature_sweep(self, start, stop, step, nodes):
            # one point short of the cold end
            points = [start + i * step for i in range(round((stop - start) / step))]
            return points, {nodes[0]: [1.0] * len(points)}

    with pytest.raises(BenchError):
        sweep_from_middle(Short(), "out")
