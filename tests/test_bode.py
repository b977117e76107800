# =============================================================================
# test_bode.py             Reading the ac bench's Bode rows and plotting them
# =============================================================================

import cmath
import math
from pathlib import Path

import pytest
from matplotlib import pyplot

from cistern_cells import bode

pyplot.switch_backend("Agg")

CASES = Path(__file__).parent / "cases" / "bode"
HEAD = ["                                                * run at tt, 3.3 v, 27 c",
        "                                                AC Analysis  Thu Dec 24 17:00:45  2026",
        "-" * 40, "Index   frequency       h_db            h_deg           ", "-" * 40]


def log(codes=range(1, 16), points=8, edit=None):
    """ngspice's print of H for each code: -code / (1 + j f / 400 kHz)."""
    lines = ["code 1", "fm_hz = 1.000000e+03"]
    for code in codes:
        lines += [f"bode {code}"] + HEAD
        for index in range(points):
            frequency = 10.0 ** index
            h = -code / (1 + 1j * frequency / 4e5)
            lines.append(f"{index}\t{frequency:.6e}\t{20 * math.log10(abs(h)):.5e}\t"
                         f"{math.degrees(cmath.phase(h)):.5e}\t")
        lines.append("")
    if edit:
        edit(lines)
    return "\n".join(lines) + "\n"


def test_reads_every_code_against_the_formula():
    curves = bode.parse(log())
    assert sorted(curves) == list(range(1, 16))
    frequencies, gains, phases = curves[15]
    assert frequencies[0] == 1 and len(frequencies) == 8
    assert gains[0] == pytest.approx(20 * math.log10(15), abs=1e-3)
    # 10 MHz is 25 times the pole: |H| down by 28 dB, phase -180 + 87.7 degrees
    assert gains[7] == pytest.approx(20 * math.log10(15 / math.hypot(1, 25)), abs=1e-3)
    assert phases[7] == pytest.approx(180 - math.degrees(math.atan(25)), abs=1e-3)


def test_reads_the_real_print_format():
    with pytest.raises(bode.BodeError, match=r"codes 1, 2, .*, 14$"):
        bode.parse((CASES / "code15_head.txt").read_text())


def drop(index):
    return lambda lines: lines.pop(index)


def replace(old, new):
    def edit(lines):
        at = next(i for i, line in enumerate(lines) if line.startswith(old))
        lines[at] = new
    return edit


@pytest.mark.parametrize("text, message", [
    ("", "no Bode rows"),
    (log(codes=[c for c in range(1, 16) if c != 7]), "codes 7$"),
    (log(edit=replace("3\t", "3\t1.0e+03\tabc\t1.0\t")), "unreadable row"),
    (log(edit=replace("3\t", "3\t1.0e+03\t1.0\t")), "outside any code's block"),
    (log(edit=replace("3\t", "4\t1.0e+03\t1.0\t2.0\t")), "out of order"),
    (log(edit=replace("7\t", "")), "not swept over"),
    (log(edit=replace("2\t", "2\t1.0e-01\t1.0\t2.0\t")), "do not rise"),
    (log(edit=lambda lines: lines.extend(["bode 3"] + HEAD + ["0\t1\t2\t3\t"])), "twice"),
    (log(edit=replace("Index", "Index   frequency       garbled")), "unreadable line"),
])
def test_refuses_a_garbled_or_short_log(text, message):
    with pytest.raises(bode.BodeError, match=message):
        bode.parse(text)


def test_draws_a_small_png(tmp_path):
    path = tmp_path / "log"
    path.write_text(log())
    out = tmp_path / "bode.png"
    assert bode.main(["--out", str(out), f"tt={path}", f"slow_cold={path}"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 300_000


def test_finish_writes_the_note_in_the_lower_right_corner(tmp_path):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    axis.plot([0, 1], [0, 1])
    bode.finish(figure, tmp_path / "noted.png", "signoff run signoff/vga.toml at commit abc1234")
    note = figure.texts[-1]
    assert note.get_text() == "signoff run signoff/vga.toml at commit abc1234"
    x, y = note.get_position()
    assert x > 0.9 and y < 0.05
    # the axes stand above the note's strip
    assert axis.get_position().y0 > y
    pyplot.close(figure)


def test_draws_with_and_without_a_note(tmp_path):
    path = tmp_path / "log"
    path.write_text(log())
    plain, noted = tmp_path / "plain.png", tmp_path / "noted.png"
    assert bode.main(["--out", str(plain), f"tt={path}"]) == 0
    assert bode.main(["--note", "run at commit abc1234", "--out", str(noted), f"tt={path}"]) == 0
    assert noted.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert noted.read_bytes() != plain.read_bytes()


@pytest.mark.parametrize("argument", ["tt", "=x", "tt=/nonexistent/run.log"])
def test_refuses_a_missing_log_or_title(tmp_path, argument, capsys):
    assert bode.main(["--note", "run", "--out", str(tmp_path / "x.png"), argument]) == 2
    assert "bode:" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()
