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


def swept_open_loop_deck(header, netlist, code, steps=20):
    """Open-loop deck that reaches the high output extreme by a DC sweep of the target from the low one.

    Sweep the target, because each point of a DC sweep starts from the one before. A lone operating point at the
    high extreme, reached in one step or through zero, failed on the schematic at fs, 1.26 V and -20 C, and ngspice's
    transient fallback stopped short of it with the summing nodes 10 mV off vicm.
    """
    deck = open_loop_deck(header, netlist, code)
    low = re.search(r"^vtarget target 0 (\S+)$", deck, re.M)
    high = re.findall(r"^alter vtarget dc=(\S+)$", deck, re.M)
    if not low or len(high) != 1 or ".control\n" not in deck:
        raise TrimError("the open-loop deck no longer sets its target once for each extreme")
    low, high = float(low[1]), float(high[0])
    names = [f"open_{side}_{part}" for side in ("low", "high") for part in ("in", "out", "cm")]
    if any(f"echo {name} = " not in deck for name in names):
        raise TrimError("the open-loop deck no longer prints " + ", ".join(names))
    control = [
        ".control",
        "set num_threads=1",
        f"dc vtarget {low:g} {high:g} {(high - low) / steps:g}",
        "let last = length(v(inp)) - 1",
    ]
    for side, index in (("low", "0"), ("high", "last")):
        control += [
            f"let {side}_in = v(inp)[{index}] - v(inn)[{index}]",
            f"let {side}_out = v(outp)[{index}] - v(outn)[{index}]",
            f"let {side}_cm = (v(inp)[{index}] + v(inn)[{index}])/2",
            *(f"echo open_{side}_{part} = $&{side}_{part}" for part in ("in", "out", "cm")),
        ]
    control += [".endc", ".end"]
    return deck[:deck.index(".control\n")] + "\n".join(control) + "\n"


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
        text = simulate(swept_open_loop_deck(header, netlist, code), folder, "open_loop")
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
