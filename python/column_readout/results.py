"""Figures printed by ngspice"""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class ResultError(ValueError):
    pass


def figures(text, names):
    """Return {name: value} for each wanted name, from the last 'name = value' line that ngspice printed.

    A name that is absent, printed without a finite number, or reported as a failed measure raises ResultError.
    """
    found, failed = {}, set()
    for line in text.splitlines():
        if re.search(r"(?i)\bmeas\w*\b.*\bfailed\b|^\s*error: measure\s+(\S+)", line):
            failed.update(word.lower() for word in re.findall(r"\w+", line) if word.lower() in names)
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name in failed:
            raise ResultError(f"the measure {name} failed")
        if name not in found:
            raise ResultError(f"no line '{name} = value' was printed")
        text_value = found[name].rstrip(",")
        if not re.fullmatch(NUMBER, text_value) or not math.isfinite(float(text_value)):
            raise ResultError(f"{name} = {found[name]} is not a finite number")
        values[name] = float(text_value)
    return values
