import math

import pytest

from conftest import CASES
from column_readout.verdicts import Row, RowError, read_rows, row_named

ROOT = CASES.parents[1]
GAIN_ERROR = Row("gain_error", "trim.gain_error_pct", min=-0.75, max=0.75, unit="%")
DC_GAIN = Row("dc_gain", "trim.dcgain_db", min=50, unit="dB")
LOOP_GAIN = Row("loop_gain", "loopgain.k_max", max=0.9)


def test_margin_inside_and_outside_both_limits():
    assert GAIN_ERROR.margin(-0.30) == pytest.approx(0.45)
    assert GAIN_ERROR.margin(0.60) == pytest.approx(0.15)
    assert GAIN_ERROR.margin(-0.80) == pytest.approx(-0.05)
    assert GAIN_ERROR.margin(0.80) == pytest.approx(-0.05)


def test_one_sided_limits():
    assert DC_GAIN.margin(52.6) == pytest.approx(2.6)
    assert DC_GAIN.margin(26.3) < 0
    assert LOOP_GAIN.margin(0.75) == pytest.approx(0.15)
    assert LOOP_GAIN.margin(1.5) < 0


def test_negative_value_under_a_lone_maximum_counts_by_its_size():
    assert LOOP_GAIN.margin(-0.95) == pytest.approx(-0.05)
    assert LOOP_GAIN.margin(-0.5) == pytest.approx(0.4)
    assert Row("psrr", "psrr.min_db", max=-46, unit="dB").margin(-50) == pytest.approx(4)


def test_sign_decides_a_lone_minimum():
    assert DC_GAIN.holds([52.6])
    assert not DC_GAIN.holds([-52.6])


def test_every_value_must_hold():
    assert LOOP_GAIN.holds([0.4, 0.75])
    assert not LOOP_GAIN.holds([0.4, 0.91])
    assert not LOOP_GAIN.holds([0.91, 0.4])
    assert not LOOP_GAIN.holds([])


def test_nan_never_holds():
    assert GAIN_ERROR.margin(math.nan) == -math.inf
    assert not GAIN_ERROR.holds([0.1, math.nan])


@pytest.mark.parametrize("values, worst", [([0.3, -0.6], -0.6), ([-0.6, 0.3], -0.6), ([0.7, -0.2], 0.7), ([-0.2, 0.7], 0.7)])
def test_worst_of_two_sided_row_in_both_orders(values, worst):
    assert GAIN_ERROR.worst(values) == worst


@pytest.mark.parametrize("values", [[52.0, 49.0], [49.0, 52.0]])
def test_worst_of_a_minimum_in_both_orders(values):
    assert DC_GAIN.worst(values) == 49.0


@pytest.mark.parametrize("values", [[0.75, 0.9], [0.9, 0.75]])
def test_worst_of_a_maximum_in_both_orders(values):
    assert LOOP_GAIN.worst(values) == 0.9


def test_worst_place_names_where():
    places = [(53.1, "tt"), (51.9, "ff, 1.14 V, 85 C"), (55.0, "ss")]
    assert DC_GAIN.worst_place(places) == (51.9, "ff, 1.14 V, 85 C")
    assert DC_GAIN.worst_place(places[::-1]) == (51.9, "ff, 1.14 V, 85 C")


def test_worst_of_nothing_fails():
    with pytest.raises(RowError, match="no value to judge against dc_gain"):
        DC_GAIN.worst([])


def test_limits_as_words():
    assert (GAIN_ERROR.limits, DC_GAIN.limits, LOOP_GAIN.limits) == ("-0.75 to 0.75 %", "at least 50 dB", "at most 0.9")


def test_rows_of_the_sign_off_configuration():
    rows = read_rows([ROOT / "signoff/column.limits.toml", ROOT / "signoff/column.toml"])
    assert row_named(rows, "dc_gain").min == 50 and row_named(rows, "loop_gain").max == 0.9
    assert row_named(rows, "gain_error_hot_low_supply").figure == "trim.hot_low_supply_gain_error_pct"


def test_row_applies_only_where_its_conditions_hold():
    row = Row("hot", "trim.dcgain_db", min=50, at=(("temp", 85), ("vdd", 1.14)))
    assert row.applies_at({"name": "fast_hot_low_supply", "vdd": 1.14, "temp": 85})
    assert not row.applies_at({"name": "slow_cold", "vdd": 1.14, "temp": -20})
    assert not Row("psrr_mismatch", "psrr.min_db", min=46, samples=16).applies_at({"vdd": 1.2, "temp": 27})
    assert not Row("power", "column.power_uw", max=160, corners=("tt",)).applies_at({"vdd": 1.2, "temp": 27})
    assert DC_GAIN.applies_at({"vdd": 1.2, "temp": 27})


def test_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "trim.gain"\n')
    with pytest.raises(RowError, match="row gain of .* needs a figure BENCH.NAME and a limit"):
        read_rows([path])


def test_missing_row_fails():
    with pytest.raises(RowError, match="there are 0 rows named offset"):
        row_named([DC_GAIN], "offset")
