# =============================================================================
# test_waves.py            Reading the start-up and swing waves and plotting
# =============================================================================

from pathlib import Path

import pytest
from matplotlib import pyplot

from cistern_cells import waves

pyplot.switch_backend("Agg")

CASES = Path(__file__).parent / "cases" / "waves"
SWING = waves.PLOTS["swing"]
STARTUP = waves.PLOTS["startup"]


def swing_log(periods=5, edit=None):
    lines = ["mean_shift_mv = 8.1e-01"]
    lines += [f"wave swing_quiet {k} {0.1 * k:.4g}" for k in range(periods)]
    lines += ["w_mean = 1.47"]
    lines += [f"wave swing_signal {k} {0.2 * k:.4g}" for k in range(periods)]
    if edit:
        edit(lines)
    return "\n".join(lines) + "\n"


def test_reads_both_swing_waves():
    found = waves.parse(swing_log(), SWING)
    assert found["swing_quiet"][4] == (4.0, 0.4)
    assert found["swing_signal"][4] == (4.0, 0.8)


def test_reads_the_real_startup_lines():
    found = waves.parse((CASES / "startup_head.txt").read_text(), STARTUP)
    rows = found["startup"]
    assert len(rows) == 4
    # 40 us into the 1 ms ramp, vdd and rst are at 4% of 3.3 V
    assert rows[1][:3] == (4e-05, 0.132, 0.132)


def replace(old, new):
    def edit(lines):
        at = next(i for i, line in enumerate(lines) if line.startswith(old))
        lines[at] = new
    return edit


@pytest.mark.parametrize("text, message", [
    ("", "has 0 rows"),
    (swing_log(edit=replace("wave swing_quiet 2", "wave swing_quiet 2 0.2 0.3")), "needs 2"),
    (swing_log(edit=replace("wave swing_quiet 2", "wave swing_quiet 2 abc")), "unreadable"),
    (swing_log(edit=replace("wave swing_quiet 2", "wave swing_quiet 2 nan")), "not finite"),
    (swing_log(edit=replace("wave swing_quiet 2", "wave swing_quiet 1 0.2")), "move forward"),
    (swing_log(edit=replace("wave swing_quiet 2", "wave startup 2 0.2")), "no plot reads"),
    (swing_log(periods=1), "has 1 rows"),
])
def test_refuses_a_garbled_or_short_log(text, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.parse(text, SWING)


def test_draws_both_plots(tmp_path):
    swing = tmp_path / "swing.log"
    swing.write_text(swing_log())
    assert waves.main(["swing", "--out", str(tmp_path / "swing.png"),
                       f"tt={swing}", f"fast_hot={swing}"]) == 0
    startup = tmp_path / "tran.log"
    startup.write_text((CASES / "startup_head.txt").read_text())
    assert waves.main(["startup", "--out", str(tmp_path / "startup.png"), f"tt={startup}"]) == 0
    assert (tmp_path / "swing.png").stat().st_size > 1000
    assert (tmp_path / "startup.png").stat().st_size > 1000


def test_rst_has_a_panel_of_its_own():
    found = waves.parse((CASES / "startup_head.txt").read_text(), STARTUP)
    figure = waves.plot_startup([("tt", found)], pyplot)
    levels, reset = figure.axes
    assert [line.get_label() for line in levels.lines] == ["vdd", "out", "vp"]
    assert len(reset.lines) == 1
    assert list(reset.lines[0].get_ydata()) == [0, 0.132, 0.264, 0.396]
    pyplot.close(figure)


def test_swing_plot_keeps_every_period():
    figure = waves.plot_swing([("tt", waves.parse(swing_log(), SWING))], pyplot)
    signal, quiet = figure.axes[0].lines
    assert list(signal.get_xdata()) == [0, 1, 2, 3, 4]
    assert list(quiet.get_ydata()) == [0, 0.1, 0.2, 0.3, 0.4]
    pyplot.close(figure)


def test_draws_the_swing_plot_with_a_note(tmp_path):
    swing = tmp_path / "swing.log"
    swing.write_text(swing_log())
    plain, noted = tmp_path / "plain.png", tmp_path / "noted.png"
    assert waves.main(["swing", "--out", str(plain), f"tt={swing}"]) == 0
    assert waves.main(["swing", "--note", "signoff run signoff/vga.toml at commit abc1234",
                       "--out", str(noted), f"tt={swing}"]) == 0
    assert noted.read_bytes() != plain.read_bytes()


def test_fails_without_a_log(tmp_path, capsys):
    assert waves.main(["swing", "--out", str(tmp_path / "x.png"), f"tt={tmp_path}/none"]) == 2
    assert "no log at" in capsys.readouterr().err
    assert waves.main(["swing", "--out", str(tmp_path / "x.png"), "tt"]) == 2
    assert waves.main(["swing", "--note", "run", "--out", str(tmp_path / "x.png"), "tt"]) == 2
    assert not (tmp_path / "x.png").exists()
