#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import concurrent.futures
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from column_readout.crossings import BENCHES, document  # noqa: E402
from column_readout.records import corners_of, differences, drawn_cells, signoff_sim  # noqa: E402
from column_readout.verdicts import read_rows  # noqa: E402

# Start the longest benches first, so that two workers finish together
LONGEST_FIRST = ("psrr", "stability", "settle", "trim", "loopgain", "cds", "colside")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs, one a bench and crossing")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--benches", default=",".join(BENCHES), help="some benches, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="runs at the same time, each on one core")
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
    rows = read_rows([ROOT / "signoff/column.limits.toml", ROOT / "signoff/column.toml"])
    corners = corners_of(ROOT / args.config)

    # Run each bench at each crossing
    def run(job):
        bench, corner = job
        print(f"crossings: {bench} at {corner}", flush=True)
        result = signoff_sim(args.config, [bench], corner, ROOT / args.out / bench / corner, simulate=not args.from_logs)[0]
        print(f"crossings: {bench} at {corner}: " + (f"failed, {result.error}" if result.error else "done"), flush=True)
        return job, result

    jobs = [(bench, corner["name"]) for bench in LONGEST_FIRST if bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(pool.map(run, jobs))

    # Write the table
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = None if args.from_logs else (cpu.ru_utime + cpu.ru_stime) / 60
    text = document(runs, rows, corners, args.config, cpu_minutes, drawn_cells(ROOT / args.config))
    (ROOT / args.table).write_text(text)
    failed = [key for key, result in runs.items() if result.error]
    print(f"crossings: wrote {args.table}: {len(runs)} runs, {len(failed)} failed"
          + (f", {cpu_minutes:.1f} CPU minutes" if cpu_minutes is not None else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
