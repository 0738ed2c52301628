import math
import re
from pathlib import Path

import pytest

from eistrim import lever
from eistrim.lever import (LeverError, Sweep, bisect, bracket, core_subcircuit, curvature, evaluate, fell_after_rise,
                           forced_on, generator, interpolate, line_fit, release_point, short_nl_length,
                           subcircuit_text, variant, window_floor, zero_crossings, zero_slope_code)

ROOT = Path(__file__).parent.parent
TEMPERATURES = list(range(-40, 126, 5))


# ---- the straight line and what it leaves ----
def test_line_fit_returns_the_line_through_exact_points():
    assert line_fit([-40, 0, 60, 125], [1.1 - 2e-5 * t for t in (-40, 0, 60, 125)]) == pytest.approx((1.1, -2e-5))


def test_a_straight_line_leaves_no_curvature():
    ppm, slope = curvature(TEMPERATURES, [1.2 + 3e-5 * t for t in TEMPERATURES], 1.2)
    assert ppm == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(3e-5)


def test_curvature_of_a_parabola_is_its_box_about_the_fitted_line():
    # V = c T^2 on -40 .. 125 C: the line takes the odd part about the middle 42.5 C, so the residual is
    # c ((T - 42.5)^2 - its mean), largest at the ends (82.5 C away) and least 2.5 C from the middle
    c = -5e-7
    volts = [1.1 + c * t * t for t in TEMPERATURES]
    ppm, slope = curvature(TEMPERATURES, volts, 1.1)
    assert ppm == pytest.approx(abs(c) * (82.5 ** 2 - 2.5 ** 2) / (1.1 * 165) * 1e6, rel=1e-9)
    assert ppm == pytest.approx(18.733, abs=1e-3)
    assert slope == pytest.approx(2 * c * 42.5, rel=1e-9)


def test_curvature_needs_a_reference_and_two_points():
    with pytest.raises(LeverError):
        curvature([0, 10], [1.0, 1.1], 0)
    with pytest.raises(LeverError):
        line_fit([0], [1.0])


def test_interpolation_is_linear_and_refuses_to_extrapolate():
    assert interpolate([0, 16, 31], [1.0, 1.1, 1.4], 8) == pytest.approx(1.05)
    assert interpolate([0, 16, 31], [1.0, 1.1, 1.4], 31) == pytest.approx(1.4)
    with pytest.raises(LeverError):
        interpolate([0, 16, 31], [1.0, 1.1, 1.4], 32)


# ---- crossings ----
def test_zero_crossings_are_linear_between_points_with_their_direction():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    ys = [-1.0, 1.0, 3.0, -1.0, -2.0]
    assert zero_crossings(xs, ys) == [(pytest.approx(0.5), True), (pytest.approx(2.75), False)]


def test_a_point_on_zero_is_one_crossing_and_a_touch_is_none():
    assert zero_crossings([0, 1, 2], [-1.0, 0.0, 1.0]) == [(1, True)]
    assert zero_crossings([0, 1, 2], [1.0, 0.0, 1.0]) == []


def test_zero_slope_code_between_codes():
    code, inside = zero_slope_code([0, 16, 31], [-2e-5, 1e-5, 4e-5])
    assert inside
    assert code == pytest.approx(32 / 3)
    code, inside = zero_slope_code([0, 16, 31], [-4e-5, -1e-5, 2e-5])
    assert inside and code == pytest.approx(16 + 15 / 3)


def test_zero_slope_code_beyond_the_trim_extends_the_nearer_end():
    code, inside = zero_slope_code([0, 16, 31], [1e-5, 2e-5, 3.5e-5])
    assert not inside
    assert code == pytest.approx(-16)
    code, inside = zero_slope_code([0, 16, 31], [-4e-5, -3e-5, -1e-5])
    assert not inside
    assert code == pytest.approx(31 + 15 * 0.5)


def test_bisect_finds_a_root_to_its_tolerance_and_refuses_no_change_of_sign():
    x, low, high = bisect(lambda x: x ** 3 - 2, 0.0, 2.0, 1e-6)
    assert x == pytest.approx(2 ** (1 / 3), abs=1e-7)
    assert low <= x <= high and high - low <= 1e-6
    with pytest.raises(LeverError):
        bisect(lambda x: x * x + 1, -1.0, 1.0, 1e-6)


def test_bisect_moves_a_cut_off_a_point_that_cannot_be_measured():
    seen = []

    def function(x):
        seen.append(x)
        if x == 0.5:
            raise ArithmeticError("no operating point")
        return x - 0.55

    x, _, _ = bisect(function, 0.0, 1.0, 1e-4, skip=(ArithmeticError,))
    assert x == pytest.approx(0.55, abs=1e-5)
    assert 0.3 in seen
    with pytest.raises(LeverError):
        bisect(lambda x: 1 / 0 if 0 < x < 1 else x - 0.5, 0.0, 1.0, 1e-4, skip=(ZeroDivisionError,))


def test_bracket_moves_towards_the_zero():
    low, high = bracket(lambda x: 1.1 - x, 1.0, 3e-3, 20)
    assert low <= 1.1 <= high and high - low == pytest.approx(6e-3)
    with pytest.raises(LeverError):
        bracket(lambda x: 1.1 - x, 1.0, 1e-3, 3)


# ---- the cliff and the release ----
# INA - TB against VTOP with vi forced on, shaped like the core's at -40 C: negative below the cliff
# near 0.85 V, a few mV in the window, falling through zero at the working point
VTOPS = [0.80 + 0.01 * index for index in range(32)]


def window(vtop, cliff=0.85, working=1.116):
    return 0.03 * (vtop - cliff) * (working - vtop) / 0.07


def test_window_floor_is_the_crossing_under_the_window():
    differences = [window(v) for v in VTOPS]
    cliff, index = window_floor(VTOPS, differences, 1.116)
    assert VTOPS[index - 1] < 0.85 < VTOPS[index]
    # linear between the two points either side: the parabola's chord crosses within a few uV
    assert cliff == pytest.approx(0.85, abs=2e-4)


def test_window_floor_walks_down_from_the_working_point_only():
    # a second positive region under the cliff does not count; the scan above the working point is ignored
    differences = [window(v) if v > 0.83 else 0.01 for v in VTOPS]
    cliff, _ = window_floor(VTOPS, differences, 1.116)
    assert cliff == pytest.approx(0.85, abs=2e-4)
    cliff, _ = window_floor(VTOPS[:30], differences[:30], 1.116)
    assert cliff == pytest.approx(0.85, abs=2e-4)


def test_window_floor_without_a_window_or_without_a_floor():
    assert window_floor(VTOPS, [-1e-3] * len(VTOPS), 1.116) == (1.116, None)
    assert window_floor(VTOPS, [1e-3] * len(VTOPS), 1.116) == (None, 0)
    with pytest.raises(LeverError):
        window_floor(VTOPS, [1e-3] * len(VTOPS), 0.7)


def test_release_point_is_where_the_enable_rises_through_its_level():
    enable = [0.0 if v < 0.9975 else 1.8 for v in VTOPS]
    release, index = release_point(VTOPS, enable, 1.116, 0.9)
    assert VTOPS[index - 1] < release < VTOPS[index]
    assert release == pytest.approx(0.995)
    with pytest.raises(LeverError):
        release_point(VTOPS, [0.0] * len(VTOPS), 1.116, 0.9)
    assert release_point(VTOPS, [1.8] * len(VTOPS), 1.116, 0.9) == (None, 0)


def test_fell_after_rise_wants_a_positive_point_above_the_lowest():
    assert fell_after_rise([-1.0, 2.0, 3.0])
    assert not fell_after_rise([1.0, 2.0])
    assert not fell_after_rise([-1.0, -2.0])
    assert fell_after_rise([0.5, 1.8], level=0.9)


# ---- the figures of one variant ----
def test_evaluate_reads_the_curvature_slope_and_zero_slope_code():
    # VTOP(T, code) = V(code) + s(code) (T - 27) + c (T - 42.5)^2 with s zero at code 10 and V(10) = 1.115 V
    c = -1e-8

    def vtop(code, t):
        return 1.115 * (1 + 0.0025 * (code - 10)) + 2e-6 * (code - 10) * (t - 27) + c * (t - 42.5) ** 2

    sweep = Sweep(TEMPERATURES, {code: [vtop(code, t) for t in TEMPERATURES] for code in (0, 16, 31)},
                  {code: vtop(code, 27) for code in (0, 16, 31)})
    figures = evaluate(variant(36, 26), sweep)
    assert figures.zero_code == pytest.approx(10, abs=1e-9)
    assert figures.inside
    assert figures.vt == pytest.approx(vtop(10, 27), abs=1e-12)
    expected, slope = curvature(TEMPERATURES, sweep.vtop[16], sweep.vtop27[16])
    assert figures.curvature_ppm == pytest.approx(expected)
    assert figures.slope_uv == pytest.approx(2e-6 * 6 * 1e6, abs=1e-6)
    # at the zero-slope code only the parabola is left: its box, which the straight line can't remove
    assert figures.trimmed_box_ppm == pytest.approx(abs(c) * (82.5 ** 2 - 2.5 ** 2) / (vtop(10, 27) * 165) * 1e6, rel=1e-6)


# ---- the core's variants ----
def schematic_devices():
    """{name: (model, W, L, nets)} of xschem/ptat_core.sch: each device's labels follow it."""
    devices, current = {}, None
    for line in (ROOT / "xschem" / "ptat_core.sch").read_text().splitlines():
        symbol = re.match(r"C \{sky130_fd_pr/(\w+)\.sym\} .*\{name=(\w+)(.*)\}", line)
        label = re.match(r"C \{devices/lab_pin\.sym\} .*lab=(\w+)\}", line)
        if symbol:
            model, name, rest = symbol.groups()
            width = re.search(r"\bW=([\d.]+)", rest)
            length = re.search(r"\bL=([\d.]+)", rest)
            current = devices[name] = [model, width and float(width[1]), length and float(length[1]), []]
        elif label and current is not None:
            current[3].append(label[1])
        elif not line.startswith("C {devices/lab_pin"):
            current = None
    return devices


def test_the_committed_variant_is_the_schematic():
    _, lines = core_subcircuit(generator(), "ptat_core")
    drawn = schematic_devices()
    written = {}
    for line in lines[1:-1]:
        words = line.split()
        name = words[0][1:]
        if "pnp" in line:
            written[name] = ("pnp_05v5", words[3])
        else:
            size = dict(word.split("=") for word in words if "=" in word)
            model = words[3 if "generic" in line else 4].replace("sky130_fd_pr__", "")
            written[name] = (model, float(size["W"]), float(size["L"]), {words[1], words[2]})
    assert set(written) == set(drawn)
    for name, (model, *rest) in written.items():
        if model == "pnp_05v5":
            assert drawn[name][0] == "pnp_05v5" and drawn[name][3][0] == rest[0], name
        else:
            width, length, nets = rest
            assert drawn[name][0] == model, name
            assert (drawn[name][1], drawn[name][2]) == (width, length), name
            assert set(drawn[name][3][:2]) == nets, name


def test_a_variant_sets_only_the_lever_and_says_it_is_generated():
    module = generator()
    each = variant(28, 20)
    assert not each.built and variant(module.NL_LENGTH, module.R3_UNITS).built
    assert "generated by eistrim/lever.py" in each.text
    r_nl = [line for line in each.text.splitlines() if line.startswith("XRNL")]
    r3 = [line for line in each.text.splitlines() if re.match(r"XR3\d", line)]
    assert len(r_nl) == module.NL_UNITS and all("L=28.000" in line for line in r_nl)
    assert len(r3) == 20
    # the generator's own module is untouched by a variant
    assert generator().NL_LENGTH == module.NL_LENGTH
    assert each.values["r_nl"] == pytest.approx(module.NL_UNITS * module.high_po(module.HP_WIDTH, 28))


def test_the_short_lever_is_a_third_under():
    module = generator()
    ratio = module.high_po(module.HP_WIDTH, short_nl_length()) / module.high_po(module.HP_WIDTH, module.NL_LENGTH)
    assert ratio == pytest.approx(2 / 3, abs=2e-4)


# ---- vi forced on ----
VI = """\
.subckt vi VDD VSS VTOP NB X3 E3 A VH
XMEN T EN TS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
+ ps='2' m=1
XMPOFF G EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=1
XMIP EN Y VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XMIN EN Y VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
Cw8 EN VSS 8f m=1
.ends
.subckt other A B
R1 A B 1k
.ends
"""


def test_subcircuit_text_joins_continuations_and_stops_at_its_end():
    lines = subcircuit_text(VI, "vi")
    assert lines[0].startswith(".subckt vi ")
    assert lines[1].endswith("nf=1 ps='2' m=1")
    assert lines[-1] == ".ends" and len(lines) == 7
    with pytest.raises(LeverError):
        subcircuit_text(VI, "missing")


def test_forced_on_moves_the_enable_gates_and_leaves_the_inverter_driving_en():
    text, moved = forced_on(subcircuit_text(VI, "vi"))
    assert moved == ["XMEN", "XMPOFF"]
    body = [line for line in text.splitlines() if not line.startswith("*")]
    assert body[0].startswith(".subckt vi_forced_on ")
    assert body[1].split()[:3] == ["XMEN", "T", "VDD"]
    assert body[2].split()[:3] == ["XMPOFF", "G", "VDD"]
    assert body[3].split()[:3] == ["XMIP", "EN", "Y"]
    assert "what-if" in text and "not the product" in text
    with pytest.raises(LeverError):
        forced_on(subcircuit_text(VI, "other"))


# ---- the record ----
def test_the_record_reads_every_run_and_orders_the_corners(tmp_path):
    from eistrim.lever import run_folders, sample_lines
    names = ["fast", "tt", "slow", "tt_sample_2", "tt_sample_1"]
    for index, name in enumerate(names):
        folder = tmp_path / "spec" / "lever_cliff" / name
        folder.mkdir(parents=True)
        margins = {"release_margin_mv": 100 + index, "working_margin_mv": 120 - index, "release_margin_m40_mv": 150,
                   "release_margin_125_mv": 100 + index, "working_margin_m40_mv": 120 - index, "code": 16}
        (folder / "figures.csv").write_text("name,value\n" + "".join(f"{k},{v}\n" for k, v in margins.items()))
    (tmp_path / "spec" / "lever_cliff" / "empty").mkdir()
    runs = run_folders(tmp_path, "lever_cliff")
    assert list(runs) == ["tt", "slow", "fast", "tt_sample_1", "tt_sample_2"]
    lines, count, codes = sample_lines({name: runs[name] for name in runs if "_sample_" in name})
    assert count == 2 and codes == [16]
    # least release margin: tt_sample_2 is index 3 (103 mV), tt_sample_1 index 4 (104 mV)
    assert lines[2].startswith("| release - cliff, least of -40 and 125 C | 103.0 mV | tt_sample_2 | 103.5 mV |")
    with pytest.raises(LeverError):
        run_folders(tmp_path, "lever_sweep")
