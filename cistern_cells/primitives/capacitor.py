# =============================================================================
# capacitor.py             Common-centroid MIM capacitor array
# =============================================================================

import math

from .. import tech
from ..magic import Layout, microns
from .array import via1, via2
from .base import Capacitor, Port, Primitive, check_counts, check_span

DUMMY = -1


def grid_shape(count):
    """Rows and columns that hold count units exactly, as near square as the
    count allows; a prime count gives one row."""
    rows = max(d for d in range(1, math.isqrt(count) + 1) if count % d == 0)
    return rows, count // rows


def common_centroid(weights, rows, cols):
    """Group index of each active unit, rows x cols, row 0 at the bottom.

    Units go in pairs placed point-symmetrically about the centre, so a group
    of even weight has its centroid at the centre. Of the groups with an odd
    weight, the lightest takes the centre unit where rows and cols are both
    odd, and the others share pairs two by two, one unit each, on the pairs
    nearest the centre. Their centroids then lie off the centre by that
    pair's distance divided by their weight. The remaining pairs are dealt
    out from the centre outwards so that each group spreads over all
    distances.
    """
    if rows * cols != sum(weights):
        raise ValueError(f"{rows} x {cols} units do not hold weights {weights}")
    middle = ((rows - 1) / 2, (cols - 1) / 2)

    def distance(place):
        return math.hypot(place[0] - middle[0], place[1] - middle[1])

    def mirror(place):
        return (rows - 1 - place[0], cols - 1 - place[1])

    places = sorted(((r, c) for r in range(rows) for c in range(cols)),
                    key=lambda place: (round(distance(place), 9), place))
    pairs = []
    centre = None
    seen = set()
    for place in places:
        if place in seen:
            continue
        other = mirror(place)
        seen.update((place, other))
        if other == place:
            centre = place
        else:
            pairs.append((place, other))

    grid = [[None] * cols for _ in range(rows)]
    odd = sorted((g for g, weight in enumerate(weights) if weight % 2),
                 key=lambda g: (weights[g], g))
    if centre is not None:
        grid[centre[0]][centre[1]] = odd.pop(0)
    for first, second in zip(odd[0::2], odd[1::2]):
        place, other = pairs.pop(0)
        grid[place[0]][place[1]] = first
        grid[other[0]][other[1]] = second

    halves = [weight // 2 for weight in weights]
    total = len(pairs)
    dealt = [0] * len(weights)
    for step, (place, other) in enumerate(pairs):
        def deficit(g):
            return halves[g] * (step + 1) / total - dealt[g]
        pick = max((g for g in range(len(weights)) if dealt[g] < halves[g]),
                   key=lambda g: (deficit(g), -g))
        dealt[pick] += 1
        grid[place[0]][place[1]] = pick
        grid[other[0]][other[1]] = pick
    return grid


class CapArray(Primitive):
    """Equal cap_mim_m3_1 units in common-centroid groups inside a dummy ring."""

    def __init__(self, name, unit, weights):
        check_span("unit", unit, tech.MIM_SIDE_MIN, tech.MIM_SIDE_MAX)
        check_counts("weights", weights, "weight")
        total = sum(weights)
        if total > tech.CAP_UNITS_MAX:
            raise ValueError(f"weights {tuple(weights)} need {total} units, over the "
                             f"maximum of {tech.CAP_UNITS_MAX}")
        self.name = name
        self.unit = unit
        self.weights = tuple(weights)
        self.rows, self.cols = grid_shape(total)
        self.mim = tech.MimUnit(self.unit)

    @property
    def bottoms(self):
        return [f"b{g}" for g in range(len(self.weights))]

    def ports(self):
        return ([Port("top", "inout")] + [Port(net, "inout") for net in self.bottoms]
                + [Port("vss", "inout")])

    def devices(self):
        # No dummy: LVS drops a MIM with both plates on one net.
        return [Capacitor(f"C{g}", self.unit, self.unit, weight, top="top", bottom=net)
                for g, (net, weight) in enumerate(zip(self.bottoms, self.weights))]

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def placement(self):
        """Group index of every unit with its dummy ring, row 0 at the bottom."""
        active = common_centroid(self.weights, self.rows, self.cols)
        ring = [[DUMMY] * (self.cols + 2)]
        for row in active:
            ring.append([DUMMY] + row + [DUMMY])
        ring.append([DUMMY] * (self.cols + 2))
        return ring

    def channel_groups(self):
        """Groups whose tracks run in the channel east of each ring column."""
        grid = self.placement()
        return [sorted({grid[r][c] for r in range(len(grid)) if grid[r][c] != DUMMY})
                for c in range(self.cols + 2)]

    @property
    def pitch(self):
        tracks = max(1, max(len(groups) for groups in self.channel_groups()))
        plate = self.mim.plate
        channel = (tech.CAP_CHANNEL_WEST + (tracks - 1) * tech.CAP_TRACK_PITCH
                   + tech.CAP_TRACK_WIDTH + tech.CAP_CHANNEL_EAST)
        return tech.snap(plate[2] + channel), tech.snap(plate[3] + tech.CAP_CHANNEL_ROW)

    def corner(self, r, c):
        px, py = self.pitch
        return (tech.snap(c * px), tech.snap(r * py))

    def track_x(self, c, slot):
        x, _ = self.corner(0, c)
        return tech.snap(x + self.mim.plate[2] + tech.CAP_CHANNEL_WEST
                         + tech.CAP_TRACK_WIDTH / 2 + slot * tech.CAP_TRACK_PITCH)

    def bus_y(self, g):
        return tech.snap(-tech.CAP_BUS_MARGIN - tech.CAP_BOTTOM_BUS_WIDTH / 2
                         - g * tech.CAP_BOTTOM_BUS_PITCH)

    def bus_east(self, g):
        """x of group g's last track, where its metal1 bus ends."""
        grid = self.placement()
        channels = self.channel_groups()
        return max(self.track_x(c, channels[c].index(g))
                   for c in range(1, len(grid[0]) - 1)
                   if any(grid[r][c] == g for r in range(1, len(grid) - 1)))

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def top_centre(self, r, c):
        x, y = self.corner(r, c)
        x0, y0, x1, y1 = self.mim.top
        return tech.snap(x + (x0 + x1) / 2), tech.snap(y + (y0 + y1) / 2)

    def top_bus_y(self):
        """Centre of the metal4 top-plate bus above the top active row."""
        rows = len(self.placement())
        return tech.snap(self.corner(rows - 2, 0)[1] + self.mim.plate[3] + tech.CAP_CHANNEL_ROW / 2)

    def extent(self):
        """Outer box of the array, its ports and its buses."""
        grid = self.placement()
        rows, cols = len(grid), len(grid[0])
        x1, y1 = self.corner(rows - 1, cols - 1)
        bottom = self.bus_y(len(self.weights) - 1) - tech.CAP_BOTTOM_BUS_WIDTH / 2
        return (-tech.CAP_WEST, bottom, x1 + self.mim.plate[2], y1 + self.mim.plate[3])

    def layout(self):
        layout = Layout(self.name)
        self.draw(layout)
        self.label(layout)
        return layout

    def draw(self, layout, prefix="c"):
        """Units, plates and buses into layout, at its origin, with no label.

        Units are named prefix<row>_<column>, so that two arrays in one cell
        need two prefixes."""
        grid = self.placement()
        rows, cols = len(grid), len(grid[0])
        mim = self.mim
        strap = tech.CAP_STRAP_WIDTH / 2
        west = -tech.CAP_WEST

        # units
        for r in range(rows):
            for c in range(cols):
                layout.gencell(f"{prefix}{r}_{c}", tech.MIM,
                               f"w {microns(self.unit)} l {microns(self.unit)} nx 1 ny 1",
                               self.corner(r, c))

        # top plates: a metal4 strap up each column into the bus above the
        # top active row
        bus_y = self.top_bus_y()
        half_bus = tech.CAP_BUS_WIDTH / 2
        for c in range(1, cols - 1):
            x, _ = self.top_centre(0, c)
            for r in range(1, rows - 1):
                y0 = self.corner(r, c)[1] + mim.top[3] - 0.1
                y1 = (self.corner(r + 1, c)[1] + mim.top[1] + 0.1 if r < rows - 2
                      else bus_y + half_bus)
                layout.paint("metal4", (x - strap, y0, x + strap, y1))
        east = self.top_centre(0, cols - 2)[0] + strap
        layout.paint("metal4", (west, bus_y - half_bus, east, bus_y + half_bus))

        # dummies: top plate to its own bottom plate, then joined round the
        # ring in metal4, except across the top bus's way out on the west
        ring = [(0, c) for c in range(cols)]
        ring += [(r, cols - 1) for r in range(1, rows)]
        ring += [(rows - 1, c) for c in range(cols - 2, -1, -1)]
        ring += [(r, 0) for r in range(rows - 2, 0, -1)]
        for r, c in ring:
            x, y = self.corner(r, c)
            cx, cy = self.top_centre(r, c)
            layout.paint("metal4", (cx - strap, cy - strap, x + mim.bottom_metal[2], cy + strap))
        gap = {(rows - 1, 0), (rows - 2, 0)}
        for (r0, c0), (r1, c1) in zip(ring, ring[1:] + ring[:1]):
            if {(r0, c0), (r1, c1)} == gap:
                continue
            ax, ay = self.top_centre(r0, c0)
            bx, by = self.top_centre(r1, c1)
            layout.paint("metal4", (min(ax, bx) - strap, min(ay, by) - strap,
                                    max(ax, bx) + strap, max(ay, by) + strap))

        # bottom plates: a metal3 tab east to the group's metal2 track in the
        # channel, and the tracks down to metal1 buses below the array
        channels = self.channel_groups()
        reach = {}
        for r in range(1, rows - 1):
            for c in range(1, cols - 1):
                g = grid[r][c]
                x, y = self.corner(r, c)
                tx = self.track_x(c, channels[c].index(g))
                ty = tech.snap(y + mim.plate[3] / 2)
                half = tech.CAP_TAB_WIDTH / 2
                layout.paint("metal3", (x + mim.plate[2] - 0.1, ty - half,
                                        tx + tech.VIA2_PAD / 2, ty + half))
                via2(layout, tx, ty)
                top = reach.get((c, g), ty)
                reach[(c, g)] = max(top, ty)
        half = tech.CAP_TRACK_WIDTH / 2
        for (c, g), top in sorted(reach.items()):
            tx = self.track_x(c, channels[c].index(g))
            by = self.bus_y(g)
            layout.paint("metal2", (tx - half, by - tech.VIA1_PAD / 2,
                                    tx + half, top + tech.VIA2_PAD / 2))
            via1(layout, tx, by)
        half = tech.CAP_BOTTOM_BUS_WIDTH / 2
        for g in range(len(self.weights)):
            by = self.bus_y(g)
            layout.paint("metal1", (west, by - half, self.bus_east(g) + tech.VIA1_PAD / 2,
                                    by + half))

    def label(self, layout):
        """Port labels on the top cell's own metal."""
        grid = self.placement()
        strap = tech.CAP_STRAP_WIDTH / 2
        west = -tech.CAP_WEST
        bus_y = self.top_bus_y()
        half_bus = tech.CAP_BUS_WIDTH / 2
        half = tech.CAP_BOTTOM_BUS_WIDTH / 2
        layout.label("top", "metal4", (west, bus_y - half_bus, west + 0.5, bus_y + half_bus))
        for g, net in enumerate(self.bottoms):
            by = self.bus_y(g)
            layout.label(net, "metal1", (west, by - half, west + 0.5, by + half))
        ax, ay = self.top_centre(0, 0)
        bx, _ = self.top_centre(0, 1)
        mid = tech.snap((ax + bx) / 2)
        layout.label("vss", "metal4", (mid - 0.25, ay - strap, mid + 0.25, ay + strap))
