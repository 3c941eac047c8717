#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import concurrent.futures
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from column_readout.crossings import BENCHES, document  # noqa: E402
from column_readout.records import corners_of, cpu_minutes, differences, drawn_cells, finish_record, made_by, signoff_sim  # noqa: E402
from column_readout.verdicts import read_rows  # noqa: E402

# Start the longest benches first, so that the workers finish together
LONGEST_FIRST = ("psrr", "stability", "settle", "trim", "loopgain", "cds", "colside")


def say(line):
    """Print a line of progress in one write, so that the threads' lines do not run together."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def command_line():
    """The command that made the record, as the make target where make ran the script with its defaults."""
    if os.environ.get("MAKELEVEL") and len(sys.argv) == 1:
        return "make crossings"
    return " ".join(["scripts/crossings.py", *sys.argv[1:]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs, one a bench and crossing")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--benches", default=",".join(BENCHES), help="some benches, with commas between them")
    parser.add_argument("--jobs", type=int, default=3, help="runs at the same time, each on one core")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the runs already in --out")
    args = parser.parse_args()

    # Check the configuration against sign-off
    benches = args.benches.split(",")
    if unknown := sorted(set(benches) - set(BENCHES)):
        print(f"crossings: no such bench {', '.join(unknown)}; the benches are {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    if found := differences(ROOT / args.config, ROOT / "signoff/column.toml", benches):
        print(f"crossings: {args.config} no longer matches signoff/column.toml: " + "; ".join(found), file=sys.stderr)
        return 2
    own_rows = read_rows([ROOT / "signoff/column.toml"])
    rows = read_rows([ROOT / "signoff/column.limits.toml"]) + own_rows
    corners = corners_of(ROOT / args.config)

    # Run each bench at each crossing
    def run(job):
        bench, corner = job
        say(f"crossings: {bench} at {corner}")
        result = signoff_sim(args.config, [bench], corner, ROOT / args.out / bench / corner, simulate=not args.from_logs)[0]
        say(f"crossings: {bench} at {corner}: " + (f"failed, {result.error}" if result.error else "done"))
        return job, result

    jobs = [(bench, corner["name"]) for bench in LONGEST_FIRST if bench in benches for corner in corners]
    made = made_by(ROOT / args.out) if args.from_logs else made_by(ROOT / args.out, command_line())
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(pool.map(run, jobs))

    # Write the record
    if not args.from_logs:
        made = finish_record(ROOT / args.out)
    minutes = cpu_minutes(ROOT / args.out / bench / corner for bench, corner in jobs)
    configured = [bench["name"] for bench in tomllib.loads((ROOT / args.config).read_text()).get("bench", [])]
    text = document(runs, rows, corners, args.config, minutes, drawn_cells(ROOT / args.config), made,
                    [bench for bench in configured if bench not in benches], [row.name for row in own_rows], args.from_logs)
    (ROOT / args.table).write_text(text)
    failed = [key for key, result in runs.items() if result.error]
    print(f"crossings: wrote {args.table}: {len(runs)} runs, {len(failed)} failed"
          + (f", {minutes:.1f} CPU minutes" if minutes is not None else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
