#!/usr/bin/env python3
"""Ripple rejection plot"""

import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import figures, last_param, netlists, run_label, save  # noqa: E402

BAND1_HZ = 1e6
BAND2_HZ = 7e6 / 6
LIMIT_DB = 46


def points(specs, corner, code):
    """Return (frequency, rejection) pairs of every run of one corner, both bands of each."""
    runs = sorted(folder for spec in specs for folder in (Path(spec) / "psrr").glob(f"{corner}*") if folder.is_dir())
    if not runs:
        raise SystemExit(f"no {corner} runs of the psrr bench under {', '.join(specs)}")
    found = []
    for folder in runs:
        shift = last_param(folder, "ripple_shift")
        values = figures(folder)
        for name, band in ((f"psrr_code{code}_db", BAND1_HZ), (f"offnull_code{code}_db", BAND2_HZ)):
            if name not in values:
                raise SystemExit(f"{folder / 'run.log'} has no {name}")
            found.append((band + shift, values[name]))
    return sorted(found), runs[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="spec folders of psrr runs swept with --at ripple_shift=...")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--out", default="doc/ripple.png")
    args = parser.parse_args()
    found, first = points(args.runs, args.corner, args.code)

    # Draw the rejection against frequency, with the comb's null and peak marked
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.plot([frequency / 1e6 for frequency, _ in found], [value for _, value in found], marker="o")
    axes.axhline(LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    for frequency in (BAND1_HZ, BAND2_HZ):
        axes.axvline(frequency / 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("ripple frequency on vdda (MHz)")
    axes.set_ylabel("input-referred rejection (dB)")
    axes.set_title(f"Whole-cycle ripple rejection, code {args.code} ({run_label(args.runs[0])}, psrr bench, "
                   f"{args.corner})\n{netlists(first)}", fontsize=8)
    save(figure, args.out)


if __name__ == "__main__":
    sys.exit(main())
