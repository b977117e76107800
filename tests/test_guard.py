# =============================================================================
# test_guard.py            Guard-ring check on small drawn cases
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cistern_cells import build, cells, tech
from cistern_cells.checks import guard

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "guard"

STRIP = 0.5                # tap strip of a ring
END = 0.5                  # diffusion beyond the gate, each side
POLY_END = 0.2             # poly beyond the diffusion
IMPLANT = 0.125            # implant beyond diffusion or tap


# -----------------------------------------------------------------------------
# Cases as text, drawn at test time
# -----------------------------------------------------------------------------

def box(x0, y0, x1, y1, dbu):
    return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))


def draw(case, gds):
    """Turns a case file into GDS: cell, nfet, pfet, ring, gap, nwell lines."""
    layout = db.Layout()
    layout.dbu = 0.001
    dbu = layout.dbu
    layers = {name: layout.layer(*number) for name, number in (
        ("diff", guard.DIFF), ("tap", guard.TAP), ("poly", guard.POLY),
        ("nwell", guard.NWELL), ("nsdm", guard.NSDM), ("psdm", guard.PSDM))}
    shapes = {name: db.Region() for name in layers}
    cell = None
    last_ring = None
    for line in case.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        word, values = words[0], words[1:]
        if word == "cell":
            cell = layout.create_cell(values[0])
        elif word in ("nfet", "pfet"):
            x, y, w, l = (float(v) for v in values)
            implant = "nsdm" if word == "nfet" else "psdm"
            shapes["diff"].insert(box(x - l / 2 - END, y - w / 2, x + l / 2 + END, y + w / 2, dbu))
            shapes["poly"].insert(box(x - l / 2, y - w / 2 - POLY_END, x + l / 2,
                                      y + w / 2 + POLY_END, dbu))
            shapes[implant].insert(box(x - l / 2 - END - IMPLANT, y - w / 2 - IMPLANT,
                                       x + l / 2 + END + IMPLANT, y + w / 2 + IMPLANT, dbu))
        elif word == "ring":
            kind, (x0, y0, x1, y1) = values[0], (float(v) for v in values[1:5])
            implant = "psdm" if kind == "n" else "nsdm"
            outer = box(x0 - STRIP, y0 - STRIP, x1 + STRIP, y1 + STRIP, dbu)
            ring = db.Region(outer) - db.Region(box(x0, y0, x1, y1, dbu))
            last_ring = (implant, ring, (x0, y0, x1, y1))
            shapes["tap"] += ring
            shapes[implant] += ring.sized(round(IMPLANT / dbu))
        elif word == "gap":
            side, width = values[0], float(values[1])
            implant, ring, (x0, y0, x1, y1) = last_ring
            mx, my = (x0 + x1) / 2, (y0 + y1) / 2
            cut = {"east": (x1 - 1, my - width / 2, x1 + STRIP + 1, my + width / 2),
                   "west": (x0 - STRIP - 1, my - width / 2, x0 + 1, my + width / 2),
                   "north": (mx - width / 2, y1 - 1, mx + width / 2, y1 + STRIP + 1),
                   "south": (mx - width / 2, y0 - STRIP - 1, mx + width / 2, y0 + 1)}[side]
            shapes["tap"] -= db.Region(box(*cut, dbu))
        elif word == "nwell":
            well = db.Region(box(*(float(v) for v in values[:4]), dbu))
            if len(values) > 4 and values[4] == "hole":
                well -= db.Region(box(*(float(v) for v in values[5:9]), dbu))
            shapes["nwell"] += well
        else:
            raise ValueError(f"{case.name}: unknown word {word!r}")
    for name, region in shapes.items():
        cell.shapes(layers[name]).insert(region.merged())
    layout.write(str(gds))
    return cell.name


def run(case, tmp_path, *options):
    gds = tmp_path / f"{case}.gds"
    name = draw(CASES / f"{case}.txt", gds)
    return cli(str(gds), name, *options)


def cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "cistern_cells.cli", "check-guard", *arguments],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    return result.returncode, result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Rings and wells
# -----------------------------------------------------------------------------

# case, options, exit status, text that the output must hold
CHECKS = [
    ("ring_closed", (), 0, "1 MOS devices, each in a guard ring"),
    ("ring_gap", (), 1, "in no closed p+ tap ring"),
    ("distance_inside", (), 0, "farthest 14.995 um"),
    ("distance_outside", (), 1, "15.005 um from its ring, over 15 um"),
    ("near_first", (), 0, "farthest 7.000 um, nfet at (2.500, 0.000) um"),
    ("far_first", (), 0, "farthest 7.000 um, nfet at (2.500, 0.000) um"),
    ("near_first", ("--distance", "5"), 1, "nfet at (2.500, 0.000) um is 7.000 um from its ring"),
    ("far_first", ("--distance", "5"), 1, "nfet at (2.500, 0.000) um is 7.000 um from its ring"),
    ("nfet_outside", (), 1, "nfet at (8.000, 0.000) um is in no closed p+ tap ring"),
    ("no_devices", (), 0, "no MOS device"),
    ("pfet_in_well", (), 0, "1 MOS devices, each in a guard ring"),
    ("pfet_other_well", (), 1, "pfet at (0.000, 0.000) um is in no closed n+ tap ring in its n-well"),
    ("pfet_in_ptap", (), 1, "pfet at (0.000, 0.000) um is in no closed n+ tap ring in its n-well"),
]


@pytest.mark.parametrize("case, options, status, expected", CHECKS)
def test_case(case, options, status, expected, tmp_path):
    found, text = run(case, tmp_path, *options)
    assert found == status, text
    assert expected in text
    assert ("missing guard ring" in text) == (status == 1)


def test_limit_between_two_devices_names_only_the_farther(tmp_path):
    for case in ("near_first", "far_first"):
        _, text = run(case, tmp_path, "--distance", "5")
        assert "(-6.500, 0.000)" not in text
        assert "missing guard ring on 1 of 2" in text


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def no_file(path):
    pass


def empty_file(path):
    path.write_bytes(b"")


def garbled_file(path):
    path.write_bytes(b"this is no stream file\n" * 20)


def no_cell(path):
    db.Layout().write(str(path))


def bare_cell(path):
    layout = db.Layout()
    layout.create_cell("bare")
    layout.write(str(path))


def two_tops(path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*guard.DIFF)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(path))


@pytest.mark.parametrize("writer, message", [
    (no_file, "no GDS file"), (empty_file, "is empty"), (garbled_file, "cannot be read as GDS"),
    (no_cell, "holds no cell"), (bare_cell, "holds no shape"), (two_tops, "2 top cells"),
])
def test_input_that_cannot_be_checked_fails(writer, message, tmp_path):
    path = tmp_path / "case.gds"
    writer(path)
    status, text = cli(str(path))
    assert status == 2
    assert message in text
    assert "guard ring" not in text


def test_unknown_cell_fails(tmp_path):
    gds = tmp_path / "ring.gds"
    draw(CASES / "ring_closed.txt", gds)
    status, text = cli(str(gds), "nokit")
    assert status == 2
    assert "has no cell nokit" in text


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*guard.DIFF)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(tmp_path / "two.gds"))
    status, text = cli(str(tmp_path / "two.gds"))
    assert status == 2
    assert "2 top cells" in text


def test_unknown_case_word_is_refused(tmp_path):
    case = tmp_path / "bad.txt"
    case.write_text("cell bad\nresistor 0 0 1 1\n")
    with pytest.raises(ValueError, match="unknown word"):
        draw(case, tmp_path / "bad.gds")


# -----------------------------------------------------------------------------
# The generator's layouts
# -----------------------------------------------------------------------------

def test_distance_against_the_hand_measurement(tmp_path, monkeypatch):
    # mirror_n_1to1: an inner finger's channel top lies 0.155 + 0.235 + 0.45
    # under its lower gate track, one 0.70 pitch under the upper one, whose
    # edge (0.16) is 0.80 from the ring's inner edge: 2.50 um in all
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    build.build(cells.CELLS["mirror_n_1to1"], tmp_path)
    result = guard.check(tmp_path / "gds" / "mirror_n_1to1.gds")
    hand = 0.155 + 0.235 + tech.CHANNEL_MARGIN + tech.TRACK_PITCH + tech.TRACK_WIDTH / 2 \
        + tech.RING_CLEARANCE
    assert hand == pytest.approx(2.50)
    assert result.farthest.distance == pytest.approx(hand, abs=0.005)
    assert len(result.devices) == 6 and not result.missing


def test_guarded_cells_leave_out_the_tap_strip_mirror():
    names = [name for name, cell in cells.CELLS.items() if cells.guarded(cell)]
    assert "mirror_p_1to2_tap" not in names
    assert "vga_opamp" in names and "pair_p_x2" in names


def test_fault_patch_applies_and_opens_the_pair_ring(tmp_path):
    patch = ROOT / "tests" / "faults" / "missing_guard_ring.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    run = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "guard=False" in patch.read_text()
