# =============================================================================
# test_resistor.py         Resistor string parameters, geometry and divider
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from cistern_cells import benches, magic, measure, netlist, tech, xschem
from cistern_cells.cells import CELLS, STRINGS
from cistern_cells.primitives.resistor import ResistorString
from test_layout import bounding, drawn_cells, inside

# -----------------------------------------------------------------------------
# Parameters just past each limit
# -----------------------------------------------------------------------------

def test_length_limits():
    # 0.50 um is the generator's lmin, but it draws a 0.34 um body there,
    # which Magic's rule P+poly.1a refuses (width under 0.35 um)
    for length in (0.49, 0.5):
        with pytest.raises(ValueError, match=f"length = {length} um is under"):
            ResistorString("s", 2, length)
    ResistorString("s", 2, 0.51)
    ResistorString("s", 2, 50)
    with pytest.raises(ValueError, match="length = 50.01 um is over"):
        ResistorString("s", 2, 50.01)


def test_length_on_the_size_grid():
    with pytest.raises(ValueError, match="length = 5.005 um is not a multiple of 0.01 um"):
        ResistorString("s", 2, 5.005)
    ResistorString("s", 2, 5.01)


@pytest.mark.parametrize("length", ["5", None, True])
def test_length_must_be_a_number(length):
    with pytest.raises(ValueError, match="length must be a number"):
        ResistorString("s", 2, length)


def test_segment_limits():
    with pytest.raises(ValueError, match="segments must be at least 2, not 1"):
        ResistorString("s", 1, 5)
    ResistorString("s", 2, 5)
    ResistorString("s", 64, 5)
    with pytest.raises(ValueError, match="segments must be at most 64, not 65"):
        ResistorString("s", 65, 5)


@pytest.mark.parametrize("segments", [16.0, "16", True, 2.5])
def test_segment_count_must_be_whole(segments):
    with pytest.raises(ValueError, match="segments must be a whole number"):
        ResistorString("s", segments, 5)


# -----------------------------------------------------------------------------
# Ports and devices
# -----------------------------------------------------------------------------

def test_port_order():
    string = ResistorString("s", 4, 5)
    assert string.port_names() == ["t0", "t1", "t2", "t3", "t4", "vss"]
    assert CELLS["string_16x5"].port_names() == [f"t{k}" for k in range(17)] + ["vss"]


def test_devices_run_from_tap_to_tap():
    string = ResistorString("s", 3, 7.5)
    found = {(d.name, d.m, d.p, d.b, d.l, d.mult) for d in string.devices()}
    assert found == {("R1", "t0", "t1", "vss", 7.5, 1), ("R2", "t1", "t2", "vss", 7.5, 1),
                     ("R3", "t2", "t3", "vss", 7.5, 1), ("RD1", "vss", "vss", "vss", 7.5, 1),
                     ("RD2", "vss", "vss", "vss", 7.5, 1)}


def gencells(layout):
    """Instance name and lower-left corner of each device cell, in order."""
    found = []
    for box, command in zip(layout.commands, layout.commands[1:]):
        words = command.split()
        if words[0] == "magic::gencell":
            assert words[1] == f"sky130::{tech.RESISTOR}"
            found.append((words[2], float(box.split()[2]), float(box.split()[3])))
    return found


@pytest.mark.parametrize("segments", [2, 5])
def test_a_dummy_at_each_end_tied_to_the_ring(segments):
    string = ResistorString("s", segments, 5)
    layout = string.layout()
    placed = gencells(layout)
    names = [name for name, _, _ in placed]
    assert names == ["xd0"] + [f"xr{k}" for k in range(1, segments + 1)] + ["xd1"]
    xs = [x for _, x, _ in placed]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)

    metal = [rect for layer, rect in layout.shapes if layer == "metal1"]
    ring = [rect for layer, rect in layout.shapes if layer == "mvpsd"]
    west, east = min(ring), max(ring)
    for index, strip in ((0, west), (segments + 1, east)):
        for end in ("top", "bottom"):
            pad = string.pad(index, end)
            assert any(inside(pad, rect) and rect[0] <= (strip[0] + strip[2]) / 2 <= rect[2]
                       for rect in metal), (index, end)


def test_every_port_label_sits_on_top_cell_metal():
    layout = CELLS["string_16x5"].layout()
    labels = []
    for box, command in zip(layout.commands, layout.commands[1:]):
        if command.startswith("label "):
            _, name, _, layer = command.split()
            labels.append((name, layer, tuple(float(v) for v in box.split()[2:])))
    assert [name for name, _, _ in labels] == CELLS["string_16x5"].port_names()
    for name, layer, box in labels:
        shapes = [rect for kind, rect in layout.shapes if kind == layer]
        assert any(inside(box, rect) for rect in shapes), name


# -----------------------------------------------------------------------------
# The segment model against the kit's generator
# -----------------------------------------------------------------------------

LENGTHS = [0.51, 5, 12.37]


@pytest.fixture(scope="module")
def segments(tmp_path_factory):
    folder = tmp_path_factory.mktemp("segments")
    layout = magic.Layout("segments")
    origins = []
    for index, length in enumerate(LENGTHS):
        segment = tech.Segment(length)
        origin = (index * 10.0, 20.0)
        layout.gencell(f"x{index}", tech.RESISTOR,
                       f"w 0.35 l {length} nx 1 m 1 guard 0 full_metal 1 vias 1",
                       (origin[0] + segment.bbox[0], origin[1] + segment.bbox[1]))
        origins.append(origin)
    return drawn_cells(layout, folder), origins


@pytest.mark.parametrize("index", range(len(LENGTHS)))
def test_segment_model_matches_generator(segments, index):
    cells, origins = segments
    segment = tech.Segment(LENGTHS[index])
    rects, placed, _ = cells[f"x{index}"]
    assert placed == pytest.approx(origins[index])
    assert rects["ppolyres"] == [pytest.approx(segment.body)]
    assert pytest.approx(segment.top_contact) in rects["xpolycontact"]
    metal = rects["metal1"]
    for wanted in (segment.top_metal, segment.bottom_metal):
        assert bounding([r for r in metal if inside(r, wanted)]) == pytest.approx(wanted)
    every = [r for layer, found in rects.items() if layer != "checkpaint" for r in found]
    assert bounding(every) == pytest.approx(segment.bbox)


# -----------------------------------------------------------------------------
# Hand calculation: the schematic across 3.3 V in ngspice
# -----------------------------------------------------------------------------

# sky130_fd_pr__res_high_po_0p35.model.spice at w = 0.35 um: rcon is the
# two ends together, rsheet the body per um of length
RCON = 589.99
RSHEET = 1112.41
SUPPLY = 3.3
CHECKED = [CELLS["string_16x5"], CELLS["string_8x10"]]


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """The bench deck on the schematics with the kit's tt models: taps.txt
    and the printed figures."""
    folder = tmp_path_factory.mktemp("divider")
    includes = []
    for string in CHECKED:
        _, schematic = xschem.write_views(string, folder / "xschem")
        includes.append(netlist.netlist(schematic, folder / "netlist", string.port_names()))
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    title, *body = benches.string_deck(CHECKED).splitlines()
    lines = [title, f".lib {library} tt", *(f".include {path}" for path in includes),
             f".param vdd={SUPPLY}", *body]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = {}
    name = None
    for line in run.stdout.splitlines():
        if line.strip() in CELLS:
            name = line.strip()
        match = re.fullmatch(r"r_kohm = (\S+)", line.strip())
        if match:
            printed[name] = float(match.group(1))
    return folder / "taps.txt", printed


def test_taps_divide_evenly(divider):
    data, _ = divider
    rows = measure.read_rows(data, 5)
    for string in CHECKED:
        found = {int(tap): float(volts) for name, tap, volts, _, _ in rows if name == string.name}
        assert sorted(found) == list(range(string.segments + 1))
        for k, volts in found.items():
            assert volts == pytest.approx(k / string.segments * SUPPLY, abs=0.001 * SUPPLY)
    inl = dict(measure.string_figures(data))
    assert set(inl) == {string.name for string in CHECKED}
    assert all(0 <= value < 0.1 for value in inl.values())


def test_total_resistance_by_hand(divider):
    # string_16x5: 16 x (589.99 + 1112.41 x 5) = 98.43 kOhm
    _, printed = divider
    for string in CHECKED:
        wanted = string.segments * (RCON + RSHEET * string.length) / 1000
        assert printed[string.name] == pytest.approx(wanted, rel=0.05)
    assert 16 * (RCON + RSHEET * 5) / 1000 == pytest.approx(98.43, abs=0.01)


# -----------------------------------------------------------------------------
# Committed views against the parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("string", STRINGS, ids=lambda string: string.name)
def test_committed_schematic_follows_parameters(string):
    folder = Path(__file__).parent.parent / "xschem"
    text = (folder / f"{string.name}.sch").read_text()
    found = {values["name"]: (float(values["L"]), int(values["mult"]))
             for symbol, values in xschem.schematic_instances(text)
             if symbol == xschem.KIT_SYMBOLS["r"]}
    assert found == {d.name: (d.l, d.mult) for d in string.devices()}
    assert len(found) == string.segments + 2
    assert xschem.schematic_ports(text) == string.ports()
    assert xschem.symbol_ports((folder / f"{string.name}.sym").read_text()) == string.ports()
