"""Trim code search"""

TARGET_GAIN = 4.00
CODES = range(8)


class SearchError(ValueError):
    pass


def gain_error_pct(gain, target=TARGET_GAIN):
    return (gain / target - 1.0) * 100.0


def nearest_code(gains, target=TARGET_GAIN):
    """Pick the code whose gain lies nearest the target; a tie goes to the lower code.

    gains maps every trim code 0 to 7 to its measured column gain.
    """
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise SearchError(f"no gain for code {', '.join(map(str, missing))}")
    for code, gain in gains.items():
        if not 0.0 < gain < 2 * target:
            raise SearchError(f"code {code} gives a gain of {gain}, which is no working column")
    return min(CODES, key=lambda code: (abs(gains[code] - target), code))


def column_gain(out_low_signal, out_high_signal, step_low_v, step_high_v):
    """Gain from two known pixel swings: differential output change over swing change."""
    if step_high_v == step_low_v:
        raise SearchError("the two pixel swings are equal")
    return (out_high_signal - out_low_signal) / (step_high_v - step_low_v)
