# =============================================================================
# test_switch.py           Switch bank and pseudo-resistor
# =============================================================================

import os
import subprocess

import pytest

from cistern_cells import benches, measure, netlist, tech, xschem
from cistern_cells.cells import PSEUDOS, SWITCHES
from cistern_cells.primitives.array import Stack
from cistern_cells.primitives.switch import PseudoResistor, SwitchBank

# -----------------------------------------------------------------------------
# Parameters just past each limit
# -----------------------------------------------------------------------------

def test_bit_count_limits():
    with pytest.raises(ValueError, match="bits must be at least 1"):
        SwitchBank("s", 0, w=1, l=0.5)
    with pytest.raises(ValueError, match="bits must be at most 5"):
        SwitchBank("s", 6, w=1, l=0.5)
    SwitchBank("s", 1, w=1, l=0.5)
    SwitchBank("s", 5, w=1, l=0.5)


def test_switch_fingers_fit_one_row():
    # 2 (2^5 - 1) 2 = 124 fingers; 2 (2^4 - 1) 2 = 60
    with pytest.raises(ValueError, match="124 switch fingers"):
        SwitchBank("s", 5, w=1, l=0.5, unit=2)
    SwitchBank("s", 4, w=1, l=0.5, unit=2)
    with pytest.raises(ValueError, match="fingers for each unit must be at least 1"):
        SwitchBank("s", 1, w=1, l=0.5, unit=0)
    with pytest.raises(ValueError, match="fingers for each unit must be at most 4"):
        SwitchBank("s", 1, w=1, l=0.5, unit=5)


@pytest.mark.parametrize("size", [(0.41, 0.5), (1, 0.49), (1.005, 1)])
def test_switch_and_inverter_sizes(size):
    with pytest.raises(ValueError):
        SwitchBank("s", 2, *size)
    with pytest.raises(ValueError):
        SwitchBank("s", 2, 1, 0.5, inverter_w=size[0], inverter_l=size[1])
    with pytest.raises(ValueError):
        PseudoResistor("r", *size)
    with pytest.raises(ValueError):
        PseudoResistor("r", 1, 1, reset_w=size[0], reset_l=size[1])


def test_reset_is_a_flag():
    with pytest.raises(ValueError, match="reset must be True or False"):
        PseudoResistor("r", 1, 1, reset=1)


# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

def test_bank_ports_and_weights():
    bank = SwitchBank("s", 3, w=2, l=1, unit=2)
    assert bank.port_names() == ["in", "b0", "b1", "b2", "p0", "p1", "p2", "vdd", "vss"]
    devices = {device.name: device for device in bank.devices()}
    for bit in range(3):
        assert devices[f"MS{bit}"].mult == devices[f"MG{bit}"].mult == 2 * 2 ** bit
        assert (devices[f"MS{bit}"].s, devices[f"MS{bit}"].g) == ("in", f"b{bit}")
        assert (devices[f"MG{bit}"].s, devices[f"MG{bit}"].g) == ("vss", f"bn{bit}")
        assert devices[f"MN{bit}"].d == devices[f"MP{bit}"].d == f"bn{bit}"


def test_bank_row_matches_its_devices():
    bank = SwitchBank("s", 3, w=2, l=1, unit=2)
    row = bank.arrays()[0].rows[0]
    assert row[0].dummy and row[-1].dummy
    for bit in range(3):
        assert sum(slot.device == f"S{bit}" for slot in row) == 2 * 2 ** bit
        assert sum(slot.device == f"G{bit}" for slot in row) == 2 * 2 ** bit
    # the widest bit first, next to the west labels of in and vss
    assert row[1].device == "S2"


def test_pseudo_resistor_ports_and_well():
    element = PseudoResistor("r", 1, 4)
    assert element.port_names() == ["a", "b", "w", "rst", "vss"]
    assert PseudoResistor("r", 1, 4, reset=False).port_names() == ["a", "b", "w"]
    devices = {device.name: device for device in element.devices()}
    for name, end in (("MA", "a"), ("MB", "b")):
        assert (devices[name].s, devices[name].d, devices[name].g, devices[name].b) == \
            (end, "m", "m", "w")
    assert (devices["MR"].d, devices["MR"].s, devices["MR"].g) == ("a", "b", "rst")


def test_stack_joins_shared_nets_east_of_every_ring():
    stack = Stack("s", SwitchBank("s", 2, w=2, l=1).arrays())
    assert set(stack.shared) == {"b0", "b1", "bn0", "bn1", "vss"}
    east = max(array.extent()[2] for array in stack.arrays)
    assert min(stack.columns.values()) > east
    names = [command.split()[2] for command in stack.draw([]).commands
             if command.startswith("magic::gencell")]
    assert len(names) == len(set(names)) == sum(len(array.placed) for array in stack.arrays)


def test_stacked_arrays_keep_their_gap():
    stack = Stack("s", PseudoResistor("r", 1, 4).arrays())
    (upper, lower), (top, bottom) = stack.origins, stack.arrays
    assert upper[1] + top.extent()[1] - (lower[1] + bottom.extent()[3]) == \
        pytest.approx(2.0)


# -----------------------------------------------------------------------------
# R_on against the square law
# -----------------------------------------------------------------------------

# nfet_g5v0d10v5 at tt: u0 = 0.0421 m^2/Vs, toxe = 11.6 nm, vth0 = 0.79 V and
# rdsw = 724.62 Ohm um, from the kit's model card of the long, wide bin
U0 = 0.0421
COX = 3.9 * 8.854e-12 / 11.6e-9
VTH = 0.79
RDSW = 724.62


def square_law(w, l, vgs):
    return l / (U0 * COX * w * (vgs - VTH)) + RDSW / w


def test_square_law_by_numbers():
    # 2/1 at 3.3 V: 1 / (125.3 uA/V^2 x 2 x 2.51 V) + 362 Ohm
    assert square_law(2, 1, 3.3) == pytest.approx(1951, rel=1e-3)


def test_bench_reads_square_law_on_the_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    bank = SwitchBank("switch_2b", 2, w=2, l=1)
    _, schematic = xschem.write_views(bank, tmp_path / "views")
    cell = netlist.netlist(schematic, tmp_path, bank.port_names())
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = benches.switch_deck([bank]).splitlines()
    deck[1:1] = [f".lib {library} tt", f".include {cell}", ".param vdd=3.3"]
    (tmp_path / "switch.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    rows = measure.read_rows(tmp_path / "ron.txt", 4)
    found = {(side, int(weight)): float(resistance) for _, side, weight, resistance in rows}
    assert sorted(found) == [("ground", 1), ("ground", 2), ("signal", 1), ("signal", 2)]
    for side in ("signal", "ground"):
        assert found[(side, 1)] == pytest.approx(square_law(2, 1, 3.3), rel=0.25)
        assert found[(side, 2)] == pytest.approx(found[(side, 1)] / 2, rel=0.01)
    assert dict(measure.switch_figures(tmp_path / "ron.txt"))["switch_2b signal"] < 1.0


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_switch_deck_drives_one_switch_at_a_time():
    deck = benches.switch_deck([SwitchBank("bank", 2, w=2, l=1)])
    assert "X1s0 0 vdd vdd p1s0 0 vdd 0 bank" in deck
    assert "X1g1 0 0 0 0 p1g1 vdd 0 bank" in deck
    assert "let r1s0 = -0.01 / i(V1s0)" in deck
    assert 'echo "bank signal 1 $&r1s0" > ron.txt' in deck
    assert 'echo "bank ground 2 $&r1g1" >> ron.txt' in deck
    assert deck.count("ron.txt") == 4


def test_pseudo_deck_reads_both_points_of_every_element():
    deck = benches.pseudo_deck(PSEUDOS)
    for index, element in enumerate(PSEUDOS, start=1):
        reset = " 0 0" if element.reset else ""
        assert f"X{index}_10 a{index}_10 mid mid{reset} {element.name}" in deck
        assert f"V{index}_200 a{index}_200 mid dc 0.2 ac 1" in deck
    assert deck.count('echo "r_10mv_gohm = ') == deck.count('echo "r_200mv_gohm = ') == \
        len(PSEUDOS)
    assert ".options gmin=1e-17" in deck


def test_signed_off_banks_and_elements():
    assert [bank.bits for bank in SWITCHES if bank.name == "switch_4b"] == [4]
    assert any(element.reset for element in PSEUDOS)
    assert any(not element.reset for element in PSEUDOS)


def test_pseudo_deck_reads_a_known_resistor(tmp_path):
    # a 10 GOhm resistor in place of the element must read 10 at both points
    element = PseudoResistor("known", 1, 1, reset=False)
    deck = benches.pseudo_deck([element]).splitlines()
    deck[1:1] = [".param vdd=3.3", ".subckt known a b w", "R1 a b 10G", ".ends"]
    (tmp_path / "pseudo.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "pseudo.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines()
              if line.startswith(("r_10mv_gohm", "r_200mv_gohm"))]
    assert values == [pytest.approx(10.0, rel=1e-3)] * 2


@pytest.mark.parametrize("bits, unit, override", [(1, 1, False), (1, 1, True), (3, 2, False)])
def test_every_port_label_lies_on_its_metal(bits, unit, override):
    # draw_switch_1's lone signal finger left the west label of `in` past its
    # track's end, so the port never reached the switch
    layout = SwitchBank("s", bits, w=3.46, l=1.97, unit=unit, override=override).layout()
    boxes = {}
    box = None
    for command in layout.commands:
        words = command.split()
        if words[:2] == ["box", "values"]:
            box = tuple(float(word) for word in words[2:])
        elif words[0] == "label":
            boxes[words[1]] = (words[3], box)
    assert set(boxes) >= {"in", "vss", "vdd"}
    for name, (layer, (x0, y0, x1, y1)) in boxes.items():
        assert any(shape_layer == layer and a <= x0 and b <= y0 and x1 <= c and y1 <= d
                   for shape_layer, (a, b, c, d) in layout.shapes), name
