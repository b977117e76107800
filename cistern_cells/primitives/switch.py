# =============================================================================
# switch.py                Binary-weighted switch bank and pseudo-resistor
# =============================================================================

from .array import MosArray, Slot, Stack
from .base import Device, Port, Primitive, check_count, check_flag, check_size

BITS_MAX = 5
UNIT_FINGERS_MAX = 4
SWITCH_FINGERS_MAX = 64    # both sides of every bit, in one row


class SwitchBank(Primitive):
    """Per bit an nfet from plate p<i> to in and one to vss, 2^i units each.

    A local inverter makes each bit's complement, so b<i> high connects the
    plate to in and b<i> low connects it to vss. With override, rst high
    puts every plate on vss whatever the code: each bit's ground switch is
    driven by nand(b<i>, rstn) and its signal switch by the inverse, and
    rstn, the inverse of rst, is a port for the level above.
    """

    def __init__(self, name, bits, w, l, unit=1, inverter_w=1.0, inverter_l=0.5,
                 override=False):
        check_flag("override", override)
        check_count("bits", bits, most=BITS_MAX)
        check_size(w, l)
        check_count("fingers for each unit", unit, most=UNIT_FINGERS_MAX)
        check_size(inverter_w, inverter_l, ("inverter_w", "inverter_l"))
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
        self.override = override

    def weight(self, bit):
        return 2 ** bit

    def gates(self, bit):
        """Nets on bit's signal switch and ground switch gates."""
        if self.override:
            return f"s{bit}", f"gn{bit}"
        return f"b{bit}", f"bn{bit}"

    def ports(self):
        ports = ([Port("in", "in")] + [Port(f"b{bit}", "in") for bit in range(self.bits)]
                 + [Port(f"p{bit}", "inout") for bit in range(self.bits)])
        if self.override:
            ports += [Port("rst", "in"), Port("rstn", "out")]
        return ports + [Port("vdd", "inout"), Port("vss", "inout")]

    def logic(self):
        """(bit, name, kind, gate, source, drain) of every logic device, in
        row order; bit is None for the rst inverter."""
        if not self.override:
            return [(bit, f"M{kind.upper()}{bit}", kind, f"b{bit}", rail, f"bn{bit}")
                    for bit in range(self.bits) for kind, rail in (("n", "vss"), ("p", "vdd"))]
        # rst inverter, then per bit nand(b, rstn) into gn and its inverse s
        devices = [(None, "MNR", "n", "rst", "vss", "rstn"),
                   (None, "MPR", "p", "rst", "vdd", "rstn")]
        for bit in range(self.bits):
            b, x, gn, on = f"b{bit}", f"x{bit}", f"gn{bit}", f"s{bit}"
            devices += [(bit, *device) for device in [
                (f"MNA{bit}", "n", b, "vss", x), (f"MNB{bit}", "n", "rstn", x, gn),
                (f"MPA{bit}", "p", b, "vdd", gn), (f"MPB{bit}", "p", "rstn", "vdd", gn),
                (f"MNI{bit}", "n", gn, "vss", on), (f"MPI{bit}", "p", gn, "vdd", on),
            ]]
        return devices

    def devices(self):
        logic = self.logic()
        devices = []
        for bit in [None] + list(range(self.bits)):
            if bit is not None:
                fingers = self.weight(bit) * self.unit
                plate = f"p{bit}"
                signal, ground = self.gates(bit)
                devices += [
                    Device(f"MS{bit}", "n", self.w, self.l, 1, fingers,
                           d=plate, g=signal, s="in", b="vss"),
                    Device(f"MG{bit}", "n", self.w, self.l, 1, fingers,
                           d=plate, g=ground, s="vss", b="vss"),
                ]
            for _, name, kind, gate, source, drain in (one for one in logic if one[0] == bit):
                body = "vss" if kind == "n" else "vdd"
                devices.append(Device(name, kind, self.inverter_w, self.inverter_l, 1, 1,
                                      d=drain, g=gate, s=source, b=body))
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
            signal, ground = self.gates(bit)
            switches += [Slot(f"S{bit}", g=signal, s="in", d=plate),
                         Slot(f"G{bit}", g=ground, s="vss", d=plate)] * fingers
        switches.append(Slot(None))
        inverters = {"n": [Slot(None)], "p": [Slot(None)]}
        for _, name, kind, gate, source, drain in self.logic():
            inverters[kind].append(Slot(name, g=gate, s=source, d=drain))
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

    The well is the port w. With reset, an nfet across a and b, gated by
    rst, is drawn in a ring of its own. With reset_kind "p" the reset is a
    pfet of the diodes' size in their row and well, gated by rstn, so that
    no junction of a or b faces a rail.
    """

    def __init__(self, name, w, l, reset=True, reset_w=1.0, reset_l=0.5, reset_kind="n"):
        check_size(w, l)
        check_flag("reset", reset)
        if reset_kind not in ("n", "p"):
            raise ValueError(f"reset_kind must be 'n' or 'p', not {reset_kind!r}")
        check_size(reset_w, reset_l, ("reset_w", "reset_l"))
        self.name = name
        self.w = w
        self.l = l
        self.reset = reset
        self.reset_kind = reset_kind
        self.reset_w = reset_w
        self.reset_l = reset_l

    @property
    def well_reset(self):
        return self.reset and self.reset_kind == "p"

    def ports(self):
        ports = [Port("a", "inout"), Port("b", "inout"), Port("w", "inout")]
        if self.well_reset:
            ports += [Port("rstn", "in")]
        elif self.reset:
            ports += [Port("rst", "in"), Port("vss", "inout")]
        return ports

    def devices(self):
        devices = [
            Device("MA", "p", self.w, self.l, 1, 1, d="m", g="m", s="a", b="w"),
            Device("MB", "p", self.w, self.l, 1, 1, d="m", g="m", s="b", b="w"),
            Device("MD", "p", self.w, self.l, 1, 2, d="w", g="w", s="w", b="w"),
        ]
        if self.well_reset:
            devices.append(Device("MR", "p", self.w, self.l, 1, 1, d="a", g="rstn", s="b",
                                  b="w"))
        elif self.reset:
            devices += [
                Device("MR", "n", self.reset_w, self.reset_l, 1, 1, d="a", g="rst", s="b",
                       b="vss"),
                Device("MDR", "n", self.reset_w, self.reset_l, 1, 2,
                       d="vss", g="vss", s="vss", b="vss"),
            ]
        return devices

    def arrays(self):
        row = [Slot(None), Slot("A", g="m", s="a", d="m"), Slot("B", g="m", s="b", d="m")]
        if self.well_reset:
            row.append(Slot("R", g="rstn", s="b", d="a"))
        arrays = [MosArray(self.name, "p", self.w, self.l, [row + [Slot(None)]], "w")]
        if self.reset and not self.well_reset:
            arrays.append(MosArray(self.name, "n", self.reset_w, self.reset_l,
                                   [[Slot(None), Slot("R", g="rst", s="b", d="a"), Slot(None)]],
                                   "vss"))
        return arrays

    def layout(self):
        return Stack(self.name, self.arrays()).draw(self.ports())
