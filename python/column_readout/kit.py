"""Kit paths and plain ngspice runs"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"{path} does not exist")
    return path


def model_lines(process="tt"):
    folder = kit_root() / "libs.tech/ngspice/models"
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
    ]


def spiceinit_text():
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def run_ngspice(deck, folder=None, timeout=600):
    """Run a deck in batch mode in its own folder and return its output; raise on any error."""
    folder = Path(folder or tempfile.mkdtemp(prefix="ngspice-")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*[Tt]imestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: " + (bad[0] if bad else f"exit code {done.returncode}"))
    return text
