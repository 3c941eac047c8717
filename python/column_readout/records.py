"""Recorded runs of signoff sim"""

import dataclasses
import math
import re
import subprocess
import tomllib
from pathlib import Path

from .results import NUMBER

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"(?i)\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
SUMMARY_FIGURE = re.compile(r"\w+=\S+")
CHECKED_KEYS = ("library", "cell", "spice")


class RecordError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    """One bench at one point. A run that gave no figures says why in error."""

    bench: str
    point: str
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    log: str = ""

    @property
    def corner(self):
        return self.point.split()[0]

    @property
    def conditions(self):
        """{name: value} of the conditions that --at changed, such as {'temp': 85.0, 'vdd': 1.14}."""
        return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", self.point)}

    def value(self, name):
        """The last value printed under name, as the trim bench's single figures are read."""
        return last_value(self.figures, name, f"{self.bench} at {self.point}")


def last_value(figures, name, source):
    """The last value of a figure, which must be printed and be a finite number."""
    if name not in figures:
        raise RecordError(f"{source} printed no figure {name}")
    if not math.isfinite(figures[name][-1]):
        raise RecordError(f"{source} printed {name} without a number, or its measure failed")
    return figures[name][-1]


def printed_figures(text):
    """Return {name in lower case: [values]} of every line 'name = number' in a log.

    A value that is no number, and a failed measure, are kept as nan so that a judgement on them fails.
    """
    found = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            found.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        match = FIGURE.match(line)
        if match:
            number = re.fullmatch(rf"({NUMBER}),?", match[2])
            found.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return found


def read_summary(stdout, benches):
    """Return [(bench, point, summary)] from the lines 'BENCH POINT: SUMMARY' that signoff sim prints."""
    lines = []
    for line in stdout.splitlines():
        head, colon, summary = line.partition(": ")
        words = head.split()
        if colon and len(words) >= 2 and words[0] in benches and not line.startswith("row "):
            lines.append((words[0], " ".join(words[1:]), summary.strip()))
    return lines


def succeeded(summary):
    """Tell a summary of figures from one that gives the reason for a failed run."""
    parts = re.sub(r" and \d+ more$", "", summary).split(", ")
    return bool(summary) and all(SUMMARY_FIGURE.fullmatch(part) for part in parts)


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def outcome(bench, point, summary, spec_folder):
    """Turn one summary line of signoff sim into a Run, reading every figure from the run's own log."""
    if not succeeded(summary):
        return Run(bench, point, error=summary or "signoff printed nothing for this run")
    folder = spec_folder / bench / folder_name(point)
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        return Run(bench, point, error=f"no log in {folder}")
    figures = printed_figures(logs[0].read_text(errors="replace"))

    # Check that the log holds every figure that signoff read
    named = {part.split("=")[0] for part in SUMMARY_FIGURE.findall(re.sub(r" and \d+ more$", "", summary))}
    if missing := sorted(named - set(figures)):
        return Run(bench, point, error=f"{logs[0]} lacks {', '.join(missing)}, which signoff read", log=str(logs[0]))
    return Run(bench, point, figures, log=str(logs[0]))


def signoff_sim(config, benches, corner, out, at=(), root=ROOT, simulate=True):
    """Run signoff sim on one corner with one core, and return a Run for each bench and point.

    at holds the --at arguments, such as ["vdd=1.14,1.26", "temp=-20,85"]. When signoff fails before any bench
    runs, every bench gets one failed Run that carries signoff's last line. With simulate false, the runs are read
    again from an earlier call's folder.
    """
    command = ["signoff", "sim", str(config), *benches, "-j", "1", "--corner", corner, "--out", str(out)]
    command += [word for condition in at for word in ("--at", condition)]
    record = Path(out) / "signoff.log"
    if simulate:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        text = done.stdout + done.stderr
        Path(out).mkdir(parents=True, exist_ok=True)
        record.write_text(" ".join(command) + "\n" + text)
    elif record.is_file():
        text = record.read_text().partition("\n")[2]
    else:
        return [Run(bench, corner, error=f"no earlier run in {out}") for bench in benches]
    lines = read_summary(text, benches)
    if not lines:
        last = next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
        return [Run(bench, corner, error=f"signoff sim: {last.strip()}") for bench in benches]
    return [outcome(bench, point, summary, Path(out) / "spec") for bench, point, summary in lines]


def differences(config, reference, benches):
    """Return what a configuration outside signoff/ sets differently from the sign-off configuration.

    It must simulate the same cells, from the same layouts, with the same options, and run each of the named benches
    the same way.
    """
    mine, theirs = (tomllib.loads(Path(path).read_text()) for path in (config, reference))
    found = [f"[{key}] differs from {reference}" for key in CHECKED_KEYS if mine.get(key) != theirs.get(key)]
    entries = [{bench["name"]: bench for bench in table.get("bench", [])} for table in (mine, theirs)]
    for name in benches:
        if name not in entries[1]:
            found.append(f"bench {name} is not in {reference}")
        elif entries[0].get(name) != entries[1][name]:
            found.append(f"bench {name} differs from the one in {reference}")
    return found


def corners_of(config):
    """Return the [[corner]] entries of a configuration, in order."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise RecordError(f"{config} has no [[corner]]")
    return corners


def drawn_cells(config):
    """Return the cells that a configuration simulates from their layouts, and the ones left as schematics."""
    table = tomllib.loads(Path(config).read_text())
    cells = table.get("library", {}).get("cells", [])
    drawn = [entry["name"] for entry in table.get("cell", []) if entry.get("layout")]
    if table.get("library", {}).get("layout"):
        drawn = list(cells)
    return [cell for cell in cells if cell in drawn], [cell for cell in cells if cell not in drawn]
