"""Sequencer flow on the kit's OpenROAD-flow-scripts"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUM_CORES = 2
OR_SEED = 1


class FlowError(Exception):
    pass


def route_drc(route_log: str, drc_report: str) -> int:
    """Violations left by detailed routing: the log's last count, which the DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed-route log has no 'Number of violations' line")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise FlowError(f"the detailed-route log counts {count} violations and its DRC report lists {listed}")
    return count


def sections(sta_log: str) -> dict:
    """Split the final STA log at its '== NAME' lines."""
    parts = {}
    name = None
    for line in sta_log.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return parts


def worst_slacks(sta_log: str) -> dict:
    """Worst setup and hold slack in ns over the path groups and corners of the final STA log."""
    parts = sections(sta_log)
    if "end" not in parts:
        raise FlowError("the final STA log stops before its end")
    if "check_setup" not in parts:
        raise FlowError("the final STA log has no check_setup section")
    problems = [line for line in parts["check_setup"] if line.strip()]
    if problems:
        raise FlowError("check_setup reports: " + "; ".join(problems[:5]))
    worst = {}
    for check in CHECKS:
        values = []
        for corner in CORNERS:
            name = f"corner {corner} {check}"
            if name not in parts:
                raise FlowError(f"the final STA log has no {check} section at {corner}")
            values.append(group_slack(parts[name], corner, check))
        worst[check] = min(values)
    return worst


def group_slack(lines: list, corner: str, check: str) -> float:
    """Smallest slack of a slack_only report, one 'GROUP SLACK' row per path group."""
    rows = []
    table = False
    for line in lines:
        fields = line.split()
        if fields == ["Group", "Slack"]:
            table = True
        elif table and fields and not set(line.strip()) <= {"-"}:
            if len(fields) != 2:
                raise FlowError(f"the {check} report at {corner} has a garbled row: {line.strip()}")
            try:
                value = float(fields[1])
            except ValueError:
                raise FlowError(f"the {check} slack of {fields[0]} at {corner} is not a number: {fields[1]}") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"the {check} slack of {fields[0]} at {corner} is {fields[1]}: not constrained")
            rows.append(value)
    if not rows:
        raise FlowError(f"the final STA log has no {check} slack at {corner}")
    return min(rows)


def run_step(command: list, env: dict, log: Path, cwd: Path) -> None:
    """Run one tool into its log, or stop with the log's tail."""
    with log.open("w") as stream:
        result = subprocess.run(command, env=env, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; the end of {log}:\n" + "\n".join(tail))


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(work: Path) -> dict:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM
    work.mkdir(parents=True, exist_ok=True)

    # Name the kit explicitly, because the machine's PDK names another
    env = dict(os.environ)
    env.update(
        PDK=PLATFORM,
        PDK_ROOT="/opt/pdk",
        PLATFORM=PLATFORM,
        SEQUENCER_ROOT=str(ROOT),
        SEQUENCER_SDC=str(ROOT / "flow" / "constraint.sdc"),
    )
    variables = [
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"PLATFORM={PLATFORM}",
        f"NUM_CORES={NUM_CORES}",
        f"OR_SEED={OR_SEED}",
    ]

    # Run the stock flow to the final layout
    run_step(["make", "-C", flow_home, *variables, "finish"], env, work / "make.log", work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        read_check = results / name
        if not read_check.is_file():
            raise FlowError(f"the flow made no {read_check}")

    # Time the routed design at both corners with its extracted parasitics
    env.update(
        RESULTS_DIR=str(results),
        SLOW_LIB=str(platform_dir / "lib" / LIBERTY["slow"]),
        FAST_LIB=str(platform_dir / "lib" / LIBERTY["fast"]),
        STA_REPORT=str(work / "final_sta_paths.rpt"),
    )
    sta_log = work / "final_sta.log"
    run_step(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit",
              str(ROOT / "flow" / "final_sta.tcl")], env, sta_log, work)

    figures = {"route_drc": route_drc(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))}
    slacks = worst_slacks(read(sta_log))
    figures["setup_slack_ns"] = slacks["setup"]
    figures["hold_slack_ns"] = slacks["hold"]
    return figures


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/work/sequencer/flow)")
    arguments = parser.parse_args()
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "sequencer" / "flow")
    try:
        figures = run(work.resolve())
    except FlowError as error:
        print(f"error: {error}")
        return 1
    print(f"route_drc = {figures['route_drc']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
