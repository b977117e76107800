# =============================================================================
# test_benches.py          Generated testbench decks
# =============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from cistern_cells import benches
from cistern_cells.cells import CAPACITORS, CELLS, PRIMITIVE_CELLS
from cistern_cells.primitives.capacitor import CapArray
from cistern_cells.primitives.mos import Mirror
from cistern_cells.primitives.resistor import ResistorString

ROOT = Path(__file__).parent.parent


def test_reference_current_by_hand():
    # 2 fingers of 2/1 at 5 uA a square; 2 fingers of 4/0.5 at 2.5 uA a square
    assert benches.reference_current(CELLS["mirror_n_1to1"]) == 20
    assert benches.reference_current(CELLS["mirror_p_1to3"]) == 40


def test_meters_read_current_into_each_output():
    deck = benches.mirror_deck([Mirror("n3", "n", 1, 1, (3,), 4),
                                Mirror("p2", "p", 1, 1, (2, 1), 4)])
    assert "I1 vdd r1 5u" in deck
    assert "V1_1 e1_1 o1_1 0" in deck
    assert "I2 r2 0 2.5u" in deck
    assert "V2_1 o2_1 e2_1 0" in deck
    assert "V2_2 o2_2 e2_2 0" in deck
    assert "let err2_1 = 100 * abs(i(V2_1) / (2 * 2.5u) - 1)" in deck
    assert "let err2_2 = 100 * abs(i(V2_2) / (1 * 2.5u) - 1)" in deck


def test_every_mirror_has_its_outputs_printed():
    deck = benches.mirror_deck([cell for cell in CELLS.values() if isinstance(cell, Mirror)])
    printed = re.findall(r'^echo "(\S+) out(\d+)"$', deck, re.M)
    wanted = [(cell.name, str(k)) for cell in CELLS.values() if isinstance(cell, Mirror)
              for k in range(1, len(cell.ratios) + 1)]
    assert printed == wanted
    assert deck.count('echo "ratio_err_pct = ') == len(wanted)
    assert deck.splitlines()[0].startswith("* mirror.sp")


def test_string_deck_drives_each_string_and_writes_each_tap():
    deck = benches.string_deck([ResistorString("a", 2, 5), ResistorString("b", 3, 1.5)])
    lines = deck.splitlines()
    assert lines[0].startswith("* string.sp")
    assert "Vtop1 s1_2 0 {vdd}" in lines and "Vbot1 s1_0 0 0" in lines
    assert "X1 s1_0 s1_1 s1_2 0 a" in lines
    assert "Vtop2 s2_3 0 {vdd}" in lines and "Vbot2 s2_0 0 0" in lines
    assert "X2 s2_0 s2_1 s2_2 s2_3 0 b" in lines
    assert "let low2 = v(s2_0)" in lines and "let high2 = v(s2_3)" in lines
    assert "let r2 = (high2 - low2) / -i(Vtop2) / 1000" in lines
    rows = [re.fullmatch(r'echo "(\S+) (\d+) \$&tap(\d+)_(\d+) \$&low(\d+) \$&high(\d+)" (>>?) taps.txt',
                         line) for line in lines if "taps.txt" in line and line.startswith("echo")]
    assert [(row[1], row[2]) for row in rows] == [("a", "0"), ("a", "1"), ("a", "2"),
                                                 ("b", "0"), ("b", "1"), ("b", "2"), ("b", "3")]
    assert all(row[2] == row[4] and row[3] == row[5] == row[6] for row in rows)
    assert [row[7] for row in rows] == [">"] + [">>"] * 6
    assert [line for line in lines if line.startswith('echo "r_kohm')] == [
        'echo "r_kohm = $&r1"', 'echo "r_kohm = $&r2"']


def test_string_deck_needs_a_string():
    with pytest.raises(ValueError):
        benches.string_deck([])


def test_every_string_is_on_the_bench():
    strings = [cell for cell in CELLS.values() if isinstance(cell, ResistorString)]
    deck = benches.string_deck(strings)
    assert re.findall(r"^X\d+ .* (\S+)$", deck, re.M) == [string.name for string in strings]
    assert (ROOT / "benches" / "string.sp").read_text() == deck

def test_capacitor_deck_drives_the_top_and_meters_each_bottom():
    deck = benches.capacitor_deck([CapArray("a", 20, (1, 2)), CapArray("b", 5, (3, 1, 1))])
    lines = deck.splitlines()
    assert lines[0].startswith("* capacitor.sp")
    for line in ["Vt1 t1 0 dc 0 ac 1", "X1 t1 b1_0 b1_1 s1 a", "Vb1_0 b1_0 0 0",
                 "Vb1_1 b1_1 0 0", "Vs1 s1 0 0",
                 "Vt2 t2 0 dc 0 ac 1", "X2 t2 b2_0 b2_1 b2_2 s2 b", "Vb2_2 b2_2 0 0",
                 "Vs2 s2 0 0", "ac lin 1 100000 100000",
                 "let cb1_0 = imag(i(Vb1_0)) / (2 * pi * 100000)",
                 "let cu1 = (cb1_0 + cb1_1) / 3", "let cu2 = (cb2_0 + cb2_1 + cb2_2) / 5",
                 "let errb1_1 = 100 * abs(cb1_1 / (2 * cu1) - 1)",
                 "let errb2_0 = 100 * abs(cb2_0 / (3 * cu2) - 1)"]:
        assert line in lines, line
    assert sum(line.startswith("Vt") for line in lines) == 2
    assert sum(line.startswith("X") for line in lines) == 2


def test_every_capacitor_group_is_printed():
    deck = benches.capacitor_deck(CAPACITORS)
    printed = re.findall(r'^echo "(\S+) b(\d+)"\necho "c_pf = \$&pf(\S+)"\n'
                         r'echo "ratio_err_pct = \$&err(\S+)"$', deck, re.M)
    wanted = [(cell.name, str(g)) for cell in CAPACITORS for g in range(len(cell.weights))]
    assert [(name, g) for name, g, _, _ in printed] == wanted
    assert all(pf == err for _, _, pf, err in printed)
    assert deck.count('echo "ratio_err_pct = ') == len(wanted)
    assert deck.count('echo "c_pf = ') == len(wanted)


def test_capacitor_deck_needs_an_array():
    with pytest.raises(ValueError, match="at least one array"):
        benches.capacitor_deck([])


def test_committed_capacitor_deck_is_generated():
    arrays = [cell for cell in CELLS.values() if isinstance(cell, CapArray)]
    assert arrays == CAPACITORS
    committed = (ROOT / "benches" / "capacitor.sp").read_text()
    assert committed == benches.capacitor_deck(arrays)


def test_configuration_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == list(PRIMITIVE_CELLS)
