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
EXTRACTED = printed_figures((CASES / "loopgain_extracted_tt.log").read_text())
TWO_SIDES = printed_figures((CASES / "loopgain_two_sides.log").read_text())
ONE_SIDE = printed_figures((CASES / "loopgain_one_side.log").read_text())


def held(error_pct, dcgain_db, code=3):
    text = f"code = {code}\ncorner_gain = {4 * (1 + error_pct / 100):.6f}\ngain_error_pct = {error_pct}\ndcgain_db = {dcgain_db}\n"
    return Run("trim_hold", "tt code=3.0 temp=85.0 vdd=1.14", printed_figures(text))


def point(gain_run, loop_figures=EXTRACTED, code=3):
    return assess(Point("tt", 1.14, 85.0, code=code, gain_run=gain_run, loop_run=Run("loopgain", "tt", loop_figures)), ROWS)


def changed(figures, **values):
    return {**figures, **{name: [value] for name, value in values.items()}}


def test_loop_gain_of_each_code_from_the_extracted_ota():
    gains, k_max = loop_gains(EXTRACTED)
    assert [gains[code][2] for code in range(8)] == pytest.approx([0.40 + 0.05 * code for code in range(8)], abs=1e-4)
    assert gains[4][:2] == (0.599999, 0.599997) and k_max == pytest.approx(0.75, abs=1e-5)


def test_loop_gain_of_each_code_from_both_sides():
    gains, k_max = loop_gains(TWO_SIDES)
    assert gains[7] == (0.95, 0.6, pytest.approx(0.754983)) and k_max == 0.95


def test_log_of_the_one_sided_bench_fails():
    with pytest.raises(RecordError, match="printed k_code0, the one side of its earlier version"):
        loop_gains(ONE_SIDE)


def test_loop_gain_with_one_figure_of_three_missing_fails():
    figures = {name: values for name, values in TWO_SIDES.items() if name != "k_loop_code2"}
    with pytest.raises(RecordError, match="printed no k_loop_code2"):
        loop_gains(figures)


def test_missing_k_max_fails():
    figures = {name: values for name, values in EXTRACTED.items() if name != "k_max"}
    with pytest.raises(RecordError, match="printed no figure k_max"):
        loop_gains(figures)


def test_k_max_that_is_not_the_largest_side_fails():
    with pytest.raises(RecordError, match="printed k_max = 0.375, but its largest side over the codes is 0.749999"):
        loop_gains(changed(EXTRACTED, k_max=0.375))


def test_loop_gain_that_is_not_the_mean_of_its_sides_fails():
    with pytest.raises(RecordError, match="k_loop_code3 = 1.1, which is not the geometric mean of 0.55 and 0.550001"):
        loop_gains(changed(EXTRACTED, k_loop_code3=1.1))


def test_side_with_a_swapped_sign_fails():
    with pytest.raises(RecordError, match="a side at code 5 that is not positive: -0.649999, 0.649999"):
        loop_gains(changed(EXTRACTED, k_a_code5=-0.649999))


def test_garbled_loop_gain_fails():
    figures = printed_figures((CASES / "loopgain_two_sides.log").read_text().replace("k_b_code4 = 0.598", "k_b_code4 = 0.5.98"))
    with pytest.raises(RecordError, match="k_b_code4 without a number"):
        loop_gains(figures)


def test_point_inside_every_limit_is_met():
    found = point(held(-0.358, 51.77))
    assert (found.misses, found.failures) == ([], [])
    assert (found.error_pct, found.dcgain_db, found.k_max) == (pytest.approx(-0.358), pytest.approx(51.77), pytest.approx(0.75, abs=1e-5))


@pytest.mark.parametrize("error_pct", [-0.76, 0.76, -1.5, 1.5])
def test_gain_error_outside_either_limit_is_a_miss(error_pct):
    assert point(held(error_pct, 55.0)).misses == [f"gain error {error_pct:.4g} %, limit -0.75 to 0.75 %"]


def test_half_the_dc_gain_is_a_miss():
    assert point(held(0.1, 26.0)).misses == ["DC gain 26 dB, limit at least 50 dB"]


def test_one_side_above_the_bound_is_a_miss_even_when_the_loop_holds():
    found = point(held(0.1, 55.0), TWO_SIDES)
    assert found.misses == ["gm23/gm3 0.95 at code 7, limit at most 0.9"]
    assert found.largest_loop == pytest.approx(0.754983) and found.k_max == 0.95


def test_other_code_than_the_chosen_one_fails():
    assert point(held(0.1, 55.0, code=4), code=3).failures == ["trim_hold ran code 4, not the chosen code 3"]


def test_failed_runs_stay_as_failures():
    failed = Point("tt", 1.14, 85.0, code=3, gain_run=Run("trim_hold", "tt", error="ngspice: Error: timestep too small"),
                   loop_run=Run("loopgain", "tt", error="ngspice: Error: singular matrix"))
    assert assess(failed, ROWS).failures == ["trim_hold: ngspice: Error: timestep too small", "loopgain: ngspice: Error: singular matrix"]


def test_point_after_a_failed_search_is_a_failure():
    found = assess(Point("tt", 1.14, 85.0, loop_run=Run("loopgain", "tt", EXTRACTED)), ROWS)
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


def test_doubled_loop_gain_misses_on_both_sides_and_in_the_mean():
    figures = changed(EXTRACTED, k_a_code7=1.5, k_b_code7=1.5, k_loop_code7=1.5, k_max=1.5)
    found = point(held(0.1, 55.0), figures)
    assert found.misses == [f"{name} 1.5 at code 7, limit at most 0.9" for name in ("gm23/gm3", "gm24/gm4", "loop gain")]
    assert found.k_max == 1.5


def test_document_names_the_run_and_where_the_netlists_come_from():
    search = Run("trim", "tt", printed_figures("".join(f"trim_gain_code{code} = {3.99 + 0.004 * code}\n" for code in range(8))))
    made = {"command": "make trim-sweep", "commit": "c79c088-dirty", "uncommitted": ["spice/bias.sp"],
            "changed_during_run": ["spice/bias.sp", "spice/ota.sp"]}
    text = document([point(held(0.1, 55.0))], {"tt": search}, ROWS, "sweeps/trim_sweep.toml", 31.4,
                    (["ota", "cmfb"], ["pixel3t", "cds"]), made)
    words = " ".join(text.split())
    assert ("Every figure here comes from one run, ``make trim-sweep``, on commit c79c088 with changes not yet committed "
            "to spice/bias.sp.") in words
    assert "spice/bias.sp and spice/ota.sp changed while the run was under way, so its runs did not all read" in words
    assert "The run took 31 CPU minutes." in words
    assert ("The cells ota and cmfb are simulated from their layouts, drawn by the block scripts under layout/ and "
            "extracted by Magic with capacitance only, and the other cells of the library, pixel3t and cds, from their "
            "schematics") in words
    assert "Every point ran and holds every limit." in words


def test_worst_figure_shared_by_every_point_says_so():
    points = [point(held(-0.20, 53.0)), point(held(0.60, 51.0)), point(held(0.60, 56.0))]
    points[1].corner, points[2].corner = "ff", "ss"
    found = {row.name: (value, where) for row, value, where in worst_figures(points, ROWS)}
    assert found["loop_gain"] == (pytest.approx(0.75, abs=1e-5), "all 3 points alike")
    assert found["gain_error"] == (pytest.approx(0.60), "ff, 1.14 V, 85 C, and 1 more")


def test_document_notes_loop_gains_that_no_point_moves():
    search = Run("trim", "tt", printed_figures("".join(f"trim_gain_code{code} = {3.99 + 0.004 * code}\n" for code in range(8))))
    same = " ".join(document([point(held(0.1, 55.0)), point(held(0.2, 54.0))], {"tt": search}, ROWS, "x.toml", None).split())
    assert "Every point gives the same loop gains to three places, 0.400 at code 0 to 0.750 at code 7." in same
    moved = [point(held(0.1, 55.0)), point(held(0.2, 54.0), TWO_SIDES)]
    assert "Every point gives the same loop gains" not in document(moved, {"tt": search}, ROWS, "x.toml", None)
