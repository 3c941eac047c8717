# Layout picture

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parents[1]

# Layers drawn, bottom to top: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#d9c27a", 0.35),
    ((1, 0), "#3aa655", 0.6),
    ((128, 0), "#8b5a2b", 0.8),
    ((5, 0), "#d62728", 0.7),
    ((8, 0), "#1f4fd1", 0.35),
    ((10, 0), "#9467bd", 0.35),
    ((30, 0), "#17becf", 0.45),
    ((50, 0), "#e377c2", 0.45),
    ((36, 0), "#7f7f7f", 0.5),
]


def main():
    parser = argparse.ArgumentParser(description="Draw block layouts side by side to a PNG.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout"))
    parser.add_argument("--out", default=str(ROOT / "doc/ota_layout.png"))
    parser.add_argument("--cells", nargs="+", default=["ota", "cmfb"])
    args = parser.parse_args()

    cells = args.cells
    figure, axes = plt.subplots(1, len(cells), figsize=(2.4 + 3.3 * len(cells), 5.6), dpi=110)
    for axis, name in zip(axes, cells):
        print(f"plot: {name}", flush=True)
        cell = gdstk.read_gds(str(Path(args.gds) / f"{name}.gds")).top_level()[0].copy(name + "_flat").flatten()
        for key, colour, alpha in LAYERS:
            polygons = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key]
            axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        (x0, y0), (x1, y1) = cell.bounding_box()
        axis.set_xlim(x0 - 1, x1 + 1)
        axis.set_ylim(y0 - 1, y1 + 1)
        axis.set_aspect("equal")
        axis.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot: wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
