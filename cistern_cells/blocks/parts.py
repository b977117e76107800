# =============================================================================
# parts.py                 Primitives placed in a block, nets renamed
# =============================================================================

from dataclasses import replace

from .. import tech
from ..primitives.array import MosArray, Slot, via1, via2, via3
from ..primitives.base import Capacitor, Device, Resistor
from ..primitives.mos import rail

NET_FIELDS = {Device: ("d", "g", "s", "b"), Capacitor: ("top", "bottom"),
              Resistor: ("p", "m", "b")}


class Part:
    """One primitive in a block: its devices and rows under the block's nets.

    nets maps the primitive's port and inner nets to the block's; a net
    not named keeps its name with the part's prefix, so two parts' inner
    nets never meet.
    """

    def __init__(self, prefix, primitive, nets):
        self.prefix = prefix
        self.primitive = primitive
        self.nets = dict(nets)
        ports = set(primitive.port_names())
        unknown = [net for net in self.nets if net not in ports]
        if unknown:
            raise ValueError(f"{primitive.name} has no port {', '.join(unknown)}")

    def net(self, name):
        if name is None:
            return None
        return self.nets.get(name, f"{self.prefix}_{name}")

    def devices(self):
        devices = []
        for device in self.primitive.devices():
            fields = {field: self.net(getattr(device, field)) for field in NET_FIELDS[type(device)]}
            devices.append(replace(device, name=f"{self.prefix}_{device.name}", **fields))
        return devices

    def _rows(self, rows):
        return [[Slot(slot.device, g=self.net(slot.g), s=self.net(slot.s), d=self.net(slot.d))
                 for slot in row] for row in rows]

    def array(self, cell):
        """The part's MOS rows as one array of the block's cell."""
        primitive = self.primitive
        return MosArray(cell, primitive.kind, primitive.w, primitive.l,
                        self._rows(primitive.slots()), self.net(rail(primitive.kind)),
                        primitive.guard)

    def arrays(self, cell):
        """Every MOS array of the part, for primitives drawn as several."""
        if hasattr(self.primitive, "slots"):
            return [self.array(cell)]
        arrays = []
        for array in self.primitive.arrays():
            renamed = MosArray(cell, array.kind, array.finger.w, array.finger.l,
                               self._rows(array.rows), self.net(array.body), array.guard)
            renamed.west |= {self.net(net) for net in array.west}
            arrays.append(renamed)
        return arrays


# -----------------------------------------------------------------------------
# Wires between parts
# -----------------------------------------------------------------------------

def wire4(layout, x0, x1, y):
    """A horizontal metal4 wire, ends on via3 pads' centres."""
    half = tech.WIRE4_WIDTH / 2
    low, high = min(x0, x1), max(x0, x1)
    pad = tech.VIA3_PAD / 2
    layout.paint("metal4", (low - pad, y - half, high + pad, y + half))


def down_to(layout, x, y, metal):
    """Vias from metal4 down to metal at (x, y)."""
    via3(layout, x, y)
    if metal in ("metal2", "metal1"):
        via2(layout, x, y)
    if metal == "metal1":
        via1(layout, x, y)


def column_to(layout, stack, net, y):
    """Stretches net's met3 column to y and puts a via3 on it there."""
    x = stack.columns[net]
    low, high = stack.span(net)
    pad = tech.VIA3_PAD / 2
    half = tech.RISER_WIDTH / 2
    layout.paint("metal3", (x - half, min(low, y) - pad, x + half, max(high, y) + pad))
    via3(layout, x, y)
    return x


def string_ring_to(layout, stack, string, origin, net="vss"):
    """Wires a resistor string's ring, at its west side's middle, to net's column."""
    ring = string.ring()
    x = origin[0] + ring[0]
    y = tech.snap(origin[1] + (ring[1] + ring[3]) / 2)
    column = column_to(layout, stack, net, y)
    wire4(layout, column, x, y)
    down_to(layout, x, y, "metal1")


def place_string(layout, stack, string, gap):
    """Draws a resistor string gap east of the stack's columns, its ring's
    top 2 um under the stack's, and returns its origin."""
    _, _, east, north = stack.extent()
    ring = string.ring()
    x = tech.snap(east + gap - ring[0] + tech.RING_TAP / 2)
    y = tech.snap(north - ring[3] - tech.RING_TAP / 2 - 2.0)
    layout.origin = (x, y)
    string.draw(layout)
    layout.origin = (0.0, 0.0)
    return x, y


def stub_to(layout, stack, part, origin, k):
    """Wires tap k of a resistor string part to its net's column, at the
    end of the tap's stub beyond the ring."""
    tap_x, tap_y = part.primitive.stub_end(k)
    towards = 1 if tap_y > 0 else -1
    x, y = origin[0] + tap_x, tech.snap(origin[1] + tap_y - towards * tech.VIA2_PAD / 2)
    column = column_to(layout, stack, part.net(f"t{k}"), y)
    wire4(layout, column, x, y)
    down_to(layout, x, y, "metal2")
