# =============================================================================
# parts.py                 Primitives placed in a block, nets renamed
# =============================================================================

from dataclasses import replace

from .. import tech
from ..magic import microns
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

PIN_RISE = 1.0             # the stack's top edge to its ports' column ends
PIN_SIZE = 0.4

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


def north_pins(layout, stack, ports):
    """Runs each port's met3 column up past the stack's top edge and labels
    the port on its end, where the level above continues it; returns the
    ends' y."""
    top = tech.snap(stack.extent()[3] + PIN_RISE)
    half = tech.RISER_WIDTH / 2
    for port in ports:
        if port.name not in stack.columns:
            raise ValueError(f"{stack.cell}: port {port.name} has no column to bring out")
        x = stack.columns[port.name]
        low, _ = stack.span(port.name)
        layout.paint("metal3", (x - half, low - tech.VIA2_PAD / 2, x + half, top))
        layout.label(port.name, "metal3", (x - half, top - PIN_SIZE, x + half, top),
                     direction=port.direction)
    return top


# -----------------------------------------------------------------------------
# MIM units without dummies, for a capacitor that holds no ratio
# -----------------------------------------------------------------------------

PLAIN_WEST = 1.5           # metal3 of the bottom plate west of the first units
PLAIN_GAP = 2.0            # plate to plate, both ways


class PlainCap:
    """cap_mim_m3_1 units in rows and columns, the bottom plates on one
    metal3 shape and the top plates joined in metal4."""

    def __init__(self, side, rows, cols):
        self.side = side
        self.rows = rows
        self.cols = cols
        self.mim = tech.MimUnit(side)

    @property
    def units(self):
        return self.rows * self.cols

    def pitch(self):
        plate = self.mim.plate
        return tech.snap(plate[2] + PLAIN_GAP), tech.snap(plate[3] + PLAIN_GAP)

    def extent(self):
        """The bottom plate's metal3, relative to the first unit's corner."""
        px, py = self.pitch()
        plate = self.mim.plate
        return (-PLAIN_WEST, 0.0, tech.snap((self.cols - 1) * px + plate[2]),
                tech.snap((self.rows - 1) * py + plate[3]))

    def draw(self, layout, origin, prefix):
        """Units at origin, named prefix<row>_<column>; returns the west
        edge of the first column's top plates."""
        x0, y0 = origin
        px, py = self.pitch()
        mim = self.mim
        for r in range(self.rows):
            for c in range(self.cols):
                layout.gencell(f"{prefix}{r}_{c}", tech.MIM,
                               f"w {microns(self.side)} l {microns(self.side)} nx 1 ny 1",
                               (x0 + c * px, y0 + r * py))

        # bottom plates, one metal3 shape under every unit and gap
        west, south, east, north = self.extent()
        layout.paint("metal3", (x0 + west, y0 + south, x0 + east, y0 + north))

        # top plates: a strap up each column, and a bus along the channel
        # above the lowest row, clear of the bottom plates' metal4 columns
        strap = tech.CAP_STRAP_WIDTH / 2
        centre_x = [tech.snap(x0 + c * px + (mim.top[0] + mim.top[2]) / 2)
                    for c in range(self.cols)]
        bus_y = tech.snap(y0 + mim.plate[3] + PLAIN_GAP / 2)
        for x in centre_x:
            top = max(y0 + (self.rows - 1) * py + mim.top[1] + 0.1, bus_y + strap)
            layout.paint("metal4", (x - strap, y0 + mim.top[3] - 0.1, x + strap, top))
        layout.paint("metal4", (centre_x[0] - strap, bus_y - strap,
                                centre_x[-1] + strap, bus_y + strap))
        return x0 + mim.top[0]

    def bottom_to(self, layout, stack, net, origin, y):
        """Wires net's column at y to the bottom plates' metal3 west of the
        units drawn at origin; a y beyond the plates' span stretches that
        metal3's west strip to it."""
        x = column_to(layout, stack, net, y)
        west, south, _, north = self.extent()
        bottom_x = tech.snap(origin[0] - PLAIN_WEST / 2)
        pad = tech.VIA3_PAD / 2
        low, high = origin[1] + south, origin[1] + north
        if not low + pad <= y <= high - pad:
            layout.paint("metal3", (origin[0] + west, min(low, y - pad), origin[0],
                                    max(high, y + pad)))
        wire4(layout, x, bottom_x, y)
        down_to(layout, bottom_x, y, "metal3")
