"""Generates doc/img/core_layout.png from build/gds/core.gds."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawn from the bottom layer up
STYLE = [
    ((64, 20), "nwell", "#d8d0a8"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#1f6f1f"),
    ((66, 20), "poly", "#c03030"),
    ((66, 13), "poly resistor", "#ff9a40"),
    ((67, 20), "li1", "#8040a0"),
    ((68, 20), "met1", "#3060d0"),
    ((69, 20), "met2", "#d070c0"),
    ((70, 20), "met3", "#40b0b0"),
    ((89, 44), "capm", "#806020"),
    ((71, 20), "met4", "#909090"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "core_layout.png")
    args = parser.parse_args()

    cell = gdstk.read_gds(args.gds).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(9, 6.5), dpi=110)
    for layer, name, colour in STYLE:
        if layer in by_layer:
            axes.add_collection(PolyCollection(by_layer[layer], facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6, color="black")

    (x1, y1), (x2, y2) = cell.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"core, {x2 - x1:.0f} um x {y2 - y1:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"{args.out}: {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
