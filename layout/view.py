import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom to top: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#c8e6c9", 0.5),  # nwell
    ((65, 20), "#4caf50", 0.8),  # diff
    ((65, 44), "#2e7d32", 0.8),  # tap
    ((66, 20), "#e53935", 0.45),  # poly
    ((86, 20), "#ffcc80", 0.4),  # rpm
    ((67, 20), "#8e24aa", 0.35),  # li
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#f06292", 0.35),  # met2
    ((70, 20), "#26c6da", 0.3),  # met3
    ((89, 44), "#ffb300", 0.35),  # capm
    ((71, 20), "#9e9d24", 0.2),  # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="gs_core")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(one for one in library.cells if one.name == args.cell)
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(8, 4.2), dpi=110)
    for key, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center", weight="bold")

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
