# Layout plot

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# Layers drawn, bottom first: (layer, datatype), name, colour
SHOWN = [
    ((64, 20), "n-well", "#d8c8f0"),
    ((65, 20), "diffusion", "#5fb35f"),
    ((65, 44), "tap", "#a0d080"),
    ((66, 20), "poly", "#d04040"),
    ((66, 13), "resistor body", "#f0a040"),
    ((68, 20), "met1", "#4060d0"),
    ((69, 20), "met2", "#40b0d0"),
    ((70, 20), "met3", "#c040c0"),
]


def main(gds, png):
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    print(f"plot: reading {top.name} from {gds}")
    shapes = {}
    for poly in top.get_polygons():
        shapes.setdefault((poly.layer, poly.datatype), []).append(poly.points)
    fig, ax = plt.subplots(figsize=(4.2, 7.0), dpi=110)
    handles = []
    for key, name, colour in SHOWN:
        if key not in shapes:
            continue
        ax.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55))
        handles.append(Patch(facecolor=colour, alpha=0.55, label=name))
    # Name the ports at their labels
    for lab in top.labels:
        ax.annotate(lab.text, lab.origin, fontsize=6, ha="center", va="center",
                    bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)", fontsize=7)
    ax.set_ylabel("y (um)", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    ax.legend(handles=handles, fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
