import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up, so the upper metals stay visible
STYLE = [
    ((64, 20), "#e8d8a0", "n-well"),
    ((65, 20), "#3a9a3a", "diffusion"),
    ((65, 44), "#8a6a2a", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((67, 20), "#a070d0", "local interconnect"),
    ((68, 20), "#3060d0", "metal 1"),
    ((69, 20), "#d080c0", "metal 2"),
    ((70, 20), "#30b0b0", "metal 3"),
    ((89, 44), "#606060", "MIM top plate"),
    ((71, 20), "#e09030", "metal 4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/layout.png")
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(10, 2.9), dpi=110)
    for (layer, datatype), color, name in STYLE:
        shapes = [polygon.points for polygon in polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none", alpha=0.6,
                                           label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, bbox_inches="tight")


if __name__ == "__main__":
    main()
