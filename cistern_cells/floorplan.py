# =============================================================================
# floorplan.py             Picture of a built cell's layout for a datasheet
# =============================================================================

import argparse
import io
import sys
from pathlib import Path

from .bode import NOTE_HELP

WIDTH        = 1200
HEIGHT       = 520
DPI          = 100
LABEL_POINTS = 11
NOTE_POINTS  = 7
# pixels around the layout, and between a block's lower edge and its name
MARGIN       = 20
LABEL_GAP    = 6


class FloorplanError(ValueError):
    pass

# -----------------------------------------------------------------------------
# Sub-cells and where their names go
# -----------------------------------------------------------------------------


def sub_cells(layout, top):
    """(name, box in um) of every instance in top, largest first, an array
    as one box."""
    blocks = []
    for instance in top.each_inst():
        box = instance.bbox().to_dtype(layout.dbu)
        if not box.empty():
            blocks.append((layout.cell(instance.cell_index).name, box))
    return sorted(blocks, key=lambda block: -block[1].area())


def view_box(box, width=WIDTH, height=HEIGHT):
    """The box in um that shows the layout's box centred in the picture,
    with the margin around it."""
    from klayout import db

    scale = min((width - 2 * MARGIN) / box.width(), (height - 2 * MARGIN) / box.height())
    left = box.center().x - width / scale / 2
    bottom = box.center().y - height / scale / 2
    return db.DBox(left, bottom, left + width / scale, bottom + height / scale)


def outlines(to_pixels, blocks, height=HEIGHT):
    """(name, left, top, right, bottom) of each block in image pixels,
    counted from the picture's top left corner."""
    from klayout import db

    placed = []
    for name, box in blocks:
        lower_left = to_pixels * db.DPoint(box.left, box.bottom)
        upper_right = to_pixels * db.DPoint(box.right, box.top)
        placed.append((name, lower_left.x, height - upper_right.y,
                       upper_right.x, height - lower_left.y))
    return placed

# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------


def load(gds):
    """A LayoutView of the GDS at every level of hierarchy, and its top cell."""
    from klayout import lay

    if not Path(gds).is_file():
        raise FloorplanError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.resize(WIDTH, HEIGHT)
    try:
        view.load_layout(str(gds), 0)
    except RuntimeError as error:
        raise FloorplanError(f"unreadable GDS at {gds}: {error}") from None

    cellview = view.active_cellview()
    top = cellview.cell if cellview.is_valid() else None
    # a cell of texts alone has a box of no area
    if top is None or top.bbox().empty() or top.bbox().area() == 0:
        raise FloorplanError(f"no drawn top cell in {gds}")

    view.max_hier()
    view.zoom_box(view_box(top.dbbox()))
    return view, cellview.layout(), top


def name_blocks(figure, axis, blocks):
    """Writes each block's name inside it along its lower edge and rules
    its outline. A name that does not fit inside its block, or lies over a
    name already written, is left out, which keeps the many small device
    cells of a block's own top unnamed. Returns the names' boxes in pixels."""
    renderer = figure.canvas.get_renderer()
    written = []
    for name, left, top, right, bottom in blocks:
        text = axis.text((left + right) / 2, bottom - LABEL_GAP, name, ha="center",
                         va="bottom", color="white", fontsize=LABEL_POINTS,
                         bbox={"facecolor": "black", "edgecolor": "none", "alpha": 0.7,
                               "pad": 2})
        extent = text.get_window_extent(renderer)
        if (extent.width > right - left or extent.height + 2 * LABEL_GAP > bottom - top
                or any(extent.overlaps(other) for _, other in written)):
            text.remove()
            continue
        written.append((name, extent))
        axis.plot((left, right, right, left, left), (top, top, bottom, bottom, top),
                  color="white", linewidth=0.8, linestyle="--", alpha=0.7)
    return written


def draw(gds, out, note=None):
    """The whole GDS at every level of hierarchy, with the names of the top
    cell's sub-cells inside them, written as a PNG. Returns the number of
    names written."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    view, layout, top = load(gds)
    pixels = view.get_pixels_with_options(WIDTH, HEIGHT)
    image = pyplot.imread(io.BytesIO(pixels.to_png_data()), format="png")

    figure = pyplot.figure(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    axis = figure.add_axes((0, 0, 1, 1))
    axis.imshow(image, interpolation="none")
    axis.set_axis_off()
    axis.set_xlim(-0.5, WIDTH - 0.5)
    axis.set_ylim(HEIGHT - 0.5, -0.5)
    axis.set_autoscale_on(False)

    named = name_blocks(figure, axis, outlines(view.viewport_trans(), sub_cells(layout, top)))
    if note:
        axis.text(WIDTH - 6, HEIGHT - 5, note, ha="right", va="bottom", color="0.75",
                  fontsize=NOTE_POINTS,
                  bbox={"facecolor": "black", "edgecolor": "none", "pad": 1})

    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)
    return len(named)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistern_cells.floorplan",
                                     description="PNG of a built cell's layout")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--note", help=NOTE_HELP)
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.gds, arguments.out, arguments.note)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
