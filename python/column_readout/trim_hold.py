"""Trimmed code held at a corner"""

import os
import re
import sys

from .results import ResultError
from .search import CODES, SearchError, gain_error_pct
from .trim import TrimError, gains_of, open_loop_deck, open_loop_gain_db, simulate, transient_deck


def held_code(text):
    """Return the trim code given as SIGNOFF_CODE, which signoff sim --at code=N may print as N.0."""
    if not re.fullmatch(r"\s*\d+(\.0*)?\s*", text or ""):
        raise SearchError(f"SIGNOFF_CODE is {text!r}, not a trim code; run this bench with --at code=N")
    code = int(float(text))
    if code not in CODES:
        raise SearchError(f"SIGNOFF_CODE is {code}, outside the codes {CODES.start} to {CODES.stop - 1}")
    return code


def ran_at(text, temp):
    """Check that every analysis of an ngspice log ran at the wanted temperature."""
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not used or any(abs(value - temp) > 0.01 for value in used):
        raise TrimError(f"the deck ran at {sorted(used)} C, not at {temp:g} C")


def main():
    try:
        header, netlist, folder, temp = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "TEMP"))
        code = held_code(os.environ.get("SIGNOFF_CODE"))
    except KeyError as error:
        print(f"Error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    except SearchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    try:
        # Measure the column gain at the held code
        print(f"trim_hold: code {code} at {os.environ.get('SIGNOFF_VDD')} V and {temp} C", flush=True)
        text = simulate(transient_deck(header, netlist, [code]), folder, "hold")
        ran_at(text, float(temp))
        gain = gains_of(text, [code])[code]

        # Measure the open-loop DC gain at the held code
        text = simulate(open_loop_deck(header, netlist, code), folder, "open_loop")
        ran_at(text, float(temp))
        dcgain = open_loop_gain_db(text)
    except (TrimError, ResultError, SearchError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"corner_gain = {gain:.6f}")
    print(f"gain_error_pct = {gain_error_pct(gain):.4f}")
    print(f"dcgain_db = {dcgain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
