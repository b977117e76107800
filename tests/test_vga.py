# =============================================================================
# test_vga.py              The VGA top cell, its schematic and its layout
# =============================================================================

import re
from pathlib import Path

import pytest

from cistern_cells import netlist, xschem
from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.input_array import InputArray
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.parts import north_pins
from cistern_cells.blocks.vga import TRACKS, Vga
from cistern_cells.cells import CELLS
from cistern_cells.magic import Layout, LayoutError, turned
from cistern_cells.primitives.base import Port

ROOT = Path(__file__).parent.parent


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# -----------------------------------------------------------------------------
# Connections
# -----------------------------------------------------------------------------

def test_instances_join_the_planned_nets():
    vga = CELLS["vga"]
    nets = {device.cell.name: device.nets() for device in vga.devices()}
    assert nets["vga_opamp"] == {"vn": "sum", "vp": "vp", "out": "out", "ib": "ib",
                                 "vdd": "vdd", "vss": "vss"}
    assert nets["vga_bias"] == {"ib": "ib", "vdd": "vdd", "vss": "vss"}
    assert nets["vga_vcm"] == {"rst": "rst", "vp": "vp", "vdd": "vdd", "vss": "vss"}
    assert nets["vga_array"]["sum"] == "sum" and nets["vga_array"]["out"] == "out"


def test_pins_are_the_plans_and_sum_and_vp_only_labels():
    vga = CELLS["vga"]
    assert sorted(vga.port_names()) == sorted(
        ["in", "g0", "g1", "g2", "g3", "rst", "out", "vdd", "vss"])
    script = vga.layout().script("x.gds")
    labels = re.findall(r"^label (\S+) c (\S+)\n(port make)?", script, re.M)
    assert sorted(name for name, _, port in labels if port) == sorted(vga.port_names())
    assert sorted(name for name, _, port in labels if not port) == ["sum", "vp"]


@pytest.mark.parametrize("kwargs, message", [
    ({"opamp": Bias("b2")}, "opamp must be a Opamp"),
    ({"bias": Opamp("a2")}, "bias must be a Bias"),
    ({"vcm": None}, "vcm must be a Vcm"),
])
def test_vga_refuses_a_wrong_sub_block(kwargs, message):
    cells = {"opamp": CELLS["vga_opamp"], "bias": CELLS["vga_bias"],
             "array": CELLS["vga_array"], "vcm": CELLS["vga_vcm"], **kwargs}
    with pytest.raises(ValueError, match=message):
        Vga("top", **cells)


def test_vga_refuses_a_name_taken_by_a_sub_block():
    with pytest.raises(ValueError, match="five names"):
        Vga("vga_opamp", CELLS["vga_opamp"], CELLS["vga_bias"], CELLS["vga_array"],
            CELLS["vga_vcm"])


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def test_sub_blocks_are_read_and_placed_as_cells():
    script = CELLS["vga"].layout().script("../../gds/vga.gds")
    reads = re.findall(r"^gds read (\S+)$", script, re.M)
    assert reads == [f"../../gds/{name}.gds"
                     for name in ("vga_bias", "vga_opamp", "vga_array", "vga_vcm")]
    turns = dict(re.findall(r"^getcell (vga_\w+) (?:(\S+) )?child 0 0 parent", script, re.M))
    assert turns == {"vga_bias": "180", "vga_opamp": "v", "vga_array": "", "vga_vcm": "v"}
    assert script.index("gds read") < script.index("load vga -silent")


def placed_shapes(item, layers):
    x0, y0 = item.origin
    for layer, rect in item.cell.layout().shapes:
        if layer in layers:
            turned_rect = turned(item.orient, rect)
            yield (turned_rect[0] + x0, turned_rect[1] + y0, turned_rect[2] + x0,
                   turned_rect[3] + y0)


def test_tracks_clear_every_sub_blocks_metal4():
    # a met4 track over a sub-block's own met4 (the reference capacitor
    # hangs beside the channel) would join two nets
    vga = CELLS["vga"]
    tracks = [rect for layer, rect in vga.layout().shapes if layer == "metal4"]
    assert len(tracks) >= len(TRACKS)
    for item in vga.placement():
        for rect in placed_shapes(item, ("metal4",)):
            for track in tracks:
                assert not overlaps(track, rect), (item.cell.name, rect)


def test_bias_columns_cross_the_reference_where_it_has_no_metal3_or_metal4():
    vga = CELLS["vga"]
    placed = {item.cell.name: item for item in vga.placement()}
    xs = [x for _, x, _, _ in placed["vga_bias"].pins]
    columns = [rect for layer, rect in vga.layout().shapes
               if layer == "metal3" and rect[3] - rect[1] > 1
               and any(abs((rect[0] + rect[2]) / 2 - x) < 1e-6 for x in xs)]
    assert len(columns) == len(xs)
    for rect in placed_shapes(placed["vga_vcm"], ("metal3", "metal4")):
        for column in columns:
            assert not overlaps(column, rect), rect


def test_sub_blocks_do_not_overlap():
    boxes = [item.box for item in CELLS["vga"].placement()]
    for k, first in enumerate(boxes):
        for second in boxes[k + 1:]:
            assert not overlaps(first, second), (first, second)


def test_top_cell_holds_its_area():
    # the outline that the sign-off measures, 0.080 mm^2 at most (issue 24)
    vga = CELLS["vga"]
    boxes = [item.box for item in vga.placement()] + [rect for _, rect in vga.layout().shapes]
    width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    assert width * height <= 80000


def test_north_pins_refuse_a_port_without_a_column():
    bias = Bias("ref")
    layout = Layout("ref")
    with pytest.raises(ValueError, match="port nope has no column"):
        north_pins(layout, bias.stack(), [Port("nope", "inout")])


def test_use_places_a_cell_by_its_origin():
    layout = Layout("top")
    layout.origin = (1.0, 2.0)
    layout.use("sub", (10.0, -5.5))
    layout.use("sub", (20.0, 0.0), "v")
    script = layout.script("out/top.gds")
    assert script.count("gds read out/sub.gds") == 1
    assert "getcell sub child 0 0 parent 11 -3.5" in script
    assert "getcell sub v child 0 0 parent 21 2" in script


def test_use_refuses_an_orientation_it_does_not_know():
    with pytest.raises(LayoutError, match="no orientation '90'"):
        Layout("top").use("sub", (0.0, 0.0), "90")


@pytest.mark.parametrize("orient, expected", [("0", (1, 2, 3, 5)), ("v", (1, -5, 3, -2)),
                                              ("180", (-3, -5, -1, -2))])
def test_turned_rectangles(orient, expected):
    assert turned(orient, (1, 2, 3, 5)) == expected


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def test_symbol_pins_are_where_the_symbol_draws_them():
    ports = CELLS["vga_array"].ports()
    symbol = xschem.symbol_text("vga_array", ports)
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol, re.M)
    centres = {name: ((float(a) + float(c)) / 2, (float(b) + float(d)) / 2)
               for a, b, c, d, name in boxes}
    assert centres == {name: tuple(map(float, place))
                       for name, place in xschem.symbol_pins(ports).items()}


def test_top_netlist_holds_the_four_instances(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    vga = CELLS["vga"]
    for cell in vga.subcells:
        xschem.write_views(cell, tmp_path / "views")
    _, schematic = xschem.write_views(vga, tmp_path / "views")
    text = netlist.netlist(schematic, tmp_path, vga.port_names()).read_text()
    assert re.search(r"^xa sum vp out ib vdd vss vga_opamp$", text, re.M)
    assert re.search(r"^xb ib vdd vss vga_bias$", text, re.M)
    assert re.search(r"^xv rst vp vdd vss vga_vcm$", text, re.M)
    assert re.search(r"^xr in g0 g1 g2 g3 rst sum out vdd vss vga_array$", text, re.M)
    for name in ("vga_opamp", "vga_bias", "vga_array", "vga_vcm"):
        assert re.search(rf"^\.subckt {name} ", text, re.M)


# -----------------------------------------------------------------------------
# Placement of other sub-blocks
# -----------------------------------------------------------------------------

# input arrays of a generator review's draw, whose columns lie further
# east: the first among the op-amp's pins, the second beyond them
WIDE_ARRAY = {"unit": 26.22, "switch": (3.99, 1.98), "logic": (0.97, 0.5),
              "feedback": (2.01, 11.23), "grading_unit": 9.86}
EAST_ARRAY = {"unit": 25.15, "switch": (1.72, 2.85), "logic": (0.98, 1.91),
              "feedback": (2.88, 17.95), "grading_unit": 6.0}


@pytest.mark.parametrize("parameters", [WIDE_ARRAY, EAST_ARRAY])
def test_no_pin_above_falls_among_the_arrays(parameters):
    vga = Vga("top", CELLS["vga_opamp"], CELLS["vga_bias"], InputArray("east", **parameters),
              CELLS["vga_vcm"])
    array, *above = vga.placement()
    low = min(x for _, x, _, _ in array.pins) - 1.0 + 1e-6
    high = max(x for _, x, _, _ in array.pins) + 1.0 - 1e-6
    for item in above:
        assert all(not low < x < high for _, x, _, _ in item.pins), item.cell.name


def test_refuses_columns_of_two_nets_that_would_meet(monkeypatch):
    from cistern_cells.blocks import vga as module
    monkeypatch.setattr(module, "PIN_SPACE", -1000.0)
    with pytest.raises(ValueError, match="met3 at .* would meet"):
        Vga("top", CELLS["vga_opamp"], CELLS["vga_bias"], InputArray("east", **EAST_ARRAY),
            CELLS["vga_vcm"])


def test_refuses_a_wire_over_a_sub_blocks_metal(monkeypatch):
    # the bias's columns moved east over the reference's capacitor
    from cistern_cells.blocks import vga as module
    monkeypatch.setattr(module, "PIN_INSET", 50.0)
    with pytest.raises(ValueError, match="wire at .* would cross vga_vcm's metal"):
        Vga("top", CELLS["vga_opamp"], CELLS["vga_bias"], CELLS["vga_array"], CELLS["vga_vcm"])


def test_bias_wide_west_of_its_pins_keeps_off_the_op_amp():
    wide = Bias("wide", diode=(17.79, 1.29, 1), k=2, mirror=(5.56, 3.2, 3), weak=(1.94, 15.01),
                r_segments=9, r_length=19.48)
    placed = {item.cell.name: item for item in
              Vga("top", CELLS["vga_opamp"], wide, CELLS["vga_array"], CELLS["vga_vcm"]).placement()}
    assert placed["wide"].box[0] >= placed["vga_opamp"].box[2] + 5.0 - 1e-6
