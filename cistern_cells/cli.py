# =============================================================================
# cli.py                   cistern-cells command line
# =============================================================================

import argparse
import sys

from . import benches, build, cells, tech
from .checks import guard
from .magic import LayoutError
from .netlist import NetlistError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistern-cells")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build the views of one or more cells")
    make.add_argument("cells", nargs="*", metavar="CELL",
                      help="cells to build; with --from, all of the file's by default")
    make.add_argument("--from", dest="source", metavar="FILE.py",
                      help="a Python file whose list CELLS holds the cells to build")
    make.add_argument("--out", default="build")
    make.add_argument("--kit", default=tech.KIT)
    names = commands.add_parser("list", help="print the names of the known cells")
    names.add_argument("--from", dest="source", metavar="FILE.py",
                       help="a Python file whose list CELLS holds the cells")
    names.add_argument("--guarded", action="store_true",
                       help="only the cells whose every MOS row has a closed ring")
    rings = commands.add_parser("check-guard", help="every MOS device in a closed tap ring")
    rings.add_argument("gds", metavar="GDS")
    rings.add_argument("cell", metavar="CELL", nargs="?")
    rings.add_argument("--distance", type=float, default=guard.DISTANCE_MAX,
                       help="largest gate to ring distance in um")
    decks = commands.add_parser("bench", help="write the generated testbench decks")
    decks.add_argument("--out", default="build/benches")
    decks.add_argument("--from", dest="source", metavar="FILE.py",
                       help="a Python file whose list CELLS holds the cells")
    args = parser.parse_args(argv)

    try:
        known = cells.load(args.source) if getattr(args, "source", None) else cells.CELLS
    except Exception as error:
        print(f"cistern-cells: {args.source}: {error}", file=sys.stderr)
        return 1

    if args.command == "list":
        for name, cell in known.items():
            if not args.guarded or cells.guarded(cell):
                print(name)
        return 0

    if args.command == "check-guard":
        try:
            lines, status = guard.report(guard.check(args.gds, args.cell, args.distance))
        except guard.GuardError as error:
            print(f"cistern-cells: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        return status

    if args.command == "bench":
        for path in benches.write_benches(known.values(), args.out):
            print(f"wrote {path}")
        return 0

    if not args.cells and not args.source:
        print("cistern-cells: name the cells to build, or a file of cells with --from",
              file=sys.stderr)
        return 1
    try:
        chosen = [cells.lookup(name, known) for name in args.cells or known]
        build.preflight(args.kit)
        for cell in chosen:
            seconds = build.build(cell, args.out, args.kit)
            print(f"built {cell.name:24s} {seconds:6.1f} s")
    except (KeyError, ValueError, tech.KitError, build.BuildError,
            LayoutError, NetlistError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"cistern-cells: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
