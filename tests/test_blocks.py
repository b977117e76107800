# =============================================================================
# test_blocks.py           Rows, parts, and the VGA's op-amp and bias
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from cistern_cells import netlist, tech, xschem
from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.parts import Part
from cistern_cells.cells import CELLS
from cistern_cells.primitives.array import Stack
from cistern_cells.primitives.base import Capacitor, Device, Resistor
from cistern_cells.primitives.mos import Mirror, Row

ROOT = Path(__file__).parent.parent


# -----------------------------------------------------------------------------
# Row
# -----------------------------------------------------------------------------

def test_row_ports_follow_the_devices():
    row = Row("row", "n", 2, 1, {"MA": (2, "a", "g", "s"), "MB": (1, "b", "a", "vss")})
    assert row.port_names() == ["a", "g", "s", "b", "vss"]
    assert [(d.name, d.mult, d.d, d.g, d.s, d.b) for d in row.devices()] == [
        ("MA", 2, "a", "g", "s", "vss"), ("MB", 1, "b", "a", "vss", "vss"),
        ("MD", 2, "vss", "vss", "vss", "vss")]


def test_row_is_symmetric_with_a_dummy_at_each_end():
    row = Row("row", "p", 2, 1, {"MA": (2, "a", "g", "vdd"), "MB": (4, "b", "g", "r")})
    slots = row.slots()[0]
    assert slots[0].dummy and slots[-1].dummy
    names = [slot.device for slot in slots[1:-1]]
    assert names == names[::-1]
    assert sorted(names) == ["MA"] * 2 + ["MB"] * 4


@pytest.mark.parametrize("devices, message", [
    ({}, "at least one device"),
    ({"MA": (2, "a", "g")}, "fingers, drain, gate, source"),
    ({"MA": (0, "a", "g", "s")}, "at least 1"),
    ({"MA": (2, "a", "g", "a")}, "drain and source on one net"),
    ({"MA": (2, "a b", "g", "s")}, "plain name"),
    ({"MA": (64, "a", "g", "s"), "MB": (1, "b", "g", "s")}, "at most 64"),
])
def test_row_refuses(devices, message):
    with pytest.raises(ValueError, match=message):
        Row("row", "n", 2, 1, devices)


def test_row_just_inside_the_finger_limit():
    Row("row", "n", 2, 1, {"MA": (63, "a", "g", "s"), "MB": (1, "b", "g", "s")})


# -----------------------------------------------------------------------------
# Parts and stacks
# -----------------------------------------------------------------------------

def test_part_renames_ports_and_prefixes_inner_nets():
    part = Part("rz", CELLS["string_2x0p51"], {"t0": "o1", "t2": "z"})
    devices = {d.name: (d.p, d.m) for d in part.devices()}
    assert devices["rz_R1"] == ("rz_t1", "o1")
    assert devices["rz_R2"] == ("z", "rz_t1")
    assert devices["rz_RD1"] == ("rz_vss", "rz_vss")


def test_part_refuses_a_net_that_is_no_port():
    with pytest.raises(ValueError, match="no port nokit"):
        Part("m", Mirror("m", "n", 2, 1), {"nokit": "x"})


def test_part_array_carries_the_block_nets():
    part = Part("load", Mirror("m", "n", 2, 1), {"ref": "x", "out1": "o1", "vss": "vss"})
    array = part.array("block").plan()
    assert set(array.nets()) == {"x", "o1", "vss"}


def test_stack_gives_a_named_net_a_column_of_its_own():
    rows = [Part("a", Row("a", "p", 2, 1, {"M1": (1, "d", "g", "r")}), {}).array("cell"),
            Part("b", Mirror("b", "n", 2, 1), {}).array("cell")]
    assert "a_r" not in Stack("cell", rows).columns
    assert "a_r" in Stack("cell", rows, columns=("a_r",)).columns
    with pytest.raises(ValueError, match="no array has net nokit"):
        Stack("cell", rows, columns=("nokit",))


def test_stack_aligns_the_named_arrays_east():
    rows = [Part("a", Mirror("a", "n", 2, 1, ratios=(3,), fingers=8), {"out1": "o"}).array("c"),
            Part("b", Mirror("b", "n", 2, 1), {"out1": "o"}).array("c")]
    wide, narrow = (row.plan().extent() for row in rows)
    assert narrow[2] - narrow[0] < wide[2] - wide[0]
    stack = Stack("c", rows, east=(1,))
    (wx, _), (nx, _) = stack.origins
    assert wx == 0.0 and nx > 0.0
    assert nx + narrow[2] == pytest.approx(wx + wide[2])
    # the narrow array's risers stay on the shared columns
    assert rows[1].risers["o"] + nx == pytest.approx(stack.columns["o"])
    assert Stack("c", rows).origins[1][0] == 0.0
    with pytest.raises(ValueError, match="no array numbered"):
        Stack("c", rows, east=(2,))


# -----------------------------------------------------------------------------
# Op-amp and bias
# -----------------------------------------------------------------------------

def by_name(cell):
    return {device.name: device for device in cell.devices()}


def test_opamp_topology():
    devices = by_name(Opamp("amp"))
    pair_a, pair_b = devices["pair_MA"], devices["pair_MB"]
    assert (pair_a.kind, pair_a.g, pair_a.d, pair_a.s, pair_a.b) == ("p", "vn", "x", "t", "vdd")
    assert (pair_b.g, pair_b.d, pair_b.s) == ("vp", "o1", "t")
    assert (devices["load_M0"].d, devices["load_M0"].g) == ("x", "x")
    assert (devices["load_M1"].d, devices["load_M1"].g) == ("o1", "x")
    assert (devices["stage_M6"].kind, devices["stage_M6"].d, devices["stage_M6"].g) == \
        ("n", "out", "o1")
    assert (devices["bias_M0"].d, devices["bias_M0"].g) == ("ib", "ib")
    assert (devices["bias_M1"].d, devices["bias_M1"].mult) == ("t", 8)
    assert (devices["bias_M2"].d, devices["bias_M2"].mult) == ("out", 17)
    assert (devices["cc_C0"].top, devices["cc_C0"].bottom) == ("z", "out")
    ends = {net for name in ("rz_R1", "rz_R2") for net in (devices[name].p, devices[name].m)}
    assert ends == {"o1", "rz_t1", "z"}
    assert (devices["cc_C0"].mult, Opamp("amp").cc.cols) == (4, 2)


def test_opamp_pair_sits_in_a_closed_ring():
    opamp = Opamp("amp")
    pair = [part for part in opamp.parts if part.prefix == "pair"][0]
    assert pair.primitive.guard is True
    assert pair.primitive.units % 2 == 0


def test_bias_topology():
    devices = by_name(Bias("ref"))
    assert (devices["p_MP1"].d, devices["p_MP1"].g, devices["p_MP1"].s) == ("vbp", "vbp", "vdd")
    assert (devices["p_MP2"].d, devices["p_MP2"].s, devices["p_MP2"].mult) == ("vbn", "r", 8)
    assert (devices["n_MN2"].d, devices["n_MN2"].g) == ("vbn", "vbn")
    assert (devices["n_MN3"].d, devices["n_MN3"].mult) == ("ib", 4 * devices["n_MN2"].mult)
    assert devices["n_MS3"].mult == devices["n_MN3"].mult
    assert (devices["n_MS4"].d, devices["n_MS4"].g) == ("vbp", "su")
    strings = [d for d in devices.values() if isinstance(d, Resistor) and d.p != d.m
               and "vss" not in (d.p, d.m)]
    ends = [net for d in strings for net in (d.p, d.m)]
    assert ends.count("r") == 1 and ends.count("vdd") == 1


@pytest.mark.parametrize("cell", [Opamp("amp"), Bias("ref")])
def test_block_labels_every_port_once(cell):
    labels = re.findall(r"^label (\S+) c ", cell.layout().script("x.gds"), re.M)
    assert sorted(labels) == sorted(cell.port_names())


def test_block_devices_are_kit_devices_only():
    for cell in (CELLS["vga_opamp"], CELLS["vga_bias"]):
        assert all(isinstance(d, (Device, Capacitor, Resistor)) for d in cell.devices())


# -----------------------------------------------------------------------------
# GB of the bench against gm1 / (2 pi Cc) at the operating point
# -----------------------------------------------------------------------------

VP_FEED = "Rvp vpref vp 1G noisy=0"


def schematic_bench(folder, extra, noise=True, elements=(), held_vp=False):
    """benches/vga_opamp.sp on the schematic netlists at tt (sky130.lib.spice),
    with extra elements and extra lines after its op, and every printed
    figure by name; held_vp feeds vp through 1 Ohm, not 1 GOhm."""
    cells = []
    for cell in (CELLS["vga_opamp"], CELLS["vga_bias"]):
        _, schematic = xschem.write_views(cell, folder / "views")
        cells.append(netlist.netlist(schematic, folder, cell.port_names()))
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = (ROOT / "benches" / "vga_opamp.sp").read_text().splitlines()
    if held_vp:
        deck[deck.index(VP_FEED)] = "Rvp vpref vp 1"
    if not noise:
        at = deck.index("* input-referred noise of the loop at 10 kHz, as the VGA's at code 15")
        del deck[at:deck.index(".endc")]
    at = deck.index("op")
    deck[at + 1:at + 1] = extra
    deck[1:1] = [f".lib {library} tt"] + [f".include {path}" for path in cells] \
        + [".param vdd=3.3"] + list(elements)
    (folder / "opamp.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "opamp.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: float(value) for name, value
            in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}


def test_bench_gb_against_gm_over_cc(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    gm = "@m.xa.xpair_mb.msky130_fd_pr__pfet_g5v0d10v5[gm]"
    values = schematic_bench(tmp_path, [f"let gm1_us = {gm} * 1e6", "print gm1_us"])
    gm1 = values["gm1_us"] * 1e-6
    cc = CELLS["vga_opamp"].cc
    c_c = cc.units * cc.mim.capacitance * 1e-15
    calculated = gm1 / (2 * math.pi * c_c) / 1e6
    print(f"gm1 = {gm1 * 1e6:.1f} uS, Cc = {c_c * 1e12:.3f} pF, gm1/(2 pi Cc) = {calculated:.3f} MHz, "
          f"bench GB = {values['gb_mhz']:.3f} MHz")
    assert 100e-6 < gm1 < 250e-6
    assert values["gb_mhz"] == pytest.approx(calculated, rel=0.2)


# -----------------------------------------------------------------------------
# Phase margin from the poles and zeros at the operating point
# -----------------------------------------------------------------------------

# name in the deck, instance in vga_opamp, kind
PROBED = [("m1", "pair_ma", "pfet"), ("m2", "pair_mb", "pfet"), ("m3", "load_m0", "nfet"),
          ("m4", "load_m1", "nfet"), ("m6", "stage_m6", "nfet"), ("m7", "bias_m2", "pfet")]
PROBED_VALUES = ["gm", "cgg", "capbd", "cgdo"]

# R_z's two segments alone, fed 10 uA, body on ground
RZ_LINES = ["Irz 0 rza 10u",
            "Xrz1 rza rzb 0 sky130_fd_pr__res_high_po_0p35 L=2.3 mult=1 m=1",
            "Xrz2 rzb 0 0 sky130_fd_pr__res_high_po_0p35 L=2.3 mult=1 m=1"]


def test_phase_margin_sum_against_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    extra = ["let rz = v(rza) / 10u", "print rz"]
    for name, instance, kind in PROBED:
        for value in PROBED_VALUES:
            device = f"@m.xa.x{instance}.msky130_fd_pr__{kind}_g5v0d10v5[{value}]"
            extra += [f"let {name}_{value} = {device}", f"print {name}_{value}"]
    # the calculation takes vp as an AC ground, so the bench holds it so; on
    # its 5 pF alone, the pair's gates couple vp to the tail, and at tt the
    # bench read 84.26 degrees against 83.37 with vp held
    values = schematic_bench(tmp_path, extra, noise=False, elements=RZ_LINES, held_vp=True)
    op = {key: values[key] for key in values if re.fullmatch(r"m\d_\w+|rz", key)}
    assert len(op) == 1 + len(PROBED) * len(PROBED_VALUES), sorted(op)

    cc = CELLS["vga_opamp"].cc
    c_c = cc.units * cc.mim.capacitance * 1e-15
    c_in, c_f, c_load = 15e-12, 1e-12, 22e-12

    # first stage output o1: M6's gate, M4's and M2's drains
    c1 = op["m6_cgg"] + op["m4_capbd"] + op["m4_cgdo"] + op["m2_capbd"] + op["m2_cgdo"]
    # out: load, feedback network, M6's and M7's drains
    c2 = c_load + c_in * c_f / (c_in + c_f) + op["m6_capbd"] + op["m6_cgdo"] \
        + op["m7_capbd"] + op["m7_cgdo"]
    # x: both load gates, M3's and M1's drains
    c_x = op["m3_cgg"] + op["m4_cgg"] + op["m3_capbd"] + op["m1_capbd"] + op["m1_cgdo"]

    gb = op["m2_gm"] / (2 * math.pi * c_c)
    crossover = gb / 16
    p2 = op["m6_gm"] * c_c / (2 * math.pi * (c1 * c2 + c_c * (c1 + c2)))
    zero = 1 / (2 * math.pi * c_c * (op["rz"] - 1 / op["m6_gm"]))
    p3 = op["m3_gm"] / (2 * math.pi * c_x)

    def lag(frequency):
        return math.degrees(math.atan(crossover / frequency))

    calculated = 90 - lag(p2) + lag(zero) - lag(p3) + lag(2 * p3)
    print(f"R_z = {op['rz'] / 1e3:.2f} kOhm, 1/gm6 = {1 / op['m6_gm'] / 1e3:.2f} kOhm, "
          f"crossover {crossover / 1e3:.0f} kHz, p2 {p2 / 1e6:.2f} MHz (C1 {c1 * 1e15:.0f} fF, "
          f"C2 {c2 * 1e12:.2f} pF), zero {zero / 1e6:.2f} MHz, doublet {p3 / 1e6:.2f} and "
          f"{2 * p3 / 1e6:.2f} MHz (Cx {c_x * 1e15:.0f} fF, gm3 {op['m3_gm'] * 1e6:.1f} uS), "
          f"phase margin {calculated:.2f} deg by calculation, {values['pm_deg']:.2f} deg on the bench")

    # left half-plane zero, doublet above the crossover
    assert op["rz"] > 1 / op["m6_gm"]
    assert p3 > crossover
    # leaving out the doublet (2.6 deg) or turning the zero's sign (5.8 deg) breaks this
    assert values["pm_deg"] == pytest.approx(calculated, abs=1.5)


# -----------------------------------------------------------------------------
# Refusals of the blocks' own parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [1, 3])
def test_opamp_refuses_an_odd_nulling_resistor(segments):
    with pytest.raises(ValueError, match="rz_segments"):
        Opamp("amp", rz_segments=segments)


def test_opamp_takes_the_shortest_even_resistor():
    assert Opamp("amp", rz_segments=2).rz.primitive.segments == 2


@pytest.mark.parametrize("segments", [2, 4])
def test_bias_refuses_an_even_resistor(segments):
    with pytest.raises(ValueError, match="r_segments"):
        Bias("ref", r_segments=segments)


def test_bias_refuses_an_nfet_row_past_its_fingers():
    # (2 + 2 out) fingers + 1 in the row: 63 with out 30 and one finger, 65 with 31
    assert Bias("ref", mirror=(8, 4, 1), out=30).parts[2].primitive.devices()[2].mult == 30
    with pytest.raises(ValueError, match="65 fingers in the nfet row"):
        Bias("ref", mirror=(8, 4, 1), out=31)
    with pytest.raises(ValueError, match="out must be at least 1"):
        Bias("ref", out=0)


def test_bias_refuses_no_degeneration():
    with pytest.raises(ValueError, match="k must be at least 2"):
        Bias("ref", k=1)
    assert Bias("ref", k=2, r_segments=3).parts[0].primitive.devices()[1].mult == 4


@pytest.mark.parametrize("kwargs, message", [
    ({"cc_unit": 9.99}, "smallest unit that the wires reach"),
    ({"cc_unit": 30.01}, "maximum"),
    ({"cc_units": 0}, "cc_units"),
    ({"cc_units": 17}, "cc_units"),
    ({"cc_units": 5, "cc_cols": 2}, "do not fill 2 columns"),
    ({"cc_cols": 0}, "cc_cols"),
])
def test_opamp_refuses_a_miller_capacitor_it_cannot_wire(kwargs, message):
    with pytest.raises(ValueError, match=message):
        Opamp("amp", **kwargs)


@pytest.mark.parametrize("kwargs", [{"cc_unit": 10.0, "cc_units": 1, "cc_cols": 1},
                                    {"cc_unit": 30.0, "cc_units": 16}])
def test_opamp_draws_its_miller_capacitor_just_inside_the_limits(kwargs):
    opamp = Opamp("amp", **kwargs)
    script = opamp.layout().script("x.gds")
    assert script.count("sky130_fd_pr__cap_mim_m3_1") == kwargs["cc_units"]
