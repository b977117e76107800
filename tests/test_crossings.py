# =============================================================================
# test_crossings.py        The crossings study's judging, logs and record
# =============================================================================

import math

import pytest

from cistern_cells import crossings
from cistern_cells.crossings import Row
from cistern_cells.measure import MeasureError

SUPPLY = Row("supply_current", "op.idd_ua", None, 150.0, "uA", False, True, False)
GB     = Row("opamp_gb", "opamp.gb_mhz", 3.6, None, "MHz", False, False, False)
RATIO  = Row("fh_over_gb", "ac.fh_over_gb", 0.8, 1.6, "ratio", False, True, False)


def points():
    return crossings.crossings()


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_every_crossing_once_with_its_corner():
    names = [point.name for point in points()]
    assert len(names) == 40 == len(set(names))
    assert "ss_3v6_125_low" in names and "sf_3v0_m40_high" in names
    text = crossings.config_text(crossings.STUDIES[1], ["ss_3v6_125_low"], points())
    assert 'include = "signoff/vga.toml"' in text
    assert 'process = "ss"' in text and "vdd     = 3.6" in text and "temp    = 125" in text
    assert text.count("[[corner]]") == 1 and "[[bench]]" not in text


def test_the_overload_bench_is_added_only_where_asked():
    text = crossings.config_text(crossings.STUDIES[1], ["tt"], points(), overload=True)
    assert f'deck = "{crossings.OVERLOAD_DECK}"' in text
    assert "[[corner]]" not in text


def test_rows_of_the_vga_bind_only_from_the_limits_file():
    found = {row.name: row for row in crossings.rows("signoff/vga.toml")}
    assert found["supply_current"].binding and found["startup"].binding
    assert not found["opamp_supply"].binding and not found["fl_max"].binding
    assert found["fl_max"].stretch and found["gain_error"].samples


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row, inside, outside", [(SUPPLY, 149.99, 150.01), (GB, 3.601, 3.599),
                                                  (RATIO, 1.599, 1.601), (RATIO, 0.801, 0.799)])
def test_a_value_just_past_a_limit_misses_and_just_inside_is_met(row, inside, outside):
    assert crossings.margin_pct(row, inside) > 0
    assert crossings.margin_pct(row, outside) < 0
    assert crossings.status(row, crossings.margin_pct(row, outside)) == "miss"


def test_margin_is_a_fraction_of_the_nearer_bound():
    assert crossings.margin_pct(SUPPLY, 142.5) == pytest.approx(5.0)
    assert crossings.margin_pct(GB, 7.2) == pytest.approx(100.0)
    assert crossings.margin_pct(RATIO, 0.9) == pytest.approx(12.5)


def test_a_binding_row_under_five_percent_is_thin_and_an_own_row_is_not():
    assert crossings.status(SUPPLY, crossings.margin_pct(SUPPLY, 143.0)) == "thin"
    assert crossings.status(SUPPLY, crossings.margin_pct(SUPPLY, 142.0)) == "met"
    assert crossings.status(GB, crossings.margin_pct(GB, 3.7)) == "met"


def test_a_row_without_a_usable_bound_is_refused():
    with pytest.raises(MeasureError, match="bound of 0"):
        crossings.margin_pct(Row("x", "a.b", 0.0, None, "", False, True, False), 1.0)
    with pytest.raises(MeasureError, match="no bound"):
        crossings.margin_pct(Row("x", "a.b", None, None, "", False, True, False), 1.0)


@pytest.mark.parametrize("order", [(140.0, 147.0), (147.0, 140.0)])
def test_the_worst_of_a_run_is_picked_in_either_order(order):
    assert crossings.worst(SUPPLY, list(order)) == 147.0
    assert crossings.worst(GB, [4.0, 3.8] if order[0] < order[1] else [3.8, 4.0]) == 3.8


@pytest.mark.parametrize("first, second", [("ss_3v6_125_low", "ff_3v6_125_low"),
                                           ("ff_3v6_125_low", "ss_3v6_125_low")])
def test_the_worst_crossing_is_picked_in_either_order(first, second):
    judged = {first: 146.9 if first.startswith("ss") else 137.1,
              second: 146.9 if second.startswith("ss") else 137.1}
    assert crossings.worst_crossing(SUPPLY, judged) == "ss_3v6_125_low"


def test_judge_takes_every_row_at_every_crossing():
    found = {"supply_current": [("a", 140.0), ("a", 141.0), ("b", 120.0)]}
    assert crossings.judge([SUPPLY], found, ["a", "b"]) == {"supply_current": {"a": 141.0, "b": 120.0}}


def test_a_crossing_that_did_not_run_fails_the_study():
    with pytest.raises(MeasureError, match="did not run at b"):
        crossings.judge([SUPPLY], {"supply_current": [("a", 140.0)]}, ["a", "b"])
    with pytest.raises(MeasureError, match="not run at any"):
        crossings.judge([SUPPLY], {}, ["a"])


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def test_a_log_gives_every_value_of_its_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code 1\ngain_err_db = 1.0e-02\nother = 3\ngain_err_db = 2.5e-02\n")
    assert crossings.log_figures(log, "gain_err_db") == [0.01, 0.025]


@pytest.mark.parametrize("text, says", [(None, "no log"), ("", "prints no"),
                                        ("gain_err_db = many\n", "not a number"),
                                        ("gain_err_db = nan\n", "not finite")])
def test_a_missing_empty_or_garbled_log_fails(tmp_path, text, says):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(MeasureError, match=says):
        crossings.log_figures(log, "gain_err_db")


def overload_log(tmp_path, after):
    after = list(after) + [after[-1]] * (30 - len(after))
    lines = [f"period {start * 1e-4:g} {-0.005:g}" for start in range(25, 30)]
    lines += [f"period {start * 1e-4:g} 0.07" for start in range(30, 40)]
    lines += [f"period {(40 + k) * 1e-4:g} {level:g}" for k, level in enumerate(after)]
    log = tmp_path / "run.log"
    log.write_text("level = -5e-03 from= 2.5e-03 to= 2.6e-03\n" + "\n".join(lines) + "\n")
    return log


def test_recovery_is_the_start_of_the_periods_that_stay_within_the_bound(tmp_path):
    log = overload_log(tmp_path, [-0.030, -0.016, -0.0149, -0.010, -0.006])
    settled, shift = crossings.recovery_ms(crossings.levels(log))
    assert settled == pytest.approx(0.2)
    assert shift == pytest.approx(-25.0)


def test_recovery_is_not_a_number_where_the_run_ends_outside_the_bound(tmp_path):
    log = overload_log(tmp_path, [-0.010, -0.016, -0.020])
    settled, shift = crossings.recovery_ms(crossings.levels(log))
    assert math.isnan(settled)
    assert shift == pytest.approx(-5.0)


def test_a_level_that_leaves_the_bound_again_restarts_the_recovery(tmp_path):
    log = overload_log(tmp_path, [-0.006, -0.020, -0.006, -0.006])
    assert crossings.recovery_ms(crossings.levels(log))[0] == pytest.approx(0.2)


@pytest.mark.parametrize("text, says", [(None, "no log"), ("", "did not reach"),
                                        ("period 0.0025\n", "unread line"),
                                        ("period 0.0025 high\nperiod 0.0026 1\nperiod 0.0041 1\n",
                                         "not a number")])
def test_a_missing_empty_or_garbled_overload_log_fails(tmp_path, text, says):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(MeasureError, match=says):
        crossings.levels(log)


def test_an_overload_run_cut_short_fails(tmp_path):
    log = overload_log(tmp_path, [-0.006])
    log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="44 periods, not 45"):
        crossings.levels(log)


def test_levels_without_a_period_before_or_after_the_overload_fail():
    with pytest.raises(MeasureError, match="no period"):
        crossings.recovery_ms([(3.5, 70.0), (4.0, -10.0), (4.1, -10.0)])


# -----------------------------------------------------------------------------
# Record and table
# -----------------------------------------------------------------------------

def record(tmp_path, drop=None):
    names = [point.name for point in points()]
    judged = {}
    for study in crossings.STUDIES:
        for row in crossings.rows(study.config):
            if row.bench in study.blocks:
                value = row.high * 0.5 if row.high is not None else row.low * 2.0
                judged[row.name] = {name: value for name in names if (row.name, name) != drop}
    overload = {"tt": (math.nan, -9.8), "ss_3v6_125_low": (0.4, -30.0)}
    path = tmp_path / "crossings.csv"
    path.write_text(crossings.record_text(judged, overload, "abc1234"))
    return path


def test_the_record_reads_back_and_makes_the_table(tmp_path):
    commit, found = crossings.read_record(record(tmp_path))
    assert commit == "abc1234"
    assert found["supply_current"]["ss_3v6_125_low"] == 75.0
    text = crossings.table_text(commit, found, points())
    assert "at commit abc1234" in text
    assert "| vga | supply_current | binding | at most 150 uA | tt_3v0_m40_high | 75 | +50.0% | met |" in text
    assert "| tt | -9.80 | not within the run |" in text
    assert "| ss_3v6_125_low | -30.00 | 0.40 |" in text


def test_a_record_missing_a_crossing_fails_the_table(tmp_path):
    commit, found = crossings.read_record(record(tmp_path, drop=("startup", "fs_3v6_125_low")))
    with pytest.raises(MeasureError, match="startup at fs_3v6_125_low"):
        crossings.table_text(commit, found, points())


@pytest.mark.parametrize("edit, says", [(lambda text: text.split("\n", 1)[1], "naming its run"),
                                        (lambda text: "", "naming its run"),
                                        (lambda text: text.replace("75.0", "lots", 1), "lots")])
def test_a_record_without_its_header_or_with_a_garbled_value_fails(tmp_path, edit, says):
    path = record(tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=says):
        crossings.read_record(path)


def test_main_refuses_other_arguments():
    assert crossings.main(["table"]) == 2
    assert crossings.main(["draw", "a", "b"]) == 2


# -----------------------------------------------------------------------------
# A study's runs
# -----------------------------------------------------------------------------

def spec_folder(tmp_path, names, samples_log=True):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f"mirror_ratio,{name},{(20 + k) / 100},%,layout" for k, name in enumerate(names)]
    lines += [f"{row},{name},0.01,%,layout" for row in ("string_inl", "switch_rc")
              for name in names]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for name in names:
        folder = spec / "capacitor" / name
        folder.mkdir(parents=True)
        if samples_log:
            (folder / "run.log").write_text("ratio_err_pct = 0.02\nratio_err_pct = 0.04\n")
    return spec


def test_a_study_reads_its_rows_and_the_sampled_rows_from_the_logs(tmp_path):
    names = ["a", "b"]
    spec = spec_folder(tmp_path, names)
    judged = crossings.study_values(crossings.STUDIES[0], {spec: (("capacitor",), names)}, names)
    assert judged["cap_ratio"] == {"a": 0.04, "b": 0.04}
    assert judged["mirror_ratio"] == {"a": 0.2, "b": 0.21}


def test_a_study_whose_sampled_bench_left_no_log_fails(tmp_path):
    names = ["a", "b"]
    spec = spec_folder(tmp_path, names, samples_log=False)
    with pytest.raises(MeasureError, match="no log"):
        crossings.study_values(crossings.STUDIES[0], {spec: (("capacitor",), names)}, names)


def test_a_study_without_its_values_fails(tmp_path):
    with pytest.raises(MeasureError, match="no .*values.csv"):
        crossings.study_values(crossings.STUDIES[0], {tmp_path: ((), ["a"])}, ["a"])
