import math
import statistics

import pytest

from eistrim import bench, spread
from eistrim.spread import SpreadError

CASES = spread.ROOT / "tests" / "cases"
TEXT = (CASES / "parameters_res_short.spice").read_text()


def test_reads_each_terms_nominal_and_corner_shift():
    values = spread.term_values(TEXT)
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == (325.0, 45.0)
    assert values["sw_rp1"] == (48.2, 7.4)
    assert values["sw_poly_head_res"] == (1.0, 0.125)


def test_scales_the_corner_value_and_keeps_the_sigma_term():
    text = spread.drawn_parameters(TEXT, {"high_po": 1.105, "generic": 0.925, "head": 1.0})
    lines = {line.split()[1]: line for line in text.splitlines() if line.startswith(".param")}
    assert lines["sw_sky130_fd_pr__res_high_po_rs"].startswith(f".param sw_sky130_fd_pr__res_high_po_rs = {{{370.0 * 1.105!r}}}")
    assert lines["sw_rp1"].startswith(f".param sw_rp1 = {{{55.6 * 0.925!r}}}")
    assert lines["sw_rp1"].endswith("+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)")
    assert lines["sw_rnw"] == ".param sw_rnw = {1700.0+corner_factor*460.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)"


def test_a_missing_term_fails():
    text = "\n".join(line for line in TEXT.splitlines() if "sw_rp1" not in line)
    with pytest.raises(SpreadError, match="sw_rp1"):
        spread.drawn_parameters(text, {"generic": 0.9})


def test_a_garbled_term_fails():
    text = TEXT.replace("{48.2+corner_factor*7.4}", "{48.2+corner_factor*}")
    with pytest.raises(SpreadError, match="sw_rp1"):
        spread.term_values(text)


def test_a_term_set_twice_fails():
    with pytest.raises(SpreadError, match="twice"):
        spread.term_values(TEXT + TEXT.splitlines()[-1] + "\n")


def probes(body, head, generic):
    """Probe resistances of given sheets, by the kit's high_po form (head + body (l + 0.247) / w)."""
    return {"xhp_short": head + body * (spread.PROBES["short"] + 0.247),
            "xhp_long": head + body * (spread.PROBES["long"] + 0.247), "xgp": generic}


def test_sheet_ratios_split_body_and_head():
    ratios = spread.sheet_ratios(probes(2 * 230.0, 220.0, 4000.0), probes(230.0, 220.0, 5000.0))
    assert ratios["high_po"] == pytest.approx(2.0, rel=1e-12)
    assert ratios["head"] == pytest.approx(1.0, rel=1e-12)
    assert ratios["generic"] == pytest.approx(0.8, rel=1e-12)
    ratios = spread.sheet_ratios(probes(230.0, 440.0, 5000.0), probes(230.0, 220.0, 5000.0))
    assert ratios["high_po"] == pytest.approx(1.0, rel=1e-12)
    assert ratios["head"] == pytest.approx(2.0, rel=1e-12)


def test_sheet_check_refuses_a_copy_that_did_not_reach_the_models():
    spread.check_sheets({"high_po": 1.105, "generic": 0.925, "head": 1.0}, {"high_po": 1.105, "generic": 0.925, "head": 1.0})
    with pytest.raises(SpreadError, match="high_po"):
        spread.check_sheets({"high_po": 1.0, "generic": 0.925, "head": 1.0}, {"high_po": 1.105, "generic": 0.925, "head": 1.0})


def test_three_sigma_of_a_known_list():
    mean, three = spread.spread_3sigma([1.0, -1.0, 1.0, -1.0])
    assert mean == pytest.approx(0.0)
    assert three == pytest.approx(3 * math.sqrt(4 / 3), rel=1e-12)
    assert spread.spread_3sigma([2.0, 4.0])[1] == pytest.approx(3 * math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_three_sigma_needs_two_finite_values(values):
    with pytest.raises(SpreadError):
        spread.spread_3sigma(values)


@pytest.mark.parametrize("values, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0), ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_is_the_farthest_from_zero_in_either_order(values, expected):
    assert spread.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(SpreadError):
        spread.worst([])


def test_draws_are_seeded_independent_and_of_the_kits_sigma():
    assert spread.draws(5) == spread.draws(5)
    assert spread.draws(5, seed=1) != spread.draws(5)
    many = spread.draws(4000)
    series = {key: [many[sample][key] - 1 for sample in many] for key in spread.TERMS}
    assert statistics.stdev(series["high_po"]) == pytest.approx(0.035, rel=0.05)
    assert statistics.stdev(series["generic"]) == pytest.approx(0.025, rel=0.05)
    assert statistics.stdev(series["head"]) == pytest.approx(0.025, rel=0.05)
    assert abs(statistics.correlation(series["high_po"], series["generic"])) < 0.05


def test_plan_keeps_a_samples_draw_for_both_rng_settings():
    runs = spread.plan(2, [0, 1], ["drawn"])
    assert [(run.sample, run.rng) for run in runs] == [(1, 0), (1, 1), (2, 0), (2, 1)]
    assert runs[0].factors == runs[1].factors != runs[2].factors


def test_apart_cases_hold_the_reviewed_sheets_at_each_corner():
    runs = spread.plan(0, [0], ["apart_high", "apart_low"])
    assert [(run.case, run.corner) for run in runs] == [(case, corner) for case in ("apart_high", "apart_low")
                                                        for corner in ("tt", "slow", "fast")]
    assert dict(runs[0].factors) == {"head": 1.0, "high_po": 1.105, "generic": 0.925}
    assert dict(runs[3].factors) == {"head": 1.0, "high_po": 0.895, "generic": 1.075}


def test_the_copied_sheets_reach_the_models(tmp_path):
    options, _ = spread.spice_options()
    factors = {"high_po": 1.105, "generic": 0.925, "head": 0.97}
    ratios = spread.write_sheets(tmp_path / "parameters_res.spice", "tt", factors, options)
    assert ratios == pytest.approx(factors, rel=1e-6)


def test_a_copy_left_as_the_kits_fails_its_check(tmp_path, monkeypatch):
    options, _ = spread.spice_options()
    monkeypatch.setattr(spread, "drawn_parameters", lambda text, factors: text)
    with pytest.raises(SpreadError, match="did not reach"):
        spread.write_sheets(tmp_path / "parameters_res.spice", "tt", {"high_po": 1.105, "generic": 1.0, "head": 1.0}, options)


def test_code_levels_follow_the_parts_own_middle():
    assert bench.code_level(0.77, 15.5) == pytest.approx(0.77)
    assert bench.code_level(0.77, 31) == pytest.approx(0.77 * (1 + 15.5 * 0.0025))
    assert bench.code_level(0.77, 0) == pytest.approx(0.77 * (1 - 15.5 * 0.0025))
