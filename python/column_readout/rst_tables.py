"""reStructuredText tables"""

import math
import textwrap


def number(value, digits=5):
    return f"{value:.{digits}g}" if math.isfinite(value) else "no number"


def span(values, digits=5):
    """One figure as text, or its least and greatest value when the bench printed it several times."""
    if not values:
        return "none"
    shown = list(dict.fromkeys(number(value, digits) for value in values))
    if len(shown) == 1 or any(not math.isfinite(value) for value in values):
        return ", ".join(shown)
    return f"{number(min(values), digits)} to {number(max(values), digits)} ({len(values)} values)"


def simple_table(header, rows):
    """Return the lines of a simple table. An empty cell becomes 'none', which the first column needs."""
    cells = [[str(cell) if str(cell) else "none" for cell in row] for row in [header, *rows]]
    if any(len(row) != len(header) for row in cells):
        raise ValueError("every row of a table needs one cell for each column")
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *map(line, cells[1:]), rule]


def netlist_sentence(drawn, schematic, drawn_by="the block scripts under layout/"):
    """Say where the figures come from, for cells drawn and cells left as schematics."""
    extracted = f"drawn by {drawn_by} and extracted by Magic with capacitance only"
    if not drawn:
        return "Every cell is simulated from its schematic, with estimated wire loads; no figure comes from a layout."
    if not schematic:
        return f"Every cell is simulated from its layout, {extracted}."
    return (f"The cells {words(drawn)} are simulated from their layouts, {extracted}, and the other cells of the "
            f"library, {words(schematic)}, from their schematics with estimated wire loads.")


def run_sentence(made, cpu_minutes, target, from_logs=False):
    """Name the run that made a record, the state of the files it read, and how to run it again."""
    if made is None:
        text = f"The run that made this record is not known. You can run it again with ``{target}``."
    else:
        commit = made["commit"].removesuffix("-dirty")
        text = f"Every figure here comes from one run, ``{made['command']}``"
        text += f", on commit {commit}" if commit != "unknown" else ""
        if made.get("uncommitted"):
            text += f" with changes not yet committed to {words(made['uncommitted'])}"
        text += "."
        if made["command"] != target:
            text += f" You can run it again with ``{target}``."
        if changed := made.get("changed_during_run"):
            text += (f" {words(changed)} changed while the run was under way, so its runs did not all read the "
                     "same version.")
    if cpu_minutes is not None:
        text += f" The run took {cpu_minutes:.0f} CPU minutes."
    if from_logs:
        text += " This text was written again from the run's logs, with --from-logs."
    return text


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def fallback_lines(runs):
    """List the runs, given as [(label, Run)], that took an operating point from ngspice's transient fallback."""
    listed = [f"- {label}: {run.fallbacks} of {run.analyses} analyses" for label, run in runs if run and run.fallbacks]
    if not listed:
        return ["Every analysis found its operating point without ngspice's transient fallback."]
    return [
        *textwrap.wrap("When an operating point converges neither by itself nor by gmin or source stepping, ngspice "
                       "finds it by a transient run that ramps up the sources instead. These runs started some "
                       "analyses that way. Where a bench compares analyses, a start that differs between them shows "
                       "up in its figures, so read these with care.", 115),
        "",
        *listed,
    ]
