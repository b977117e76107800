# =============================================================================
# switch.py                Binary-weighted switch bank and pseudo-resistor
# =============================================================================

from .array import MosArray, Slot, Stack
from .base import Device, Port, Primitive, check_count, check_size

BITS_MAX = 5
UNIT_FINGERS_MAX = 4
SWITCH_FINGERS_MAX = 64    # both sides of every bit, in one row


class SwitchBank(Primitive):
    """Per bit an nfet from plate p<i> to in and one to vss, 2^i units each.

    A local inverter makes each bit's complement, so b<i> high connects the
    plate to in and b<i> low connects it to vss.
    """

    def __init__(self, name, bits, w, l, unit=1, inverter_w=1.0, inverter_l=0.5):
        check_count("bits", bits, most=BITS_MAX)
        check_size(w, l)
        check_count("fingers for each unit", unit, most=UNIT_FINGERS_MAX)
        check_size(inverter_w, inverter_l)
        fingers = 2 * (2 ** bits - 1) * unit
        if fingers > SWITCH_FINGERS_MAX:
            raise ValueError(f"{bits} bits of {unit} fingers a unit need {fingers} switch "
                             f"fingers, over the {SWITCH_FINGERS_MAX} that one row holds")
        self.name = name
        self.bits = bits
        self.w = w
        self.l = l
        self.unit = unit
        self.inverter_w = inverter_w
        self.inverter_l = inverter_l

    def weight(self, bit):
        return 2 ** bit

    def ports(self):
        return ([Port("in", "in")] + [Port(f"b{bit}", "in") for bit in range(self.bits)]
                + [Port(f"p{bit}", "inout") for bit in range(self.bits)]
                + [Port("vdd", "inout"), Port("vss", "inout")])

    def devices(self):
        devices = []
        for bit in range(self.bits):
            fingers = self.weight(bit) * self.unit
            plate, gate, complement = f"p{bit}", f"b{bit}", f"bn{bit}"
            devices += [
                Device(f"MS{bit}", "n", self.w, self.l, 1, fingers,
                       d=plate, g=gate, s="in", b="vss"),
                Device(f"MG{bit}", "n", self.w, self.l, 1, fingers,
                       d=plate, g=complement, s="vss", b="vss"),
                Device(f"MN{bit}", "n", self.inverter_w, self.inverter_l, 1, 1,
                       d=complement, g=gate, s="vss", b="vss"),
                Device(f"MP{bit}", "p", self.inverter_w, self.inverter_l, 1, 1,
                       d=complement, g=gate, s="vdd", b="vdd"),
            ]
        devices += [
            Device("MDS", "n", self.w, self.l, 1, 2, d="vss", g="vss", s="vss", b="vss"),
            Device("MDN", "n", self.inverter_w, self.inverter_l, 1, 2,
                   d="vss", g="vss", s="vss", b="vss"),
            Device("MDP", "p", self.inverter_w, self.inverter_l, 1, 2,
                   d="vdd", g="vdd", s="vdd", b="vdd"),
        ]
        return devices

    def arrays(self):
        # The widest bits sit next to the in and vss labels at the row's west
        # end, where a track's resistance weighs most on a bit's R_on.
        switches = [Slot(None)]
        for bit in reversed(range(self.bits)):
            fingers = self.weight(bit) * self.unit
            plate = f"p{bit}"
            switches += [Slot(f"S{bit}", g=f"b{bit}", s="in", d=plate),
                         Slot(f"G{bit}", g=f"bn{bit}", s="vss", d=plate)] * fingers
        switches.append(Slot(None))
        inverters = {"n": [Slot(None)], "p": [Slot(None)]}
        for bit in range(self.bits):
            for kind, rail in (("n", "vss"), ("p", "vdd")):
                inverters[kind].append(Slot(f"{kind.upper()}{bit}", g=f"b{bit}", s=rail,
                                            d=f"bn{bit}"))
        for kind in inverters:
            inverters[kind].append(Slot(None))
        array = MosArray(self.name, "n", self.w, self.l, [switches], "vss")
        array.west.add("in")
        return [
            array,
            MosArray(self.name, "n", self.inverter_w, self.inverter_l, [inverters["n"]], "vss"),
            MosArray(self.name, "p", self.inverter_w, self.inverter_l, [inverters["p"]], "vdd"),
        ]

    def layout(self):
        return Stack(self.name, self.arrays()).draw(self.ports())


class PseudoResistor(Primitive):
    """Two diode-connected pfets in series from a to b in an n-well of their own.

    The well is the port w. An nfet across a and b, gated by rst, is drawn
    when reset is set.
    """

    def __init__(self, name, w, l, reset=True, reset_w=1.0, reset_l=0.5):
        check_size(w, l)
        if not isinstance(reset, bool):
            raise ValueError(f"reset must be True or False, not {reset!r}")
        check_size(reset_w, reset_l)
        self.name = name
        self.w = w
        self.l = l
        self.reset = reset
        self.reset_w = reset_w
        self.reset_l = reset_l

    def ports(self):
        ports = [Port("a", "inout"), Port("b", "inout"), Port("w", "inout")]
        if self.reset:
            ports += [Port("rst", "in"), Port("vss", "inout")]
        return ports

    def devices(self):
        devices = [
            Device("MA", "p", self.w, self.l, 1, 1, d="m", g="m", s="a", b="w"),
            Device("MB", "p", self.w, self.l, 1, 1, d="m", g="m", s="b", b="w"),
            Device("MD", "p", self.w, self.l, 1, 2, d="w", g="w", s="w", b="w"),
        ]
        if self.reset:
            devices += [
                Device("MR", "n", self.reset_w, self.reset_l, 1, 1, d="a", g="rst", s="b",
                       b="vss"),
                Device("MDR", "n", self.reset_w, self.reset_l, 1, 2,
                       d="vss", g="vss", s="vss", b="vss"),
            ]
        return devices

    def arrays(self):
        arrays = [MosArray(self.name, "p", self.w, self.l,
                           [[Slot(None), Slot("A", g="m", s="a", d="m"),
                             Slot("B", g="m", s="b", d="m"), Slot(None)]], "w")]
        if self.reset:
            arrays.append(MosArray(self.name, "n", self.reset_w, self.reset_l,
                                   [[Slot(None), Slot("R", g="rst", s="b", d="a"), Slot(None)]],
                                   "vss"))
        return arrays

    def layout(self):
        return Stack(self.name, self.arrays()).draw(self.ports())
