import pytest

from eistrim.headroom import Device, least_margin, main, parse_listing
from pathlib import Path

CASES = Path(__file__).parent / "cases"
LISTING = (CASES / "headroom_listing.txt").read_text()
UNDER = ["m.xdut.xcore.xea.", "m.xdut.xcore.xfol."]


def listing(rows, current=1e-6):
    """A listing of (name, vds, vdsat) rows, or (name, vds, vdsat, id) where the current matters."""
    rows = [row if len(row) == 4 else (*row, current) for row in rows]
    names = " ".join(row[0] for row in rows)
    vds, vdsat, ids = (" ".join(str(row[column]) for row in rows) for column in (1, 2, 3))
    return (f" BSIM4v5: Berkeley Short Channel IGFET Model-4\n device {names}\n model x\n vds {vds}\n"
            f" vdsat {vdsat}\n id {ids}\n")


def test_ea_tail_out_of_saturation_by_calculation():
    worst = least_margin(parse_listing(LISTING), UNDER)
    assert worst.name == "m.xdut.xcore.xea.xm5b"
    assert worst.margin == pytest.approx(-0.004, abs=1e-9)


def test_every_device_of_both_blocks_is_read():
    devices = parse_listing(LISTING)
    assert len(devices) == 9
    assert devices[1] == Device("m.xdut.xcore.xfol.xm6", 0.999971, 0.179147, 0.000202502)


def test_capacitor_and_other_cells_left_out():
    worst = least_margin(parse_listing(LISTING), ["m.xdut.xcore.xfol."])
    assert worst.name == "m.xdut.xcore.xfol.xm5"
    assert worst.margin == pytest.approx(0.28936 - 0.158398, abs=1e-9)


@pytest.mark.parametrize("rows", [
    [("m.xdut.xcore.xea.xm1", 0.30, 0.10), ("m.xdut.xcore.xfol.xm1", 0.50, 0.10)],
    [("m.xdut.xcore.xfol.xm1", 0.50, 0.10), ("m.xdut.xcore.xea.xm1", 0.30, 0.10)],
])
def test_worst_found_in_either_order(rows):
    assert least_margin(parse_listing(listing(rows)), UNDER).margin == pytest.approx(0.20, abs=1e-12)


@pytest.mark.parametrize("rows", [
    [("m.xdut.xcore.xea.xm1", 0.30, 0.10), ("m.xdut.xcore.xfol.xm1", 0.15, 0.10)],
    [("m.xdut.xcore.xfol.xm1", 0.15, 0.10), ("m.xdut.xcore.xea.xm1", 0.30, 0.10)],
])
def test_follower_worst_found_in_either_order(rows):
    worst = least_margin(parse_listing(listing(rows)), UNDER)
    assert worst.name == "m.xdut.xcore.xfol.xm1"
    assert worst.margin == pytest.approx(0.05, abs=1e-12)


def test_drain_and_source_swapped_counts_the_magnitude():
    rows = [("m.xdut.xcore.xea.m3", -0.40, 0.10), ("m.xdut.xcore.xfol.m9", 0.60, 0.10)]
    worst = least_margin(parse_listing(listing(rows)), UNDER)
    assert worst.name == "m.xdut.xcore.xea.m3"
    assert worst.margin == pytest.approx(0.30, abs=1e-12)


def test_triode_device_is_negative():
    rows = [("m.xdut.xcore.xea.xm1", 0.05, 0.20), ("m.xdut.xcore.xfol.xm1", 0.60, 0.10)]
    assert least_margin(parse_listing(listing(rows)), UNDER).margin == pytest.approx(-0.15, abs=1e-12)


def test_cell_with_only_capacitors_fails():
    rows = [("m.xdut.xcore.xea.xmc1", 0.0, 0.15, 0.0), ("m.xdut.xcore.xfol.xm1", 0.60, 0.10)]
    with pytest.raises(ValueError, match="xea"):
        least_margin(parse_listing(listing(rows)), UNDER)


def test_extracted_dummy_left_out():
    # a dummy whose drain and source came out as two nets 23 nV apart, and no current
    rows = [("m.xdut.xcore.xea.x1.m", 2.28e-08, 0.05, 1e-15), ("m.xdut.xcore.xea.x4.m", 0.43, 0.21),
            ("m.xdut.xcore.xfol.xm1", 0.60, 0.10)]
    worst = least_margin(parse_listing(listing(rows)), UNDER)
    assert worst.name == "m.xdut.xcore.xea.x4.m"
    assert worst.margin == pytest.approx(0.22, abs=1e-12)


def test_conducting_device_at_tiny_vds_counts():
    rows = [("m.xdut.xcore.xea.xm5a", 5e-4, 0.20, 1.8e-6), ("m.xdut.xcore.xfol.xm1", 0.60, 0.10)]
    assert least_margin(parse_listing(listing(rows)), UNDER).margin == pytest.approx(-0.1995, abs=1e-12)


def test_missing_cell_fails():
    rows = [("m.xdut.xcore.xfol.xm1", 0.60, 0.10)]
    with pytest.raises(ValueError, match="xea"):
        least_margin(parse_listing(listing(rows)), UNDER)


@pytest.mark.parametrize("text, says", [
    (LISTING.replace("      vdsat              0.165379", "      vdsat"), "vdsat values"),
    (LISTING.replace("0.596387", "?????????"), "not numbers"),
    ("\n".join(line for line in LISTING.splitlines() if "vdsat" not in line), "no vdsat row"),
    ("\n".join(line for line in LISTING.splitlines() if not line.strip().startswith("id")), "no id row"),
    (LISTING.replace("0.890514", "nan"), "not finite"),
    (" vds 0.1\n", "before any device"),
    (LISTING + "Error: no such device\n", "unexpected line"),
])
def test_garbled_listing_fails(text, says):
    with pytest.raises(ValueError, match=says):
        parse_listing(text)


def test_empty_listing_fails():
    with pytest.raises(ValueError, match="xea"):
        least_margin(parse_listing(""), UNDER)


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "devices.txt").write_text(LISTING)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["devices.txt"]) == 0
    assert "margin_mv = -4.00" in capsys.readouterr().out


def test_command_fails_without_listing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["devices.txt"]) == 1
    assert "margin_mv" not in capsys.readouterr().out
