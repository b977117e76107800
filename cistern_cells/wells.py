# =============================================================================
# wells.py                 N-well junctions added to an extracted netlist
# =============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .checks.guard import GuardError, read
from .measure import MeasureError
from .noise import logical_lines, signoff_paths, simulate
from .wires import (BELOW_OHM, base, compose, merge, merge_nets, nodes_of, parse_nets,
                    subcircuits)

NWELL = (64, 20)
DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"
RAILS = ("vdd",)
GROUND = "vss"
GDS_DIR = "build/gds"

# Magic's extraction gives each well its capacitance to the substrate and no
# junction, so the well's reverse current to vss appears in no netlist.


@dataclass(frozen=True)
class Well:
    net: str               # in the flat netlist of the top cell
    cell: str              # the sub-block that draws it
    body: str              # the sub-block's own name of the net
    area: float            # um^2
    perimeter: float       # um

    def line(self, index):
        return (f"Xwell{index} {GROUND} {self.net} {DIODE} "
                f"area={self.area:.2f} perim={self.perimeter:.2f}")


# -----------------------------------------------------------------------------
# Drawn wells
# -----------------------------------------------------------------------------

def well_points(cell):
    """The body net of every pfet array of a stacked cell whose well is on
    no rail, with a point inside that array's ring, in the cell's frame."""
    stack = cell.stack()
    found = []
    for array, (x0, y0) in zip(stack.arrays, stack.origins):
        if array.kind != "p" or array.body in RAILS:
            continue
        inner = array.frame()["inner"]
        found.append((array.body, (x0 + (inner[0] + inner[2]) / 2,
                                   y0 + (inner[1] + inner[3]) / 2)))
    return found


def measure(gds, cell_name, points):
    """Area and perimeter of the merged n-well shape around each point."""
    try:
        layout, cell = read(gds, cell_name)
    except GuardError as error:
        raise MeasureError(str(error)) from None
    layer = layout.find_layer(*NWELL)
    if layer is None:
        raise MeasureError(f"{Path(gds).name} has no n-well layer {NWELL[0]}/{NWELL[1]}")
    shapes = list(db.Region(cell.begin_shapes_rec(layer)).merged().each())
    dbu = layout.dbu
    taken = {}
    sizes = []
    for net, (x, y) in points:
        point = db.Point(round(x / dbu), round(y / dbu))
        hits = [k for k, shape in enumerate(shapes) if shape.inside(point)]
        if len(hits) != 1:
            raise MeasureError(f"{cell_name}: the well of {net} at ({x:.2f}, {y:.2f}) lies in "
                               f"{len(hits)} n-well shapes, not one")
        if hits[0] in taken:
            raise MeasureError(f"{cell_name}: {taken[hits[0]]} and {net} share one n-well")
        taken[hits[0]] = net
        shape = shapes[hits[0]]
        sizes.append((shape.area() * dbu * dbu, shape.perimeter() * dbu))
    return sizes


def wells(top, gds_dir=GDS_DIR):
    """Every n-well off the rails in the top cell's sub-blocks, under its
    net in the flat netlist."""
    found = []
    for instance in top.devices():
        cell = instance.cell
        points = well_points(cell)
        if not points:
            continue
        connections = instance.nets()
        sizes = measure(Path(gds_dir) / f"{cell.name}.gds", cell.name, points)
        for (body, _), (area, perimeter) in zip(points, sizes):
            net = connections.get(body, f"{instance.name}_{body}")
            found.append(Well(net, cell.name, body, area, perimeter))
    if not found:
        raise MeasureError(f"{top.name} has no n-well off {', '.join(RAILS)}")
    return found


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def with_junctions(text, cell, found):
    """The netlist with a junction from GROUND to each well's net added to
    subcircuit cell, whose body must already hold every net."""
    lines = logical_lines(text)
    found_cells = subcircuits(lines)
    if cell not in found_cells:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    start, end = found_cells[cell]
    ports = lines[start].split()[2:]
    if GROUND not in ports:
        raise MeasureError(f"{cell} has no port {GROUND}")
    seen = set(ports)
    for line in lines[start + 1:end]:
        words = line.split()
        if words[0][0].lower() in "rcx":
            seen |= {base(words[index]) for index in nodes_of(words)}
    absent = [well.net for well in found if well.net not in seen]
    if absent:
        raise MeasureError(f"{cell} has no net {', '.join(absent)}")
    added = [well.line(index) for index, well in enumerate(found, start=1)]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def table(found):
    rows = [f"well {well.net} ({well.cell} {well.body}): area {well.area:.2f} um^2, "
            f"perimeter {well.perimeter:.2f} um" for well in found]
    return "\n".join(rows)


def run(deck_path, cell, folder, header, netlist, wanted=None, gds_dir=GDS_DIR):
    """The deck on the netlist with its wire pieces merged, by name if
    wanted maps cells to nets and under BELOW_OHM otherwise, and a junction
    on every well of cell."""
    from .cells import lookup

    found = wells(lookup(cell), gds_dir)
    text = Path(netlist).read_text()
    if wanted:
        text, _ = merge_nets(text, wanted)
    else:
        text, count = merge(text, cell, BELOW_OHM)
        if count == 0:
            raise MeasureError(f"{cell} holds no resistor under {BELOW_OHM:g} Ohm")
    leaky = Path(folder) / "wells.spice"
    leaky.write_text(with_junctions(text, cell, found))
    log = simulate(Path(folder), "run", compose(Path(deck_path).read_text(), header, leaky.name))
    return log, found


# -----------------------------------------------------------------------------
# Command line, run by signoff as a bench's command
# -----------------------------------------------------------------------------

USAGE = "usage: python3 -m cistern_cells.wells DECK CELL [--nets CELL:NET,NET ...]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[1].startswith("--") or (len(argv) > 2 and argv[2] != "--nets"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        wanted = parse_nets(argv[3:]) if len(argv) > 2 else None
        log, found = run(argv[0], argv[1], *signoff_paths(), wanted=wanted)
    except (MeasureError, OSError, KeyError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    print(log)
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
