import math

import pytest

from conftest import CASES
from column_readout.results import ResultError
from column_readout.search import nearest_code
from column_readout.trim import TrimError, gains_of, open_loop_deck, open_loop_gain_db, transient_deck


def test_gain_of_each_code():
    gains = gains_of((CASES / "trim_search.log").read_text(), range(8))
    for code, gain in gains.items():
        assert gain == pytest.approx(4.0 + 0.01 * code, abs=1e-6)
    assert nearest_code(gains) == 0


def test_missing_code_fails():
    text = "\n".join(line for line in (CASES / "trim_search.log").read_text().splitlines() if not line.startswith("c5_outp_1"))
    with pytest.raises(ResultError, match="c5_outp_1"):
        gains_of(text, range(8))


def test_open_loop_gain():
    assert open_loop_gain_db((CASES / "open_loop_ok.log").read_text()) == pytest.approx(20 * math.log10(500))


def test_open_loop_gain_with_swapped_extremes_fails():
    text = (CASES / "open_loop_ok.log").read_text().replace("open_low_in = -1.0e-3", "open_low_in = 3.0e-3")
    with pytest.raises(TrimError, match="not positive"):
        open_loop_gain_db(text)


def test_summing_nodes_off_the_reset_common_mode_fail():
    with pytest.raises(TrimError, match="from the reset common mode at the high extreme"):
        open_loop_gain_db((CASES / "open_loop_off_reset_cm.log").read_text())


def test_search_deck_runs_every_code_at_the_trim_point():
    deck = transient_deck("header.spice", "cells.spice", range(8), 27.0, 1.2, 3.3)
    assert ".temp 27.0" in deck and ".param vdd=1.2" in deck
    assert all(f"alterparam code={code}" in deck for code in range(8))


def test_open_loop_deck_sweeps_the_target_from_the_low_extreme_to_the_high_one():
    deck = open_loop_deck("header.spice", "cells.spice", 3)
    control = deck[deck.index(".control"):].splitlines()
    assert "dc vtarget -0.5 0.5 0.05" in control and not any(line.startswith(("op", "alter")) for line in control)
    assert "let low_out = v(outp)[0] - v(outn)[0]" in control
    assert "let high_in = v(inp)[last] - v(inn)[last]" in control
    echoed = [line.split()[1] for line in control if line.startswith("echo")]
    assert echoed == ["open_low_in", "open_low_out", "open_low_cm", "open_high_in", "open_high_out", "open_high_cm"]
    assert "vtarget target 0 -0.5" in deck and "xota inp inn outp outn trim0 trim1 trim2" in deck
    assert "vtrim0 trim0 0 1.2" in deck and "vtrim1 trim1 0 1.2" in deck and "vtrim2 trim2 0 0" in deck
