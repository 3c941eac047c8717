"""Trim sweep over the process corners"""

import dataclasses
import textwrap

from .records import RecordError, Run, last_value
from .rst_tables import netlist_sentence, number, simple_table
from .search import CODES
from .verdicts import row_named

SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-20.0, 85.0)
ROW_NAMES = ("gain_error", "dc_gain", "loop_gain")
WIDTH = 115


def paragraph(text):
    return textwrap.wrap(text, WIDTH) + [""]


def fixed(value, places):
    return f"{value:.{places}f}" if value is not None else "failed"


def loop_gains(figures):
    """Return {code: (sides, loop)} from the figures of the loopgain bench.

    The bench prints k_a_codeN and k_b_codeN, gm23/gm3 and gm24/gm4, and k_loop_codeN, their geometric mean. A bench
    that prints one side as k_codeN gives that side and no loop figure.
    """
    gains = {}
    for code in CODES:
        names = [f"k_a_code{code}", f"k_b_code{code}", f"k_loop_code{code}"]
        present = [name for name in names if name in figures]
        if present and len(present) < len(names):
            missing = sorted(set(names) - set(present))
            raise RecordError(f"the loopgain bench printed {', '.join(present)} but not {', '.join(missing)}")
        if present:
            side_a, side_b, loop = (last_value(figures, name, "the loopgain bench") for name in names)
            gains[code] = ([side_a, side_b], loop)
        elif f"k_code{code}" in figures:
            gains[code] = ([last_value(figures, f"k_code{code}", "the loopgain bench")], None)
        else:
            raise RecordError(f"the loopgain bench printed no loop gain for code {code}")
    return gains


@dataclasses.dataclass
class Point:
    """The chosen code of one process corner at one supply and temperature, with what was found there."""

    corner: str
    vdd: float
    temp: float
    code: int = None
    gain_run: Run = None
    loop_run: Run = None
    gain: float = None
    error_pct: float = None
    dcgain_db: float = None
    loops: dict = None
    misses: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def where(self):
        return f"{self.corner}, {self.vdd:.2f} V, {self.temp:g} C"

    @property
    def largest_loop(self):
        """The largest loop gain over the codes: the geometric mean where printed, else the one side."""
        return max(loop if loop is not None else max(sides) for sides, loop in self.loops.values())

    @property
    def largest_side(self):
        return max(max(sides) for sides, _ in self.loops.values())


def assess(point, rows):
    """Read the point's runs into its figures, and list its failures and its misses of the rows."""
    gain_error, dc_gain, loop_gain = (row_named(rows, name) for name in ROW_NAMES)

    # Read the column gain and the DC gain
    if point.gain_run is None:
        point.failures.append("not run, because the search at the trim point failed")
    elif point.gain_run.error:
        point.failures.append(f"{point.gain_run.bench}: {point.gain_run.error}")
    else:
        try:
            code = int(point.gain_run.value("code"))
            if point.code is not None and code != point.code:
                raise RecordError(f"{point.gain_run.bench} ran code {code}, not the chosen code {point.code}")
            point.code = code
            point.gain = point.gain_run.value("corner_gain")
            point.error_pct = point.gain_run.value("gain_error_pct")
            point.dcgain_db = point.gain_run.value("dcgain_db")
        except RecordError as error:
            point.failures.append(str(error))

    # Read the loop gain at every code
    if point.loop_run is None or point.loop_run.error:
        point.failures.append(f"loopgain: {point.loop_run.error if point.loop_run else 'not run'}")
    else:
        try:
            point.loops = loop_gains(point.loop_run.figures)
        except RecordError as error:
            point.failures.append(str(error))

    # Hold each figure to its row
    for row, value, label in ((gain_error, point.error_pct, "gain error"), (dc_gain, point.dcgain_db, "DC gain")):
        if value is not None and row.margin(value) < 0:
            point.misses.append(f"{label} {number(value, 4)} {row.unit}, limit {row.limits}")
    for code, (sides, loop) in (point.loops or {}).items():
        for name, value in [*zip(("gm23/gm3", "gm24/gm4"), sides), ("loop", loop)]:
            if value is not None and loop_gain.margin(value) < 0:
                point.misses.append(f"{name} {number(value, 4)} at code {code}, limit {loop_gain.limits}")
    return point


def worst_figures(points, rows):
    """Return [(row, value, where)] for the gain error, the DC gain and the largest loop gain over every point."""
    found = []
    pick = {
        "gain_error": lambda point: point.error_pct,
        "dc_gain": lambda point: point.dcgain_db,
        "loop_gain": lambda point: max(point.largest_side, point.largest_loop) if point.loops else None,
    }
    for name in ROW_NAMES:
        row = row_named(rows, name)
        places = [(pick[name](point), point.where) for point in points if pick[name](point) is not None]
        found.append((row, *row.worst_place(places)) if places else (row, None, "no point gave this figure"))
    return found


def document(points, searches, rows, config, cpu_minutes, netlists=((), ())):
    """Return the text of doc/trim_sweep.rst."""
    gain_error, dc_gain, loop_gain = (row_named(rows, name) for name in ROW_NAMES)
    corners = list(dict.fromkeys(point.corner for point in points))
    two_sided = any(point.loops and point.loops[0][1] is not None for point in points)
    lines = [
        f".. Generated by scripts/trim_sweep.py from {config}; do not edit.",
        "",
        "Trim sweep",
        "==========",
        "",
        *paragraph(
            "This record runs the production trim on transistors. At each process corner of the kit, with typical "
            "passives and vddpix at 3.3 V, the trim bench runs its search at 27 C and 1.20 V and picks the code whose "
            "column gain lies nearest 4.00. That code is then held at the four extremes of the supply and temperature "
            "ranges (vdda at 1.14 V and 1.26 V, each at -20 C and 85 C, with vddpix still at 3.3 V), where the column "
            "gain and the open-loop DC gain are measured again. The loop gain of the boost pair is read at every code "
            "at each of these points, because the search can choose any code. " + netlist_sentence(*netlists)),
        *paragraph(
            f"A point misses when its gain error from 4.00 lies outside {gain_error.limits}, its DC gain is not "
            f"{dc_gain.limits}, or a loop gain at any code is not {loop_gain.limits}. These are the specification's "
            "limits."),
        *paragraph("You can run the sweep again with ``make trim-sweep``."
                   + (f" The run recorded here took {cpu_minutes:.0f} CPU minutes." if cpu_minutes is not None else "")),
        "Worst figures",
        "-------------",
        "",
        *simple_table(["figure", "limit", "worst", "where"],
                      [[label, row.limits, number(value, 4) if value is not None else "none", where]
                       for (row, value, where), label in zip(worst_figures(points, rows),
                                                             ["gain error after trim (%)", "DC gain at the chosen code (dB)",
                                                              "loop gain, largest side or mean over codes"])]),
        "",
        "Codes chosen at the trim point",
        "------------------------------",
        "",
        *paragraph("The table gives the column gain at each code at 27 C and 1.20 V, as the search measured it."),
    ]

    # Search at each corner
    search_rows = []
    for corner in corners:
        run = searches.get(corner)
        if run is None or run.error:
            search_rows.append([corner, *["failed"] * len(CODES), "none"])
            continue
        gains = [fixed(run.figures[f"trim_gain_code{code}"][-1], 4) if f"trim_gain_code{code}" in run.figures else "none"
                 for code in CODES]
        chosen = next((str(point.code) for point in points if point.corner == corner and point.code is not None), "none")
        search_rows.append([corner, *gains, chosen])
    lines += simple_table(["corner", *(f"code {code}" for code in CODES), "chosen"], search_rows)

    # Chosen code at every point
    lines += [
        "",
        "Chosen code at the supply and temperature extremes",
        "--------------------------------------------------",
        "",
        *paragraph("The first row of each corner is the trim point itself."),
    ]
    point_rows = []
    for point in points:
        result = "failed" if point.failures else "missed" if point.misses else "met"
        point_rows.append([
            point.corner, str(point.code) if point.code is not None else "none", f"{point.vdd:.2f}", f"{point.temp:g}",
            fixed(point.gain, 4), fixed(point.error_pct, 3), fixed(point.dcgain_db, 2),
            fixed(point.largest_loop if point.loops else None, 3),
            result,
        ])
    lines += simple_table(["corner", "code", "vdda (V)", "temp (C)", "gain", "gain error (%)", "DC gain (dB)",
                           "loop gain, largest", "result"], point_rows)

    # Loop gain at every code
    measure = "the geometric mean of gm23/gm3 and gm24/gm4" if two_sided else "gm23/gm3, one side, as the loopgain bench printed it"
    lines += [
        "",
        "Loop gain at every code",
        "-----------------------",
        "",
        *paragraph(f"Each cell is {measure}. The last column is the largest single side over the codes."),
    ]
    loop_rows = []
    for point in points:
        if not point.loops:
            loop_rows.append([point.corner, f"{point.vdd:.2f}", f"{point.temp:g}", *["failed"] * len(CODES), "failed"])
            continue
        cells = [fixed(loop if loop is not None else sides[0], 3) for sides, loop in point.loops.values()]
        loop_rows.append([point.corner, f"{point.vdd:.2f}", f"{point.temp:g}", *cells, fixed(point.largest_side, 3)])
    lines += simple_table(["corner", "vdda (V)", "temp (C)", *(f"code {code}" for code in CODES), "largest side"], loop_rows)

    # Misses and failures
    lines += ["", "Misses and failures", "-------------------", ""]
    listed = [f"- {point.where}, code {point.code if point.code is not None else 'none'}: failed, {failure}"
              for point in points for failure in point.failures]
    listed += [f"- {point.where}, code {point.code}: missed, {miss}" for point in points for miss in point.misses]
    lines += listed or [f"Every one of the {len(points)} points ran and holds every limit."]
    return "\n".join(lines) + "\n"
