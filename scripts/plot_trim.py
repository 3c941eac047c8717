#!/usr/bin/env python3
"""Trim gain plot"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import netlists, run_folder, run_label, save  # noqa: E402

CORNERS = {"tt": "tt", "slow": "ss, wcs passives", "fast": "ff, bcs passives"}


def read_gains(log):
    """Return the column gain at each trim code from one run of the trim bench."""
    if not log.is_file():
        raise SystemExit(f"missing {log}: run the trim bench first")
    gains = {int(code): float(value) for code, value in re.findall(r"(?m)^trim_gain_code(\d) = (\S+)$", log.read_text())}
    if sorted(gains) != list(range(8)):
        raise SystemExit(f"{log} does not hold a gain for every code")
    return gains


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff run, such as build/signoff/column/spec")
    parser.add_argument("--out", default="doc/trim_gain.png")
    args = parser.parse_args()

    # Draw one curve a process corner
    figure, axes = plt.subplots(figsize=(5, 3.4))
    kinds = set()
    for corner, label in CORNERS.items():
        folder = run_folder(args.runs, "trim", corner)
        gains = read_gains(folder / "command.log")
        kinds.add(netlists(folder))
        axes.plot(list(gains), list(gains.values()), marker="o", label=label)
    if len(kinds) != 1:
        raise SystemExit(f"the corners ran on different netlists: {sorted(kinds)}")
    for level in (4.0 * 0.9925, 4.0, 4.0 * 1.0075):
        axes.axhline(level, color="grey", linestyle="--" if level != 4.0 else "-", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("column gain")
    axes.set_title(f"Column gain at 27 C and 1.20 V ({run_label(args.runs)}, trim bench)\n{kinds.pop()}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, args.out)


if __name__ == "__main__":
    sys.exit(main())
