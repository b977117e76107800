# =============================================================================
# test_capacitor.py        MIM capacitor array: limits, placement, views
# =============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest

from cistern_cells import benches, cli, magic, netlist, tech, xschem
from cistern_cells.cells import CAPACITORS, CELLS
from cistern_cells.primitives.capacitor import DUMMY, CapArray, common_centroid, grid_shape
from test_layout import bounding, clean_home, drawn_cells  # noqa: F401 (clean_home is a fixture)

NGSPICE_TIMEOUT = 120


# -----------------------------------------------------------------------------
# Parameters just past each limit
# -----------------------------------------------------------------------------

def test_unit_minimum():
    with pytest.raises(ValueError, match="unit = 1.99 um is under the generator's minimum of 2.0 um"):
        CapArray("c", 1.99, (1, 1))
    assert CapArray("c", 2, (1, 1)).unit == 2


def test_unit_maximum():
    assert CapArray("c", 30, (1, 1)).unit == 30
    with pytest.raises(ValueError, match="unit = 30.01 um is over the generator's maximum of 30.0 um"):
        CapArray("c", 30.01, (1, 1))


@pytest.mark.parametrize("unit", [22.175, 20.001])
def test_unit_off_grid(unit):
    with pytest.raises(ValueError, match="not a multiple of 0.01 um"):
        CapArray("c", unit, (1, 1))


@pytest.mark.parametrize("unit", ["20", None, True])
def test_unit_not_a_number(unit):
    with pytest.raises(ValueError, match="unit must be a number in um"):
        CapArray("c", unit, (1, 1))


@pytest.mark.parametrize("weights, message", [
    ((1, 0, 2), "each weight must be at least 1, not 0"),
    ((1, -2), "each weight must be at least 1, not -2"),
    ((1, 1.5), "each weight must be a whole number, not 1.5"),
    ((1, True), "each weight must be a whole number, not True"),
    ((), "non-empty"),
    ([], "non-empty"),
    ("124", "non-empty"),
    (None, "non-empty"),
])
def test_bad_weights(weights, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        CapArray("c", 20, weights)


def test_unit_count_limit():
    assert tech.CAP_UNITS_MAX == 64
    CapArray("c", 20, (64,))
    CapArray("c", 20, (1, 1, 2, 4, 8, 16, 32))
    with pytest.raises(ValueError, match="need 65 units, over the maximum of 64"):
        CapArray("c", 20, (32, 33))
    with pytest.raises(ValueError, match="need 65 units"):
        CapArray("c", 20, (65,))


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

WEIGHTS = [(1, 2, 4, 8, 1), (8, 4, 2, 1), (1, 2, 4, 8), (1, 3, 5), (5, 3, 1), (2, 2),
           (1,), (1, 1), (1, 2, 4), (3, 3, 3), (1, 1, 2, 4, 8, 16, 32), (7, 5, 3, 1)]


def test_grid_shape():
    assert grid_shape(16) == (4, 4)
    assert grid_shape(9) == (3, 3)
    assert grid_shape(12) == (3, 4)
    assert grid_shape(15) == (3, 5)
    assert grid_shape(7) == (1, 7)
    assert grid_shape(64) == (8, 8)
    assert grid_shape(1) == (1, 1)


def test_placement_refuses_a_grid_that_does_not_fit():
    with pytest.raises(ValueError, match="do not hold"):
        common_centroid((1, 2), 2, 2)


def centroid(grid, group):
    places = [(r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == group]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("weights", WEIGHTS)
def test_every_unit_placed_once_inside_a_full_dummy_ring(weights):
    array = CapArray("c", 20, weights)
    grid = array.placement()
    assert len(grid) == array.rows + 2
    assert all(len(row) == array.cols + 2 for row in grid)
    border = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert set(border) == {DUMMY}
    inner = [g for row in grid[1:-1] for g in row[1:-1]]
    assert DUMMY not in inner
    assert [inner.count(g) for g in range(len(weights))] == list(weights)
    assert len(inner) == sum(weights)


@pytest.mark.parametrize("weights", WEIGHTS)
def test_centroids(weights):
    rows, cols = grid_shape(sum(weights))
    grid = common_centroid(weights, rows, cols)
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    odd = sorted((g for g, w in enumerate(weights) if w % 2), key=lambda g: (weights[g], g))
    centre_group = odd.pop(0) if rows % 2 and cols % 2 else None
    if centre_group is not None:
        assert grid[rows // 2][cols // 2] == centre_group

    # the pair nearest the centre that is not the centre itself
    nearest = min((math.hypot(r - middle[0], c - middle[1])
                   for r in range(rows) for c in range(cols) if (r, c) != middle), default=0)
    for g, weight in enumerate(weights):
        found = centroid(grid, g)
        offset = math.hypot(found[0] - middle[0], found[1] - middle[1])
        if weight % 2 == 0 or g == centre_group:
            assert offset == pytest.approx(0, abs=1e-12), g
        else:
            assert offset >= nearest / weight - 1e-12, g
    # odd groups that share a pair sit on the pairs nearest the centre
    if len(odd) >= 2:
        first, second = odd[0], odd[1]
        offsets = [math.hypot(centroid(grid, g)[0] - middle[0], centroid(grid, g)[1] - middle[1])
                   for g in (first, second)]
        assert offsets == [pytest.approx(nearest / weights[first]),
                           pytest.approx(nearest / weights[second])]


def test_placement_of_the_vga_array():
    # 1-2-4-8-1: the two single units share the centre's diagonal pair
    grid = common_centroid((1, 2, 4, 8, 1), 4, 4)
    assert {grid[1][1], grid[2][2]} == {0, 4}
    assert grid == [[2, 2, 3, 3],
                    [1, 0, 3, 3],
                    [3, 3, 4, 1],
                    [3, 3, 2, 2]]


def test_centre_goes_to_the_lightest_odd_group():
    assert common_centroid((5, 3, 1), 3, 3)[1][1] == 2
    assert common_centroid((1, 3, 5), 3, 3)[1][1] == 0
    assert common_centroid((3, 3, 3), 3, 3)[1][1] == 0


# -----------------------------------------------------------------------------
# Ports, devices and routing
# -----------------------------------------------------------------------------

def test_ports_put_the_top_plate_first():
    array = CapArray("c", 20, (1, 2, 4, 8, 1))
    assert array.port_names() == ["top", "b0", "b1", "b2", "b3", "b4", "vss"]
    devices = array.devices()
    assert [(d.name, d.top, d.bottom, d.mult) for d in devices] == [
        ("C0", "top", "b0", 1), ("C1", "top", "b1", 2), ("C2", "top", "b2", 4),
        ("C3", "top", "b3", 8), ("C4", "top", "b4", 1)]
    assert all((d.w, d.l) == (20, 20) for d in devices)
    assert list(devices[0].nets().values())[0] == "top"


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def grown(rect, by):
    return (rect[0] - by, rect[1] - by, rect[2] + by, rect[3] + by)


def flood(seeds, shapes):
    """Shapes that touch the seeds, directly or through one another."""
    found = []
    todo = list(seeds)
    left = list(shapes)
    while todo:
        rect = todo.pop()
        touching = [other for other in left if overlaps(grown(rect, 1e-6), other)]
        left = [other for other in left if other not in touching]
        found += touching
        todo += touching
    return found


def unit_rect(array, r, c, rect):
    x, y = array.corner(r, c)
    return (x + rect[0], y + rect[1], x + rect[2], y + rect[3])


@pytest.mark.parametrize("cell", CAPACITORS + [CapArray("c", 2, (1, 2, 4)),
                                               CapArray("c", 30, (3, 3, 3))],
                         ids=lambda cell: cell.name if cell.name != "c" else f"u{cell.unit}")
def test_top_plates_join_without_crossing_a_bottom_wire(cell):
    layout = cell.layout()
    grid = cell.placement()
    mim = cell.mim
    metal4 = [rect for layer, rect in layout.shapes if layer == "metal4"]
    tops = [unit_rect(cell, r, c, mim.top) for r, row in enumerate(grid)
            for c, g in enumerate(row) if g != DUMMY]
    dummies = [unit_rect(cell, r, c, mim.top) for r, row in enumerate(grid)
               for c, g in enumerate(row) if g == DUMMY]
    joined = flood(tops[:1], metal4 + tops)
    assert all(top in joined for top in tops)
    assert not any(overlaps(rect, dummy) for rect in joined for dummy in dummies)
    assert not any(overlaps(rect, unit_rect(cell, r, c, mim.bottom_metal))
                   for rect in joined for r in range(len(grid)) for c in range(len(grid[0])))
    bottom_wires = [rect for layer, rect in layout.shapes if layer in ("metal1", "metal2")]
    assert bottom_wires
    assert not any(overlaps(rect, wire) for rect in joined for wire in bottom_wires)


@pytest.mark.parametrize("cell", CAPACITORS + [CapArray("c", 2, (1, 2, 4))],
                         ids=lambda cell: cell.name if cell.name != "c" else "row")
def test_dummy_ring_ties_both_plates_of_every_dummy_to_vss(cell):
    # LVS drops a MIM whose plates are shorted, so it cannot see a dummy left
    # off the ring
    layout = cell.layout()
    grid = cell.placement()
    mim = cell.mim
    places = [(r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == DUMMY]
    tops = [unit_rect(cell, r, c, mim.top) for r, c in places]
    bottoms = [unit_rect(cell, r, c, mim.bottom_metal) for r, c in places]
    metal4 = [rect for layer, rect in layout.shapes if layer == "metal4"]
    joined = flood(tops[:1], metal4 + tops + bottoms)
    assert all(rect in joined for rect in tops + bottoms)
    index = next(i for i, line in enumerate(layout.commands) if line == "label vss c metal4")
    box = tuple(float(v) for v in layout.commands[index - 1].split()[2:])
    assert any(overlaps(box, rect) for rect in joined)


@pytest.mark.parametrize("cell", CAPACITORS, ids=lambda cell: cell.name)
def test_each_tab_reaches_only_its_own_group(cell):
    layout = cell.layout()
    grid = cell.placement()
    tabs = [rect for layer, rect in layout.shapes if layer == "metal3"]
    plates = {(r, c): unit_rect(cell, r, c, cell.mim.plate)
              for r, row in enumerate(grid) for c, g in enumerate(row)}
    assert len(tabs) >= sum(cell.weights)
    for tab in tabs:
        touched = [place for place, plate in plates.items() if overlaps(tab, plate)]
        assert len(touched) <= 1
        for place in touched:
            assert grid[place[0]][place[1]] != DUMMY


@pytest.mark.parametrize("cell", CAPACITORS, ids=lambda cell: cell.name)
def test_labels_sit_on_own_metal_in_port_order(cell):
    layout = cell.layout()
    labels = [(index, line.split()[1], line.split()[3]) for index, line in enumerate(layout.commands)
              if line.startswith("label ")]
    assert [name for _, name, _ in labels] == cell.port_names()
    for index, name, layer in labels:
        box = tuple(float(v) for v in layout.commands[index - 1].split()[2:])
        assert any(shape_layer == layer and box[0] >= rect[0] - 1e-9 and box[1] >= rect[1] - 1e-9
                   and box[2] <= rect[2] + 1e-9 and box[3] <= rect[3] + 1e-9
                   for shape_layer, rect in layout.shapes), name


# -----------------------------------------------------------------------------
# The unit model against the kit's generator
# -----------------------------------------------------------------------------

SIDES = [2, 22.17, 30]


@pytest.fixture(scope="module")
def drawn_units(tmp_path_factory):
    folder = tmp_path_factory.mktemp("units")
    layout = magic.Layout("units")
    corners = []
    for index, side in enumerate(SIDES):
        corner = (index * 40.0, 5.0)
        layout.gencell(f"u{index}", tech.MIM, f"w {side} l {side} nx 1 ny 1", corner)
        corners.append(corner)
    return drawn_cells(layout, folder), corners


def shifted(rect, origin):
    return (rect[0] - origin[0], rect[1] - origin[1], rect[2] - origin[0], rect[3] - origin[1])


@pytest.mark.parametrize("index", range(len(SIDES)))
def test_unit_model_matches_generator(drawn_units, index):
    cells, corners = drawn_units
    side = SIDES[index]
    mim = tech.MimUnit(side)
    rects, placed, lower_left = cells[f"u{index}"]
    assert lower_left == pytest.approx(corners[index])

    def local(layer):
        return [shifted((r[0] + placed[0], r[1] + placed[1], r[2] + placed[0], r[3] + placed[1]),
                        corners[index]) for r in rects[layer]]

    assert bounding(local("metal3")) == pytest.approx(mim.plate)
    assert bounding(local("mimcap")) == pytest.approx(mim.cap)
    assert local("via3") == [pytest.approx(mim.bottom_via)]
    metal4 = local("metal4")
    over_cap = [r for r in metal4 if r[2] <= mim.top[2] + 1e-9]
    over_via = [r for r in metal4 if r[0] >= mim.bottom_metal[0] - 1e-9]
    assert len(over_cap) + len(over_via) == len(metal4)
    assert bounding(over_cap) == pytest.approx(mim.top)
    assert bounding(over_via) == pytest.approx(mim.bottom_metal)


# -----------------------------------------------------------------------------
# Building a cell
# -----------------------------------------------------------------------------

def test_build_capacitor(tmp_path, clean_home, capsys):
    out = tmp_path / "build"
    cell = CELLS["cap_1_3_5_u20"]
    assert cli.main(["build", "--out", str(out), cell.name]) == 0
    assert f"built {cell.name}" in capsys.readouterr().out
    top = (out / "mag" / cell.name / f"{cell.name}.mag").read_text()
    for number, port in enumerate(cell.port_names(), start=1):
        layer = {"top": "metal4", "vss": "metal4"}.get(port, "metal1")
        assert re.search(rf"rlabel {layer} .* {port}\nport {number} ", top), port
    spice = (out / "netlist" / f"{cell.name}.spice").read_text()
    assert re.search(rf"^\.subckt {cell.name} top b0 b1 b2 vss\s*$", spice, re.M)


# -----------------------------------------------------------------------------
# Group capacitance against a hand calculation
# -----------------------------------------------------------------------------

def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-2000:]
    return output


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.M)]


def with_cells(deck, lines):
    title, rest = deck.split("\n", 1)
    return "\n".join([title] + lines + [rest])


# camimc w l + cpmimc 2 (w + l) at tt; the kit's model also takes m3_dw off
# each side
M3_DW = -0.025


def test_group_capacitance_by_hand(tmp_path, clean_home):
    # both signed-off arrays in one run, which loads the kit's models once
    lines = [f".lib {tech.kit_dir() / 'libs.tech' / 'ngspice' / 'sky130.lib.spice'} tt"]
    for cell in CAPACITORS:
        _, schematic = xschem.write_views(cell, tmp_path / "views")
        path = netlist.netlist(schematic, tmp_path / "netlist", cell.port_names())
        lines.append(f".include {path}")
    output = run_ngspice(tmp_path, with_cells(benches.capacitor_deck(CAPACITORS), lines))

    found = printed(output, "c_pf")
    wanted = []
    for cell in CAPACITORS:
        side = cell.unit
        unit = tech.MIM_AREA_CAP * side * side + tech.MIM_PERIMETER_CAP * 2 * (side + side)
        drawn = side + M3_DW
        model = tech.MIM_AREA_CAP * drawn * drawn + tech.MIM_PERIMETER_CAP * 2 * (drawn + drawn)
        wanted += [(weight * unit, weight * model) for weight in cell.weights]
    assert len(found) == len(wanted)
    for value, (unit, model) in zip(found, wanted):
        assert value * 1e3 == pytest.approx(unit, rel=0.01)
        assert value * 1e3 == pytest.approx(model, rel=1e-4)
    assert max(printed(output, "ratio_err_pct")) < 1e-6


def test_ratio_error_by_hand(tmp_path):
    # ideal groups of 1.00 pF and 2.02 pF: C_unit = 3.02 / 3 = 1.00667 pF, so
    # the errors are 100 (1 / 1.00667 - 1) and 100 (2.02 / 2.01333 - 1)
    first = CapArray("pair_a", 20, (1, 2))
    second = CapArray("pair_b", 20, (2, 1))
    cells = [
        ".subckt pair_a top b0 b1 vss",
        "C0 top b0 1p",
        "C1 top b1 2.02p",
        "CS top vss 5p",
        ".ends",
        ".subckt pair_b top b0 b1 vss",
        "C0 top b0 2.02p",
        "C1 top b1 1p",
        ".ends",
    ]
    output = run_ngspice(tmp_path, with_cells(benches.capacitor_deck([first, second]), cells))
    assert printed(output, "c_pf") == [pytest.approx(v, rel=1e-6) for v in (1, 2.02, 2.02, 1)]
    low = 100 * (1 - 1 / (3.02 / 3))
    high = 100 * (2.02 / (2 * 3.02 / 3) - 1)
    assert printed(output, "ratio_err_pct") == [pytest.approx(v, rel=1e-5)
                                                 for v in (low, high, high, low)]
