import pytest

from column_readout.search import SearchError
from column_readout.trim import TrimError
from column_readout.trim_hold import held_code, ran_at


@pytest.mark.parametrize("text, code", [("3", 3), ("3.0", 3), ("0", 0), ("7.0", 7)])
def test_code_as_signoff_passes_it(text, code):
    assert held_code(text) == code


@pytest.mark.parametrize("text, message", [(None, "not a trim code"), ("", "not a trim code"), ("3.5", "not a trim code"),
                                           ("-1", "not a trim code"), ("8", "outside the codes 0 to 7")])
def test_code_that_is_no_trim_code_fails(text, message):
    with pytest.raises(SearchError, match=message):
        held_code(text)


def test_deck_at_the_wanted_temperature():
    ran_at("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" * 2, 85.0)


@pytest.mark.parametrize("text", ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "no analysis\n",
                                  "Doing analysis at TEMP = 85.000000\nDoing analysis at TEMP = -85.000000\n"])
def test_deck_at_another_temperature_fails(text):
    with pytest.raises(TrimError, match="not at 85 C"):
        ran_at(text, 85.0)
