# =============================================================================
# test_layout.py           Finger geometry, Magic runs and command-line errors
# =============================================================================

import csv
import os
import re
import shutil
from pathlib import Path

import pytest

from cistern_cells import cli, magic, tech
from cistern_cells.cells import CELLS

LAMBDA = 100.0     # lambda per um in sky130A


def mag_units(text):
    """Database units per um: Magic writes a cell at magscale 1 2 only
    where it needs the 0.005 um grid, and at 1 1 otherwise."""
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    if scale is None:
        return LAMBDA
    return LAMBDA * int(scale.group(2)) / int(scale.group(1))


def mag_rects(text):
    """Rectangles of each layer of a .mag file, in um."""
    units = mag_units(text)
    rects = {}
    layer = None
    for line in text.splitlines():
        header = re.match(r"<< (\w+) >>", line)
        if header:
            layer = header.group(1)
            continue
        if layer and line.startswith("rect "):
            values = tuple(int(v) / units for v in line.split()[1:5])
            rects.setdefault(layer, []).append(values)
    return rects


def inside(inner, outer):
    return (outer[0] <= inner[0] + 1e-9 and outer[1] <= inner[1] + 1e-9
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


def bounding(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


# -----------------------------------------------------------------------------
# The finger model against the kit's generator
# -----------------------------------------------------------------------------

# The sizes of the first generator review's draw (w or l an odd multiple of
# 0.005 um, now refused) and the sizes its regression cells are drawn at
REVIEW = Path(__file__).parent / "fixtures" / "generator_review_1.csv"
REFUSED = [(record["kind"], float(record["w"]), float(record["l"]))
           for record in csv.DictReader(REVIEW.open())]


def up(value):
    return tech.snap(value + tech.GRID) if round(value / tech.GRID) % 2 else value


SIZES = ([("n", 0.42, 0.5), ("n", 2, 1), ("n", 4, 2), ("p", 0.42, 0.5), ("p", 5, 0.5),
          ("p", 2, 1), ("n", 100, 20), ("p", 100, 20)]
         + [(kind, up(w), up(l)) for kind, w, l in REFUSED])


def draw_fingers(folder, sizes):
    """Each size drawn once by the kit's generator; its rectangles and origin."""
    layout = magic.Layout("fingers")
    origins = []
    for index, (kind, w, l) in enumerate(sizes):
        finger = tech.Finger(kind, w, l)
        origin = (index * 30.0, 3.0)
        layout.device(f"x{index}", kind, w, l, origin, finger.bbox)
        origins.append(origin)
    return drawn_cells(layout, folder), origins


def drawn_cells(layout, folder):
    """Run Magic on a layout of kit cells and read each instance back as
    (its cell's rectangles, its origin, its lower-left corner), in um."""
    stem = layout.cell
    tcl = folder / f"{stem}.tcl"
    tcl.write_text(layout.script(f"{stem}.gds"))
    magic.draw(tcl, folder, folder / f"{stem}.gds")
    top = (folder / f"{stem}.mag").read_text()
    units = mag_units(top)
    uses = re.findall(r"use (\S+)\s+(\w+)\n.*?\ntransform 1 0 (-?\d+) 0 1 (-?\d+)\n"
                      r"box (-?\d+) (-?\d+)", top, re.S)
    cells = {}
    for name, instance, x, y, bx, by in uses:
        rects = mag_rects((folder / f"{name}.mag").read_text())
        cells[instance] = (rects, (int(x) / units, int(y) / units),
                           ((int(x) + int(bx)) / units, (int(y) + int(by)) / units))
    return cells


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    return draw_fingers(tmp_path_factory.mktemp("fingers"), SIZES)


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    return draw_fingers(tmp_path_factory.mktemp("refused"), REFUSED)


def test_mag_units():
    assert mag_units("magic\ntech sky130A\nmagscale 1 2\n") == 200
    assert mag_units("magic\ntech sky130A\ntimestamp 1\n") == 100


@pytest.mark.parametrize("index", range(len(REFUSED)))
def test_generator_rounds_odd_sizes_up(refused, index):
    cells, _ = refused
    kind, w, l = REFUSED[index]
    rects, _, _ = cells[f"x{index}"]
    gate = rects["mvnmos" if kind == "n" else "mvpmos"]
    assert len(gate) == 1
    x0, y0, x1, y1 = gate[0]
    assert (x1 - x0, y1 - y0) == pytest.approx((up(l), up(w)))
    assert (up(l), up(w)) != pytest.approx((l, w))


@pytest.mark.parametrize("index", range(len(SIZES)))
def test_finger_model_matches_generator(generated, index):
    cells, origins = generated
    kind, w, l = SIZES[index]
    finger = tech.Finger(kind, w, l)
    rects, placed, _ = cells[f"x{index}"]
    assert placed == pytest.approx(origins[index])
    gate = rects["mvnmos" if kind == "n" else "mvpmos"]
    assert gate == [pytest.approx(finger.channel)]
    metal = rects["metal1"]
    for wanted in (finger.left_metal, finger.right_metal, finger.gate_metal):
        assert bounding([r for r in metal if inside(r, wanted)]) == pytest.approx(wanted)
    every = [r for layer in rects.values() for r in layer]
    assert bounding(every) == pytest.approx(finger.bbox)


# -----------------------------------------------------------------------------
# Building a cell
# -----------------------------------------------------------------------------

@pytest.fixture
def clean_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def test_build_mirror(tmp_path, clean_home, capsys):
    out = tmp_path / "build"
    assert cli.main(["build", "--out", str(out), "mirror_n_1to1"]) == 0
    assert "built mirror_n_1to1" in capsys.readouterr().out
    assert (out / "gds" / "mirror_n_1to1.gds").stat().st_size > 0
    top = (out / "mag" / "mirror_n_1to1" / "mirror_n_1to1.mag").read_text()
    for port in CELLS["mirror_n_1to1"].port_names():
        assert re.search(rf"rlabel metal2 .* {port}\nport \d+ ", top), port
    spice = (out / "netlist" / "mirror_n_1to1.spice").read_text()
    assert re.search(r"^\.subckt mirror_n_1to1 ref out1 vss\s*$", spice, re.M)


def test_rebuild_starts_from_an_empty_cell(tmp_path, clean_home, capsys):
    out = tmp_path / "build"
    stale = out / "mag" / "mirror_n_1to1" / "mirror_n_1to1.mag"
    stale.parent.mkdir(parents=True)
    stale.write_text("magic\ntech sky130A\n<< metal4 >>\nrect 0 0 5000 5000\n<< end >>\n")
    assert cli.main(["build", "--out", str(out), "mirror_n_1to1"]) == 0
    assert "metal4" not in stale.read_text()


# -----------------------------------------------------------------------------
# Errors: non-zero exit and nothing written
# -----------------------------------------------------------------------------

def run_refused(argv, capsys):
    assert cli.main(argv) != 0
    return capsys.readouterr().err


def test_wrong_kit(tmp_path, capsys):
    out = tmp_path / "build"
    error = run_refused(["build", "--out", str(out), "--kit", "nokit", "mirror_n_1to1"], capsys)
    assert "unknown kit nokit" in error
    assert not out.exists()


def test_missing_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "build"
    error = run_refused(["build", "--out", str(out), "mirror_n_1to1"], capsys)
    assert "PDK_ROOT is not set" in error
    assert not out.exists()


def test_pdk_root_not_a_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    out = tmp_path / "build"
    error = run_refused(["build", "--out", str(out), "mirror_n_1to1"], capsys)
    assert "is not a folder" in error
    assert not out.exists()


def test_missing_magic(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("xschem"), tools / "xschem")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin{os.pathsep}/bin")
    out = tmp_path / "build"
    error = run_refused(["build", "--out", str(out), "mirror_n_1to1"], capsys)
    assert "magic is not on PATH" in error
    assert not out.exists()


def test_unknown_cell(tmp_path, capsys):
    out = tmp_path / "build"
    error = run_refused(["build", "--out", str(out), "mirror_x"], capsys)
    assert "unknown cell mirror_x" in error
    assert not out.exists()


def test_magic_error_is_reported(tmp_path):
    tcl = tmp_path / "broken.tcl"
    tcl.write_text("load broken\nno_such_command\nquit -noprompt\n")
    with pytest.raises(magic.LayoutError):
        magic.draw(tcl, tmp_path / "mag", tmp_path / "broken.gds")


@pytest.mark.parametrize("line", [
    "paint nolayer",
    "port make 1",
    "paint metal1\nlabel a c metal1\nport make 1\nport class nonsense",
])
def test_magic_complaint_is_reported(tmp_path, line):
    tcl = tmp_path / "complaint.tcl"
    tcl.write_text(f"load complaint\nunits microns\nbox values 0 0 1 1\n{line}\n"
                   "gds write complaint.gds\nquit -noprompt\n")
    with pytest.raises(magic.LayoutError, match="reported an error"):
        magic.draw(tcl, tmp_path, tmp_path / "complaint.gds")
