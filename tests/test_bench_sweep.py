from pathlib import Path

import pytest

from eistrim.bench import BenchError, sweep_by_points
from eistrim.ngspice import Session, SimulationError

CASES = Path(__file__).parent / "cases"


def divider(temperature):
    return 1 / (2 + 2e-3 * (temperature - 27))


def test_points_come_coldest_first_each_at_its_own_temperature():
    with Session(CASES / "divider_tc.spice") as session:
        temperatures, values = sweep_by_points(session, "out")
    assert temperatures == pytest.approx(list(range(-40, 126, 5)))
    # each value belongs to its own temperature: a reversed or shifted list would miss here
    assert values == pytest.approx([divider(t) for t in temperatures], rel=1e-9)
    assert values[0] > values[-1]


def test_a_sweep_off_its_end_fails():
    class Unused:
        def operating_point(self, temperature, nodes):
            raise AssertionError("no point may run")

    with pytest.raises(BenchError):
        sweep_by_points(Unused(), "out", sweep=(-40, 125, 7))


def test_a_failed_point_fails_the_sweep():
    with Session(CASES / "divider_tc.spice") as session:
        with pytest.raises(SimulationError):
            sweep_by_points(session, "nonexistent_node", sweep=(0, 10, 5))


def test_amplifier_nodesets_follow_the_supply_and_drop_an_absent_amplifier():
    from eistrim.bench import amplifier_nodesets
    line = amplifier_nodesets(1.8)
    assert line == (".nodeset v(xdut.xcore.xea.n1)=1.05 v(xdut.xcore.xea.d1)=0.6 v(xdut.xcore.xea.d2)=0.6"
                    " v(xdut.xcore.xfol.n1)=1.1")
    assert amplifier_nodesets(1.98, ea=None, follower="xfol") == ".nodeset v(xfol.n1)=1.28"
    assert "xfol" not in amplifier_nodesets(1.7, ea="xea", follower=None)
