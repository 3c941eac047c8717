"""Recorded runs of signoff sim"""

import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from .results import NUMBER

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"(?i)\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
SUMMARY_FIGURE = re.compile(r"\w+=\S+")
CHECKED_KEYS = ("library", "cell", "spice")
CPU_FILE = "cpu_seconds"
CIRCUIT_FOLDERS = ("spice", "benches", "layout", "python/column_readout", "sweeps")
CIRCUIT_FILES = ("spice/*.sp", "benches/*.sp", "layout/*.py", "build/layout/*.gds", "sweeps/*.toml",
                 *(f"python/column_readout/{name}.py" for name in ("trim", "trim_hold", "search", "results")))
ANALYSIS = "Doing analysis at TEMP"
FALLBACK = "Note: Transient op started"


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
    analyses: int = 0
    fallbacks: int = 0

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
    return Run(bench, point, figures, log=str(logs[0]), **operating_points(folder))


def operating_points(folder):
    """Count the analyses in a run's ngspice logs, and those whose operating point came from the transient fallback."""
    texts = [path.read_text(errors="replace") for path in sorted(Path(folder).glob("*.log"))]
    return {"analyses": sum(text.count(ANALYSIS) for text in texts),
            "fallbacks": sum(text.count(FALLBACK) for text in texts)}


def signoff_sim(config, benches, corner, out, at=(), root=ROOT, simulate=True):
    """Run signoff sim on one corner with one core, and return a Run for each bench and point.

    at holds the --at arguments, such as ["vdd=1.14,1.26", "temp=-20,85"]. When signoff fails before any bench
    runs, every bench gets one failed Run that carries signoff's last line. With simulate false, the runs are read
    again from an earlier call's folder. The CPU time of signoff and every process it waited for goes to the file
    cpu_seconds in out.
    """
    command = ["signoff", "sim", str(config), *benches, "-j", "1", "--corner", corner, "--out", str(out)]
    command += [word for condition in at for word in ("--at", condition)]
    record = Path(out) / "signoff.log"
    if simulate:
        text, seconds = run_timed(command, root)
        Path(out).mkdir(parents=True, exist_ok=True)
        record.write_text(" ".join(command) + "\n" + text)
        (Path(out) / CPU_FILE).write_text(f"{seconds:.2f}\n")
    elif record.is_file():
        text = record.read_text().partition("\n")[2]
    else:
        return [Run(bench, corner, error=f"no earlier run in {out}") for bench in benches]
    lines = read_summary(text, benches)
    if not lines:
        last = next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
        return [Run(bench, corner, error=f"signoff sim: {last.strip()}") for bench in benches]
    return [outcome(bench, point, summary, Path(out) / "spec") for bench, point, summary in lines]


def run_timed(command, root):
    """Run a command and return its stdout and stderr, and the CPU seconds of it and of the processes it reaped.

    Wait with wait4 for this one process, because the runs share the script's process in threads, which makes
    the difference of getrusage(RUSAGE_CHILDREN) before and after a run count the other runs too.
    """
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(command, cwd=root, stdout=stdout, stderr=stderr, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        return stdout.read() + stderr.read(), usage.ru_utime + usage.ru_stime


def cpu_minutes(folders):
    """Sum the CPU time that signoff_sim recorded in some folders, in minutes.

    A folder where signoff never ran counts nothing; one with a run but no record of its time makes the sum unknown,
    and None is returned.
    """
    seconds = 0.0
    for folder in map(Path, folders):
        path = folder / CPU_FILE
        if not path.is_file():
            if (folder / "signoff.log").is_file():
                return None
            continue
        try:
            seconds += float(path.read_text())
        except ValueError:
            raise RecordError(f"{path} holds no number of seconds") from None
    return seconds / 60


def circuit_state(root=ROOT):
    """Return {path: short hash} of every file that goes into the decks: netlists, benches, layouts and trim code."""
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()[:12]
            for pattern in CIRCUIT_FILES for path in sorted(Path(root).glob(pattern))}


def made_by(out, command=None, root=ROOT):
    """Return what made the run in out: write it there for a new run, read it for an old one (None if absent).

    The record holds the command, the commit, the files of circuit_state with changes not yet committed, and their
    hashes, which finish_record compares once the run is over.
    """
    path = Path(out) / "made_by.json"
    if command is None:
        return json.loads(path.read_text()) if path.is_file() else None
    described = git(["describe", "--always", "--dirty"], root).strip()
    status = git(["status", "--porcelain", "--untracked-files=all", "--", *CIRCUIT_FOLDERS], root)
    changed = [line[3:] for line in status.splitlines()]
    state = circuit_state(root)
    made = {"command": command, "commit": described or "unknown",
            "uncommitted": sorted(name for name in changed if name in state), "state": state}
    Path(out).mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(made, indent=1) + "\n")
    return made


def finish_record(out, root=ROOT):
    """Name the files of circuit_state that changed while the run in out was under way, and keep them in its record."""
    path = Path(out) / "made_by.json"
    made = json.loads(path.read_text())
    now = circuit_state(root)
    made["changed_during_run"] = sorted(name for name in {*made["state"], *now}
                                        if made["state"].get(name) != now.get(name))
    path.write_text(json.dumps(made, indent=1) + "\n")
    return made


def git(arguments, root):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    return done.stdout.rstrip("\n") if done.returncode == 0 else ""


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
