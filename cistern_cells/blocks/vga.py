# =============================================================================
# vga.py                   VGA top cell from its four sub-blocks
# =============================================================================

from dataclasses import dataclass

from .. import tech
from ..magic import ORIENTS, Layout, turned
from ..primitives.array import via3
from ..primitives.base import Instance, Port, Primitive
from .bias import Bias
from .input_array import InputArray
from .opamp import Opamp
from .parts import PIN_RISE
from .vcm import Vcm

BLOCK_GAP = 10.0           # the op-amp's east edge to the reference's west edge
STACK_GAP = 5.0            # the reference's north edge to the bias's south edge
CLEAR = 2.0                # the array's north edge to what hangs below the pins above
PIN_INSET = 3.5            # the reference's west edge to the bias's westmost pin
PIN_SPACE = 1.0            # the array's eastmost pin to the op-amp's westmost, where they meet
METAL3_SPACE = 0.3         # the kit's met3 spacing
CHANNEL_GAP = 2.0          # the sub-blocks' pins to the nearest track
TRACK_GAP = 0.7            # track edge to track edge
SIGNAL_WIDTH = 0.5
SUPPLY_WIDTH = 2.0

# Tracks in the channel between the array below and the op-amp, reference
# and bias above, lowest first. sum lies between two vss tracks, nearest
# the array, so that its column from the array crosses no other track.
TRACKS = [("vss", SUPPLY_WIDTH), ("sum", SIGNAL_WIDTH), ("vss", SUPPLY_WIDTH),
          ("vp", SIGNAL_WIDTH), ("ib", SIGNAL_WIDTH), ("vdd", SUPPLY_WIDTH),
          ("out", SIGNAL_WIDTH), ("rst", SIGNAL_WIDTH), ("in", SIGNAL_WIDTH),
          ("g0", SIGNAL_WIDTH), ("g1", SIGNAL_WIDTH), ("g2", SIGNAL_WIDTH),
          ("g3", SIGNAL_WIDTH)]
LABELLED = ("sum", "vp")   # inner nets that every bench and fault can probe


@dataclass(frozen=True)
class Placed:
    """A sub-block in the top cell: its origin and orientation, its outer
    box there, and each pin as (net, x, y of its end, whether its column
    runs up from the end to the track)."""
    cell: Primitive
    origin: tuple
    orient: str
    box: tuple
    pins: tuple


def frame(cell):
    """A sub-block's outer box and the y of its pins' ends, in its own frame."""
    shapes = [rect for _, rect in cell.layout().shapes]
    box = (min(r[0] for r in shapes), min(r[1] for r in shapes),
           max(r[2] for r in shapes), max(r[3] for r in shapes))
    return box, tech.snap(cell.stack().extent()[3] + PIN_RISE)


def track_levels():
    """Each track's net, width and centre, lowest first, and the channel's top."""
    y = CHANNEL_GAP
    levels = []
    for net, width in TRACKS:
        y = tech.snap(y + width / 2)
        levels.append((net, width, y))
        y = tech.snap(y + width / 2 + TRACK_GAP)
    return levels, tech.snap(y - TRACK_GAP + CHANNEL_GAP)


def overlaps(first, second):
    return (first[0] < second[2] and second[0] < first[2] and first[1] < second[3]
            and second[1] < first[3])


def placed_rects(item, layers):
    """A placed sub-block's shapes on layers, in the top cell's frame."""
    x0, y0 = item.origin
    for layer, rect in item.cell.layout().shapes:
        if layer in layers:
            x1, y1, x2, y2 = turned(item.orient, rect)
            yield (x1 + x0, y1 + y0, x2 + x0, y2 + y0)


class Vga(Primitive):
    """The VGA: the input array below a channel of met4 tracks, and the
    op-amp, mid-supply reference and bias above it, turned so that their
    pins face the channel. The op-amp stands over the array's west end, so
    that sum and out cross the channel near the array's columns. The bias
    stands on the reference, and its columns run down past the reference's
    west end."""

    def __init__(self, name, opamp, bias, array, vcm):
        for role, cell, kind in (("opamp", opamp, Opamp), ("bias", bias, Bias),
                                 ("array", array, InputArray), ("vcm", vcm, Vcm)):
            if not isinstance(cell, kind):
                raise ValueError(f"{role} must be a {kind.__name__}, not {cell!r}")
        self.name = name
        names = [name, opamp.name, bias.name, array.name, vcm.name]
        if len(set(names)) < len(names):
            raise ValueError(f"the VGA and its sub-blocks need five names, not {names}")
        self.opamp = opamp
        self.bias = bias
        self.array = array
        self.vcm = vcm
        self.subcells = [bias, opamp, array, vcm]
        self.check_placement()

    def ports(self):
        return ([Port("in", "in")] + [Port(f"g{bit}", "in") for bit in range(4)]
                + [Port("rst", "in"), Port("out", "out"), Port("vdd", "inout"),
                   Port("vss", "inout")])

    def connections(self):
        """Each sub-block's ports and the top cell's nets they meet."""
        # the op-amp's inverting input is the summing node, and every other
        # port meets the net of its own name
        rename = {self.opamp.name: {"vn": "sum"}}
        return {cell.name: {port: rename.get(cell.name, {}).get(port, port)
                            for port in cell.port_names()}
                for cell in self.subcells}

    def devices(self):
        names = {self.bias.name: "xb", self.opamp.name: "xa", self.array.name: "xr",
                 self.vcm.name: "xv"}
        connections = self.connections()
        return [Instance(names[cell.name], cell,
                         tuple((port, connections[cell.name][port])
                               for port in cell.port_names()))
                for cell in self.subcells]

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def placement(self):
        """Each sub-block as Placed, the array first."""
        connections = self.connections()

        def pins(cell, at, orient, y, up):
            sx, _ = ORIENTS[orient]
            columns = cell.stack().columns
            return tuple((connections[cell.name][port], tech.snap(at + sx * columns[port]), y, up)
                         for port in cell.port_names())

        def box(local, origin, orient):
            x0, y0, x1, y1 = turned(orient, local)
            return (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])

        frames = {cell.name: frame(cell) for cell in self.subcells}
        _, top = track_levels()

        # the array with its pins' ends at y = 0
        local, rise = frames[self.array.name]
        origin = (0.0, -rise)
        array = Placed(self.array, origin, "0", box(local, origin, "0"),
                       pins(self.array, 0.0, "0", 0.0, True))
        west = array.box[0]

        # the op-amp and the reference turned over, their pins' ends at the
        # channel's top, or higher where what lies beyond a pin line in a
        # sub-block's own frame would come within CLEAR of the array
        line = max([top] + [array.box[3] + CLEAR + frames[cell.name][0][3] - frames[cell.name][1]
                            for cell in (self.opamp, self.vcm)])

        # the op-amp over the array's west end, or east of the array's pins
        # where its own would fall among them
        local, rise = frames[self.opamp.name]
        origin = (tech.snap(west - local[0]), tech.snap(line + rise))
        opamp_pins = pins(self.opamp, origin[0], "v", line, False)
        opamp_xs = [x for _, x, _, _ in opamp_pins]
        array_xs = [x for _, x, _, _ in array.pins]
        if (min(opamp_xs) < max(array_xs) + PIN_SPACE
                and max(opamp_xs) > min(array_xs) - PIN_SPACE):
            origin = (tech.snap(origin[0] + max(array_xs) + PIN_SPACE - min(opamp_xs)), origin[1])
            opamp_pins = pins(self.opamp, origin[0], "v", line, False)
        opamp = Placed(self.opamp, origin, "v", box(local, origin, "v"), opamp_pins)

        # the reference BLOCK_GAP east of the op-amp, or further where the
        # bias above it would reach the op-amp or what the reference hangs
        # beside the channel would reach the tracks of the pins west of it
        local, rise = frames[self.vcm.name]
        bias_local, bias_rise = frames[self.bias.name]
        east = max(self.bias.stack().columns[port] for port in self.bias.port_names())
        hanging = [rect[0] for _, rect in self.vcm.layout().shapes if rect[3] > rise]
        reach = max(x for item in (array, opamp) for _, x, _, _ in item.pins)
        limits = [opamp.box[2] + BLOCK_GAP,
                  opamp.box[2] + STACK_GAP + bias_local[2] - east - PIN_INSET]
        if hanging:
            limits.append(reach + tech.VIA3_PAD / 2 + CLEAR - min(hanging) + local[0])
        vcm_west = max(limits)

        # and east of the array's pins where its own or the bias's would
        # fall among them
        columns = self.vcm.stack().columns
        first = min([columns[port] - local[0] for port in self.vcm.port_names()] + [PIN_INSET])
        last = max([columns[port] - local[0] for port in self.vcm.port_names()]
                   + [PIN_INSET + east - min(self.bias.stack().columns[port]
                                             for port in self.bias.port_names())])
        if (vcm_west + first < max(array_xs) + PIN_SPACE
                and vcm_west + last > min(array_xs) - PIN_SPACE):
            vcm_west = max(array_xs) + PIN_SPACE - first
        origin = (tech.snap(vcm_west - local[0]), tech.snap(line + rise))
        vcm = Placed(self.vcm, origin, "v", box(local, origin, "v"),
                     pins(self.vcm, origin[0], "v", line, False))

        # the bias turned half round above the reference, its westmost pin
        # PIN_INSET east of the reference's west edge
        local, rise = bias_local, bias_rise
        origin = (tech.snap(vcm.box[0] + PIN_INSET + east),
                  tech.snap(vcm.box[3] + STACK_GAP + local[3]))
        bias = Placed(self.bias, origin, "180", box(local, origin, "180"),
                      pins(self.bias, origin[0], "180", tech.snap(origin[1] - rise), False))
        return [array, opamp, vcm, bias]

    def wiring(self, placed):
        """The met4 tracks as (net, rect, label) lowest first, label True for
        a port and False for an inner net's label, and every pin's met3
        column as (net, rect, levels of its vias)."""
        pins = [pin for item in placed for pin in item.pins]
        west = min(item.box[0] for item in placed)
        port_names = set(self.port_names())

        # tracks, each as long as its pins need, ports' out to the west edge
        tracks, levels = [], {}
        for net, width, y in track_levels()[0]:
            xs = [x for name, x, _, _ in pins if name == net]
            if not xs:
                raise ValueError(f"{self.name}: no sub-block has a pin on {net}")
            low = west if net in port_names else min(xs) - tech.VIA3_PAD / 2
            high = max(xs) + tech.VIA3_PAD / 2
            label = (True if net in port_names and net not in levels
                     else False if net in LABELLED else None)
            tracks.append((net, (low, y - width / 2, high, y + width / 2), label))
            levels.setdefault(net, []).append(y)

        # each pin's column continued to its net's farthest track
        half = tech.RISER_WIDTH / 2
        pad = tech.VIA3_PAD / 2
        columns = []
        for net, x, y, up in pins:
            if up:
                rect = (x - half, y - PIN_RISE / 2, x + half, max(levels[net]) + pad)
            else:
                rect = (x - half, min(levels[net]) - pad, x + half, y + PIN_RISE / 2)
            columns.append((net, rect, levels[net]))
        return tracks, columns

    def check_placement(self):
        """Refuses sub-blocks that this placement would overlap or short: a
        track or column over a sub-block's metal3 or metal4, such as a
        larger reference capacitor reaching the tracks, or metal where the
        bias's columns cross the reference."""
        placed = self.placement()
        for k, first in enumerate(placed):
            for second in placed[k + 1:]:
                if overlaps(first.box, second.box):
                    raise ValueError(f"{self.name}: {first.cell.name} and {second.cell.name} "
                                     "would overlap")
        tracks, columns = self.wiring(placed)
        # a column's own pin end overlaps its sub-block by design
        wires = [(net, rect) for net, rect, _ in tracks]
        wires += [(net, (rect[0], rect[1] + PIN_RISE, rect[2], rect[3] - PIN_RISE))
                  for net, rect, _ in columns]
        for item in placed:
            for shape in placed_rects(item, ("metal3", "metal4")):
                for net, rect in wires:
                    if overlaps(rect, shape):
                        raise ValueError(f"{self.name}: the top cell's {net} wire at {rect} "
                                         f"would cross {item.cell.name}'s metal at {shape}")

        # the top cell's own met3, columns and via pads, net against net
        pad = tech.VIA3_PAD / 2
        metal3 = [(net, rect) for net, rect, _ in columns]
        metal3 += [(net, (x - pad, level - pad, x + pad, level + pad))
                   for net, rect, levels in columns for level in levels
                   for x in [(rect[0] + rect[2]) / 2]]
        space = METAL3_SPACE / 2
        for k, (net, rect) in enumerate(metal3):
            grown = (rect[0] - space, rect[1] - space, rect[2] + space, rect[3] + space)
            for other, shape in metal3[k + 1:]:
                if other != net and overlaps(grown, (shape[0] - space, shape[1] - space,
                                                     shape[2] + space, shape[3] + space)):
                    raise ValueError(f"{self.name}: the top cell's {net} and {other} met3 at "
                                     f"{rect} and {shape} would meet")

    def layout(self):
        layout = Layout(self.name)
        placed = self.placement()
        # read in the order of self.subcells
        for cell in self.subcells:
            where = next(item for item in placed if item.cell is cell)
            layout.use(cell.name, where.origin, where.orient)

        tracks, columns = self.wiring(placed)
        for net, rect, label in tracks:
            layout.paint("metal4", rect)
            end = (rect[0], rect[1], rect[0] + 0.5, rect[3])
            if label:
                port = next(port for port in self.ports() if port.name == net)
                layout.label(net, "metal4", end, direction=port.direction)
            elif label is False:
                layout.label(net, "metal4", end, port=False)
        for net, rect, levels in columns:
            layout.paint("metal3", rect)
            for level in levels:
                via3(layout, (rect[0] + rect[2]) / 2, level)
        return layout
