# Layout rows and tracks

import argparse
import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Layers
POLY, CONT, PSD, NSD, NWELL, SALBLOCK, EXTBLOCK = 5, 6, 14, 7, 31, 28, 111
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
TOPVIA1, TOPMETAL1 = 125, 126
ACTIVE = 1
TEXT = 25

# Routing grid
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.30
TRUNK_PITCH = 0.60
TRUNK_WIDTH = 0.30
VIA_SIZE = 0.19
VIA_PAD = 0.29
STACK_PAD = 0.50
GATE_STUB = 0.20
DIFF_STUB = 0.16
NODE_WIDTH = 0.20

# One PCell a process: the kit's library registers itself on import and is slow to load twice in one layout.
GENERATOR = r"""
import json, sys
kit, name, params, path, cellname = sys.argv[1:6]
sys.path[:0] = [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db
technology = db.Technology.create_technology("sg13g2")
technology.load(kit + "/libs.tech/klayout/tech/sg13g2.lyt")
import sg13g2_pycell_lib
layout = db.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(name, "SG13_dev", json.loads(params))
if device is None:
    sys.exit("no PCell " + name)
top = layout.create_cell(cellname)
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
layout.write(path)
"""


def snap(value):
    return round(value / 0.005) * 0.005


def number(text):
    return float(text.rstrip("u"))


class Library:
    """Kit PCells, generated once a size, as cells of one gdstk library."""

    def __init__(self, folder):
        self.folder = folder
        self.cells = {}
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)

    def get(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in params.items()).replace(".", "p").replace("u", "")
        if key not in self.cells:
            path = self.folder / f"{key}.gds"
            if not path.exists():
                print(f"layout: PCell {name} {params}", flush=True)
                environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
                subprocess.run([PYTHON_EXE, "-c", GENERATOR, str(KIT), name, json.dumps(params), str(path), key],
                               check=True, env=environment)
            cell = gdstk.read_gds(str(path)).cells[0]
            cell.remove(*[label for label in cell.labels])
            self.cells[key] = cell
        return self.cells[key]


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def via(cell, level, x, y, pad=VIA_PAD):
    half = VIA_SIZE / 2
    box(cell, VIA[level], x - half, y - half, x + half, y + half)
    for metal in (level, level + 1):
        box(cell, METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(cell, x, y, bottom, top, long=False):
    """Vias from one metal up to another at one point. Long inner pads reach the minimum metal area by themselves."""
    for level in range(bottom, top):
        via(cell, level, x, y)
    for metal in range(bottom + 1, top) if long else []:
        box(cell, METAL[metal], x - STACK_PAD / 2, y - VIA_PAD / 2, x + STACK_PAD / 2, y + VIA_PAD / 2)


def hwire(cell, level, x0, x1, y, width):
    box(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def vwire(cell, level, x, y0, y1, width):
    box(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def label(cell, level, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level], texttype=TEXT))


class Mos:
    """A kit transistor: size, and the nets of its gates and of its source and drain columns from the left."""

    def __init__(self, kind, w, l, gates, columns, ng=1):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.gates = gates if isinstance(gates, list) else [gates] * ng
        self.columns = columns
        assert len(self.gates) == ng and len(columns) == ng + 1
        self.pitch = number(l) + 0.38
        self.width = ng * self.pitch + 0.30
        self.height = number(w) / ng


class Block:
    """One top cell: rows of transistors, M2 tracks beside them and M3 trunks at the sides."""

    def __init__(self, name, library, upper=()):
        self.cell = gdstk.Cell(name)
        self.library = library
        self.upper = set(upper)  # nets whose tracks run on M3
        self.tracks = []  # (net, y, x0, x1, level)
        self.trunks = {}  # net: [x, ...]
        self.spines = {}  # net: x of its Metal4 spine

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def track(self, net, y, x0, x1, level=2):
        self.tracks.append((net, y, x0, x1, level))

    def landing(self, x, y, net):
        """Land a stub on its track: M2, or M3 for the nets in upper."""
        if net in self.upper:
            via(self.cell, 1, x, y, pad=0.38)
            via(self.cell, 2, x, y)
        else:
            via(self.cell, 1, x, y)

    def row(self, bottom, devices, gap, gate_nets, column_nets, x_centre=0.0):
        """Place devices left to right, centred on x_centre, with their gates tied to tracks above and their columns to
        tracks below, the lowest track's edge at bottom. Returns the top edge of the row."""
        y0 = bottom + TRACK_WIDTH / 2 + 0.60 + (len(column_nets) - 1) * TRACK_PITCH
        total = sum(device.width for device in devices) + gap * (len(devices) - 1)
        x = x_centre - total / 2
        height = max(device.height for device in devices)
        gate_y = {net: y0 + height + 0.90 + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
        column_y = {net: y0 - 0.60 - k * TRACK_PITCH for k, net in enumerate(column_nets)}
        spans = {}
        for device in devices:
            x = snap(x)
            pcell = self.library.get(device.kind, w=device.w, l=device.l, ng=str(device.ng))
            self.place(pcell, x, y0)
            length = number(device.l)

            # Tie each gate through a poly contact above the active area
            for j, net in enumerate(device.gates):
                centre = x + 0.34 + length / 2 + j * device.pitch
                top = y0 + device.height
                half = max(length, 0.30) / 2
                box(self.cell, POLY, centre - half, top + 0.10, centre + half, top + 0.48)
                box(self.cell, CONT, centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
                vwire(self.cell, 1, centre, top + 0.20, gate_y[net] + VIA_PAD / 2, GATE_STUB)
                self.landing(centre, gate_y[net], net)
                spans.setdefault(net + "@gate", []).append(centre)

            # Tie each source and drain column to a track below
            for i, net in enumerate(device.columns):
                centre = x + 0.15 + i * device.pitch
                vwire(self.cell, 1, centre, column_y[net] - VIA_PAD / 2, y0 + 0.10, DIFF_STUB)
                self.landing(centre, column_y[net], net)
                spans.setdefault(net + "@column", []).append(centre)
            x += device.width + gap

        # Fill the implant between PMOS devices, whose own pSD leaves gaps under the minimum space
        if devices[0].kind == "pmos":
            box(self.cell, PSD, x_centre - total / 2 - 0.18, y0 - 0.30, x_centre + total / 2 + 0.18, y0 + height + 0.30)

        for net, y in gate_y.items():
            xs = spans.get(net + "@gate", [x_centre])
            self.track(net, y, min(xs), max(xs), 3 if net in self.upper else 2)
        for net, y in column_y.items():
            xs = spans.get(net + "@column", [x_centre])
            self.track(net, y, min(xs), max(xs), 3 if net in self.upper else 2)
        return y0 + height + 0.90 + (len(gate_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2

    def tap(self, kind, y, x0, x1, net):
        """A substrate or well tie strip from y upwards, its Metal1 strapped to an M2 track of net."""
        height = 0.78 if kind == "ptap1" else 1.0
        pcell = self.library.get(kind, w=f"{snap(x1 - x0):.3f}u", l=f"{height}u")
        self.place(pcell, x0, y)
        centre = y + height / 2
        box(self.cell, METAL[1], x0 + 0.16, centre - 0.2, x1 - 0.16, centre + 0.2)
        hwire(self.cell, 2, x0 + 0.16, x1 - 0.16, centre, TRACK_WIDTH)
        for k in range(int((x1 - x0 - 0.6) / 2.0) + 1):
            via(self.cell, 1, x0 + 0.4 + k * 2.0, centre)
        self.track(net, centre, x0 + 0.16, x1 - 0.16)
        return y + height

    def connect(self, side_of):
        """Run an M3 trunk for each net at its columns and extend the net's tracks to reach it."""
        for net, xs in side_of.items():
            ys = [y for name, y, *_ in self.tracks if name == net]
            if not ys:
                continue
            for x in xs:
                vwire(self.cell, 3, x, min(ys) - 0.30, max(ys) + 0.30, TRUNK_WIDTH)
            self.trunks[net] = xs
        for net, y, x0, x1, level in self.tracks:
            if net in self.spines:
                continue
            xs = self.trunks.get(net, [])
            left, right = min([x0, *xs]), max([x1, *xs])
            hwire(self.cell, level, left - VIA_PAD / 2, right + VIA_PAD / 2, y, TRACK_WIDTH)
            for x in xs if level != 3 else []:
                via(self.cell, 2 if level == 2 else 3, x, y)

        # Run each mirror node up one Metal4 spine, its tracks stepping up to it
        for net, x in self.spines.items():
            ys = [y for name, y, *_ in self.tracks if name == net]
            for name, y, x0, x1, level in self.tracks:
                if name == net:
                    width = NODE_WIDTH if level == 1 else TRACK_WIDTH
                    hwire(self.cell, level, min(x0, x) - VIA_PAD / 2, max(x1, x) + VIA_PAD / 2, y, width)
                    stack(self.cell, x, y, level, 4, long=True)
            vwire(self.cell, 4, x, min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2, TRUNK_WIDTH)

    def labels(self, nets):
        """Label each net on its first trunk or its spine, halfway along it."""
        for net in nets:
            ys = [y for name, y, *_ in self.tracks if name == net]
            if net in self.spines:
                label(self.cell, 4, self.spines[net], (min(ys) + max(ys)) / 2, net)
            else:
                label(self.cell, 3, self.trunks[net][0], (min(ys) + max(ys)) / 2, net)

    def columns(self, x_edge, nets, direction):
        return {net: x_edge + direction * (k + 1) * TRUNK_PITCH for k, net in enumerate(nets)}


# Rows of devices of any width, placed from their PCells' own shapes

def outline(pcell):
    """Centres of a PCell's source and drain columns and of its gates, and its active width, from its own shapes. Mos's
    pitch is wrong for a finger under 0.3 um, whose contact pads push the gate out."""
    columns = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3) for p in pcell.polygons
                      if (p.layer, p.datatype) == (METAL[1], 0)})
    gates = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3) for p in pcell.polygons
                    if (p.layer, p.datatype) == (POLY, 0)})
    width = max(p.bounding_box()[1][0] for p in pcell.polygons if (p.layer, p.datatype) == (ACTIVE, 0))
    return columns, gates, width


def devices(block, placed, y0, gate_y, column_y, up=()):
    """Place (device, x) pairs with their active areas' bottom edge at y0. Tie each gate up to its track in gate_y and
    each source and drain column down to its track in column_y, or up for the nets in up."""
    spans = {}
    for device, x in placed:
        pcell = block.library.get(device.kind, w=device.w, l=device.l, ng=str(device.ng))
        block.place(pcell, x, y0)
        columns, gates, _ = outline(pcell)
        length = number(device.l)

        # Start the gate contact above the contact pads of a narrow device, which reach 0.3 um
        top = y0 + max(device.height, 0.30)

        # Tie each gate through a poly contact above the active area
        for net, offset in zip(device.gates, gates):
            centre = x + offset
            half = max(length, 0.30) / 2
            box(block.cell, POLY, centre - half, top + 0.10, centre + half, top + 0.48)
            box(block.cell, CONT, centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
            vwire(block.cell, 1, centre, top + 0.20, gate_y[net] + VIA_PAD / 2, GATE_STUB)
            block.landing(centre, gate_y[net], net)
            spans.setdefault((net, gate_y[net]), []).append(centre)

        # Tie each column to its track, below the row or, for the nets in up, above it
        for net, offset in zip(device.columns, columns):
            centre = x + offset
            if net in up:
                vwire(block.cell, 1, centre, y0 + device.height - 0.10, gate_y[net] + VIA_PAD / 2, DIFF_STUB)
                spans.setdefault((net, gate_y[net]), []).append(centre)
                block.landing(centre, gate_y[net], net)
            else:
                vwire(block.cell, 1, centre, column_y[net] - VIA_PAD / 2, y0 + 0.10, DIFF_STUB)
                spans.setdefault((net, column_y[net]), []).append(centre)
                block.landing(centre, column_y[net], net)
    for (net, y), xs in spans.items():
        block.track(net, y, min(xs), max(xs))


def width(block, device):
    return outline(block.library.get(device.kind, w=device.w, l=device.l, ng=str(device.ng)))[2]


def row(block, bottom, placed, gap, gate_nets, column_nets, x_centre):
    """Block.row for devices of any width, narrow fingers included: a row centred on x_centre, its lowest column track's edge at bottom.
    Returns the row's top edge."""
    y0 = bottom + 0.15 + 0.60 + (len(column_nets) - 1) * TRACK_PITCH
    total = sum(width(block, device) for device in placed) + gap * (len(placed) - 1)
    x = x_centre - total / 2
    positions = []
    for device in placed:
        positions.append((device, snap(x)))
        x += width(block, device) + gap
    top = y0 + max(max(device.height, 0.30) for device in placed)
    gate_y = {net: top + 0.90 + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    column_y = {net: y0 - 0.60 - k * TRACK_PITCH for k, net in enumerate(column_nets)}
    devices(block, positions, y0, gate_y, column_y)

    # Fill the implant between PMOS devices, whose own pSD leaves gaps under the minimum space
    if placed[0].kind == "pmos":
        height = max(device.height for device in placed)
        box(block.cell, PSD, x_centre - total / 2 - 0.18, y0 - 0.30, x_centre + total / 2 + 0.18, y0 + height + 0.30)
    return top + 0.90 + (len(gate_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def draw(description, *builders):
    """Command line of a layout script: build each block from the kit's PCells and write it to --out as CELL.gds."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    args = parser.parse_args()
    out = Path(args.out)
    (out / "pcells").mkdir(parents=True, exist_ok=True)
    library = Library(out / "pcells")
    for build in builders:
        block = build(library)
        gds = gdstk.Library(unit=1e-6, precision=1e-9)
        gds.add(block.cell, *block.cell.dependencies(True))
        gds.write_gds(str(out / f"{block.cell.name}.gds"))
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        print(f"layout: {block.cell.name} {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)
