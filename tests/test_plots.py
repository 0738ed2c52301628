import importlib.util
from pathlib import Path

import pytest

# scripts/ is no package, so the plot script is loaded from its file; its readers need no matplotlib
spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "psrr_ac.txt"
    path.write_text(" 1.0e+02 -1.0e-04  1.0e+02 -7.5e+01 \n 1.0e+03 -2.0e-04  1.0e+03 -6.3e+01 \n")
    scale, (supply, vref) = plots.read_wrdata(path, 2)
    assert scale == [100.0, 1000.0]
    assert supply == [-1.0e-4, -2.0e-4]
    assert vref == [-75.0, -63.0]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="did not run"):
        plots.read_wrdata(tmp_path / "noise_density.txt", 1)


@pytest.mark.parametrize("text", [" 1.0e+01 5.9e-06 \n 1.1e+01 nan\n", " 1.0e+01 5.9e-06 \n 1.1e+01\n", " 1.0e+01 5.9e-06 \n"])
def test_wrdata_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "noise_density.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(path, 1)


def test_csv_columns_and_numbers(tmp_path):
    path = tmp_path / "tc_sweep.csv"
    path.write_text("temp_c,vref_v\n-40,0.7974\n125,0.7967\n")
    table = plots.read_csv(path, ["temp_c", "vref_v"])
    assert table == {"temp_c": [-40.0, 125.0], "vref_v": [0.7974, 0.7967]}
    path.write_text("temp_c,vref_v\n-40,\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_csv(path, ["temp_c", "vref_v"])
    with pytest.raises(plots.PlotError, match="no column code"):
        plots.read_csv(path, ["code", "vref_v"])


def test_runs_in_corner_order_and_none_fails(tmp_path):
    for name in ("fast_rng_0", "tt_rng_1", "slow_rng_0", "tt_rng_0"):
        (tmp_path / "spec" / "tc" / name).mkdir(parents=True)
    assert [key for key, _ in plots.runs(tmp_path, "tc")] == [("tt", 0), ("slow", 0), ("fast", 0), ("tt", 1)]
    with pytest.raises(plots.PlotError, match="no runs of noise"):
        plots.runs(tmp_path, "noise")


def test_runs_of_a_bench_without_rng(tmp_path):
    for name in ("fast", "tt", "slow"):
        (tmp_path / "spec" / "vi_stab" / name).mkdir(parents=True)
    assert [key for key, _ in plots.runs(tmp_path, "vi_stab")] == [("tt", None), ("slow", None), ("fast", None)]


def test_printed_figure_and_missing_one(tmp_path):
    (tmp_path / "run.log").write_text("run: 10 us supply ramp\nsettle_us = 2.69e+02\nsettle_us = 2.61e+02\n")
    assert plots.printed(tmp_path, "settle_us", 0) == 269.0
    assert plots.printed(tmp_path, "settle_us", -1) == 261.0
    with pytest.raises(plots.PlotError, match="printed no tc_ppm"):
        plots.printed(tmp_path, "tc_ppm")


def test_run_record_needs_command_and_commit(tmp_path):
    with pytest.raises(plots.PlotError, match="not made by make plots"):
        plots.run_record(tmp_path)
    (tmp_path / "run.txt").write_text("signoff sim signoff/eistrim.toml tc --corner tt\n")
    with pytest.raises(plots.PlotError, match="one a line"):
        plots.run_record(tmp_path)
    (tmp_path / "run.txt").write_text("signoff sim signoff/eistrim.toml tc --corner tt\nb3514a0\n")
    assert plots.run_record(tmp_path) == ("signoff sim signoff/eistrim.toml tc --corner tt", "b3514a0")
