# =============================================================================
# test_wires.py            Merging of sub-ohm wire pieces
# =============================================================================

import pytest

from cistern_cells import wires
from cistern_cells.measure import MeasureError

CELL = """* extracted
.subckt top in out vss
R1 out out__p1 0.002
R2 out__p1 out__p2 0.999
R3 out__p2 mid 1.0
C1 out__p1 out__p2 1e-15
C2 mid vss 2e-15
X1 out__p2 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
"""


def body(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt top "))
    return lines[start + 1:lines.index(".ends")]


def test_pieces_under_the_limit_merge_into_the_port():
    text, count = wires.merge(CELL, "top")
    assert count == 2
    assert body(text) == ["R3 out mid 1.0", "C2 mid vss 2e-15",
                          "X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"]


def test_a_piece_at_the_limit_stays():
    text, count = wires.merge(CELL, "top", below=0.999)
    assert count == 1
    assert "R2 out out__p2 0.999" in body(text)


@pytest.mark.parametrize("first, second", [("a__p1 a", "a a__p1"), ("a a__p1", "a__p1 a")])
def test_the_layout_name_is_kept_in_either_order(first, second):
    netlist = (f".subckt top x\nR1 {first} 0.01\nR2 {second} 0.01\n"
               "R3 a__p1 x 5\nC1 a vss 1e-15\n.ends\n")
    text, _ = wires.merge(netlist, "top")
    assert body(text) == ["R3 a x 5", "C1 a vss 1e-15"]


@pytest.mark.parametrize("order", ["out in", "in out"])
def test_two_ports_joined_are_refused(order):
    with pytest.raises(MeasureError, match="ports"):
        wires.merge(f".subckt top in out vss\nR1 {order} 0.001\n.ends\n", "top")


def test_continuation_lines_are_read():
    text, count = wires.merge(".subckt top a b\nR1 a\n+ a__p 0.01\nC1 a__p b 1e-15\n.ends\n",
                              "top")
    assert count == 1
    assert "C1 a b 1e-15" in text


@pytest.mark.parametrize("netlist, message", [
    (".subckt top a b\nR1 a b 1k\n.ends\n", "plain number"),
    (".subckt top a b\nR1 a b -1\n.ends\n", "not a resistance"),
    (".subckt top a b\nR1 a b\n.ends\n", "too few"),
    (".subckt top a b\nM1 a b a a nfet\n.ends\n", "does not read"),
    (".subckt top a b\nX1 nfet\n.ends\n", "no nodes"),
    (".subckt top a b\nR1 a b 0.1\n", "never ends"),
    (".subckt other a b\nR1 a b 0.1\n.ends\n", "0 subcircuits"),
    ("", "0 subcircuits"),
])
def test_refuses_a_garbled_netlist(netlist, message):
    with pytest.raises(MeasureError, match=message):
        wires.merge(netlist, "top")


def test_compose_puts_the_includes_under_the_title():
    deck = "* bench\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    lines = wires.compose(deck, "/run/header.spice", "merged.spice").splitlines()
    assert lines[:4] == ["* bench", ".include /run/header.spice", ".include merged.spice",
                         "V1 a 0 1"]


@pytest.mark.parametrize("deck, message", [
    ("V1 a 0 1\n.control\n.endc\n", "title"),
    ("* bench\nV1 a 0 1\n", ".control"),
    ("", "title"),
])
def test_compose_refuses_a_deck_it_cannot_place(deck, message):
    with pytest.raises(MeasureError, match=message):
        wires.compose(deck, "header.spice", "merged.spice")


def test_run_refuses_a_cell_with_no_short_piece(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt top a b\nR1 a b 10\n.ends\n")
    (tmp_path / "deck.sp").write_text("* bench\n.control\n.endc\n")
    with pytest.raises(MeasureError, match="no resistor under"):
        wires.run(tmp_path / "deck.sp", "top", tmp_path, tmp_path / "header.spice",
                  tmp_path / "cells.spice")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert wires.main(["deck.sp", "top"]) == 1
    assert "not set" in capsys.readouterr().err


def test_main_refuses_other_arguments():
    assert wires.main(["deck.sp"]) == 2


# -----------------------------------------------------------------------------
# Named nets merged whatever their pieces' resistance
# -----------------------------------------------------------------------------

CELLS = """* extracted
.subckt part a b vss
R1 a a__p1 0.002
R2 a__p1 a__p2 40
C1 a__p2 vss 1e-15
.ends
.subckt top in sum out vss
R1 sum sum__p1 0.002
R2 sum__p1 sum__p2 25
R3 sum__p2 out 1e12
R4 out out__p1 0.003
C1 sum__p2 vss 2e-15
X1 in sum__p2 out__p1 vss part
.ends
"""


def test_named_nets_merge_whatever_their_pieces():
    text, counts = wires.merge_nets(CELLS, {"top": ["sum"]})
    assert counts == {"top": 2}
    lines = text.splitlines()
    start = lines.index(".subckt top in sum out vss")
    assert lines[start + 1:len(lines) - 1] == ["R3 sum out 1e12", "R4 out out__p1 0.003", "C1 sum vss 2e-15",
                          "X1 in sum out__p1 vss part"]


def test_two_cells_merge_apart_and_keep_their_order():
    text, counts = wires.merge_nets(CELLS, {"part": ["a"], "top": ["out"]})
    assert counts == {"part": 2, "top": 1}
    lines = text.splitlines()
    assert lines[lines.index(".subckt part a b vss") + 1] == "C1 a vss 1e-15"
    assert "X1 in sum__p2 out vss part" in lines


def test_a_resistor_between_two_named_nets_stays():
    text, counts = wires.merge_nets(CELLS, {"top": ["sum", "out"]})
    assert counts == {"top": 3}
    assert "R3 sum out 1e12" in text


@pytest.mark.parametrize("wanted, message", [
    ({"top": ["vp"]}, "no net vp"),
    ({"other": ["sum"]}, "no subcircuit other"),
])
def test_merge_nets_refuses_what_it_cannot_find(wanted, message):
    with pytest.raises(MeasureError, match=message):
        wires.merge_nets(CELLS, wanted)


@pytest.mark.parametrize("netlist, message", [
    (".subckt top a\nR1 a a__p 1k\n.ends\n", "plain number"),
    (".subckt top a\nR1 a a__p\n.ends\n", "too few"),
    (".subckt top a\nR1 a a__p 0.1\n", "never ends"),
    (".subckt top a\n.ends\n.subckt top a\n.ends\n", "two subcircuits"),
])
def test_merge_nets_refuses_a_garbled_netlist(netlist, message):
    with pytest.raises(MeasureError, match=message):
        wires.merge_nets(netlist, {"top": ["a"]})


def test_parse_nets_reads_cells_and_nets():
    assert wires.parse_nets(["vga:sum,vp", "part:a"]) == {"vga": ["sum", "vp"], "part": ["a"]}


@pytest.mark.parametrize("words", [[], ["vga"], ["vga:"], [":sum"], ["vga:sum", "vga:vp"]])
def test_parse_nets_refuses_a_garbled_argument(words):
    with pytest.raises(MeasureError):
        wires.parse_nets(words)


DECK = "* bench\n.option gmin=1e-14\nV1 a 0 1\n.control\nop\n.endc\n.end\n"


def test_with_gmin_replaces_the_one_option_line():
    assert ".option gmin=1e-15\n" in wires.with_gmin(DECK, "1e-15")
    assert "1e-14" not in wires.with_gmin(DECK, "1e-15")


@pytest.mark.parametrize("deck, gmin, message", [
    (DECK, "tiny", "not a number"),
    (DECK, "0", "not a conductance"),
    (DECK, "-1e-15", "not a conductance"),
    (DECK, "nan", "not a conductance"),
    ("* bench\nV1 a 0 1\n", "1e-15", "no single"),
    (DECK + ".option gmin=1e-12\n", "1e-15", "no single"),
])
def test_with_gmin_refuses(deck, gmin, message):
    with pytest.raises(MeasureError, match=message):
        wires.with_gmin(deck, gmin)


def test_main_with_nets_fails_outside_signoff(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert wires.main(["deck.sp", "--nets", "top:sum"]) == 1
    assert "not set" in capsys.readouterr().err


def test_main_with_nets_needs_a_cell():
    assert wires.main(["deck.sp", "--nets"]) == 2


def test_run_nets_sets_gmin_and_runs(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt top a vss\nR1 a a__p 0.001\nR2 a__p vss 1000\n.ends\n")
    (tmp_path / "header.spice").write_text("* nothing\n")
    (tmp_path / "deck.sp").write_text(
        "* bench\n.option gmin=1e-12\nV1 a 0 1\nX1 a 0 top\n"
        ".control\nop\nlet i_ma = -i(V1) * 1e3\nprint i_ma\n.endc\n.end\n")
    log, counts = wires.run_nets(tmp_path / "deck.sp", {"top": ["a"]}, tmp_path,
                                 tmp_path / "header.spice", tmp_path / "cells.spice",
                                 gmin="1e-15")
    assert counts == {"top": 1}
    assert ".option gmin=1e-15" in (tmp_path / "run.sp").read_text()
    assert float(log.split("i_ma =")[1].split()[0]) == pytest.approx(1.0, rel=1e-6)
