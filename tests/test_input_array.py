# =============================================================================
# test_input_array.py      The VGA input array: topology, refusals, benches
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from cistern_cells import benches, netlist, tech, xschem
from cistern_cells.blocks.input_array import GRADING, InputArray
from cistern_cells.cells import CELLS
from cistern_cells.primitives.switch import PseudoResistor, SwitchBank

ROOT = Path(__file__).parent.parent
RAILS = ("vdd", "vss")


def mos(cell):
    return [device for device in cell.devices() if device.kind in ("n", "p")]


# -----------------------------------------------------------------------------
# Topology
# -----------------------------------------------------------------------------

def test_no_junction_on_sum_faces_a_rail():
    touching = [device for device in mos(CELLS["vga_array"]) if "sum" in (device.s, device.d)]
    assert touching
    for device in touching:
        assert device.kind == "p" and device.b not in RAILS, device


def test_each_feedback_stage_has_its_well_on_its_middle_node():
    array = CELLS["vga_array"]
    for k, part in enumerate(array.feedback):
        devices = [device for device in part.devices() if device.kind == "p"]
        middle = {device.d for device in devices if device.d == device.g}
        assert middle == {f"f{k + 1}_m"}
        assert {device.b for device in devices} == middle
    assert array.stages == 4


def test_each_stage_has_a_pfet_reset_on_rstn():
    resets = [device for device in mos(CELLS["vga_array"]) if device.g == "rstn"
              and device.kind == "p" and device.s != device.d and "vdd" not in (device.s, device.d)]
    ends = sorted(tuple(sorted((device.s, device.d))) for device in resets)
    assert ends == [("f1", "f2"), ("f1", "sum"), ("f2", "f3"), ("f3", "out")]


def test_every_group_switch_is_gated_through_the_override():
    array = CELLS["vga_array"]
    devices = {device.name: device for device in array.devices()}
    for bit in range(4):
        signal = devices[f"sw_MS{bit}"]
        ground = devices[f"sw_MG{bit}"]
        assert (signal.s, signal.d, signal.g) == ("in", f"p{bit}", f"sw_s{bit}")
        assert (ground.s, ground.d, ground.g) == ("vss", f"p{bit}", f"sw_gn{bit}")
        # nand(g<bit>, rstn) drives the ground switch
        nand = [devices[f"sw_{name}{bit}"] for name in ("MNA", "MNB", "MPA", "MPB")]
        assert {device.g for device in nand} == {f"g{bit}", "rstn"}
        assert devices[f"sw_MNB{bit}"].d == f"sw_gn{bit}"


def test_grading_capacitors_run_from_out_to_the_inner_nodes():
    caps = {device.bottom: device for device in CELLS["vga_array"].grading.devices()}
    assert sorted(caps) == ["f1", "f2", "f3"]
    assert [caps[node].mult for node in ("f1", "f2", "f3")] == list(GRADING)
    assert {device.top for device in caps.values()} == {"out"}


def test_plain_switch_bank_keeps_its_gates():
    bank = SwitchBank("plain", 2, w=2, l=1)
    assert "rst" not in bank.port_names()
    assert {device.g for device in bank.devices() if device.name.startswith("MS")} == {"b0", "b1"}


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("keywords, message", [
    ({"switch": (0.41, 1)}, "w = 0.41"),
    ({"logic": (1, 0.49)}, "l = 0.49"),
    ({"feedback": (0.42, 8.005)}, "grid"),
    ({"grading_unit": 1.99}, "unit = 1.99"),
    ({"unit": 30.01}, "unit = 30.01"),
])
def test_array_refuses(keywords, message):
    with pytest.raises(ValueError, match=message):
        InputArray("a", **keywords)


def test_array_just_inside_its_limits():
    InputArray("a", switch=(0.42, 0.5), logic=(0.42, 0.5), feedback=(0.42, 0.5),
               grading_unit=2.0, unit=30.0)


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def test_grading_array_keeps_the_cell_no_taller_than_the_capacitor():
    array = CELLS["vga_array"]
    stack = array.stack()
    cap = array.cap.primitive
    bottom = min(rect[1] for _, rect in array.layout().shapes)
    # the capacitor's lowest bus carries via pads 0.05 um past its extent
    assert bottom >= stack.extent()[3] - (cap.extent()[3] - cap.extent()[1]) - 0.1


@pytest.mark.parametrize("unit, moved", [(10, False), (16, True)])
def test_grading_wires_keep_clear_of_the_capacitors(monkeypatch, unit, moved):
    # the grading array's wires run west from the columns and the
    # capacitor's east, so no two may share a height; a 16 um unit brings
    # the capacitor's buses level with the grading array's first place
    from cistern_cells.blocks import input_array
    seen = {}
    for name in ("wire_array", "wire_array_west"):
        def spy(*args, name=name, original=getattr(input_array, name)):
            seen[name] = levels = original(*args)
            return levels
        monkeypatch.setattr(input_array, name, spy)
    array = InputArray("a", unit=unit)
    array.layout()
    grade = seen["wire_array_west"]
    cap = seen["wire_array"][1:-1]
    assert (min(grade) - input_array.GAP >= max(cap) - 1e-6
            or max(grade) + input_array.GAP <= min(cap) + 1e-6)
    south = array.stack().extent()[1]
    assert (max(grade) < south - input_array.GAP - 1e-6) == moved


@pytest.mark.parametrize("keywords, message", [
    ({"override": 1}, "override must be True or False"),
])
def test_switch_bank_refuses(keywords, message):
    with pytest.raises(ValueError, match=message):
        SwitchBank("s", 2, w=2, l=1, **keywords)


@pytest.mark.parametrize("kind", ["q", None, "P"])
def test_pseudo_refuses_an_unknown_reset_kind(kind):
    with pytest.raises(ValueError, match="reset_kind"):
        PseudoResistor("p", w=1, l=4, reset_kind=kind)


def test_pseudo_with_a_pfet_reset_has_no_rail():
    stage = PseudoResistor("p", w=0.42, l=8, reset_kind="p")
    assert stage.port_names() == ["a", "b", "w", "rstn"]
    for device in stage.devices():
        assert device.kind == "p" and device.b == "w"


# -----------------------------------------------------------------------------
# Benches on the schematic netlist, against a second calculation
# -----------------------------------------------------------------------------

def run_schematic(folder, deck_text):
    """deck_text on vga_array's schematic netlist at tt (sky130.lib.spice),
    and every printed figure in order."""
    cell = CELLS["vga_array"]
    _, schematic = xschem.write_views(cell, folder / "views")
    path = netlist.netlist(schematic, folder, cell.port_names())
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = deck_text.splitlines()
    deck[1:1] = [f".lib {library} tt", f".include {path}", ".param vdd=3.3"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)


@pytest.fixture
def home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    return tmp_path


def test_gain_deck_is_the_generated_one():
    assert (ROOT / "benches" / "vga_array_gain.sp").read_text() == \
        benches.array_gain_deck(CELLS["vga_array"])


def test_gain_against_the_group_capacitances(home):
    array = CELLS["vga_array"]
    cap = array.cap.primitive
    # the groups' capacitances from camimc w l + cpmimc 2 (w + l), every code
    unit = cap.mim.capacitance
    groups = [weight * unit for weight in cap.weights]
    values = run_schematic(home, benches.array_gain_deck(array))
    errors = [float(value) for name, value in values if name == "gain_err_db"]
    assert len(errors) == 15
    for code, error in enumerate(errors, start=1):
        ratio = sum(groups[bit] for bit in range(4) if code >> bit & 1) / groups[4]
        assert ratio == pytest.approx(code)
        # a factor of 2 is 6 dB, and a swapped bit order at least 3.5 dB
        assert error < 0.05, (code, error)


def test_reset_resistance_against_the_square_law(home):
    # one reset pfet of the stage at its bias: source and body at vdd/2,
    # gate on 0 V (rstn low), drain at 0 V to read its saturation current
    w, l = CELLS["vga_array"].feedback[0].primitive.w, CELLS["vga_array"].feedback[0].primitive.l
    single = "\n".join([
        "* reset pfet alone",
        "Vs s 0 1.65",
        "Vd d 0 0",
        f"Xm d 0 s s sky130_fd_pr__pfet_g5v0d10v5 W={w} L={l} nf=1 mult=1 m=1",
        ".control", "op",
        "let id = abs(i(Vd))",
        "let vth = abs(@m.xm.msky130_fd_pr__pfet_g5v0d10v5[vth])",
        "print id vth", ".endc", ".end"])
    found = dict(run_schematic(home, single))
    overdrive = 1.65 - float(found["vth"])
    # triode near zero Vds: R = 1 / (beta Vov), and beta = 2 Id,sat / Vov^2
    by_law = 4 * overdrive / (2 * float(found["id"])) / 1e6
    bench = (ROOT / "benches" / "vga_array.sp").read_text()
    values = dict(run_schematic(home, bench))
    print(f"Vov = {overdrive:.3f} V, Id,sat = {float(found['id']) * 1e9:.1f} nA, "
          f"square law {by_law:.2f} MOhm, bench {float(values['reset_mohm']):.2f} MOhm")
    assert float(values["reset_mohm"]) == pytest.approx(by_law, rel=0.35)


# -----------------------------------------------------------------------------
# The planted case of signoff/vga.toml
# -----------------------------------------------------------------------------

def test_fault_patch_applies_and_takes_rst_from_the_top_group():
    patch = ROOT / "tests" / "faults" / "array_no_rst_gating.patch"
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    run = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert '"vdd" if bit == self.bits - 1 else "rstn"' in text
