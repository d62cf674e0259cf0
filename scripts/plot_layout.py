#!/usr/bin/env python3
# Fine bank layout plot from the built GDS

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import PathPatch  # noqa: E402
from matplotlib.path import Path as DrawPath  # noqa: E402

TOP = "fine_bank"
ZOOM = 40.0  # um up from the bottom edge, where the code line ports are

# Drawn layers, lowest first: name, GDS layer, datatype, colour
LAYERS = [
    ("Activ", 1, 0, "#2ca02c"),
    ("GatPoly", 5, 0, "#d62728"),
    ("PolyRes", 128, 0, "#8c564b"),
    ("Metal1", 8, 0, "#1f77b4"),
    ("Metal2", 10, 0, "#ff7f0e"),
    ("Metal3", 30, 0, "#9467bd"),
    ("Metal4", 50, 0, "#17becf"),
    ("Metal5", 67, 0, "#bcbd22"),
    ("MIM", 36, 0, "#e377c2"),
    ("TopMetal1", 126, 0, "#7f7f7f"),
]
ALPHA = 0.45


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def layer_path(layout, cell, layer, datatype):
    """One compound path of a layer's merged polygons, drawn rotated with y along the horizontal axis."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return None, 0
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    vertices, codes = [], []
    for polygon in region.each():
        # Holes keep the opposite winding from klayout, so the nonzero fill leaves them open
        loops = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for loop in loops:
            points = [(point.y * layout.dbu, point.x * layout.dbu) for point in loop]
            vertices += points + [points[0]]
            codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * (len(points) - 1) + [DrawPath.CLOSEPOLY]
    if not vertices:
        return None, 0
    return DrawPath(vertices, codes), region.count()


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_layout.py GDS PNG")
    gds, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        fail(f"no GDS at {gds} (run make layout)")

    # Read the GDS and find the bank
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds} ({str(error).splitlines()[0]})")
    cell = layout.cell(TOP)
    if cell is None:
        fail(f"{gds} holds no cell {TOP}")
    box = cell.dbbox()
    print(f"plot_layout: {TOP} is {box.width():.2f} x {box.height():.2f} um")

    # Merge each layer flat
    paths = []
    for name, layer, datatype, colour in LAYERS:
        path, count = layer_path(layout, cell, layer, datatype)
        print(f"plot_layout: {name} {layer}/{datatype}, {count} polygons")
        if path is not None:
            paths.append((name, colour, path))

    # Lay out the whole bank on top and the zoom below it
    margin = 2.0
    figure = plt.figure(figsize=(11, 8.6), dpi=130)
    grid = figure.add_gridspec(2, 2, height_ratios=[1, 2.6], width_ratios=[1, 1.4])
    whole = figure.add_subplot(grid[0, :])
    zoom = figure.add_subplot(grid[1, 0])
    key = figure.add_subplot(grid[1, 1])
    key.axis("off")

    # Draw every layer in both panels
    for axes in (whole, zoom):
        for name, colour, path in paths:
            axes.add_patch(PathPatch(path, facecolor=colour, edgecolor="none", alpha=ALPHA, label=name))
        axes.set_aspect("equal")
        axes.set_ylim(box.left - margin, box.right + margin)
        # Put x = left edge at the top, so the drawing is the bank turned clockwise
        axes.invert_yaxis()
        axes.set_xlabel("y, up the bank (um)")
        axes.set_ylabel("x (um)")
    whole.set_xlim(box.bottom - margin, box.top + margin)
    whole.axvspan(box.bottom, box.bottom + ZOOM, facecolor="none", edgecolor="black", linewidth=0.8, linestyle="--")
    whole.set_title(f"{TOP} layout, {box.width():.1f} x {box.height():.1f} um")
    zoom.set_xlim(box.bottom - margin, box.bottom + ZOOM)
    zoom.set_title(f"lowest {ZOOM:.0f} um, code line ports at the left edge", fontsize="medium")

    # Add the legend beside the zoom
    handles, labels = whole.get_legend_handles_labels()
    key.legend(handles, labels, loc="center left", title="GDS layer", frameon=False)

    # Write the PNG without a date or software tag, so that it is reproducible
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Software": None})
    print(f"plot_layout: wrote {output} ({output.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
