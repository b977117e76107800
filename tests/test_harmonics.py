# =============================================================================
# test_harmonics.py        Fundamental and distortion of written records
# =============================================================================

import math

import pytest

from cistern_cells import harmonics
from cistern_cells.harmonics import MeasureError, amp_err_db, amplitudes, gain, thd_pct


def write_record(path, freq, periods, amps, per_period=40, offset=1.5, source=0.07,
                 head=None):
    """A wrdata file of out and in: out holds amps[k] at harmonic k, in a
    pure sine of amplitude source; head(t) replaces out before the last
    `periods` periods if given."""
    step = 1.0 / (freq * per_period)
    count = per_period * periods
    start = count if head else 0
    lines = []
    for n in range(start + count + 1):
        t = n * step
        out = offset + sum(a * math.sin(2 * math.pi * k * freq * t) for k, a in amps.items())
        if head and n < start:
            out = head(t)
        vin = source * math.sin(2 * math.pi * freq * t)
        lines.append(f" {t:.8e}  {out:.8e}  {t:.8e}  {vin:.8e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Figures against hand calculations
# -----------------------------------------------------------------------------

def test_thd_of_a_known_third_harmonic(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0, 3: 0.01})
    assert gain(record, 10e3, 20)[1] == pytest.approx(1.0, rel=1e-6)


def test_thd_adds_harmonics_in_quadrature():
    assert thd_pct([2.0, 0.03, 0.04]) == pytest.approx(2.5)


@pytest.mark.parametrize("thd, limit", [(0.99, 1.0), (1.01, 1.0), (2.99, 3.0), (3.01, 3.0)])
def test_thd_just_either_side_of_each_limit(tmp_path, thd, limit):
    record = write_record(tmp_path / "w.txt", 200e3, 10, {1: 0.9, 2: 0.9 * thd / 100})
    _, found = gain(record, 200e3, 10)
    assert found == pytest.approx(thd, rel=1e-6)
    assert (found > limit) == (thd > limit)


def test_amplitude_of_a_200k_fundamental_of_known_size(tmp_path):
    record = write_record(tmp_path / "w.txt", 200e3, 10, {1: 0.9, 3: 0.02}, offset=1.485)
    times, outs, _ = harmonics.read_record(record)
    found = amplitudes(times, outs, 200e3, 10)
    assert found[0] == pytest.approx(0.9, rel=1e-9)
    assert found[2] == pytest.approx(0.02, rel=1e-6)
    assert gain(record, 200e3, 10)[0] == pytest.approx(0.9 / 0.07, rel=1e-9)


@pytest.mark.parametrize("large, small", [(14.0, 15.0), (15.0, 14.0)])
def test_amp_err_db_in_both_orders(large, small):
    assert amp_err_db(large, small) == pytest.approx(20 * math.log10(15 / 14))


@pytest.mark.parametrize("error_db", [0.49, 0.51])
def test_amp_err_db_just_either_side_of_the_limit(tmp_path, error_db):
    ratio = 10 ** (-error_db / 20)
    write_record(tmp_path / "slew_large.txt", 200e3, 10, {1: 0.9 * ratio})
    write_record(tmp_path / "slew_small.txt", 200e3, 10, {1: 0.9 / 70}, source=0.001)
    figures = dict(harmonics.slew_figures([str(tmp_path)]))
    assert figures["amp_err_db"] == pytest.approx(error_db, rel=1e-6)
    assert (figures["amp_err_db"] > 0.5) == (error_db > 0.5)


def test_the_window_is_the_record_end(tmp_path):
    # a release step and a 3 V excursion before the window leave no trace in it
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0},
                          head=lambda t: 3.0 if t > 0.5e-3 else 0.0)
    assert gain(record, 10e3, 20)[1] < 1e-6


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        gain(tmp_path / "none.txt", 10e3, 20)


@pytest.mark.parametrize("line, message", [
    (" 1e-3 1.5 1e-3 ", "expected 4 fields"),
    (" 1e-3 1.5 1e-3 nan ", "not finite"),
    (" 1e-3 volts 1e-3 0.0 ", "not a number"),
    (" 1e-3 1.5 2e-3 0.0 ", "sampled at"),
])
def test_a_garbled_line_fails(tmp_path, line, message):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0})
    record.write_text(record.read_text() + line + "\n")
    with pytest.raises(MeasureError, match=message):
        gain(record, 10e3, 20)


def test_a_record_shorter_than_the_window_fails(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 19, {1: 1.0})
    with pytest.raises(MeasureError, match="under the 801"):
        gain(record, 10e3, 20)


def test_an_unlinearized_record_fails(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0})
    lines = record.read_text().splitlines()
    t = float(lines[400].split()[0]) + 1e-7
    lines[400] = f" {t:.8e} 1.5 {t:.8e} 0.0 "
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not uniform"):
        gain(record, 10e3, 20)


def test_too_few_samples_a_period_fail(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0}, per_period=20)
    with pytest.raises(MeasureError, match="20 samples a period cannot resolve"):
        gain(record, 10e3, 20)


def test_the_least_samples_a_period_pass(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0, 10: 0.01}, per_period=21)
    assert gain(record, 10e3, 20)[1] == pytest.approx(1.0, rel=1e-3)


def test_a_step_that_does_not_divide_the_period_fails(tmp_path):
    record = write_record(tmp_path / "w.txt", 10.3e3, 20, {1: 1.0})
    with pytest.raises(MeasureError, match="does not divide"):
        gain(record, 10e3, 20)


def test_no_signal_fails(tmp_path):
    record = write_record(tmp_path / "w.txt", 10e3, 20, {1: 1.0}, source=0.0)
    with pytest.raises(MeasureError, match="no fundamental"):
        gain(record, 10e3, 20)
    with pytest.raises(MeasureError, match="fundamental is zero"):
        thd_pct([0.0, 0.01])
    with pytest.raises(MeasureError, match="not positive"):
        amp_err_db(0.0, 15.0)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_post_prints_the_swing_and_slew_figures(tmp_path, capsys):
    write_record(tmp_path / "swing_out.txt", 10e3, 20, {1: 1.05, 2: 0.0105})
    assert harmonics.main(["swing", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "thd_pct = 1\n"
    write_record(tmp_path / "slew_large.txt", 200e3, 10, {1: 0.9})
    write_record(tmp_path / "slew_small.txt", 200e3, 10, {1: 0.9 / 70}, source=0.001)
    assert harmonics.main(["slew", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith("amp_err_db = ")


def test_post_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "swing_out.txt", 10e3, 20, {1: 1.0, 3: 0.01})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert harmonics.main(["swing"]) == 0
    assert capsys.readouterr().out == "thd_pct = 1\n"


def test_post_fails_without_its_records(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert harmonics.main(["swing"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    write_record(tmp_path / "slew_large.txt", 200e3, 10, {1: 0.9})
    assert harmonics.main(["slew", str(tmp_path)]) == 1
    assert harmonics.main(["noise", str(tmp_path)]) == 2
