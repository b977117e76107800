# =============================================================================
# opamp.py                 Two-stage Miller op-amp of the VGA
# =============================================================================

from .. import tech
from ..primitives.array import Stack
from ..primitives.base import Port, Primitive, check_count
from ..primitives.capacitor import CapArray
from ..primitives.mos import Mirror, Pair, Row
from ..primitives.resistor import ResistorString
from .parts import Part, column_to, down_to, string_ring_to, wire4

GAP = 3.0                  # column east edge to the resistor's ring, ring to capacitor


class Opamp(Primitive):
    """pfet input pair in its ring, nfet mirror load, pfet tail, nfet
    common-source second stage with a pfet current source, and a MIM Miller
    capacitor in series with a res_high_po nulling resistor.

    ib sinks the reference current from a diode-connected pfet, which the
    tail takes tail times and the second stage's source source times.
    """

    def __init__(self, name, pair=(20, 2, 12), load=(12, 20), stage=(10, 1, 4),
                 mirror=(4, 2), tail=6, source=18, cc_unit=22.4, cc_units=4,
                 rz_segments=2, rz_length=2.3):
        # the resistor's first and last taps must both end below its ring
        check_count("rz_segments", rz_segments, least=2)
        if rz_segments % 2:
            raise ValueError(f"rz_segments must be even, so that both ends of the nulling "
                             f"resistor leave below its ring, not {rz_segments}")
        check_count("cc_units", cc_units)
        self.name = name
        w1, l1, units = pair
        w3, l3 = load
        w6, l6, fingers = stage
        wb, lb = mirror
        self.parts = [
            Part("load", Mirror(f"{name}_load", "n", w3, l3, ratios=(1,), fingers=2),
                 {"ref": "x", "out1": "o1", "vss": "vss"}),
            Part("stage", Row(f"{name}_stage", "n", w6, l6, {"M6": (fingers, "d", "g", "vss")}),
                 {"d": "out", "g": "o1", "vss": "vss"}),
            Part("pair", Pair(f"{name}_pair", "p", w1, l1, units=units),
                 {"ga": "vn", "gb": "vp", "da": "x", "db": "o1", "s": "t", "vdd": "vdd"}),
            Part("bias", Mirror(f"{name}_bias", "p", wb, lb, ratios=(tail, source),
                                fingers=1 + tail + source),
                 {"ref": "ib", "out1": "t", "out2": "out", "vdd": "vdd"}),
        ]
        self.cc = Part("cc", CapArray(f"{name}_cc", cc_unit, (cc_units,)),
                       {"top": "z", "b0": "out", "vss": "vss"})
        self.rz = Part("rz", ResistorString(f"{name}_rz", rz_segments, rz_length),
                       {"t0": "o1", f"t{rz_segments}": "z", "vss": "vss"})

    def ports(self):
        return [Port("vn", "in"), Port("vp", "in"), Port("out", "out"), Port("ib", "inout"),
                Port("vdd", "inout"), Port("vss", "inout")]

    def devices(self):
        devices = []
        for part in self.parts + [self.cc, self.rz]:
            devices += part.devices()
        return devices

    def stack(self):
        return Stack(self.name, [part.array(self.name) for part in self.parts])

    def layout(self):
        stack = self.stack()
        layout = stack.draw(self.ports())
        west, south, east, north = stack.extent()
        cap = self.cc.primitive
        string = self.rz.primitive

        # capacitor: top flush with the stack's, west of it the resistor,
        # whose first and last taps end level with the top-plate bus
        ring = string.ring()
        rx = tech.snap(east + GAP - ring[0] + tech.RING_TAP / 2)
        cx = tech.snap(rx + ring[2] + tech.RING_TAP / 2 + GAP - cap.extent()[0])
        cy = tech.snap(north - cap.extent()[3])
        y_z = tech.snap(cy + cap.top_bus_y())
        ry = tech.snap(y_z - string.stub_end(0)[1])

        layout.origin = (cx, cy)
        cap.draw(layout)
        layout.origin = (rx, ry)
        string.draw(layout)
        layout.origin = (0.0, 0.0)

        # o1 to the resistor's first tap, its last tap to the top plate
        first_x = rx + string.stub_end(0)[0]
        last_x = rx + string.stub_end(string.segments)[0]
        tap_y = ry + string.stub_end(0)[1] + tech.VIA2_PAD / 2
        x = column_to(layout, stack, self.rz.net("t0"), tap_y)
        wire4(layout, x, first_x, tap_y)
        down_to(layout, first_x, tap_y, "metal2")
        down_to(layout, last_x, tap_y, "metal2")
        wire4(layout, last_x, cx + cap.extent()[0] + tech.VIA3_PAD / 2, tap_y)

        # out to the bottom plate's bus, at its west end
        bus_x = cx + cap.extent()[0] + tech.VIA3_PAD / 2
        bus_y = cy + cap.bus_y(0)
        x = column_to(layout, stack, "out", bus_y)
        wire4(layout, x, bus_x, bus_y)
        down_to(layout, bus_x, bus_y, "metal1")

        # vss to the dummy ring's corner unit and to the resistor's ring
        dummy_x, dummy_y = cap.top_centre(0, 0)
        x = column_to(layout, stack, "vss", cy + dummy_y)
        wire4(layout, x, cx + dummy_x, cy + dummy_y)
        string_ring_to(layout, stack, string, (rx, ry))
        return layout
