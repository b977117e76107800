# =============================================================================
# resistor.py              Tapped res_high_po_0p35 resistor string
# =============================================================================

from .. import tech
from ..magic import Layout
from .array import draw_ring, via1
from .base import Port, Primitive, Resistor, check_count, check_span

STUB_WIDTH = 0.32          # met2 from a tap's via1 out over the ring
STUB_REACH = 0.6           # a stub's end beyond the ring's outer edge
LABEL = 0.3


class ResistorString(Primitive):
    """Equal segments in series, a tap after each, a dummy at each row end."""

    def __init__(self, name, segments, length):
        check_count("segments", segments, least=2, most=tech.STRING_SEGMENTS_MAX)
        check_span("length", length, tech.RESISTOR_L_MIN, tech.RESISTOR_L_MAX,
                   "the longest segment signed off")
        self.name = name
        self.segments = segments
        self.length = length
        self.segment = tech.Segment(length)
        self.pitch = tech.snap(tech.RESISTOR_WIDTH + tech.SEGMENT_SPACE)

    def taps(self):
        return [f"t{k}" for k in range(self.segments + 1)]

    def ports(self):
        return [Port(tap, "inout") for tap in self.taps()] + [Port("vss", "inout")]

    def devices(self):
        devices = [Resistor(f"R{k}", self.length, 1, p=f"t{k}", m=f"t{k - 1}", b="vss")
                   for k in range(1, self.segments + 1)]
        devices += [Resistor(f"RD{k}", self.length, 1, p="vss", m="vss", b="vss")
                    for k in (1, 2)]
        return devices

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def column_x(self, index):
        """Centre of column index: 0 and segments + 1 are the dummies."""
        return tech.snap(index * self.pitch)

    def tap_place(self, k):
        """Where tap k meets the string: (x, 'top' or 'bottom')."""
        if k == 0:
            return self.column_x(1), "bottom"
        end = "top" if k % 2 else "bottom"
        if k == self.segments:
            return self.column_x(k), end
        return tech.snap((self.column_x(k) + self.column_x(k + 1)) / 2), end

    def pad(self, index, end):
        x = self.column_x(index)
        x0, y0, x1, y1 = self.segment.top_metal if end == "top" else self.segment.bottom_metal
        return (x + x0, y0, x + x1, y1)

    def inner(self):
        """The ring's inner edges."""
        x0, y0, x1, y1 = self.segment.bbox
        clear = tech.RING_CLEARANCE
        return (self.column_x(0) + x0 - clear, y0 - clear,
                self.column_x(self.segments + 1) + x1 + clear, y1 + clear)

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def ring(self):
        """The box through the centres of the ring's strips."""
        x0, y0, x1, y1 = self.inner()
        half = tech.RING_TAP / 2
        return (x0 - half, y0 - half, x1 + half, y1 + half)

    def stub_end(self, k):
        """Where tap k's met2 stub ends beyond the ring: (x, y)."""
        x, end = self.tap_place(k)
        ring = self.ring()
        outer = tech.RING_TAP / 2
        if end == "top":
            return x, tech.snap(ring[3] + outer + STUB_REACH)
        return x, tech.snap(ring[1] - outer - STUB_REACH)

    def layout(self):
        layout = Layout(self.name)
        self.draw(layout, labels=True)
        return layout

    def draw(self, layout, labels=False):
        """Segments, ring and tap stubs into layout, at its origin."""
        segment = self.segment
        parameters = (f"w {tech.RESISTOR_WIDTH:g} l {tech.snap(self.length):g} nx 1 m 1 "
                      f"guard 0 full_metal 1 vias 1")

        # segments, dummies at both ends
        for index in range(self.segments + 2):
            name = "xd0" if index == 0 else "xd1" if index == self.segments + 1 else f"xr{index}"
            corner = (self.column_x(index) + segment.bbox[0], segment.bbox[1])
            layout.gencell(name, tech.RESISTOR, parameters, corner)

        # ring, and the dummies' ends tied to it
        ring = draw_ring(layout, "n", self.inner())
        for index, side in ((0, ring[0]), (self.segments + 1, ring[2])):
            for end in ("top", "bottom"):
                x0, y0, x1, y1 = self.pad(index, end)
                layout.paint("metal1", (min(x0, side), y0, max(x1, side), y1))

        # series joints, alternately at the top and the bottom
        for k in range(1, self.segments):
            end = "top" if k % 2 else "bottom"
            left = self.pad(k, end)
            right = self.pad(k + 1, end)
            layout.paint("metal1", (left[0], left[1], right[2], left[3]))

        # taps on met2 out over the ring
        half = STUB_WIDTH / 2
        for k, name in enumerate(self.taps()):
            x, end = self.tap_place(k)
            x0, y0, x1, y1 = self.pad(1, end)
            y = tech.snap((y0 + y1) / 2)
            via1(layout, x, y)
            _, far = self.stub_end(k)
            if end == "top":
                layout.paint("metal2", (x - half, y - half, x + half, far))
                label = (x - LABEL / 2, far - LABEL, x + LABEL / 2, far)
            else:
                layout.paint("metal2", (x - half, far, x + half, y + half))
                label = (x - LABEL / 2, far, x + LABEL / 2, far + LABEL)
            if labels:
                layout.label(name, "metal2", label)

        # vss on the ring's west side
        if labels:
            middle = (ring[1] + ring[3]) / 2
            layout.label("vss", "metal1", (ring[0] - LABEL / 2, middle - LABEL / 2,
                                           ring[0] + LABEL / 2, middle + LABEL / 2))
