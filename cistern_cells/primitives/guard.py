# =============================================================================
# guard.py                 Closed tap ring around a given box
# =============================================================================

from .. import tech
from ..magic import Layout
from .array import draw_ring
from .base import Port, Primitive, check_microns
from .mos import rail


class GuardRing(Primitive):
    """p+ ring to vss, or n+ ring in n-well to vdd, around a width x height box."""

    def __init__(self, name, kind, width, height):
        if kind not in ("n", "p"):
            raise ValueError(f"ring kind must be 'n' (p+ ring) or 'p' (n+ ring), not {kind!r}")
        least = 2 * 0.65
        for label, value in (("width", width), ("height", height)):
            check_microns(label, value)
            if value < least:
                raise ValueError(f"ring {label} must be at least {least} um, not {value!r}")
        self.name = name
        self.kind = kind
        self.width = width
        self.height = height

    def ports(self):
        return [Port(rail(self.kind), "inout")]

    def devices(self):
        return []

    def layout(self):
        layout = Layout(self.name)
        inner = (0.0, 0.0, self.width, self.height)
        if self.kind == "p":
            grow = tech.RING_TAP + tech.NWELL_ENCLOSURE
            layout.paint("nwell", (-grow, -grow, self.width + grow, self.height + grow))
        ring = draw_ring(layout, self.kind, inner)
        x = (ring[0] + ring[2]) / 2
        half = tech.RING_METAL / 2
        layout.label(rail(self.kind), "metal1", (x - 0.2, ring[1] - half, x + 0.2, ring[1] + half))
        return layout
