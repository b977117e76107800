# =============================================================================
# test_floorplan.py        Layout pictures for the datasheets
# =============================================================================

from klayout import db

from cistern_cells import floorplan


def test_draws_a_png_of_a_gds(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 4000))
    gds = tmp_path / "top.gds"
    layout.write(str(gds))
    out = tmp_path / "top.png"
    assert floorplan.main([str(gds), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_refuses_a_missing_gds(tmp_path, capsys):
    out = tmp_path / "top.png"
    assert floorplan.main([str(tmp_path / "none.gds"), "--out", str(out)]) == 2
    assert "no GDS" in capsys.readouterr().err
    assert not out.exists()
