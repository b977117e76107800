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
# Rings
# -----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    status, text = run("ring_closed", tmp_path)
    assert status == 0, text
    assert "1 MOS devices, each in a guard ring" in text


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    status, text = run("ring_gap", tmp_path)
    assert status == 1
    assert "in no closed p+ tap ring" in text
    assert "missing guard ring" in text


def test_ring_just_inside_the_distance(tmp_path):
    status, text = run("distance_inside", tmp_path)
    assert status == 0, text
    assert "farthest 14.995 um" in text


def test_ring_just_outside_the_distance(tmp_path):
    status, text = run("distance_outside", tmp_path)
    assert status == 1
    assert "15.005 um from its ring, over 15 um" in text
    assert "missing guard ring" in text


@pytest.mark.parametrize("case", ["near_first", "far_first"])
def test_farthest_of_two_devices_in_either_order(case, tmp_path):
    status, text = run(case, tmp_path)
    assert status == 0, text
    assert "farthest 7.000 um, nfet at (2.500, 0.000) um" in text


@pytest.mark.parametrize("case", ["near_first", "far_first"])
def test_limit_between_two_devices_fails_the_farther(case, tmp_path):
    status, text = run(case, tmp_path, "--distance", "5")
    assert status == 1
    assert "nfet at (2.500, 0.000) um is 7.000 um from its ring" in text
    assert "(-6.500, 0.000)" not in text


def test_device_beside_a_ring_fails(tmp_path):
    status, text = run("nfet_outside", tmp_path)
    assert status == 1
    assert "nfet at (8.000, 0.000) um is in no closed p+ tap ring" in text
    assert "missing guard ring on 1 of 2" in text


def test_cell_with_no_device_passes_and_says_so(tmp_path):
    status, text = run("no_devices", tmp_path)
    assert status == 0
    assert "no MOS device" in text


# -----------------------------------------------------------------------------
# Well types
# -----------------------------------------------------------------------------

def test_pfet_in_an_n_ring_of_its_well_passes(tmp_path):
    status, text = run("pfet_in_well", tmp_path)
    assert status == 0, text


def test_pfet_ringed_in_another_well_fails(tmp_path):
    status, text = run("pfet_other_well", tmp_path)
    assert status == 1
    assert "pfet at (0.000, 0.000) um is in no closed n+ tap ring in its n-well" in text


def test_pfet_in_a_p_ring_fails(tmp_path):
    status, text = run("pfet_in_ptap", tmp_path)
    assert status == 1
    assert "missing guard ring" in text


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    status, text = cli(str(tmp_path / "absent.gds"))
    assert status == 2
    assert "no GDS file" in text


def test_empty_gds_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    status, text = cli(str(tmp_path / "empty.gds"))
    assert status == 2
    assert "is empty" in text


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"this is no stream file\n" * 20)
    status, text = cli(str(tmp_path / "garbled.gds"))
    assert status == 2
    assert "cannot be read as GDS" in text


def test_gds_without_a_cell_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "bare.gds"))
    status, text = cli(str(tmp_path / "bare.gds"))
    assert status == 2
    assert "holds no cell" in text


def test_cell_without_shapes_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("bare")
    layout.write(str(tmp_path / "bare.gds"))
    status, text = cli(str(tmp_path / "bare.gds"))
    assert status == 2
    assert "holds no shape" in text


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
