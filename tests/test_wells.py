# =============================================================================
# test_wells.py            N-well junctions added to an extracted netlist
# =============================================================================

import klayout.db as db
import pytest

from cistern_cells import tech, wells
from cistern_cells.build import build
from cistern_cells.cells import lookup
from cistern_cells.measure import MeasureError

NETLIST = """* cells
.subckt top a b vss
X1 a__p1 b a_m__w1 b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
R1 a a__p1 0.5
C1 a_m__w1 vss 1f
.ends top
"""


# -----------------------------------------------------------------------------
# Measuring drawn wells
# -----------------------------------------------------------------------------

def well_gds(path, boxes, cell="wells", layer=wells.NWELL):
    """A GDS of n-well boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(*layer)
    for x0, y0, x1, y1 in boxes:
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def test_measure_two_wells(tmp_path):
    gds = well_gds(tmp_path / "w.gds", [(0, 0, 10, 4), (20, 0, 23, 3)])
    sizes = wells.measure(gds, "wells", [("far", (21, 1)), ("near", (5, 2))])
    assert sizes[0] == pytest.approx((9.0, 12.0))
    assert sizes[1] == pytest.approx((40.0, 28.0))


def test_touching_boxes_are_one_well(tmp_path):
    gds = well_gds(tmp_path / "w.gds", [(0, 0, 10, 4), (10, 0, 12, 4)])
    [(area, perimeter)] = wells.measure(gds, "wells", [("a", (11, 2))])
    assert (area, perimeter) == pytest.approx((48.0, 32.0))


def test_point_outside_every_well_fails(tmp_path):
    gds = well_gds(tmp_path / "w.gds", [(0, 0, 10, 4)])
    with pytest.raises(MeasureError, match="0 n-well shapes"):
        wells.measure(gds, "wells", [("a", (10.5, 2))])


def test_two_nets_in_one_well_fail(tmp_path):
    gds = well_gds(tmp_path / "w.gds", [(0, 0, 10, 4)])
    with pytest.raises(MeasureError, match="share one n-well"):
        wells.measure(gds, "wells", [("a", (2, 2)), ("b", (8, 2))])


def test_missing_layout_cell_or_layer_fails(tmp_path):
    with pytest.raises(MeasureError, match="no GDS file"):
        wells.measure(tmp_path / "none.gds", "wells", [("a", (1, 1))])
    gds = well_gds(tmp_path / "w.gds", [(0, 0, 10, 4)])
    with pytest.raises(MeasureError, match="has no cell other"):
        wells.measure(gds, "other", [("a", (1, 1))])
    metal = well_gds(tmp_path / "m.gds", [(0, 0, 10, 4)], layer=(68, 20))
    with pytest.raises(MeasureError, match="no n-well layer"):
        wells.measure(metal, "wells", [("a", (1, 1))])


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "g.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(MeasureError, match="cannot be read as GDS"):
        wells.measure(garbled, "wells", [("a", (1, 1))])


def test_rails_are_left_out():
    bodies = [body for body, _ in wells.well_points(lookup("vga_vcm"))]
    assert bodies == ["tap"]
    bodies = [body for body, _ in wells.well_points(lookup("vga_array"))]
    assert bodies == ["f1_m", "f2_m", "f3_m", "f4_m"]


def test_drawn_well_against_its_ring(tmp_path):
    """The reference's well, drawn by Magic, against its ring's inner box
    grown by the ring's tap and the well's enclosure of it."""
    cell = lookup("vga_vcm")
    build(cell, out=tmp_path)
    [(body, point)] = wells.well_points(cell)
    stack = cell.stack()
    array = next(one for one in stack.arrays if one.body == body)
    x0, y0, x1, y1 = array.frame()["inner"]
    grow = 2 * (tech.RING_TAP + tech.NWELL_ENCLOSURE)
    width, height = x1 - x0 + grow, y1 - y0 + grow
    [(area, perimeter)] = wells.measure(tmp_path / "gds" / "vga_vcm.gds", "vga_vcm",
                                        [(body, point)])
    assert area == pytest.approx(width * height, rel=0.01)
    assert perimeter == pytest.approx(2 * (width + height), rel=0.01)


# -----------------------------------------------------------------------------
# Adding the junctions
# -----------------------------------------------------------------------------

def found(*nets):
    return [wells.Well(net, "cell", net, 10.0, 12.5) for net in nets]


def test_junctions_go_inside_the_cell():
    text = wells.with_junctions(NETLIST, "top", found("a_m", "a"))
    lines = text.splitlines()
    end = lines.index(".ends top")
    assert lines[end - 2] == f"Xwell1 vss a_m {wells.DIODE} area=10.00 perim=12.50"
    assert lines[end - 1].startswith("Xwell2 vss a ")


def test_absent_net_fails():
    with pytest.raises(MeasureError, match="no net a_x"):
        wells.with_junctions(NETLIST, "top", found("a_m", "a_x"))


def test_cell_and_ground_must_be_there():
    with pytest.raises(MeasureError, match="no subcircuit other"):
        wells.with_junctions(NETLIST, "other", found("a"))
    with pytest.raises(MeasureError, match="never ends"):
        wells.with_junctions(NETLIST.replace(".ends top", ""), "top", found("a"))
    with pytest.raises(MeasureError, match="no port vss"):
        wells.with_junctions(NETLIST.replace("a b vss", "a b gnd"), "top", found("a"))


def test_command_needs_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert wells.main(["deck.sp", "vga"]) == 1
    assert "not set" in capsys.readouterr().err
    assert wells.main(["deck.sp"]) == 2
    assert wells.main(["deck.sp", "vga", "--other"]) == 2
