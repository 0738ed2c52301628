from pathlib import Path

import pytest

from eistrim.flow import FlowError, count_klayout_drc, count_route_drc, parse_sta

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_run():
    setup, hold, counts = parse_sta(text("flow_sta_clean.log"))
    assert setup == pytest.approx(9.1272)
    assert hold == pytest.approx(8.5006)
    assert sum(counts.values()) == 0


def test_worst_at_slow():
    setup, hold, counts = parse_sta(text("flow_sta_slow_worst.log"))
    assert setup == pytest.approx(1.2345)
    assert hold == pytest.approx(0.05)
    assert counts == {"max_slew_violations": 2, "max_capacitance_violations": 1,
                      "max_fanout_violations": 0, "antenna_violations": 3}


def test_worst_at_fast():
    setup, hold, _ = parse_sta(text("flow_sta_fast_worst.log"))
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.05)


def test_corners_in_either_order():
    lines = text("flow_sta_slow_worst.log").splitlines()
    assert parse_sta("\n".join(reversed(lines)))[:2] == parse_sta("\n".join(lines))[:2]


@pytest.mark.parametrize("name", ["flow_sta_missing_corner.log", "flow_sta_garbled.log"])
def test_bad_timing_report(name):
    with pytest.raises(FlowError):
        parse_sta(text(name))


def test_empty_timing_report():
    with pytest.raises(FlowError):
        parse_sta("")


def test_slack_given_twice():
    with pytest.raises(FlowError):
        parse_sta(text("flow_sta_clean.log") + "\nsetup_slack_ns slow 1.0\n")


def test_route_drc():
    assert count_route_drc(text("flow_route_drc_clean.rpt")) == 0
    assert count_route_drc(text("flow_route_drc_two.rpt")) == 2
    with pytest.raises(FlowError):
        count_route_drc(text("flow_route_drc_garbled.rpt"))


def test_klayout_count():
    assert count_klayout_drc(text("flow_klayout_drc_three.rpt")) == 3
    for garbled in ("", "three\n", "-1\n"):
        with pytest.raises(FlowError):
            count_klayout_drc(garbled)
