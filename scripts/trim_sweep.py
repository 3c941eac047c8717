#!/usr/bin/env python3
"""Trim sweep on transistors"""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from column_readout.records import Run, corners_of, cpu_minutes, differences, drawn_cells, finish_record, made_by, signoff_sim  # noqa: E402
from column_readout.trim_sweep import SUPPLIES, TEMPERATURES, Point, assess, document  # noqa: E402
from column_readout.verdicts import read_rows  # noqa: E402

STEPS = ("trim_point", "extremes", "loopgain")
EXTREMES = ["vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES), "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES)]


def say(line):
    """Print a line of progress in one write, so that the threads' lines do not run together."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def by_point(runs):
    """Key runs by (vdd, temp); a run of signoff that failed before any point goes under None."""
    return {(run.conditions["vdd"], run.conditions["temp"]) if {"vdd", "temp"} <= set(run.conditions) else None: run
            for run in runs}


def missing(bench, corner, vdd, temp):
    return Run(bench, f"{corner} temp={temp:g} vdd={vdd:g}", error="signoff sim printed no run at this point")


def sweep_corner(config, corner, out, simulate=True):
    """Run the search and the loop gain at the trim point, then both at the four extremes."""
    name = corner["name"]
    say(f"trim_sweep: {name}: search at the trim point")
    runs = signoff_sim(config, ["trim", "loopgain"], name, out / name / "trim_point", simulate=simulate)
    search = next(run for run in runs if run.bench == "trim")
    points = [Point(name, corner["vdd"], corner["temp"], gain_run=search, loop_run=next(run for run in runs if run.bench == "loopgain"))]

    # Hold the chosen code at the extremes
    held, code = {}, None
    if not search.error and math.isfinite(search.figures.get("code", [math.nan])[-1]):
        code = int(search.figures["code"][-1])
        say(f"trim_sweep: {name}: code {code} at the extremes")
        held = by_point(signoff_sim(config, ["trim_hold"], name, out / name / "extremes", [f"code={code}", *EXTREMES],
                                      simulate=simulate))
    else:
        say(f"trim_sweep: {name}: the search failed, so the extremes are not run")

    # Read the loop gain at the extremes
    say(f"trim_sweep: {name}: loop gain at the extremes")
    loops = by_point(signoff_sim(config, ["loopgain"], name, out / name / "loopgain", EXTREMES, simulate=simulate))
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            gain_run = None
            if code is not None:
                gain_run = held.get((vdd, temp)) or held.get(None) or missing("trim_hold", name, vdd, temp)
            loop_run = loops.get((vdd, temp)) or loops.get(None) or missing("loopgain", name, vdd, temp)
            points.append(Point(name, vdd, temp, code=code, gain_run=gain_run, loop_run=loop_run))
    say(f"trim_sweep: {name}: done")
    return search, points


def command_line():
    """The command that made the record, as the make target where make ran the script with its defaults."""
    if os.environ.get("MAKELEVEL") and len(sys.argv) == 1:
        return "make trim-sweep"
    return " ".join(["scripts/trim_sweep.py", *sys.argv[1:]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/trim_sweep.toml")
    parser.add_argument("--out", default="build/trim_sweep", help="folder for the runs, one a corner and step")
    parser.add_argument("--table", default="doc/trim_sweep.rst")
    parser.add_argument("--corners", help="some corners, with commas between them, while you work on the script")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at the same time, each on one core")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the runs already in --out")
    args = parser.parse_args()

    # Check the configuration against sign-off
    if found := differences(ROOT / args.config, ROOT / "signoff/column.toml", ["trim", "loopgain"]):
        print(f"trim_sweep: {args.config} no longer matches signoff/column.toml: " + "; ".join(found), file=sys.stderr)
        return 2
    rows = read_rows([ROOT / "signoff/column.limits.toml"])
    corners = corners_of(ROOT / args.config)
    if args.corners:
        corners = [corner for corner in corners if corner["name"] in args.corners.split(",")]

    # Run the corners, one core each
    out = ROOT / args.out
    made = made_by(out) if args.from_logs else made_by(out, command_line())
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: sweep_corner(args.config, corner, out, not args.from_logs), corners))
    if not args.from_logs:
        made = finish_record(out)
    searches = {search.corner: search for search, _ in results}
    points = [assess(point, rows) for _, corner_points in results for point in corner_points]

    # Write the record
    minutes = cpu_minutes(out / corner["name"] / step for corner in corners for step in STEPS)
    text = document(points, searches, rows, args.config, minutes, drawn_cells(ROOT / args.config), made, args.from_logs)
    (ROOT / args.table).write_text(text)
    failures = sum(bool(point.failures) for point in points)
    misses = sum(bool(point.misses) for point in points)
    print(f"trim_sweep: wrote {args.table}: {len(points)} points, {misses} with a miss, {failures} with a failure"
          + (f", {minutes:.1f} CPU minutes" if minutes is not None else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
