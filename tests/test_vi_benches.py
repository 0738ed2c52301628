"""vi's block benches against the top: the same wire estimates, the same pins, and the x3 band."""

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from xschem_symbol import ports  # noqa: E402

TOP = (ROOT / "spice" / "eistrim.spice").read_text()
BENCHES = ["benches/vi_stab.sp", "benches/vi_law.sp"]
VI_PINS = [name for name, _ in ports((ROOT / "xschem" / "vi.sch").read_text())]


def top_estimates():
    """Cw<NAME> <NET> VSS <value> lines of the top, by name."""
    return {name.lower(): value for name, _, value in
            re.findall(r"^Cw(\w+)\s+(\w+)\s+VSS\s+(\S+)\s*$", TOP, re.IGNORECASE | re.MULTILINE)}


def bench_estimates(text):
    return {name.lower(): value for name, _, value in
            re.findall(r"^cw(\w+)\s+(\w+)\s+0\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)}


def vi_instances(text):
    """The node lists of every instance of vi (an 'x' line ending in vi)."""
    return [line.split()[1:-1] for line in text.splitlines() if re.match(r"^x\w*\s.*\svi\s*$", line, re.IGNORECASE)]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_takes_the_top_wire_estimates(bench):
    assert bench_estimates((ROOT / bench).read_text()) == top_estimates()


@pytest.mark.parametrize("text", [TOP] + [(ROOT / bench).read_text() for bench in BENCHES])
def test_every_vi_instance_has_the_schematic_pins(text):
    instances = vi_instances(text)
    assert instances
    assert all(len(nodes) == len(VI_PINS) for nodes in instances)


def test_top_ties_the_sense_pin_to_x3():
    (nodes,) = vi_instances(TOP)
    pins = dict(zip(VI_PINS, nodes))
    assert pins["S3"] == pins["X3"] == "X3"


def test_stability_bench_cuts_between_x3_and_s3():
    text = (ROOT / "benches" / "vi_stab.sp").read_text()
    (nodes,) = vi_instances(text)
    pins = dict(zip(VI_PINS, nodes))
    assert (pins["X3"], pins["S3"]) == ("x3", "s3")
    assert re.search(r"^vinj s3 x3 dc 0 ac 1$", text, re.MULTILINE)


def test_x3_rows_share_one_band_0p02_wide():
    config = tomllib.loads((ROOT / "signoff" / "eistrim.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "vi_law.x3"]
    assert len(rows) == 2
    assert {row.get("samples", 0) for row in rows} == {0, 30}
    assert {(row["min"], row["max"]) for row in rows} == {(rows[0]["min"], rows[0]["max"])}
    assert rows[0]["max"] - rows[0]["min"] == pytest.approx(0.02, abs=1e-9)
