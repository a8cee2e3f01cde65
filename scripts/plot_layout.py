import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# LAYERS DRAWN, BOTTOM FIRST
STYLE = [
    ((44, 0), "ThickGateOx", "none", "#b08000", None),
    ((31, 0), "NWell", "#f1c40f", None, 0.25),
    ((1, 0), "Activ", "#3cb043", None, 0.45),
    ((14, 0), "pSD", "none", "#d04090", None),
    ((5, 0), "GatPoly", "#c0392b", None, 0.7),
    ((8, 0), "Metal1", "#2e6fd8", None, 0.35),
    ((10, 0), "Metal2", "#8e44ad", None, 0.35),
    ((30, 0), "Metal3", "#16a085", None, 0.25),
    ((50, 0), "Metal4", "#7f8c8d", None, 0.2),
    ((67, 0), "Metal5", "none", "#e67e22", None),
    ((126, 0), "TopMetal1", "none", "#222222", None),
]

source, target = sys.argv[1], sys.argv[2]
cell = gdstk.read_gds(source).top_level()[0]
figure, axes = plt.subplots(figsize=(6, 5.6), dpi=120)
for (layer, datatype), name, face, edge, alpha in STYLE:
    shapes = [p for p in cell.get_polygons(layer=layer, datatype=datatype)]
    for k, polygon in enumerate(shapes):
        axes.add_patch(Polygon(polygon.points, closed=True, facecolor=face, edgecolor=edge or face,
                               alpha=alpha if alpha else 1.0, linewidth=0.9 if edge else 0.2,
                               label=name if k == 0 else None))

# PORT LABELS
for text in cell.get_labels():
    axes.annotate(text.text, text.origin, fontsize=8, weight="bold", ha="center", va="center",
                  bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 0.5, x1 + 0.5)
axes.set_ylim(y0 - 0.5, y1 + 0.5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(target)
