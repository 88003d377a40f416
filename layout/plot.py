#!/usr/bin/env python3
"""Draw a GDS top cell to a PNG."""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# Drawn from the bottom up: (name, layer, datatype, color, opacity)
LAYERS = [
    ("NWell", 31, 0, "#7f7f7f", 0.20),
    ("TRANS", 26, 0, "#9467bd", 0.25),
    ("Activ", 1, 0, "#2ca02c", 0.45),
    ("GatPoly", 5, 0, "#d62728", 0.55),
    ("PolyRes", 128, 0, "#ff7f0e", 0.35),
    ("Metal1", 8, 0, "#1f77b4", 0.40),
    ("Metal2", 10, 0, "#e377c2", 0.35),
    ("MIM", 36, 0, "#8c564b", 0.45),
]
CREDIT = "drawn by layout/plot.py"


def plot(gds, cell_name, out, inches=6.0, dpi=110):
    """Write the cell's main layers to a PNG and return the cell's size in um."""
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise SystemExit(f"error: {gds}: cannot read as GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise SystemExit(f"error: {gds}: no cell {cell_name!r}")
    cell = cells[cell_name]
    box = cell.bounding_box()
    if box is None:
        raise SystemExit(f"error: {gds}: cell {cell_name!r} is empty")
    (left, bottom), (right, top) = box
    width, height = right - left, top - bottom

    figure, axes = plt.subplots(figsize=(inches, inches))
    legend = []

    # Fill each layer in its own color
    for name, layer, datatype, color, opacity in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons],
                                           facecolor=color, edgecolor=color, alpha=opacity,
                                           linewidth=0.3))
        legend.append(Patch(facecolor=color, alpha=opacity, label=f"{name} {layer}/{datatype}"))

    # Frame the cell with a small margin
    margin = 0.03 * max(width, height)
    axes.set_xlim(left - margin, right + margin)
    axes.set_ylim(bottom - margin, top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {width:.2f} x {height:.2f} um")
    if legend:
        axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7,
                    frameon=False)
    figure.text(0.99, 0.01, CREDIT, ha="right", va="bottom", fontsize=6, color="#555555")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=dpi, bbox_inches="tight",
                   metadata={"Software": CREDIT, "Title": f"{cell_name} from {Path(gds).name}"})
    plt.close(figure)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, help="top cell to draw")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        raise SystemExit(f"error: {args.gds}: no such GDS file")
    width, height = plot(args.gds, args.cell, args.out)
    size = Path(args.out).stat().st_size
    print(f"wrote {args.out}: {args.cell}, {width:.2f} x {height:.2f} um, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
