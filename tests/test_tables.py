import pytest

from conftest import CASES
from column_readout.tables import TableError, load, lookup, width_um


def test_interpolates_between_points():
    table = load(CASES / "gmid_short.csv")
    assert lookup(table, 1.0, 15, "id_per_w_ua_um") == pytest.approx(1.25)
    assert lookup(table, 0.3, 9, "gm_gds") == pytest.approx(12.5)


def test_width_scales_with_current():
    table = load(CASES / "gmid_short.csv")
    assert width_um(table, 1.0, 10, 8.0) == pytest.approx(4.0)
    assert width_um(table, 1.0, 10, 16.0) == pytest.approx(8.0)


def test_outside_the_sweep_fails():
    table = load(CASES / "gmid_short.csv")
    with pytest.raises(TableError, match="outside"):
        lookup(table, 1.0, 25, "vgs_v")
    with pytest.raises(TableError, match="no length"):
        lookup(table, 0.5, 10, "vgs_v")


def test_wrong_or_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="columns"):
        load(CASES / "gmid_wrong_columns.csv")
    with pytest.raises(TableError, match="missing"):
        load(tmp_path / "absent.csv")
