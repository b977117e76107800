# =============================================================================
# mos.py                   Current mirror and common-centroid pair
# =============================================================================

from .. import tech
from .array import MosArray, Slot
from .base import (Device, Port, Primitive, check_count, check_counts, check_flag, check_kind,
                   check_size)


def rail(kind):
    return "vss" if kind == "n" else "vdd"


def interleave(counts):
    """One symmetric row from finger counts, odd remainders in the middle."""
    names = list(counts)
    halves = {name: counts[name] // 2 for name in names}
    middle = [name for name in names if counts[name] % 2]
    total = sum(halves.values())
    placed = {name: 0 for name in names}
    half = []
    for step in range(total):
        def deficit(name):
            return halves[name] * (step + 1) / total - placed[name]
        pick = max((n for n in names if placed[n] < halves[n]), key=lambda n: (deficit(n), -names.index(n)))
        placed[pick] += 1
        half.append(pick)
    return half + middle + half[::-1]


class ArrayPrimitive(Primitive):
    """A primitive drawn as one array of its slots, body on the rail."""

    def layout(self):
        array = MosArray(self.name, self.kind, self.w, self.l, self.slots(),
                         rail(self.kind), self.guard)
        return array.draw(self.ports())


class Mirror(ArrayPrimitive):
    """Reference and outputs of integer ratio interleaved in one row."""

    def __init__(self, name, kind, w, l, ratios=(1,), fingers=2, guard=True):
        check_kind(kind)
        check_size(w, l)
        check_counts("ratios", ratios, "output ratio")
        check_count("fingers", fingers, least=2, most=tech.MIRROR_FINGERS_MAX)
        check_flag("guard", guard)
        weight = 1 + sum(ratios)
        if fingers % weight:
            raise ValueError(
                f"ratio 1:{':'.join(str(r) for r in ratios)} does not fit {fingers} fingers: "
                f"the finger count must be a multiple of {weight}")
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.ratios = tuple(ratios)
        self.fingers = fingers
        self.guard = guard
        self.unit = fingers // weight

    @property
    def outputs(self):
        return [f"out{index + 1}" for index in range(len(self.ratios))]

    def counts(self):
        counts = {"ref": self.unit}
        for net, ratio in zip(self.outputs, self.ratios):
            counts[net] = self.unit * ratio
        return counts

    def ports(self):
        return ([Port("ref", "inout")] + [Port(net, "inout") for net in self.outputs]
                + [Port(rail(self.kind), "inout")])

    def devices(self):
        body = rail(self.kind)
        devices = []
        for index, (net, count) in enumerate(self.counts().items()):
            devices.append(Device(f"M{index}", self.kind, self.w, self.l, 1, count,
                                  d=net, g="ref", s=body, b=body))
        devices.append(Device("MD", self.kind, self.w, self.l, 1, 2,
                              d=body, g=body, s=body, b=body))
        return devices

    def slots(self):
        body = rail(self.kind)
        row = [Slot(None)]
        for net in interleave(self.counts()):
            row.append(Slot(net, g="ref", s=body, d=net))
        row.append(Slot(None))
        return [row]


class Pair(ArrayPrimitive):
    """Two-row common-centroid pair, ABBA over BAAB, with a shared source."""

    def __init__(self, name, kind, w, l, units=2, guard=True):
        check_kind(kind)
        check_size(w, l)
        check_count("units", units, least=2, most=tech.PAIR_UNITS_MAX)
        check_flag("guard", guard)
        if units % 2:
            raise ValueError(f"a common-centroid pair needs an even unit count, not {units}")
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.units = units
        self.guard = guard

    def ports(self):
        return [Port("ga", "in"), Port("gb", "in"), Port("da", "inout"),
                Port("db", "inout"), Port("s", "inout"), Port(rail(self.kind), "inout")]

    def devices(self):
        body = rail(self.kind)
        return [
            Device("MA", self.kind, self.w, self.l, 1, self.units, d="da", g="ga", s="s", b=body),
            Device("MB", self.kind, self.w, self.l, 1, self.units, d="db", g="gb", s="s", b=body),
            Device("MD", self.kind, self.w, self.l, 1, 4, d=body, g=body, s=body, b=body),
        ]

    def pattern(self):
        first = ("ABBA" * self.units)[:self.units]
        second = first.translate(str.maketrans("AB", "BA"))
        return [first, second]

    def slots(self):
        rows = []
        for text in self.pattern():
            row = [Slot(None)]
            for letter in text:
                side = letter.lower()
                row.append(Slot(letter, g=f"g{side}", s="s", d=f"d{side}"))
            row.append(Slot(None))
            rows.append(row)
        return rows


class Row(ArrayPrimitive):
    """Devices of one finger size interleaved in one row, each with its own
    gate, source and drain, bodies on the rail.

    devices maps a device name to (fingers, drain, gate, source). A mirror
    is the case where every gate is the reference; a row also holds a
    degenerated device, a lone common-source device or start-up devices.
    """

    def __init__(self, name, kind, w, l, devices, guard=True):
        check_kind(kind)
        check_size(w, l)
        if not isinstance(devices, dict) or not devices:
            raise ValueError(f"devices must hold at least one device, not {devices!r}")
        for device, entry in devices.items():
            if not isinstance(entry, tuple) or len(entry) != 4:
                raise ValueError(f"device {device} in devices must be (fingers, drain, gate, "
                                 f"source), not {entry!r}")
            fingers, *nets = entry
            check_count(f"fingers of {device}", fingers, within="devices")
            for net in nets:
                if not isinstance(net, str) or not net.isidentifier():
                    raise ValueError(f"device {device} has net {net!r}, not a plain name")
            if nets[0] == nets[2]:
                raise ValueError(f"device {device} has its drain and source on one net "
                                 f"{nets[0]}")
        total = sum(entry[0] for entry in devices.values())
        check_count("fingers in the row", total, most=tech.MIRROR_FINGERS_MAX)
        check_flag("guard", guard)
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.devices_by_name = dict(devices)
        self.guard = guard

    def nets(self):
        body = rail(self.kind)
        nets = []
        for _, drain, gate, source in self.devices_by_name.values():
            for net in (drain, gate, source):
                if net != body and net not in nets:
                    nets.append(net)
        return nets

    def ports(self):
        return [Port(net, "inout") for net in self.nets()] + [Port(rail(self.kind), "inout")]

    def devices(self):
        body = rail(self.kind)
        devices = [Device(name, self.kind, self.w, self.l, 1, fingers, d=drain, g=gate,
                          s=source, b=body)
                   for name, (fingers, drain, gate, source) in self.devices_by_name.items()]
        devices.append(Device("MD", self.kind, self.w, self.l, 1, 2,
                              d=body, g=body, s=body, b=body))
        return devices

    def slots(self):
        counts = {name: entry[0] for name, entry in self.devices_by_name.items()}
        row = [Slot(None)]
        for name in interleave(counts):
            _, drain, gate, source = self.devices_by_name[name]
            row.append(Slot(name, g=gate, s=source, d=drain))
        row.append(Slot(None))
        return [row]
