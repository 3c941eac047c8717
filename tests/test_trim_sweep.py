import pytest

from conftest import CASES
from column_readout.records import RecordError, Run, printed_figures
from column_readout.trim_sweep import Point, assess, document, loop_gains, worst_figures
from column_readout.verdicts import Row

ROWS = [
    Row("gain_error", "trim.gain_error_pct", min=-0.75, max=0.75, unit="%"),
    Row("dc_gain", "trim.dcgain_db", min=50, unit="dB"),
    Row("loop_gain", "loopgain.k_max", max=0.9),
]
ONE_SIDE = printed_figures((CASES / "loopgain_one_side.log").read_text())
TWO_SIDES = printed_figures((CASES / "loopgain_two_sides.log").read_text())


def held(error_pct, dcgain_db, code=3):
    text = f"code = {code}\ncorner_gain = {4 * (1 + error_pct / 100):.6f}\ngain_error_pct = {error_pct}\ndcgain_db = {dcgain_db}\n"
    return Run("trim_hold", "tt code=3.0 temp=85.0 vdd=1.14", printed_figures(text))


def point(gain_run, loop_figures=ONE_SIDE, code=3):
    return assess(Point("tt", 1.14, 85.0, code=code, gain_run=gain_run, loop_run=Run("loopgain", "tt", loop_figures)), ROWS)


def test_loop_gain_of_each_code_from_one_side():
    gains = loop_gains(ONE_SIDE)
    assert [gains[code][0][0] for code in range(8)] == pytest.approx([0.40 + 0.05 * code for code in range(8)], abs=1e-5)
    assert all(loop is None for _, loop in gains.values())


def test_loop_gain_of_each_code_from_both_sides():
    sides, loop = loop_gains(TWO_SIDES)[7]
    assert sides == [0.95, 0.6] and loop == pytest.approx(0.754983)


def test_loop_gain_with_a_code_missing_fails():
    figures = {name: values for name, values in ONE_SIDE.items() if name != "k_code5"}
    with pytest.raises(RecordError, match="no loop gain for code 5"):
        loop_gains(figures)


def test_loop_gain_with_one_figure_of_three_missing_fails():
    figures = {name: values for name, values in TWO_SIDES.items() if name != "k_loop_code2"}
    with pytest.raises(RecordError, match="printed k_a_code2, k_b_code2 but not k_loop_code2"):
        loop_gains(figures)


def test_garbled_loop_gain_fails():
    figures = printed_figures((CASES / "loopgain_two_sides.log").read_text().replace("k_b_code4 = 0.598", "k_b_code4 = 0.5.98"))
    with pytest.raises(RecordError, match="k_b_code4 without a number"):
        loop_gains(figures)


def test_point_inside_every_limit_is_met():
    found = point(held(-0.358, 51.77))
    assert (found.misses, found.failures) == ([], [])
    assert (found.error_pct, found.dcgain_db, found.largest_loop) == (pytest.approx(-0.358), pytest.approx(51.77), pytest.approx(0.75, abs=1e-5))


@pytest.mark.parametrize("error_pct", [-0.76, 0.76, -1.5, 1.5])
def test_gain_error_outside_either_limit_is_a_miss(error_pct):
    assert point(held(error_pct, 55.0)).misses == [f"gain error {error_pct:.4g} %, limit -0.75 to 0.75 %"]


def test_half_the_dc_gain_is_a_miss():
    assert point(held(0.1, 26.0)).misses == ["DC gain 26 dB, limit at least 50 dB"]


def test_one_side_above_the_bound_is_a_miss_even_when_the_loop_holds():
    found = point(held(0.1, 55.0), TWO_SIDES)
    assert found.misses == ["gm23/gm3 0.95 at code 7, limit at most 0.9"]
    assert found.largest_loop == pytest.approx(0.754983) and found.largest_side == 0.95


def test_other_code_than_the_chosen_one_fails():
    assert point(held(0.1, 55.0, code=4), code=3).failures == ["trim_hold ran code 4, not the chosen code 3"]


def test_failed_runs_stay_as_failures():
    failed = Point("tt", 1.14, 85.0, code=3, gain_run=Run("trim_hold", "tt", error="ngspice: Error: timestep too small"),
                   loop_run=Run("loopgain", "tt", error="ngspice: Error: singular matrix"))
    assert assess(failed, ROWS).failures == ["trim_hold: ngspice: Error: timestep too small", "loopgain: ngspice: Error: singular matrix"]


def test_point_after_a_failed_search_is_a_failure():
    found = assess(Point("tt", 1.14, 85.0, loop_run=Run("loopgain", "tt", ONE_SIDE)), ROWS)
    assert found.failures == ["not run, because the search at the trim point failed"]


def test_garbled_gain_error_fails():
    run = Run("trim_hold", "tt", printed_figures("code = 3\ncorner_gain = 4.0\ngain_error_pct = -0.3.5\ndcgain_db = 52\n"))
    assert point(run).failures == ["trim_hold at tt printed gain_error_pct without a number, or its measure failed"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_both_orders(order):
    points = [point(held(-0.20, 53.0)), point(held(0.60, 51.0)), point(held(-0.40, 56.0), TWO_SIDES)]
    points[1].corner, points[2].corner = "ff", "ss"
    found = {row.name: (value, where) for row, value, where in worst_figures(points[::order], ROWS)}
    assert found["gain_error"] == (pytest.approx(0.60), "ff, 1.14 V, 85 C")
    assert found["dc_gain"] == (pytest.approx(51.0), "ff, 1.14 V, 85 C")
    assert found["loop_gain"] == (0.95, "ss, 1.14 V, 85 C")


def test_document_lists_failures_and_misses():
    search = Run("trim", "tt", printed_figures("".join(f"trim_gain_code{code} = {3.99 + 0.004 * code}\n" for code in range(8))))
    points = [point(held(0.80, 55.0)), point(Run("trim_hold", "tt", error="ngspice: timestep too small"))]
    text = document(points, {"tt": search}, ROWS, "sweeps/trim_sweep.toml", 12.0)
    assert text.startswith(".. Generated by scripts/trim_sweep.py from sweeps/trim_sweep.toml; do not edit.\n")
    assert "- tt, 1.14 V, 85 C, code 3: failed, trim_hold: ngspice: timestep too small" in text
    assert "- tt, 1.14 V, 85 C, code 3: missed, gain error 0.8 %, limit -0.75 to 0.75 %" in text
    assert text.count("failed") >= 4
