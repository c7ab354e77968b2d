#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lod_check import LodError, markers_path, read_markers  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn bottom to top: (layer, datatype), name, colour, opacity
LAYERS = [
    ((64, 20), "nwell", "#9bbbd4", 0.35),
    ((65, 20), "diff", "#3a9a3a", 0.7),
    ((65, 44), "tap", "#8a6d2f", 0.7),
    ((66, 20), "poly", "#c0392b", 0.7),
    ((67, 20), "li", "#7d3c98", 0.35),
    ((68, 20), "met1", "#2e86c1", 0.35),
    ((69, 20), "met2", "#d68910", 0.4),
    ((70, 20), "met3", "#616a6b", 0.45),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a GDS cell's main layers to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--markers", help="the LOD markers (default: the GDS's name with .lod.json)")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args(argv)
    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.top_level()}
    try:
        top, arrays, _ = read_markers(args.gds, args.markers or markers_path(args.gds), cells)
    except LodError as error:
        print(f"plot: FAIL {error}")
        return 2
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(8, 7.6))
    handles = []
    for key, name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    markers = [[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for _, (x0, y0, x1, y1) in arrays]
    if markers:
        axes.add_collection(PolyCollection(markers, facecolors="none", edgecolors="black", linestyles="--",
                                           linewidths=0.8))
        handles.append(Patch(facecolor="none", edgecolor="black", linestyle="--", label="matched array"))
    for label in top.get_labels():
        if (label.layer, label.texttype) == (70, 5):
            axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center", rotation=90,
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5, "alpha": 0.8})

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um, from the GDS written by layout/ota.py",
                   fontsize=9)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=args.dpi)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
