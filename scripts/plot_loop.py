#!/usr/bin/env python3
"""Loop gain plot"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_common import netlists, read_columns, run_folder, run_label, save  # noqa: E402

CODES = (0, 7)


def margins(folder):
    """Return the printed phase margin and crossover of each amplify-phase differential loop at +0.5 V."""
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    found = {
        int(code): (float(margin), float(crossover))
        for code, margin, crossover in re.findall(
            r"(?m)^pm_dm_amplify_code(\d)_at0\.5 = (\S+) fu (\S+) MHz", text)
    }
    missing = [code for code in CODES if code not in found]
    if missing:
        raise SystemExit(f"{folder / 'run.log'} holds no differential phase margin at codes {missing}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a stability run with --at curves=1")
    parser.add_argument("--run", default="tt_curves_1.0", help="the run's folder under stability/")
    parser.add_argument("--out", default="doc/loop_gain.png")
    args = parser.parse_args()
    folder = run_folder(args.runs, "stability", args.run)
    found = margins(folder)

    # Draw magnitude and phase of the differential loop at both ends of the trim range
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True)
    for code in CODES:
        frequency, (magnitude, phase) = read_columns(folder / f"loop_dm_code{code}.dat", 2)
        margin, crossover = found[code]
        label = f"code {code}, {margin:.1f} deg at {crossover:.1f} MHz"
        upper.semilogx(frequency, [20 * math.log10(value) for value in magnitude], label=label)
        lower.semilogx(frequency, phase, label=label)
    upper.axhline(0, color="grey", linewidth=0.8)
    lower.axhline(-180, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.set_title(f"Differential loop, amplify phase, outputs at +0.5 V\n"
                    f"{run_label(args.runs)}, stability bench, {args.run.split('_')[0]}\n{netlists(folder)}",
                    fontsize=8)
    save(figure, args.out)


if __name__ == "__main__":
    sys.exit(main())
