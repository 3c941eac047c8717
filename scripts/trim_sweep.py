#!/usr/bin/env python3
"""Trim sweep on transistors"""

import argparse
import concurrent.futures
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from column_readout.records import Run, corners_of, differences, drawn_cells, signoff_sim  # noqa: E402
from column_readout.trim_sweep import SUPPLIES, TEMPERATURES, Point, assess, document  # noqa: E402
from column_readout.verdicts import read_rows  # noqa: E402

EXTREMES = ["vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES), "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES)]


def by_point(runs):
    """Key runs by (vdd, temp); a run of signoff that failed before any point goes under None."""
    return {(run.conditions["vdd"], run.conditions["temp"]) if {"vdd", "temp"} <= set(run.conditions) else None: run
            for run in runs}


def missing(bench, corner, vdd, temp):
    return Run(bench, f"{corner} temp={temp:g} vdd={vdd:g}", error="signoff sim printed no run at this point")


def sweep_corner(config, corner, out, simulate=True):
    """Run the search and the loop gain at the trim point, then both at the four extremes."""
    name = corner["name"]
    print(f"trim_sweep: {name}: search at the trim point", flush=True)
    runs = signoff_sim(config, ["trim", "loopgain"], name, out / name / "trim_point", simulate=simulate)
    search = next(run for run in runs if run.bench == "trim")
    points = [Point(name, corner["vdd"], corner["temp"], gain_run=search, loop_run=next(run for run in runs if run.bench == "loopgain"))]

    # Hold the chosen code at the extremes
    held, code = {}, None
    if not search.error and "code" in search.figures:
        code = int(search.figures["code"][-1])
        print(f"trim_sweep: {name}: code {code} at the extremes", flush=True)
        held = by_point(signoff_sim(config, ["trim_hold"], name, out / name / "extremes", [f"code={code}", *EXTREMES],
                                      simulate=simulate))
    else:
        print(f"trim_sweep: {name}: the search failed, so the extremes are not run", flush=True)

    # Read the loop gain at the extremes
    print(f"trim_sweep: {name}: loop gain at the extremes", flush=True)
    loops = by_point(signoff_sim(config, ["loopgain"], name, out / name / "loopgain", EXTREMES, simulate=simulate))
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            gain_run = None
            if code is not None:
                gain_run = held.get((vdd, temp)) or held.get(None) or missing("trim_hold", name, vdd, temp)
            loop_run = loops.get((vdd, temp)) or loops.get(None) or missing("loopgain", name, vdd, temp)
            points.append(Point(name, vdd, temp, code=code, gain_run=gain_run, loop_run=loop_run))
    print(f"trim_sweep: {name}: done", flush=True)
    return search, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/trim_sweep.toml")
    parser.add_argument("--out", default="build/trim_sweep", help="folder for the runs, one a corner and step")
    parser.add_argument("--table", default="doc/trim_sweep.rst")
    parser.add_argument("--corners", help="some corners, with commas between them, while you work on the script")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at the same time, each on one core")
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

    # Run the corners two at a time
    out = ROOT / args.out
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: sweep_corner(args.config, corner, out, not args.from_logs), corners))
    searches = {search.corner: search for search, _ in results}
    points = [assess(point, rows) for _, corner_points in results for point in corner_points]

    # Write the table
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = None if args.from_logs else (cpu.ru_utime + cpu.ru_stime) / 60
    text = document(points, searches, rows, args.config, cpu_minutes, drawn_cells(ROOT / args.config))
    (ROOT / args.table).write_text(text)
    failures = sum(bool(point.failures) for point in points)
    misses = sum(bool(point.misses) for point in points)
    print(f"trim_sweep: wrote {args.table}: {len(points)} points, {misses} with a miss, {failures} with a failure"
          + (f", {cpu_minutes:.1f} CPU minutes" if cpu_minutes is not None else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
