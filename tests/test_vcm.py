# =============================================================================
# test_vcm.py              The VGA's mid-supply reference and its loop bench
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from cistern_cells import netlist, tech, xschem
from cistern_cells.blocks.vcm import Vcm
from cistern_cells.cells import CELLS
from cistern_cells.primitives.base import Capacitor, Resistor

ROOT = Path(__file__).parent.parent


def mos(cell):
    return [device for device in cell.devices() if device.kind in ("n", "p")]


# -----------------------------------------------------------------------------
# Topology
# -----------------------------------------------------------------------------

def test_no_junction_on_vp_faces_a_rail():
    touching = [device for device in mos(CELLS["vga_vcm"]) if "vp" in (device.s, device.d)]
    assert len(touching) == 2
    for device in touching:
        assert device.kind == "p" and device.b == "tap", device


def test_reset_pfet_spans_the_pseudo_resistor_on_rstn():
    devices = {device.name: device for device in CELLS["vga_vcm"].devices()}
    reset = devices["pr_MR"]
    assert {reset.s, reset.d} == {"tap", "vp"} and reset.g == "rstn" and reset.b == "tap"
    # rstn is rst inverted: high while rst is low, so the pfet is then off
    assert (devices["ip_MP"].g, devices["ip_MP"].d, devices["ip_MP"].s) == ("rst", "rstn", "vdd")
    assert (devices["in_MN"].g, devices["in_MN"].d, devices["in_MN"].s) == ("rst", "rstn", "vss")


def test_divider_runs_from_vss_to_vdd_with_the_tap_at_nine_of_twenty():
    cell = CELLS["vga_vcm"]
    segments = [device for device in cell.devices()
                if isinstance(device, Resistor) and device.p != device.m]
    assert len(segments) == 20
    # walk the string up from vss, counting segments to the tap and to vdd
    up = {device.p: device.m for device in segments}
    down = {low: high for high, low in up.items()}
    net, steps = "vss", {}
    for count in range(1, 21):
        net = down[net]
        steps[net] = count
    assert steps["tap"] == 9 and steps["vdd"] == 20
    assert cell.ratio == pytest.approx(0.45)


def test_reference_capacitor_is_five_picofarads_or_more_at_nominal():
    caps = [device for device in CELLS["vga_vcm"].devices() if isinstance(device, Capacitor)]
    assert len(caps) == 1 and (caps[0].top, caps[0].bottom) == ("vp", "vss")
    unit = tech.MimUnit(caps[0].w).capacitance
    assert caps[0].mult * unit > 5000


@pytest.mark.parametrize("deck", ["vga_vcm.sp", "vga_loop_dc.sp"])
def test_bench_decks_use_the_cells_tap(deck):
    ratios = set(re.findall(r"([0-9.]+) \* v(?:dd|\(hi\))", (ROOT / "benches" / deck).read_text()))
    assert ratios == {f"{CELLS['vga_vcm'].ratio:g}"}


def test_vp_is_a_port_and_the_tap_only_a_label():
    script = CELLS["vga_vcm"].layout().script("x.gds")
    labels = re.findall(r"^label (\S+) c (\S+)\n(port make)?", script, re.M)
    ports = sorted(name for name, _, port in labels if port)
    assert ports == sorted(CELLS["vga_vcm"].port_names())
    assert [(name, layer) for name, layer, port in labels if not port] == [("tap", "metal3")]


def test_reference_capacitor_units_are_drawn():
    script = CELLS["vga_vcm"].layout().script("x.gds")
    units = re.findall(r"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 (cr\d+_\d+) w 28 l 28",
                       script)
    assert sorted(units) == ["cr0_0", "cr0_1", "cr1_0", "cr1_1"]


# -----------------------------------------------------------------------------
# Refusals: a case just past each limit, and the case just inside
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs, message", [
    ({"tap": 0}, "tap"),
    ({"tap": 20}, "tap"),
    ({"tap": 10}, "differ in parity"),
    ({"segments": 21, "tap": 9}, "differ in parity"),
    ({"segments": 65, "tap": 30}, "segments"),
    ({"segments": 1, "tap": 1}, "segments"),
    ({"length": 4.99}, "shortest that the wires cross"),
    ({"length": 50.01}, "longest segment"),
    ({"cap_side": 9.99}, "smallest unit that the wires reach"),
    ({"cap_side": 30.01}, "maximum"),
    ({"cap_units": 0}, "cap_units"),
    ({"cap_units": 17}, "cap_units"),
    ({"cap_units": 4.0}, "whole number"),
    ({"pseudo": (0.41, 1)}, "w = 0.41"),
    ({"logic": (1, 0.49)}, "l = 0.49"),
])
def test_vcm_refuses(kwargs, message):
    with pytest.raises(ValueError, match=message):
        Vcm("vcm", **kwargs)


@pytest.mark.parametrize("kwargs", [
    {"segments": 2, "tap": 1},
    {"segments": 64, "tap": 1},
    {"segments": 21, "tap": 10},
    {"length": 5.0},
    {"cap_side": 10.0, "cap_units": 1},
    {"cap_units": 16},
])
def test_vcm_draws_just_inside_its_limits(kwargs):
    cell = Vcm("vcm", **kwargs)
    script = cell.layout().script("x.gds")
    assert script.count("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1") == cell.cap_units


# -----------------------------------------------------------------------------
# Benches on the schematic netlists, against a second calculation
# -----------------------------------------------------------------------------

def run(folder, lines, name="run.sp"):
    (folder / name).write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))


def schematic(folder, cell):
    _, path = xschem.write_views(cell, folder / "views")
    return netlist.netlist(path, folder, cell.port_names())


@pytest.fixture
def home(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    return tmp_path


@pytest.mark.parametrize("segments, tap", [(20, 9), (10, 3)])
def test_tap_against_the_segment_count(home, segments, tap):
    # a tap one segment off moves it by vdd / segments, 165 or 330 mV
    cell = Vcm("vga_vcm", segments=segments, tap=tap)
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = (ROOT / "benches" / "vga_vcm.sp").read_text().splitlines()
    deck[1:1] = [f".lib {library} tt", f".include {schematic(home, cell)}", ".param vdd=3.3"]
    values = run(home, deck)
    print(f"{segments} segments, tap {tap}: {float(values['tap_v']):.4f} V against "
          f"{3.3 * tap / segments:.4f} V")
    assert float(values["tap_v"]) == pytest.approx(3.3 * tap / segments, abs=2e-3)


# the kit's combined models at fast_hot, as the VGA's corner names them
FAST_HOT = ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
            "continuous/parameters_cap_low.spice", "continuous/models_global.spice",
            "continuous/models_fet.spice", "continuous/models_bjt.spice",
            "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", "corners/ff.spice",
            "corners/ff/specialized_cells.spice", "rescap/res_low__cap_low.spice",
            "rescap/res_low__cap_low__lin.spice"]


def injection_lines():
    """The loop bench's double-injection lines, from the voltage injection
    to the end of the current injection; they leave broken_deg and fb_khz."""
    deck = [line.strip() for line in
            (ROOT / "benches" / "vga_loop.sp").read_text().splitlines()]
    first = deck.index("alter @Vinj[acmag] = 1")
    last = deck.index("alter @Iinj[acmag] = 0")
    return deck[first:last + 1] + ["print broken_deg fb_khz"]


@pytest.mark.parametrize("reset, low, high", [("1m", 26, 36), ("1Meg", 56, 68)])
def test_reset_margin_against_the_plan(home, reset, low, high):
    # The plan's op-amp review gives 31 degrees with an ideal short across
    # C_f at fast_hot, and 59 to 65 with 1 MOhm, in a loop of ideal groups
    # and vp at vdd/2. A swapped injection or a sign error in Tv or Ti
    # leaves neither.
    combined = tech.kit_dir() / "libs.tech" / "combined"
    deck = ["* reset margin with ideal elements, schematic op-amp and bias, fast_hot",
            ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]
    deck += [f".include {combined / path}" for path in FAST_HOT]
    deck += [".temp 125", ".param vdd=3.6"]
    deck += [f".include {schematic(home, CELLS[name])}" for name in ("vga_opamp", "vga_bias")]
    deck += ["Vdd vdd 0 {vdd}", "Vp vp 0 {vdd / 2}",
             "Xb ib vdd 0 vga_bias", "Xa sum vp oa ib vdd 0 vga_opamp",
             "Vinj out oa dc 0 ac 0", "Iinj 0 out dc 0 ac 0",
             "Cin sum 0 15p", "Cf sum out 1p", f"Rr sum out {reset}", "Cl out 0 22p",
             ".control", "op"]
    deck += injection_lines() + [".endc", ".end"]
    values = run(home, deck)
    margin = float(values["broken_deg"])
    print(f"reset element {reset}: {margin:.1f} deg at fast_hot, "
          f"crossover {float(values['fb_khz']):.0f} kHz")
    assert low <= margin <= high


def test_loop_benches_on_the_schematic(home):
    # both loop decks on the four schematic netlists at tt: the loop gain
    # from X = H(f)/H(f_m) against the loop broken at oa (the plan asks for
    # 2 degrees), and the rows where no wire resistor rounds the solve
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    cells = [schematic(home, CELLS[name])
             for name in ("vga_opamp", "vga_bias", "vga_array", "vga_vcm")]
    values = {}
    for name in ("vga_loop.sp", "vga_loop_dc.sp"):
        deck = (ROOT / "benches" / name).read_text().splitlines()
        deck[1:1] = [f".lib {library} tt"] + [f".include {path}" for path in cells] \
            + [".param vdd=3.3"]
        values.update({key: float(value) for key, value in run(home, deck, name).items()})
    print(", ".join(f"{name} {values[name]:.2f}" for name in (
        "pm_deg_15", "pm_broken_deg_15", "reset_pm_deg", "vp_shift_mv", "out_shift_mv",
        "step_mv", "fh_khz_1", "fh_khz_15")))
    assert values["pm_broken_deg_15"] == pytest.approx(values["pm_deg_15"], abs=2)
    assert values["reset_pm_deg"] >= 55
    assert values["vp_err_mv"] <= 20 and values["out_err_mv"] <= 20
    # a constant feedback factor: f_H' the same at codes 1 and 15
    assert values["fh_khz_1"] == pytest.approx(values["fh_khz_15"], rel=0.02)

    # f_H' at code 15 from a two-pole loop with the bench's crossover and
    # a second pole that leaves the bench's margin
    crossover = values["fc_hz"]
    estimate = two_pole_fh(crossover, values["pm_deg_15"])
    ideal = two_pole_fh(values["gb_mhz_15"] * 1e6 / 16, values["pm_deg_15"])
    print(f"crossover {crossover / 1e3:.1f} kHz against GB/16 "
          f"{values['gb_mhz_15'] * 1e3 / 16:.1f} kHz; two-pole f_H' {estimate / 1e3:.1f} kHz "
          f"({ideal / 1e3:.1f} kHz from GB/16), bench {values['fh_khz_15']:.1f} kHz")
    assert values["fh_khz_15"] * 1e3 == pytest.approx(estimate, rel=0.03)


def two_pole_fh(crossover, margin):
    """-3 dB frequency of T/(1 + T) for T = wc / (s (1 + s/p2)), with p2
    placed for the margin at the crossover and wc for abs(T) = 1 there."""
    p2 = crossover / math.tan(math.radians(90 - margin))
    wc = 2 * math.pi * crossover * math.hypot(1, crossover / p2)
    p2 *= 2 * math.pi
    a = wc * p2
    u = ((2 * a - p2 ** 2) + math.sqrt((2 * a - p2 ** 2) ** 2 + 4 * a ** 2)) / 2
    return math.sqrt(u) / (2 * math.pi)


# -----------------------------------------------------------------------------
# The planted case of signoff/vga.toml
# -----------------------------------------------------------------------------

def test_fault_patch_applies_and_ties_the_first_well_to_vdd():
    patch = ROOT / "tests" / "faults" / "loop_well_at_vdd.patch"
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert '+        wells = ["vdd"] + [f"f{k + 1}_m" for k in range(1, STAGES)]' in text
