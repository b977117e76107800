# =============================================================================
# test_floorplan.py        Layout pictures for the datasheets
# =============================================================================

import pytest
from klayout import db
from matplotlib import pyplot

from cistern_cells import floorplan

pyplot.switch_backend("Agg")

PNG = b"\x89PNG\r\n\x1a\n"


def write_gds(path, blocks=()):
    """A top cell with one shape, and an instance of a cell for each
    (name, width, height, x) in blocks, all in um."""
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 4000))
    for name, width, height, x in blocks:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height).to_itype(layout.dbu))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(int(x * 1000), 0))))
    layout.write(str(path))
    return path


def test_draws_a_png_of_a_gds(tmp_path):
    gds = write_gds(tmp_path / "top.gds")
    out = tmp_path / "top.png"
    assert floorplan.main([str(gds), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == PNG
    assert pyplot.imread(out).shape[:2] == (floorplan.HEIGHT, floorplan.WIDTH)


def test_names_the_blocks_that_hold_their_name(tmp_path):
    # a 1 um device cell with a long name stays unnamed
    gds = write_gds(tmp_path / "top.gds", [("vga_bias", 40, 20, 0), ("vga_opamp", 40, 30, 50),
                                            ("sky130_fd_pr__nfet_g5v0d10v5_U7B4QG", 1, 1, 95)])
    assert floorplan.draw(gds, tmp_path / "top.png") == 2


def test_names_sit_inside_their_blocks_inside_the_picture(tmp_path):
    gds = write_gds(tmp_path / "top.gds", [("vga_bias", 40, 20, 0), ("vga_opamp", 40, 30, 50)])
    view, layout, top = floorplan.load(gds)
    blocks = floorplan.outlines(view.viewport_trans(), floorplan.sub_cells(layout, top))
    assert [block[0] for block in blocks] == ["vga_opamp", "vga_bias"]
    figure = pyplot.figure(figsize=(floorplan.WIDTH / floorplan.DPI,
                                    floorplan.HEIGHT / floorplan.DPI), dpi=floorplan.DPI)
    axis = figure.add_axes((0, 0, 1, 1))
    axis.set_xlim(-0.5, floorplan.WIDTH - 0.5)
    axis.set_ylim(floorplan.HEIGHT - 0.5, -0.5)
    written = dict(floorplan.name_blocks(figure, axis, blocks))
    pyplot.close(figure)
    assert sorted(written) == ["vga_bias", "vga_opamp"]
    for name, left, upper, right, lower in blocks:
        assert floorplan.MARGIN - 1 <= left < right <= floorplan.WIDTH - floorplan.MARGIN + 1
        assert floorplan.MARGIN - 1 <= upper < lower <= floorplan.HEIGHT - floorplan.MARGIN + 1
        # matplotlib's window boxes count pixels from the bottom
        extent = written[name]
        assert left <= extent.x0 < extent.x1 <= right
        assert upper <= floorplan.HEIGHT - extent.y1 < floorplan.HEIGHT - extent.y0 <= lower


def test_a_block_too_short_for_its_name_is_left_unnamed(tmp_path):
    gds = write_gds(tmp_path / "top.gds", [("vga_bias", 40, 20, 0), ("vga_opamp", 40, 0.5, 50)])
    assert floorplan.draw(gds, tmp_path / "top.png") == 1


def test_writes_the_note_in_the_lower_right_corner(tmp_path):
    gds = write_gds(tmp_path / "top.gds")
    plain, noted = tmp_path / "plain.png", tmp_path / "noted.png"
    assert floorplan.main([str(gds), "--out", str(plain)]) == 0
    assert floorplan.main([str(gds), "--note", "signoff run signoff/vga.toml at commit abc1234",
                           "--out", str(noted)]) == 0
    changed = (pyplot.imread(plain) != pyplot.imread(noted)).any(axis=2)
    rows, columns = changed.nonzero()
    assert len(rows) > 0
    assert rows.min() > floorplan.HEIGHT - 20 and columns.min() > floorplan.WIDTH / 2


@pytest.mark.parametrize("content, message", [
    (None, "no GDS at"),
    (b"not a GDS file\n", "unreadable GDS"),
])
def test_refuses_a_missing_or_garbled_gds(tmp_path, capsys, content, message):
    gds = tmp_path / "top.gds"
    if content is not None:
        gds.write_bytes(content)
    out = tmp_path / "top.png"
    assert floorplan.main([str(gds), "--note", "run", "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("label", [False, True])
def test_refuses_a_top_cell_with_nothing_drawn(tmp_path, capsys, label):
    layout = db.Layout()
    top = layout.create_cell("top")
    if label:
        top.shapes(layout.layer(68, 5)).insert(db.Text("vdd", 0, 0))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    assert floorplan.main([str(gds), "--out", str(tmp_path / "top.png")]) == 2
    assert "no drawn top cell" in capsys.readouterr().err
