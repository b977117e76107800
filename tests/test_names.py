# =============================================================================
# test_names.py            Cell names, build paths and files of own cells
# =============================================================================

from pathlib import Path

import pytest

from cistern_cells import build, cells, cli
from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.input_array import InputArray
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.vcm import Vcm
from cistern_cells.blocks.vga import Vga
from cistern_cells.primitives.capacitor import CapArray
from cistern_cells.primitives.guard import GuardRing
from cistern_cells.primitives.mos import Mirror, Pair, Row
from cistern_cells.primitives.resistor import ResistorString
from cistern_cells.primitives.switch import PseudoResistor, SwitchBank

ROOT = Path(__file__).resolve().parent.parent

MAKERS = {
    "mirror": lambda name: Mirror(name, "n", w=2, l=1, ratios=(1,), fingers=4),
    "pair":   lambda name: Pair(name, "p", w=2, l=1, units=2),
    "row":    lambda name: Row(name, "n", w=2, l=1, devices={"M1": (1, "d", "g", "vss")}),
    "ring":   lambda name: GuardRing(name, "n", width=4, height=4),
    "string": lambda name: ResistorString(name, segments=2, length=2),
    "switch": lambda name: SwitchBank(name, 2, w=2, l=1),
    "pseudo": lambda name: PseudoResistor(name, w=1, l=4),
    "cap":    lambda name: CapArray(name, unit=10, weights=(1, 2)),
    "opamp":  lambda name: Opamp(name),
    "bias":   lambda name: Bias(name),
    "array":  lambda name: InputArray(name),
    "vcm":    lambda name: Vcm(name),
    "vga":    lambda name: Vga(name, Opamp("amp_cell"), Bias("bias_cell"),
                               InputArray("array_cell"), Vcm("vcm_cell")),
}

BAD_NAMES = ["", "../x", "a/b", "1a", "a b", "../../victim", "a.b", "a-b", None, 7]


def snapshot(folder):
    """Every path under folder with its contents, folders as None."""
    return {path.relative_to(folder): None if path.is_dir() else path.read_bytes()
            for path in sorted(folder.rglob("*"))}


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    """An output folder and its neighbour, each holding a user's file."""
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    out = tmp_path / "sandbox" / "out"
    victim = tmp_path / "sandbox" / "victim"
    for folder in (out, victim):
        folder.mkdir(parents=True)
        (folder / "keep.txt").write_text("a user's file\n")
    return out, victim


# -----------------------------------------------------------------------------
# Names refused in every constructor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("maker", MAKERS, ids=str)
@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_bad_name_is_refused_before_any_file(maker, name, sandbox, monkeypatch):
    out, victim = sandbox
    before = snapshot(out.parent)
    monkeypatch.chdir(out)
    with pytest.raises(ValueError, match="name .* must be a letter"):
        MAKERS[maker](name)
    assert snapshot(out.parent) == before


@pytest.mark.parametrize("maker", MAKERS, ids=str)
@pytest.mark.parametrize("name", ["a", "A9", "a_", "x_1_B"])
def test_name_just_inside_the_rule_is_taken(maker, name, sandbox, monkeypatch):
    out, victim = sandbox
    before = snapshot(out.parent)
    monkeypatch.chdir(out)
    assert MAKERS[maker](name).name == name
    assert snapshot(out.parent) == before


def test_renaming_a_cell_is_checked_too():
    mirror = MAKERS["mirror"]("m")
    with pytest.raises(ValueError, match="name '../x'"):
        mirror.name = "../x"
    assert mirror.name == "m"


# -----------------------------------------------------------------------------
# build() stays inside its out folder
# -----------------------------------------------------------------------------

class Impostor:
    """Not a primitive: a cell-like object whose name escapes the build."""

    def __init__(self, name):
        self.name = name

    def layout(self):
        raise AssertionError("build() drew a cell whose name it should have refused")


@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_build_refuses_a_bad_name_it_is_handed(name, sandbox):
    out, victim = sandbox
    before = snapshot(out.parent)
    with pytest.raises(ValueError, match="must be a letter"):
        build.build(Impostor(name), out=out)
    assert snapshot(out.parent) == before


def test_build_refuses_a_mag_folder_that_leads_outside(sandbox):
    out, victim = sandbox
    (out / "mag").symlink_to(victim, target_is_directory=True)
    (victim / "a").mkdir()
    (victim / "a" / "keep.txt").write_text("also a user's file\n")
    before = snapshot(victim)
    with pytest.raises(build.BuildError, match="outside the build folder"):
        build.build(MAKERS["ring"]("a"), out=out)
    assert snapshot(victim) == before


def test_build_of_a_name_just_inside_writes_only_under_out(sandbox):
    out, victim = sandbox
    neighbour = snapshot(victim)
    build.build(MAKERS["mirror"]("a"), out=out)
    assert snapshot(victim) == neighbour
    assert (out / "keep.txt").read_text() == "a user's file\n"
    assert (out / "gds" / "a.gds").is_file()
    assert (out / "netlist" / "a.spice").is_file()
    assert sorted(path.name for path in out.iterdir()) == [
        "gds", "keep.txt", "mag", "netlist", "tcl", "xschem"]


# -----------------------------------------------------------------------------
# A designer's file of cells
# -----------------------------------------------------------------------------

MIRROR_LINE = 'Mirror("own_mirror", "n", w=2, l=1, ratios=(1,), fingers=4)'


def cell_file(folder, body, name="own_cells.py"):
    path = folder / name
    path.write_text("from cistern_cells.primitives.mos import Mirror\n" + body)
    return path


def test_example_file_lists_the_readme_cells():
    found = cells.load(ROOT / "doc" / "example" / "my_cells.py")
    assert list(found) == ["my_mirror_n_1to4", "my_pair_p_x6", "my_cap_1_1_2", "my_string_4x8"]
    readme = (ROOT / "README.md").read_text()
    for name in found:
        assert name in readme
    config = (ROOT / "doc" / "example" / "my_cells.toml").read_text()
    assert str(list(found)).replace("'", '"') in config


def test_cli_builds_the_cells_of_a_file(sandbox, capsys):
    out, victim = sandbox
    source = cell_file(out.parent, f"CELLS = [{MIRROR_LINE}]\n")
    assert cli.main(["list", "--from", str(source)]) == 0
    assert capsys.readouterr().out.split() == ["own_mirror"]
    assert cli.main(["build", "--from", str(source), "--out", str(out)]) == 0
    assert (out / "gds" / "own_mirror.gds").is_file()
    assert not (out.parent / "__pycache__").exists()
    assert cli.main(["build", "--from", str(source), "--out", str(out), "mirror_n_1to1"]) == 1
    assert "unknown cell mirror_n_1to1" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ("", "must define CELLS"),
    ("CELLS = []\n", "must define CELLS"),
    ("CELLS = ['own_mirror']\n", "is not a cistern-cells primitive"),
    (f"CELLS = [{MIRROR_LINE}, {MIRROR_LINE}]\n", "listed twice"),
    ('CELLS = [Mirror("../own", "n", w=2, l=1)]\n', "name '../own' must be a letter"),
    ("CELLS = [Mirror(\n", "never closed|unexpected EOF|invalid syntax"),
])
def test_cli_refuses_a_broken_file_of_cells(body, message, sandbox, capsys):
    out, victim = sandbox
    source = cell_file(out.parent, body)
    before = snapshot(out.parent)
    assert cli.main(["build", "--from", str(source), "--out", str(out)]) == 1
    assert capsys.readouterr().err.count("\n") >= 1
    with pytest.raises(Exception, match=message):
        cells.load(source)
    assert snapshot(out.parent) == before


@pytest.mark.parametrize("name", ["missing.py", "own_cells.txt"])
def test_cli_refuses_a_missing_or_foreign_file(name, sandbox, capsys):
    out, victim = sandbox
    (out.parent / "own_cells.txt").write_text(f"CELLS = [{MIRROR_LINE}]\n")
    assert cli.main(["build", "--from", str(out.parent / name), "--out", str(out)]) == 1
    assert "no Python file of cells" in capsys.readouterr().err


def test_cli_build_needs_cells_or_a_file(capsys):
    assert cli.main(["build"]) == 1
    assert "name the cells to build" in capsys.readouterr().err
