# =============================================================================
# cells.py                 Named cells that the project builds and signs off
# =============================================================================

import types
from pathlib import Path

from .primitives.capacitor import CapArray
from .primitives.base import Primitive
from .primitives.guard import GuardRing
from .blocks.bias import Bias
from .blocks.input_array import InputArray
from .blocks.vcm import Vcm
from .blocks.vga import Vga
from .blocks.opamp import Opamp
from .primitives.mos import Mirror, Pair, Row
from .primitives.resistor import ResistorString
from .primitives.switch import PseudoResistor, SwitchBank

# -----------------------------------------------------------------------------
# Primitives signed off in signoff/primitives.toml
# -----------------------------------------------------------------------------

PRIMITIVES = [
    Mirror("mirror_n_1to1", "n", w=2, l=1, ratios=(1,), fingers=4),
    Mirror("mirror_n_1to2to4", "n", w=1, l=2, ratios=(2, 4), fingers=7),
    Mirror("mirror_p_1to1", "p", w=2, l=1, ratios=(1,), fingers=4),
    Mirror("mirror_p_1to3", "p", w=4, l=0.5, ratios=(3,), fingers=8),
    Mirror("mirror_p_1to2_tap", "p", w=2, l=2, ratios=(2,), fingers=6, guard=False),
    Pair("pair_n_x2", "n", w=2, l=1, units=2),
    Pair("pair_n_x4", "n", w=4, l=0.5, units=4),
    Pair("pair_p_x2", "p", w=2, l=1, units=2),
    Pair("pair_p_x4", "p", w=4, l=0.5, units=4),
]

# -----------------------------------------------------------------------------
# Regression cells from the random draw of the first generator review
# -----------------------------------------------------------------------------

# The draw's sets had w or l on odd multiples of 0.005 um, which are now
# refused; these keep each set's structure at the size the kit actually drew,
# w and l moved up to the next 0.01 um.
DRAWS = [
    Mirror("draw_mirror_1", "n", w=3.61, l=1.1, ratios=(2, 6), fingers=27),
    Mirror("draw_mirror_2", "n", w=1.18, l=1.67, ratios=(4, 6, 3), fingers=28),
    Mirror("draw_mirror_3", "p", w=6.65, l=3.51, ratios=(5,), fingers=6),
    Mirror("draw_mirror_4", "n", w=7.41, l=4.45, ratios=(1,), fingers=4),
    Mirror("draw_mirror_5", "n", w=7.03, l=1.73, ratios=(4, 6, 2), fingers=26),
    Mirror("draw_mirror_6", "p", w=6.93, l=4.92, ratios=(4, 6, 6), fingers=34),
    Mirror("draw_mirror_7", "n", w=7.75, l=4.02, ratios=(6,), fingers=7),
    Mirror("draw_mirror_8", "n", w=5.08, l=1.96, ratios=(1,), fingers=4),
    Pair("draw_pair_1", "n", w=6.62, l=0.9, units=10),
    Pair("draw_pair_2", "p", w=0.95, l=5.84, units=4),
    Pair("draw_pair_3", "p", w=2.85, l=4.73, units=10),
    Pair("draw_pair_4", "p", w=5.86, l=5.39, units=8),
    Pair("draw_pair_5", "n", w=0.51, l=5.06, units=10),
    Pair("draw_pair_6", "n", w=0.44, l=3.14, units=2),
    Pair("draw_pair_7", "n", w=3.47, l=4.32, units=8),
    Pair("draw_pair_8", "p", w=3.64, l=0.95, units=6),
]

# -----------------------------------------------------------------------------
# Edges of the parameter range
# -----------------------------------------------------------------------------

EDGES = [
    Mirror("edge_mirror_n_min", "n", w=0.42, l=0.5, ratios=(1,), fingers=2),
    Mirror("edge_mirror_p_min", "p", w=0.42, l=0.5, ratios=(1,), fingers=2),
    Pair("edge_pair_n_min", "n", w=0.42, l=0.5, units=2),
    Pair("edge_pair_p_min", "p", w=0.42, l=0.5, units=2),
    Mirror("edge_mirror_n_row", "n", w=4, l=2, ratios=(1, 2, 4), fingers=64),
    Pair("edge_pair_p_row", "p", w=4, l=1, units=32),
    Mirror("edge_mirror_p_finger", "p", w=100, l=20, ratios=(1,), fingers=2),
    Pair("edge_pair_n_finger", "n", w=100, l=20, units=2),
]

# -----------------------------------------------------------------------------
# Switch banks and pseudo-resistors
# -----------------------------------------------------------------------------

SWITCHES = [
    SwitchBank("switch_4b", 4, w=2, l=1),
    SwitchBank("switch_2b_u2", 2, w=2, l=1, unit=2, inverter_w=2, inverter_l=1),
    SwitchBank("edge_switch_5b", 5, w=0.42, l=0.5, inverter_w=0.42, inverter_l=0.5),
    # from draw 101 of make draw: one signal finger once left `in` unlabelled
    SwitchBank("draw_switch_1", 1, w=3.46, l=1.97, inverter_w=1.26, inverter_l=1.49),
]

PSEUDOS = [
    PseudoResistor("pseudo_1x4_rst", w=1, l=4),
    PseudoResistor("pseudo_2x1", w=2, l=1, reset=False),
    PseudoResistor("edge_pseudo_min", w=0.42, l=0.5, reset_w=0.42, reset_l=0.5),
]

# -----------------------------------------------------------------------------
# Resistor strings
# -----------------------------------------------------------------------------

# string_16x5 is the comparator's offset-trim string; the last two are the
# shortest and the longest the generator accepts.
STRINGS = [
    ResistorString("string_16x5", segments=16, length=5),
    ResistorString("string_8x10", segments=8, length=10),
    ResistorString("string_2x0p51", segments=2, length=0.51),
    ResistorString("string_64x50", segments=64, length=50),
]

# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------

# 22.17 um gives 999.9 fF from camimc w l + cpmimc 2 (w + l) at tt.
CAPACITORS = [
    CapArray("cap_1_2_4_8_1_u1p", unit=22.17, weights=(1, 2, 4, 8, 1)),
    CapArray("cap_1_3_5_u20", unit=20, weights=(1, 3, 5)),
]

# -----------------------------------------------------------------------------
# Rows of devices with their own gates and sources
# -----------------------------------------------------------------------------

# The first is the VGA bias's nfet row (mirror, start-up pull-down and
# kick), the second a degenerated pfet pair of a constant-gm reference.
ROWS = [
    Row("row_n_bias", "n", w=4, l=4, devices={
        "MN2": (2, "vbn", "vbn", "vss"), "MN1": (2, "vbp", "vbn", "vss"),
        "MN3": (2, "ib", "vbn", "vss"), "MS3": (2, "su", "vbn", "vss"),
        "MS4": (1, "vbp", "su", "vss")}),
    Row("row_p_degen", "p", w=2, l=1, devices={
        "MP1": (1, "vbp", "vbp", "vdd"), "MP2": (4, "vbn", "vbp", "r")}),
]

# -----------------------------------------------------------------------------
# Lone rings, also in signoff/primitives.toml
# -----------------------------------------------------------------------------

# LVS refuses a schematic with no device, so these stay open there as a tool
# row; the same ring passes LVS inside every mirror and pair above.
RINGS = [
    GuardRing("guard_n_8x5", "n", width=8, height=5),
    GuardRing("guard_p_6x10", "p", width=6, height=10),
]

# -----------------------------------------------------------------------------
# VGA cells, signed off in signoff/vga.toml
# -----------------------------------------------------------------------------

VGA = [
    Opamp("vga_opamp"),
    Bias("vga_bias"),
    InputArray("vga_array"),
    Vcm("vga_vcm"),
]
VGA.append(Vga("vga", *VGA))

PRIMITIVE_CELLS = {cell.name: cell for cell in PRIMITIVES + DRAWS + EDGES + SWITCHES
                   + PSEUDOS + ROWS + STRINGS + CAPACITORS + RINGS}
CELLS = {**PRIMITIVE_CELLS, **{cell.name: cell for cell in VGA}}


def guarded(cell):
    """Whether every MOS row of the cell is drawn inside a closed ring."""
    if hasattr(cell, "parts"):
        return all(getattr(part.primitive, "guard", True) for part in cell.parts)
    return getattr(cell, "guard", True)


def lookup(name, known=None):
    known = CELLS if known is None else known
    if name not in known:
        raise KeyError(f"unknown cell {name}: known cells are {', '.join(sorted(known))}")
    return known[name]


# -----------------------------------------------------------------------------
# A designer's own cells
# -----------------------------------------------------------------------------

def load(path):
    """The cells listed in CELLS by a Python file, by name."""
    path = Path(path)
    if path.suffix != ".py" or not path.is_file():
        raise ValueError(f"no Python file of cells at {path}")
    # compiled here rather than imported, so no __pycache__ lands beside it
    module = types.ModuleType(f"cistern_user_{path.stem}")
    module.__file__ = str(path)
    exec(compile(path.read_text(), str(path), "exec"), module.__dict__)
    listed = getattr(module, "CELLS", None)
    if not isinstance(listed, (list, tuple)) or not listed:
        raise ValueError(f"{path} must define CELLS, a non-empty list of cells")
    found = {}
    for cell in listed:
        if not isinstance(cell, Primitive):
            raise ValueError(f"{path}: {cell!r} in CELLS is not a cistern-cells primitive or block")
        if cell.name in found:
            raise ValueError(f"{path}: cell {cell.name} is listed twice")
        found[cell.name] = cell
    return found
