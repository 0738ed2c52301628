import os
from pathlib import Path

import pytest

from eistrim.ngspice import Session, SimulationError

CASES = Path(__file__).parent / "cases"


def divider(temperature):
    return 1 / (2 + 2e-3 * (temperature - 27))


def test_operating_point_runs_at_the_asked_temperature_not_the_decks():
    with Session(CASES / "divider_tc.spice") as session:
        plain = session.analysis("op")
        assert session.vector(plain, "out", 1)[0] == pytest.approx(divider(125), rel=1e-9)
        assert session.operating_point(27, ["out"])["out"] == pytest.approx(0.5, rel=1e-9)
        assert session.operating_point(-40, ["out"])["out"] == pytest.approx(divider(-40), rel=1e-9)
        again = session.analysis("op")
        assert session.vector(again, "out", 1)[0] == pytest.approx(divider(125), rel=1e-9)


def test_temperature_sweep_matches_the_resistor_by_calculation():
    with Session(CASES / "divider_tc.spice") as session:
        temperatures, values = session.temperature_sweep(-40, 125, 5, ["out"])
    assert temperatures == pytest.approx(list(range(-40, 126, 5)))
    assert values["out"] == pytest.approx([divider(t) for t in range(-40, 126, 5)], rel=1e-9)


def test_junction_temperature_follows_the_sweep():
    with Session(CASES / "diode_warm.spice") as session:
        warm = session.vector(session.analysis("op"), "anode", 1)[0]
    with Session(CASES / "diode_cold.spice") as session:
        cold = session.vector(session.analysis("op"), "anode", 1)[0]
        at27 = session.operating_point(27, ["anode"])["anode"]
    assert cold - warm > 0.1
    assert at27 == pytest.approx(warm, abs=1e-9)


def test_kit_devices_follow_the_sweep(tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    found = {}
    for temperature in (27, 125):
        deck = tmp_path / f"kit_{temperature}.spice"
        deck.write_text(f"* kit devices at {temperature} C\n.lib {library} tt\n.temp {temperature}\n"
                        f".include {CASES / 'kit_devices.spice'}\n.end\n")
        with Session(deck) as session:
            plain = session.analysis("op")
            found[temperature] = {node: session.vector(plain, node, 1)[0] for node in ("emitter", "drain")}
            if temperature == 125:
                found["swept"] = session.operating_point(27, ["emitter", "drain"])
    assert found[27]["emitter"] - found[125]["emitter"] > 0.1
    assert abs(found[27]["drain"] - found[125]["drain"]) > 0.05
    assert found["swept"] == pytest.approx(found[27], abs=1e-6)


def test_mismatch_draw_holds_for_the_session():
    with Session(CASES / "mismatch.spice") as session:
        first = session.operating_point(27, ["out"])["out"]
        session.alter("v2", 0.5)
        second = session.operating_point(27, ["out"])["out"]
        _, swept = session.temperature_sweep(0, 50, 25, ["out"])
    assert abs(first - 1.0) > 1e-4
    assert second == first
    assert swept["out"] == [first] * 3


def test_alter_moves_a_source():
    with Session(CASES / "divider_tc.spice") as session:
        session.alter("v1", 2.0)
        assert session.operating_point(27, ["out"])["out"] == pytest.approx(1.0, rel=1e-9)


def test_threads_and_compatibility_are_set_over_a_start_up_file(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("* start-up file\nset num_threads=4\nset ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with Session(CASES / "divider_tc.spice") as session:
        assert session.variable("num_threads") == "1"
        assert session.variable("ngbehavior") == "hsa"


def test_error_in_the_deck_raises():
    with pytest.raises(SimulationError, match="unknown subckt"):
        Session(CASES / "standin_broken.spice")


def test_missing_include_raises_and_the_next_session_works(tmp_path):
    deck = tmp_path / "lost.spice"
    deck.write_text(f"* include of a file that is not there\n.include {tmp_path / 'absent.spice'}\n.end\n")
    with pytest.raises(SimulationError):
        Session(deck)
    with Session(CASES / "divider_tc.spice") as session:
        assert session.operating_point(27, ["out"])["out"] == pytest.approx(0.5, rel=1e-9)


def test_transient_fallback_counts_as_no_operating_point():
    with Session(CASES / "floating.spice") as session:
        with pytest.raises(SimulationError, match="transient fallback"):
            session.operating_point(27, ["top"])


def test_missing_vector_raises():
    with Session(CASES / "divider_tc.spice") as session:
        with pytest.raises(SimulationError, match="no vector"):
            session.operating_point(27, ["vref"])


def test_vector_of_the_wrong_length_raises():
    with Session(CASES / "divider_tc.spice") as session:
        plot = session.analysis("dc temp 0 50 25")
        with pytest.raises(SimulationError, match="3 points, not 1"):
            session.vector(plot, "out", 1)


def test_non_finite_vector_raises():
    with Session(CASES / "divider_tc.spice") as session:
        session.command("let overflow = 1e308 * 1e308")
        with pytest.raises(SimulationError, match="not finite"):
            session.vector(session.plot(), "overflow", 1)


@pytest.mark.parametrize("text", ["bogus_command", "print nothere", "alter nothere dc = 1", "let x = 0/0"])
def test_command_errors_raise(text):
    with Session(CASES / "divider_tc.spice") as session:
        with pytest.raises(SimulationError):
            session.command(text)


def test_a_sweep_that_misses_its_end_is_refused():
    with Session(CASES / "divider_tc.spice") as session:
        with pytest.raises(SimulationError, match="does not end"):
            session.temperature_sweep(-40, 125, 7, ["out"])


def test_one_session_at_a_time():
    with Session(CASES / "divider_tc.spice"):
        with pytest.raises(SimulationError, match="another"):
            Session(CASES / "divider_tc.spice")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        Session(tmp_path / "absent.spice")
