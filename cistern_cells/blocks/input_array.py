# =============================================================================
# input_array.py           VGA input capacitors, switches and feedback element
# =============================================================================

from .. import tech
from ..primitives.array import Stack, via3
from ..primitives.base import Port, Primitive, check_fields, check_size, check_span
from ..primitives.capacitor import CapArray
from ..primitives.switch import PseudoResistor, SwitchBank
from .parts import Part, column_to, down_to, north_pins, wire4

BITS = 4
STAGES = 4
GAP = 3.0                  # shared columns to the capacitor arrays, and wire clearances
DETOUR = 2.0               # the grading array's west edge to its top plate's riser

# The wells load each stage's middle node, and the inner nodes f1, f2 and
# f3 carry their junctions and wiring to the substrate. Grading capacitors
# from out to the inner nodes divide the swing into near-equal parts. The
# ratio and the unit were chosen on the array bench at fast_hot, where a
# larger unit pulls f1 too close to out (doc/design_review.rst, section 6).
GRADING = (1, 3, 12)


def wire_array(layout, stack, part, origin, prefix):
    """Draws a capacitor array part at origin, east of the stack's columns,
    and wires its top-plate bus, the west ends of its bottom-plate buses and
    its dummy ring to the columns. Returns the y of every wire, the
    top-plate bus's first and the dummy ring's last."""
    array = part.primitive
    x0, y0 = origin
    layout.origin = origin
    array.draw(layout, prefix=prefix)
    layout.origin = (0.0, 0.0)
    bus_x = x0 + array.extent()[0] + tech.VIA3_PAD / 2
    levels = []

    # top plate
    y = y0 + array.top_bus_y()
    x = column_to(layout, stack, part.net("top"), y)
    wire4(layout, x, bus_x, y)
    levels.append(y)

    # bottom plates, at their buses' west ends
    for group, net in enumerate(array.bottoms):
        y = y0 + array.bus_y(group)
        x = column_to(layout, stack, part.net(net), y)
        wire4(layout, x, bus_x, y)
        down_to(layout, bus_x, y, "metal1")
        levels.append(y)

    # vss to the dummy ring's north-west unit, above the top-plate bus
    dummy_x, dummy_y = array.top_centre(len(array.placement()) - 1, 0)
    x = column_to(layout, stack, part.net("vss"), y0 + dummy_y)
    wire4(layout, x, x0 + dummy_x, y0 + dummy_y)
    levels.append(y0 + dummy_y)
    return levels


def grade_levels(array):
    """Heights of the wires that wire_array_west draws, from the array's origin."""
    dummy = array.top_centre(0, len(array.placement()[0]) - 1)[1]
    return ([array.bus_y(group) for group in range(len(array.bottoms))]
            + [dummy, array.top_bus_y(), tech.snap(array.extent()[3] + GAP)])


def wire_array_west(layout, stack, part, origin, prefix):
    """Draws a capacitor array part at origin, west of the stack's columns,
    and wires it to them from the east: the bottom-plate buses at their east
    ends, the dummy ring at its south-east unit, and the top-plate bus, which
    leaves the ring only on the west, by a detour over the array and down
    its west side. Returns the y of every wire."""
    array = part.primitive
    x0, y0 = origin
    west, _, _, north = array.extent()
    layout.origin = origin
    array.draw(layout, prefix=prefix)
    layout.origin = (0.0, 0.0)
    levels = []

    # bottom plates, at their buses' east ends
    for group, net in enumerate(array.bottoms):
        y = y0 + array.bus_y(group)
        end = x0 + array.bus_east(group)
        x = column_to(layout, stack, part.net(net), y)
        wire4(layout, x, end, y)
        down_to(layout, end, y, "metal1")
        levels.append(y)

    # vss to the dummy ring's south-east unit
    dummy_x, dummy_y = array.top_centre(0, len(array.placement()[0]) - 1)
    x = column_to(layout, stack, part.net("vss"), y0 + dummy_y)
    wire4(layout, x, x0 + dummy_x, y0 + dummy_y)
    levels.append(y0 + dummy_y)

    # top plate: east to west above the array, met3 down its west side,
    # and east into the bus's west end
    over = tech.snap(y0 + north + GAP)
    side = tech.snap(x0 + west - DETOUR)
    bus_y = tech.snap(y0 + array.top_bus_y())
    x = column_to(layout, stack, part.net("top"), over)
    wire4(layout, x, side, over)
    half = tech.RISER_WIDTH / 2
    pad = tech.VIA3_PAD / 2
    layout.paint("metal3", (side - half, bus_y - pad, side + half, over + pad))
    via3(layout, side, over)
    via3(layout, side, bus_y)
    wire4(layout, side, x0 + west + pad, bus_y)
    levels += [over, bus_y]
    return levels


class InputArray(Primitive):
    """The VGA's switched input groups, C_f and the feedback pseudo-resistor.

    Groups of 1, 2, 4 and 8 units and C_f of one unit share one
    common-centroid array whose top plate is sum. Group i's bottom plate is
    on in while g<i> is high and rst low, and on vss otherwise. Between sum
    and out lie stages of two back-to-back diode-connected pfets, each stage
    with a pfet across it that rstn (low while rst is high) turns on.
    Grading capacitors from out share the swing evenly among the stages.

    Each stage's n-well is tied to its middle node, where both gates and
    drains meet. Both devices then see the same body bias whichever end is
    higher, so the stage conducts alike in both directions. With the well
    on the stage's end towards out, a 1.05 V swing at code 15 moved out's
    mean by 170 mV in 20 ms at 125 C.
    """

    def __init__(self, name, unit=22.17, switch=(2, 1), logic=(1, 0.5), feedback=(0.42, 8),
                 grading_unit=2.0):
        for label, size in (("switch", switch), ("logic", logic), ("feedback", feedback)):
            w, l = check_fields(label, size, ("w", "l"))
            check_size(w, l, (f"{label} w", f"{label} l"))
        check_span("unit", unit, tech.MIM_SIDE_MIN, tech.MIM_SIDE_MAX)
        check_span("grading_unit", grading_unit, tech.MIM_SIDE_MIN, tech.MIM_SIDE_MAX)
        self.name = name
        self.bits = BITS
        self.stages = STAGES
        self.cap = Part("cap", CapArray(f"{name}_cap", unit, (1, 2, 4, 8, 1)), {
            "top": "sum", **{f"b{bit}": f"p{bit}" for bit in range(BITS)}, "b4": "out",
            "vss": "vss"})
        self.switches = Part("sw", SwitchBank(f"{name}_sw", BITS, *switch, inverter_w=logic[0],
                                              inverter_l=logic[1], override=True), {
            "in": "in", **{f"b{bit}": f"g{bit}" for bit in range(BITS)},
            **{f"p{bit}": f"p{bit}" for bit in range(BITS)},
            "rst": "rst", "rstn": "rstn", "vdd": "vdd", "vss": "vss"})
        nodes = ["sum"] + [f"f{k}" for k in range(1, STAGES)] + ["out"]
        self.feedback = [
            Part(f"f{k + 1}", PseudoResistor(f"{name}_f{k + 1}", *feedback, reset_kind="p"), {
                "a": nodes[k], "b": nodes[k + 1], "w": f"f{k + 1}_m", "rstn": "rstn"})
            for k in range(STAGES)]
        self.grading = Part("grade", CapArray(f"{name}_grade", grading_unit, GRADING), {
            "top": "out", **{f"b{k}": nodes[k + 1] for k in range(len(GRADING))},
            "vss": "vss"})

    @property
    def parts(self):
        return self.feedback + [self.switches]

    def ports(self):
        return ([Port("in", "in")] + [Port(f"g{bit}", "in") for bit in range(BITS)]
                + [Port("rst", "in"), Port("sum", "inout"), Port("out", "inout"),
                   Port("vdd", "inout"), Port("vss", "inout")])

    def devices(self):
        devices = []
        for part in self.parts + [self.cap, self.grading]:
            devices += part.devices()
        return devices

    def stack(self):
        arrays = []
        for part in self.parts:
            arrays += part.arrays(self.name)
        plates = tuple(f"p{bit}" for bit in range(BITS))
        middles = tuple(f"f{k + 1}_m" for k in range(self.stages))
        return Stack(self.name, arrays, columns=plates + ("sum", "out", "in", "vdd") + middles)

    def layout(self):
        stack = self.stack()
        layout = stack.draw([])
        north_pins(layout, stack, self.ports())
        west, south, east, north = stack.extent()

        # capacitor east of the columns, top flush with the stack's
        cap = self.cap.primitive
        cx = tech.snap(east + GAP - cap.extent()[0])
        cy = tech.snap(north - cap.extent()[3])
        taken = wire_array(layout, stack, self.cap, (cx, cy), "c")

        # grading capacitors under the stack's rows, GAP west of the columns.
        # Their wires run west from the columns and the capacitor's east,
        # so the two sets keep to heights of their own.
        grade = self.grading.primitive
        _, _, g_east, g_north = grade.extent()
        strip = min(stack.columns.values()) - tech.RISER_WIDTH / 2
        gx = tech.snap(strip - GAP - g_east)
        levels = grade_levels(grade)
        gy = tech.snap(south - GAP - max(levels))
        top_bus, bottom = taken[0], taken[1:-1]
        clear = (gy + max(levels) + GAP < min(bottom) or gy + min(levels) - GAP > max(bottom))
        if not clear or gy + max(levels) + GAP > top_bus:
            gy = tech.snap(min(bottom) - GAP - max(levels))
        wire_array_west(layout, stack, self.grading, (gx, gy), "g")

        # plates labelled on their columns, so that benches can probe them
        half = tech.RISER_WIDTH / 2
        for bit in range(BITS):
            net = f"p{bit}"
            x = stack.columns[net]
            low, _ = stack.span(net)
            layout.label(net, "metal3", (x - half, low - 0.15, x + half, low + 0.15), port=False)
        return layout
