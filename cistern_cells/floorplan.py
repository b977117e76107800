# =============================================================================
# floorplan.py             Picture of a built cell's layout for a datasheet
# =============================================================================

import argparse
import sys
from pathlib import Path


def draw(gds, out, width=1200, height=520):
    """The whole GDS at every level of hierarchy, written as a PNG."""
    from klayout import lay

    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistern_cells.floorplan",
                                     description="PNG of a built cell's layout")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.gds, arguments.out)
    except FileNotFoundError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
