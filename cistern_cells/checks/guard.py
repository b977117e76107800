# =============================================================================
# guard.py                 Guard-ring enclosure of every MOS device
# =============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# Gate to the ring's inner edge, the 15 um that LU.2 and LU.3 allow
# between diffusion and a tap
DISTANCE_MAX = 15.0


class GuardError(RuntimeError):
    """The check could not be made."""


@dataclass
class Device:
    kind: str              # n or p
    box: db.DBox           # the gate, where poly crosses diffusion, in um
    distance: float | None = None

    @property
    def place(self):
        centre = self.box.center()
        return f"({centre.x:.3f}, {centre.y:.3f})"


@dataclass
class Result:
    cell: str
    devices: list
    limit: float

    @property
    def missing(self):
        return [d for d in self.devices if d.distance is None or d.distance > self.limit + 1e-9]

    @property
    def farthest(self):
        guarded = [d for d in self.devices if d.distance is not None]
        return max(guarded, key=lambda d: d.distance) if guarded else None


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read(gds, cell=None):
    """The layout and its checked cell; GuardError when either is unusable."""
    path = Path(gds)
    if not path.is_file():
        raise GuardError(f"no GDS file at {path}")
    if path.stat().st_size == 0:
        raise GuardError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path} cannot be read as GDS: {error}") from None
    if layout.cells() == 0:
        raise GuardError(f"{path} holds no cell")
    if cell is None:
        tops = [top.name for top in layout.top_cells()]
        if len(tops) != 1:
            raise GuardError(f"{path} has {len(tops)} top cells ({', '.join(tops)}): name one")
        cell = tops[0]
    if not layout.has_cell(cell):
        raise GuardError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise GuardError(f"cell {cell} in {path} holds no shape")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def point_to_segment(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / length))
    return math.hypot(p.x - (a.x + t * dx), p.y - (a.y + t * dy))


def gap(box, points):
    """Least distance from a box to a closed outline given as points."""
    corners = [box.p1, db.DPoint(box.right, box.bottom), box.p2, db.DPoint(box.left, box.top)]
    segments = list(zip(points, points[1:] + points[:1]))
    least = min(point_to_segment(c, a, b) for c in corners for a, b in segments)
    sides = list(zip(corners, corners[1:] + corners[:1]))
    return min(least, min(point_to_segment(p, a, b) for p in points for a, b in sides))


def holes(ring, dbu):
    """Each hole of a merged tap region as (polygon in dbu, outline in um)."""
    found = []
    for polygon in ring.each():
        for index in range(polygon.holes()):
            points = list(polygon.each_point_hole(index))
            hole = db.Polygon(points)
            found.append((hole, [db.DPoint(p.x * dbu, p.y * dbu) for p in points]))
    return found


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(gds, cell=None, limit=DISTANCE_MAX):
    layout, top = read(gds, cell)
    dbu = layout.dbu
    diff = region(layout, top, DIFF)
    tap = region(layout, top, TAP)
    poly = region(layout, top, POLY)
    nwell = region(layout, top, NWELL)
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)

    # p+ rings lie out of any n-well, n+ rings in one
    rings = {"n": holes((tap & psdm) - nwell, dbu), "p": holes((tap & nsdm) & nwell, dbu)}
    wells = list(nwell.each())

    devices = []
    for gate in (poly & diff).merged().each():
        kind = "p" if (db.Region(gate) & nwell).area() == gate.area() else "n"
        device = Device(kind, gate.bbox().to_dtype(dbu))
        well = None
        if kind == "p":
            well = next((w for w in wells if db.Region(w).covering(db.Region(gate)).count()), None)
        for hole, outline in rings[kind]:
            if (db.Region(gate) - db.Region(hole)).is_empty():
                if well is not None and (db.Region(hole) - db.Region(well)).area() > 0:
                    continue
                distance = gap(device.box, outline)
                if device.distance is None or distance < device.distance:
                    device.distance = distance
        devices.append(device)
    devices.sort(key=lambda d: (d.box.left, d.box.bottom))
    return Result(top.name, devices, limit)


def report(result):
    """Lines for the terminal and the exit status."""
    lines = []
    if not result.devices:
        return [f"{result.cell}: no MOS device, nothing to guard"], 0
    names = {"n": "nfet", "p": "pfet"}
    rings = {"n": "closed p+ tap ring", "p": "closed n+ tap ring in its n-well"}
    for device in result.missing:
        if device.distance is None:
            lines.append(f"{result.cell}: {names[device.kind]} at {device.place} um is in no "
                         f"{rings[device.kind]}")
        else:
            lines.append(f"{result.cell}: {names[device.kind]} at {device.place} um is "
                         f"{device.distance:.3f} um from its ring, over {result.limit:g} um")
    if result.missing:
        lines.append(f"{result.cell}: missing guard ring on {len(result.missing)} of "
                     f"{len(result.devices)} MOS devices")
        return lines, 1
    far = result.farthest
    lines.append(f"{result.cell}: {len(result.devices)} MOS devices, each in a guard ring "
                 f"within {result.limit:g} um; farthest {far.distance:.3f} um, "
                 f"{names[far.kind]} at {far.place} um")
    return lines, 0
