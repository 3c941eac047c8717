import pytest

from column_readout.search import SearchError
from column_readout.trim import TrimError
from column_readout import trim_hold
from column_readout.trim_hold import held_code, ran_at, swept_open_loop_deck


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


def test_open_loop_deck_sweeps_the_target_from_the_low_extreme_to_the_high_one():
    deck = swept_open_loop_deck("header.spice", "cells.spice", 3)
    control = deck[deck.index(".control"):].splitlines()
    assert "dc vtarget -0.5 0.5 0.05" in control and not any(line.startswith(("op", "alter")) for line in control)
    assert "let low_out = v(outp)[0] - v(outn)[0]" in control
    assert "let high_in = v(inp)[last] - v(inn)[last]" in control
    echoed = [line.split()[1] for line in control if line.startswith("echo")]
    assert echoed == ["open_low_in", "open_low_out", "open_low_cm", "open_high_in", "open_high_out", "open_high_cm"]
    assert "vtarget target 0 -0.5" in deck and "xota inp inn outp outn trim0 trim1 trim2" in deck


def test_open_loop_deck_with_other_extremes_fails(monkeypatch):
    deck = trim_hold.open_loop_deck("header.spice", "cells.spice", 3)
    monkeypatch.setattr(trim_hold, "open_loop_deck", lambda *args: deck.replace("alter vtarget dc=0.5\n", ""))
    with pytest.raises(TrimError, match="no longer sets its target once for each extreme"):
        swept_open_loop_deck("header.spice", "cells.spice", 3)


def test_open_loop_deck_that_prints_other_names_fails(monkeypatch):
    deck = trim_hold.open_loop_deck("header.spice", "cells.spice", 3)
    monkeypatch.setattr(trim_hold, "open_loop_deck", lambda *args: deck.replace("open_high_cm", "open_top_cm"))
    with pytest.raises(TrimError, match="no longer prints open_low_in"):
        swept_open_loop_deck("header.spice", "cells.spice", 3)
