# =============================================================================
# vcm.py                   Filtered mid-supply reference of the VGA
# =============================================================================

from .. import tech
from ..primitives.array import Stack, via1
from ..primitives.base import (Capacitor, Port, Primitive, check_count, check_fields,
                               check_size, check_span)
from ..primitives.capacitor import grid_shape
from ..primitives.mos import Row
from ..primitives.resistor import ResistorString
from ..primitives.switch import PseudoResistor
from .parts import (PLAIN_WEST, Part, PlainCap, column_to, north_pins, place_string,
                    string_ring_to, stub_to, wire4)

GAP = 3.0                  # column east edge to the resistor's ring, ring to capacitor
WIRE_OFFSET = 4.0          # vp and the capacitor's vss wire either side of the ring's middle
CAP_UNITS_MAX = 16
CAP_SIDE_MIN = 10.0        # the two wires reach the lowest unit inside its top plate
LENGTH_MIN = 5.0           # and cross the resistor's ring between its stubs


class Vcm(Primitive):
    """res_high_po divider, a pseudo-resistor from its tap to vp, a MIM
    capacitor from vp to vss, and a pfet reset across the pseudo-resistor.

    The divider has `segments` equal segments from vss to vdd, and vp is
    filtered from tap `tap`, tap / segments of vdd. The pseudo-resistor's
    two diode-connected pfets and the reset pfet share one n-well tied to
    the tap, so no junction on vp faces a rail. rstn, the inverse of rst,
    is made in the cell and turns the reset on while rst is high.

    vp is a port of this cell, because the VGA wires it to the op-amp; it
    is no pin of the VGA, where it is labelled only.
    """

    def __init__(self, name, segments=20, tap=9, length=50.0, pseudo=(1.0, 1.0),
                 logic=(1.0, 0.5), cap_units=4, cap_side=28.0):
        for label, size in (("pseudo", pseudo), ("logic", logic)):
            w, l = check_fields(label, size, ("w", "l"))
            check_size(w, l, (f"{label} w", f"{label} l"))
        check_count("segments", segments, least=2, most=tech.STRING_SEGMENTS_MAX)
        check_span("length", length, LENGTH_MIN, tech.RESISTOR_L_MAX,
                   "the longest segment signed off", "the shortest that the wires cross")
        check_count("tap", tap, least=1, most=segments - 1)
        # tap k leaves above the ring for odd k and below it for even k;
        # the tap's wire and vdd's must reach their stubs on opposite sides
        if tap % 2 == segments % 2:
            raise ValueError(f"tap {tap} and segments {segments} must differ in parity, so "
                             f"that the tap and vdd leave the resistor on opposite sides")
        check_count("cap_units", cap_units, most=CAP_UNITS_MAX)
        check_span("cap_side", cap_side, CAP_SIDE_MIN, tech.MIM_SIDE_MAX,
                   least_reason="the smallest unit that the wires reach")
        self.name = name
        self.segments = segments
        self.tap = tap
        self.cap_units = cap_units
        self.cap_side = cap_side
        self.cap = PlainCap(cap_side, *grid_shape(cap_units))
        self.pseudo = Part("pr", PseudoResistor(f"{name}_pr", *pseudo, reset_kind="p"), {
            "a": "tap", "b": "vp", "w": "tap", "rstn": "rstn"})
        self.parts = [
            self.pseudo,
            Part("ip", Row(f"{name}_ip", "p", *logic, {"MP": (1, "rstn", "rst", "vdd")}),
                 {"rstn": "rstn", "rst": "rst", "vdd": "vdd"}),
            Part("in", Row(f"{name}_in", "n", *logic, {"MN": (1, "rstn", "rst", "vss")}),
                 {"rstn": "rstn", "rst": "rst", "vss": "vss"}),
        ]
        self.r = Part("r", ResistorString(f"{name}_r", segments, length),
                      {"t0": "vss", f"t{tap}": "tap", f"t{segments}": "vdd", "vss": "vss"})

    @property
    def ratio(self):
        """The designed tap as a fraction of vdd."""
        return self.tap / self.segments

    def ports(self):
        return [Port("rst", "in"), Port("vp", "inout"), Port("vdd", "inout"),
                Port("vss", "inout")]

    def devices(self):
        devices = []
        for part in self.parts + [self.r]:
            devices += part.devices()
        devices.append(Capacitor("CR", self.cap_side, self.cap_side, self.cap_units,
                                 top="vp", bottom="vss"))
        return devices

    def stack(self):
        arrays = []
        for part in self.parts:
            arrays += part.arrays(self.name)
        return Stack(self.name, arrays, columns=("tap", "vp", "vss", "vdd"))

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def layout(self):
        stack = self.stack()
        layout = stack.draw([])
        north_pins(layout, stack, self.ports())

        # resistor east of the columns, the tap and vdd to their stubs on
        # opposite sides of its ring, and t0 to the ring where its stub
        # crosses the ring's south side
        string = self.r.primitive
        ring = string.ring()
        rx, ry = place_string(layout, stack, string, GAP)
        for k in (self.tap, self.segments):
            stub_to(layout, stack, self.r, (rx, ry), k)
        t0_x, _ = string.stub_end(0)
        via1(layout, rx + t0_x, ry + ring[1])
        string_ring_to(layout, stack, string, (rx, ry))

        # capacitor east of the ring, its lowest row centred on the ring
        middle = tech.snap(ry + (ring[1] + ring[3]) / 2)
        cx = tech.snap(rx + ring[2] + tech.RING_TAP / 2 + GAP + PLAIN_WEST)
        cy = tech.snap(middle - self.cap.mim.plate[3] / 2)
        top_west = self.cap.draw(layout, (cx, cy), "cr")

        # vp to the first top plate, vss to the metal3 west of the plates
        y = tech.snap(middle + WIRE_OFFSET)
        x = column_to(layout, stack, "vp", y)
        wire4(layout, x, top_west + 1.0, y)
        self.cap.bottom_to(layout, stack, "vss", (cx, cy), tech.snap(middle - WIRE_OFFSET))

        # the tap labelled on its column, so that benches can probe it
        half = tech.RISER_WIDTH / 2
        x = stack.columns["tap"]
        low, _ = stack.span("tap")
        layout.label("tap", "metal3", (x - half, low - 0.15, x + half, low + 0.15), port=False)
        return layout
