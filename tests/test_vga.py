# =============================================================================
# test_vga.py              The VGA top cell, its schematic and its layout
# =============================================================================

import re
from pathlib import Path

import pytest

from cistern_cells import netlist, xschem
from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.parts import north_pins
from cistern_cells.blocks.vga import TRACKS, Vga
from cistern_cells.cells import CELLS
from cistern_cells.magic import Layout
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
    assert len(re.findall(r"^getcell vga_\w+ child 0 0 parent", script, re.M)) == 4
    assert script.index("gds read") < script.index("load vga -silent")


def test_tracks_clear_every_sub_block():
    # a met4 track over a sub-block's own met4 above its pins (the
    # reference capacitor's upper row) would join two nets
    vga = CELLS["vga"]
    tracks = [rect for layer, rect in vga.layout().shapes if layer == "metal4"]
    assert len(tracks) >= len(TRACKS)
    for cell, (x0, y0), _ in vga.pins():
        for layer, rect in cell.layout().shapes:
            placed = (rect[0] + x0, rect[1] + y0, rect[2] + x0, rect[3] + y0)
            if layer in ("metal3", "metal4") and placed[3] > 0:
                for track in tracks:
                    assert not overlaps(track, placed) or layer == "metal3", (cell.name, rect)


def test_sub_blocks_do_not_overlap():
    boxes = []
    for cell, (x0, y0), _ in CELLS["vga"].pins():
        shapes = [rect for _, rect in cell.layout().shapes]
        boxes.append((min(r[0] for r in shapes) + x0, min(r[1] for r in shapes) + y0,
                      max(r[2] for r in shapes) + x0, max(r[3] for r in shapes) + y0))
    for first, second in zip(boxes, boxes[1:]):
        assert second[0] - first[2] >= 9.99


def test_north_pins_refuse_a_port_without_a_column():
    bias = Bias("ref")
    layout = Layout("ref")
    with pytest.raises(ValueError, match="port nope has no column"):
        north_pins(layout, bias.stack(), [Port("nope", "inout")])


def test_use_places_a_cell_by_its_origin():
    layout = Layout("top")
    layout.origin = (1.0, 2.0)
    layout.use("sub", (10.0, -5.5))
    layout.use("sub", (20.0, 0.0))
    script = layout.script("out/top.gds")
    assert script.count("gds read out/sub.gds") == 1
    assert "getcell sub child 0 0 parent 11 -3.5" in script
    assert "getcell sub child 0 0 parent 21 2" in script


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
