from pathlib import Path

import pytest

from eistrim.logic import RESET_BENCH, RTL, LogicError, bench_failures, reset_unknowns, simulate

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_bench_counts():
    assert bench_failures(text("logic_bench_pass.log")) == 0
    assert bench_failures(text("logic_bench_two_failures.log")) == 2
    assert bench_failures(text("logic_bench_model_error.log")) == 1


@pytest.mark.parametrize("name", ["logic_bench_stopped.log", "logic_bench_unlisted.log", "logic_bench_garbled.log",
                                  "logic_bench_fatal.log"])
def test_bad_bench_log(name):
    with pytest.raises(LogicError):
        bench_failures(text(name))


def test_bench_without_output():
    with pytest.raises(LogicError):
        bench_failures("")


def test_reset_counts():
    assert reset_unknowns(text("logic_reset_clean.log")) == 0
    assert reset_unknowns(text("logic_reset_two_unknown.log")) == 2
    with pytest.raises(LogicError):
        reset_unknowns(text("logic_reset_missing.log"))
    with pytest.raises(LogicError):
        reset_unknowns("codes = 16\nunknown_outputs = 0\n")


def test_power_up_of_the_decoder(tmp_path):
    assert reset_unknowns(simulate("reset", "trim_dec_reset_tb", [RESET_BENCH, RTL], tmp_path)) == 0


def test_power_up_finds_an_undriven_select(tmp_path):
    assert reset_unknowns(simulate("reset", "trim_dec_reset_tb", [RESET_BENCH, CASES / "logic_decoder_x.sv"], tmp_path)) == 1


def test_compile_error_fails(tmp_path):
    with pytest.raises(LogicError):
        simulate("reset", "trim_dec_reset_tb", [RESET_BENCH], tmp_path)
