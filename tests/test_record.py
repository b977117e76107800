# =============================================================================
# test_record.py           A kept run and the tables that compare with it
# =============================================================================

import pytest

from cistern_cells import datasheet, record
from cistern_cells.datasheet import Record, Row, Samples
from cistern_cells.measure import MeasureError

from test_datasheet import lines_of, run  # noqa: F401  (the fixture)


def keep(run, changes=None):
    """A record of the toy run with some values changed, as a later run
    would differ from it."""
    text = record.write(run / "build", str(run / "signoff" / "toy.toml"), "0123abc")
    for old, new in (changes or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    path = run / "before.csv"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Writing and reading
# -----------------------------------------------------------------------------

def test_record_keeps_every_value_and_area(run):
    config, commit, values = record.read(keep(run))
    assert config.endswith("toy.toml") and commit == "0123abc"
    assert values["wide"][:2] == [("tt", 1.0), ("tt", 2.0)]
    assert len(values["wide"]) == 10
    assert values["top.area_um2"] == [("layout", 600.0)]


def test_record_keeps_the_least_and_greatest_at_each_place(run):
    values = run / "build" / "signoff" / "toy" / "spec" / "values.csv"
    values.write_text(values.read_text() + "wide,tt,1.5,mV,layout\nwide,tt,0.5,mV,layout\n"
                      "low,tt,65,deg,layout\n")
    _, _, kept = record.read(keep(run))
    assert [value for where, value in kept["wide"] if where == "tt"] == [0.5, 2.0]
    assert [value for where, value in kept["low"] if where == "tt"] == [60.0, 70.0]


def test_write_refuses_a_report_without_areas(run):
    (run / "build" / "signoff" / "toy" / "report.json").write_text('{"figures": {"x": 1}}')
    with pytest.raises(MeasureError, match="no cell's area"):
        record.write(run / "build", "signoff/toy.toml", "0123abc")


def test_write_refuses_a_garbled_value(run):
    values = run / "build" / "signoff" / "toy" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("wide,tt,2,", "wide,tt,two,"))
    with pytest.raises(MeasureError, match="wide at tt reads 'two'"):
        record.write(run / "build", "signoff/toy.toml", "0123abc")


@pytest.mark.parametrize("change, message", [
    ({"# from `signoff run": "# of `signoff run"}, "does not begin by naming its run"),
    ({"row,where,value": "row,where,number"}, "has no row, where and value columns"),
    ({"top.area_um2,layout,600.0": "top.area_um2,layout,six"}, "reads 'six'"),
])
def test_read_refuses_a_garbled_record(run, change, message):
    with pytest.raises(MeasureError, match=message):
        record.read(keep(run, change))


def test_read_refuses_a_missing_record(run):
    with pytest.raises(MeasureError, match="missing.csv"):
        lines_of(run, Record(str(run / "missing.csv"), parts=("a",), top="top"))


# -----------------------------------------------------------------------------
# Tables beside the record
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after_worst", [("9", "5"), ("0.5", "5")])
def test_rows_before_and_after_take_each_runs_worst(run, before, after_worst):
    # the record's tt value set above and below the run's own, so that
    # each run's worst is its own in either order
    path = keep(run, {"wide,tt,2.0\n": f"wide,tt,{before}\n"})
    lines = lines_of(run, Record(str(path), lines=(Row("wide", "wide (mV)"),)))
    assert "at commit 0123abc" in lines[1]
    tt_before = max(float(before), 1.0)
    assert lines[5] == (f"| wide (mV) | at most 10 mV | before | {tt_before:g} | 3 | 4 | 5 "
                        f"| {10 - max(tt_before, 5):g} |")
    assert lines[6] == f"| | | after | 2 | 3 | 4 | {after_worst} | 5 |"


def test_samples_before_and_after(run):
    path = keep(run, {"wide,tt sample 2,9.5\n": "wide,tt sample 2,8\n"})
    lines = lines_of(run, Record(str(path), lines=(Samples("wide", "wide, samples"),)))
    assert lines[5].endswith("| before | 8 |  |  |  | 2 |")
    assert lines[6].endswith("| after | 9.5 |  |  |  | 0.5 |")


def test_areas_before_and_after(run):
    path = keep(run, {"top.area_um2,layout,600.0": "top.area_um2,layout,1000.0"})
    lines = lines_of(run, Record(str(path), parts=("a", "b"), top="top"))
    assert lines[3:] == ["| cell | before (um^2) | after (um^2) |", "|---|---|---|",
                         "| a | 100 | 100 |", "| b | 300 | 300 |",
                         "| the 2 sub-blocks together | 400 | 400 |", "| top | 1000 | 600 |",
                         "| top against its sub-blocks | 2.50 | 1.50 |"]


def test_areas_refuse_a_run_without_a_cells_area(run):
    with pytest.raises(MeasureError, match="the recorded run gives no c.area_um2"):
        lines_of(run, Record(str(keep(run)), parts=("a", "c"), top="top"))
    path = keep(run, {"top.area_um2,layout,600.0": "new.area_um2,layout,600.0"})
    with pytest.raises(MeasureError, match="the recorded run gives no top.area_um2"):
        lines_of(run, Record(str(path), parts=("a",), top="top"))
    path = keep(run, {"top.area_um2,layout,600.0": "top.area_um2,layout,600.0\nc.area_um2,layout,5"})
    with pytest.raises(MeasureError, match="the run's report gives no c.area_um2"):
        lines_of(run, Record(str(path), parts=("a", "c"), top="top"))


def test_named_commits_leave_out_the_record(run):
    path = keep(run)
    datasheet.TABLES["toy"] = (str(run / "signoff" / "toy.toml"),
                               Record(str(path), parts=("a",), top="top"))
    try:
        text, _ = datasheet.fill("<!-- datasheet toy -->\n<!-- end datasheet -->\n",
                                 run / "build", "abc1234")
    finally:
        del datasheet.TABLES["toy"]
    assert "0123abc" in text
    assert datasheet.named_commits(text) == {"abc1234"}


def test_rows_before_and_after_stand_at_the_corners_of_the_record(run):
    path = keep(run)
    config = run / "signoff" / "toy.toml"
    config.write_text(config.read_text() + '\n[[corner]]\nname = "kept"\n')
    values = run / "build" / "signoff" / "toy" / "spec" / "values.csv"
    values.write_text(values.read_text() + "wide,kept,9,mV,layout\n")
    lines = lines_of(run, Record(str(path), lines=(Row("wide", "wide (mV)"),)))
    assert lines[3] == "| figure | limit | run | tt | slow_cold | slow_hot | fast_hot | margin |"
    assert lines[6] == "| | | after | 2 | 3 | 4 | 5 | 5 |"
