# =============================================================================
# opamp.py                 Two-stage Miller op-amp of the VGA
# =============================================================================

from .. import tech
from ..primitives.array import STACK_GAP, Stack
from ..primitives.base import (Capacitor, Port, Primitive, check_count, check_fields,
                               check_size, check_span)
from ..primitives.mos import Mirror, Pair, Row
from ..primitives.resistor import ResistorString
from .parts import PlainCap, Part, column_to, down_to, north_pins, wire4

CAP_GAP = 2.0              # the capacitor's and resistor's group to the rows east of it
TAP_DROP = 2.0             # the resistor's taps to the capacitor's top edge
TOP_REACH = 2.0            # the z wire inside the top plate's west edge
CC_UNITS_MAX = 16
CC_UNIT_MIN = 10.0         # the smallest unit that the wires reach inside its top plate
EAST = (1, 2)              # the stage and the pair share the stack's east edge


class Opamp(Primitive):
    """pfet input pair in its ring, nfet mirror load, pfet tail, nfet
    common-source second stage with a pfet current source, and a MIM Miller
    capacitor in series with a res_high_po nulling resistor.

    ib sinks the reference current from a diode-connected pfet, which the
    tail takes tail times and the second stage's source source times.

    The rows stand one above another; the stage and the pair, narrower than
    the load and the bias rows, share their east edge, and the resistor and
    the capacitor fill the space west of them.
    """

    def __init__(self, name, pair=(20, 2, 24), load=(12, 20), stage=(10, 1, 4),
                 mirror=(4, 2), tail=8, source=17, cc_unit=22.4, cc_units=4, cc_cols=2,
                 rz_segments=2, rz_length=2.3):
        # rows
        w1, l1, units = check_fields("pair", pair, ("w", "l", "units"))
        check_size(w1, l1, ("pair w", "pair l"))
        check_count("pair units", units, least=2, most=tech.PAIR_UNITS_MAX)
        w3, l3 = check_fields("load", load, ("w", "l"))
        check_size(w3, l3, ("load w", "load l"))
        w6, l6, fingers = check_fields("stage", stage, ("w", "l", "fingers"))
        check_size(w6, l6, ("stage w", "stage l"))
        check_count("stage fingers", fingers, most=tech.MIRROR_FINGERS_MAX)
        wb, lb = check_fields("mirror", mirror, ("w", "l"))
        check_size(wb, lb, ("mirror w", "mirror l"))
        check_count("tail", tail)
        check_count("source", source)
        if 1 + tail + source > tech.MIRROR_FINGERS_MAX:
            raise ValueError(f"tail {tail} and source {source} need {1 + tail + source} "
                             f"fingers in the bias row, over its {tech.MIRROR_FINGERS_MAX}")

        # the resistor's first and last taps must both end below its ring
        check_count("rz_segments", rz_segments, least=2, most=tech.STRING_SEGMENTS_MAX)
        if rz_segments % 2:
            raise ValueError(f"rz_segments must be even, so that both ends of the nulling "
                             f"resistor leave below its ring, not {rz_segments}")
        check_span("rz_length", rz_length, tech.RESISTOR_L_MIN, tech.RESISTOR_L_MAX,
                   "the longest segment signed off")

        # Miller capacitor
        check_count("cc_units", cc_units, most=CC_UNITS_MAX)
        check_count("cc_cols", cc_cols)
        if cc_units % cc_cols:
            raise ValueError(f"cc_units {cc_units} do not fill {cc_cols} columns of equal "
                             f"height")
        check_span("cc_unit", cc_unit, CC_UNIT_MIN, tech.MIM_SIDE_MAX,
                   least_reason="the smallest unit that the wires reach")

        self.name = name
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
        # C_c holds no ratio, so its units stand with no dummies
        self.cc = PlainCap(cc_unit, cc_units // cc_cols, cc_cols)
        # t0, the west tap, goes down to the capacitor; the east tap meets o1
        self.rz = Part("rz", ResistorString(f"{name}_rz", rz_segments, rz_length),
                       {"t0": "z", f"t{rz_segments}": "o1", "vss": "vss"})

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
                     columns=("vn", "vp", "ib"), east=EAST)

    def bands(self, stack):
        """Each array's box in the cell's frame, top first."""
        return [(ox + e[0], oy + e[1], ox + e[2], oy + e[3])
                for array, (ox, oy) in zip(stack.arrays, stack.origins)
                for e in [array.extent()]]

    def layout(self):
        stack = self.stack()
        layout = stack.draw([])
        north_pins(layout, stack, self.ports())
        bands = self.bands(stack)
        cap = self.cc
        string = self.rz.primitive
        ring = string.ring()
        outer = tech.RING_TAP / 2
        first_x, stub_y = string.stub_end(0)
        last_x = string.stub_end(string.segments)[0]

        # heights: the resistor's ring just under the top row, its taps, the
        # capacitor's top edge TAP_DROP under them, and the out wire in the
        # first gap between rows under the capacitor, or under it
        ry = tech.snap(bands[0][1] - STACK_GAP - ring[3] - outer)
        tap_y = tech.snap(ry + stub_y + tech.VIA2_PAD / 2)
        _, _, east, north = cap.extent()
        cy = tech.snap(tap_y - tech.VIA3_PAD / 2 - TAP_DROP - north)
        pad = tech.VIA3_PAD / 2
        gaps = [(high[1] + low[3]) / 2 for high, low in zip(bands, bands[1:])]
        under = [y for y in gaps if y < cy - pad]
        out_y = tech.snap(max(under) if under else cy - 2 * pad)

        # widths: the resistor over the first column's top plate, its west tap
        # TOP_REACH inside the plate's west edge; the group's east edge
        # CAP_GAP west of every row beside it
        mim = cap.mim
        dx = tech.snap(mim.top[0] + TOP_REACH - first_x)
        group_east = max(east, dx + ring[2] + outer)
        top = ry + ring[3] + outer
        bottom = out_y - pad
        beside = [band[0] for band in bands if band[1] < top and band[3] > bottom]
        cx = tech.snap(min(beside, default=bands[0][0]) - CAP_GAP - group_east)
        rx = cx + dx

        # resistor and capacitor
        layout.origin = (rx, ry)
        string.draw(layout)
        layout.origin = (0.0, 0.0)
        cap.draw(layout, (cx, cy), "cc")

        # z: the west tap down into the top row's first top plate
        z_x = rx + first_x
        down_to(layout, z_x, tap_y, "metal2")
        plate_top = cy + (cap.rows - 1) * cap.pitch()[1] + mim.top[3]
        half = tech.WIRE4_WIDTH / 2
        layout.paint("metal4", (z_x - half, plate_top - TOP_REACH, z_x + half,
                                tap_y + pad))

        # o1's column to the east tap
        x = column_to(layout, stack, "o1", tap_y)
        wire4(layout, x, rx + last_x, tap_y)
        down_to(layout, rx + last_x, tap_y, "metal2")

        # out's column to the bottom plates
        cap.bottom_to(layout, stack, "out", (cx, cy), out_y)

        # vss's column to the resistor's ring, at its west side's middle
        ring_x = rx + ring[0]
        ring_y = tech.snap(ry + (ring[1] + ring[3]) / 2)
        x = column_to(layout, stack, "vss", ring_y)
        wire4(layout, x, ring_x, ring_y)
        down_to(layout, ring_x, ring_y, "metal1")
        return layout
