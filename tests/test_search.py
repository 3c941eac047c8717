import pytest

from column_readout.search import SearchError, column_gain, gain_error_pct, nearest_code


def gains_falling_from(top, step):
    return {code: top - step * code for code in range(8)}


def test_known_code_is_found():
    gains = {code: 3.96 + 0.01 * code for code in range(8)}
    assert nearest_code(gains) == 4


def test_order_of_codes_does_not_matter():
    rising = {code: 3.96 + 0.01 * code for code in range(8)}
    falling = {code: 4.04 - 0.01 * code for code in range(8)}
    assert nearest_code(dict(reversed(list(rising.items())))) == 4
    assert nearest_code(falling) == 4


def test_unequal_distances_both_sides():
    assert nearest_code({**gains_falling_from(4.2, 0.05), 3: 4.02, 4: 3.99}) == 4
    assert nearest_code({**gains_falling_from(4.2, 0.05), 3: 4.01, 4: 3.98}) == 3


def test_every_code_needed():
    gains = gains_falling_from(4.1, 0.01)
    del gains[7]
    with pytest.raises(SearchError, match="code 7"):
        nearest_code(gains)


def test_dead_column_is_refused():
    with pytest.raises(SearchError, match="no working column"):
        nearest_code({**gains_falling_from(4.1, 0.01), 2: -4.0})


def test_gain_error_sign_and_scale():
    assert gain_error_pct(4.04) == pytest.approx(1.0)
    assert gain_error_pct(3.96) == pytest.approx(-1.0)


def test_gain_from_two_swings():
    assert column_gain(-0.4, 0.4, 0.025, 0.225) == pytest.approx(4.0)
    assert column_gain(0.4, -0.4, 0.025, 0.225) == pytest.approx(-4.0)
    with pytest.raises(SearchError):
        column_gain(-0.4, 0.4, 0.1, 0.1)
