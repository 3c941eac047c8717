#!/usr/bin/env python3
"""Trim gain plot"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        gains = read_gains(Path(args.runs) / "trim" / corner / "command.log")
        axes.plot(list(gains), list(gains.values()), marker="o", label=label)
    for level in (4.0 * 0.9925, 4.0, 4.0 * 1.0075):
        axes.axhline(level, color="grey", linestyle="--" if level != 4.0 else "-", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("column gain")
    axes.set_title("Column gain at 27 C and 1.20 V (schematic)", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
