"""reStructuredText tables"""

import math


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


def netlist_sentence(drawn, schematic):
    """Say where the figures come from, for cells drawn and cells left as schematics."""
    if not drawn:
        return "Every figure comes from the schematics with estimated wire loads."
    if not schematic:
        return "Every figure comes from the extracted layouts, with capacitance only."
    return (f"The cells {words(drawn)} are simulated from their extracted layouts, with capacitance only, and "
            f"{words(schematic)} from their schematics with estimated wire loads.")


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
