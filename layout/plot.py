import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# LAYERS
# Name, GDS layers, colour, fill alpha; an alpha of None draws the outline only.
LAYERS = [
    ("nwell", [(64, 20)], "#998800", None),
    ("hvi", [(75, 20)], "#cc0000", None),
    ("diff/tap", [(65, 20), (65, 44)], "#00a000", 0.55),
    ("poly", [(66, 20)], "#e00000", 0.55),
    ("met1", [(68, 20)], "#2040ff", 0.30),
    ("met2", [(69, 20)], "#d000d0", 0.30),
    ("met3", [(70, 20)], "#00b0b0", 0.18),
    ("met4", [(71, 20)], "#ff8800", 0.22),
    ("capm", [(89, 44)], "#404040", 0.25),
]
PORT_TEXT = (68, 69, 70)    # label layers of met1 to met3
PROBES = {"GATE", "PHS", "PHS_B"}
GAP = 12.0                  # between the cells, in um


def merged(cell, layers, dx, dy):
    """The cell's shapes on the given layers, as one set of merged polygons moved by (dx, dy)."""
    shapes = [p.copy().translate(dx, dy) for p in cell.polygons if (p.layer, p.datatype) in layers]
    return gdstk.boolean(shapes, [], "or") if shapes else []


def plot(png, gds_files):
    """The top cell of each GDS, side by side from the left on one scale, their lower edges at y = 0."""
    cells, x = [], 0.0
    for gds in gds_files:
        cell = gdstk.read_gds(gds).top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        cells.append((cell, x, x - x0, -y0, x1 - x0, y1 - y0))
        x += x1 - x0 + GAP
    width, height = x - GAP, max(entry[5] for entry in cells)

    fig, ax = plt.subplots(figsize=(14, 14 * (height + 9) / (width + 2) + 0.8))
    legend = []
    for name, layers, colour, alpha in LAYERS:
        polygons = [p.points for cell, _, dx, dy, _, _ in cells for p in merged(cell, layers, dx, dy)]
        if alpha is None:
            ax.add_collection(PolyCollection(polygons, facecolors="none", edgecolors=colour, linewidths=0.6))
        else:
            ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        legend.append(Patch(facecolor="none" if alpha is None else colour, edgecolor=colour, alpha=alpha, label=name))

    # cell names, and the ports, each at its lowest label
    for cell, left, dx, dy, cell_width, cell_height in cells:
        ax.text(left + cell_width / 2, cell_height + 0.8,
                f"{cell.name}, {cell_width:.3f} x {cell_height:.3f} um", fontsize=7, ha="center", va="bottom")
        ports = {}
        for text in cell.labels:
            if text.layer in PORT_TEXT and text.texttype == 5 and text.text not in PROBES:
                ports.setdefault(text.text, []).append((text.origin[0] + dx, text.origin[1] + dy))
        for name, places in ports.items():
            x, y = min(places, key=lambda place: place[1])
            bottom = y < 1
            ax.text(x, y - 0.6 if bottom else y, name, fontsize=4.5, rotation=90 if bottom else 0,
                    ha="center" if bottom else "left", va="top" if bottom else "center")

    ax.set_xlim(-1, width + 1)
    ax.set_ylim(-6, height + 3)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("drawn by layout/plot.py from " + " and ".join(str(gds) for gds in gds_files), fontsize=9)
    ax.legend(handles=legend, loc="upper right", fontsize=6, ncol=1, frameon=False)
    ax.tick_params(labelsize=6)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=130, bbox_inches="tight")
    print(f"wrote {png} from {', '.join(str(gds) for gds in gds_files)}")


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "doc/layout.png",
         sys.argv[2:] or ["build/gds/lsar_sampler.gds", "build/gds/lsar_comp.gds"])
