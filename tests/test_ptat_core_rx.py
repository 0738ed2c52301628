import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from ptat_core_rx import metal_only, net, resistance  # noqa: E402


def test_series_and_parallel():
    # 10 ohm, then two paths of 20 and 30 ohm to the sink: 10 + 12
    network = [("a", "m", 10.0), ("m", "b", 20.0), ("m", "n", 15.0), ("n", "b", 15.0)]
    assert resistance(network, ["a"], ["b"]) == pytest.approx(22.0, rel=1e-12)
    assert resistance(network, ["b"], ["a"]) == pytest.approx(22.0, rel=1e-12)


def test_balanced_bridge_carries_nothing():
    # a Wheatstone bridge in balance: the 7 ohm middle branch drops out, (1 + 2) || (2 + 4) = 2
    network = [("s", "x", 1.0), ("x", "t", 2.0), ("s", "y", 2.0), ("y", "t", 4.0), ("x", "y", 7.0)]
    assert resistance(network, ["s"], ["t"]) == pytest.approx(2.0, rel=1e-12)


def test_joined_sinks_and_other_nets_ignored():
    # a source feeding three 30 ohm legs, the sinks joined: 5 + 10; a resistor of another net is left out
    network = [("c", "c.n0", 5.0)] + [("c.n0", f"c.t{k}", 30.0) for k in range(3)] + [("d", "d.n0", 1.0)]
    assert resistance(network, ["c"], ["c.t0", "c.t1", "c.t2"]) == pytest.approx(15.0, rel=1e-12)
    assert resistance(network, ["c"], ["c.t0"]) == pytest.approx(35.0, rel=1e-12)


def test_node_names():
    assert net("A.t12") == "A"
    assert net("SB0.n3") == "SB0"
    assert net("q2_2.Emitter") == "q2_2.Emitter"


def test_metal_only_zeroes_li_and_contacts_below_metal1():
    tech = "tech\nend\nextract\n resist (allli)/locali\t\t 12800\n contact pc,xpc\t\t\t152000\n contact mcon\t\t  9300\n" \
           " contact m2c\t\t  4500\nend\n"
    changed = metal_only(tech)
    assert "locali\t\t 1\n" in changed
    assert "pc,xpc\t\t\t1\n" in changed
    assert "mcon\t\t  1\n" in changed
    assert "m2c\t\t  4500" in changed
