"""Figures held against the specification's rows"""

import dataclasses
import math
import tomllib
from pathlib import Path


class RowError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    at: tuple = ()
    samples: int = 0
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def limits(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def margin(self, value):
        """How far value lies inside the limits, in the row's unit. It is negative for a miss and -inf for nan.

        A negative value under a lone positive maximum counts by its size, as sign-off judges it, so that a swapped
        sign can't pass (a source's current, an edge taken in the wrong order). Levels in dB are exempt.
        """
        if not math.isfinite(value):
            return -math.inf
        if self.min is None and self.max is not None and self.max > 0 and value < 0 and "db" not in self.unit.lower():
            value = -value
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)

    def holds(self, values):
        return bool(values) and all(self.margin(value) >= 0 for value in values)

    def worst(self, values):
        """The value nearest to missing, or furthest past the limit; the first one of a tie."""
        return self.worst_place([(value, None) for value in values])[0]

    def worst_place(self, places):
        """Return the (value, where) pair nearest to missing from a list of them; the first one of a tie."""
        if not places:
            raise RowError(f"no value to judge against {self.name}")
        return min(places, key=lambda place: self.margin(place[0]))

    def applies_at(self, corner):
        """Tell whether the row judges a plain run at this [[corner]] entry.

        A row of mismatch samples, or one kept to named corners, never does, and one with its own conditions
        does only where the corner has exactly those conditions.
        """
        if self.samples or self.corners:
            return False
        conditions = {"vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}
        return all(name in conditions and math.isclose(float(conditions[name]), float(value), abs_tol=1e-9)
                   for name, value in self.at)


def read_rows(paths):
    """Return the [[spec]] rows of some configuration files, in order."""
    rows = []
    for path in paths:
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "." not in entry.get("figure", "") or "min" not in entry and "max" not in entry:
                raise RowError(f"row {entry.get('name')} of {path} needs a figure BENCH.NAME and a limit")
            at = entry.get("at", {})
            if any(isinstance(value, list) for value in at.values()):
                raise RowError(f"row {entry['name']} of {path} sweeps a condition, which a single point can't judge")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("about", ""), entry.get("stretch", False), tuple(sorted(at.items())),
                            entry.get("samples", 0), tuple(entry.get("corners", ()))))
    return rows


def row_named(rows, name):
    found = [row for row in rows if row.name == name]
    if len(found) != 1:
        raise RowError(f"there are {len(found)} rows named {name}")
    return found[0]
