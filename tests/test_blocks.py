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
    assert (devices["bias_M1"].d, devices["bias_M1"].mult) == ("t", 6)
    assert (devices["bias_M2"].d, devices["bias_M2"].mult) == ("out", 18)
    assert (devices["cc_C0"].top, devices["cc_C0"].bottom) == ("z", "out")
    ends = {net for name in ("rz_R1", "rz_R2") for net in (devices[name].p, devices[name].m)}
    assert ends == {"o1", "rz_t1", "z"}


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
    assert devices["n_MN3"].d == "ib"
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

def test_bench_gb_against_gm_over_cc(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    cells = []
    for cell in (CELLS["vga_opamp"], CELLS["vga_bias"]):
        _, schematic = xschem.write_views(cell, tmp_path / "views")
        cells.append(netlist.netlist(schematic, tmp_path, cell.port_names()))
    library = tech.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = (ROOT / "benches" / "vga_opamp.sp").read_text().splitlines()
    deck[1:1] = [f".lib {library} tt"] + [f".include {path}" for path in cells] + [".param vdd=3.3"]
    gm = "@m.xa.xpair_mb.msky130_fd_pr__pfet_g5v0d10v5[gm]"
    at = deck.index("op")
    deck[at + 1:at + 1] = [f"let gm1_us = {gm} * 1e6", "print gm1_us"]
    (tmp_path / "opamp.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "opamp.sp"], cwd=tmp_path, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    gm1 = float(values["gm1_us"]) * 1e-6
    cc = CELLS["vga_opamp"].cc.primitive
    c_c = cc.weights[0] * cc.mim.capacitance * 1e-15
    by_hand = gm1 / (2 * math.pi * c_c) / 1e6
    print(f"gm1 = {gm1 * 1e6:.1f} uS, Cc = {c_c * 1e12:.3f} pF, gm1/(2 pi Cc) = {by_hand:.3f} MHz, "
          f"bench GB = {float(values['gb_mhz']):.3f} MHz")
    assert 100e-6 < gm1 < 250e-6
    assert float(values["gb_mhz"]) == pytest.approx(by_hand, rel=0.2)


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


def test_bias_refuses_no_degeneration():
    with pytest.raises(ValueError, match="k must be at least 2"):
        Bias("ref", k=1)
    assert Bias("ref", k=2, r_segments=3).parts[0].primitive.devices()[1].mult == 4
