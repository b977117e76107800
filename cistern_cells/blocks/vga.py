# =============================================================================
# vga.py                   VGA top cell from its four sub-blocks
# =============================================================================

from .. import tech
from ..magic import Layout
from ..primitives.array import via3
from ..primitives.base import Instance, Port, Primitive
from .bias import Bias
from .input_array import InputArray
from .opamp import Opamp
from .parts import PIN_RISE
from .vcm import Vcm

BLOCK_GAP = 10.0           # one sub-block's outer shape to the next
CHANNEL_GAP = 2.0          # the sub-blocks' pins to the first track
TRACK_GAP = 0.7            # track edge to track edge
SIGNAL_WIDTH = 0.5
SUPPLY_WIDTH = 2.0
MARGIN = 2.0               # the tracks' west ends beyond the westmost pin

# Tracks above the sub-blocks, lowest first. sum lies between two vss
# tracks, away from in and out, so that neither couples into it.
TRACKS = [("vss", SUPPLY_WIDTH), ("sum", SIGNAL_WIDTH), ("vss", SUPPLY_WIDTH),
          ("vp", SIGNAL_WIDTH), ("ib", SIGNAL_WIDTH), ("vdd", SUPPLY_WIDTH),
          ("out", SIGNAL_WIDTH), ("rst", SIGNAL_WIDTH), ("in", SIGNAL_WIDTH),
          ("g0", SIGNAL_WIDTH), ("g1", SIGNAL_WIDTH), ("g2", SIGNAL_WIDTH),
          ("g3", SIGNAL_WIDTH)]
LABELLED = ("sum", "vp")   # inner nets that every bench and fault can probe


class Vga(Primitive):
    """The VGA: bias, op-amp, input array and mid-supply reference in a row,
    each with its ports on met3 column ends along its top edge, joined by
    met4 tracks in a channel above them."""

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

    def pins(self):
        """Every sub-block's origin, and each of its pins as (net, x) with the
        pins' ends at y = 0."""
        connections = self.connections()
        cursor = 0.0
        placed = []
        for cell in self.subcells:
            stack = cell.stack()
            top = tech.snap(stack.extent()[3] + PIN_RISE)
            shapes = [rect for _, rect in cell.layout().shapes]
            west = min(rect[0] for rect in shapes)
            east = max(rect[2] for rect in shapes)
            origin = (tech.snap(cursor - west), -top)
            pins = [(connections[cell.name][port], tech.snap(origin[0] + stack.columns[port]))
                    for port in cell.port_names()]
            placed.append((cell, origin, pins))
            cursor = origin[0] + east + BLOCK_GAP
        return placed

    def layout(self):
        layout = Layout(self.name)
        placed = self.pins()
        for cell, origin, _ in placed:
            layout.use(cell.name, origin)

        pins = [pin for _, _, cell_pins in placed for pin in cell_pins]
        west = min(x for _, x in pins) - MARGIN
        port_names = set(self.port_names())

        # tracks, each as long as its pins need, ports' out to the west edge
        y = CHANNEL_GAP
        levels = {}
        for net, width in TRACKS:
            y = tech.snap(y + width / 2)
            xs = [x for name, x in pins if name == net]
            if not xs:
                raise ValueError(f"{self.name}: no sub-block has a pin on {net}")
            low = west if net in port_names else min(xs) - tech.VIA3_PAD / 2
            high = max(xs) + tech.VIA3_PAD / 2
            layout.paint("metal4", (low, y - width / 2, high, y + width / 2))
            levels.setdefault(net, []).append(y)
            if net in port_names and len(levels[net]) == 1:
                port = next(port for port in self.ports() if port.name == net)
                layout.label(net, "metal4", (low, y - width / 2, low + 0.5, y + width / 2),
                             direction=port.direction)
            elif net in LABELLED:
                layout.label(net, "metal4", (low, y - width / 2, low + 0.5, y + width / 2),
                             port=False)
            y = tech.snap(y + width / 2 + TRACK_GAP)

        # each pin's column continued up to its net's highest track
        half = tech.RISER_WIDTH / 2
        for net, x in pins:
            layout.paint("metal3", (x - half, -PIN_RISE / 2, x + half,
                                    max(levels[net]) + tech.VIA3_PAD / 2))
            for level in levels[net]:
                via3(layout, x, level)
        return layout
