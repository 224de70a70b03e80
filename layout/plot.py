import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# (layer, datatype): colour, drawn from the bottom up
STYLE = {(64, 20): "#e8e0c8", (65, 20): "#3a9a3a", (65, 44): "#7a5a20", (66, 20): "#d03030", (67, 20): "#8080ff",
         (68, 20): "#4060c0", (69, 20): "#c040c0", (70, 20): "#20a0a0", (71, 20): "#a0a020", (89, 44): "#606060"}


def main(argv):
    source = Path(argv[0] if argv else "build/gds/core.gds")
    target = Path(argv[1] if len(argv) > 1 else "doc/plots/core_layout.png")
    library = gdstk.read_gds(source)
    cell = next(cell for cell in library.top_level() if cell.name == "core")
    scale = library.unit / 1e-6
    fig, ax = plt.subplots(figsize=(7, 6.5))
    for layer, colour in STYLE.items():
        shapes = [polygon.points * scale for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 * scale - 2, x1 * scale + 2)
    ax.set_ylim(y0 * scale - 2, y1 * scale + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.set_title(f"core, {(x1 - x0) * scale:.0f} x {(y1 - y0) * scale:.0f} um (layout/plot.py from {source.name})", fontsize=9)
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
