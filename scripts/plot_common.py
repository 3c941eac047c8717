"""Run folders of the datasheet plots"""

import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MAX_PNG_BYTES = 100_000
DRAWN = {"ota": "OTA", "cmfb": "CMFB"}


def run_folder(spec, bench, name):
    """Return the folder of one run of a bench, such as spec/stability/tt_curves_1.0, or stop."""
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise SystemExit(f"missing {folder}: run the {bench} bench first")
    return folder


def run_label(spec):
    """Name the run that a spec folder comes from: a whole signoff run leaves its report.json beside it."""
    report = Path(spec).resolve().parent / "report.json"
    if report.is_file():
        return f"signoff run {json.loads(report.read_text())['name']}"
    return "signoff sim"


def netlists(folder):
    """Say which cells of a run came from an extracted layout, from the header lines of its cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"missing {cells}: not a signoff run folder")
    text = cells.read_text()
    defined = set(re.findall(r"(?mi)^\.subckt (\w+)", text))
    extracted = []
    schematic = []
    for name, how in re.findall(r"(?m)^\* (\w+)(, extracted by \w+)?$", text):
        if name in defined:
            (extracted if how else schematic).append(name)
    if not extracted and not schematic:
        raise SystemExit(f"{cells} names no cells")
    if not extracted:
        return "every block schematic"
    names = " and ".join(DRAWN.get(name, name) for name in extracted)
    return f"{names} extracted" + (", other blocks schematic" if schematic else "")


def figures(folder, log="run.log"):
    """Return every 'name = number' line of a run's log as a dict."""
    path = folder / log
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def last_param(folder, name):
    """Return the value that ngspice takes for a .param of the run's deck: the last definition wins."""
    path = folder / "run.sp"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    values = re.findall(rf"(?m)^\.param {name}=(\S+)$", path.read_text())
    if not values:
        raise SystemExit(f"{path} has no .param {name}")
    return float(values[-1])


def read_columns(path, columns):
    """Read a wrdata file of real vectors: scale and value pairs, one pair a vector."""
    if not path.is_file():
        raise SystemExit(f"missing {path}: run the bench with --at curves=1")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * columns for row in rows):
        raise SystemExit(f"{path} does not hold {columns} vectors")
    scale = [float(row[0]) for row in rows]
    return scale, [[float(row[2 * index + 1]) for row in rows] for index in range(columns)]


def save(figure, out):
    """Write a PNG and stop if it is too large to commit."""
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    size = Path(out).stat().st_size
    if size > MAX_PNG_BYTES:
        raise SystemExit(f"{out} is {size} bytes, more than {MAX_PNG_BYTES}")
    print(f"wrote {out}, {size} bytes")
