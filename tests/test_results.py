import pytest

from conftest import CASES
from column_readout.results import ResultError, figures


def test_reads_wanted_figures():
    values = figures((CASES / "ngspice_trim_ok.log").read_text(), ["out_low", "out_high", "gain"])
    assert values == {"out_low": -0.45, "out_high": 0.35, "gain": 4.012}


def test_keeps_sign_of_each_figure():
    values = figures("a = -1.5e-3\nb = 1.5e-3\n", ["a", "b"])
    assert values["a"] == -values["b"] < 0


def test_last_line_wins():
    assert figures("gain = 2\ngain = 4\n", ["gain"]) == {"gain": 4.0}


def test_missing_figure_fails():
    with pytest.raises(ResultError, match="no line 'vin_error_mv"):
        figures((CASES / "ngspice_trim_failed_measure.log").read_text(), ["out_low", "vin_error_mv"])


def test_failed_measure_fails():
    with pytest.raises(ResultError, match="out_high failed"):
        figures((CASES / "ngspice_trim_failed_measure.log").read_text(), ["out_low", "out_high"])


@pytest.mark.parametrize("name", ["out_low", "out_high"])
def test_garbled_figure_fails(name):
    with pytest.raises(ResultError, match="not a finite number"):
        figures((CASES / "ngspice_trim_garbled.log").read_text(), [name])
