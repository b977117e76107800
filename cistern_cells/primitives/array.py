# =============================================================================
# array.py                 Rows of MOS fingers with tracks and a ring
# =============================================================================

from dataclasses import dataclass

from .. import tech
from ..magic import Layout


@dataclass(frozen=True)
class Slot:
    """One nf=1 finger: its gate, left and right nets (None for a dummy)."""
    device: str | None
    g: str | None = None
    s: str | None = None
    d: str | None = None

    @property
    def dummy(self):
        return self.device is None


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float
    channel: str


def ring_layers(kind):
    # an n array sits in p-substrate and takes a p+ ring, a p array an n+ ring
    if kind == "n":
        return "mvpsd", "mvpsc"
    return "mvnsd", "mvnsc"


def tap_strip(layout, kind, start, end):
    """Tap diffusion strapped in li and met1, centred on the line start to end."""
    tap, contact = ring_layers(kind)
    (ax, ay), (bx, by) = start, end
    half = tech.RING_TAP / 2

    def strip(width, shrink=0.0):
        if ax == bx:
            return (ax - width / 2, ay - half + shrink, ax + width / 2, by + half - shrink)
        return (ax - half + shrink, ay - width / 2, bx + half - shrink, ay + width / 2)

    layout.paint(tap, strip(tech.RING_TAP))
    layout.paint(contact, strip(tech.RING_CONTACT, 0.65))
    layout.paint("locali", strip(tech.RING_LI, 0.08))
    layout.paint("viali", strip(tech.RING_CONTACT, 0.65))
    layout.paint("metal1", strip(tech.RING_METAL, 0.075))


def draw_ring(layout, kind, inner, closed=True):
    """Tap ring inside-edged on inner, or its west and east strips alone.

    Returns the box through the centres of the ring's met1.
    """
    x0, y0, x1, y1 = inner
    half = tech.RING_TAP / 2
    cx0, cy0, cx1, cy1 = x0 - half, y0 - half, x1 + half, y1 + half
    sides = [
        ((cx0, cy0), (cx0, cy1)),
        ((cx1, cy0), (cx1, cy1)),
        ((cx0, cy0), (cx1, cy0)),
        ((cx0, cy1), (cx1, cy1)),
    ]
    for start, end in sides if closed else sides[:2]:
        tap_strip(layout, kind, start, end)
    return (cx0, cy0, cx1, cy1)


def column_cuts(count, columns):
    """Slot indices before which tap columns go, mirror-symmetric in the row.

    None where the columns cannot be placed symmetrically (an even number of
    gaps around an odd middle finger).
    """
    gaps = columns + 1
    if gaps % 2 == 0 and count % 2:
        return None
    cuts = []
    for index in range(1, gaps):
        if 2 * index < gaps:
            cuts.append((index * count + gaps // 2) // gaps)
        elif 2 * index == gaps:
            cuts.append(count // 2)
        else:
            cuts.append(count - cuts[gaps - index - 1])
    if len(set(cuts)) < len(cuts) or any(cut < 1 or cut > count - 1 for cut in cuts):
        return None
    return cuts


def tap_reach(spans, taps):
    """Longest distance from any point of the spans to the nearest tap line."""
    if not spans or not taps:
        raise ValueError("tap reach needs diffusion spans and at least one tap")
    taps = sorted(taps)
    worst = 0.0
    for low, high in spans:
        points = [low, high]
        points += [(a + b) / 2 for a, b in zip(taps, taps[1:]) if low < (a + b) / 2 < high]
        for point in points:
            worst = max(worst, min(abs(point - tap) for tap in taps))
    return worst


def via1(layout, x, y):
    pad = tech.VIA1_PAD / 2
    cut = tech.VIA1_CUT / 2
    layout.paint("metal1", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("metal2", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("via1", (x - cut, y - cut, x + cut, y + cut))


def via3(layout, x, y):
    pad = tech.VIA3_PAD / 2
    cut = tech.VIA3_CUT / 2
    layout.paint("metal3", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("metal4", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("via3", (x - cut, y - cut, x + cut, y + cut))


def via2(layout, x, y):
    pad = tech.VIA2_PAD / 2
    cut = tech.VIA2_CUT / 2
    layout.paint("metal2", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("metal3", (x - pad, y - pad, x + pad, y + pad))
    layout.paint("via2", (x - cut, y - cut, x + cut, y + cut))


class MosArray:
    """Rows of equal fingers, gate tracks above and source/drain tracks below."""

    def __init__(self, cell, kind, w, l, rows, body, guard=True):
        self.cell = cell
        self.kind = kind
        self.finger = tech.Finger(kind, w, l)
        self.rows = rows
        self.body = body
        self.guard = guard
        self.pitch = tech.snap(2 * self.finger.diffusion_half_width + tech.FINGER_GAP)
        self.column_pitch = tech.snap(2 * self.finger.diffusion_half_width
                                      + 2 * tech.COLUMN_SPACE + tech.RING_TAP)
        self.columns = [0] * len(rows)
        self.tracks = []
        self.placed = []
        self.taps = []
        # nets joined by a met3 column outside the ring, x in the array's frame
        self.risers = {}
        # number of the first finger instance, so that stacked arrays differ
        self.first = 0
        # nets labelled at the west end of their track, as the ring net is
        self.west = {body}

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def _slot_net(self, slot, terminal):
        if slot.dummy:
            return self.body
        return getattr(slot, terminal)

    def _channel_nets(self, row, terminals):
        nets = []
        for slot in row:
            for terminal in terminals:
                net = self._slot_net(slot, terminal)
                if net not in nets:
                    nets.append(net)
        # the body track lies outermost so that it can run to the ring
        nets.sort(key=lambda net: net == self.body)
        return nets

    def _row_x(self, count, cuts):
        """Finger centres of one row and the centres of its tap columns."""
        half = self.finger.diffusion_half_width
        xs, taps = [], []
        for slot in range(count):
            if not xs:
                xs.append(0.0)
            elif slot in cuts:
                taps.append(tech.snap(xs[-1] + half + tech.COLUMN_SPACE + tech.RING_TAP / 2))
                xs.append(tech.snap(xs[-1] + self.column_pitch))
            else:
                xs.append(tech.snap(xs[-1] + self.pitch))
        return xs, taps

    def plan(self):
        """Places rows, tap columns and tracks, adding columns until every
        finger lies within TAP_REACH of a tap."""
        while True:
            self._place()
            over = [index for index in range(len(self.rows)) if self.reach(index) > tech.TAP_REACH]
            if not over:
                return self
            for index in over:
                count = len(self.rows[index])
                columns = self.columns[index] + 1
                while columns < count and column_cuts(count, columns) is None:
                    columns += 1
                if columns >= count:
                    raise ValueError(f"{self.cell}: no tap columns bring row {index} "
                                     f"within {tech.TAP_REACH} um of a tap")
                self.columns[index] = columns

    def reach(self, index):
        """Worst distance from row index's diffusion to a tap column or ring side."""
        half = self.finger.diffusion_half_width
        ring = self.frame()["ring"]
        spans = [(x - half, x + half) for row, _, _, x, _ in self.placed if row == index]
        taps = [ring[0], ring[2]] + [x for row, x, _, _ in self.taps if row == index]
        return tap_reach(spans, taps)

    def _place(self):
        finger = self.finger
        cursor = 0.0
        self.placed = []
        self.tracks = []
        self.taps = []
        for index, row in enumerate(self.rows):
            cuts = column_cuts(len(row), self.columns[index])
            xs, taps = self._row_x(len(row), cuts)
            gate_nets = self._channel_nets(row, ["g"])
            side_nets = self._channel_nets(row, ["s", "d"])
            # gate tracks, nearest the row last
            gate_y = {}
            top = cursor - tech.TRACK_PITCH / 2
            for k, net in enumerate(reversed(gate_nets)):
                gate_y[net] = top - k * tech.TRACK_PITCH
            lowest_gate = min(gate_y.values())
            row_y = lowest_gate - tech.CHANNEL_MARGIN - finger.gate_metal[3]
            side_y = {}
            first = row_y + finger.bbox[1] - tech.CHANNEL_MARGIN
            for k, net in enumerate(side_nets):
                side_y[net] = first - k * tech.TRACK_PITCH
            cursor = min(side_y.values()) - tech.TRACK_PITCH / 2 - 0.2
            for column, slot in enumerate(row):
                self.placed.append((index, column, slot, xs[column], row_y))
            centre = (finger.channel[1] + finger.channel[3]) / 2
            length = max(finger.w, tech.COLUMN_LENGTH)
            for x in taps:
                self.taps.append((index, x, tech.snap(row_y + centre - length / 2),
                                  tech.snap(row_y + centre + length / 2)))
            for net, y in gate_y.items():
                self.tracks.append(Track(net, y, 0, 0, f"g{index}"))
            for net, y in side_y.items():
                self.tracks.append(Track(net, y, 0, 0, f"sd{index}"))

    def frame(self):
        """Risers, ring box and the box through the ring's met1 centres."""
        finger = self.finger
        right = max(x for *_, x, _ in self.placed) + finger.bbox[2]
        left = min(x for *_, x, _ in self.placed) + finger.bbox[0]
        riser_nets = []
        for track in self.tracks:
            if track.net == self.body or track.net in self.risers:
                continue
            count = sum(1 for other in self.tracks if other.net == track.net)
            if count > 1 and track.net not in riser_nets:
                riser_nets.append(track.net)
        riser_x = {net: right + 0.7 + k * tech.RISER_PITCH for k, net in enumerate(riser_nets)}
        outer_right = right + 0.3
        if riser_x:
            outer_right = max(riser_x.values()) + tech.VIA2_PAD / 2
        top = max(t.y for t in self.tracks) + tech.TRACK_WIDTH / 2
        bottom = min(t.y for t in self.tracks) - tech.TRACK_WIDTH / 2
        inner = (left - tech.RING_CLEARANCE, bottom - tech.RING_CLEARANCE,
                 outer_right + tech.RING_CLEARANCE, top + tech.RING_CLEARANCE)
        half = tech.RING_TAP / 2
        ring = (inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half)
        return {"riser_x": riser_x, "inner": inner, "ring": ring}

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def _track(self, net, channel):
        for track in self.tracks:
            if track.net == net and track.channel == channel:
                return track
        raise KeyError((net, channel))

    def nets(self):
        return list(dict.fromkeys(track.net for track in self.tracks))

    def extent(self):
        """Outer edges of the ring, or of the n-well around a p array's ring."""
        ring = self.frame()["ring"]
        grow = tech.RING_TAP / 2 + (tech.NWELL_ENCLOSURE if self.kind == "p" else 0.0)
        return (ring[0] - grow, ring[1] - grow, ring[2] + grow, ring[3] + grow)

    def draw(self, ports, layout=None):
        self.plan()
        if layout is None:
            layout = Layout(self.cell)
        finger = self.finger
        spans = {}

        def touch(track, x):
            key = (track.net, track.channel)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

        # fingers, stubs and via1 pads
        for number, (row, column, slot, x, y) in enumerate(self.placed):
            layout.device(f"x{self.first + number}", self.kind, finger.w, finger.l, (x, y), finger.bbox)
            gate = self._track(self._slot_net(slot, "g"), f"g{row}")
            pad = finger.gate_metal
            half = min(finger.l - 0.04, tech.VIA1_PAD) / 2
            layout.paint("metal1", (x - half, y + pad[1], x + half, gate.y + tech.VIA1_PAD / 2))
            via1(layout, x, gate.y)
            touch(gate, x)
            for terminal, metal in (("s", finger.left_metal), ("d", finger.right_metal)):
                track = self._track(self._slot_net(slot, terminal), f"sd{row}")
                centre = x + (metal[0] + metal[2]) / 2
                layout.paint("metal1", (x + metal[0], track.y - tech.VIA1_PAD / 2,
                                        x + metal[2], y + metal[3]))
                via1(layout, centre, track.y)
                touch(track, centre)

        # tap columns, each strapped down to its row's body track
        for row, x, y0, y1 in self.taps:
            tap_strip(layout, self.kind, (x, y0 + tech.RING_TAP / 2), (x, y1 - tech.RING_TAP / 2))
            body = self._track(self.body, f"sd{row}")
            strap = tech.RING_METAL / 2
            layout.paint("metal1", (x - strap, body.y - tech.VIA1_PAD / 2, x + strap, y0 + 0.1))
            via1(layout, x, body.y)
            touch(body, x)

        # risers join the tracks of a net that has more than one; ring box
        frame = self.frame()
        riser_x = frame["riser_x"]
        inner = frame["inner"]
        if self.kind == "p":
            well = (inner[0] - tech.RING_TAP - tech.NWELL_ENCLOSURE,
                    inner[1] - tech.RING_TAP - tech.NWELL_ENCLOSURE,
                    inner[2] + tech.RING_TAP + tech.NWELL_ENCLOSURE,
                    inner[3] + tech.RING_TAP + tech.NWELL_ENCLOSURE)
            layout.paint("nwell", well)
        ring = draw_ring(layout, self.kind, inner, closed=self.guard)

        # tracks
        half = tech.TRACK_WIDTH / 2
        pad = tech.VIA1_PAD / 2
        for track in self.tracks:
            low, high = spans[(track.net, track.channel)]
            low -= pad
            high += pad
            if track.net == self.body:
                low = ring[0]
                via1(layout, ring[0], track.y)
                if not self.guard:
                    # the east strip has no ring to join it, so the track does
                    high = ring[2]
                    via1(layout, ring[2], track.y)
            if track.net in riser_x:
                high = riser_x[track.net] + tech.VIA2_PAD / 2
                via2(layout, riser_x[track.net], track.y)
            elif track.net in self.risers:
                high = self.risers[track.net] + tech.VIA2_PAD / 2
                via2(layout, self.risers[track.net], track.y)
            track.x0, track.x1 = low, high
            layout.paint("metal2", (low, track.y - half, high, track.y + half))
        for net, x in riser_x.items():
            ys = [t.y for t in self.tracks if t.net == net]
            layout.paint("metal3", (x - tech.RISER_WIDTH / 2, min(ys) - tech.VIA2_PAD / 2,
                                    x + tech.RISER_WIDTH / 2, max(ys) + tech.VIA2_PAD / 2))

        # port labels on the top cell's own tracks
        for port in ports:
            self.label(layout, port)
        self.ring = ring
        return layout

    def label(self, layout, port):
        track = next(t for t in self.tracks if t.net == port.name)
        half = tech.TRACK_WIDTH / 2
        middle = (track.x0 + track.x1) / 2
        # a track of one finger is shorter than the west label's inset
        x = min(track.x0 + 0.6, middle) if port.name in self.west else middle
        layout.label(port.name, "metal2", (x - 0.15, track.y - half, x + 0.15, track.y + half),
                     direction=port.direction)


# -----------------------------------------------------------------------------
# Arrays stacked in one cell
# -----------------------------------------------------------------------------

STACK_GAP = 2.0            # outer edge of one array's ring or well to the next
COLUMN_CLEARANCE = 1.0     # widest ring's east edge to the first shared column


class Stack:
    """MOS arrays one above another in one cell, each in its own ring.

    A net found in more than one array, a ring net too, runs on a met3
    column east of every ring and meets each of its tracks there.
    """

    def __init__(self, cell, arrays, columns=(), east=()):
        self.cell = cell
        self.arrays = arrays
        first = 0
        for array in arrays:
            array.plan()
            array.first = first
            first += len(array.placed)
        counts = {}
        for array in arrays:
            for net in array.nets():
                counts[net] = counts.get(net, 0) + 1
        # shared nets, and nets that the level above wires to from the east
        self.shared = [net for net, count in counts.items() if count > 1 or net in columns]
        missing = [net for net in columns if net not in counts]
        if missing:
            raise ValueError(f"{cell}: no array has net {', '.join(missing)} for a column")

        # the columns' places depend only on which nets they carry
        for array in arrays:
            array.risers = {net: 0.0 for net in self.shared if net in array.nets()}
            array.plan()
        edge = max(array.extent()[2] for array in arrays)
        self.columns = {net: tech.snap(edge + COLUMN_CLEARANCE + k * tech.RISER_PITCH)
                        for k, net in enumerate(self.shared)}

        # the arrays numbered in east share the widest one's east edge, which
        # leaves the space west of them free for the level above; the others
        # keep the cell's x frame. Each array goes below the one before.
        bad = [index for index in east if index not in range(len(arrays))]
        if bad:
            raise ValueError(f"{cell}: no array numbered {bad} to align east")
        shift = [tech.snap(edge - array.extent()[2]) if index in east else 0.0
                 for index, array in enumerate(arrays)]
        for array, dx in zip(arrays, shift):
            array.risers = {net: tech.snap(self.columns[net] - dx) for net in array.risers}
        self.origins = [(shift[0], 0.0)]
        for above, below, dx in zip(arrays, arrays[1:], shift[1:]):
            y = self.origins[-1][1] + above.extent()[1] - STACK_GAP - below.extent()[3]
            self.origins.append((dx, tech.snap(y)))

    def extent(self):
        """Outer box of every ring, well and shared column."""
        boxes = [(origin[0] + e[0], origin[1] + e[1], origin[0] + e[2], origin[1] + e[3])
                 for array, origin in zip(self.arrays, self.origins)
                 for e in [array.extent()]]
        east = max([box[2] for box in boxes]
                   + [x + tech.RISER_WIDTH / 2 for x in self.columns.values()])
        return (min(box[0] for box in boxes), min(box[1] for box in boxes), east,
                max(box[3] for box in boxes))

    def span(self, net):
        """Lowest and highest centre of the tracks that a column joins."""
        ys = [origin[1] + track.y
              for array, origin in zip(self.arrays, self.origins)
              for track in array.tracks if track.net == net]
        return min(ys), max(ys)

    def draw(self, ports):
        layout = Layout(self.cell)
        for array, origin in zip(self.arrays, self.origins):
            layout.origin = origin
            array.draw([], layout)
        layout.origin = (0.0, 0.0)

        # shared columns
        pad = tech.VIA2_PAD / 2
        for net, x in self.columns.items():
            low, high = self.span(net)
            layout.paint("metal3", (x - tech.RISER_WIDTH / 2, low - pad,
                                    x + tech.RISER_WIDTH / 2, high + pad))

        # labels in port order, each on the first array that has the net
        for port in ports:
            for array, origin in zip(self.arrays, self.origins):
                if port.name in array.nets():
                    layout.origin = origin
                    array.label(layout, port)
                    break
            else:
                raise ValueError(f"{self.cell}: port {port.name} has no track")
        layout.origin = (0.0, 0.0)
        return layout
