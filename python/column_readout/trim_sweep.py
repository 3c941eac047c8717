"""Trim sweep over the process corners"""

import dataclasses
import math
import textwrap

from .records import RecordError, Run, last_value
from .rst_tables import fallback_lines, netlist_sentence, number, run_sentence, simple_table
from .search import CODES
from .verdicts import row_named

SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-20.0, 85.0)
ROW_NAMES = ("gain_error", "dc_gain", "loop_gain")
WIDTH = 115
SOURCE = "the loopgain bench"


def paragraph(text):
    return textwrap.wrap(text, WIDTH) + [""]


def fixed(value, places):
    return f"{value:.{places}f}" if value is not None else "failed"


def loop_gains(figures):
    """Return ({code: (side_a, side_b, loop)}, k_max) from the figures of the loopgain bench.

    The bench prints, for each code, k_a_codeN and k_b_codeN, which are gm23/gm3 and gm24/gm4, and k_loop_codeN,
    their geometric mean, and then k_max, the largest side over the codes. Each loop gain must be the mean of its
    sides, and k_max their largest, or the log is not read.
    """
    if "k_code0" in figures and "k_a_code0" not in figures:
        raise RecordError(f"{SOURCE} printed k_code0, the one side of its earlier version; run it again")
    gains = {}
    for code in CODES:
        names = [f"k_a_code{code}", f"k_b_code{code}", f"k_loop_code{code}"]
        if missing := [name for name in names if name not in figures]:
            raise RecordError(f"{SOURCE} printed no {', '.join(missing)}")
        side_a, side_b, loop = (last_value(figures, name, SOURCE) for name in names)
        if side_a <= 0 or side_b <= 0:
            raise RecordError(f"{SOURCE} printed a side at code {code} that is not positive: {side_a:g}, {side_b:g}")
        if not math.isclose(loop, math.sqrt(side_a * side_b), rel_tol=1e-4):
            raise RecordError(f"{SOURCE} printed k_loop_code{code} = {loop:g}, which is not the geometric mean of "
                              f"{side_a:g} and {side_b:g}")
        gains[code] = (side_a, side_b, loop)
    k_max = last_value(figures, "k_max", SOURCE)
    largest = max(max(side_a, side_b) for side_a, side_b, _ in gains.values())
    if not math.isclose(k_max, largest, rel_tol=1e-4):
        raise RecordError(f"{SOURCE} printed k_max = {k_max:g}, but its largest side over the codes is {largest:g}")
    return gains, k_max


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
    k_max: float = None
    misses: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def where(self):
        return f"{self.corner}, {self.vdd:.2f} V, {self.temp:g} C"

    @property
    def largest_loop(self):
        """The largest geometric mean over the codes."""
        return max(loop for _, _, loop in self.loops.values())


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
            point.loops, point.k_max = loop_gains(point.loop_run.figures)
        except RecordError as error:
            point.failures.append(str(error))

    # Hold each figure to its row
    for row, value, label in ((gain_error, point.error_pct, "gain error"), (dc_gain, point.dcgain_db, "DC gain")):
        if value is not None and row.margin(value) < 0:
            point.misses.append(f"{label} {number(value, 4)} {row.unit}, limit {row.limits}")
    for code, gains in (point.loops or {}).items():
        for name, value in zip(("gm23/gm3", "gm24/gm4", "loop gain"), gains):
            if loop_gain.margin(value) < 0:
                point.misses.append(f"{name} {number(value, 4)} at code {code}, limit {loop_gain.limits}")
    return point


def worst_figures(points, rows, digits=4):
    """Return [(row, value, where)] for the gain error, the DC gain and k_max over every point.

    Where other points show the same value to the digits printed, where says how many.
    """
    found = []
    pick = {
        "gain_error": lambda point: point.error_pct,
        "dc_gain": lambda point: point.dcgain_db,
        "loop_gain": lambda point: point.k_max,
    }
    for name in ROW_NAMES:
        row = row_named(rows, name)
        places = [(pick[name](point), point.where) for point in points if pick[name](point) is not None]
        if not places:
            found.append((row, None, "no point gave this figure"))
            continue
        value, where = row.worst_place(places)
        ties = sum(number(other, digits) == number(value, digits) for other, _ in places)
        if ties == len(places) > 1:
            where = f"all {ties} points alike"
        elif ties > 1:
            where += f", and {ties - 1} more"
        found.append((row, value, where))
    return found


def same_loop_gains(points):
    """The loop gains shown at three places when every point gave the same ones, else None."""
    shown = {tuple(fixed(loop, 3) for _, _, loop in point.loops.values()) for point in points if point.loops}
    return next(iter(shown)) if len(shown) == 1 and all(point.loops for point in points) else None


def document(points, searches, rows, config, cpu_minutes, netlists=((), ()), made=None, from_logs=False):
    """Return the text of doc/trim_sweep.rst."""
    gain_error, dc_gain, loop_gain = (row_named(rows, name) for name in ROW_NAMES)
    corners = list(dict.fromkeys(point.corner for point in points))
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
            f"{dc_gain.limits}, or a loop gain at any code, either side or their mean, is not {loop_gain.limits}. "
            f"These are the limits of the specification's rows {', '.join(ROW_NAMES[:-1])} and {ROW_NAMES[-1]}. A "
            "point fails when one of its runs gave no figures; it stays in the tables, marked failed, with its cause "
            "under Misses and failures."),
        *paragraph(run_sentence(made, cpu_minutes, "make trim-sweep", from_logs)),
        "Worst figures",
        "-------------",
        "",
        *simple_table(["figure", "row", "limit", "worst", "where"],
                      [[label, row.name, row.limits, number(value, 4) if value is not None else "none", where]
                       for (row, value, where), label in zip(worst_figures(points, rows),
                                                             ["gain error after trim (%)", "DC gain at the chosen code (dB)",
                                                              "loop gain k_max, largest side over the codes"])]),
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
        *paragraph("The first row of each corner is the trim point itself. The column k_max is the largest side of "
                   "the boost loop over all eight codes."),
    ]
    point_rows = []
    for point in points:
        result = "failed" if point.failures else "missed" if point.misses else "met"
        point_rows.append([
            point.corner, str(point.code) if point.code is not None else "none", f"{point.vdd:.2f}", f"{point.temp:g}",
            fixed(point.gain, 4), fixed(point.error_pct, 3), fixed(point.dcgain_db, 2), fixed(point.k_max, 3), result,
        ])
    lines += simple_table(["corner", "code", "vdda (V)", "temp (C)", "gain", "gain error (%)", "DC gain (dB)", "k_max",
                           "result"], point_rows)

    # Loop gain at every code
    lines += [
        "",
        "Loop gain at every code",
        "-----------------------",
        "",
        *paragraph("Each cell is the loop gain of the boost pair at one code, the geometric mean of gm23/gm3 and "
                   "gm24/gm4. The last column is k_max, the largest single side over the codes."),
    ]
    if same := same_loop_gains(points):
        lines += paragraph(
            f"Every point gives the same loop gains to three places, {same[0]} at code 0 to {same[-1]} at code 7. "
            "The bench holds the boost fingers and the mirror fingers at the same bias, so without mismatch the ratio "
            "is their finger count, and process, supply and temperature do not move it. This record runs no "
            "mismatch samples.")
    loop_rows = []
    for point in points:
        if not point.loops:
            loop_rows.append([point.corner, f"{point.vdd:.2f}", f"{point.temp:g}", *["failed"] * len(CODES), "failed"])
            continue
        cells = [fixed(loop, 3) for _, _, loop in point.loops.values()]
        loop_rows.append([point.corner, f"{point.vdd:.2f}", f"{point.temp:g}", *cells, fixed(point.k_max, 3)])
    lines += simple_table(["corner", "vdda (V)", "temp (C)", *(f"code {code}" for code in CODES), "k_max"], loop_rows)

    # Misses and failures
    lines += ["", "Misses and failures", "-------------------", ""]
    listed = [f"- {point.where}, code {point.code if point.code is not None else 'none'}: failed, {failure}"
              for point in points for failure in point.failures]
    listed += [f"- {point.where}, code {point.code}: missed, {miss}" for point in points for miss in point.misses]
    lines += listed or ["Every point ran and holds every limit."]

    # Operating points from the fallback
    lines += ["", "Operating points", "----------------", ""]
    lines += fallback_lines([(f"{point.where}, {run.bench}", run) for point in points
                             for run in (point.gain_run, point.loop_run)])
    return "\n".join(lines) + "\n"
