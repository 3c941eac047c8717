"""gm/ID table look-up"""

from pathlib import Path

import numpy as np

COLUMNS = ["l_um", "vgs_v", "gm_id", "id_per_w_ua_um", "gm_gds", "ft_mhz", "vdsat_v", "vth_v"]


class TableError(ValueError):
    pass


def load(path):
    """Read a table written by scripts/gmid_tables.py into {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run 'make tables'")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    if not header or header[-1].lstrip("# ").split(",") != COLUMNS:
        raise TableError(f"{path} does not have the columns {','.join(COLUMNS)}")
    try:
        data = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS) or len(data) == 0:
        raise TableError(f"{path} has {data.shape[1]} columns and {len(data)} rows")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def lookup(table, length_um, gm_id, column):
    """Interpolate a column at one length and gm/ID, from the strong-inversion side of the sweep."""
    if column not in COLUMNS:
        raise TableError(f"no column {column}")
    lengths = np.unique(table["l_um"])
    if not np.any(np.isclose(lengths, length_um)):
        raise TableError(f"no length {length_um} um in the table (has {', '.join(f'{x:g}' for x in lengths)})")
    rows = np.isclose(table["l_um"], length_um)
    x, y = table["gm_id"][rows], table[column][rows]
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= gm_id <= x[-1]:
        raise TableError(f"gm/ID {gm_id} lies outside {x[0]:.3g} to {x[-1]:.3g} at L = {length_um} um")
    return float(np.interp(gm_id, x, y))


def width_um(table, length_um, gm_id, current_ua):
    """Width that carries a current at a given gm/ID."""
    return current_ua / lookup(table, length_um, gm_id, "id_per_w_ua_um")
