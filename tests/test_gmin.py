# =============================================================================
# test_gmin.py             The record of the DC rows at a second gmin
# =============================================================================

import pytest

from cistern_cells import gmin
from cistern_cells.datasheet import vga as sheet
from cistern_cells.measure import MeasureError

CORNERS = ["tt", "fast_hot"]


def found(scale=1.0, shift=0.0):
    return {row: [("tt", 1e-4 * scale if row == "fl_max" else 3.0 + shift),
                  ("tt", 2e-4 * scale if row == "fl_max" else 2.0 + shift),
                  ("fast_hot", 0.15 * scale if row == "fl_max" else 6.8 + shift)]
            for row in gmin.ROWS}


def test_record_reads_back_what_it_wrote(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(gmin.write(found(), "1e-15", "abc1234"))
    low, config, commit, values = gmin.read(path)
    assert (low, config, commit) == ("1e-15", "signoff/vga.toml", "abc1234")
    assert values["fl_max"] == [("tt", 1e-4), ("tt", 2e-4), ("fast_hot", 0.15)]


@pytest.mark.parametrize("text", ["", "row,where,value\nfl_max,tt,1\n",
                                  "# from `signoff run signoff/vga.toml` at commit abc1234\n"])
def test_record_refuses_a_file_that_does_not_name_its_runs(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match="naming its runs"):
        gmin.read(path)


def test_record_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(gmin.write(found(), "1e-15", "abc1234").replace("0.15", "many"))
    with pytest.raises(MeasureError, match="many"):
        gmin.read(path)


def table(tmp_path, monkeypatch, run, other):
    record = tmp_path / "record.csv"
    record.write_text(gmin.write(other, "1e-15", "abc1234"))
    monkeypatch.setattr(sheet, "GMIN_RECORD", str(record))
    folder = tmp_path / "signoff" / "vga" / "spec"
    folder.mkdir(parents=True)
    rows = ["row,where,value"] + [f"{row},{where},{value!r}" for row, places in run.items()
                                  for where, value in places]
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    return sheet.gmin_table(tmp_path, "vga", CORNERS)


@pytest.mark.parametrize("scale, shift", [(1.1, 0.5), (0.9, -0.5)])
def test_table_takes_the_worst_and_the_change_in_either_sense(tmp_path, monkeypatch, scale,
                                                              shift):
    lines = table(tmp_path, monkeypatch, found(), found(scale, shift))
    fl = lines.index(next(line for line in lines if line.startswith("| f_L'")))
    assert lines[fl] == "| f_L', fl_hz, greatest of codes 1, 8 and 15 (Hz) | 1e-14 | 0.0002 | 0.15 |"
    assert lines[fl + 2] == f"| | change | {100 * (scale - 1):+.1f}% | {100 * (scale - 1):+.1f}% |"
    assert lines[fl + 5] == f"| | change | {shift:+.3f} mV | {shift:+.3f} mV |"


def test_table_refuses_a_missing_row_or_corner(tmp_path, monkeypatch):
    run = found()
    del run["loop_out_dc"]
    with pytest.raises(MeasureError, match="loop_out_dc"):
        table(tmp_path, monkeypatch, run, found())
    partial = {row: [place for place in places if place[0] == "tt"]
               for row, places in found().items()}
    with pytest.raises(MeasureError, match="fast_hot"):
        (tmp_path / "again").mkdir()
        table(tmp_path / "again", monkeypatch, found(), partial)


def test_main_refuses_other_arguments():
    assert gmin.main(["build"]) == 2


def test_main_refuses_an_uncommitted_run(tmp_path, capsys):
    assert gmin.main([str(tmp_path), "1e-15", str(tmp_path / "out.csv")]) == 1
    assert "signoff.commit" in capsys.readouterr().err
