# =============================================================================
# opamp.py                 Two-stage Miller op-amp of the VGA
# =============================================================================

from .. import tech
from ..primitives.array import Stack
from ..primitives.base import Capacitor, Port, Primitive, check_count, check_span
from ..primitives.mos import Mirror, Pair, Row
from ..primitives.resistor import ResistorString
from .parts import (PLAIN_WEST, Part, PlainCap, column_to, down_to, north_pins, place_string,
                    string_ring_to, wire4)

GAP = 3.0                  # column east edge to the resistor's ring, ring to capacitor
WIRE_OFFSET = 4.0          # out's wire under z's, both to the capacitor's lowest unit
CC_UNITS_MAX = 16
CC_UNIT_MIN = 10.0         # the two wires reach a unit inside its top plate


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
        check_count("cc_units", cc_units, most=CC_UNITS_MAX)
        check_span("cc_unit", cc_unit, CC_UNIT_MIN, tech.MIM_SIDE_MAX,
                   least_reason="the smallest unit that the wires reach")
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
        # C_c holds no ratio, so its units stand in one column with no dummies
        self.cc = PlainCap(cc_unit, cc_units, 1)
        self.rz = Part("rz", ResistorString(f"{name}_rz", rz_segments, rz_length),
                       {"t0": "o1", f"t{rz_segments}": "z", "vss": "vss"})

    def ports(self):
        return [Port("vn", "in"), Port("vp", "in"), Port("out", "out"), Port("ib", "inout"),
                Port("vdd", "inout"), Port("vss", "inout")]

    def devices(self):
        devices = []
        for part in self.parts + [self.rz]:
            devices += part.devices()
        devices.append(Capacitor("cc_C0", self.cc.side, self.cc.side, self.cc.units,
                                 top="z", bottom="out"))
        return devices

    def stack(self):
        return Stack(self.name, [part.array(self.name) for part in self.parts],
                     columns=("vn", "vp", "ib"))

    def layout(self):
        stack = self.stack()
        layout = stack.draw([])
        north_pins(layout, stack, self.ports())
        west, south, east, north = stack.extent()
        cap = self.cc
        string = self.rz.primitive

        # resistor east of the columns, both taps below its ring
        origin = place_string(layout, stack, string, GAP)
        rx, ry = origin
        ring = string.ring()
        first_x = rx + string.stub_end(0)[0]
        last_x = rx + string.stub_end(string.segments)[0]
        tap_y = tech.snap(ry + string.stub_end(0)[1] + tech.VIA2_PAD / 2)

        # capacitor east of the ring, its top row on the taps' level, or as
        # near as keeps its top under the stack's
        plate = cap.mim.plate
        _, py = cap.pitch()
        centre = min(tap_y, north - plate[3] / 2)
        cx = tech.snap(rx + ring[2] + tech.RING_TAP / 2 + GAP + PLAIN_WEST)
        cy = tech.snap(centre - plate[3] / 2 - (cap.rows - 1) * py)
        top_west = cap.draw(layout, (cx, cy), "cc")

        # o1 to the resistor's first tap, its last tap to the top plates
        x = column_to(layout, stack, self.rz.net("t0"), tap_y)
        wire4(layout, x, first_x, tap_y)
        down_to(layout, first_x, tap_y, "metal2")
        down_to(layout, last_x, tap_y, "metal2")
        wire4(layout, last_x, top_west + 1.0, tap_y)

        # out to the bottom plates' metal3 west of the units
        cap.bottom_to(layout, stack, "out", (cx, cy), tech.snap(tap_y - WIRE_OFFSET))

        # vss to the resistor's ring
        string_ring_to(layout, stack, string, origin)
        return layout
