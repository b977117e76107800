# =============================================================================
# test_measure.py          Spread and INL figures of the passive benches
# =============================================================================

import pytest

from cistern_cells import measure
from cistern_cells.measure import MeasureError

# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

def test_spread_of_unequal_values_in_both_orders():
    assert measure.spread_pct([100.0, 110.0]) == pytest.approx(10.0)
    assert measure.spread_pct([110.0, 100.0]) == pytest.approx(10.0)
    assert measure.spread_pct([105.0, 100.0, 120.0]) == pytest.approx(20.0)
    assert measure.spread_pct([120.0, 105.0, 100.0]) == pytest.approx(20.0)


def test_spread_just_past_the_limit():
    assert measure.spread_pct([1000.0, 1100.1]) > 10.0
    assert measure.spread_pct([1000.0, 1100.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[], [100.0], [100.0, 0.0], [100.0, -5.0],
                                    [100.0, float("nan")], [100.0, float("inf")]])
def test_spread_refuses_what_it_cannot_judge(values):
    with pytest.raises(MeasureError):
        measure.spread_pct(values)


# -----------------------------------------------------------------------------
# INL
# -----------------------------------------------------------------------------

def test_inl_of_an_ideal_divider_is_zero():
    taps = [3.3 * k / 16 for k in range(17)]
    assert measure.inl_pct(taps, 0.0, 3.3) == pytest.approx(0.0, abs=1e-12)


def test_inl_picks_the_worst_tap_in_either_place():
    ideal = [k / 4 for k in range(5)]
    low_first = [0.0, 0.25 + 0.002, 0.5 - 0.005, 0.75, 1.0]
    high_first = [0.0, 0.25 - 0.005, 0.5 + 0.002, 0.75, 1.0]
    assert measure.inl_pct(low_first, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.inl_pct(high_first, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.inl_pct(ideal, 0.0, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_inl_uses_the_ends_given():
    # a string from 1 V to 2 V, middle tap 1 mV high: 0.1 % of full scale
    assert measure.inl_pct([1.0, 1.501, 2.0], 1.0, 2.0) == pytest.approx(0.1)
    assert measure.inl_pct([1.0, 1.5021, 2.0], 1.0, 2.0) > 0.2


@pytest.mark.parametrize("taps, low, high", [([1.0], 0.0, 1.0), ([0.0, 1.0], 1.0, 1.0),
                                             ([0.0, 1.0], 1.0, 0.0),
                                             ([0.0, float("nan"), 1.0], 0.0, 1.0)])
def test_inl_refuses_what_it_cannot_judge(taps, low, high):
    with pytest.raises(MeasureError):
        measure.inl_pct(taps, low, high)


# -----------------------------------------------------------------------------
# Data files and the command line
# -----------------------------------------------------------------------------

def test_switch_file_gives_one_spread_per_bank_and_side(tmp_path):
    data = tmp_path / "ron.txt"
    data.write_text("bank signal 1 1000\nbank signal 2 520\nbank ground 1 1000\n"
                    "bank ground 2 500\n")
    found = dict(measure.switch_figures(data))
    assert found["bank signal"] == pytest.approx(4.0)
    assert found["bank ground"] == pytest.approx(0.0)


def test_string_file_gives_one_inl_per_string(tmp_path):
    data = tmp_path / "taps.txt"
    data.write_text("s 0 0 0 2\ns 2 2 0 2\ns 1 1.004 0 2\n")
    assert measure.string_figures(data) == [("s", pytest.approx(0.2))]


def test_switch_file_passes_over_a_bank_of_one_bit(tmp_path):
    data = tmp_path / "ron.txt"
    data.write_text("one signal 1 2000\none ground 1 1990\nbank signal 1 1000\n"
                    "bank signal 2 520\n")
    assert measure.switch_figures(data) == [("bank signal", pytest.approx(4.0))]


@pytest.mark.parametrize("text", ["", "bank signal 1\n", "bank signal one 1000\nbank signal 2 500\n",
                                  "bank signal 1 nan\nbank signal 2 500\n",
                                  "bank signal 1 1000\n",
                                  "bank signal 1 1000\nbank signal 4 250\n",
                                  "bank signal 1 1000\nbank signal 2 500\nbank signal 2 500\n",
                                  "bank signal 2 500\nbank signal 4 250\n"])
def test_garbled_switch_data_fails(tmp_path, text):
    data = tmp_path / "ron.txt"
    data.write_text(text)
    with pytest.raises(MeasureError):
        measure.switch_figures(data)


@pytest.mark.parametrize("text", ["s 0 0 0 2\ns 2 2 0 2\n", "s 0 0 0 2\ns 0 0 0 2\ns 1 1 0 2\n",
                                  "s 0 0 0 2\ns 1 x 0 2\n", "s 0 0 0 2\ns 1.5 1 0 2\ns 2 2 0 2\n",
                                  "s 0 0 0 2\ns 1 1 0 2\ns 2 2 0 2.1\n"])
def test_garbled_string_data_fails(tmp_path, text):
    data = tmp_path / "taps.txt"
    data.write_text(text)
    with pytest.raises(MeasureError):
        measure.string_figures(data)


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "ron.txt").write_text("bank signal 1 1000\nbank signal 2 550\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["switch"]) == 0
    assert capsys.readouterr().out.splitlines() == ["bank signal", "rc_spread_pct = 10"]


def test_command_line_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["string"]) == 1
    assert "no data file" in capsys.readouterr().err
    assert measure.main(["mirror"]) == 2
    assert measure.main([]) == 2


def test_command_line_reads_taps_from_the_run_folder(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    run.mkdir()
    (run / "taps.txt").write_text("s 0 0 0 2\ns 1 1.004 0 2\ns 2 2 0 2\n")
    (tmp_path / "taps.txt").write_text("s 0 0 0 2\ns 1 1 0 2\ns 2 2 0 2\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert measure.main(["string"]) == 0
    assert capsys.readouterr().out.splitlines() == ["s", "inl_pct = 0.2"]


def test_command_line_fails_without_a_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "taps.txt").write_text("s 0 0 0 2\ns 1 1 0 2\ns 2 2 0 2\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["string"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert measure.main(["string", str(tmp_path / "taps.txt")]) == 0
