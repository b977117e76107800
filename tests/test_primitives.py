# =============================================================================
# test_primitives.py       Parameter checks and placement of MOS primitives
# =============================================================================

import csv
from pathlib import Path

import pytest

from cistern_cells import xschem
from cistern_cells import tech
from cistern_cells.cells import CELLS, DRAWS, EDGES, PRIMITIVES, PSEUDOS, SWITCHES
from cistern_cells.primitives.array import MosArray, Slot, column_cuts, tap_reach
from cistern_cells.primitives.base import Device
from cistern_cells.primitives.guard import GuardRing
from cistern_cells.primitives.mos import Mirror, Pair, interleave

MOS_CELLS = {cell.name: cell for cell in PRIMITIVES + DRAWS + EDGES + SWITCHES + PSEUDOS}


# -----------------------------------------------------------------------------
# Sizes just past the device limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_limit(kind):
    with pytest.raises(ValueError, match="w = 0.41"):
        Mirror("m", kind, w=0.41, l=1, ratios=(1,), fingers=2)
    with pytest.raises(ValueError, match="w = 0.41"):
        Pair("p", kind, w=0.41, l=1, units=2)
    Mirror("m", kind, w=0.42, l=1, ratios=(1,), fingers=2)
    Pair("p", kind, w=0.42, l=1, units=2)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_length_limit(kind):
    with pytest.raises(ValueError, match="l = 0.49"):
        Mirror("m", kind, w=1, l=0.49, ratios=(1,), fingers=2)
    with pytest.raises(ValueError, match="l = 0.49"):
        Pair("p", kind, w=1, l=0.49, units=2)
    Mirror("m", kind, w=1, l=0.50, ratios=(1,), fingers=2)
    Pair("p", kind, w=1, l=0.50, units=2)


def test_off_grid_size():
    with pytest.raises(ValueError, match="grid"):
        Mirror("m", "n", w=1.002, l=1, ratios=(1,), fingers=2)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_size_on_the_generator_grid(kind):
    with pytest.raises(ValueError, match=r"w = 0.435 um is not a multiple of 0.01 um.*w = 0.44 um"):
        Pair("p", kind, w=0.435, l=1, units=2)
    with pytest.raises(ValueError, match=r"l = 0.505 um is not a multiple of 0.01 um.*l = 0.51 um"):
        Mirror("m", kind, w=1, l=0.505, ratios=(1,), fingers=2)
    Pair("p", kind, w=0.44, l=1, units=2)
    Mirror("m", kind, w=1, l=0.51, ratios=(1,), fingers=2)
    Mirror("m", kind, w=99.99, l=19.99, ratios=(1,), fingers=2)


def review_draw():
    """The first generator review's sets that failed LVS, as drawn then."""
    path = Path(__file__).parent / "fixtures" / "generator_review_1.csv"
    sets = []
    for record in csv.DictReader(path.open()):
        ratios = tuple(int(r) for r in record["ratios"].split()) or None
        sets.append((record["class"], record["kind"], float(record["w"]), float(record["l"]),
                     ratios, int(record["count"])))
    assert len(sets) == 16
    return sets


REVIEW_DRAW = review_draw()


@pytest.mark.parametrize("index", range(len(REVIEW_DRAW)))
def test_review_draw_is_refused_and_kept_on_grid(index):
    kind_of, kind, w, l, ratios, count = REVIEW_DRAW[index]
    with pytest.raises(ValueError, match="not a multiple of 0.01 um"):
        if kind_of == "Mirror":
            Mirror("m", kind, w, l, ratios=ratios, fingers=count)
        else:
            Pair("p", kind, w, l, units=count)
    cell = DRAWS[index]
    assert type(cell).__name__ == kind_of and cell.kind == kind
    assert 0 <= cell.w - w <= 0.005 + 1e-9 and 0 <= cell.l - l <= 0.005 + 1e-9
    if kind_of == "Mirror":
        assert (cell.ratios, cell.fingers) == (ratios, count)
    else:
        assert cell.units == count


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        Mirror("m", "x", w=1, l=1)
    with pytest.raises(ValueError, match="kind"):
        GuardRing("g", "x", 2, 2)


# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("units", [3, 5])
def test_odd_pair_units(units):
    with pytest.raises(ValueError, match="even unit count"):
        Pair("p", "n", w=1, l=1, units=units)


def test_even_pair_units():
    assert Pair("p", "n", w=1, l=1, units=6).pattern() == ["ABBAAB", "BAABBA"]


def test_count_limits():
    Mirror("m", "n", w=1, l=1, ratios=(3,), fingers=64)
    with pytest.raises(ValueError, match="fingers must be at most 64, not 65"):
        Mirror("m", "n", w=1, l=1, ratios=(4,), fingers=65)
    Pair("p", "n", w=1, l=1, units=32)
    with pytest.raises(ValueError, match="units must be at most 32, not 34"):
        Pair("p", "n", w=1, l=1, units=34)


def test_ratio_does_not_fit():
    with pytest.raises(ValueError, match="does not fit 7 fingers"):
        Mirror("m", "n", w=1, l=1, ratios=(1, 2), fingers=7)
    with pytest.raises(ValueError, match="does not fit 5 fingers"):
        Mirror("m", "n", w=1, l=1, ratios=(3,), fingers=5)
    assert Mirror("m", "n", w=1, l=1, ratios=(1, 2), fingers=8).unit == 2
    assert Mirror("m", "n", w=1, l=1, ratios=(3,), fingers=4).unit == 1


@pytest.mark.parametrize("ratios", [(), (0,), (-1,), (1.5,)])
def test_bad_ratios(ratios):
    with pytest.raises(ValueError):
        Mirror("m", "n", w=1, l=1, ratios=ratios, fingers=4)


def test_guard_ring_size_limit():
    with pytest.raises(ValueError, match="width"):
        GuardRing("g", "n", 1.29, 2)
    with pytest.raises(ValueError, match="height"):
        GuardRing("g", "p", 2, 1.29)
    GuardRing("g", "n", 1.3, 1.3)


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def centroid(sequence, name):
    places = [index for index, item in enumerate(sequence) if item == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [
    {"ref": 2, "out1": 2},
    {"ref": 2, "out1": 6},
    {"ref": 1, "out1": 2, "out2": 4},
    {"out1": 4, "ref": 2},
])
def test_interleave_is_common_centroid(counts):
    row = interleave(counts)
    assert sorted(row) == sorted(name for name, count in counts.items() for _ in range(count))
    middle = (len(row) - 1) / 2
    for name in counts:
        assert centroid(row, name) == pytest.approx(middle)


def test_interleave_spreads_the_reference():
    assert interleave({"ref": 2, "out1": 2}) == ["ref", "out1", "out1", "ref"]
    assert interleave({"ref": 2, "out1": 6}) == ["out1", "ref", "out1", "out1",
                                                 "out1", "out1", "ref", "out1"]


@pytest.mark.parametrize("units", [2, 4, 6])
def test_pair_is_common_centroid(units):
    rows = Pair("p", "n", w=1, l=1, units=units).pattern()
    places = {"A": [], "B": []}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            places[letter].append((x, y))
    for letter in "AB":
        assert len(places[letter]) == units
        xs = [x for x, _ in places[letter]]
        ys = [y for _, y in places[letter]]
        assert sum(xs) / units == pytest.approx((units - 1) / 2)
        assert sum(ys) / units == pytest.approx(0.5)


def test_mirror_devices_follow_parameters():
    mirror = Mirror("m", "p", w=4, l=0.5, ratios=(3,), fingers=8)
    devices = {device.name: device for device in mirror.devices()}
    assert (devices["M0"].d, devices["M0"].mult) == ("ref", 2)
    assert (devices["M1"].d, devices["M1"].mult) == ("out1", 6)
    for device in devices.values():
        assert (device.w, device.l, device.nf, device.b) == (4, 0.5, 1, "vdd")
    assert mirror.port_names() == ["ref", "out1", "vdd"]


def test_slots_match_devices():
    for cell in PRIMITIVES + DRAWS + EDGES:
        slots = [slot for row in cell.slots() for slot in row]
        active = [slot for slot in slots if not slot.dummy]
        dummies = [slot for slot in slots if slot.dummy]
        devices = cell.devices()
        assert len(active) == sum(d.mult for d in devices if d.name != "MD")
        assert len(dummies) == next(d.mult for d in devices if d.name == "MD")


# -----------------------------------------------------------------------------
# Tap columns for latch-up reach
# -----------------------------------------------------------------------------

def plan(cell):
    return MosArray(cell.name, cell.kind, cell.w, cell.l, cell.slots(),
                    "vss" if cell.kind == "n" else "vdd", cell.guard).plan()


@pytest.mark.parametrize("guard", [True, False])
def test_tap_column_reach_by_hand(guard):
    # 2/1 fingers at a 2 um pitch, the west strip at -1.84 um and the east
    # one 2.74 um past the last finger. 12 slots: the midpoint 11.45 um lies
    # on the finger at 12 um, 13.29 um from a strip. 14 slots: 15.29 um, so
    # one column goes in at slot 7 (13.59 um) and the worst is 8.165 um.
    ten = plan(Mirror("m", "n", w=2, l=1, ratios=(1,), fingers=10, guard=guard))
    assert ten.columns == [0]
    assert ten.reach(0) == pytest.approx(13.29)
    twelve = plan(Mirror("m", "n", w=2, l=1, ratios=(1,), fingers=12, guard=guard))
    assert twelve.columns == [1]
    assert [x for _, x, _, _ in twelve.taps] == [pytest.approx(13.59)]
    assert twelve.reach(0) == pytest.approx(8.165)


def test_tap_reach_picks_the_worst_point():
    assert tap_reach([(1, 2)], [0, 10]) == pytest.approx(2)
    assert tap_reach([(8, 9)], [0, 10]) == pytest.approx(2)
    assert tap_reach([(4, 7), (1, 2)], [0, 10]) == pytest.approx(5)
    assert tap_reach([(1, 2), (4, 7)], [10, 0]) == pytest.approx(5)
    assert tap_reach([(1, 2)], [0]) == pytest.approx(2)
    with pytest.raises(ValueError):
        tap_reach([], [0, 10])
    with pytest.raises(ValueError):
        tap_reach([(1, 2)], [])


def test_column_cuts_are_symmetric():
    for count in range(3, 70):
        for columns in range(1, 8):
            cuts = column_cuts(count, columns)
            if cuts is None:
                assert (columns + 1) % 2 == 0 and count % 2 or columns >= count - 1
                continue
            assert len(cuts) == columns
            assert sorted(count - cut for cut in cuts) == cuts
    assert column_cuts(7, 1) is None
    assert column_cuts(8, 1) == [4]
    assert column_cuts(3, 4) is None


@pytest.mark.parametrize("name", sorted(MOS_CELLS))
def test_every_finger_within_tap_reach(name):
    cell = MOS_CELLS[name]
    arrays = [array.plan() for array in cell.arrays()] if hasattr(cell, "arrays") else [plan(cell)]
    for array in arrays:
        for index in range(len(array.rows)):
            assert array.reach(index) <= tech.TAP_REACH


# -----------------------------------------------------------------------------
# Committed schematics against the parameters
# -----------------------------------------------------------------------------

# tests/test_resistor.py and tests/test_capacitor.py hold the passives' schematics
@pytest.mark.parametrize("name", sorted(name for name, cell in CELLS.items()
                                        if all(isinstance(device, Device)
                                               for device in cell.devices())))
def test_committed_schematic_follows_parameters(name):
    cell = CELLS[name]
    folder = Path(__file__).parent.parent / "xschem"
    text = (folder / f"{name}.sch").read_text()
    found = {}
    for symbol, values in xschem.schematic_instances(text):
        if "g5v0d10v5" in symbol:
            found[values["name"]] = (float(values["W"]), float(values["L"]),
                                     int(values["nf"]), int(values["mult"]))
        elif "cap_mim_m3_1" in symbol:
            found[values["name"]] = (float(values["W"]), float(values["L"]), int(values["MF"]))
    wanted = {d.name: (d.w, d.l, d.mult) if d.kind == "c" else (d.w, d.l, d.nf, d.mult)
              for d in cell.devices()}
    assert found == wanted
    assert xschem.schematic_ports(text) == cell.ports()
    assert xschem.symbol_ports((folder / f"{name}.sym").read_text()) == cell.ports()


def row(length):
    return [Slot(None)] + [Slot("A", g="g", s="s", d="d")] * length + [Slot(None)]


@pytest.mark.parametrize("order", [(12, 4), (4, 12)])
def test_tap_columns_follow_each_row(order):
    array = MosArray("a", "n", 2, 1, [row(count) for count in order], "vss", guard=False).plan()
    assert array.columns == [1 if count == 12 else 0 for count in order]
    for index in range(2):
        assert array.reach(index) <= tech.TAP_REACH


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, tap", [("n", "mvpsd"), ("p", "mvnsd")])
def test_guard_ring_is_closed(kind, tap):
    layout = GuardRing("g", kind, 8, 5).layout()
    for layer in (tap, "locali", "metal1"):
        strips = [rect for name, rect in layout.shapes if name == layer]
        assert len(strips) == 4, layer
        west, east, south, north = strips
        for horizontal in (south, north):
            assert horizontal[0] <= west[0] and horizontal[2] >= east[2], layer
        for vertical in (west, east):
            assert vertical[1] <= south[1] and vertical[3] >= north[3], layer
    west, east, south, north = [rect for name, rect in layout.shapes if name == tap]
    assert west[2] == pytest.approx(0) and east[0] == pytest.approx(8)
    assert south[3] == pytest.approx(0) and north[1] == pytest.approx(5)
    wells = [rect for layer, rect in layout.shapes if layer == "nwell"]
    if kind == "n":
        assert wells == []
    else:
        grow = tech.RING_TAP + tech.NWELL_ENCLOSURE
        assert wells == [pytest.approx((-grow, -grow, 8 + grow, 5 + grow))]
    index = next(i for i, line in enumerate(layout.commands) if line.startswith("label "))
    assert layout.commands[index] == f"label {'vss' if kind == 'n' else 'vdd'} c metal1"
    box = [float(v) for v in layout.commands[index - 1].split()[2:]]
    metal = [rect for name, rect in layout.shapes if name == "metal1"]
    assert any(m[0] <= box[0] and m[1] <= box[1] and box[2] <= m[2] and box[3] <= m[3]
               for m in metal)


def test_interleave_with_two_odd_counts_is_not_centred():
    row = interleave({"ref": 1, "out1": 3})
    assert row == ["out1", "ref", "out1", "out1"]
    assert centroid(row, "ref") != pytest.approx((len(row) - 1) / 2)
