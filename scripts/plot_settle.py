#!/usr/bin/env python3
"""Settling plot"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import netlists, read_columns, run_folder, run_label, save  # noqa: E402

AMP_EDGE_US = 2.18
FINAL_US = 4.78
SHOWN_US = (-0.05, 1.0)
CODES = (0, 7)


def settle_times(folder):
    """Return the printed settling time of each code, in the order that the bench runs them."""
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    codes = [int(code) for code in re.findall(r"(?m)^settle at trim code (\d)$", text)]
    times = [float(value) for value in re.findall(r"(?m)^t_settle_max_ns = (\S+)$", text)]
    if not codes or len(codes) != len(times):
        raise SystemExit(f"{folder / 'run.log'} does not hold a settling time for every code")
    return dict(zip(codes, times))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a settle run with --at curves=1")
    parser.add_argument("--run", default="tt_curves_1.0", help="the run's folder under settle/")
    parser.add_argument("--out", default="doc/settle.png")
    args = parser.parse_args()
    folder = run_folder(args.runs, "settle", args.run)
    times = settle_times(folder)

    # Draw the output difference and its distance from the final value
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True)
    for code in CODES:
        time, (difference, _) = read_columns(folder / f"settle_code{code}.dat", 2)
        final = difference[min(range(len(time)), key=lambda index: abs(time[index] - FINAL_US * 1e-6))]
        shown = [index for index, value in enumerate(time)
                 if SHOWN_US[0] <= value * 1e6 - AMP_EDGE_US <= SHOWN_US[1]]
        after = [(time[index] * 1e6 - AMP_EDGE_US) * 1e3 for index in shown]
        label = f"code {code}, {times[code]:.0f} ns to 1 mV"
        upper.plot(after, [difference[index] for index in shown], label=label)
        lower.semilogy(after, [max(abs(difference[index] - final) * 1e3, 1e-3) for index in shown], label=label)
    lower.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("outp - outn (V)")
    lower.set_ylabel("|error| from final (mV)")
    lower.set_xlabel("time after amp rises (ns)")
    lower.set_ylim(1e-3, 2e3)
    upper.legend(fontsize=8)
    upper.set_title(f"Settling into 1 pF a side ({run_label(args.runs)}, settle bench, {args.run.split('_')[0]})\n"
                    f"{netlists(folder)}", fontsize=9)
    save(figure, args.out)


if __name__ == "__main__":
    sys.exit(main())
